import importlib.util
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import blocks, spice, trim
from model.charge import charge_noise, droop_rate, net_charge, settled_point, superposed_ratio
from model.drift import full_scale_drift
from model.parameters import ParameterError, read_parameters, write_parameters

ROOT = Path.cwd()
TEMPLATES = ROOT / "benches" / "model"
IREF = 25.5e-6
CLOCK = 724.6e-9
PULSE_CODES = (5, 16, 128, 255)
RATIO_CODES = (0, 1, 2, 4, 8, 16, 32, 64, 128, 5, 255)
NOISE_CODES = (5, 255)
# Decks that need no other deck's result run three at a time, each as its own ngspice process.
WORKERS = 3
SWEEP_STEP = 0.4
RECOVERY_OFFSETS = sorted({sign * value for sign in (-1, 1)
                           for value in (1.0, 0.7, 0.5, 0.3, 0.2, 0.15, 0.1, 0.07, 0.05, 0.03, 0.02, 0.015, 0.01, 0.007)}
                          | {round(0.001 * step, 6) for step in range(-5, 11)})


# Far from VMID the OTA's inner nodes swing further and settle more slowly.
def recovery_dwell(offset):
    return 1.5e-6 if abs(offset) < 0.05 else 4e-6


# Electrode voltages of the held-sink sweep around the copy run's settled cathodic voltage (V)
SINK_SWEEP = (-0.2, 0.1)
# Electrode offset at fire against the recovery run's settled point.
START_TOLERANCE = 0.5e-3
EDGES = ("cathodic_start", "cathodic_end", "anodic_start", "anodic_end")


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_VDDH", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vddh": float(os.environ["SIGNOFF_VDDH"]),
        "temperature": float(os.environ["SIGNOFF_TEMP"]),
        "library": Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    }


class Runner:
    """Fills and runs the bench's decks in its folder and keeps each one's CPU time, parsing
    included. Decks with different names can run from parallel threads."""

    def __init__(self, setting):
        self.folder = setting["folder"]
        kit = self.folder / "standard_cells.spice"
        kit.write_text(spice.standard_cells(setting["library"]))
        self.common = {"HEADER": setting["header"], "NETLIST": setting["netlist"], "KIT": kit, "ROOT": ROOT,
                       "CODE_SOURCES": spice.code_sources()}
        self.seconds = {}

    def run(self, template, deck, **values):
        text = spice.fill(TEMPLATES / template, {**self.common, **values})
        log, self.seconds[deck] = spice.timed_run(deck, text, self.folder)
        return log


# BLOCK RUNS

def divider_run(runner, setting):
    steps = []
    for code in RATIO_CODES:
        steps += [f"alter vcode dc = {code}", "op", f"let ratio_{code} = -i(vdivider)", f"print ratio_{code}"]
    grid = np.arange(0.6, setting["vddh"] - 0.5 + 1e-6, SWEEP_STEP)
    sweeps = []
    for code in PULSE_CODES:
        sweeps += [f"alter vcode dc = {code}", f"dc vforce {grid[0]:.4f} {grid[-1]:.4f} {SWEEP_STEP}",
                   f"wrdata master_{code}.txt i(vforce) v(psrc) i(vdivider)"]
    log = runner.run("divider.sp", "divider.sp", RATIO_STEPS="\n".join(steps), SWEEP_STEPS="\n".join(sweeps))
    found = spice.results(log)
    ratio_results = {code: found[f"ratio_{code}"] for code in RATIO_CODES if f"ratio_{code}" in found}
    if len(ratio_results) != len(RATIO_CODES):
        raise BenchError("divider.sp: a ratio is missing from the log")
    sweep_results = {}
    for code in PULSE_CODES:
        voltage, columns = spice.read_table(runner.folder / f"master_{code}.txt", ["i(vforce)", "v(psrc)", "i(vdivider)"])
        sweep_results[code] = (voltage, columns["i(vforce)"], columns["v(psrc)"], -columns["i(vdivider)"])
    return blocks.divider_parameters(ratio_results, IREF, sweep_results)


def copy_run(runner, setting, code):
    data = f"copy_{code}.txt"
    runner.run("copy.sp", f"copy_{code}.sp", DATA=data, PARAMS=f".param code={code}")
    return blocks.copy_run(runner.folder / data, setting["vdd"])


