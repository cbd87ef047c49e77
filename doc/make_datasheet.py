#!/usr/bin/env python3
"""Write doc/datasheet.rst and its plots from the run folders of signoff."""

import argparse
import csv
import io
import itertools
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import channel  # noqa: E402
import dnl  # noqa: E402

GENERATOR = "doc/make_datasheet.py"
CONFIG = "signoff/nonelle.toml"
CLOCK_HZ = 1.38e6
IREF = 25.5e-6
FIGURE_SIZE = (6, 3.5)
DPI = 100
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

# Drawn cells, each with its own configuration whose lvs check reports CELL.area_um2
DRAWN_CELLS = ("channel", "divider", "output_stage", "recovery_ota", "level_shifter", "tgate")

# Benches that are commands rather than decks, and what their figures come from
COMMAND_NETLISTS = {"model": "model", "trim": "extracted blocks", "sequencer": "RTL", "flow": "routed"}

# ELECTRICAL TABLE
# Label, row and the index of the value within one run, or None for the worst of all its values.
CHARACTERISTICS = [
    ("Full-scale current, cathodic", "pulse", 0),
    ("Full-scale current, anodic", "pulse", 1),
    ("Net charge, full-scale pulse", "net_charge", None),
    ("Net charge, code 5 from a long idle", "code5_charge", None),
    ("Net charge, code 16 from a long idle", "code16_charge", None),
    ("Net charge, 255 with 128 written during GAP", "registered_amplitude", None),
    ("Net charge, code 5, 14 cycles a phase, gap 0", "gap0_charge", None),
    ("Charge into ELEC, code-0 pulse", "code0_charge", None),
    ("Charge beyond the settled current, first 2 us of a code-5 anodic phase", "anodic_edge_charge", None),
    ("Source against sink mismatch, sigma of 20 seeds", "polarity_sigma", None),
    ("Compliance deviation, cathodic, ELEC 0.5 V to VDDH - 0.5 V", "compliance", 0),
    ("Compliance deviation, anodic, ELEC 0.5 V to VDDH - 0.5 V", "compliance", 1),
    ("Settling to 5%, worst of the four phase edges, full scale", "settling", None),
    ("Settling to 5%, worst of the four phase edges, code 5", "settling_code5", None),
    ("Settling to 5%, worst of the four phase edges, code 1", "settling_code1", None),
    ("Recovery current, ELEC at VMID - 1 V", "recovery", 0),
    ("Recovery current, ELEC at VMID + 1 V", "recovery", 1),
    ("Recovery buffer phase margin, electrode load", "ota_stability", 0),
    ("Recovery buffer phase margin, ELEC open", "ota_stability", 1),
    ("Recovery buffer phase margin, its switch open", "ota_stability", 2),
    ("Test-bus against electrode current, codes 5 and 255", "test_bus", None),
    ("DNL, nominal devices", "dnl_nominal", None),
    ("Electrode offset from VMID at fire", "electrode_start", None),
    ("Largest voltage across a 1.8 V device", "lv_stress", None),
    ("Charge into ELEC at power-up", "power_up_charge", None),
    ("Switch gate drive at power-up", "power_up_switches", None),
    ("Ladder copy drain above Vdsat", "divider_headroom", None),
]

ONE_CORNER = [
    ("Supply current beyond the stimulus, full-scale phase", "supply", None),
    ("Share of 20 seeds with DNL at most 0.9 LSB", "dnl", None),
    ("Net charge, VDD 1.71 V and VDDH 4.5 V", "low_supply_charge", None),
    ("Electrode offset at fire, VDD 1.71 V and VDDH 4.5 V", "low_supply_start", None),
]

MODEL = [
    ("Model against transistors, net charge of a full-scale pulse", "model_agreement", None),
    ("Drift from the settled point over 10,000 pulses at 168 Hz", "drift", None),
    ("Recovery buffer offset", "ota_offset", None),
]

TRIM = [
    ("Bus residual after the search, full scale", "trim_residual", None),
    ("Net charge, full-scale pulse with the found code", "trim_net_charge", None),
    ("Net charge, code 5 with the found code", "trim_code5_charge", None),
    ("Net charge, code 16 with the found code", "trim_code16_charge", None),
    ("Largest voltage across a 1.8 V device, trimmed pulses", "trim_lv_stress", None),
    ("Model, trimmed full-scale net charge at 3 sigma of 1,000 channels", "trim_model", None),
]

LOGIC = [
    ("Sequencer bench, failed checks", "logic_bench", None),
    ("Sequencer outputs unknown after reset", "logic_reset", None),
    ("Routing and DRC violations", "flow_violations", None),
    ("Setup slack, slow and fast corners", "setup_slack", None),
    ("Hold slack, slow and fast corners", "hold_slack", None),
]


class DatasheetError(Exception):
    pass


def need(path, what):
    if not path.is_file():
        raise DatasheetError(f"missing {what}: {path}")
    return path


# CONFIGURATION

def load_config(root):
    path = need(root / CONFIG, "configuration")
    config = tomllib.loads(path.read_text())
    included = config.get("include")
    if included:
        extra = tomllib.loads(need(root / included, "locked limits").read_text())
        for key in ("corner", "spec", "bench"):
            config[key] = extra.get(key, []) + config.get(key, [])
    rows = {spec["name"]: spec for spec in config.get("spec", [])}
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    if not corners:
        raise DatasheetError(f"{CONFIG} and its include name no corner")
    return rows, benches, corners


