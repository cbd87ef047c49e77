import copy
import math
from pathlib import Path

import numpy as np
import pytest

from model import blocks
from model.charge import net_charge, settled_point, source_current, window_charge_variance
from model.drift import drift, worst_imbalance
from model.parameters import ParameterError, read_parameters
from model.spice import SimulationError, fill, read_table

CASES = Path(__file__).parent / "cases" / "model"
GM = 2.5e-6  # slope of the linear recovery curve in linear.json
PERIOD = 1 / 168.0


@pytest.fixture
def linear():
    return read_parameters(CASES / "linear.json")


def with_step(parameters, step):
    changed = copy.deepcopy(parameters)
    changed["copy"]["step"] = [step, step]
    return changed


def log_mean(first, last):
    """Mean of an exponential over the interval in which it falls from first to last."""
    return (first - last) / math.log(first / last)


# NET CHARGE

def test_no_imbalance_gives_no_net_charge(linear):
    assert abs(net_charge(linear, 255)["net"]) < 1e-18


def test_stronger_sink_gives_negative_net_charge(linear):
    length = 50e-6
    current = source_current(linear, 255, linear["supply"]["vmid"])
    result = net_charge(with_step(linear, 0.01), 255, length)
    assert result["net"] == pytest.approx(-0.01 * current * length, rel=1e-6)
    assert net_charge(with_step(linear, -0.01), 255, length)["net"] == pytest.approx(-result["net"], rel=1e-6)


def test_electrode_ramp_through_output_conductance(linear):
    # Starting at its reference voltage, a sink of conductance G sees the capacitor ramp by
    # -I t / C, so it takes G' I T^2 / (2 C) less charge than I T, with G' = G / (1 + G R).
    # Half the capacitance doubles it.
    length = 50e-6
    resistance = linear["electrode"]["resistance"]
    current = source_current(linear, 255, linear["supply"]["vmid"])
    conductance = 0.01 * current
    changed = copy.deepcopy(linear)
    changed["copy"]["sink_conductance"] = [0.01, 0.01]
    start = changed["copy"]["sink_voltage"][1] + resistance * current
    ramps = {}
    for capacitance in (1e-7, 2e-7):
        changed["electrode"]["capacitance"] = capacitance
        cathodic = net_charge(changed, 255, length, electrode_start=start)["cathodic"]
        ramps[capacitance] = cathodic + current * length
        expected = conductance / (1 + conductance * resistance) * current * length ** 2 / (2 * capacitance)
        assert ramps[capacitance] == pytest.approx(expected, rel=0.01)
    assert ramps[1e-7] / ramps[2e-7] == pytest.approx(2, rel=0.01)


# DRIFT

def test_no_imbalance_gives_no_drift(linear):
    result = drift(linear, 0.0, pulses=500)
    assert result["drift"] < 1e-12
    assert result["settled"] == pytest.approx(2.5025, abs=1e-9)


def test_linear_recovery_settles_at_q_f_over_gm(linear):
    charge = 20e-12
    result = drift(linear, charge, pulses=3000, off_time=0.0)
    mean = log_mean(result["after"][-1] - result["settled"], result["before"][-1] - result["settled"])
    assert mean == pytest.approx(charge / PERIOD / GM, rel=0.01)
    negative = drift(linear, -charge, pulses=3000, off_time=0.0)
    assert negative["after"][-1] - negative["settled"] == pytest.approx(-(result["after"][-1] - result["settled"]))


def test_electrode_capacitance_sets_step_and_decay(linear):
    charge = 20e-12
    resistance = linear["electrode"]["resistance"]
    off = 120e-6
    steps = {}
    for capacitance in (1e-7, 2e-7):
        changed = copy.deepcopy(linear)
        changed["electrode"]["capacitance"] = capacitance
        result = drift(changed, charge, pulses=1, off_time=off)
        step = result["after"][0] - result["settled"]
        decay = (result["before"][0] - result["settled"]) / step
        assert step == pytest.approx(charge / capacitance / (1 + GM * resistance), rel=1e-6)
        assert decay == pytest.approx(math.exp(-(PERIOD - off) * GM / (capacitance * (1 + GM * resistance))), rel=1e-6)
        steps[capacitance] = step
    assert steps[1e-7] / steps[2e-7] == pytest.approx(2, rel=1e-6)


