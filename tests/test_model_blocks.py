import pytest

from benches import blocks, sim

ZM = 2e4 - 6e6j
K = 0.999 - 0.001j
Z_IN = ((650 - 20j, -590 + 40j), (600 - 20j, -540 + 45j))


def readings(e_dc=0.002, rin=45.0):
    """OTRA block readings of a linear OTRA, two excitations with the given input currents."""
    values = {"vx_p": 1.42, "vx_n": 1.419, "ip_dark": 1e-9, "in_dark": 2e-9}
    for excitation, (ip, in_) in (("p", (-1.65 + 0.03j, -1.64 + 0.04j)), ("n", (0.65 - 0.03j, 0.66 - 0.05j))):
        phasors = {"ip": ip, "in": in_, "out": ZM * (ip - K * in_),
                   "vp": Z_IN[0][0] * ip + Z_IN[0][1] * in_, "vn": Z_IN[1][0] * ip + Z_IN[1][1] * in_}
        for label, value in phasors.items():
            values[f"{label}_{excitation}_re"], values[f"{label}_{excitation}_im"] = value.real, value.imag
    step = -40e-6
    values.update(ip_lit=1e-9 + step, in_lit=2e-9 + (1 + e_dc) * step, vp_lit=1.42 + rin * step,
                  vn_lit=1.419 + rin * (1 + e_dc) * step, out_lit=0.5)
    return values


def test_otra_figures_recover_the_network():
    figures = blocks.otra_figures(readings())
    assert complex(figures["otra_zm_re"], figures["otra_zm_im"]) == pytest.approx(ZM, rel=1e-9)
    assert complex(figures["otra_k_re"], figures["otra_k_im"]) == pytest.approx(K, rel=1e-9)
    assert complex(figures["otra_zpn_re"], figures["otra_zpn_im"]) == pytest.approx(Z_IN[0][1], rel=1e-9)
    assert complex(figures["otra_znp_re"], figures["otra_znp_im"]) == pytest.approx(Z_IN[1][0], rel=1e-9)
    assert figures["otra_e_dc"] == pytest.approx(0.002, rel=1e-9)
    assert figures["otra_rin_dc_p"] == pytest.approx(45.0, rel=1e-9)
    assert figures["otra_rin_dc_n"] == pytest.approx(45.0, rel=1e-9)
    assert figures["otra_vx_p"] == pytest.approx(1.42 - 45.0 * 1e-9, rel=1e-12)
    assert figures["otra_i_os"] == pytest.approx(2e-9 - 1.002e-9, rel=1e-6)


def test_otra_differencing_error_keeps_its_sign():
    assert blocks.otra_figures(readings(e_dc=-0.004), ac=False)["otra_e_dc"] == pytest.approx(-0.004, rel=1e-9)


def test_otra_without_lit_current_fails():
    values = readings()
    values["ip_lit"] = values["ip_dark"]
    with pytest.raises(sim.SimError, match="no current"):
        blocks.otra_figures(values)


def test_otra_with_a_missing_reading_fails():
    values = readings()
    del values["vn_n_im"]
    with pytest.raises(KeyError):
        blocks.otra_figures(values)


def test_reference_resistances_from_the_taps():
    values = {}
    for code in range(32):
        values[f"tap_{code}"] = 1.4 - 10e-6 * 1334.7 * (59 + code)
        values[f"drawn_{code}"] = 10e-6
    figures = blocks.reference_figures(values, 1.4)
    assert figures["ref_string_ohm"] == pytest.approx(140e3)
    assert figures["ref_top_ohm_0"] == pytest.approx(1334.7 * 59)
    assert figures["ref_top_ohm_31"] == pytest.approx(1334.7 * 90)


def test_reference_with_no_string_current_fails():
    values = {f"tap_{code}": 1.0 for code in range(32)}
    values.update({f"drawn_{code}": 10e-6 for code in range(32)})
    values["drawn_5"] = 0.0
    with pytest.raises(sim.SimError, match="code 5"):
        blocks.reference_figures(values, 1.4)


HEADER = """.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerMOShv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_wcs
.lib /kit/cornerHBT.lib hbt_wcs
.option method=gear reltol=1e-4
.temp -40"""


def test_mismatch_header_draws_from_the_kit_sections():
    text = blocks.mismatched(HEADER, 17)
    assert "cornerMOShv.lib mos_ss_mismatch" in text and "cornerRES.lib res_wcs_mismatch" in text
    assert "cornerCAP.lib cap_wcs_mismatch" in text and "hbt_wcs\n" in text
    assert text.splitlines()[-1] == ".option seed=17"


def test_mismatch_header_without_a_section_fails():
    with pytest.raises(sim.SimError):
        blocks.mismatched(".lib /kit/nokit.lib typical\n.temp 27", 3)


def test_noise_grid_spans_its_decades():
    assert blocks.noise_grid() == 31
