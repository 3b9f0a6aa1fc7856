"""-3 dB bandwidth of OUT over the photocurrent, zero off, diffusion 0."""

from benches import sim

CONTROL = """
op
ac dec 40 10k 1g
let zt = mag(v(out))
let zt_lf_kohm = zt[0] / 1e3
let zt_rel = zt / zt[0]
meas ac bw_hz when zt_rel=0.70710678 fall=1
let bw_mhz = bw_hz / 1e6
let peaking_db = 20 * log10(vecmax(zt_rel))
let pd_rel = mag(i(vpd_ref)) / mag(i(vpd_ref)[0])
meas ac pd_hz when pd_rel=0.70710678 fall=1
let pd_f3db_mhz = pd_hz / 1e6
"""

# the bench photodiode alone at diffusion 0.3, into a short
REFERENCE = """
vlight_ref light_ref 0 0
xpd_ref pd_ref 0 light_ref photodiode diffusion=0.3 acmag=1
vpd_ref pd_ref 0 0
"""


def main():
    sim.small_signal("ac", CONTROL, ("zt_lf_kohm", "bw_mhz", "peaking_db", "pd_f3db_mhz"), extra=REFERENCE,
                     channel=True)
    return 0


if __name__ == "__main__":
    sim.bench_main(main, "ac")
