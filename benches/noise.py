"""Input-referred noise from 10 kHz to 5 MHz, dark, zero off, diffusion 0."""

import sys

from benches import sim

CONTROL = """
op
noise v(out) v.xb.xpd.vac dec 20 10k 5meg
setplot noise2
let in_rms_na = inoise_total * 1e9
let out_rms_uv = onoise_total * 1e6
"""


def main():
    corner = sim.Corner()
    params = {key: corner.param(key, default) for key, default in
              (("trim", 16), ("zcode", 0), ("test", 0), ("iph", 0.0))}
    state = sim.settle(corner, params)
    names = ("in_rms_na", "out_rms_uv")
    body = state + "\n" + sim.receiver(params, CONTROL + sim.echo(*names), diffusion=0, acmag=1)
    figures = sim.run(corner, "noise", sim.deck(corner, body, title="visoran noise"), names)
    for name in names:
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except sim.SimError as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
