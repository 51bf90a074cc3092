import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from dartherm import deck

ROOT = Path(__file__).resolve().parent.parent
NODES = ["v(xchannel.vs)", "v(xchannel.topd)", "v(xchannel.tops)", "v(lclk)", "v(rst)"]


def plotting_deck(folder):
    text = (ROOT / "benches" / "channel.sp").read_text()
    marker = "\n.endc"
    if marker not in text:
        raise RuntimeError("benches/channel.sp has no .endc")
    lines = text.replace("\nsave ", "\nsave " + " ".join(NODES) + " ", 1)
    lines = lines.replace(marker, "\nwrdata waves.txt " + " ".join(NODES) + marker, 1)
    path = Path(folder) / "channel_plot.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(lines)
    return path


def main():
    folder = ROOT / "build" / "runs" / "plot_conversion"
    figures, folder = deck.run(plotting_deck(folder), "tt", folder=folder)
    for name in ("code", "step_mv", "code_error_lsb"):
        if name not in figures:
            print(f"the channel run printed no {name}", file=sys.stderr)
            return 1
    data = np.loadtxt(folder / "waves.txt")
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
        f"One conversion, tt, 1.2 V, 27 C: code {figures['code']:.0f}, step {figures['step_mv']:.2f} mV, "
        f"error {figures['code_error_lsb']:+.2f} LSB",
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
