"""Input-referred noise from 10 kHz to 5 MHz, dark, zero off, diffusion 0."""

from benches import sim

CONTROL = """
op
noise v(out) v.xb.xpd.vac dec 20 10k 5meg
setplot noise2
let in_rms_na = inoise_total * 1e9
let out_rms_uv = onoise_total * 1e6
"""


def main():
    sim.small_signal("noise", CONTROL, ("in_rms_na", "out_rms_uv"))
    return 0


if __name__ == "__main__":
    sim.bench_main(main, "noise")
