"""Lead-zero position of OUT over VO1 at the deck's zero code, after trim."""

import math
from benches import sim
from benches.trim import readings
from model import trim

UNIT_F = 0.667e-12
R_NOMINAL = 100e3


def zero_control():
    return "\n".join([
        "op",
        "ac dec 40 10k 20meg",
        "let gain = mag(v(out) / v(xb.xdut.vo1))",
        "let gain_lf = gain[0]",
        "meas ac fz_hz when gain=1.41421356 rise=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "let gain_db = db(v(out) / v(xb.xdut.vo1))",
        "let phase_deg = 180 / pi * cph(v(out) / v(xb.xdut.vo1))",
        "wrdata zero_response.txt gain_db phase_deg",
        sim.echo("fz_hz", "gain_lf"),
    ])


def main():
    corner = sim.Corner()
    code = int(corner.param("zcode", 0))
    if not 1 <= code <= 7:
        raise sim.SimError(f"zero code {code} is not one of 1 to 7")
    trimmed = trim.solve(readings(corner))
    params = {"trim": trimmed.code, "zcode": code}

    def attempt(state):
        body = state.nodesets + "\n" + sim.receiver(params, zero_control(), acmag=1, held=state.lines)
        text = sim.deck(corner, body, title=f"visoran zero at code {code}")
        return sim.run(corner, "zero", text, ("fz_hz", "gain_lf"))

    figures = sim.settled(corner, params, attempt)
    fz = figures["fz_hz"]
    nominal = 1.0 / (2 * math.pi * UNIT_F * (1 + code) * R_NOMINAL)
    print(f"trim_code = {trimmed.code}")
    print(f"gain_lf = {figures['gain_lf']:.4f}")
    print(f"fz_khz = {fz / 1e3:.3f}")
    print(f"fz_nominal_khz = {nominal / 1e3:.3f}")
    print(f"fz_err_pct = {100.0 * (fz - nominal) / nominal:.4f}")
    return 0


if __name__ == "__main__":
    sim.bench_main(main, "zero", trim.TrimError)
