"""Input-referred noise from 10 kHz to 5 MHz, dark, zero off, diffusion 0."""

import math
from pathlib import Path

from benches import sim

F_LOW = 10e3
F_HIGH = 5e6
RECORD = "noise_density.txt"

# the sweep runs past 5 MHz because a decade grid from 10 kHz has no point at 5 MHz
CONTROL = f"""
op
noise v(out) v.xb.xpd.vac dec 40 10k 6meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata {RECORD} inoise_spectrum onoise_spectrum
let points = length(frequency)
"""


def read_density(path):
    """Frequency and input-referred density columns of the wrdata record."""
    path = Path(path)
    if not path.is_file():
        raise sim.SimError(f"no noise record {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise sim.SimError(f"{path} holds no noise spectrum")
    frequencies, densities = [], []
    for number, row in enumerate(rows[1:], start=2):
        try:
            frequency, density = float(row[0]), float(row[1])
        except (IndexError, ValueError):
            raise sim.SimError(f"{path} line {number} is not a frequency and a density") from None
        if not (math.isfinite(density) and density >= 0):
            raise sim.SimError(f"{path} line {number}: density {density} is not a noise density")
        frequencies.append(frequency)
        densities.append(density)
    return frequencies, densities


def rms(frequencies, densities, low=F_LOW, high=F_HIGH):
    """RMS over low to high of a density given on a rising grid, by the trapezoid rule on its square.

    The band edges are interpolated in log frequency, and a grid that does not span the band fails.
    """
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise sim.SimError(f"the spectrum spans {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz, "
                           f"not {low:.4g} to {high:.4g} Hz")

    def power_at(frequency):
        for index in range(len(frequencies) - 1):
            left, right = frequencies[index], frequencies[index + 1]
            if left <= frequency <= right:
                share = math.log(frequency / left) / math.log(right / left)
                return densities[index] ** 2 + share * (densities[index + 1] ** 2 - densities[index] ** 2)
        raise sim.SimError(f"no grid interval holds {frequency:g} Hz")

    points = [(low, power_at(low))]
    points += [(f, d * d) for f, d in zip(frequencies, densities) if low < f < high]
    points.append((high, power_at(high)))
    total = sum((f2 - f1) * (p1 + p2) / 2 for (f1, p1), (f2, p2) in zip(points, points[1:]))
    return math.sqrt(total)


def main():
    corner = sim.Corner()
    params = sim.pin_state(corner)

    def attempt(state):
        body = state.nodesets + "\n" + sim.receiver(params, CONTROL + sim.echo("points"), diffusion=0, acmag=1,
                                                    held=state.lines)
        return sim.run(corner, "noise", sim.deck(corner, body, title="visoran noise"), ("points",))

    sim.settled(corner, params, attempt)
    frequencies, densities = read_density(corner.folder / "noise" / RECORD)
    print(f"in_density_1mhz_pa = {1e12 * densities[min(range(len(frequencies)), key=lambda i: abs(frequencies[i] - 1e6))]:.4f}")
    print(f"in_rms_na = {1e9 * rms(frequencies, densities):.4f}")
    return 0


if __name__ == "__main__":
    sim.bench_main(main, "noise")
