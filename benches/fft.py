"""Harmonic distortion of a periodic record, from a coherent DFT over whole periods."""

import cmath
import math
from pathlib import Path

F0_HZ = 100e3
PERIODS = 4
SAMPLES_PER_PERIOD = 256
HARMONICS = 9
RECORD = "thd_out.txt"


class RecordError(ValueError):
    """A record that can't give a distortion figure."""


def read_record(path):
    """Time and value columns of an ngspice wrdata file with a header line."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no record {path}")
    times, values = [], []
    lines = path.read_text().splitlines()
    if not lines:
        raise RecordError(f"{path} is empty")
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            time, value = float(fields[0]), float(fields[1])
        except (IndexError, ValueError):
            raise RecordError(f"{path} line {number} is not a time and a value: {line.strip()!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise RecordError(f"{path} line {number} is not finite")
        if times and time <= times[-1]:
            raise RecordError(f"{path} line {number}: time does not rise")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise RecordError(f"{path} holds fewer than two samples")
    return times, values


def resample(times, values, start, count, step):
    """Linear interpolation onto a uniform grid."""
    grid = []
    index = 0
    for number in range(count):
        time = start + number * step
        while index < len(times) - 2 and times[index + 1] < time:
            index += 1
        left, right = times[index], times[index + 1]
        share = (time - left) / (right - left)
        grid.append(values[index] + share * (values[index + 1] - values[index]))
    return grid


def harmonics(times, values, f0=F0_HZ, periods=PERIODS, count=HARMONICS):
    """Peak amplitude of harmonics 1 to count over the last whole periods of the record."""
    span = periods / f0
    if times[-1] - times[0] < span * (1 - 1e-9):
        raise RecordError(f"the record spans {times[-1] - times[0]:.4g} s, less than {periods} periods of {f0:g} Hz")
    samples = periods * SAMPLES_PER_PERIOD
    step = span / samples
    grid = resample(times, values, times[-1] - span, samples, step)
    amplitudes = []
    for harmonic in range(1, count + 1):
        turn = -2j * math.pi * harmonic * periods / samples
        total = sum(value * cmath.exp(turn * number) for number, value in enumerate(grid))
        amplitudes.append(2 * abs(total) / samples)
    return amplitudes


def db(ratio):
    """An amplitude ratio in dB."""
    return 20 * math.log10(ratio)


def thd_dbc(amplitudes):
    """THD in dB below the fundamental, from harmonic amplitudes starting at the fundamental."""
    fundamental = amplitudes[0]
    if fundamental <= 0:
        raise RecordError("the record has no fundamental")
    power = sum(amplitude ** 2 for amplitude in amplitudes[1:])
    if power <= 0:
        raise RecordError("the record has no harmonics at all, which no circuit gives")
    return 10 * math.log10(power / fundamental ** 2)


def main():
    """Figures of the record that the thd deck wrote in its run folder."""
    import os
    import sys

    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise RecordError("SIGNOFF_DIR is unset")
        amplitudes = harmonics(*read_record(Path(folder) / RECORD))
        print(f"fund_peak_v = {amplitudes[0]:.5f}")
        print(f"hd2_dbc = {db(amplitudes[1] / amplitudes[0]):.3f}")
        print(f"hd3_dbc = {db(amplitudes[2] / amplitudes[0]):.3f}")
        print(f"thd_dbc = {thd_dbc(amplitudes):.3f}")
    except RecordError as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
