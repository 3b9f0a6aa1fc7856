"""Step on OUT when the zero code changes from 0 to 7 in the dark."""

from benches import sim

CHANGE = 1e-6
STATES = [{"trim": 16, "zcode": 0}, {"trim": 16, "zcode": 7}]


def step_control():
    return "\n".join([
        f"meas tran out_before avg v(out) from={CHANGE - 1e-6:.9g} to={CHANGE:.9g}",
        f"meas tran out_high max v(out) from={CHANGE:.9g} to={CHANGE + 4e-6:.9g}",
        f"meas tran out_low min v(out) from={CHANGE:.9g} to={CHANGE + 4e-6:.9g}",
        "let rise_mv = (out_high - out_before) * 1e3",
        "let fall_mv = (out_before - out_low) * 1e3",
        sim.echo("rise_mv", "fall_mv"),
    ])


def worst_step(rise, fall):
    """The larger excursion of OUT, up or down, from its level before the change."""
    return max(rise, fall)


def main():
    corner = sim.Corner()
    before, after = sim.decode(corner, STATES)
    control = "\n".join([f"tran 10n {CHANGE + 4e-6:.9g} 0 10n", step_control()])

    def attempt(nodesets):
        body = nodesets + "\n" + sim.receiver(STATES[0], control, stepped=(before, after, CHANGE))
        return sim.run(corner, "zero_step", sim.deck(corner, body, title="visoran zero step"),
                       ("rise_mv", "fall_mv"))

    figures = sim.seeded(corner, attempt)
    figures["step_mv"] = worst_step(figures["rise_mv"], figures["fall_mv"])
    for key, value in figures.items():
        print(f"{key} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sim.bench_main(main, "zero_step")
