import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "plot"
NODES = ["v(xchannel.vs)", "v(xchannel.topd)", "v(xchannel.tops)", "v(lclk)", "v(rst)"]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def plotting_deck():
    """The channel deck with the plotted nodes written out, as the bench channel_plot of benches/runs.toml."""
    text = (ROOT / "benches" / "channel.sp").read_text()
    marker = "\n.endc"
    if marker not in text or "\nsave " not in text:
        raise RuntimeError("benches/channel.sp has no save line or no .endc")
    text = text.replace("\nsave ", "\nsave " + " ".join(NODES) + " ", 1)
    text = text.replace(marker, "\nwrdata waves.txt " + " ".join(NODES) + marker, 1)
    path = FOLDER / "channel_plot.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def figures(log, names):
    """The named figures that a deck echoed as 'name = value'. A missing or unreadable one is an error."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("the channel run printed no " + ", ".join(missing))
    return found


def main():
    plotting_deck()
    out = FOLDER / "run"
    command = ["signoff", "sim", "benches/runs.toml", "channel_plot", "--corner", "tt", "--out", str(out)]
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        return 1
    runs = list((out / "spec" / "channel_plot").glob("*/run.log"))
    if len(runs) != 1:
        print(f"expected one channel_plot run under {out}, found {len(runs)}", file=sys.stderr)
        return 1
    values = figures(runs[0].read_text(), ["code", "step_mv", "fractional_error_lsb"])
    data = np.loadtxt(runs[0].parent / "waves.txt")
    time_us = data[:, 0] * 1e6
    vs, topd, tops, latch, reset = (data[:, 2 * k + 1] for k in range(len(NODES)))

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.5), height_ratios=[1, 1.4])
    upper.plot(time_us, vs, label="VS")
    upper.set_ylabel("VS (V)")
    upper.plot(time_us, 0.03 * reset / reset.max() + vs.min() - 0.04, color="gray", lw=0.8, label="top-plate reset")
    upper.legend(loc="upper right", fontsize=8)
    lower.plot(time_us, topd * 1e3, label="TOPD")
    lower.plot(time_us, tops * 1e3, label="TOPS")
    lower.plot(time_us, 8 * latch / latch.max() + tops.min() * 1e3 - 12, color="gray", lw=0.8, label="latch clock")
    lower.set_ylabel("top plates (mV)")
    lower.set_xlabel("time (us)")
    # the bench idles for 15 us before the conversion, so only the last 21 cycles are shown
    lower.set_xlim(time_us[-1] - 11.5, time_us[-1])
    window = time_us > time_us[-1] - 11.5
    upper.set_ylim(vs[window].min() - 0.05, vs[window].max() + 0.02)
    lower.set_ylim(tops[window].min() * 1e3 - 15, max(topd[window].max(), tops[window].max()) * 1e3 + 10)
    lower.legend(loc="upper right", fontsize=8)
    upper.set_title(
        f"One conversion, tt, 1.2 V, 27 C: code {values['code']:.0f}, step {values['step_mv']:.2f} mV, "
        f"fractional error {values['fractional_error_lsb']:+.2f} LSB",
        fontsize=9,
    )
    figure.tight_layout()
    output = ROOT / "doc" / "plots" / "conversion.png"
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    print(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
