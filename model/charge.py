import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import PchipInterpolator

BITS = 8
BOLTZMANN = 1.380649e-23
NOISE_BAND = (1.0, 1e7)  # Hz, the band of the phase noise, 500 times the 20 kHz of a 50 us window


# DIVIDER AND MASTER

def divider_ratio(parameters, code):
    """Divider output over IREF.

    A code that the sweep measured takes its own ratio. Any other code takes the zero-scale
    ratio plus the step of each bit that is set.
    """
    divider = parameters["divider"]
    if code in divider["measured_codes"]:
        return divider["measured_ratio"][divider["measured_codes"].index(code)]
    return superposed_ratio(parameters, code)


def superposed_ratio(parameters, code):
    divider = parameters["divider"]
    zero = divider["zero_ratio"]
    steps = [((code >> bit) & 1) * (divider["bit_ratio"][bit] - zero) for bit in range(BITS)]
    return zero + sum(steps)


def divider_current(parameters, code):
    return divider_ratio(parameters, code) * parameters["iref"]


def master_gain(parameters, current, voltage, abscissa="electrode_voltage"):
    """Master output over input current at an input current and an output voltage.

    Each swept code gives gain against voltage. Between codes the gain is interpolated in the
    logarithm of the input current, and it is held at the end codes beyond them.
    """
    master = parameters["master"]
    gains = []
    for index in range(len(master["codes"])):
        grid = (master["electrode_voltage"] if abscissa == "electrode_voltage"
                else master["drain_voltage"][index])
        gains.append(float(PchipInterpolator(grid, master["gain"][index], extrapolate=True)(voltage)))
    return across_codes(np.log(master["divider_current"]), gains, np.log(current))


def source_current(parameters, code, voltage):
    """Anodic current into an electrode at voltage: gain x ratio(code) x IREF."""
    current = divider_current(parameters, code)
    return master_gain(parameters, current, voltage) * current


def master_copy_current(parameters, code, drain_voltage):
    """Master current at the source node voltage it has in the copy."""
    current = divider_current(parameters, code)
    return master_gain(parameters, current, drain_voltage, abscissa="drain_voltage") * current


def across_codes(positions, values, position):
    order = np.argsort(positions)
    return float(np.interp(position, np.asarray(positions)[order], np.asarray(values)[order]))


# HELD COPY

def copy_value(parameters, name, code):
    """A copy-run quantity at any code, interpolated in the logarithm of the divider current."""
    copy = parameters["copy"]
    positions = [np.log(divider_current(parameters, measured)) for measured in copy["codes"]]
    return across_codes(positions, copy[name], np.log(divider_current(parameters, code)))


def hold_value(parameters, name, code):
    hold = parameters["hold"]
    positions = [np.log(divider_current(parameters, measured)) for measured in hold["codes"]]
    return across_codes(positions, hold[name], np.log(divider_current(parameters, code)))


def copied_current(parameters, code):
    """Sink current at the copy voltage: the master current in the copy plus the copy step."""
    master = master_copy_current(parameters, code, copy_value(parameters, "source_voltage", code))
    return master * (1 + copy_value(parameters, "step", code))


def droop_rate(parameters, code):
    """Change of the held sink current with time (A/s), from the leakage onto the held gate."""
    leakage = hold_value(parameters, "leakage", code)
    return hold_value(parameters, "transconductance", code) * leakage / hold_value(parameters, "capacitance", code)


def sink_current(parameters, code, voltage, time):
    """Cathodic current out of an electrode at voltage, time after the phase starts.

    The held current changes with the electrode voltage through the sink's output conductance
    and with time through the droop of the held gate.
    """
    held = copied_current(parameters, code)
    reference = copy_value(parameters, "sink_voltage", code)
    conductance = copy_value(parameters, "sink_conductance", code) * held
    return held + conductance * (voltage - reference) + droop_rate(parameters, code) * time


def edge_charge(parameters, code):
    """Electrode charge beyond the settled currents at the four phase edges, signed."""
    names = ("cathodic_start", "cathodic_end", "anodic_start", "anodic_end")
    return {name: copy_value(parameters, name, code) for name in names}


# ELECTRODE

def phase(parameters, current, sign, capacitor_start, length):
    """Capacitor voltage at the end of a phase and the electrode charge that it carried.

    current(voltage, time) is the magnitude the stage delivers at an electrode voltage, and sign
    is -1 for the cathodic phase. The electrode is the series resistor and capacitor returned to
    VMID, so the electrode sits at VMID + capacitor voltage + R x electrode current.
    """
    vmid = parameters["supply"]["vmid"]
    resistance = parameters["electrode"]["resistance"]
    capacitance = parameters["electrode"]["capacitance"]

    def electrode_current(time, capacitor):
        flow = 0.0
        for _ in range(4):
            flow = sign * current(vmid + capacitor + resistance * flow, time)
        return flow

    def rates(time, state):
        flow = electrode_current(time, state[0])
        return [flow / capacitance, flow]

    solution = solve_ivp(rates, (0.0, length), [capacitor_start, 0.0], method="RK45",
                         rtol=1e-10, atol=[1e-12, 1e-20])
    if not solution.success:
        raise RuntimeError(f"phase integration failed: {solution.message}")
    return solution.y[0, -1], solution.y[1, -1]


