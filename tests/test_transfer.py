import pytest

from dartherm import transfer

SLOPE = 0.18e-3
GRID = [float(point) for point in range(-40, 130, 5)]


def write_table(path, step, supplies=(1.08, 1.2, 1.32)):
    names = " ".join(f"step_{round(supply * 100)}" for supply in supplies)
    lines = [f" temp-sweep {names}"]
    for point in GRID:
        lines.append(" ".join(f"{value:.10e}" for value in [point] + [step(point, supply) for supply in supplies]))
    path.write_text("\n".join(lines) + "\n")
    return path


def linear(point, supply):
    return 0.0488 + SLOPE * point


def test_linear_sensor_trims_to_zero(tmp_path):
    table = transfer.load_steps(write_table(tmp_path / "steps.txt", linear))
    errors = transfer.residuals(table, curvature=0.0)
    assert len(errors) == 3 and len(errors[1.08]) == len(GRID)
    assert max(abs(value) for by_point in errors.values() for value in by_point.values()) < 1e-9


def test_trim_gain_has_known_value(tmp_path):
    table = transfer.load_steps(write_table(tmp_path / "steps.txt", linear))
    gain, offset = transfer.fit_trim(transfer.trim_points(table))
    assert gain == pytest.approx(1 / (9 * 1024 / 0.1 * SLOPE), rel=1e-9)
    assert gain * transfer.reading(linear(-40.0, 1.2)) + offset == pytest.approx(-40.0, abs=1e-9)


def test_supply_offset_is_not_trimmed_away(tmp_path):
    def shifted(point, supply):
        return linear(point, supply) + (0.1 * SLOPE if supply == 1.32 else 0.0)

    errors = transfer.residuals(transfer.load_steps(write_table(tmp_path / "steps.txt", shifted)), curvature=0.0)
    assert errors[1.32][-40.0] == pytest.approx(0.1, abs=1e-6)
    assert errors[1.32][125.0] == pytest.approx(0.1, abs=1e-6)
    assert errors[1.08][-40.0] == pytest.approx(0.0, abs=1e-9)


def test_quadratic_leaves_known_residual(tmp_path):
    bend = -1e-4

    def quadratic(point, supply):
        return linear(point, supply) + SLOPE * bend * (point - 30) * (point - 100)

    table = transfer.load_steps(write_table(tmp_path / "steps.txt", quadratic))
    errors = transfer.residuals(table, curvature=0.0)
    assert errors[1.2][-40.0] == pytest.approx(bend * 9800, abs=1e-6)
    assert errors[1.2][125.0] == pytest.approx(bend * 2375, abs=1e-6)
    assert errors[1.2][60.0] == pytest.approx(bend * -1200, abs=1e-6)
    assert errors[1.2][30.0] == pytest.approx(0.0, abs=1e-9)


def test_fitted_curvature_removes_quadratic(tmp_path):
    bend = -1e-4

    def quadratic(point, supply):
        return linear(point, supply) + SLOPE * bend * (point - 30) * (point - 100)

    table = transfer.load_steps(write_table(tmp_path / "steps.txt", quadratic))
    curvature = transfer.fit_curvature(table)
    assert curvature == pytest.approx(-bend, rel=0.02)
    corrected = transfer.residuals(table, curvature=curvature)
    assert abs(transfer.worst(corrected)) < 0.05
    assert corrected[1.2][100.0] == pytest.approx(0.0, abs=1e-9)


def test_worst_keeps_sign_in_both_orders():
    assert transfer.worst({1.08: {0.0: 0.3, 60.0: -0.5}}) == -0.5
    assert transfer.worst({1.08: {0.0: -0.5, 60.0: 0.3}}) == -0.5
    assert transfer.worst({1.08: {0.0: 0.2}, 1.32: {0.0: 0.6}}) == 0.6
    assert transfer.worst({1.08: {0.0: 0.6}, 1.32: {0.0: 0.2}}) == 0.6
    with pytest.raises(ValueError):
        transfer.worst({})


def test_labels():
    assert transfer.label(-40.0, 1.08) == "m40_1v08"
    assert transfer.label(0.0, 1.2) == "0_1v20"
    assert transfer.label(125.0, 1.32) == "125_1v32"


def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(OSError):
        transfer.load_steps(tmp_path / "steps.txt")
    assert transfer.main(["transfer", str(tmp_path / "steps.txt")]) == 1


@pytest.mark.parametrize("text", [
    "",
    " temp-sweep step_108 step_120 step_132\n",
    " temp-sweep step_108 step_120 step_132\n30 0.05 0.05\n",
    " temp-sweep step_108 step_120 step_132\n30 0.05 0.05 abc\n",
    " temp-sweep step_108 step_120 step_132\n30 0.05 nan 0.05\n",
    " temp-sweep v(vs) step_120\n30 0.05 0.05\n",
    " temp-sweep step_108 step_120 step_132\n30 0.05 0.5 0.05\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "steps.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        transfer.residuals(transfer.load_steps(path))
    assert transfer.main(["transfer", str(path)]) == 1


def test_missing_trim_point_fails(tmp_path):
    path = tmp_path / "steps.txt"
    path.write_text(" temp-sweep step_108 step_120\n30 0.054 0.054\n60 0.059 0.059\n")
    with pytest.raises(ValueError):
        transfer.residuals(transfer.load_steps(path))


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    write_table(tmp_path / "steps.txt", linear)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert transfer.main(["transfer"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["step_30_1v20_mv"]) == pytest.approx(1e3 * linear(30.0, 1.2), abs=1e-4)
    assert float(figures["residual_m40_1v08_c"]) == pytest.approx(transfer.CURVATURE * 9800, abs=1e-3)
    assert float(figures["residual_100_1v32_c"]) == pytest.approx(0.0, abs=1e-3)
    assert len([name for name in figures if name.startswith("residual_") and name != "residual_worst_c"]) == 18
