import math

import pytest

from model import receiver, trim
from model.receiver import ModelError

VX = 1.40
VA = 2.80
GAPS = [0.10 + 0.02 * index for index in range(16)]
SWINGS = [-0.3, -0.2, -0.1, -0.05, -0.01, 0.01, 0.05] + [0.1 * index for index in range(1, 16)]
K = 5e-5
GB = 1e-5
STEP = 100e3 / 75


def pair_figures(rise=0.0, k=K, gb=GB):
    """A pair whose difference conductance is k gap / (1 + rise s), Mb at gb."""
    figures = {"pair_vx": VX, "pair_va": VA}
    for j, gap in enumerate(GAPS):
        figures[f"pair_gap_{j}"] = gap
        for index, swing in enumerate(SWINGS):
            figures[f"pair_swing_{index}"] = swing
            figures[f"pair_ia_{j}_{index}"] = (gb + k * gap / (1.0 + rise * swing)) * swing
            figures[f"pair_ib_{j}_{index}"] = gb * swing
    return figures


def otra_figures(e=0.0, e_dc=0.0, rin=0.0, zm=-1e14j, i_os=0.0):
    figures = {"otra_vx_p": VX, "otra_vx_n": VX, "otra_rin_dc_p": rin or 1e-9, "otra_rin_dc_n": rin or 1e-9,
               "otra_e_dc": e_dc, "otra_i_os": i_os}
    k = 1.0 / (1.0 + e)
    entries = {"zm": zm, "k": k, "zpp": rin, "zpn": 0.0, "znp": 0.0, "znn": rin}
    for name, value in entries.items():
        figures[f"otra_{name}_re"], figures[f"otra_{name}_im"] = complex(value).real, complex(value).imag
    return figures


def reference_figures(string=135e3):
    figures = {"ref_string_ohm": string}
    for code in range(32):
        figures[f"ref_top_ohm_{code}"] = STEP * (59 + code)
    return figures


def zero_figures():
    return {f"zero_c_{code}": (1 + code) * 0.667e-12 if code else 2e-15 for code in range(8)}


def noise_figures(stage=3e-12, open_=2e-12, pair=1e-12):
    figures = {}
    for index, frequency in enumerate([1e3, 1e4, 1e5, 1e6, 1e7]):
        figures.update({f"noise_f_{index}": frequency, f"noise_stage_{index}": stage, f"noise_open_{index}": open_,
                        f"noise_pair_{index}": pair})
    return figures


def figures(rise=0.0, **otra):
    return {"temp": 27.0, **pair_figures(rise), **otra_figures(**otra), **reference_figures(), **zero_figures(),
            **noise_figures()}


def parameters(rise=0.0, **otra):
    return receiver.Parameters.from_figures(figures(rise, **otra))


# pair

def test_pair_gives_its_conductances_and_chord():
    pair = receiver.Pair.from_figures(pair_figures(rise=0.1))
    ga, gb = pair.small_signal(0.2)
    assert gb == pytest.approx(GB)
    assert ga == pytest.approx(GB + K * 0.2, rel=1e-3)
    assert pair.conductance(0.2) == pytest.approx(K * 0.2, rel=1e-3)
    assert pair.chord_resistance(0.2, 1.0) == pytest.approx(1.1 / (K * 0.2), rel=1e-9)
    assert pair.chord_resistance(0.21, 0.5) == pytest.approx(1.05 / (K * 0.21), rel=1e-2)


def test_pair_outside_its_table_fails():
    pair = receiver.Pair.from_figures(pair_figures())
    with pytest.raises(ModelError, match="outside the table"):
        pair.conductance(0.9)


def test_pair_current_against_its_swing_fails():
    values = pair_figures()
    values["pair_ia_3_9"] = -values["pair_ia_3_9"]
    with pytest.raises(ModelError, match="against its swing"):
        receiver.Pair.from_figures(values)


# tuning loop and mid-band

def test_replica_sets_the_reference_resistance():
    model = parameters()
    gap = receiver.replica_gap(model, 16)
    assert 1.0 / (K * gap) == pytest.approx(STEP * 75, rel=1e-4)
    assert receiver.midband(model) == pytest.approx(100e3, rel=1e-4)


