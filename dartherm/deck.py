import argparse
import re
import subprocess
import sys
from pathlib import Path

from dartherm import kit

ROOT = Path(__file__).resolve().parent.parent
LEAF_CELLS = ["dt_bias", "dt_sensor", "dt_cdac", "dt_preamp", "dt_latch"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def compose(deck_path, corner, vdd=None, temp=None, mismatch=False, seed=1):
    text = Path(deck_path).read_text()
    title, _, body = text.partition("\n")
    cells = [f".include {ROOT / 'cells' / (name + '.spice')}" for name in LEAF_CELLS]
    body = body.replace("$ROOT", str(ROOT))
    return "\n".join([title, kit.header(corner, vdd, temp, mismatch, seed)] + cells + [body])


def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run(deck_path, corner, vdd=None, temp=None, mismatch=False, seed=1, folder=None):
    name = Path(deck_path).stem
    tag = f"{corner}_{vdd or 'nom'}v_{temp if temp is not None else 'nom'}c" + (f"_seed{seed}" if mismatch else "")
    folder = kit.prepare(folder or ROOT / "build" / "runs" / f"{name}_{tag}")
    (folder / "run.sp").write_text(compose(deck_path, corner, vdd, temp, mismatch, seed))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"{deck_path} failed at {tag}, see {folder / 'run.log'}")
    return figures(log), folder


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=list(kit.CORNERS))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--seed", type=int, help="mismatch sample; without it the run has no mismatch")
    args = parser.parse_args()
    try:
        found, folder = run(args.deck, args.corner, args.vdd, args.temp,
                            mismatch=args.seed is not None, seed=args.seed or 1)
    except RuntimeError as failure:
        print(failure, file=sys.stderr)
        return 1
    if not found:
        print(f"{args.deck}: no figure printed, see {folder / 'run.log'}", file=sys.stderr)
        return 1
    for key, value in found.items():
        print(f"{key} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
