import numpy as np

from model.charge import BOLTZMANN, NOISE_BAND, master_copy_current, source_current
from model.spice import SimulationError, read_table

MICRO = 1e-6

# Windows of the copy run, in seconds after the control edge of each 6 us phase
SETTLED = (2.0 * MICRO, 4.5 * MICRO)
EDGE_START = (1.0 * MICRO, 2.0 * MICRO)  # before and after the control edge
EDGE_END = (1.0 * MICRO, 1.0 * MICRO)

COPY_COLUMNS = ["i(vsense)", "i(vvmid)", "v(elec)", "v(cathodic)", "v(anodic)", "v(track)", "v(park)",
                "v(xchan.xout.ng)", "v(xchan.nsnk)", "v(xchan.psrc)"]


# WAVEFORMS

def trapezoid(values, time):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


def integral(time, values, start, end):
    """Integral of a sampled waveform from start to end, with the ends interpolated."""
    if not time[0] <= start < end <= time[-1]:
        raise SimulationError("an integration window runs outside the run")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return trapezoid(samples, points)


def mean(time, values, start, end):
    return integral(time, values, start, end) / (end - start)


def high_spans(time, level, threshold):
    """Start and end times of each span where level is above threshold, interpolated."""
    above = level > threshold
    rises = np.flatnonzero(~above[:-1] & above[1:]) + 1
    falls = np.flatnonzero(above[:-1] & ~above[1:]) + 1
    if above[0] or above[-1] or len(rises) != len(falls):
        raise SimulationError("a control span is open at an end of the run")
    cross = lambda k: time[k - 1] + (threshold - level[k - 1]) * (time[k] - time[k - 1]) / (level[k] - level[k - 1])
    return [(cross(rise), cross(fall)) for rise, fall in zip(rises, falls)]


def one_span(time, level, threshold, name):
    spans = high_spans(time, level, threshold)
    if len(spans) != 1:
        raise SimulationError(f"expected one {name} span, found {len(spans)}")
    return spans[0]


# DIVIDER AND MASTER

def divider_parameters(ratio_results, iref, sweeps):
    """Ratios at the bits and the master gain against output voltage at the swept codes.

    ratio_results maps code to divider current, and sweeps maps code to the (voltage, output
    current, source node voltage, divider current) arrays of a sweep at that code.
    """
    ratio = {code: current / iref for code, current in ratio_results.items()}
    zero = ratio[0]
    bits = [ratio[1 << bit] for bit in range(8)]
    # A wrong operating point shows as bits that do not double.
    doubling = np.array(bits[1:]) / np.array(bits[:-1])
    if not np.all((doubling > 1.8) & (doubling < 2.2)):
        raise SimulationError(f"the divider's bit ratios do not double: {', '.join(f'{value:.3f}' for value in doubling)}")
    measured = sorted(code for code in ratio if code & (code - 1))
    codes = sorted(sweeps)
    grid = sweeps[codes[0]][0]
    for code in codes:
        if len(sweeps[code][0]) != len(grid) or np.max(np.abs(sweeps[code][0] - grid)) > 1e-9:
            raise SimulationError(f"the master sweep at code {code} has another voltage grid")
    divider_currents = [float(np.mean(sweeps[code][3])) for code in codes]
    return {
        "divider": {"zero_ratio": zero, "bit_ratio": bits, "measured_codes": measured,
                    "measured_ratio": [ratio[code] for code in measured]},
        "master": {"codes": codes, "divider_current": divider_currents,
                   "electrode_voltage": [float(value) for value in grid],
                   "drain_voltage": [[float(value) for value in sweeps[code][2]] for code in codes],
                   "gain": [[float(value) for value in sweeps[code][1] / current]
                            for code, current in zip(codes, divider_currents)]},
    }


# COPY RUN

