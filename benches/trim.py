"""Four-reading trim at 27 C and 3.3 V, then the transimpedance at the corner."""

import sys

from benches import sim
from model import trim

TRIM_TEMP = 27
TRIM_VDD = 3.3
TRIM_VDDD = 1.2
FULL_SCALE = 10e-6


def test_mode_control():
    """Dark and injected ATB readings at codes A and B."""
    lines = ["alterparam test=1"]
    for side, code in (("a", trim.CODE_A), ("b", trim.CODE_B)):
        lines += [f"alterparam trim={code}", "alterparam zcode=1", "reset", "op", f"let dark_{side} = v(atb)",
                  "alterparam zcode=0", "reset", "op", f"let inj_{side} = v(atb)"]
    return "\n".join(lines) + "\n" + sim.echo("dark_a", "inj_a", "dark_b", "inj_b")


def transimpedance_control():
    """Dark and full-scale OUT in normal mode at the deck's code."""
    return "\n".join(["op", "let out_dark = v(out)", f"alterparam iph={FULL_SCALE}", "reset", "op",
                      "let out_lit = v(out)", f"let zt_kohm = (out_dark - out_lit) / {FULL_SCALE} / 1e3",
                      sim.echo("out_dark", "out_lit", "zt_kohm")])


def readings(corner):
    body = sim.receiver({"trim": 16}, test_mode_control())
    text = sim.deck(corner, body, temp=TRIM_TEMP, supplies={"vdd": TRIM_VDD, "vddd": TRIM_VDDD},
                    title="visoran trim readings")
    values = sim.run(corner, "readings", text, ("dark_a", "inj_a", "dark_b", "inj_b"))
    return trim.Readings(iinj=5e-6, vdd=TRIM_VDD, **values)


def transimpedance(corner, code, name):
    body = sim.receiver({"trim": code}, transimpedance_control())
    text = sim.deck(corner, body, title=f"visoran transimpedance at code {code}")
    return sim.run(corner, name, text, ("zt_kohm",))["zt_kohm"]


def main():
    corner = sim.Corner()
    result = trim.solve(readings(corner))
    print(f"trim_code = {result.code}")
    print(f"trim_exact = {result.exact:.3f}")
    print(f"zs_kohm = {result.zs / 1e3:.4f}")
    print(f"zt_kohm = {transimpedance(corner, result.code, 'trimmed'):.4f}")
    print(f"zt_mid_kohm = {transimpedance(corner, trim.MID_CODE, 'mid'):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sim.SimError, trim.TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
