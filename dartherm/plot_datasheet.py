import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL_RUN = ROOT / "build" / "runs" / "model"
AGREEMENT_RUN = ROOT / "build" / "runs" / "agreement"
PLOTS = ROOT / "doc" / "plots"
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
COLUMNS = ["temperature", "code_1v20", "error_1v08", "error_1v20", "error_1v32"]


def read_curves(corner):
    """The model's curves of every mismatch sample at a corner, as an array (sample, temperature, column)."""
    folders = sorted((MODEL_RUN / "spec" / "model").glob(f"{corner}_sample_*"))
    if not folders:
        raise ValueError(f"no model samples at {corner} under {MODEL_RUN}")
    curves = []
    for folder in folders:
        path = folder / "curves.txt"
        if not path.is_file():
            raise ValueError(f"{path} is missing")
        lines = path.read_text().splitlines()
        if lines[0].split() != COLUMNS:
            raise ValueError(f"{path}: unexpected columns")
        curves.append(np.loadtxt(path, skiprows=1))
    return np.array(curves)


def transistor_codes():
    """Codes of the whole channel from the agreement runs, by corner, as (temperature, code)."""
    found = {}
    for log in (AGREEMENT_RUN / "spec" / "agreement").glob("*/command.log"):
        match = re.match(r"(\w+)_temp_(-?[\d.]+)$", log.parent.name)
        code = re.search(r"^transistor_code = (\d+)$", log.read_text(), flags=re.M)
        if match and code:
            found.setdefault(match.group(1), []).append((float(match.group(2)), int(code.group(1))))
    return found


def plot_codes(curves, measured):
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        data = curves[corner]
        axis.plot(data[0, :, 0], data[:, :, 1].mean(axis=0), color=COLOURS[corner],
                  label=f"{corner}, model, mean of the nine pointers")
        for temperature, code in sorted(measured.get(corner, [])):
            axis.plot(temperature, code, "o", color=COLOURS[corner], markerfacecolor="none")
    axis.plot([], [], "ko", markerfacecolor="none", label="whole channel on transistors, pointer 0, at the corner's supply")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("code at 1.2 V")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "code_vs_temperature.png", dpi=100)


def plot_errors(curves):
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        data = curves[corner]
        temperature = data[0, :, 0]
        errors = data[:, :, 2:].transpose(0, 2, 1).reshape(-1, len(temperature))
        mean, spread = errors.mean(axis=0), 3 * errors.std(axis=0, ddof=1)
        axis.plot(temperature, mean, color=COLOURS[corner], label=f"{corner}, mean")
        axis.fill_between(temperature, mean - spread, mean + spread, color=COLOURS[corner], alpha=0.15,
                          label=f"{corner}, mean and 3 sigma, {len(data)} parts at 1.08, 1.2 and 1.32 V")
    axis.axhline(2.0, color="k", linewidth=0.8)
    axis.axhline(-2.0, color="k", linewidth=0.8)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("error after two-point trim (C)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOTS / "trim_error.png", dpi=100)


def main(argv):
    if "--reuse" not in argv:
        runs = [["signoff", "sim", "signoff/dartherm.toml", "model", "--corner", ",".join(CORNERS),
                 "--samples", "25", "-j", "4", "--out", str(MODEL_RUN)],
                ["signoff", "sim", "signoff/dartherm.toml", "agreement", "--corner", ",".join(CORNERS),
                 "--at", "temp=-40,125", "-j", "4", "--out", str(AGREEMENT_RUN)]]
        for command in runs:
            if subprocess.run(command, cwd=ROOT).returncode != 0:
                return 1
    try:
        curves = {corner: read_curves(corner) for corner in CORNERS}
    except (OSError, ValueError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    PLOTS.mkdir(parents=True, exist_ok=True)
    plot_codes(curves, transistor_codes())
    plot_errors(curves)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