def settled_current(time, current, voltage, span):
    """Mean current magnitude and electrode voltage in the settled window of one phase."""
    start, end = span
    if end - start < SETTLED[1] + EDGE_END[0]:
        raise SimulationError("the copy-run phase is shorter than its windows")
    window = (start + SETTLED[0], start + SETTLED[1])
    return mean(time, np.abs(current), *window), mean(time, voltage, *window)


def copy_run(path, vdd):
    """Figures of one copy run: currents, voltages, held gate and edge charges."""
    time, columns = read_table(path, COPY_COLUMNS)
    current = columns["i(vsense)"]
    threshold = vdd / 2
    cathodic = one_span(time, columns["v(cathodic)"], threshold, "cathodic")
    anodic = one_span(time, columns["v(anodic)"], threshold, "anodic")
    track = one_span(time, columns["v(track)"], threshold, "track")
    parks = high_spans(time, columns["v(park)"], threshold)
    if len(parks) != 2 or not track[1] < cathodic[0] < cathodic[1] < anodic[0]:
        raise SimulationError("the copy run's controls are out of order")
    sink, sink_voltage = settled_current(time, current, columns["v(elec)"], cathodic)
    source, source_voltage = settled_current(time, current, columns["v(elec)"], anodic)
    middle = 0.5 * (cathodic[1] + anodic[0])

    copied = track[1] - 5e-9
    held = cathodic[0] + 1 * MICRO
    edges = {
        "cathodic_start": integral(time, current, cathodic[0] - EDGE_START[0], cathodic[0] + EDGE_START[1])
        + sink * EDGE_START[1],
        "cathodic_end": integral(time, current, cathodic[1] - EDGE_END[0], middle) + sink * EDGE_END[0],
        "anodic_start": integral(time, current, middle, anodic[0] + EDGE_START[1]) - source * EDGE_START[1],
        "anodic_end": integral(time, current, anodic[1] - EDGE_END[0], anodic[1] + EDGE_END[1])
        - source * EDGE_END[0],
    }
    gap = parks[1]
    return {
        "sink": sink, "sink_voltage": sink_voltage, "source": source, "source_voltage": source_voltage,
        "copy_sink_voltage": float(np.interp(copied, time, columns["v(xchan.nsnk)"])),
        "copy_source_voltage": float(np.interp(copied, time, columns["v(xchan.psrc)"])),
        "gate_copied": float(np.interp(copied, time, columns["v(xchan.xout.ng)"])),
        "gate_held": float(np.interp(held, time, columns["v(xchan.xout.ng)"])),
        "park_current": mean(time, columns["i(vvmid)"], gap[0] + 1 * MICRO, gap[1] - 0.2 * MICRO),
        "edges": edges,
    }


def copy_parameters(partial, runs, sweeps):
    """Copy group of the parameters, given the divider and master groups.

    The copy step is the settled sink current of the copy run over the master current in the
    copy, at the master's own drain voltage. The sink's conductance against electrode voltage
    comes from the DC sweep of the held sink (sweeps maps code to voltages and currents).
    """
    codes = sorted(runs)
    group = {name: [] for name in ("sink_voltage", "source_voltage", "step", "sink_conductance", "gate_step",
                                   "cathodic_start", "cathodic_end", "anodic_start", "anodic_end")}
    for code in codes:
        run = runs[code]
        voltage, current = sweeps[code]
        slope, intercept = np.polyfit(voltage, np.abs(current), 1)
        master = master_copy_current(partial, code, run["copy_source_voltage"])
        group["sink_voltage"].append(run["sink_voltage"])
        group["source_voltage"].append(run["copy_source_voltage"])
        group["step"].append(run["sink"] / master - 1)
        group["sink_conductance"].append(float(slope / (intercept + slope * run["sink_voltage"])))
        group["gate_step"].append(run["gate_held"] - run["gate_copied"])
        for name, charge in run["edges"].items():
            group[name].append(float(charge))
    return {"codes": codes, **group}


def source_check(partial, code, run):
    """Settled source current of the copy run against the master sweep, share of the current."""
    return float(run["source"] / source_current(partial, code, run["source_voltage"]) - 1)


