"""Reach of the trim reference at codes 0 and 31, from the trim_ref block run at the corner."""

from benches import blocks, sim
from model import receiver


def main():
    corner = sim.Corner()
    conditions = blocks.Conditions(corner)
    sinks = blocks.bias(conditions)
    vx = blocks.otra_levels(conditions, sinks["ib_1"])["vx_p"]
    reference = receiver.Reference.from_figures(blocks.reference(conditions, vx))
    low, high = receiver.reference_range(reference)
    print(f"ref_mid_kohm = {reference.top[16] / 1e3:.4f}")
    print(f"ref_string_kohm = {reference.string / 1e3:.4f}")
    print(f"ref_low_pct = {low:.4f}")
    print(f"ref_high_pct = {high:.4f}")
    return 0


if __name__ == "__main__":
    sim.bench_main(main, "trim_range", receiver.ModelError)
