"""Test-mode transimpedance against a 10 uA bench photocurrent at code 16."""

from benches import sim

IINJ = 10e-6


# normal mode dark and at 10 uA, then test mode dark (zsel[0] high) and injected
STATES = [{"trim": 16}, {"trim": 16, "iph": IINJ}, {"trim": 16, "test": 1, "zcode": 1},
          {"trim": 16, "test": 1, "zcode": 0}]


def readings(corner, shunt):
    """Bench-source and test-mode readings at code 16."""
    values = sim.step_points(corner, STATES, ("out", "atb"), name=f"testmode_{shunt}", title="visoran testmode",
                             rshunt=shunt)
    return {"out_dark": values["out_0"], "out_lit": values["out_1"],
            "atb_dark": values["atb_2"], "atb_inj": values["atb_3"]}


def error(values):
    bench = (values["out_dark"] - values["out_lit"]) / IINJ
    tested = (values["atb_dark"] - values["atb_inj"]) / IINJ
    return bench, tested, 100.0 * (tested - bench) / bench


def main():
    corner = sim.Corner()
    bench, tested, err = error(readings(corner, "100meg"))
    print(f"zt_bench_kohm = {bench / 1e3:.4f}")
    print(f"zt_test_kohm = {tested / 1e3:.4f}")
    print(f"err_pct = {err:.4f}")
    return 0


if __name__ == "__main__":
    sim.bench_main(main, "testmode")
