* static control lines as rx_ctrl holds them, each from a kit inverter pair on vddd
.subckt drive_bit y vddd vss params: bit=0
eset d 0 vddd 0 {bit}
xa m d vddd vss sg13g2_inv_1
xb y m vddd vss sg13g2_inv_1

* bench leakage and wire load, so that the inner node is defined while vddd is still off
rm m vss 1g
ry y vss 1g
cm m vss 2f
cy y vss 10f
.ends

.subckt static_controls t0 t1 t2 t3 t4 zon z0 z1 z2 tap inj vddd vss params: trim=16 zcode=0 test=0
* test mode holds the zero off, taps OUT and injects unless zsel[0]
xt0 t0 vddd vss drive_bit bit={floor(trim / 1) - 2 * floor(trim / 2)}
xt1 t1 vddd vss drive_bit bit={floor(trim / 2) - 2 * floor(trim / 4)}
xt2 t2 vddd vss drive_bit bit={floor(trim / 4) - 2 * floor(trim / 8)}
xt3 t3 vddd vss drive_bit bit={floor(trim / 8) - 2 * floor(trim / 16)}
xt4 t4 vddd vss drive_bit bit={floor(trim / 16) - 2 * floor(trim / 32)}
xzon zon vddd vss drive_bit bit={(1 - test) * (zcode > 0 ? 1 : 0)}
xz0 z0 vddd vss drive_bit bit={(1 - test) * (floor(zcode / 1) - 2 * floor(zcode / 2))}
xz1 z1 vddd vss drive_bit bit={(1 - test) * (floor(zcode / 2) - 2 * floor(zcode / 4))}
xz2 z2 vddd vss drive_bit bit={(1 - test) * (floor(zcode / 4) - 2 * floor(zcode / 8))}
xtap tap vddd vss drive_bit bit={test}
xinj inj vddd vss drive_bit bit={test * (1 - (floor(zcode / 1) - 2 * floor(zcode / 2)))}
.ends
