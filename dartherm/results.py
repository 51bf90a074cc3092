import argparse
import csv
import math
import re
import shutil
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "doc" / "results"
CONFIGS = ("dartherm", "comparator", "bias", "sensor")
DOCUMENTS = (ROOT / "README.md", ROOT / "doc" / "datasheet.md", ROOT / "doc" / "design_review.rst")
HEADER = ["row", "where", "value", "unit", "netlist"]

# Benches whose figure does not come from a deck on the configured netlists
SOURCES = {"model": "model", "agreement": "model against the channel", "trim": "channel, test mode",
           "logic": "RTL in Icarus", "flow": "OpenROAD flow"}

MARK = {".md": (r"<!-- results: (\S+) -->", "<!-- end results -->"),
        ".rst": (r"\.\. results: (\S+)", ".. end results")}


class ResultsError(RuntimeError):
    pass


@dataclass
class Limit:
    low: float | None
    high: float | None
    unit: str
    stretch: bool
    statistic: str
    samples: int


@dataclass
class Summary:
    row: str
    least: float
    greatest: float
    worst: float
    where: str
    netlist: str
    met: bool


# READING
def read_values(path):
    """Rows of one values.csv as {row: [(where, value, unit, netlist)]}, in file order."""
    if not path.is_file():
        raise ResultsError(f"{path}: no values file")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != HEADER:
            raise ResultsError(f"{path}: the header is not {','.join(HEADER)}")
        rows = {}
        for number, record in enumerate(reader, start=2):
            if len(record) != len(HEADER):
                raise ResultsError(f"{path}:{number}: {len(record)} fields")
            name, where, text, unit, netlist = record
            try:
                value = float(text)
            except ValueError:
                raise ResultsError(f"{path}:{number}: value '{text}' is not a number") from None
            if not math.isfinite(value):
                raise ResultsError(f"{path}:{number}: value '{text}' is not finite")
            rows.setdefault(name, []).append((where, value, unit, netlist))
    if not rows:
        raise ResultsError(f"{path}: no values")
    return rows


def read_limits(path, seen=None):
    """Every [[spec]] row of a configuration and the files it includes."""
    seen = seen or set()
    if path in seen:
        raise ResultsError(f"{path}: included twice")
    seen.add(path)
    data = tomllib.loads(path.read_text())
    limits = {}
    if "include" in data:
        limits.update(read_limits(ROOT / data["include"], seen))
    for spec in data.get("spec", []):
        limits[spec["name"]] = Limit(spec.get("min"), spec.get("max"), spec.get("unit", ""), spec.get("stretch", False),
                                     spec.get("statistic", ""), spec.get("samples", 0))
    return limits


# SUMMARY
def margin(value, limit):
    """Distance from the nearer bound, negative outside."""
    distances = []
    if limit.low is not None:
        distances.append(value - limit.low)
    if limit.high is not None:
        distances.append(limit.high - value)
    if not distances:
        raise ResultsError("a row without bounds")
    return min(distances)


def summarize(name, records, limit):
    values = [value for _, value, _, _ in records]
    worst_where, worst = min(((where, value) for where, value, _, _ in records), key=lambda item: margin(item[1], limit))
    netlists = sorted({netlist for _, _, _, netlist in records})
    return Summary(name, min(values), max(values), worst, worst_where, "/".join(netlists), margin(worst, limit) >= 0)


# FORMATTING
def number(value):
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}"


def limit_text(limit):
    unit = f" {limit.unit}" if limit.unit else ""
    if limit.low is not None and limit.high is not None:
        text = f"{number(limit.low)} to {number(limit.high)}{unit}"
    elif limit.high is not None:
        text = f"{number(limit.high)}{unit} or less"
    else:
        text = f"{number(limit.low)}{unit} or more"
    if limit.statistic == "3sigma":
        text += f", 3 sigma of {limit.samples}" if limit.samples else ", 3 sigma"
    return text


def figure_text(summary, limit):
    unit = f" {limit.unit}" if limit.unit else ""
    if summary.least == summary.greatest:
        return f"{number(summary.least)}{unit}"
    return f"{number(summary.least)} to {number(summary.greatest)}{unit}"