def test_trim_code_scales_the_transimpedance():
    model = parameters()
    assert receiver.midband(model, code=31) == pytest.approx(STEP * 90, rel=1e-4)
    assert receiver.midband(model, code=0) == pytest.approx(STEP * 59, rel=1e-4)


def test_chord_rise_puts_the_small_signal_resistance_below_the_replica():
    model = parameters(rise=0.1)
    swing = receiver.replica_swing(model, 16)
    assert swing == pytest.approx(VX * 100e3 / 135e3)
    assert receiver.midband(model) == pytest.approx(100e3 / (1 + 0.1 * swing), rel=2e-3)
    assert receiver.chord_factor(model) == pytest.approx(1 + 0.1 * swing, rel=2e-3)


def test_differencing_error_scales_with_ga_over_g():
    # stage one gives R (1 + e)/(1 - e gb/G), stage two (G + e ga)/(G - e gb)
    e = 0.01
    model = parameters(e=e)
    gap = receiver.replica_gap(model, 16)
    conductance = K * gap
    ga = GB + conductance
    first = (1 + e) / (conductance - e * GB)
    second = (conductance + e * ga) / (conductance - e * GB)
    assert receiver.midband(model) == pytest.approx(first * second, rel=1e-6)
    assert receiver.midband(model) > receiver.midband(parameters(e=-e))


def test_stage_one_adds_input_resistance_times_ga_over_g():
    otra = receiver.Otra.from_figures(otra_figures(rin=50.0))
    ga, gb = 3e-5, 2e-5
    assert abs(receiver.stage_one(otra, ga, gb)) == pytest.approx(1 / (ga - gb) + 50.0 * ga / (ga - gb), rel=1e-6)


def test_stage_two_has_unit_gain_and_a_lead_zero():
    otra = receiver.Otra.from_figures(otra_figures())
    assert receiver.stage_two(otra, (3e-5, 2e-5), (3e-5, 2e-5)) == pytest.approx(1.0, rel=1e-9)
    resistance = 1 / 1e-5
    capacitance = 2e-12
    frequency = 1 / (2 * math.pi * resistance * capacitance)
    gain = receiver.stage_two(otra, (3e-5, 2e-5), (3e-5, 2e-5), 2j * math.pi * frequency * capacitance)
    assert gain == pytest.approx(1 + 1j, rel=1e-6)


def test_finite_transresistance_lowers_the_gain():
    otra = receiver.Otra.from_figures(otra_figures(zm=1e6))
    assert abs(receiver.stage_one(otra, 3e-5, 2e-5)) == pytest.approx(1 / (1e-5 + 1e-6), rel=1e-6)


# dc and trim

def test_dc_transimpedance_of_a_linear_pair_is_its_resistance():
    assert receiver.dc_transimpedance(parameters(), 16) == pytest.approx(100e3, rel=1e-4)


def test_dc_differencing_error_in_the_first_otra_alone():
    model = parameters()
    error = receiver.Otra.from_figures(otra_figures(e_dc=0.01))
    shifted = model.with_otras({"tia": error})
    resistance = STEP * 75
    expected = 1.01 / (1 / resistance - 0.01 * GB)
    assert receiver.dc_transimpedance(shifted, 16) == pytest.approx(expected, rel=1e-4)


def test_replica_offset_current_moves_every_pair():
    # the replica balances G s = I - i_os at s = I Rtop, so R = Rtop I/(I - i_os)
    drawn = VX / 135e3
    for offset in (1e-6, -1e-6):
        shifted = parameters().with_otras({"replica": receiver.Otra.from_figures(otra_figures(i_os=offset))})
        assert receiver.dc_transimpedance(shifted, 16) == pytest.approx(100e3 * drawn / (drawn - offset), rel=1e-4)


