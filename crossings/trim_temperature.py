"""Search at 27 C, then the full-scale pulse with the found code at 0 C and 70 C."""
import csv
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "crossings/trim_temperature.toml"
OUT = Path("build/trim_temperature")
PROCESSES = ("tt", "ss", "ff")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def simulate(bench, corners, out, *extra):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0",
               "--out", str(out), "-j", "3", *extra]
    print("$", " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(result.stdout + result.stderr)
    return result.returncode


def values(out):
    """Each row's value at each corner, from the run's spec/values.csv."""
    path = out / "spec" / "values.csv"
    if not path.exists():
        raise RuntimeError(f"{path} is missing")
    table = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            table[(row["row"], row["where"].split()[0])] = float(row["value"])
    return table


def printed(out, corner, name):
    """A figure that a bench printed but no row holds, from that corner's logs."""
    found = []
    for log in sorted(out.glob(f"spec/*/{corner}*/*.log")):
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match and match.group(1) == name:
                found.append(float(match.group(2)))
    if len(found) != 1:
        raise RuntimeError(f"{out}: {len(found)} values of {name} at {corner}")
    return found[0]


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    status = simulate("trim", [f"{process}_27" for process in PROCESSES], OUT / "search")
    search = values(OUT / "search")
    lines = ["| Process | Code | Residual at 27 C (%) | Net charge at 27 C (%) | Net charge at 0 C (%) "
             "| Net charge at 70 C (%) |", "|---|---|---|---|---|---|"]
    for process in PROCESSES:
        corner = f"{process}_27"
        if ("trim_code", corner) not in search:
            print(f"trim_temperature: no code found at {corner}", file=sys.stderr)
            status = 1
            continue
        code = int(search[("trim_code", corner)])
        out = OUT / f"{process}_pulses"
        status = simulate("channel", [f"{process}_0", f"{process}_70"], out, "--at", f"trim={code}") or status
        pulses = [printed(out, f"{process}_{temp}", "net_charge_signed_pct") for temp in (0, 70)]
        signed = printed(OUT / "search", corner, "trim_net_charge_signed_pct")
        lines.append(f"| {process} | {code} | {search[('trim_residual', corner)]:.4f} | {signed:+.4f} "
                     f"| {pulses[0]:+.4f} | {pulses[1]:+.4f} |")
    summary = "\n".join(lines)
    (Path("build") / "trim_temperature_summary.md").write_text(summary + "\n")
    print(summary)
    print("== summary in build/trim_temperature_summary.md")
    return status


if __name__ == "__main__":
    sys.exit(main())
