"""Harmonic distortion of OUT for 5 uA of light swinging 5 uA peak at 100 kHz, at mid-scale code."""

from benches import fft, sim

SETTLE_PERIODS = 2
LIGHT = 5e-6
# the record runs one print step past its last whole period, so that the DFT window fits
STEP = 20e-9


def main():
    corner = sim.Corner()
    params = {"trim": 16, "zcode": 0, "test": 0, "iph": LIGHT}
    start = SETTLE_PERIODS / fft.F0_HZ
    stop = start + fft.PERIODS / fft.F0_HZ + STEP
    control = "\n".join(["save v(out)",
                         f"tran {STEP:.9g} {stop:.9g} {start:.9g} {STEP:.9g}",
                         "meas tran out_max max v(out)",
                         "meas tran out_min min v(out)",
                         "let out_peak_v = (out_max - out_min) / 2",
                         "set wr_singlescale",
                         "set wr_vecnames",
                         f"wrdata {fft.RECORD} v(out)",
                         sim.echo("out_peak_v")])

    # the light swings about its operating point, so the record starts after two periods
    def attempt(state):
        body = state.nodesets + "\n" + sim.receiver(params, control, held=state.lines,
                                                    light=f"sin({{iph}} {{iph}} {fft.F0_HZ:g} 0)")
        return sim.run(corner, "thd", sim.deck(corner, body, title="visoran thd"), ("out_peak_v",))

    figures = sim.settled(corner, params, attempt)
    amplitudes = fft.harmonics(*fft.read_record(corner.folder / "thd" / fft.RECORD))
    print(f"out_peak_v = {figures['out_peak_v']:.5f}")
    print(f"fund_peak_v = {amplitudes[0]:.5f}")
    print(f"hd2_dbc = {fft.db(amplitudes[1] / amplitudes[0]):.3f}")
    print(f"hd3_dbc = {fft.db(amplitudes[2] / amplitudes[0]):.3f}")
    print(f"thd_dbc = {fft.thd_dbc(amplitudes):.3f}")
    return 0


if __name__ == "__main__":
    sim.bench_main(main, "thd", fft.RecordError)