def net_charge(parameters, code, length=None, electrode_start=None):
    """Systematic charges of one pulse at a code and phase length, positive out of ELEC."""
    timing = parameters["timing"]
    if length is None:
        length = timing["duration_cycles"] * timing["clock"]
    vmid = parameters["supply"]["vmid"]
    capacitance = parameters["electrode"]["capacitance"]
    if electrode_start is None:
        electrode_start = settled_point(parameters)
    edges = edge_charge(parameters, code)

    capacitor, cathodic = phase(parameters, lambda voltage, time: sink_current(parameters, code, voltage, time),
                                -1, electrode_start - vmid, length)
    cathodic += edges["cathodic_start"] + edges["cathodic_end"]
    capacitor += (edges["cathodic_start"] + edges["cathodic_end"]) / capacitance
    _, anodic = phase(parameters, lambda voltage, time: source_current(parameters, code, voltage),
                      1, capacitor, length)
    anodic += edges["anodic_start"] + edges["anodic_end"]
    return {"cathodic": cathodic, "anodic": anodic, "net": cathodic + anodic, "edges": edges}


def settled_point(parameters):
    """Electrode voltage at which the recovery buffer's current is zero.

    The crossing is taken against the capacitor voltage, where the drift steps the curve, so
    that the electrode rests exactly there with no imbalance.
    """
    recovery = parameters["recovery"]
    vmid = parameters["supply"]["vmid"]
    current = np.asarray(recovery["current"], dtype=float)
    capacitor = np.asarray(recovery["voltage"], dtype=float) - vmid - parameters["electrode"]["resistance"] * current
    order = np.argsort(capacitor)
    capacitor, current = capacitor[order], current[order]
    crossings = np.flatnonzero(np.sign(current[:-1]) != np.sign(current[1:]))
    if len(crossings) != 1:
        raise ValueError(f"the recovery current changes sign {len(crossings)} times, expected once")
    k = crossings[0]
    return float(vmid + capacitor[k] - current[k] * (capacitor[k + 1] - capacitor[k]) / (current[k + 1] - current[k]))


# NOISE
# ngspice has no periodic noise analysis and its devices are silent in transient, so the charge
# noise of a pulse is an estimate from .noise runs of each static phase and of the copy state.
# The three parts are added as if independent. The copy in fact shares the master's slow noise
# between the copy and the anodic phase, where it cancels, so the estimate errs high.

def interpolated_spectrum(parameters, name, code):
    """Power spectral density of a phase's output current at any code (A^2/Hz)."""
    noise = parameters["noise"]
    positions = [np.log(divider_current(parameters, measured)) for measured in noise["codes"]]
    logs = np.log(np.asarray(noise[name], dtype=float))
    position = np.log(divider_current(parameters, code))
    return np.exp([across_codes(positions, logs[:, column], position) for column in range(logs.shape[1])])


def window_charge_variance(frequency, density, length, band=NOISE_BAND):
    """Variance of the charge of a current with density (A^2/Hz) over a window of length T.

    |H(f)| = T |sinc(f T)|. Below 20/T the window is integrated on a fine grid, and above it
    sinc^2 is replaced by its mean, 1 / (2 (pi f T)^2).
    """
    low, high = band
    corner = min(20.0 / length, high)
    fine = np.geomspace(low, corner, 4000)
    coarse = np.geomspace(corner, high, 400)
    log_density = lambda points: np.exp(np.interp(np.log(points), np.log(frequency), np.log(density)))
    inside = np.trapezoid(log_density(fine) * (length * np.sinc(fine * length)) ** 2, fine)
    outside = np.trapezoid(log_density(coarse) / (2 * (np.pi * coarse) ** 2), coarse)
    return inside + outside


def charge_noise(parameters, code, length=None):
    """Standard deviation of the net charge of one pulse (C), and its three parts."""
    if length is None:
        length = parameters["timing"]["duration_cycles"] * parameters["timing"]["clock"]
    noise = parameters["noise"]
    frequency = np.asarray(noise["frequency"], dtype=float)
    cathodic = window_charge_variance(frequency, interpolated_spectrum(parameters, "cathodic", code), length)
    anodic = window_charge_variance(frequency, interpolated_spectrum(parameters, "anodic", code), length)
    positions = [np.log(divider_current(parameters, measured)) for measured in noise["codes"]]
    position = np.log(divider_current(parameters, code))
    gate = across_codes(positions, noise["gate_variance"], position)
    sampled = (hold_value(parameters, "transconductance", code) * length) ** 2 * gate
    return {"total": float(np.sqrt(cathodic + anodic + sampled)), "cathodic": float(np.sqrt(cathodic)),
            "anodic": float(np.sqrt(anodic)), "sampled": float(np.sqrt(sampled))}
