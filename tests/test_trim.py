import pytest

from model import trim
from model.trim import Readings, TrimError, parse_readings, scale, solve

IINJ = 10e-6
VDD = 3.3
TARGET = trim.TARGET_OHM


def readings_for(zc, zs=0.0, dark=1.40, offset_a=0.0, offset_b=0.0, iinj=IINJ):
    """Readings of a receiver whose transimpedance at code T is zc scale(T) + zs."""
    values = {}
    for side, code, offset in (("a", trim.CODE_A, offset_a), ("b", trim.CODE_B, offset_b)):
        z = zc * scale(code) + zs
        values[f"dark_{side}"] = dark + offset
        values[f"inj_{side}"] = dark + offset - iinj * z
    return Readings(iinj=iinj, vdd=VDD, **values)


def zc_for(code, zs=0.0):
    return (TARGET - zs) / scale(code)


# ideal receiver

@pytest.mark.parametrize("code", [3, 12, 16, 20, 27])
def test_ideal_readings_give_the_code(code):
    result = solve(readings_for(zc_for(code)))
    assert result.code == code
    assert result.exact == pytest.approx(code, abs=1e-9)
    assert result.zs == pytest.approx(0.0, abs=1e-6)


def test_mid_scale_receiver_rounds_to_sixteen():
    result = solve(readings_for(100e3))
    assert result.exact == pytest.approx(16 + 75 * (0.9945 - 1.0))
    assert result.code == 16


def test_low_receiver_needs_a_higher_code():
    result = solve(readings_for(90e3))
    assert result.exact == pytest.approx(16 + 75 * (TARGET / 90e3 - 1.0))
    assert result.code == 24


def test_injected_current_scales_the_result():
    # half the current read as the full value would double Z and move the code far down
    right = solve(readings_for(zc_for(20)))
    wrong = readings_for(zc_for(20))
    wrong.iinj = 2 * IINJ
    assert right.code == 20
    with pytest.raises(TrimError, match="outside 0 to 31"):
        solve(wrong)


# offsets of the amplifiers

@pytest.mark.parametrize("offset_a, offset_b", [(0.004, 0.0015), (-0.004, -0.0015), (0.003, -0.002), (-0.002, 0.003)])
def test_offsets_of_either_sign_cancel(offset_a, offset_b):
    result = solve(readings_for(zc_for(21), offset_a=offset_a, offset_b=offset_b))
    assert result.code == 21
    assert result.exact == pytest.approx(21, abs=1e-6)


# series term

@pytest.mark.parametrize("zs", [3e3, -3e3, 800.0])
def test_series_term_is_separated(zs):
    result = solve(readings_for(zc_for(11, zs), zs=zs))
    assert result.code == 11
    assert result.zs == pytest.approx(zs, rel=1e-6)
    assert result.zc == pytest.approx(zc_for(11, zs), rel=1e-9)


def test_series_term_past_any_receiver_is_refused():
    with pytest.raises(TrimError, match="series term"):
        solve(readings_for(zc_for(11, 12e3), zs=12e3))
    with pytest.raises(TrimError, match="series term"):
        solve(readings_for(zc_for(11, -60e3), zs=-60e3, iinj=IINJ / 2))


def chord_readings(zc, slope=0.14, dark=1.53):
    """Readings of a receiver whose chord rises by slope a volt of its own swing."""
    values = {}
    for side, code in (("a", trim.CODE_A), ("b", trim.CODE_B)):
        z = zc * scale(code)
        z *= 1 + slope * IINJ * z
        values[f"dark_{side}"] = dark
        values[f"inj_{side}"] = dark - IINJ * z
    return Readings(iinj=IINJ, vdd=VDD, **values)


def test_a_rising_chord_is_trimmed_and_not_refused():
    # the slow corner's readings at 27 C swing 0.98 and 1.28 V and fit a series term near -18%
    result = solve(chord_readings(95e3))
    assert -0.30 * result.zc < result.zs < -0.10 * result.zc
    z_trimmed = 95e3 * scale(result.exact) * (1 + 0.14 * IINJ * 95e3 * scale(result.exact))
    assert z_trimmed == pytest.approx(TARGET, rel=0.005)


def test_stuck_trim_bit_is_refused():
    # code 24 read with bit 3 stuck low, so the b readings come from code 16
    readings = readings_for(zc_for(16))
    z_16 = zc_for(16) * scale(16)
    readings.inj_b = readings.dark_b - IINJ * z_16
    with pytest.raises(TrimError, match="series term"):
        solve(readings)


