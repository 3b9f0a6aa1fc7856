import math

import pytest

from benches import fft
from benches.fft import RecordError


def record(path, hd2_dbc=-40.0, hd3_dbc=-50.0, peak=0.5, f0=100e3, periods=6, phase=0.3):
    """A sine with known harmonics on an uneven time grid, as ngspice writes it."""
    hd2 = peak * 10 ** (hd2_dbc / 20)
    hd3 = peak * 10 ** (hd3_dbc / 20)
    lines = ["time v(out)"]
    time = 0.0
    step = 1 / f0 / 300
    number = 0
    while time <= periods / f0:
        angle = 2 * math.pi * f0 * time
        value = 0.9 + peak * math.sin(angle + phase) + hd2 * math.cos(2 * angle) + hd3 * math.sin(3 * angle + 1.0)
        lines.append(f"{time:.12e} {value:.12e}")
        number += 1
        time += step * (0.6 if number % 3 else 1.8)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_harmonics(tmp_path):
    amplitudes = fft.harmonics(*fft.read_record(record(tmp_path / "r.txt")))
    assert amplitudes[0] == pytest.approx(0.5, rel=1e-3)
    assert 20 * math.log10(amplitudes[1] / amplitudes[0]) == pytest.approx(-40.0, abs=0.05)
    assert 20 * math.log10(amplitudes[2] / amplitudes[0]) == pytest.approx(-50.0, abs=0.05)
    assert fft.thd_dbc(amplitudes) == pytest.approx(10 * math.log10(1e-4 + 1e-5), abs=0.05)


def test_swapped_harmonics_give_the_same_total(tmp_path):
    first = fft.thd_dbc(fft.harmonics(*fft.read_record(record(tmp_path / "a.txt", -40, -50))))
    second = fft.thd_dbc(fft.harmonics(*fft.read_record(record(tmp_path / "b.txt", -50, -40))))
    assert first == pytest.approx(second, abs=0.05)


def test_a_doubled_harmonic_reads_six_db_more(tmp_path):
    base = fft.thd_dbc(fft.harmonics(*fft.read_record(record(tmp_path / "a.txt", -46, -80))))
    double = fft.thd_dbc(fft.harmonics(*fft.read_record(record(tmp_path / "b.txt", -46 + 6.0206, -80))))
    assert double - base == pytest.approx(6.02, abs=0.05)


def test_wrong_fundamental_is_not_read_as_low_distortion(tmp_path):
    # a 50 kHz record read at 100 kHz puts its fundamental nowhere near bin 1
    path = record(tmp_path / "r.txt", f0=50e3, periods=8)
    amplitudes = fft.harmonics(*fft.read_record(path))
    assert amplitudes[0] < 0.05


def test_short_record_is_refused(tmp_path):
    path = record(tmp_path / "r.txt", periods=3)
    with pytest.raises(RecordError, match="less than 4 periods"):
        fft.harmonics(*fft.read_record(path))


def test_missing_record_is_refused(tmp_path):
    with pytest.raises(RecordError, match="no record"):
        fft.read_record(tmp_path / "absent.txt")


def test_garbled_line_is_refused(tmp_path):
    path = record(tmp_path / "r.txt")
    path.write_text(path.read_text() + "1.0e-3 nan-ish\n")
    with pytest.raises(RecordError, match="is not a time and a value"):
        fft.read_record(path)


def test_falling_time_is_refused(tmp_path):
    path = record(tmp_path / "r.txt")
    path.write_text(path.read_text() + "0.0 1.0\n")
    with pytest.raises(RecordError, match="does not rise"):
        fft.read_record(path)


def test_db_of_known_ratios():
    assert fft.db(10.0) == pytest.approx(20.0)
    assert fft.db(0.01) == pytest.approx(-40.0)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="no record"):
        fft.read_record(tmp_path / fft.RECORD)