def row_corners(spec, corners):
    if "corners" in spec:
        return list(spec["corners"])
    if "samples" in spec:
        return ["tt"]
    return list(corners)


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def condition_value(value):
    """A condition as a number, with SPICE's scale suffixes (tstop = "40u")."""
    if isinstance(value, (int, float)):
        return float(value)
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", str(value).strip().lower())
    if not match:
        raise DatasheetError(f"cannot read the condition value {value!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def row_conditions(spec):
    """Every combination of the row's at = {...}, as sorted (name, float) tuples."""
    at = spec.get("at", {})
    names = sorted(at)
    choices = [value if isinstance(value, list) else [value] for value in (at[name] for name in names)]
    return [tuple(zip(names, (condition_value(value) for value in combination)))
            for combination in itertools.product(*choices)]


def read_pending(root):
    """Row or item name and reason of each line of signoff/pending."""
    pending = {}
    for line in need(root / "signoff/pending", "pending list").read_text().splitlines():
        if not line.strip():
            continue
        name, _, reason = line.strip().partition("  ")
        pending[name.split(":")[-1]] = (name, reason.strip())
    return pending


# RUN FOLDERS

class Value:
    def __init__(self, row, corner, conditions, statistic, value, unit, netlist, folder):
        self.row = row
        self.corner = corner
        self.conditions = conditions
        self.statistic = statistic
        self.value = value
        self.unit = unit
        self.netlist = netlist
        self.folder = folder


def parse_where(text, path):
    place, _, statistic = text.partition(", ")
    words = place.split()
    if not words:
        raise DatasheetError(f"{path}: a row has no corner")
    conditions = []
    for word in words[1:]:
        name, equals, number = word.partition("=")
        if not equals:
            raise DatasheetError(f"{path}: cannot read the condition {word!r}")
        conditions.append((name, condition_value(number)))
    return words[0], tuple(sorted(conditions)), statistic


def read_values(folders):
    """Merged values.csv of the folders. A later folder replaces a row's values at a corner and condition."""
    merged = {}
    for folder in folders:
        path = need(folder / "spec" / "values.csv", "values file")
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
                raise DatasheetError(f"{path}: expected the columns row, where, value, unit, netlist")
            found = {}
            for record in reader:
                # An area row's place is its cell, and the Area section takes it from report.json.
                if record["where"].startswith("the bounding box of "):
                    continue
                corner, conditions, statistic = parse_where(record["where"], path)
                try:
                    number = float(record["value"])
                except ValueError:
                    raise DatasheetError(f"{path}: {record['row']} has the value {record['value']!r}") from None
                if not math.isfinite(number):
                    raise DatasheetError(f"{path}: {record['row']} at {record['where']} is not finite")
                key = (record["row"], corner, conditions)
                found.setdefault(key, []).append(Value(record["row"], corner, conditions, statistic, number,
                                                       record["unit"], record["netlist"].strip(), folder))
        merged.update(found)
    return merged


def read_statuses(folders, rows):
    """Status of each row in the folders' table.md, keyed by row name."""
    by_about = {spec.get("about", name): name for name, spec in rows.items()}
    statuses = {}
    for folder in folders:
        path = need(folder / "spec" / "table.md", "spec table")
        for line in path.read_text().splitlines()[2:]:
            cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
            if len(cells) != 8:
                raise DatasheetError(f"{path}: cannot read the line {line!r}")
            name = by_about.get(cells[0])
            if name and not cells[-1].startswith("not measured"):
                statuses[name] = cells[-1]
    return statuses


def bench_of(spec):
    return spec["figure"].split(".")[0]


def netlist_of(bench, values, benches):
    """Schematic, extracted core (some blocks drawn), extracted blocks, or the command's own kind of figure."""
    if "command" in benches.get(bench, {}):
        if bench not in COMMAND_NETLISTS:
            raise DatasheetError(f"no netlist label for the command bench {bench}")
        return COMMAND_NETLISTS[bench]
    if any(value.netlist == "layout" for value in values):
        return "extracted block"
    folder = values[-1].folder / "spec" / bench
    cell_files = sorted(folder.glob("*/cells.spice"))
    if not cell_files:
        raise DatasheetError(f"missing cells.spice in any run of {folder}, which says what the bench simulated")
    headers = [line[2:].strip() for line in cell_files[0].read_text().splitlines()
               if line.startswith("* ") and not line.startswith("* The cells")]
    blocks = [header for header in headers if not header.startswith("sky130_fd_sc_hd__")]
    cells = [header.split(",")[0] for header in blocks]
    extracted = [header for header in blocks if header.endswith("extracted by Magic")]
    if not cells:
        raise DatasheetError(f"{cell_files[0]}: names no cell")
    if not extracted:
        return "schematic"
    return "extracted blocks" if len(extracted) == len(cells) else "extracted core"


class Row:
    """One row's values at each corner it must have."""

    def __init__(self, name, spec, corners, by_corner, netlist, status):
        self.name = name
        self.spec = spec
        self.corners = corners
        self.by_corner = by_corner
        self.netlist = netlist
        self.status = status

    def pick(self, corner, index):
        values = self.by_corner[corner]
        if index is None:
            numbers = [value.value for value in values]
            return min(numbers) if "min" in self.spec and "max" not in self.spec else max(numbers)
        groups = {}
        for value in values:
            groups.setdefault((value.conditions, value.statistic), []).append(value.value)
        picked = []
        for key, numbers in groups.items():
            if len(numbers) <= index:
                raise DatasheetError(f"row {self.name} at {corner} has {len(numbers)} values, not the {index + 1} "
                                     "that the datasheet reads")
            picked.append(numbers[index])
        return max(picked)

    @property
    def unit(self):
        return self.spec.get("unit", "")


def collect_rows(names, rows, benches, corners, merged, statuses, pending, allow_pending):
    """Rows by name, with every corner and condition checked. Pending rows may be absent with allow_pending."""
    collected, missing, skipped = {}, [], []
    for name in names:
        spec = rows.get(name)
        if spec is None:
            raise DatasheetError(f"the datasheet reads the row {name}, which {CONFIG} does not define")
        wanted = row_corners(spec, corners)
        by_corner, absent = {}, []
        for corner in wanted:
            for conditions in row_conditions(spec):
                values = merged.get((name, corner, conditions))
                if not values:
                    absent.append(" ".join([corner] + [f"{n}={v:g}" for n, v in conditions]))
                else:
                    by_corner.setdefault(corner, []).extend(values)
        if absent:
            if allow_pending and name in pending:
                skipped.append(name)
                continue
            missing.append(f"{name} at {', '.join(absent)}")
            continue
        values = [value for corner in wanted for value in by_corner[corner]]
        status = statuses.get(name)
        if status is None:
            raise DatasheetError(f"row {name} has values but no status in any spec/table.md")
        collected[name] = Row(name, spec, wanted, by_corner, netlist_of(bench_of(spec), values, benches), status)
    if missing:
        raise DatasheetError("rows missing from the run folders:\n  " + "\n  ".join(missing))
    return collected, skipped


# NUMBERS AND TEXT

def decimals_for(numbers, digits=4):
    largest = max(abs(number) for number in numbers)
    if largest == 0:
        return 0
    return max(0, digits - 1 - math.floor(math.log10(largest)))


def fixed(number, places):
    text = f"{number:.{places}f}"
    return "0" if float(text) == 0 else text


def limit_text(spec):
    text = ""
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}"
    elif "max" in spec:
        text = f"at most {spec['max']:g}"
    elif "min" in spec:
        text = f"at least {spec['min']:g}"
    else:
        text = "none"
    if spec.get("stretch"):
        text += " (stretch)"
    return text


def limits_of(name, rows, corners):
    """Limits of the row and of every other row on the same figure and conditions."""
    spec = rows[name]
    texts = [limit_text(spec)]
    for other, other_spec in rows.items():
        if other == name or other_spec["figure"] != spec["figure"] or other_spec.get("at") != spec.get("at"):
            continue
        text = limit_text(other_spec)
        wanted = row_corners(other_spec, corners)
        if wanted != list(corners):
            text += " at " + ", ".join(wanted)
        texts.append(text)
    return "; ".join(texts)


def status_text(status):
    return re.sub(r" on the (schematic|layout)", "", status)


def list_table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(str(width) for width in widths))
    out.append("")
    for line in [header] + lines:
        for number, cell in enumerate(line):
            text = str(cell) if str(cell) != "" else "\\-"

            # A cell of punctuation alone, such as a unit of %, would read as a transition.
            if re.fullmatch(r"[^\w\s\\]+", text):
                text = "\\" + text
            out.append(("   * - " if number == 0 else "     - ") + text)
    return "\n".join(out) + "\n"


def characteristics_table(entries, collected, rows, corners):
    lines = []
    for label, name, index in entries:
        row = collected[name]
        picks = {corner: row.pick(corner, index) for corner in row.corners}
        places = decimals_for(picks.values())
        low, high = min(picks.values()), max(picks.values())
        lines.append([label, row.netlist, fixed(low, places), fixed(picks["tt"], places), fixed(high, places),
                      limits_of(name, rows, corners), row.unit, status_text(row.status)])
    return list_table(["Parameter", "Netlist", "Min", "Typ (tt)", "Max", "Limit", "Unit", "Status"], lines,
                      [30, 10, 8, 8, 8, 14, 6, 10])