# ends of the code range

def test_code_zero_is_reached():
    assert solve(readings_for(zc_for(0))).code == 0


def test_code_thirty_one_is_reached():
    assert solve(readings_for(zc_for(31))).code == 31


@pytest.mark.parametrize("code", [-1, 32])
def test_result_outside_the_range_is_refused(code):
    # half the current keeps the code-24 reading of a 129 kohm receiver above 0 V
    with pytest.raises(TrimError, match="outside 0 to 31"):
        solve(readings_for(zc_for(code), iinj=IINJ / 2))


# refusals

def test_reading_above_vdd_is_refused():
    readings = readings_for(zc_for(16))
    readings.dark_b = VDD + 0.01
    with pytest.raises(TrimError, match="dark_b"):
        solve(readings)


def test_negative_reading_is_refused():
    readings = readings_for(zc_for(16))
    readings.inj_a = -0.01
    with pytest.raises(TrimError, match="inj_a"):
        solve(readings)


def test_equal_readings_are_refused():
    readings = readings_for(zc_for(16))
    readings.inj_b = readings.dark_b
    with pytest.raises(TrimError, match="dark_b and inj_b are equal"):
        solve(readings)


def test_reversed_readings_are_refused():
    readings = readings_for(zc_for(16))
    readings.dark_a, readings.inj_a = readings.inj_a, readings.dark_a
    with pytest.raises(TrimError, match="dark_a and inj_a are reversed"):
        solve(readings)


def test_reversed_codes_are_refused():
    readings = readings_for(zc_for(16))
    readings.code_a, readings.code_b = trim.CODE_B, trim.CODE_A
    with pytest.raises(TrimError, match="reversed or equal"):
        solve(readings)


def test_missing_reading_is_refused():
    readings = readings_for(zc_for(16))
    readings.inj_b = None
    with pytest.raises(TrimError, match="inj_b is missing"):
        solve(readings)


# readings file and command line

def readings_text(readings):
    names = ("dark_a", "inj_a", "dark_b", "inj_b", "iinj", "vdd")
    return "\n".join(f"{name} = {getattr(readings, name)!r}" for name in names) + "\n"


def test_file_round_trip():
    text = "# tester readings\n" + readings_text(readings_for(zc_for(9)))
    assert solve(parse_readings(text)).code == 9


def test_file_without_a_reading_is_refused():
    text = "\n".join(line for line in readings_text(readings_for(zc_for(9))).splitlines()
                     if not line.startswith("dark_b"))
    with pytest.raises(TrimError, match="dark_b is missing"):
        parse_readings(text)


def test_garbled_value_is_refused():
    text = readings_text(readings_for(zc_for(9))).replace("inj_a = ", "inj_a = 1.2.3")
    with pytest.raises(TrimError, match="inj_a is not a number"):
        parse_readings(text)


def test_garbled_line_is_refused():
    text = readings_text(readings_for(zc_for(9))) + "dark_c 1.0\n"
    with pytest.raises(TrimError, match="line 7"):
        parse_readings(text)


def test_command_line_prints_the_code(tmp_path, capsys):
    path = tmp_path / "readings.txt"
    path.write_text(readings_text(readings_for(zc_for(25))))
    assert trim.main([str(path)]) == 0
    assert "trim = 25" in capsys.readouterr().out


def test_command_line_refuses_with_the_reading_named(tmp_path, capsys):
    readings = readings_for(zc_for(25))
    readings.inj_b = readings.dark_b + 0.1
    path = tmp_path / "readings.txt"
    path.write_text(readings_text(readings))
    assert trim.main([str(path)]) != 0
    assert "dark_b and inj_b are reversed" in capsys.readouterr().err


def test_command_line_refuses_a_file_that_is_not_utf8(tmp_path, capsys):
    path = tmp_path / "readings.txt"
    path.write_bytes(readings_text(readings_for(zc_for(25))).encode() + b"vdd_note = 3\xff\n")
    assert trim.main([str(path)]) != 0
    error = capsys.readouterr().err
    assert "not UTF-8" in error and "0xff" in error


def test_command_line_refuses_a_missing_file(tmp_path, capsys):
    assert trim.main([str(tmp_path / "absent.txt")]) != 0
    assert "absent.txt" in capsys.readouterr().err
