import numpy as np
import pytest

from dartherm import gmid, kit, plot_conversion


def ekv_curve(slope, specific, thermal_voltage=0.02585):
    """gm/ID and ID/W of the EKV interpolation for a known slope factor and specific current."""
    ic = np.logspace(-4, 3, 400)
    gm_id = 2.0 / (1.0 + np.sqrt(1.0 + 4.0 * ic)) / (slope * thermal_voltage)
    return ic, gm_id, ic * specific


def test_inversion_level_recovers_known_curve():
    ic, gm_id, id_per_w = ekv_curve(slope=1.3, specific=0.8)
    found, slope = gmid.inversion_level(gm_id, id_per_w, 0.02585)
    assert slope == pytest.approx(1.3, rel=0.01)
    for target in (0.007, 0.1, 1.0, 10.0):
        index = np.argmin(np.abs(ic - target))
        assert found[index] == pytest.approx(ic[index], rel=0.03)


def test_inversion_level_scales_with_specific_current():
    _, gm_id, low = ekv_curve(slope=1.3, specific=0.4)
    _, _, high = ekv_curve(slope=1.3, specific=0.8)
    found_low, _ = gmid.inversion_level(gm_id, low, 0.02585)
    found_high, _ = gmid.inversion_level(gm_id, high, 0.02585)
    assert np.allclose(found_low, found_high, rtol=0.02)


def test_header_names_corner_libraries(monkeypatch, tmp_path):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = kit.header("slow", mismatch=True, seed=7)
    assert "cornerMOSlv.lib mos_ss_mismatch" in text
    assert "cornerRES.lib res_wcs_mismatch" in text
    assert ".temp -40" in text and ".param vdd=1.08" in text and "seed=7" in text
    fast = kit.header("fast", vdd=1.08, temp=27)
    assert "mos_ff\n" in fast and ".temp 27" in fast and ".param vdd=1.08" in fast


def test_header_without_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError):
        kit.header("tt")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuntimeError):
        kit.header("tt")


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        kit.header("nokit")


def test_plot_figures_read_named_lines():
    log = "\n".join([
        "step_mv = 53.82",
        "code = 551",
        "tpd                 =  5.811880e-11 targ=  1.1e-09",
        "Error: measure  t1  when(WHEN) : out of interval",
        "  fractional_error_lsb = -4.5e-01",
    ])
    found = plot_conversion.figures(log, ["code", "step_mv", "fractional_error_lsb"])
    assert found == {"code": 551.0, "step_mv": 53.82, "fractional_error_lsb": -0.45}


def test_plot_figures_missing_or_garbled_fail():
    with pytest.raises(ValueError):
        plot_conversion.figures("step_mv = 53.82\n", ["code", "step_mv"])
    with pytest.raises(ValueError):
        plot_conversion.figures("step_mv = 53.82\ncode = 5.3.2\n", ["code", "step_mv"])
