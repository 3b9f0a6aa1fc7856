"""Test-mode transimpedance against a 5 uA bench photocurrent at code 16."""

import sys

from benches import sim

IINJ = 5e-6


def readings_control(prefix=""):
    """Four operating points: normal dark and lit at 5 uA, test mode dark and injected."""
    return f"""
op
let {prefix}out_dark = v(out)
alterparam iph=5e-6
reset
op
let {prefix}out_lit = v(out)
alterparam iph=0
alterparam test=1
alterparam zcode=1
reset
op
let {prefix}atb_dark = v(atb)
alterparam zcode=0
reset
op
let {prefix}atb_inj = v(atb)
"""


def main():
    corner = sim.Corner()
    names = ("out_dark", "out_lit", "atb_dark", "atb_inj")
    figures = {}
    for label, shunt in (("", "100meg"), ("g_", "1g")):
        control = readings_control() + sim.echo(*names)
        text = sim.deck(corner, sim.receiver({"trim": 16}, control, rshunt=shunt), title="visoran testmode")
        figures[label] = sim.run(corner, f"testmode{label.strip('_')}", text, names)

    def error(values):
        bench = (values["out_dark"] - values["out_lit"]) / IINJ
        tested = (values["atb_dark"] - values["atb_inj"]) / IINJ
        return bench, tested, 100.0 * (tested - bench) / bench

    bench, tested, err = error(figures[""])
    _, _, err_1g = error(figures["g_"])
    print(f"zt_bench_kohm = {bench / 1e3:.4f}")
    print(f"zt_test_kohm = {tested / 1e3:.4f}")
    print(f"err_pct = {err:.4f}")
    print(f"err_1g_pct = {err_1g:.4f}")
    print(f"shunt_delta_pct = {err_1g - err:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except sim.SimError as error:
        print(f"testmode: {error}", file=sys.stderr)
        sys.exit(1)