# NOISE RUNS

def positive_spectrum(path, band):
    """Frequency and density (A^2/Hz or V^2/Hz) of a .noise run, positive and finite in band."""
    frequency, columns = read_table(path, ["onoise_spectrum"])
    density = columns["onoise_spectrum"] ** 2
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    valid = np.isfinite(columns["onoise_spectrum"]) & (columns["onoise_spectrum"] > 0)
    if not np.all(valid[inside]):
        bad = frequency[inside & ~valid][0]
        raise SimulationError(f"{path.name}: the noise spectrum is not positive and finite at {bad:.3g} Hz")
    return frequency[inside], density[inside]


def gate_variance(path, capacitance, temperature):
    """Variance of the held gate in the copy state, from the .noise run of the gate voltage.

    The fully-on track switch has negative thermal noise in the kit's model, which turns the
    spectrum negative or undefined at high frequencies. The band therefore ends below the first
    invalid point, which must lie where the loop's noise has fallen to a tenth of its peak
    density above 10 kHz, and kT/C of the held gate stands in for the switch's own share.
    """
    frequency, columns = read_table(path, ["onoise_spectrum"])
    spectrum = columns["onoise_spectrum"]
    valid = np.isfinite(spectrum) & (spectrum > 0)
    if not valid[0]:
        raise SimulationError(f"{path.name}: the gate noise is not positive at {frequency[0]:.3g} Hz")
    last = len(spectrum) if np.all(valid) else int(np.argmin(valid))
    frequency, density = frequency[:last], spectrum[:last] ** 2
    peak = np.max(density[frequency >= 1e4])
    if density[-1] > 0.1 * peak:
        raise SimulationError(f"{path.name}: the gate noise turns invalid at {frequency[-1]:.3g} Hz, inside the loop band")
    fine = np.geomspace(frequency[0], frequency[-1], 4000)
    loop = np.trapezoid(np.exp(np.interp(np.log(fine), np.log(frequency), np.log(density))), fine)
    return float(loop + BOLTZMANN * (temperature + 273.15) / capacitance)


def noise_parameters(folder, codes, hold, temperature):
    """Noise group: phase spectra on one grid and the held-gate variance at each code."""
    frequency = None
    group = {"codes": codes, "cathodic": [], "anodic": [], "gate_variance": []}
    for code in codes:
        for phase in ("cathodic", "anodic"):
            points, density = positive_spectrum(folder / f"noise_{phase}_{code}.txt", NOISE_BAND)
            if frequency is None:
                frequency = points
            elif len(points) != len(frequency):
                raise SimulationError(f"noise_{phase}_{code}.txt: another frequency grid")
            group[phase].append([float(value) for value in density])
        capacitance = hold["capacitance"][hold["codes"].index(code)]
        group["gate_variance"].append(gate_variance(folder / f"noise_copy_{code}.txt", capacitance, temperature))
    group["frequency"] = [float(value) for value in frequency]
    return group


# RECOVERY RUN

def staircase(offsets, vmid, dwell, edge=10e-9):
    """PWL points of the forced electrode and each level's averaging window.

    dwell(offset) is the time a level is held, and the last 40% of it is averaged.
    """
    points, windows = [], []
    start = 0.0
    for offset in offsets:
        level = vmid + offset
        points.append((start + edge if points else 0.0, level))
        points.append((start + dwell(offset), level))
        windows.append((start + 0.6 * dwell(offset), start + dwell(offset)))
        start += dwell(offset)
    return points, windows


def recovery_curve(path, windows):
    """Electrode voltage and recovery current out of ELEC at each level of the staircase."""
    time, columns = read_table(path, ["i(vforce)", "v(elec)"])
    voltage = [mean(time, columns["v(elec)"], *window) for window in windows]
    current = [mean(time, columns["i(vforce)"], *window) for window in windows]
    return voltage, current
