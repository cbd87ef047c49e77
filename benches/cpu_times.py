import re
import sys
from collections import defaultdict
from pathlib import Path

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")
COMMAND = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$")


class ReportError(Exception):
    pass


def analysis_seconds(log):
    """ngspice's CPU time of the analyses in one run, from the 'rusage time' line of its log."""
    lines = [ANALYSIS.match(line.strip()) for line in Path(log).read_text(errors="replace").splitlines()]
    found = [float(match.group(1)) for match in lines if match]
    if not found:
        raise ReportError(f"{log}: no 'Total analysis time' line")
    return found[-1]


def bench_of(log, root):
    """Configuration, context and bench of a run folder, from its path below root."""
    parts = Path(log).relative_to(root).parts
    if "spec" not in parts[1:-2]:
        raise ReportError(f"{log}: not inside a spec folder")
    index = parts.index("spec", 1)
    context = "/".join(parts[1:index]) or "main"
    return parts[0], context, parts[index + 1]


def collect(root):
    """Runs and CPU seconds for each (configuration, context, bench) under root."""
    root = Path(root)
    if not root.is_dir():
        raise ReportError(f"{root}: no such folder")
    totals = defaultdict(lambda: [0, 0.0])
    missing = []
    for log in sorted(root.glob("*/**/run.log")):
        if not (log.parent / "run.log.cmd").exists() or "ngspice" not in (log.parent / "run.log.cmd").read_text():
            continue
        key = bench_of(log, root)
        try:
            seconds = analysis_seconds(log)
        except ReportError:
            missing.append(str(log))
            continue
        totals[key][0] += 1
        totals[key][1] += seconds

    # A command bench that runs ngspice itself prints the sum of its decks' times as cpu_s.
    for log in sorted(root.glob("*/**/command.log")):
        found = [COMMAND.match(line.strip()) for line in log.read_text(errors="replace").splitlines()]
        found = [float(match.group(1)) for match in found if match]
        if found:
            key = bench_of(log, root)
            totals[key][0] += 1
            totals[key][1] += found[-1]
    return dict(totals), missing


def main(arguments):
    if len(arguments) != 1:
        print("cpu_times.py: name the signoff build folder", file=sys.stderr)
        return 2
    try:
        totals, missing = collect(arguments[0])
    except ReportError as error:
        print(f"cpu_times.py: {error}", file=sys.stderr)
        return 1
    if not totals:
        print(f"cpu_times.py: no ngspice runs under {arguments[0]}", file=sys.stderr)
        return 1
    print(f"{'configuration':<14} {'context':<34} {'bench':<20} {'runs':>5} {'cpu s':>9} {'s/run':>7}")
    for (config, context, bench), (runs, seconds) in sorted(totals.items()):
        print(f"{config:<14} {context[:34]:<34} {bench:<20} {runs:>5} {seconds:>9.1f} {seconds / runs:>7.1f}")
    print(f"ngspice analysis CPU time in all: {sum(seconds for _, seconds in totals.values()) / 60:.1f} min")
    for log in missing:
        print(f"no CPU time in {log} (the run stopped before its last line)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
