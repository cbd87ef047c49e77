import math

import numpy as np

from model.charge import charge_noise, net_charge, settled_point

PULSES = 10_000
SEED = 1
COMPLIANCE = 0.5  # V, the electrode must stay this far inside the rails


def recovery_off_time(parameters):
    """Recovery buffer off ELEC from WAKE to the end of ANODIC, as the sequencer holds it (s)."""
    timing = parameters["timing"]
    cycles = (timing["wake_cycles"] + timing["copy_cycles"] + timing["hold_cycles"]
              + 2 * timing["duration_cycles"] + timing["gap_cycles"])
    return cycles * timing["clock"]


class RecoveryCurve:
    """Recovery current out of ELEC against the electrode capacitor's voltage above VMID.

    The measured pairs of electrode voltage and current become capacitor voltages by taking off
    the drop across the series resistor, and the current is linear between them. Inside one
    segment dV/dt = (a + b V) / C has an exact exponential solution, so the recovery between
    pulses is stepped from segment to segment with no time step. Beyond the measured ends the
    OTA is fully steered, so the current is held at the end values out to the rails.
    """

    def __init__(self, voltage, current, vmid, resistance, capacitance):
        voltage = np.asarray(voltage, dtype=float)
        current = np.asarray(current, dtype=float)
        capacitor = voltage - vmid - resistance * current
        order = np.argsort(capacitor)
        capacitor, current = capacitor[order], current[order]
        if np.any(np.diff(capacitor) <= 0):
            raise ValueError("the recovery curve repeats a capacitor voltage")
        self.capacitor = np.concatenate(([-2 * vmid], capacitor, [2 * vmid]))
        self.current = np.concatenate(([current[0]], current, [current[-1]]))
        self.vmid = vmid
        self.resistance = resistance
        self.capacitance = capacitance

    def current_at(self, capacitor):
        self.segment(capacitor, 0.0)
        return float(np.interp(capacitor, self.capacitor, self.current))

    def electrode_voltage(self, capacitor):
        return self.vmid + capacitor + self.resistance * self.current_at(capacitor)

    def segment(self, capacitor, direction):
        if capacitor < self.capacitor[0] or capacitor > self.capacitor[-1]:
            raise ValueError(f"the electrode left the measured recovery curve ({capacitor * 1e3:.1f} mV)")
        index = int(np.searchsorted(self.capacitor, capacitor, side="right")) - 1
        if direction < 0 and index > 0 and capacitor == self.capacitor[index]:
            index -= 1
        return min(index, len(self.capacitor) - 2)

    def recover(self, capacitor, duration):
        """Capacitor voltage after the buffer has driven the electrode for duration."""
        remaining = duration
        for _ in range(4 * len(self.capacitor) + 4):
            if remaining <= 0:
                return capacitor
            rate = self.current_at(capacitor)
            if rate == 0:
                return capacitor
            index = self.segment(capacitor, rate)
            v0, v1 = self.capacitor[index], self.capacitor[index + 1]
            slope = (self.current[index + 1] - self.current[index]) / (v1 - v0)
            offset = self.current[index] - slope * v0
            boundary = v1 if rate > 0 else v0
            if slope == 0:
                reach = (boundary - capacitor) * self.capacitance / offset
                if reach >= remaining:
                    return capacitor + offset * remaining / self.capacitance
            else:
                target = -offset / slope
                if capacitor == target:
                    return capacitor
                ratio = (boundary - target) / (capacitor - target)
                reach = math.log(ratio) * self.capacitance / slope if ratio > 0 else math.inf
                if not reach > 0 or reach >= remaining:
                    return target + (capacitor - target) * math.exp(slope * remaining / self.capacitance)
            capacitor = boundary
            remaining -= reach
        raise RuntimeError("the recovery did not settle inside the segment count")


def recovery_curve(parameters):
    return RecoveryCurve(parameters["recovery"]["voltage"], parameters["recovery"]["current"],
                         parameters["supply"]["vmid"], parameters["electrode"]["resistance"],
                         parameters["electrode"]["capacitance"])


def drift(parameters, charge, sigma=0.0, pulses=PULSES, rate=None, off_time=None, seed=SEED, curve=None):
    """Electrode over a train of pulses, each adding charge plus seeded noise of sigma (C).

    The run starts at the buffer's settled point. Each period the buffer is off for off_time
    while the pulse delivers its net charge, and drives the electrode for the rest.
    Returns the electrode voltage when the buffer comes back on after each pulse and just
    before the next pulse, and the largest distance of either from the settled point. A run
    whose electrode leaves the compliance range stops there, since the stage then no longer
    delivers its current, and its drift is the distance reached.
    """
    if curve is None:
        curve = recovery_curve(parameters)
    if rate is None:
        rate = parameters["timing"]["rate"]
    if off_time is None:
        off_time = recovery_off_time(parameters)
    period = 1.0 / rate
    if not 0 <= off_time < period:
        raise ValueError("the recovery off time does not fit in the period")
    settled = settled_point(parameters)
    capacitance = parameters["electrode"]["capacitance"]
    charges = charge + sigma * np.random.default_rng(seed).standard_normal(pulses)

    low, high = COMPLIANCE, parameters["supply"]["vddh"] - COMPLIANCE
    capacitor = settled - curve.vmid
    after, before = [], []
    for pulse_charge in charges:
        capacitor += pulse_charge / capacitance
        after.append(curve.electrode_voltage(capacitor))
        if not low <= after[-1] <= high:
            before.append(after[-1])
            break
        capacitor = curve.recover(capacitor, period - off_time)
        before.append(curve.electrode_voltage(capacitor))
    after, before = np.array(after), np.array(before)
    distance = max(np.max(np.abs(after - settled)), np.max(np.abs(before - settled)))
    return {"time": np.arange(len(after)) * period, "after": after, "before": before, "period": period,
            "off_time": off_time, "settled": settled, "drift": float(distance), "complete": len(after) == pulses}


def full_scale_drift(parameters, charge=None, seed=SEED):
    """Drift over 10,000 full-scale pulses, at this corner's imbalance unless charge is given."""
    if charge is None:
        charge = net_charge(parameters, 255)["net"]
    sigma = charge_noise(parameters, 255)["total"]
    return drift(parameters, charge, sigma, seed=seed)


def worst_imbalance(parameter_sets, code=255):
    """Corner whose systematic net charge at code is largest in magnitude, and that charge.

    parameter_sets maps corner names to parameters. Ties go to the first name in sorted order,
    so the pick does not depend on the order of the inputs.
    """
    if not parameter_sets:
        raise ValueError("no corners to compare")
    charges = {name: net_charge(parameters, code)["net"] for name, parameters in parameter_sets.items()}
    name = min(sorted(charges), key=lambda corner: -abs(charges[corner]))
    return name, charges[name]