def one_corner_table(entries, collected, rows, benches, corners):
    lines = []
    for label, name, index in entries:
        row = collected[name]
        for corner in row.corners:
            number = row.pick(corner, index)
            where = "one run, no corner" if "no_corners" in benches.get(bench_of(row.spec), {}) else corner
            conditions = {value.conditions for value in row.by_corner[corner]}
            if len(conditions) == 1 and next(iter(conditions)):
                where += ", " + ", ".join(f"{n} = {v:g}" for n, v in next(iter(conditions)))
            lines.append([label, row.netlist, where, fixed(number, decimals_for([number])),
                          limits_of(name, rows, corners), row.unit, status_text(row.status)])
    return list_table(["Parameter", "Netlist", "Where", "Value", "Limit", "Unit", "Status"], lines,
                      [32, 10, 14, 8, 14, 6, 10])


# PROJECT FILES

def block_diagram(root):
    text = need(root / "README.md", "README").read_text()
    match = re.search(r"```\n(.*?)```", text, re.S)
    if not match:
        raise DatasheetError("README.md holds no block diagram")
    return match.group(1).rstrip("\n")


def markdown_table(text, heading, path):
    match = re.search(rf"^## {re.escape(heading)}\n\n((?:\|.*\n)+)", text, re.M)
    if not match:
        raise DatasheetError(f"{path}: no table under '## {heading}'")
    lines = match.group(1).strip().splitlines()
    return [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines[2:]]


def sequencer_ports(root):
    text = need(root / "rtl/sequencer.sv", "sequencer RTL").read_text()
    header = re.search(r"module\s+sequencer\s*\((.*?)\);", text, re.S)
    if not header:
        raise DatasheetError("rtl/sequencer.sv: no module header")
    ports = re.findall(r"(input|output)\s+logic\s*(\[[^\]]+\])?\s*(\w+)", header.group(1))
    return [(direction, width, name) for direction, width, name in ports], text


def channel_ports(root):
    text = need(root / "cells/channel.spice", "channel netlist").read_text()
    match = re.search(r"^\.subckt\s+channel\s+(.*?)\n(?!\+)", text, re.S | re.M)
    if not match:
        raise DatasheetError("cells/channel.spice: no .subckt channel")
    return match.group(1).replace("\n+", " ").split()


def port_table(root):
    readme = need(root / "README.md", "README").read_text()
    table = markdown_table(readme, "Ports", "README.md")
    documented = set()
    for line in table:
        for port in line[0].split(","):
            documented.add(re.sub(r"\[.*\]", "", port).strip().lower())
    ports, _ = sequencer_ports(root)
    outputs = {name for direction, _, name in ports if direction == "output"}
    wanted = {name for direction, _, name in ports if direction == "input"} | {"busy"}
    analog = {port for port in channel_ports(root) if re.sub(r"\d+$", "", port) not in outputs}
    absent = sorted((wanted | analog) - documented)
    if absent:
        raise DatasheetError(f"README.md's port table lacks {', '.join(absent)}")
    return list_table(["Port", "Direction", "Domain", "Description"], table, [18, 10, 8, 64])


def sequence_table(root):
    ports, text = sequencer_ports(root)
    states = re.findall(r"^\s*([A-Z]+)\s*=\s*3'd(\d)", text, re.M)
    cycles = dict(re.findall(r"localparam\s+logic\s*\[[^\]]+\]\s*([A-Z]+)_CYCLES\s*=\s*9'd(\d+)", text))
    block = re.search(r"// OUTPUT REGISTERS.*?end else begin(.*?)\n    end\n", text, re.S)
    if not states or not block:
        raise DatasheetError("rtl/sequencer.sv: cannot find the states or the output decode")
    decode = dict(re.findall(r"(\w+)\s*<=\s*(.*?);", block.group(1), re.S))
    shown = ["busy", "dac_enable", "recovery_enable", "copy", "track", "sink_reset", "source_enable", "park",
             "cathodic", "anodic"]
    absent = [name for name in shown + ["cathodic_bus", "anodic_bus"] if name not in decode]
    if absent:
        raise DatasheetError(f"rtl/sequencer.sv: no output decode for {', '.join(absent)}")

    def evaluate(name, state, last, test=False, polarity=False):
        expression = " ".join(decode[name].split())
        expression = re.sub(r"state_next\s*==\s*(\w+)", r"(state == '\1')", expression)
        expression = re.sub(r"state_next\s*!=\s*(\w+)", r"(state != '\1')", expression)
        expression = re.sub(r"remaining_next\s*==\s*9'd0", "last", expression)
        expression = expression.replace("&&", " and ").replace("||", " or ")
        expression = re.sub(r"!(?!=)", " not ", expression)
        scope = {"state": state, "last": last, "test_held": test, "polarity_held": polarity}
        return bool(eval(expression, {"__builtins__": {}}, scope))

    lengths = {"IDLE": "until fire", "CATHODIC": "duration", "GAP": "gap", "ANODIC": "duration"}
    lines = []
    for state, _ in sorted(states, key=lambda item: int(item[1])):
        length = cycles.get(state, lengths.get(state))
        if length is None:
            raise DatasheetError(f"rtl/sequencer.sv: no length for state {state}")
        cells = [state, length]
        for name in shown:
            first, last = evaluate(name, state, False), evaluate(name, state, True)
            cells.append("last cycle" if last and not first else "1" if first else "0")
        lines.append(cells)
    bus = {name: [state for state, _ in states if evaluate(name, state, True, True, polarity)]
           for name, polarity in (("cathodic_bus", False), ("anodic_bus", True))}
    table = list_table(["State", "Cycles"] + shown, lines)
    return table, bus


def safe_region(root):
    path = need(root / "doc/safe_region.rst", "safe region notes")
    text = path.read_text()
    run = re.search(r"at commit (\w+)\. Made\s+by::\s+(.+?)\n", text, re.S)
    table = re.search(r"Longest safe cathodic phase.*?\n\n((?:[+|].*\n)+)", text)
    if not run or not table:
        raise DatasheetError(f"{path}: cannot find its run or its table of the longest safe phase")
    lines = []
    for line in table.group(1).splitlines():
        if line.startswith("|"):
            lines.append([cell.strip() for cell in line.strip("|").split("|")])
    header, body = lines[0], lines[1:]
    if header[0] != "Code" or len(body) < 2:
        raise DatasheetError(f"{path}: the safe-region table has an unexpected shape")
    out = []
    for cells in body:
        converted = [cells[0]]
        for cycles in cells[1:]:
            converted.append(f"{cycles} ({int(cycles) / CLOCK_HZ * 1e6:.0f} us)")
        out.append(converted)
    return list_table(header, out), run.group(1), run.group(2).strip()


def trim_temperature(root):
    """The table of a code found at 27 C and the pulses at 0 C and 70 C, and the run that made it."""
    path = need(root / "doc/trim.rst", "trim notes")
    text = path.read_text()
    run = re.search(r"Room-temperature trim.*?at commit (\w+)\. Made\s+by::\s+(.+?)\n", text, re.S)
    table = re.search(r"Code found at 27 C.*?\n\n((?:[+|].*\n)+)", text, re.S)
    if not run or not table:
        raise DatasheetError(f"{path}: cannot find its run or its table of the code found at 27 C")
    lines = [[cell.strip() for cell in line.strip("|").split("|")]
             for line in table.group(1).splitlines() if line.startswith("|")]
    header, body = lines[0], lines[1:]
    if header[0] != "Process" or len(body) != 3 or any(len(cells) != len(header) for cells in body):
        raise DatasheetError(f"{path}: the table of the code found at 27 C has an unexpected shape")
    return list_table(header, body), run.group(1), run.group(2).strip()


