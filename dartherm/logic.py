import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "dt_sar.sv"
BENCHES = ROOT / "benches" / "logic"

# top module, its sources besides the RTL, the figure it prints
RUNS = (
    ("dt_sar_tb", ("dt_sar_model.sv", "dt_sar_tb.sv"), "failures"),
    ("dt_sar_reset_tb", ("dt_sar_reset_tb.sv",), "unknown_outputs"),
)


class BenchError(RuntimeError):
    pass


def figure(lines, name):
    pattern = re.compile(rf"^{name} = (\d+)$")
    values = [int(match.group(1)) for match in map(pattern.match, lines) if match]
    if len(values) != 1:
        raise BenchError(f"the bench printed {len(values)} lines of {name}")
    return values[0]


def simulate(folder, top, sources):
    binary = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(binary)]
    command += [str(BENCHES / source) for source in sources] + [str(RTL)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{top} did not compile:\n{compiled.stdout}{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{top} stopped with exit code {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout.splitlines()


def run_benches(folder):
    """Figures of both benches, with the bench's own lines beside them."""
    figures = {}
    for top, sources, name in RUNS:
        lines = simulate(folder, top, sources)
        figures[name] = figure(lines, name)
        if name == "failures" and figure(lines, "checks") == 0:
            raise BenchError("the logic bench made no checks")
        # the bench's messages, kept apart from the figure lines
        for line in lines:
            if " = " not in line and "$finish" not in line:
                print(f"{top}: {line}")
        if name == "failures":
            print(f"{top}: {figure(lines, 'checks')} checks")
    return figures


def main():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        print(f"error: {' and '.join(missing)} not found", file=sys.stderr)
        return 1
    try:
        work = os.environ.get("SIGNOFF_DIR")
        if work:
            figures = run_benches(Path(work))
        else:
            with tempfile.TemporaryDirectory() as folder:
                figures = run_benches(Path(folder))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in ("failures", "unknown_outputs"):
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