def test_noise_is_seeded(linear):
    first = drift(linear, 0.0, sigma=10e-12, pulses=200, seed=3)
    again = drift(linear, 0.0, sigma=10e-12, pulses=200, seed=3)
    other = drift(linear, 0.0, sigma=10e-12, pulses=200, seed=4)
    assert np.array_equal(first["after"], again["after"])
    assert not np.array_equal(first["after"], other["after"])
    assert first["drift"] > 0


def test_settled_point_of_linear_curve(linear):
    assert settled_point(linear) == pytest.approx(2.5025, abs=1e-9)


# NOISE

def test_white_noise_charge_variance():
    # A white density S over a window T gives S T / 2, and twice that over 2 T.
    frequency = np.geomspace(1, 1e8, 9)
    density = np.full(9, 4e-22)
    for length in (50e-6, 100e-6):
        assert window_charge_variance(frequency, density, length) == pytest.approx(4e-22 * length / 2, rel=0.01)


# WORST CORNER

def test_worst_corner_whatever_the_order(linear):
    sets = {"small": with_step(linear, -0.001), "large": with_step(linear, 0.004), "middle": with_step(linear, -0.003)}
    forward = worst_imbalance(sets)
    backward = worst_imbalance(dict(reversed(list(sets.items()))))
    assert forward[0] == backward[0] == "large"
    assert forward[1] == backward[1] < 0


def test_worst_corner_tie_is_order_free(linear):
    sets = {"b": with_step(linear, 0.002), "a": with_step(linear, 0.002)}
    assert worst_imbalance(sets)[0] == worst_imbalance(dict(reversed(list(sets.items()))))[0] == "a"


# PARAMETER FILE

@pytest.mark.parametrize("name, message", [
    ("absent.json", "cannot read"),
    ("truncated.json", "not JSON"),
    ("missing_field.json", "hold.leakage is missing"),
    ("not_finite.json", "electrode.resistance is not a finite number"),
    ("short_list.json", "copy.step has 1 values, expected 2"),
    ("text_value.json", "iref is not a finite number"),
])
def test_bad_parameter_file_fails(name, message):
    with pytest.raises(ParameterError, match=message):
        read_parameters(CASES / name)


def test_runaway_stops_at_compliance(linear):
    # 30 nC a pulse at 168 Hz needs 5 uA, twice what the buffer gives at its 1 V end.
    result = drift(linear, 30e-9, pulses=10_000)
    assert not result["complete"]
    assert result["after"][-1] > linear["supply"]["vddh"] - 0.5
    assert result["drift"] > linear["supply"]["vddh"] - 0.5 - result["settled"]


# BLOCK-RUN MEASUREMENTS

def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def pulse_controls(time, spans, high=1.8):
    level = np.zeros_like(time)
    for start, end in spans:
        level[(time >= start) & (time < end)] = high
    return level


def synthetic_copy_run(path, sink, source, late, overshoot):
    """A copy run whose sink starts late seconds after its control edge, and whose source
    overshoots by overshoot coulombs in its first 100 ns."""
    time = np.round(np.arange(0, 40e-6, 5e-9), 12)
    cathodic, anodic = (10e-6, 16e-6), (26e-6, 32e-6)
    current = np.zeros_like(time)
    current[(time >= cathodic[0] + late) & (time < cathodic[1])] = -sink
    current[(time >= anodic[0]) & (time < anodic[1])] = source
    current[(time >= anodic[0]) & (time < anodic[0] + 100e-9)] += overshoot / 100e-9
    write_table(path, {
        "time": time, "i(vsense)": current, "i(vvmid)": np.full_like(time, -2e-9),
        "v(elec)": np.where(current < 0, 1.1, 3.9), "v(cathodic)": pulse_controls(time, [cathodic]),
        "v(anodic)": pulse_controls(time, [anodic]), "v(track)": pulse_controls(time, [(6e-6, 9e-6)]),
        "v(park)": pulse_controls(time, [(9.3e-6, 10e-6), (16e-6, 26e-6)]),
        "v(xchan.xout.ng)": np.where(time < 9e-6, 1.0300, 1.0298), "v(xchan.nsnk)": np.full_like(time, 1.04),
        "v(xchan.psrc)": np.full_like(time, 1.09)})