def test_offset_current_of_the_path_cancels_from_dark_to_lit():
    shifted = parameters().with_otras({"tia": receiver.Otra.from_figures(otra_figures(i_os=2e-6)),
                                       "pd": receiver.Otra.from_figures(otra_figures(i_os=-2e-6))})
    # VO1 sits i_os R above vx in the dark, and the second OTRA's offset takes OUT back
    dark, lit = receiver.dc_outputs(shifted, 16)
    assert dark == pytest.approx(VX, abs=1e-4)
    assert (dark - lit) / 10e-6 == pytest.approx(100e3, rel=1e-4)


def test_readings_trim_a_low_receiver_up():
    model = parameters()
    result = trim.solve(receiver.readings(model, 3.3))
    assert result.zc == pytest.approx(100e3, rel=1e-3)
    assert result.code == 16
    low = receiver.Parameters.from_figures(dict(figures(), ref_string_ohm=135e3,
                                                **{f"ref_top_ohm_{code}": 0.95 * STEP * (59 + code) for code in range(32)}))
    assert trim.solve(receiver.readings(low, 3.3)).code == round(16 + 75 * (trim.TARGET_OHM / 95e3 - 1))


def test_reference_range():
    low, high = receiver.reference_range(parameters().reference)
    assert low == pytest.approx(-100 * 16 / 75)
    assert high == pytest.approx(100 * 15 / 75)


# zero and noise

def test_zero_frequency_and_its_nominal():
    model = parameters()
    assert receiver.zero_frequency(model, 4) == pytest.approx(1 / (2 * math.pi * 5 * 0.667e-12 * 100e3), rel=1e-4)
    assert receiver.nominal_zero(1) == pytest.approx(1193e3, rel=1e-3)
    with pytest.raises(ModelError):
        receiver.zero_frequency(model, 0)


def test_noise_adds_each_source_once():
    model = parameters()
    expected = math.sqrt((9 - 4) + 2 * (4 - 1) + 3 * 1) * 1e-12
    assert receiver.noise_density(model, 3e5) == pytest.approx(expected, rel=1e-9)
    assert receiver.noise_rms(model) == pytest.approx(expected * math.sqrt(5e6 - 10e3), rel=1e-6)


def test_pair_noise_against_four_kt_over_r():
    values = dict(figures(), **{f"noise_pair_{index}": 1e-12 for index in range(5)})
    model = receiver.Parameters.from_figures(values)
    thermal = math.sqrt(4 * receiver.BOLTZMANN * 300.15 / 100e3)
    assert receiver.pair_noise_ratio(model, 1e6) == pytest.approx(1e-12 / thermal, rel=1e-3)


def test_open_noise_below_its_pair_fails():
    model = receiver.Parameters.from_figures(dict(figures(), **noise_figures(open_=0.5e-12)))
    with pytest.raises(ModelError, match="below its pair"):
        receiver.noise_density(model, 1e5)


# parameters

@pytest.mark.parametrize("name", ["temp", "pair_vx", "pair_ia_3_4", "otra_zm_im", "otra_e_dc", "otra_i_os",
                                  "ref_top_ohm_31",
                                  "ref_string_ohm", "zero_c_7", "noise_pair_2"])
def test_a_missing_parameter_fails(name):
    values = figures()
    del values[name]
    with pytest.raises(ModelError):
        receiver.Parameters.from_figures(values)


@pytest.mark.parametrize("name, value", [("pair_va", "2.8"), ("otra_rin_dc_p", float("nan")), ("ref_string_ohm", -1.0),
                                         ("otra_k_re", 3.0), ("zero_c_3", 1e-15), ("pair_gap_4", 0.01),
                                         ("noise_stage_1", 0.0), ("otra_zm_im", 10.0), ("temp", True)])
def test_a_garbled_parameter_fails(name, value):
    values = figures()
    values[name] = value
    with pytest.raises(ModelError):
        receiver.Parameters.from_figures(values)


def test_a_short_noise_column_fails():
    values = figures()
    del values["noise_open_4"]
    with pytest.raises(ModelError, match="4 points for 5"):
        receiver.Parameters.from_figures(values)


def test_solve_linear():
    assert receiver.solve_linear([[2, 1], [1, 3]], [3, 5]) == pytest.approx([0.8, 1.4])
    with pytest.raises(ModelError):
        receiver.solve_linear([[1, 2], [2, 4]], [1, 2])
