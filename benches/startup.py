"""Start-up of the tuning loop from a 2 us VDD ramp, with either supply first and VDDD held off."""

from benches import sim

# a run that ends with the replica off its tap has not settled, whatever Vb does
UNLOCKED_MV = 5.0
UNLOCKED_US = 1e3

CASES = {
    "vdd_first": {"vdd_start": 0.0, "vddd_start": 1e-6, "stop": 25e-6},
    "vddd_first": {"vdd_start": 1.5e-6, "vddd_start": 0.0, "stop": 25e-6},
    "vddd_late": {"vdd_start": 0.0, "vddd_start": 20e-6, "stop": 40e-6},
}


def body(case):
    vdd_start, vddd_start, stop = case["vdd_start"], case["vddd_start"], case["stop"]
    lines = [".option method=gear reltol=1e-4",
             f"vdd vdd 0 pwl(0 0 {vdd_start + 1e-9:.9g} 0 {vdd_start + 2e-6:.9g} {{vdd}})",
             f"vddd vddd 0 pwl(0 0 {vddd_start + 1e-9:.9g} 0 {vddd_start + 1e-6:.9g} {{vddd}})",
             "vlight light 0 0",
             sim.RTL_MODEL,
             "xctl " + " ".join(sim.CONTROL_LINES) + f" vddd 0 static_controls start={vddd_start + 1e-6:.9g}",
             "xb in out atb vdd 0 vddd light " + " ".join(sim.CONTROL_LINES) + " receiver_bench diffusion=0.3",
             ".control",
             "save v(xb.xdut.vb) v(xb.xdut.va) v(xb.xdut.xtune.rout) v(xb.xdut.xtune.tap) v(xb.xdut.ten) v(xb.xdut.ien) v(atb)",
             # the step is kept short because the level shifters' inputs float while vddd is off
             f"tran 10n {stop:.9g} 0 10n",
             "let vb = v(xb.xdut.vb)",
             "let last = length(vb) - 1",
             "let vb_end = vb[last]",
             "let lock_mv = 1e3 * abs(v(xb.xdut.xtune.rout)[last] - v(xb.xdut.xtune.tap)[last])",
             "let va_minus_vb = v(xb.xdut.va) - v(xb.xdut.vb)",
             f"meas tran gap_least min va_minus_vb from={vdd_start + 2e-6:.9g} to={stop:.9g}",
             "let gap_mv = gap_least * 1e3",
             "let vb_err = abs(vb - vb_end) / vb_end",
             "meas tran t_settle when vb_err=0.01 fall=last",
             "let settle_us = t_settle * 1e6",
             "meas tran hold_tap_v max v(xb.xdut.ten) from=3u to=20u",
             "meas tran hold_inj_v max v(xb.xdut.ien) from=3u to=20u",
             "meas tran hold_atb_v max v(atb) from=3u to=20u",
             "let hold_atb_na = hold_atb_v / 10meg * 1e9",
             sim.echo("vb_end", "lock_mv", "gap_mv", "settle_us", "hold_tap_v", "hold_inj_v", "hold_atb_na"),
             ".endc"]
    return "\n".join(lines)


def settle_time(settle_us, start, lock_mv):
    """Settling time from the start of the supply that came last, or far beyond the run if unlocked."""
    time = settle_us - start * 1e6
    return max(time, 0.0) + (UNLOCKED_US if lock_mv > UNLOCKED_MV else 0.0)


def worst(*times):
    return max(times)


def main():
    corner = sim.Corner()
    figures = {}
    wanted = ("vb_end", "lock_mv", "gap_mv", "settle_us", "hold_tap_v", "hold_inj_v", "hold_atb_na")
    for name, case in CASES.items():
        text = sim.deck(corner, body(case), title=f"visoran startup, {name.replace('_', ' ')}")
        figures[name] = sim.run(corner, name, text, wanted)
    first = settle_time(figures["vdd_first"]["settle_us"], CASES["vdd_first"]["vdd_start"],
                        figures["vdd_first"]["lock_mv"])
    second = settle_time(figures["vddd_first"]["settle_us"], CASES["vddd_first"]["vdd_start"],
                         figures["vddd_first"]["lock_mv"])
    late = settle_time(figures["vddd_late"]["settle_us"], CASES["vddd_late"]["vddd_start"],
                       figures["vddd_late"]["lock_mv"])
    print(f"vb_v = {figures['vdd_first']['vb_end']:.4f}")
    for name in CASES:
        print(f"lock_{name}_mv = {figures[name]['lock_mv']:.4f}")
        print(f"gap_{name}_mv = {figures[name]['gap_mv']:.2f}")
    print(f"settle_vdd_first_us = {first:.3f}")
    print(f"settle_vddd_first_us = {second:.3f}")
    print(f"settle_after_vddd_us = {late:.3f}")
    print(f"hold_tap_v = {figures['vddd_late']['hold_tap_v']:.4g}")
    print(f"hold_inj_v = {figures['vddd_late']['hold_inj_v']:.4g}")
    print(f"hold_atb_na = {figures['vddd_late']['hold_atb_na']:.4g}")
    print(f"vb_settle_us = {worst(first, second):.3f}")
    print(f"va_over_vb_least_mv = {min(figures[name]['gap_mv'] for name in CASES):.2f}")
    return 0


if __name__ == "__main__":
    sim.bench_main(main, "startup")