def readme_not_run(root):
    """The bullet list of the README's Not run section, as reStructuredText."""
    text = need(root / "README.md", "README").read_text()
    match = re.search(r"^## Not run\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not match or not match.group(1).strip():
        raise DatasheetError("README.md has no Not run section")
    body = "\n".join(line for line in match.group(1).strip().splitlines())
    return re.sub(r"(?<!`)`([^`]+)`(?!`)", r"``\1``", body)


def drawn_areas(folders):
    """Every drawn cell's area from the lvs figures in the run folders' report.json, and the folder."""
    areas, sources = {}, {}
    for folder in folders:
        report = folder / "report.json"
        if not report.is_file():
            continue
        figures = json.loads(report.read_text()).get("figures", {})
        for key, number in figures.items():
            if key.endswith(".area_um2"):
                areas[key[:-len(".area_um2")]] = float(number)
                sources[key[:-len(".area_um2")]] = f"{folder.name}/report.json"
    missing = [cell for cell in DRAWN_CELLS if cell not in areas]
    if missing:
        raise DatasheetError("no CELL.area_um2 figure in the run folders' report.json for "
                             + ", ".join(missing))
    return areas, sources


def command_figure(folders, bench, name, corner="*", log_name="command.log"):
    """The last value printed as NAME = number in a bench's log, from the last folder that has one.

    corner names one corner's run, and the default takes any run of the bench. A command bench writes
    command.log and a deck run.log.
    """
    found = None
    for folder in folders:
        for log in sorted((folder / "spec" / bench).glob(f"{corner}/{log_name}")):
            for line in log.read_text().splitlines():
                key, equals, number = line.partition("=")
                if equals and key.strip() == name:
                    found = float(number)
    return found


def run_file(folders, bench, run, name):
    """Path of a file that a bench wrote in one run, from the last folder that has it."""
    found = None
    for folder in folders:
        path = folder / "spec" / bench / run / name
        if path.is_file():
            found = path
    if found is None:
        raise DatasheetError(f"missing {bench}/{run}/{name} in every run folder")
    return found


def corner_runs(folders, bench, name, corners):
    """Paths of a file in each corner's run of a bench, tt required."""
    paths = {}
    for corner in corners:
        try:
            paths[corner] = run_file(folders, bench, corner, name)
        except DatasheetError:
            if corner == "tt":
                raise
    return paths


# PLOTS

def save_plot(figure, plots, name, run):
    """Render into plots[name], so that nothing is written unless every input was found."""
    rendered = io.BytesIO()
    figure.tight_layout()
    figure.savefig(rendered, format="png", dpi=DPI)
    plt.close(figure)

    # A 128-colour palette keeps the layout picture near 30 kB instead of 170 kB.
    image = Image.open(rendered).convert("RGB").quantize(colors=128)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", GENERATOR)
    info.add_text("Comment", f"Generated by {GENERATOR} from {run}. Do not edit.")
    packed = io.BytesIO()
    image.save(packed, format="png", pnginfo=info, optimize=True)
    plots[name] = packed.getvalue()
    return name


def shade_phases(axes, time, columns, vdd, offset):
    for name, colour in (("v(cathodic)", "tab:orange"), ("v(anodic)", "tab:purple")):
        for start, end in channel.high_spans(time, columns[name], vdd / 2):
            axes.axvspan((start - offset) * 1e6, (end - offset) * 1e6, color=colour, alpha=0.12, lw=0)


def pulse_plot(path, title, vdd, plots, name, run):
    names = ["i(vsense)", "i(vvdd)", "i(vvddh)", "v(cathodic)", "v(anodic)"]
    try:
        time, columns = channel.read_table(path, names)
        cathodic = channel.high_spans(time, columns["v(cathodic)"], vdd / 2)
    except ValueError as error:
        raise DatasheetError(str(error)) from None
    if len(cathodic) != 1:
        raise DatasheetError(f"{path}: expected one cathodic phase")
    start, end = channel.inner(cathodic[0])
    amplitude = abs(channel.window_mean(time, columns["i(vsense)"], start, end)) * 1e6
    start = cathodic[0][0]
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    shade_phases(axes, time, columns, vdd, start)
    axes.plot((time - start) * 1e6, columns["i(vsense)"] * 1e6, lw=1)

    # Edge spikes last a few ns and reach 20 times the current at code 5, so they are clipped.
    bound = 1.5 * amplitude
    if np.max(np.abs(columns["i(vsense)"])) * 1e6 > bound:
        axes.set_ylim(-bound, bound)
        title += " (edge spikes clipped)"
    axes.axhline(0, color="grey", lw=0.5)
    axes.set_xlabel("Time from the cathodic edge (us)")
    axes.set_ylabel("Electrode current (uA)")
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    return save_plot(figure, plots, name, run), (time, columns)


def read_compliance(path):
    """Time, electrode voltage and current of a compliance_iv.dat, written with or without vector names."""
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise DatasheetError(f"{path}: empty")
    try:
        float(lines[0][0])
        header = None
    except ValueError:
        header, lines = lines[0], lines[1:]
    try:
        data = np.array(lines, dtype=float)
    except ValueError:
        raise DatasheetError(f"{path}: ragged or non-numeric table") from None
    if data.ndim != 2 or len(data) < 10:
        raise DatasheetError(f"{path}: too short")
    if header:
        if "v(elec)" not in header or "i(vforce)" not in header:
            raise DatasheetError(f"{path}: no v(elec) and i(vforce) columns")
        return data[:, 0], data[:, header.index("v(elec)")], data[:, header.index("i(vforce)")]
    if data.shape[1] != 4 or not np.allclose(data[:, 0], data[:, 2]):
        raise DatasheetError(f"{path}: expected time, v(elec), time, i(vforce)")
    return data[:, 0], data[:, 1], data[:, 3]


def compliance_ramps(path, settle=0.1e-6):
    """The two rising ramps of ELEC, cathodic first, as (voltage, current) arrays."""
    time, voltage, current = read_compliance(path)
    rising = np.diff(voltage) > 0
    swing = voltage.max() - voltage.min()
    ramps, centres, start = [], [], None
    for index, up in enumerate(np.append(rising, False)):
        if up and start is None:
            start = index
        elif not up and start is not None:
            if voltage[index] - voltage[start] > 0.8 * swing:
                keep = np.arange(start, index + 1)
                keep = keep[time[keep] >= time[start] + settle]
                ramps.append((voltage[keep], current[keep]))
                centres.append(0.5 * (voltage[start] + voltage[index]))
            start = None
    if len(ramps) != 2:
        raise DatasheetError(f"{path}: expected two ramps of ELEC, found {len(ramps)}")
    middle = [np.interp(centre, v, i) for centre, (v, i) in zip(centres, ramps)]
    if not (middle[0] < 0 < middle[1]):
        raise DatasheetError(f"{path}: the ramps do not sink then source current")
    return ramps, middle


def compliance_plot(paths, corners, plots, name, run):
    figure, (left, right) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    for corner, path in paths.items():
        ramps, middle = compliance_ramps(path)
        vddh = corners[corner].get("params", {}).get("vddh")
        for (voltage, current), mid, style, phase in zip(ramps, middle, ("-", "--"), ("cathodic", "anodic")):
            colour = CORNER_COLOURS.get(corner)
            left.plot(voltage, np.abs(current) * 1e6, style, color=colour, lw=1, label=f"{corner} {phase}")
            right.plot(voltage, 100 * (current / mid - 1), style, color=colour, lw=1)
        if vddh:
            right.axvline(vddh - 0.5, color=CORNER_COLOURS.get(corner), lw=0.5, ls=":")
    for limit in (-2, 2):
        right.axhline(limit, color="black", lw=0.8, ls=":")
    left.set_xlabel("ELEC (V)")
    left.set_ylabel("|Current| (uA)")
    right.set_xlabel("ELEC (V)")
    right.set_ylabel("From mid-swing (%)")
    right.set_ylim(-2.5, 2.5)
    left.legend(fontsize=6)
    for axes in (left, right):
        axes.grid(alpha=0.3)
    figure.suptitle("Full-scale current against electrode voltage", fontsize=10)
    return save_plot(figure, plots, name, run)


def dnl_plot(path, nominal, plots, name, run):
    try:
        differential, integral = dnl.linearity(dnl.read_currents(path))
    except dnl.InputError as error:
        raise DatasheetError(str(error)) from None
    largest = float(np.max(np.abs(differential)))
    if abs(largest - nominal) > 1e-3:
        raise DatasheetError(f"{path} gives a largest |DNL| of {largest:.4f} LSB, but the run's dnl_nominal "
                             f"at tt is {nominal:.4f}")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    top.step(np.arange(1, 256), differential, where="mid", lw=0.8)
    bottom.plot(np.arange(256), integral, lw=0.8)
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("Code")
    top.set_title(f"Divider and master at tt, nominal: |DNL| up to {largest:.3f} LSB, "
                  f"|INL| up to {np.max(np.abs(integral)):.3f} LSB", fontsize=9)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    return save_plot(figure, plots, name, run)


def read_csv_columns(path, names):
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or [cell.strip() for cell in header] != names:
            raise DatasheetError(f"{path}: expected the header {','.join(names)}")
        try:
            data = np.array([[float(cell) for cell in line] for line in reader if line], dtype=float)
        except ValueError:
            raise DatasheetError(f"{path}: non-numeric value") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 3 or not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path}: too short, ragged or not finite")
    return data


