import os
import re
import subprocess
from pathlib import Path

import numpy as np

PLACEHOLDER = re.compile(r"@[A-Z_]+@")
RESULT = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
# Lines of an ngspice log that void a run. A failed stepping stage of the operating point is
# not among them, since the next stage may converge, and each deck checks its operating point.
FATAL = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix"
                   r"|no such vector|is not available|could not|cannot|(?<!stepping )failed", re.IGNORECASE)
STANDARD_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2")


class SimulationError(Exception):
    pass


def fill(template, values):
    """A deck from a template whose @NAME@ fields are all given in values."""
    text = Path(template).read_text()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = sorted(set(PLACEHOLDER.findall(text)))
    if left:
        raise SimulationError(f"{template}: no value for {', '.join(left)}")
    return text


def standard_cells(library, names=STANDARD_CELLS):
    """The kit's SPICE of the interface buffers, which the bench netlist does not carry."""
    text = Path(library).read_text()
    found = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise SimulationError(f"{library}: no subcircuit {name}")
        found.append(match.group(0))
    return "\n".join(found) + "\n"


def code_sources():
    """One DC source a code bit, at VDD or 0, from the deck parameter code."""
    return "\n".join(f"vc_code{bit} code{bit} 0 {{vdd*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))}}"
                     for bit in range(7, -1, -1))


def run(deck, text, folder):
    """Write and run one deck in batch mode. Returns the log, raises on any failure."""
    return timed_run(deck, text, folder)[0]


def timed_run(deck, text, folder):
    """As run, and also the CPU seconds of this ngspice process alone, so that runs in parallel
    threads are each timed by themselves."""
    folder = Path(folder)
    path = folder / deck
    path.write_text(text)
    log = path.with_suffix(".log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, wait_status, usage = os.wait4(process.pid, 0)
        process.returncode = status = os.waitstatus_to_exitcode(wait_status)
    seconds = usage.ru_utime + usage.ru_stime
    output = log.read_text(errors="replace")
    fatal = [line.strip() for line in output.splitlines() if FATAL.search(line)]
    if status != 0 or fatal:
        reason = fatal[0] if fatal else f"exit status {status}"
        raise SimulationError(f"{path.name}: {reason} (see {log.name})")
    if "Total analysis time" not in output:
        raise SimulationError(f"{path.name}: the run did not finish (see {log.name})")
    return output, seconds


def results(log):
    """Values that a deck prints as 'NAME = VALUE'."""
    values = {}
    for line in log.splitlines():
        match = RESULT.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def read_table(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames), by name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"{path.name}: {error.strerror}") from None
    if not lines:
        raise SimulationError(f"{path.name}: empty table")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise SimulationError(f"{path.name}: no column {', '.join(missing)}")
    try:
        data = np.array([line.split() for line in lines[1:] if line.strip()], dtype=float)
    except ValueError:
        raise SimulationError(f"{path.name}: short, ragged or garbled table") from None
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 2:
        raise SimulationError(f"{path.name}: short or ragged table")
    return data[:, 0], {name: data[:, header.index(name)] for name in names}