def test_copy_run_reads_currents_and_edges(tmp_path):
    path = tmp_path / "copy.txt"
    synthetic_copy_run(path, 250e-6, 252e-6, 20e-9, 3e-12)
    run = blocks.copy_run(path, 1.8)
    assert run["sink"] == pytest.approx(250e-6, rel=1e-9)
    assert run["source"] == pytest.approx(252e-6, rel=1e-9)
    # A late start leaves the electrode charge less negative, and the overshoot adds to it.
    assert run["edges"]["cathodic_start"] == pytest.approx(250e-6 * 20e-9, rel=0.05)
    assert run["edges"]["anodic_start"] == pytest.approx(3e-12, rel=0.05)
    assert abs(run["edges"]["cathodic_end"]) < 1e-14 and abs(run["edges"]["anodic_end"]) < 1e-14
    assert run["gate_held"] - run["gate_copied"] == pytest.approx(-0.2e-3, rel=1e-6)
    assert run["park_current"] == pytest.approx(-2e-9)


def test_copy_run_without_a_phase_fails(tmp_path):
    path = tmp_path / "copy.txt"
    synthetic_copy_run(path, 250e-6, 252e-6, 0, 0)
    text = path.read_text().splitlines()
    header = text[0].split()
    column = header.index("v(anodic)")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[column] = "0"
    path.write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(SimulationError, match="anodic"):
        blocks.copy_run(path, 1.8)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("time i(vsense)\n0 1\n1e-9 abc\n")
    with pytest.raises(SimulationError, match="garbled"):
        read_table(path, ["i(vsense)"])
    with pytest.raises(SimulationError, match="no column"):
        path.write_text("time i(vsense)\n0 1\n1e-9 2\n")
        read_table(path, ["v(elec)"])
    with pytest.raises(SimulationError):
        read_table(tmp_path / "absent.txt", ["i(vsense)"])


def test_negative_noise_spectrum_fails(tmp_path):
    # The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, which ngspice prints as nan.
    path = tmp_path / "noise.txt"
    frequency = np.geomspace(1, 1e9, 10)
    spectrum = np.full(10, 1e-11)
    spectrum[4] = np.nan
    write_table(path, {"frequency": frequency, "onoise_spectrum": spectrum})
    with pytest.raises(SimulationError, match="positive and finite"):
        blocks.positive_spectrum(path, (1.0, 1e8))


def test_gate_noise_of_an_rc_is_kt_over_c(tmp_path):
    # A first-order spectrum 4kTR / (1 + (f/fc)^2) holds kT/C, and the bench adds kT/C for the
    # switch on top, so the variance is 2 kT/C.
    capacitance, resistance = 4e-12, 1e3
    corner = 1 / (2 * np.pi * resistance * capacitance)
    frequency = np.geomspace(1, 1e12, 500)
    density = 4 * 1.380649e-23 * 300.15 * resistance / (1 + (frequency / corner) ** 2)
    path = tmp_path / "gate.txt"
    write_table(path, {"frequency": frequency, "onoise_spectrum": np.sqrt(density)})
    kt_over_c = 1.380649e-23 * 300.15 / capacitance
    assert blocks.gate_variance(path, capacitance, 27.0) == pytest.approx(2 * kt_over_c, rel=0.02)


def test_deck_with_an_empty_field_fails(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.include @HEADER@\n.param code=@CODE@\n.end\n")
    assert "code=5" in fill(template, {"HEADER": "h.spice", "CODE": 5})
    with pytest.raises(SimulationError, match="@CODE@"):
        fill(template, {"HEADER": "h.spice"})