def noise_run(runner, setting, runs):
    """The held sink against electrode voltage and the three .noise states at each code, in one
    ngspice run. Returns the hold group and the sink sweeps."""
    states = {
        "cathodic": {"dac": 1, "recovery": 0, "copying": 0, "tracking": 0, "reset": 0, "sourcing": 0,
                     "cathodic": 1, "anodic": 0, "parking": 0},
        "anodic": {"dac": 1, "recovery": 0, "copying": 0, "tracking": 0, "reset": 1, "sourcing": 1,
                   "cathodic": 0, "anodic": 1, "parking": 0},
        "copy": {"dac": 1, "recovery": 0, "copying": 1, "tracking": 1, "reset": 0, "sourcing": 1,
                 "cathodic": 0, "anodic": 0, "parking": 0},
    }
    steps = []
    for code in PULSE_CODES:
        run = runs[code]
        for state, controls in states.items():
            if state != "cathodic" and code not in NOISE_CODES:
                continue
            values = dict(controls, code=code, vheld=run["gate_held"], rheld=1 if state == "cathodic" else 1e15,
                          velec={"cathodic": run["sink_voltage"], "anodic": run["source_voltage"],
                                 "copy": setting["vddh"] / 2}[state])
            steps += [f"* {state.upper()} AT CODE {code}"]
            steps += [f"alterparam {name}={value:.10g}" for name, value in values.items()]
            steps += ["reset", "op", f"let {state}_current_{code} = i(vforce)",
                      f"let {state}_gate_{code} = v(xchan.xout.ng)",
                      f"print {state}_current_{code} {state}_gate_{code}"]
            if state == "cathodic":
                low, high = run["sink_voltage"] + SINK_SWEEP[0], run["sink_voltage"] + SINK_SWEEP[1]
                steps += [f"let leakage_{code} = i(vheld)", f"print leakage_{code}",
                          f"dc vforce {low:.6f} {high:.6f} {(high - low) / 3:.6f}",
                          f"wrdata sink_{code}.txt i(vforce)", "ac lin 1 1k 1k",
                          f"let transconductance_{code} = -real(i(vforce))",
                          f"let capacitance_{code} = -imag(i(vheld))/(2*pi*1000)",
                          f"print transconductance_{code} capacitance_{code}"]
            if code not in NOISE_CODES:
                continue
            output = "v(xchan.xout.ng)" if state == "copy" else "v(current_out)"
            # The spectra are the plot before the integrated noise, which .noise leaves current.
            steps += [f"noise {output} vheld dec 10 1 1g", "setplot previous",
                      f"wrdata noise_{state}_{code}.txt onoise_spectrum", ""]
    log = runner.run("noise.sp", "noise.sp", STEPS="\n".join(["set wr_singlescale", "set wr_vecnames"] + steps))
    found = spice.results(log)
    hold = {"codes": list(PULSE_CODES), "transconductance": [], "capacitance": [], "leakage": []}
    sweeps = {}
    for code in PULSE_CODES:
        run = runs[code]
        voltage, columns = spice.read_table(runner.folder / f"sink_{code}.txt", ["i(vforce)"])
        if len(voltage) < 3:
            raise BenchError(f"noise.sp: the sink sweep at code {code} has {len(voltage)} points")
        sweeps[code] = (voltage, columns["i(vforce)"])
        # A latch in the wrong state moves a phase current by its whole size, so each operating
        # point is held to 1% of the phase current of the copy run.
        expected = {"cathodic": run["sink"], "anodic": run["source"]}
        for state, current in expected.items():
            if state == "anodic" and code not in NOISE_CODES:
                continue
            name = f"{state}_current_{code}"
            if name not in found or abs(abs(found[name]) - current) > 0.01 * run["source"]:
                raise BenchError(f"noise.sp: the {state} operating point at code {code} carries "
                                 f"{found.get(name, float('nan')):.4g} A against {current:.4g} A in the copy run")
        if code in NOISE_CODES and not abs(found.get(f"copy_gate_{code}", math.nan) - run["gate_copied"]) < 10e-3:
            raise BenchError(f"noise.sp: the copy state at code {code} sets the held gate at "
                             f"{found.get(f'copy_gate_{code}', math.nan):.4f} V against {run['gate_copied']:.4f} V")
        for name in ("transconductance", "capacitance", "leakage"):
            if f"{name}_{code}" not in found:
                raise BenchError(f"noise.sp: no {name} at code {code}")
            hold[name].append(found[f"{name}_{code}"])
    return hold, sweeps


def recovery_run(runner, setting):
    vmid = setting["vddh"] / 2
    points, windows = blocks.staircase(RECOVERY_OFFSETS, vmid, recovery_dwell)
    staircase = " ".join(f"{time:.9g} {level:.6f}" for time, level in points)
    runner.run("recovery.sp", "recovery.sp", STAIRCASE=staircase, STOP=f"{points[-1][0] + 1e-6:.9g}",
               DATA="recovery.txt")
    return blocks.recovery_curve(runner.folder / "recovery.txt", windows)


