"""Start-up of the tuning loop from a 2 us VDD ramp, with either supply first, VDDD held off, and IREF at any time."""

from concurrent.futures import ThreadPoolExecutor

from benches import sim

# a run that ends with the replica off its tap has not settled, whatever Vb does
UNLOCKED_MV = 5.0
UNLOCKED_US = 1e3

# times in s; settling counts from start, and iref_start None makes IREF follow the VDD ramp
CASES = {
    "vdd_first": {"vdd": 0.0, "vddd": 1e-6, "iref_start": None, "stop": 25e-6, "start": 0.0},
    "vddd_first": {"vdd": 1.5e-6, "vddd": 0.0, "iref_start": None, "stop": 25e-6, "start": 1.5e-6},
    "vddd_late": {"vdd": 0.0, "vddd": 20e-6, "iref_start": None, "stop": 30e-6, "start": 20e-6},
    "iref_first": {"vdd": 10e-6, "vddd": 0.0, "iref_start": 0.0, "stop": 28e-6, "start": 10e-6},
    "iref_first_vddd_last": {"vdd": 10e-6, "vddd": 14e-6, "iref_start": 0.0, "stop": 28e-6, "start": 10e-6},
    "iref_late": {"vdd": 0.0, "vddd": 1e-6, "iref_start": 10e-6, "stop": 28e-6, "start": 10e-6},
}
SETTLING = ("vdd_first", "vddd_first", "iref_first", "iref_first_vddd_last", "iref_late")
IREF_CASES = ("iref_first", "iref_first_vddd_last", "iref_late")

# each case is a deck of its own in its own folder, a few at a time, because the six
# power-up transients are the longest runs of the sign-off
WORKERS = 3
FIGURES = ("vb_end", "lock_mv", "gap_mv", "settle_us", "hold_tap_v", "hold_inj_v", "hold_atb_na",
           "pin_off_v", "pin_max_v", "vgn_max_v", "low_mv")


def body(case):
    vdd, vddd, stop = case["vdd"], case["vddd"], case["stop"]
    if case["iref_start"] is None:
        iref = ""
    else:
        iref = f" iref_follow=0 iref_start={case['iref_start']:.9g} iref_rise=100n"
    lines = [".option method=gear reltol=1e-4",
             f"vdd vdd 0 pwl(0 0 {vdd + 1e-9:.9g} 0 {vdd + 2e-6:.9g} {{vdd}})",
             f"vddd vddd 0 pwl(0 0 {vddd + 1e-9:.9g} 0 {vddd + 1e-6:.9g} {{vddd}})",
             "vlight light 0 0",
             sim.RTL_MODEL,
             "xctl " + " ".join(sim.CONTROL_LINES) + f" vddd 0 static_controls start={vddd + 1e-6:.9g}",
             "xb in out atb vdd 0 vddd light " + " ".join(sim.CONTROL_LINES) + " receiver_bench diffusion=0.3" + iref,
             ".control",
             "save v(xb.xdut.vb) v(xb.xdut.va) v(xb.xdut.xtune.rout) v(xb.xdut.xtune.tap) v(xb.xdut.ten)",
             "save v(xb.xdut.ien) v(atb) v(in) v(out) v(xb.iref) v(xb.xdut.vgn)",
             # the step is kept short because the level shifters' inputs float while vddd is off
             f"tran 10n {stop:.9g} 0 10n",
             "let vb = v(xb.xdut.vb)",
             "let last = length(vb) - 1",
             "let vb_end = vb[last]",
             "let lock_mv = 1e3 * abs(v(xb.xdut.xtune.rout)[last] - v(xb.xdut.xtune.tap)[last])",
             "let va_minus_vb = v(xb.xdut.va) - v(xb.xdut.vb)",
             f"meas tran gap_least min va_minus_vb from={vdd + 2e-6:.9g} to={stop:.9g}",
             "let gap_mv = gap_least * 1e3",
             "let vb_err = abs(vb - vb_end) / vb_end",
             "meas tran t_settle when vb_err=0.01 fall=last",
             "let settle_us = t_settle * 1e6",
             "meas tran hold_tap_v max v(xb.xdut.ten) from=3u to=20u",
             "meas tran hold_inj_v max v(xb.xdut.ien) from=3u to=20u",
             "meas tran hold_atb_v max v(atb) from=3u to=20u",
             "let hold_atb_na = hold_atb_v / 10meg * 1e9",
             f"meas tran pin_off_v max v(xb.iref) from=0 to={max(vdd, 1e-7):.9g}",
             "meas tran pin_max_v max v(xb.iref)",
             "meas tran vgn_max_v max v(xb.xdut.vgn)",
             "meas tran in_low min v(in)",
             "meas tran out_low min v(out)",
             "meas tran atb_low min v(atb)",
             "let low_mv = 1e3 * min(in_low, min(out_low, atb_low))",
             sim.echo(*FIGURES),
             sim.CPU_TIME,
             ".endc"]
    return "\n".join(lines)


def settle_time(settle_us, start, lock_mv):
    """Settling time from the start of the supply or source that came last, or far beyond the run if unlocked."""
    time = settle_us - start * 1e6
    return max(time, 0.0) + (UNLOCKED_US if lock_mv > UNLOCKED_MV else 0.0)


def worst(*times):
    return max(times)


def main():
    corner = sim.Corner()

    def simulate(name):
        text = sim.deck(corner, body(CASES[name]), title=f"visoran startup, {name.replace('_', ' ')}")
        return sim.run(corner, name, text, FIGURES)

    with ThreadPoolExecutor(WORKERS) as pool:
        figures = dict(zip(CASES, pool.map(simulate, CASES)))
    settles = {name: settle_time(figures[name]["settle_us"], CASES[name]["start"], figures[name]["lock_mv"])
               for name in CASES}
    print(f"vb_v = {figures['vdd_first']['vb_end']:.4f}")
    for name in CASES:
        print(f"lock_{name}_mv = {figures[name]['lock_mv']:.4f}")
        print(f"gap_{name}_mv = {figures[name]['gap_mv']:.2f}")
        print(f"settle_{name}_us = {settles[name]:.3f}")
    late = figures["vddd_late"]
    print(f"hold_tap_v = {late['hold_tap_v']:.4g}")
    print(f"hold_inj_v = {late['hold_inj_v']:.4g}")
    print(f"hold_atb_na = {late['hold_atb_na']:.4g}")
    print(f"pin_off_v = {worst(*(figures[name]['pin_off_v'] for name in IREF_CASES[:2])):.4f}")
    print(f"pin_max_v = {worst(*(figures[name]['pin_max_v'] for name in IREF_CASES)):.4f}")
    print(f"vgn_max_v = {worst(*(figures[name]['vgn_max_v'] for name in IREF_CASES)):.4f}")
    print(f"low_mv = {min(figures[name]['low_mv'] for name in IREF_CASES):.3f}")
    print(f"vb_settle_us = {worst(*(settles[name] for name in SETTLING)):.3f}")
    print(f"va_over_vb_least_mv = {min(figures[name]['gap_mv'] for name in CASES):.2f}")
    return 0


if __name__ == "__main__":
    sim.bench_main(main, "startup")
