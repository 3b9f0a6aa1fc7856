"""Least gate overdrive of each triode pair at full scale, at the code-16 operating point."""

from benches import sim

FULL_SCALE = 10e-6
PAIR_W = "12.65u"
PAIR_L = "31.6u"

# A deck can't read a device's threshold from an extracted netlist, so each pair gets a
# diode-connected device of its size at 100 nA x W/L, with its source driven to the terminal
# where mb meets the otra input and its bulk at vss.
SENSE = f"""
.subckt vt_sense gate vx vdd vss params: w=1u l=1u
evx s vss vx vss 1
isense vdd gate {{100n * w / l}}
xm gate gate s vss sg13_hv_nmos w={{w}} l={{l}} ng=1 as={{w * 0.34u}} ad={{w * 0.34u}} ps={{2 * (w + 0.34u)}} pd={{2 * (w + 0.34u)}}
.ends
xs_tia g_tia in vdd 0 vt_sense w={PAIR_W} l={PAIR_L}
xs_pd_in g_pd_in xb.xdut.xpd.n vdd 0 vt_sense w={PAIR_W} l={PAIR_L}
xs_pd_fb g_pd_fb xb.xdut.xpd.p vdd 0 vt_sense w={PAIR_W} l={PAIR_L}
xs_rep g_rep xb.xdut.xtune.rp vdd 0 vt_sense w={PAIR_W} l={PAIR_L}
"""

PROBES = ("xb.xdut.vb", "xb.xdut.va", "g_tia", "g_pd_in", "g_pd_fb", "g_rep", "in", "xb.xdut.vx",
          "xb.xdut.vo1", "out")


def overdrives(lit):
    """Overdrive of each pair's mb, and of the first pair's ma, in mV, from the lit state's levels."""
    vb, va = lit["vb"], lit["va"]
    return {"tia_mv": 1e3 * (vb - lit["g_tia"]),
            "pd_in_mv": 1e3 * (vb - lit["g_pd_in"]),
            "pd_fb_mv": 1e3 * (vb - lit["g_pd_fb"]),
            "replica_mv": 1e3 * (vb - lit["g_rep"]),
            "ma_tia_mv": 1e3 * (va - lit["g_tia"]),
            "ga_over_g": (va - lit["g_tia"]) / (va - vb)}


def main():
    corner = sim.Corner()
    pairs = [({"trim": 16}, {"trim": 16, "iph": FULL_SCALE})]
    values = sim.step_points(corner, pairs, PROBES, name="ovd", title="visoran overdrive", extra=SENSE)
    lit = {probe.split(".")[-1]: values[f"{probe.split('.')[-1]}_1"] for probe in PROBES}
    for name, key in (("va_v", "va"), ("vb_v", "vb"), ("vx_v", "in"), ("vx_copy_v", "vx"), ("vo1_v", "vo1"),
                      ("out_v", "out")):
        print(f"{name} = {lit[key]:.4f}")
    for name, value in overdrives(lit).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sim.bench_main(main, "ovd")
