import math
import shutil
import subprocess
from pathlib import Path

import pytest

from dartherm import logic

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests" / "cases" / "sar_tb.sv", ROOT / "rtl" / "dt_sar.sv"]

# Codes from -40 to 125 C run from about 430 to 735. An exact integer step is a tie, which the
# comparator may resolve either way, so every case sits a little off one.
STEPS = [430.4, 735.9, 511.99, 512.01, 639.5, 0.2, 1023.6, 600.01, 512.5, 444.02, 700.7, 3.01]


def simulate(tmp_path, steps, *plusargs):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    (tmp_path / "steps.txt").write_text("".join(f"{value}\n" for value in steps))
    subprocess.run(["iverilog", "-g2012", "-o", "sar.vvp"] + [str(path) for path in SOURCES],
                   cwd=tmp_path, check=True)
    result = subprocess.run(["vvp", "-n", "sar.vvp"] + list(plusargs), cwd=tmp_path,
                            capture_output=True, text=True, check=True)
    return result.stdout.splitlines()


def conversions(lines):
    found = []
    for line in lines:
        if line.startswith("code "):
            words = line.split()
            found.append((int(words[1]), int(words[3]), float(words[5])))
    return found


def test_codes_are_floor_of_step(tmp_path):
    lines = simulate(tmp_path, STEPS)
    found = conversions(lines)
    assert len(found) >= len(STEPS)
    for (code, _, step), expected in zip(found, STEPS):
        assert step == pytest.approx(expected)
        assert code == math.floor(expected)


def test_pointer_rotates_over_nine_units(tmp_path):
    found = conversions(simulate(tmp_path, [600.3] * 20))
    pointers = [pointer for _, pointer, _ in found]
    assert pointers[:10] == [0, 1, 2, 3, 4, 5, 6, 7, 8, 0]


def test_fixed_pointer_holds(tmp_path):
    found = conversions(simulate(tmp_path, [600.3] * 20, "+fix=1", "+sel=5"))
    assert {pointer for _, pointer, _ in found} == {5}


def test_sum_of_nine_codes(tmp_path):
    steps = [430.4, 431.6, 500.01, 650.2, 735.9, 612.03, 480.5, 599.99, 700.1] * 2
    lines = simulate(tmp_path, steps)
    sums = [int(line.split()[1]) for line in lines if line.startswith("sum ")]
    assert sums, "no nine-conversion sum was produced"
    assert sums[0] == sum(math.floor(value) for value in steps[:9])


def test_no_unknown_output_around_reset(tmp_path):
    lines = simulate(tmp_path, STEPS)
    assert any(line.startswith("done") for line in lines)
    assert not [line for line in lines if "unknown" in line]


def test_missing_case_file_fails(tmp_path):
    subprocess.run(["iverilog", "-g2012", "-o", "sar.vvp"] + [str(path) for path in SOURCES],
                   cwd=tmp_path, check=True)
    result = subprocess.run(["vvp", "-n", "sar.vvp"], cwd=tmp_path, capture_output=True, text=True)
    assert "error: no steps.txt" in result.stdout
    assert not conversions(result.stdout.splitlines())


# CO-SIMULATION WRAPPERS

WRAPPERS = [ROOT / "tests" / "cases" / "cosim_tb.sv", ROOT / "benches" / "dt_sar_cosim.sv",
            ROOT / "benches" / "dt_sar_test_cosim.sv", ROOT / "rtl" / "dt_sar.sv"]


def test_wrappers_agree_and_force_codes(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    subprocess.run(["iverilog", "-g2012", "-s", "cosim_tb", "-o", "cosim.vvp"] + [str(path) for path in WRAPPERS],
                   cwd=tmp_path, check=True)
    lines = subprocess.run(["vvp", "-n", "cosim.vvp"], cwd=tmp_path, capture_output=True, text=True,
                           check=True).stdout.splitlines()
    assert not [line for line in lines if line.startswith("error")]
    assert "code 590" in lines
    done = [line.split() for line in lines if line.startswith("done")]
    assert done, "the wrapper bench did not finish"
    assert int(done[0][1]) >= 15 and int(done[0][4]) == 0


# LOGIC BENCH SCRIPT

def test_figure_lines_are_read_once():
    assert logic.figure(["checks = 12", "failures = 0"], "failures") == 0
    with pytest.raises(logic.BenchError):
        logic.figure(["checks = 12"], "failures")
    with pytest.raises(logic.BenchError):
        logic.figure(["failures = 0", "failures = 0"], "failures")


def test_logic_bench_without_icarus_fails(monkeypatch, capsys):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    assert logic.main() == 1
    assert "failures =" not in capsys.readouterr().out


def test_logic_bench_that_cannot_compile_fails(monkeypatch, tmp_path, capsys):
    for source in ("dt_sar_model.sv", "dt_sar_tb.sv", "dt_sar_reset_tb.sv"):
        (tmp_path / source).write_text("module broken (;\n")
    monkeypatch.setattr(logic, "BENCHES", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 1
    assert "failures =" not in capsys.readouterr().out
