import math

import pytest

from benches import noise
from benches.sim import SimError


def grid(start=1e3, stop=1e7, per_decade=40):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def test_white_density_gives_its_bandwidth():
    frequencies = grid()
    densities = [2e-12] * len(frequencies)
    assert noise.rms(frequencies, densities) == pytest.approx(2e-12 * math.sqrt(5e6 - 10e3), rel=1e-9)


def test_flicker_density_gives_its_log_ratio():
    frequencies = grid(per_decade=400)
    densities = [1e-9 / math.sqrt(f) for f in frequencies]
    expected = 1e-9 * math.sqrt(math.log(5e6 / 10e3))
    assert noise.rms(frequencies, densities) == pytest.approx(expected, rel=2e-3)


def test_the_band_edge_between_grid_points_is_counted():
    # a grid whose last point below 5 MHz is 4.47 MHz must still integrate up to 5 MHz
    frequencies = grid(start=10e3, stop=10e3 * 10 ** (54 / 20), per_decade=20)
    densities = [1e-12] * len(frequencies)
    assert noise.rms(frequencies, densities) == pytest.approx(1e-12 * math.sqrt(5e6 - 10e3), rel=1e-9)


def test_a_grid_short_of_the_band_is_refused():
    frequencies = grid(start=10e3, stop=4.5e6)
    with pytest.raises(SimError, match="not 1e\\+04 to 5e\\+06"):
        noise.rms(frequencies, [1e-12] * len(frequencies))


def test_record_round_trip_and_garbled_line(tmp_path):
    path = tmp_path / "n.txt"
    frequencies = grid()
    path.write_text("frequency inoise_spectrum onoise_spectrum\n" +
                    "\n".join(f"{f:.6e} {1e-12:.6e} {1e-6:.6e}" for f in frequencies) + "\n")
    read, densities = noise.read_density(path)
    assert read[0] == pytest.approx(1e3) and densities[-1] == pytest.approx(1e-12)
    path.write_text(path.read_text() + "1e7 nan 0\n")
    with pytest.raises(SimError, match="not a noise density"):
        noise.read_density(path)


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(SimError, match="no noise record"):
        noise.read_density(tmp_path / "absent.txt")