def pulse_run(runner, figures_of, code):
    data = f"pulse_{code}.txt"
    log = runner.run("pulse.sp", f"pulse_{code}.sp", DATA=data, PARAMS=f".param code={code}")
    offset = [line.split("=")[1] for line in log.splitlines() if line.startswith("elec_offset_mv")]
    return figures_of(runner.folder / data, float(offset[-1]) * 1e-3 if offset else math.nan)


def channel_figures(setting):
    """The channel bench's own pulse figures, so that net charge is read as the net_charge row reads it."""
    specification = importlib.util.spec_from_file_location("channel_figures", ROOT / "benches" / "channel.py")
    channel = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(channel)
    names = ["i(vsense)", "i(vvdd)", "i(vvddh)", "v(cathodic)", "v(anodic)"]

    def figures_of(path, offset):
        try:
            time, columns = channel.read_table(path, names)
            figures = channel.pulse_figures(time, columns, setting["vdd"])
        except ValueError as error:
            raise BenchError(f"{path.name}: {error}") from None
        # The larger phase is the denominator, so that a pulse with a dead phase still reads
        # its error against the stimulus.
        cathodic = figures["phase_charge_nc"][0] * 1e-9
        net = figures["net_charge_signed_pct"][0] / 100 * cathodic
        return {"net": net, "phase": max(cathodic, cathodic + net), "offset": offset}

    return figures_of


# FIGURES

def figures(parameters, pulses):
    """Agreement of the model with the transistor pulses, worst code first, as (name, value)."""
    lines = []
    worst = 0.0
    settled = settled_point(parameters)
    vmid = parameters["supply"]["vmid"]
    for code in PULSE_CODES:
        model = net_charge(parameters, code)["net"]
        measured = pulses[code]
        if not abs(measured["offset"] - (settled - vmid)) < START_TOLERANCE:
            raise BenchError(f"pulse at code {code} started {measured['offset'] * 1e3:.3f} mV from VMID, "
                             f"against the buffer's settled point at {(settled - vmid) * 1e3:.3f} mV")
        error = 100 * abs(model - measured["net"]) / measured["phase"]
        worst = max(worst, error)
        lines += [(f"net_charge_model_pct_{code}", 100 * model / measured["phase"]),
                  (f"net_charge_transistor_pct_{code}", 100 * measured["net"] / measured["phase"]),
                  (f"agreement_pct_{code}", error),
                  (f"charge_noise_pct_{code}", 100 * charge_noise(parameters, code)["total"] / measured["phase"])]
    return [("agreement_pct", worst)] + lines


def block_figures(parameters, runs, partial):
    """The model's parts at each copy-run code, as (name, value)."""
    lines = []
    copy = parameters["copy"]
    length = parameters["timing"]["duration_cycles"] * parameters["timing"]["clock"]
    for index, code in enumerate(copy["codes"]):
        held = runs[code]["sink"]
        lines += [(f"copy_step_pct_{code}", 100 * copy["step"][index]),
                  (f"gate_step_mv_{code}", 1e3 * copy["gate_step"][index]),
                  (f"sink_conductance_ns_{code}", 1e9 * copy["sink_conductance"][index] * held),
                  (f"droop_pct_{code}", 100 * droop_rate(parameters, code) * length / held),
                  (f"edge_charge_pc_{code}", 1e12 * sum(copy[name][index] for name in EDGES)),
                  (f"park_current_na_{code}", 1e9 * runs[code]["park_current"]),
                  (f"source_check_pct_{code}", 100 * blocks.source_check(partial, code, runs[code]))]
    for code, ratio in zip(parameters["divider"]["measured_codes"], parameters["divider"]["measured_ratio"]):
        lines.append((f"superposition_lsb_{code}", (superposed_ratio(parameters, code) - ratio) * 256))
    return lines


def trim_step_run(runner):
    log = runner.run(ROOT / "benches" / "trim" / "step.sp", "trim_step.sp")
    return trim.dac_fractions(spice.results(log))


