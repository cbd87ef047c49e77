import math
import re
import sys
from pathlib import Path

FLOW_DIR = Path("sky130hd") / "sequencer" / "base"
SIGNOFF_CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}: cannot read a number from '{text}'") from None
    if not math.isfinite(value):
        raise ReportError(f"{path}: {text} is not a finite number")
    return value


# ROUTING

def drc_violations(path):
    text = read(path)
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise ReportError(f"{path}: text but no 'violation type' entry")
    return count


def route_log_violations(path):
    # The router and the antenna checker each log a total at every pass, and only the last one
    # describes the routed design.
    text = read(path)
    drc = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not drc:
        raise ReportError(f"{path}: no detailed-routing violation total")
    if not antenna:
        raise ReportError(f"{path}: no antenna violation total")
    return int(drc[-1]), int(antenna[-1])


def violations(reports, logs):
    listed = drc_violations(Path(reports) / "5_route_drc.rpt")
    drc, antenna = route_log_violations(Path(logs) / "5_2_route.log")
    if listed != drc:
        raise ReportError(f"the DRC report lists {listed} violations and the route log counts {drc}")
    return drc + antenna


# TIMING

def worst_slack(path, side):
    text = read(path)
    found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{path}: expected one 'worst slack {side}' line, found {len(found)}")
    return number(found[0], path)


def check_setup_clean(path):
    text = read(path)
    if text.strip():
        raise ReportError(f"{path}: check_setup found problems:\n{text.strip()}")


# POWER AND SIZE

def total_power_uw(path):
    text = read(path)
    if "(Watts)" not in text:
        raise ReportError(f"{path}: no power unit in the header")
    found = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{path}: expected one 'Total' row, found {len(found)}")
    return number(found[0][3], path) * 1e6


def named_figures(path, names):
    text = read(path)
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            figures[match[1]] = number(match[2], path)
    missing = [name for name in names if name not in figures]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return {name: figures[name] for name in names}


# ALL FIGURES

def collect(work):
    work = Path(work)
    reports = work / "reports" / FLOW_DIR
    logs = work / "logs" / FLOW_DIR
    sta = work / "sta"

    figures = {"violations": violations(reports, logs)}

    setup = {}
    hold = {}
    for corner in SIGNOFF_CORNERS:
        check_setup_clean(sta / corner / "check_setup.rpt")
        setup[corner] = worst_slack(sta / corner / "setup.rpt", "max")
        hold[corner] = worst_slack(sta / corner / "hold.rpt", "min")
    figures["setup_slack_ns"] = min(setup.values())
    figures["hold_slack_ns"] = min(hold.values())
    for corner in SIGNOFF_CORNERS:
        figures[f"setup_slack_{corner}_ns"] = setup[corner]
        figures[f"hold_slack_{corner}_ns"] = hold[corner]

    figures["power_uw"] = total_power_uw(sta / "typical" / "power.rpt")
    figures.update(named_figures(sta / "typical" / "size.rpt", ["core_area_um2", "cells"]))
    return figures


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        figures = collect(argv[1])
    except ReportError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if name in ("violations", "cells"):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
