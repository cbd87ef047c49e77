import os
import sys

import numpy as np

BAND = 0.05
EDGE_WINDOW = 2e-6


def trapezoid(values, time):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


def read_table(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames), by name."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    if len(rows) < 10 or any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: short or ragged table")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return time, {name: data[:, header.index(name)] for name in names}


def high_spans(time, level, threshold):
    """Start and end times of each span where level is above threshold."""
    above = level > threshold
    rises = np.flatnonzero(~above[:-1] & above[1:]) + 1
    falls = np.flatnonzero(above[:-1] & ~above[1:]) + 1
    if above[0] or above[-1] or len(rises) != len(falls):
        raise ValueError("a control span is open at an end of the run")
    return [(crossing(time, level, threshold, r), crossing(time, level, threshold, f))
            for r, f in zip(rises, falls)]


def crossing(time, level, threshold, index):
    """Interpolated time at which level passes threshold between index-1 and index."""
    t0, t1 = time[index - 1], time[index]
    v0, v1 = level[index - 1], level[index]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def window_mean(time, current, start, end):
    inside = (time >= start) & (time <= end)
    if inside.sum() < 2:
        raise ValueError("too few points in an averaging window")
    return trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def integral(time, current, start, end):
    inside = (time >= start) & (time <= end)
    return trapezoid(current[inside], time[inside])


def settle_after(time, current, edge, final, scale, limit):
    """Time from edge until current stays within final +/- BAND*scale, up to edge + limit."""
    inside = np.flatnonzero((time >= edge) & (time <= edge + limit))
    error = np.abs(current[inside] - final) - BAND * abs(scale)
    outside = np.flatnonzero(error > 0)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(inside):
        raise ValueError("current has not settled inside its window")
    k0, k1 = inside[last], inside[last + 1]
    e0, e1 = error[last], error[last + 1]
    return time[k0] + e0 * (time[k1] - time[k0]) / (e0 - e1) - edge


def phase_figures(time, current, span, quiet):
    """Amplitude, and settling at both edges, of one phase followed by quiet seconds."""
    start, end = span
    length = end - start
    amplitude = window_mean(time, current, *inner(span))
    rise = settle_after(time, current, start, amplitude, amplitude, 0.5 * length)
    fall = settle_after(time, current, end, 0.0, amplitude, quiet)
    return amplitude, rise, fall


def edge_charge(time, current, span, amplitude):
    """Charge beyond the settled phase current over the first EDGE_WINDOW of a phase."""
    start, end = span
    window = min(EDGE_WINDOW, 0.4 * (end - start))
    inside = (time >= start) & (time <= start + window)
    return trapezoid(current[inside] - amplitude, time[inside])


def pulse_figures(time, columns, vdd):
    current = columns["i(vsense)"]
    cathodic = high_spans(time, columns["v(cathodic)"], vdd / 2)
    anodic = high_spans(time, columns["v(anodic)"], vdd / 2)
    # A code-0 pulse closes neither electrode switch, so only the charge of the whole run is read.
    whole_run = trapezoid(current, time)
    charge = {"elec_charge_pc": [abs(whole_run) * 1e12], "elec_charge_signed_pc": [whole_run * 1e12]}
    if not cathodic and not anodic:
        return charge
    if len(cathodic) != 1 or len(anodic) != 1:
        raise ValueError(f"expected one phase of each sign, got {len(cathodic)} and {len(anodic)}")
    if anodic[0][0] <= cathodic[0][1]:
        raise ValueError("the anodic phase does not follow the cathodic phase")
    gap = anodic[0][0] - cathodic[0][1]
    cat_amp, cat_rise, cat_fall = phase_figures(time, current, cathodic[0], 0.9 * gap)
    an_amp, an_rise, an_fall = phase_figures(time, current, anodic[0], min(gap, time[-1] - anodic[0][1]))
    if cat_amp >= 0 or an_amp <= 0:
        raise ValueError("phase currents have the wrong signs")
    start = cathodic[0][0] - 1e-6
    end = anodic[0][1] + 1e-6
    phase_charge = -integral(time, current, cathodic[0][0] - 0.5e-6, cathodic[0][1] + 0.5e-6)
    net = integral(time, current, start, end)
    cat_edge = edge_charge(time, current, cathodic[0], cat_amp)
    an_edge = edge_charge(time, current, anodic[0], an_amp)
    supply = -(columns["i(vvdd)"] + columns["i(vvddh)"])
    cat_supply = window_mean(time, supply, *inner(cathodic[0]))
    an_supply = window_mean(time, supply, *inner(anodic[0])) - window_mean(time, current, *inner(anodic[0]))
    return {
        "amplitude_ua": [-cat_amp * 1e6, an_amp * 1e6],
        "net_charge_pct": [100 * abs(net) / phase_charge],
        "net_charge_signed_pct": [100 * net / phase_charge],
        "settle_ns": [cat_rise * 1e9, cat_fall * 1e9, an_rise * 1e9, an_fall * 1e9],
        "overhead_ua": [cat_supply * 1e6, an_supply * 1e6],
        "phase_charge_nc": [phase_charge * 1e9],
        "cathodic_edge_pc": [abs(cat_edge) * 1e12],
        "anodic_edge_pc": [abs(an_edge) * 1e12],
        "edge_signed_pc": [cat_edge * 1e12, an_edge * 1e12],
        **charge,
    }


def inner(span):
    start, end = span
    length = end - start
    return start + 0.4 * length, end - 0.02 * length


def main(arguments):
    """Figures of each run: NAME=FILE prints NAME_figure, a bare FILE prints figure."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    names = ["i(vsense)", "i(vvdd)", "i(vvddh)", "v(cathodic)", "v(anodic)"]
    if not arguments:
        print("channel.py: name the wrdata files", file=sys.stderr)
        return 1
    lines = []
    for argument in arguments:
        prefix, _, path = argument.rpartition("=")
        try:
            time, columns = read_table(os.path.join(folder, path), names)
            figures = pulse_figures(time, columns, vdd)
        except (OSError, ValueError) as error:
            print(f"channel.py: {error}", file=sys.stderr)
            return 1
        for name, values in figures.items():
            lines += [f"{prefix + '_' if prefix else ''}{name} = {value:.6g}" for value in values]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