def trim_figures(fractions, parameters):
    """The tester's search on model channels at full scale, with the trim DAC's codes from this
    bench's own run of the trim step deck. The model has no mismatch of its own, so each
    channel's d takes the 0.008% sigma of the extracted runs."""
    full_scale = net_charge(parameters, 255)
    source = full_scale["anodic"]
    # A sink test pulse carries the cathodic phase noise and the sampled gate noise, a source
    # test pulse the anodic phase noise.
    noise = charge_noise(parameters, 255)
    sink_sigma = math.hypot(noise["cathodic"], noise["sampled"]) / source
    source_sigma = noise["anodic"] / source
    result = trim.monte_carlo(-full_scale["net"] / source, sink_sigma, source_sigma, fractions)
    return [("trim_net_3sigma_pct", result["three_sigma_pct"]), ("trim_pairs", result["pairs"]),
            ("trim_step_pct", 100 * result["step"]), ("trim_range_pct", 100 * fractions[-1]),
            ("trim_pair_sigma_pct", 100 * math.hypot(sink_sigma, source_sigma)),
            ("trim_mismatch_pct", 100 * trim.MISMATCH)]


def write_outputs(folder, parameters, result, seconds):
    """drift.csv holds two rows a pulse: the electrode when the buffer comes back on after it, and
    just before the next pulse."""
    with open(folder / "drift.csv", "w") as handle:
        handle.write("pulse,time_s,elec_v\n")
        for index, (time, after, before) in enumerate(zip(result["time"], result["after"], result["before"])):
            handle.write(f"{index},{time + result['off_time']:.9g},{after:.9g}\n")
            handle.write(f"{index},{time + result['period']:.9g},{before:.9g}\n")
    with open(folder / "recovery_iv.csv", "w") as handle:
        handle.write("elec_v,current_a\n")
        for voltage, current in zip(parameters["recovery"]["voltage"], parameters["recovery"]["current"]):
            handle.write(f"{voltage:.9g},{current:.9g}\n")
    with open(folder / "cpu_times.csv", "w") as handle:
        handle.write("deck,cpu_s\n" + "".join(f"{deck},{time:.2f}\n" for deck, time in seconds.items()))


def main():
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        setting = environment()
        runner = Runner(setting)

        # The transistor pulses take no model parameter, so they run beside the block runs.
        copies = {code: pool.submit(copy_run, runner, setting, code) for code in PULSE_CODES}
        figures_of = channel_figures(setting)
        pulses = {code: pool.submit(pulse_run, runner, figures_of, code) for code in PULSE_CODES}
        divider = pool.submit(divider_run, runner, setting)
        recovery = pool.submit(recovery_run, runner, setting)
        step = pool.submit(trim_step_run, runner)

        runs = {code: future.result() for code, future in copies.items()}
        hold, sweeps = noise_run(runner, setting, runs)
        partial = {"iref": IREF, **divider.result()}
        voltage, current = recovery.result()
        parameters = {
            "corner": setting["corner"],
            "supply": {"vdd": setting["vdd"], "vddh": setting["vddh"], "vmid": setting["vddh"] / 2,
                       "temperature": setting["temperature"]},
            "iref": IREF,
            "electrode": {"resistance": 5.6e3, "capacitance": 100e-9},
            "timing": {"clock": CLOCK, "wake_cycles": 8, "copy_cycles": 4, "hold_cycles": 2,
                       "duration_cycles": 69, "gap_cycles": 14, "rate": 168.0},
            **{name: partial[name] for name in ("divider", "master")},
            "copy": blocks.copy_parameters(partial, runs, sweeps),
            "hold": hold,
            "noise": blocks.noise_parameters(runner.folder, list(NOISE_CODES), hold, setting["temperature"]),
            "recovery": {"voltage": voltage, "current": current},
        }
        path = runner.folder / "params.json"
        write_parameters(path, parameters)
        parameters = read_parameters(path)

        lines = figures(parameters, {code: pulses[code].result() for code in PULSE_CODES})
        result = full_scale_drift(parameters)
        write_outputs(runner.folder, parameters, result, runner.seconds)
        lines += [("drift_mv", 1e3 * result["drift"]), ("drift_pulses", len(result["after"])),
                  ("ota_offset_mv", 1e3 * (result["settled"] - parameters["supply"]["vmid"])),
                  ("net_charge_full_scale_pc", 1e12 * net_charge(parameters, 255)["net"]),
                  ("charge_noise_full_scale_pc", 1e12 * charge_noise(parameters, 255)["total"])]
        lines += block_figures(parameters, runs, partial)
        lines += trim_figures(step.result(), parameters)
        lines.append(("cpu_s", sum(runner.seconds.values())))
    except (BenchError, spice.SimulationError, ParameterError, trim.TrimError, ValueError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    broken = [name for name, value in lines if not math.isfinite(value)]
    if broken:
        print(f"model: not finite: {', '.join(broken)}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.5g}" for name, value in lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