def recovery_plot(paths, corners, plots, name, run):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner, path in paths.items():
        data = read_csv_columns(path, ["elec_v", "current_a"])
        vmid = corners[corner]["params"]["vddh"] / 2
        axes.plot(data[:, 0] - vmid, data[:, 1] * 1e9, color=CORNER_COLOURS.get(corner), lw=1, label=corner)
    for level in (-350, -150, 150, 350):
        axes.axhline(level, color="black", lw=0.8, ls=":")
    for deviation in (-1, 1):
        axes.axvline(deviation, color="grey", lw=0.5)
    axes.set_xlabel("ELEC - VMID (V)")
    axes.set_ylabel("Recovery current (nA)")
    axes.set_title("Recovery buffer in IDLE (model bench's block run), limits of 150 and 350 nA at 1 V", fontsize=10)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    return save_plot(figure, plots, name, run)


def drift_plot(paths, corners, offsets, plots, name, run):
    """ELEC less the buffer's settled point at each corner, one panel a corner."""
    figure, panels = plt.subplots(len(paths), 1, figsize=FIGURE_SIZE, sharex=True, squeeze=False)
    for axes, (corner, path) in zip(panels[:, 0], paths.items()):
        data = read_csv_columns(path, ["pulse", "time_s", "elec_v"])
        vmid = corners[corner]["params"]["vddh"] / 2
        if offsets.get(corner) is None:
            raise DatasheetError(f"model/{corner}: no ota_offset_mv for the drift plot")
        distance = (data[:, 2] - vmid) * 1e3 - offsets[corner]
        axes.plot(data[:, 0], distance, color=CORNER_COLOURS.get(corner), lw=0.6)
        axes.text(0.01, 0.9, f"{corner}, largest {np.max(np.abs(distance)):.2f} mV", transform=axes.transAxes,
                  fontsize=7, va="top")
        axes.grid(alpha=0.3)
        axes.tick_params(labelsize=7)
    panels[-1, 0].set_xlabel("Pulse")
    panels[len(paths) // 2, 0].set_ylabel("ELEC less settled point (mV)", fontsize=8)
    panels[0, 0].set_title("Electrode drift over 10,000 full-scale pulses at 168 Hz (model), limit 50 mV",
                           fontsize=10)
    return save_plot(figure, plots, name, run)


def layout_plot(layouts, areas, plots, name, run):
    """The channel and each drawn block, every picture at its own scale, titled with its area."""
    columns = 3
    rows = -(-len(layouts) // columns)
    figure, panels = plt.subplots(rows, columns, figsize=(FIGURE_SIZE[0] * 1.4, FIGURE_SIZE[1] * rows * 0.9),
                                  squeeze=False)
    for axes in panels.flat[len(layouts):]:
        axes.axis("off")
    for axes, (cell, path) in zip(panels.flat, layouts.items()):
        image = Image.open(need(path, "layout picture"))
        rect = image.info.get("Rect")
        numbers = [float(number) for number in re.findall(r"-?[\d.]+(?:e-?\d+)?", rect or "")]
        if len(numbers) != 4:
            raise DatasheetError(f"{path}: no Rect in its metadata (make it with layout/snapshot.py)")
        left, bottom, right, top = numbers
        axes.imshow(image.convert("RGB"), extent=(left, right, bottom, top))
        axes.set_title(f"{cell}, {areas[cell]:,.0f} um2", fontsize=9)
        axes.set_xlabel("um", fontsize=7)
        axes.tick_params(labelsize=6)
    return save_plot(figure, plots, name, run)


# SUPPLY FROM THE PULSE

def supply_figures(time, columns, vdd):
    """VDD and VDDH currents in the cathodic phase and in GAP, and the VDDH charge of the pulse."""
    cathodic = channel.high_spans(time, columns["v(cathodic)"], vdd / 2)[0]
    anodic = channel.high_spans(time, columns["v(anodic)"], vdd / 2)[0]
    vdd_current = -columns["i(vvdd)"]
    vddh_current = -columns["i(vvddh)"]
    gap = (cathodic[1], anodic[0])
    return {
        "vdd_phase": channel.window_mean(time, vdd_current, *channel.inner(cathodic)),
        "vddh_phase": channel.window_mean(time, vddh_current, *channel.inner(cathodic)),
        "vddh_gap": channel.window_mean(time, vddh_current, *channel.inner(gap)),
        "vddh_charge": channel.integral(time, vddh_current, cathodic[0] - 5e-6, anodic[1] + 1e-6),
        "phase_charge": channel.integral(time, columns["i(vsense)"], anodic[0] - 0.5e-6, anodic[1] + 0.5e-6),
    }


SHIFTERS = 10

# Branches that the block benches measure at tt: bench, printed figure, scale to uA
BRANCHES = (
    ("Ladder input, drawn through the master", "divider_block", "full_scale_ua", 1.0),
    ("Cascode bias sinks, ibp and ibn", "divider_block", "bias_sinks_ua", 1.0),
    ("Divider from VDDH: bias mirror, replicas and ladder-gate follower", "divider_block", "vddh_ua", 1.0),
    ("Divider from VDD, less IREF: dump, drivers and enable", "divider_block", "vdd_ua", 1.0),
    ("Level shifters, ten VDD sense branches", "level_shifter_block", "vddh_static_na", SHIFTERS * 1e-3),
)


def supply_breakdown(path, vdd, iref, folders):
    """Branch currents at full scale from the block benches at tt, the rest by difference from the channel's
    supplies in its full-scale cathodic phase."""
    try:
        time, columns = channel.read_table(path, ["i(vvdd)", "i(vvddh)", "v(cathodic)"])
    except ValueError as error:
        raise DatasheetError(str(error)) from None
    cathodic = channel.high_spans(time, columns["v(cathodic)"], vdd / 2)[0]
    window = channel.inner(cathodic)
    total = channel.window_mean(time, -(columns["i(vvdd)"] + columns["i(vvddh)"]), *window)
    lines = [("IREF input, from the bench source", iref)]
    for label, bench, name, scale in BRANCHES:
        value = command_figure(folders, bench, name, "tt", "run.log")
        if value is None:
            raise DatasheetError(f"missing {name} in spec/{bench}/tt/run.log of every run folder")
        lines.append((label, value * scale * 1e-6))
    lines.append(("Buffers, output stage bias, OTA and leakage, by difference",
                  total - sum(value for _, value in lines)))
    return lines, total


def block_rows(folders, root, corner_names):
    """Rows of the configurations of kind analog (drawn blocks and the whole channel), worst value a corner."""
    lines = []
    for folder in folders:
        # Folders named after another configuration in signoff/ hold its run; the rest are runs of CONFIG.
        config_path = root / "signoff" / f"{folder.name}.toml"
        if folder.name == Path(CONFIG).stem or not config_path.is_file():
            continue
        specs = tomllib.loads(config_path.read_text()).get("spec", [])
        values = {}
        with open(need(folder / "spec" / "values.csv", "values file"), newline="") as handle:
            for record in csv.DictReader(handle):
                corner = record["where"].split()[0]
                values.setdefault((record["row"], corner), []).append(float(record["value"]))
        for spec in specs:
            if spec["figure"].endswith(".area_um2"):
                continue
            limits = []
            if "min" in spec:
                limits.append(f"at least {spec['min']:g}")
            if "max" in spec:
                limits.append(f"at most {spec['max']:g}")
            pick = min if "min" in spec and "max" not in spec else max
            cells = []
            for corner in corner_names:
                found = values.get((spec["name"], corner))
                if not found:
                    raise DatasheetError(f"{folder.name}: row {spec['name']} has no value at {corner}")
                cells.append(f"{pick(found):.4g}")
            lines.append([folder.name, spec.get("about", spec["name"]), ", ".join(limits), *cells,
                          spec.get("unit", "")])
    if not lines:
        raise DatasheetError("no run folder of a block configuration (signoff/BLOCK.toml) was given")
    return lines


# DOCUMENT

def section(title, mark="-"):
    return f"{title}\n{mark * len(title)}\n"


def figure_block(name, caption):
    return f".. figure:: {name}\n   :width: 100%\n\n   {caption}\n"


def write_datasheet(args):
    root = args.root.resolve()
    folders = [Path(folder).resolve() for folder in args.folders]
    for folder in folders:
        if not folder.is_dir():
            raise DatasheetError(f"missing run folder: {folder}")
    out = args.out.resolve()
    layouts_dir = args.layouts.resolve()
    run = args.run

    rows, benches, corners = load_config(root)
    pending = read_pending(root)
    merged = read_values(folders)
    statuses = read_statuses(folders, rows)
    wanted = list(dict.fromkeys(name for entries in (CHARACTERISTICS, ONE_CORNER, MODEL, TRIM, LOGIC)
                                for _, name, _ in entries))
    collected, skipped = collect_rows(wanted, rows, benches, corners, merged, statuses, pending,
                                      args.allow_pending)
    for _, name, _ in CHARACTERISTICS + MODEL + TRIM:
        if name in collected and "tt" not in collected[name].corners:
            raise DatasheetError(f"row {name} has no tt value for the typical column")

    vdd = corners["tt"]["vdd"]
    power_uw = command_figure(folders, "flow", "power_uw")
    flow_pending = any(name in skipped for name in ("flow_violations", "setup_slack", "hold_slack"))
    if power_uw is None and not (args.allow_pending and flow_pending):
        raise DatasheetError("missing the figure power_uw in spec/flow/*/command.log of every run folder")
    areas, area_sources = drawn_areas(folders)
    layouts = {cell: layouts_dir / f"{cell}.png" for cell in DRAWN_CELLS}
    for path in layouts.values():
        need(path, "layout picture")

    # PLOTS
    plots = {}
    pulse_name, (time, columns) = pulse_plot(
        run_file(folders, "channel", "tt", "channel.dat"),
        f"Full-scale pulse at tt, {collected['pulse'].netlist}", vdd, plots, "datasheet_pulse.png", run)
    code5_name, _ = pulse_plot(
        run_file(folders, "channel_cases", "tt_amp_5_amp_after_5", "case.dat"),
        f"Code-5 pulse at tt from a long idle, {collected['code5_charge'].netlist}", vdd, plots,
        "datasheet_pulse_code5.png", run)
    compliance_name = compliance_plot(corner_runs(folders, "compliance", "compliance_iv.dat", corners), corners,
                                      plots, "datasheet_compliance.png", run)
    dnl_name = dnl_plot(run_file(folders, "dnl", "tt", dnl.CURRENTS_FILE),
                        collected["dnl_nominal"].pick("tt", None), plots, "datasheet_dnl.png", run)
    model_names = None
    if "drift" in collected:
        model_names = (
            recovery_plot(corner_runs(folders, "model", "recovery_iv.csv", corners), corners, plots,
                          "datasheet_recovery.png", run),
            drift_plot(corner_runs(folders, "model", "drift.csv", corners), corners,
                       {corner: command_figure(folders, "model", "ota_offset_mv", corner) for corner in corners},
                       plots, "datasheet_drift.png", run))
    layout_name = layout_plot(layouts, areas, plots, "datasheet_layout.png", run)
    supply = supply_figures(time, columns, vdd)

    sequence, bus_states = sequence_table(root)
    safe_table, safe_commit, safe_command = safe_region(root)
    amplitude = collected["pulse"]
    full_scale = np.mean([amplitude.pick("tt", 0), amplitude.pick("tt", 1)])
    caption_tail = f"Generated by {GENERATOR} from {run}."

    text = [f".. Generated by {GENERATOR} from {run}. Edit the script, not this file.\n"]
    text.append(section("Nonelle datasheet", "="))
    text.append(
        "Nonelle is one biphasic constant-current stimulator channel for a peripheral-nerve implant on SKY130. "
        "An 8-bit MOSFET R-2R divider sets the amplitude from a 25.5 uA reference, and a wide-swing cascode "
        f"output stage multiplies it by ten, to {full_scale:.1f} uA at full scale at tt "
        f"(one LSB is {full_scale / 255:.3f} uA). The sink current is a copy of the source current, taken before "
        "every pulse on a held gate, so PMOS against NMOS mismatch drops out of the charge balance. A "
        "SystemVerilog sequencer times the phases, a subthreshold OTA wired as a buffer bleeds residual charge "
        "off the electrode between pulses, and transmission gates route either polarity onto an analog test bus.\n")
    text.append(
        f"Every figure below comes from {run}, unless a section names another run. The divider, output stage, "
        "recovery OTA, level shifters and test gates are drawn, and the benches simulate them from their "
        "capacitance-only extraction, with the interface buffers extracted from the kit's own layouts. Between "
        "the blocks, signoff/nonelle.toml keeps the estimated wire loads of cells/channel.spice, while "
        "signoff/channel.toml simulates the whole drawn channel from its extraction.\n")

    text.append(section("Block diagram"))
    text.append("::\n\n" + "\n".join("   " + line for line in block_diagram(root).splitlines()) + "\n")

    text.append(section("Ports"))
    text.append(port_table(root))

    text.append(section("Pulse sequence"))
    text.append(
        "The sequencer registers amplitude, duration, gap, test_enable and test_polarity when it accepts fire, "
        "and ignores fire while busy. Its outputs are decoded from the next state and registered, so each "
        "column below holds for the whole state. Duration 69 and gap 14 give the 50/10/50 us pulse at the "
        f"{CLOCK_HZ / 1e6:.2f} MHz clock.\n")
    text.append(sequence)
    text.append(
        f"In test mode cathodic_bus replaces cathodic in {', '.join(bus_states['cathodic_bus'])} when "
        f"test_polarity is 0, and anodic_bus replaces anodic in {', '.join(bus_states['anodic_bus'])} when it "
        "is 1. The other phase then drives nothing, so the electrode never sees a one-sided pulse.\n")
    text.append(figure_block(pulse_name, "Electrode current of the whole channel under sequencer control, at "
                             f"full scale (cathodic phase shaded orange, anodic purple). {caption_tail}"))
    text.append(figure_block(code5_name, f"The same at code 5, fired from a long idle. {caption_tail}"))

    text.append(section("Electrical characteristics"))
    corner_lines = []
    for name, corner in corners.items():
        corner_lines.append([name, corner["process"], f"{corner['vdd']:g}", f"{corner['params']['vddh']:g}",
                             f"{corner['temp']:g} C", corner.get("res", "nominal")])
    text.append(list_table(["Corner", "Process", "VDD (V)", "VDDH (V)", "Temperature", "R and C"], corner_lines))
    text.append(
        "Min and Max are taken over the three corners, Typ is tt. The netlist column says what the bench "
        "simulated: extracted blocks means every analog block and buffer from its capacitance-only extraction, "
        "with the estimated wire loads of cells/channel.spice between them. Status is the verdict of signoff "
        "for that row.\n")
    text.append(characteristics_table(CHARACTERISTICS, collected, rows, corners))
    text.append("Rows stated at one corner or one crossing only:\n")
    text.append(one_corner_table([entry for entry in ONE_CORNER if entry[1] in collected], collected, rows,
                                 benches, corners))
    text.append(figure_block(compliance_name, "Full-scale current against electrode voltage in each phase, with "
                             "ELEC ramped over 20 us (left), and its deviation from the mid-swing value against the "
                             f"2% limit, with VDDH - 0.5 V dotted (right). {caption_tail}"))
    text.append(figure_block(dnl_name, f"DNL and INL of the divider and master, all 256 codes. {caption_tail}"))

    text.append(section("Charge recovery, drift and offset"))
    model_rows = [entry for entry in MODEL if entry[1] in collected]
    if model_rows:
        text.append("The recovery buffer returns ELEC to VMID between pulses with a limited current. The Python "
                    "model takes its parameters from block runs at each corner and runs 10,000 pulses.\n")
        text.append(characteristics_table(model_rows, collected, rows, corners))
    noise = {corner: command_figure(folders, "model", "charge_noise_full_scale_pc", corner)
             for corner in corners}
    noise_code5 = {corner: command_figure(folders, "model", "charge_noise_pct_5", corner) for corner in corners}
    noise = {corner: value for corner, value in noise.items() if value is not None}
    noise_code5 = {corner: value for corner, value in noise_code5.items() if value is not None}
    if model_rows and ("tt" not in noise or "tt" not in noise_code5):
        raise DatasheetError("model/tt: no charge_noise_full_scale_pc or charge_noise_pct_5 in its command.log")
    if model_rows:
        text.append(
            "The charge noise of one pulse is an estimate from .noise runs of each phase's output current and of "
            "the held gate in the copy state, integrated over the phase, because ngspice has no periodic noise "
            "analysis and its devices are silent in transient. The parts are added as if independent, so the "
            "estimate errs high. One sigma at full scale is "
            + ", ".join(f"{noise[corner]:.1f} pC at {corner}" for corner in noise)
            + " (about 0.12% of the phase charge), and at code 5 "
            + ", ".join(f"{noise_code5[corner]:.2f}% at {corner}" for corner in noise_code5)
            + ". The drift run draws each pulse's noise from it with a fixed seed.\n")
    if model_names:
        text.append(figure_block(model_names[0], f"Recovery current against electrode voltage. {caption_tail}"))
        text.append(figure_block(model_names[1], "Electrode voltage when the recovery buffer comes back on after "
                                 f"each pulse and just before the next. {caption_tail}"))
    if len(model_rows) < len(MODEL):
        text.append("The model rows " + ", ".join(name for _, name, _ in MODEL if name not in collected) +
                    " are pending and were not run, so this section has no model figures yet (see Not run).\n")

    text.append(section("Polarity trim"))
    text.append(
        "The trim DAC in the divider adds m x IREF / 5120 (m = 0 to 31, about 0.02% of the phase current a "
        "step) to the ladder's input current while the trim is active, so every code moves by the same fraction. trim[5] = 1 raises the source (the DAC "
        "is on from the first CATHODIC cycle to the end of ANODIC), and trim[5] = 0 raises the sink (on from "
        "WAKE to the end of HOLD, so the copier holds the trimmed current). Code 0 leaves the channel "
        "untrimmed, which is how every other row of this datasheet is taken.\n")
    text.append(characteristics_table([entry for entry in TRIM if entry[1] in collected], collected, rows,
                                      corners))
    trim_lines = []
    for corner in corners:
        figures = {name: command_figure(folders, "trim", name, corner)
                   for name in ("trim_code", "trim_step_pct", "trim_range_pct", "trim_measurements",
                                "trim_residual_signed_pct", "trim_net_charge_signed_pct")}
        pairs = command_figure(folders, "model", "trim_pairs", corner)
        if None in figures.values() or pairs is None:
            if "trim_residual" in collected:
                raise DatasheetError(f"trim/{corner}: a trim figure is missing from the command logs")
            continue
        word = int(figures["trim_code"])
        trim_lines.append([corner, f"{word} ({'source' if word >= 32 else 'sink'} +{word % 32})",
                           fixed(figures["trim_step_pct"], 4), fixed(figures["trim_range_pct"], 3),
                           f"{int(figures['trim_measurements'])}", fixed(figures["trim_residual_signed_pct"], 4),
                           fixed(figures["trim_net_charge_signed_pct"], 4), f"{int(pairs)}"])
    if trim_lines:
        text.append(
            "The search on the transistors, at each corner. The residual is d = (Q_sink - Q_source) / Q_source "
            "on the bus at the found code, the net charge is the electrode's (positive when the anodic phase carries more), and "
            "N is the number of pulse pairs a measurement averages on silicon, from the model's noise.\n")
        text.append(list_table(["Corner", "Code found", "Step (%)", "Range (%)", "Measurements",
                                "Residual (%)", "Net charge (%)", "N"], trim_lines,
                               [10, 16, 10, 10, 12, 12, 14, 6]))
    temperature_table, temperature_commit, temperature_command = trim_temperature(root)
    text.append(
        "Production trims at room temperature. The table gives the full-scale net charge with a code found at "
        f"27 C, at 0 C and 70 C. It is taken from doc/trim.rst, run at commit {temperature_commit} by "
        f"``{temperature_command}``, and not from {run}.\n")
    text.append(temperature_table)
    text.append(
        "The tester's procedure, one channel at a time:\n\n"
        "1. Load TBUS with a copy of the electrode, 5.6 kOhm and 100 nF to VMID, held at VMID.\n"
        "2. Set test_enable, amplitude 255, duration 69, gap 14 and trim 0.\n"
        "3. Release the copy as the cathodic test phase starts (test_polarity 0), fire, and integrate the bus "
        "charge over the whole phase. Leave the copy as the phase leaves it, fire the anodic test pulse "
        "(test_polarity 1) and integrate it the same way.\n"
        "4. Repeat steps 1 to 3 N times and form d = (Q_sink - Q_source) / Q_source from the sums.\n"
        "5. Take m = round(|d| / step), with the step from the table above, capped at 31, with trim[5] = 1 "
        "when d is positive (sink larger), and "
        "measure again at that code.\n"
        "6. If the residual is over half a step, measure once more a code further in the residual's direction.\n"
        "7. Keep the measured code with the smallest residual.\n")

    text.append(section("Sequencer"))
    logic_rows = [entry for entry in LOGIC if entry[1] in collected]
    text.append(one_corner_table(logic_rows, collected, rows, benches, corners))

    text.append(section("Safe region of code and phase length"))
    text.append(
        "A long cathodic phase at a high code walks ELEC down to the sink's compliance limit before the "
        "register limit of 511 cycles. The table gives the longest phase whose current stays within 2% of its "
        f"value 2 us after the edge, at VDDH 4.5 V. It is taken from doc/safe_region.rst, run at commit "
        f"{safe_commit} by ``{safe_command}``, and not from {run}.\n")
    text.append(safe_table)

    text.append(section("Supply"))
    sequencer_ua = None if power_uw is None else power_uw / vdd
    supply_row = collected["supply"].pick("tt", None)
    gap_cycle_nc = supply["vddh_gap"] / CLOCK_HZ * 1e9
    lines = [
        ["VDD in a full-scale cathodic phase", fixed(supply["vdd_phase"] * 1e6, 1), "channel bench, tt"],
        ["VDDH in a full-scale cathodic phase", fixed(supply["vddh_phase"] * 1e6, 1), "channel bench, tt"],
        ["Beyond the stimulus, row supply", fixed(supply_row, 1), "channel bench, tt"],
    ]
    if sequencer_ua is None:
        lines.append(["Sequencer", "not measured", "flow pending, the plan estimates 5 uA"])
    else:
        lines.append(["Sequencer, from the flow's power report", fixed(sequencer_ua, 2),
                      f"flow.power_uw = {power_uw:g} uW at {vdd:g} V"])
        lines.append(["Beyond the stimulus with the sequencer", fixed(supply_row + sequencer_ua, 1),
                      "limit 120 uA at tt"])
    text.append(
        "The channel bench runs the sequencer in d_cosim, where it draws no current, so the sequencer's own "
        "supply comes from the flow and adds to the channel's figure.\n")
    text.append(list_table(["Current", "uA", "Source"], lines, [40, 10, 50]))
    branches, branch_total = supply_breakdown(run_file(folders, "channel", "tt", "channel.dat"), vdd, IREF,
                                              folders)
    text.append(
        "The branches below come from the block benches at tt (the divider alone at code 255 into fixed "
        f"terminal levels, and one level shifter at rest, taken {SHIFTERS} times), because the extracted blocks no "
        "longer name their devices. The last line is what is left of both supplies' current in the inner part "
        "of the channel's full-scale cathodic phase, where no stimulus flows from either supply.\n")
    branch_lines = [[label, fixed(value * 1e6, 2)] for label, value in branches]
    branch_lines.append(["Both supplies", fixed(branch_total * 1e6, 2)])
    text.append(list_table(["Branch", "uA"], branch_lines, [60, 40]))
    text.append(
        "The master's full-scale current also flows through the copy switch and the copier in the last HOLD "
        f"cycle and in GAP. At tt the full-scale pulse draws {supply['vddh_charge'] * 1e9:.1f} nC from VDDH, "
        f"against {supply['phase_charge'] * 1e9:.2f} nC in the anodic phase, and each further gap cycle adds "
        f"{gap_cycle_nc:.3f} nC ({supply['vddh_gap'] * 1e6:.1f} uA for one {1e9 / CLOCK_HZ:.0f} ns cycle), "
        f"about {supply['vddh_charge'] * 1e9 + gap_cycle_nc * (511 - 14):.0f} nC a pulse at a 511-cycle gap.\n")

    text.append(section("Drawn blocks alone and the whole channel"))
    text.append(
        "Each drawn block has a configuration of its own, whose bench holds the block alone from its "
        "extraction, and signoff/channel.toml simulates the whole drawn channel from its extraction, top-level "
        "wiring included, under the sequencer. The worst value at each corner:\n")
    text.append(list_table(["Configuration", "Row", "Limit", *corners, "Unit"],
                           block_rows(folders, root, list(corners)), [12, 44, 10, 8, 8, 8, 10]))

    text.append(section("Area"))
    area_lines = [[cell, f"{areas[cell]:,.0f}", area_sources[cell]] for cell in sorted(areas)]
    text.append(list_table(["Block", "Area (um2)", "Source"], area_lines, [20, 15, 65]))
    text.append(f"The channel, with its {SHIFTERS} level shifters, three transmission gates and 24 interface buffers, covers "
                f"{areas['channel']:,.0f} um2 against its 50,000 um2 target for a 400 um electrode pitch. Each "
                "area is the lvs figure of the block's own configuration, the bounding box of its layout.\n")
    text.append(figure_block(layout_name, "The drawn channel and blocks, from doc/channel.png and the blocks' "
                             "pictures in doc/ (made by layout/snapshot.py from the built GDS). "
                             f"{caption_tail}"))

    text.append(section("Not run"))
    text.append(readme_not_run(root) + "\n")
    pending_lines = [[name, reason] for name, reason in pending.values()]
    if pending_lines:
        text.append("Pending items when this datasheet was made:\n")
        text.append(list_table(["Item", "Reason"], pending_lines, [30, 70]))
    else:
        text.append("Nothing stood in signoff/pending when this datasheet was made.\n")
    restricted = []
    for name in wanted:
        spec = rows[name]
        if row_corners(spec, corners) != list(corners) and name in collected:
            reason = spec.get("reason") or ("a mismatch row without corners runs at tt" if "samples" in spec
                                            else "")
            where = ", ".join(row_corners(spec, corners))
            if "no_corners" in benches.get(bench_of(spec), {}):
                where = "one run, no corner"
            restricted.append([name, where, reason])
    text.append("Rows that run at fewer corners than tt, ss_cold and ff_hot:\n")
    text.append(list_table(["Row", "Run at", "Reason"], restricted, [20, 15, 65]))
    if skipped:
        text.append("This datasheet was made with --allow-pending, and leaves out the pending rows "
                    + ", ".join(skipped) + ".\n")

    # A plot that this run does not make must not stay behind from an earlier one.
    out.mkdir(parents=True, exist_ok=True)
    for stale in out.glob("datasheet_*.png"):
        if stale.name not in plots:
            stale.unlink()
    for name, data in plots.items():
        (out / name).write_bytes(data)
    (out / "datasheet.rst").write_text("\n".join(text))
    return out / "datasheet.rst"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, metavar="RUN_FOLDER",
                        help="signoff run or sim folders; a later one replaces a row's values at a corner")
    parser.add_argument("--run", required=True, help="name of the run, as the datasheet cites it")
    parser.add_argument("--root", type=Path, default=ROOT, help="project folder")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--layouts", type=Path, default=ROOT / "doc", help="folder of the layout pictures")
    parser.add_argument("--allow-pending", action="store_true",
                        help="leave out rows that signoff/pending lists and the run lacks")
    args = parser.parse_args(argv)
    try:
        path = write_datasheet(args)
    except DatasheetError as error:
        print(f"make_datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