def status_text(summary, limit):
    if summary.met:
        return "met, stretch" if limit.stretch else "met"
    return "missed, stretch, gates nothing" if limit.stretch else "missed"


def source_text(config, name, summary, benches):
    bench = benches.get((config, name), "")
    return SOURCES.get(bench, f"{summary.netlist} netlists")


def benches_of(config_path):
    """Bench name of each row, from the row's figure."""
    data = tomllib.loads(config_path.read_text())
    names = {}
    if "include" in data:
        names.update(benches_of(ROOT / data["include"]))
    for spec in data.get("spec", []):
        names[spec["name"]] = spec["figure"].split(".")[0]
    return names


def table(config, results=RESULTS):
    values = read_values(results / f"{config}.csv")
    config_path = ROOT / "signoff" / f"{config}.toml"
    limits = read_limits(config_path)
    benches = {(config, name): bench for name, bench in benches_of(config_path).items()}
    missing = [name for name in limits if name not in values]
    lines = ["| row | limit | figure | worst at | status | source |", "|---|---|---|---|---|---|"]
    for name, records in values.items():
        if name not in limits:
            raise ResultsError(f"{config}: row {name} has values but no limit")
        limit = limits[name]
        summary = summarize(name, records, limit)
        lines.append(f"| {name} | {limit_text(limit)} | {figure_text(summary, limit)} | {summary.where} "
                     f"| {status_text(summary, limit)} | {source_text(config, name, summary, benches)} |")
    for name in missing:
        lines.append(f"| {name} | {limit_text(limits[name])} | no figure | | not run | |")
    return lines


def rst_table(lines):
    """A Markdown pipe table as an RST list-table."""
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines if not line.startswith("|---")]
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        out.append(f"   * - {row[0]}")
        out += [f"     - {cell}" for cell in row[1:]]
    return out


# DOCUMENTS
def run_line(results=RESULTS):
    path = results / "run.txt"
    if not path.is_file():
        raise ResultsError(f"{path}: no description of the run")
    text = path.read_text().strip()
    if not text:
        raise ResultsError(f"{path}: empty")
    return text


def rewrite(path, results=RESULTS):
    """The document with every marked table written anew; a marker without its end fails."""
    begin, end = MARK[path.suffix]
    lines = path.read_text().splitlines()
    out = []
    index = 0
    while index < len(lines):
        line = lines[index]
        out.append(line)
        match = re.fullmatch(begin, line.strip())
        index += 1
        if not match:
            continue
        try:
            stop = next(position for position in range(index, len(lines)) if lines[position].strip() == end)
        except StopIteration:
            raise ResultsError(f"{path.name}: results table {match.group(1)} has no end marker") from None
        body = [f"Written by dartherm/results.py from {run_line(results)}", ""]
        rows = table(match.group(1), results)
        body += rst_table(rows) if path.suffix == ".rst" else rows
        out += [""] + body + [""]
        index = stop
    return "\n".join(out) + "\n"


def collect(build, description):
    """Copy each configuration's values.csv of one whole run into doc/results."""
    RESULTS.mkdir(parents=True, exist_ok=True)
    for config in CONFIGS:
        source = build / config / "spec" / "values.csv"
        read_values(source)
        shutil.copyfile(source, RESULTS / f"{config}.csv")
    (RESULTS / "run.txt").write_text(description.strip() + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m dartherm.results")
    commands = parser.add_subparsers(dest="command", required=True)
    take = commands.add_parser("collect", help="copy the values of one whole signoff run")
    take.add_argument("build", type=Path, help="the run's build/signoff folder")
    take.add_argument("description", help="which run, for the documents")
    commands.add_parser("write", help="write every marked table from doc/results")
    commands.add_parser("check", help="fail if a document differs from its tables")
    options = parser.parse_args(arguments)
    try:
        if options.command == "collect":
            collect(options.build, options.description)
            return 0
        stale = []
        for path in DOCUMENTS:
            text = rewrite(path)
            if text != path.read_text():
                if options.command == "write":
                    path.write_text(text)
                else:
                    stale.append(path.name)
        if stale:
            print(f"error: tables out of date in {', '.join(stale)}", file=sys.stderr)
            return 1
    except ResultsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
