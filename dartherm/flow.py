import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["flow/config.mk", "flow/dt_sar.sdc", "flow/make_tracks.tcl", "flow/fastroute.tcl", "flow/timing.tcl",
           "rtl/dt_sar.sv"]
CORNERS = ["slow", "fast"]
CORES = 2


class FlowError(RuntimeError):
    pass


# REPORT READING
def worst_slack(text, kind):
    """Slack in ns from one 'worst slack max|min X' line of report_worst_slack."""
    found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"unreadable worst slack {kind}: {found[0]}") from None
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"worst slack {kind} is {found[0]}: no constrained path")
    return value


def corner_slacks(reports):
    """Worst setup and hold slack over the corners' timing reports (paths or texts)."""
    setup, hold = [], []
    for report in reports:
        path = Path(report)
        if not path.is_file():
            raise FlowError(f"missing timing report {path}")
        text = path.read_text()
        setup.append(worst_slack(text, "max"))
        hold.append(worst_slack(text, "min"))
    if not setup:
        raise FlowError("no timing report")
    return min(setup), min(hold)


def route_violations(drc_report, route_log):
    """Violations in the detailed router's report, checked against the last count in its log."""
    drc_report, route_log = Path(drc_report), Path(route_log)
    for path in (drc_report, route_log):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    text = drc_report.read_text()
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise FlowError(f"unreadable router report {drc_report}")
    logged = re.findall(r"Number of violations = (\d+)", route_log.read_text())
    if not logged:
        raise FlowError(f"no violation count in {route_log}")
    if int(logged[-1]) != count:
        raise FlowError(f"{drc_report} lists {count} violations, the router's log {logged[-1]}")
    return count


# FLOW
def run(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise FlowError(f"{command[0]} failed ({result.returncode}), see {log}:\n" + "\n".join(tail))


def flow_variables(make, names):
    text = subprocess.run(make + [f"print-{name}" for name in names], capture_output=True, text=True,
                          check=True).stdout
    values = dict(re.findall(r"^(\w+): ?(.*)$", text, re.MULTILINE))
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return values


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve() / "dt_sar"
    shutil.rmtree(work, ignore_errors=True)
    design = work / "design"
    design.mkdir(parents=True)
    for source in SOURCES:
        shutil.copy(ROOT / source, design)

    make = ["make", "--no-print-directory", "-C", flow_home, f"DESIGN_CONFIG={design / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    run(make + ["route"], work / "make.log")

    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS] + ["RCX_RULES", "RESULTS_DIR", "REPORTS_DIR",
                                                                     "LOG_DIR"]
    variables = flow_variables(make, names)
    results = Path(variables["RESULTS_DIR"])

    # One session for each corner, so that neither sees the other's Liberty
    reports = []
    for corner in CORNERS:
        env = dict(os.environ, LIBERTY=variables[f"{corner.upper()}_LIB_FILES"], ODB=str(results / "5_route.odb"),
                   SDC=str(design / "dt_sar.sdc"), RCX_RULES=variables["RCX_RULES"],
                   SPEF=str(work / f"{corner}.spef"))
        report = work / f"timing_{corner}.log"
        run(["openroad", "-exit", "-no_init", "-threads", "1", str(design / "timing.tcl")], report, env)
        reports.append(report)

    setup, hold = corner_slacks(reports)
    violations = route_violations(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt",
                                  Path(variables["LOG_DIR"]) / "5_2_route.log")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.CalledProcessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
