"""Four-reading trim at 27 C and 3.3 V, then the transimpedance at the corner."""

from benches import sim
from model import trim

TRIM_TEMP = 27
TRIM_VDD = 3.3
TRIM_VDDD = 1.2
FULL_SCALE = 10e-6


def readings(corner):
    """Dark and injected ATB readings at codes A and B at 27 C and 3.3 V, as the tester takes them.

    zsel[0] high holds the injector off in test mode.
    """
    states = [{"trim": trim.CODE_A, "test": 1, "zcode": 1}, {"trim": trim.CODE_A, "test": 1, "zcode": 0},
              {"trim": trim.CODE_B, "test": 1, "zcode": 1}, {"trim": trim.CODE_B, "test": 1, "zcode": 0}]
    values = sim.step_points(corner, states, ("atb",), name="readings", temp=TRIM_TEMP,
                             supplies={"vdd": TRIM_VDD, "vddd": TRIM_VDDD}, title="visoran trim readings")
    return trim.Readings(dark_a=values["atb_0"], inj_a=values["atb_1"], dark_b=values["atb_2"],
                         inj_b=values["atb_3"], iinj=FULL_SCALE, vdd=TRIM_VDD)


def transimpedance(corner, trimmed):
    """Dark and full-scale OUT at the trimmed code, then at mid-scale, at the corner."""
    states = [{"trim": trimmed}, {"trim": trimmed, "iph": FULL_SCALE}]
    if trimmed != trim.MID_CODE:
        states += [{"trim": trim.MID_CODE}, {"trim": trim.MID_CODE, "iph": FULL_SCALE}]
    values = sim.step_points(corner, states, ("out",), name="transimpedance", title="visoran transimpedance")
    trimmed_kohm = (values["out_0"] - values["out_1"]) / FULL_SCALE / 1e3
    if trimmed == trim.MID_CODE:
        return trimmed_kohm, trimmed_kohm
    return trimmed_kohm, (values["out_2"] - values["out_3"]) / FULL_SCALE / 1e3


def main():
    corner = sim.Corner()
    result = trim.solve(readings(corner))
    print(f"trim_code = {result.code}")
    print(f"trim_exact = {result.exact:.3f}")
    print(f"zs_kohm = {result.zs / 1e3:.4f}")
    trimmed, mid = transimpedance(corner, result.code)
    print(f"zt_kohm = {trimmed:.4f}")
    print(f"zt_mid_kohm = {mid:.4f}")
    return 0


if __name__ == "__main__":
    sim.bench_main(main, "trim", trim.TrimError)
