import importlib.util
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from time import monotonic

import numpy as np

from model import spice, trim
from model.bench import ROOT, BenchError, Runner, environment

TEMPLATES = ROOT / "benches" / "trim"
CLOCK = 724.6e-9
FULL_SCALE = 255
CHECK_CODES = (5, 16)
ELECTRODE_CODES = (FULL_SCALE,) + CHECK_CODES
# ngspice processes at once, each on one thread.
WORKERS = 3
FIRST_FIRE = 3e-6
# A pulse keeps busy high for 166 cycles. Four idle cycles follow before the next fire, and six
# before the end of the run, which leave the last anodic edge 4 us to settle.
FIRE_SPACING = 170 * CLOCK
RUN_AFTER_FIRE = 172 * CLOCK
# The inputs of the next fire change two cycles ahead of it, in IDLE.
SETTLE_INPUTS = 2 * CLOCK
# The cathodic phase starts 14 cycles after the accepting edge, which comes within a cycle of fire.
HOLD_RELEASE = 14 * CLOCK
# Half the full-scale phase charge (254 uA for 50 us). A bus phase below it did not fire.
LEAST_BUS_CHARGE = 6e-9
# The electrode at fire against VMID, as the project's electrode_start row holds it.
START_LIMIT = 10e-3
COLUMNS = ["i(vsense)", "i(vbus)", "i(vvdd)", "i(vvddh)", "v(cathodic)", "v(anodic)", "v(cathodic_bus)",
           "v(anodic_bus)", "v(busy)", "v(elec)", "v(vmid)"]


@dataclass
class Fire:
    kind: str  # sink and source fire a test pulse onto TBUS, electrode a pulse onto ELEC
    code: int


def channel_module():
    specification = importlib.util.spec_from_file_location("channel_figures", ROOT / "benches" / "channel.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


# DECK

def pwl(levels, times, change):
    """PWL text of a logic input that takes levels[i] ahead of the fire at times[i]."""
    value = lambda level: "{vdd}" if level else "0"
    points = [f"0 {value(levels[0])}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            edge = times[index] - change
            points += [f"{edge:.9g} {value(levels[index - 1])}", f"{edge + 2e-9:.9g} {value(levels[index])}"]
    return f"pwl({' '.join(points)})"


def fire_sources(fires):
    times = [FIRST_FIRE + index * FIRE_SPACING for index in range(len(fires))]
    fire = ["0 0"]
    for time in times:
        fire += [f"{time:.9g} 0", f"{time + 2e-9:.9g} {{vdd}}", f"{time + 1.5e-6:.9g} {{vdd}}",
                 f"{time + 1.502e-6:.9g} 0"]
    lines = [f"vfire fire 0 pwl({' '.join(fire)})"]
    for bit in range(7, -1, -1):
        lines.append(f"va{bit} amp{bit} 0 {pwl([(item.code >> bit) & 1 for item in fires], times, SETTLE_INPUTS)}")
    lines.append(f"vtest test 0 {pwl([int(item.kind != 'electrode') for item in fires], times, SETTLE_INPUTS)}")
    lines.append(f"vpolarity polarity 0 {pwl([int(item.kind == 'source') for item in fires], times, SETTLE_INPUTS)}")
    sinks = [time for time, item in zip(times, fires) if item.kind == "sink"]
    release = sinks[0] + HOLD_RELEASE if sinks else None
    hold = f"pwl(0 {{vdd}} {release:.9g} {{vdd}} {release + 2e-9:.9g} 0)" if release else "{vdd}"
    lines.append(f"vtester tester_hold 0 {hold}")
    stop = times[-1] + RUN_AFTER_FIRE
    return "\n".join(lines), times, release, stop


def clock_edges(stop):
    """d_source lines of the bench clock, and a PWL source with a point 0.5 ns ahead of each
    rising edge. The clock rises 1 ns into each cycle, as the analog clock crossed, and falls
    1 ns later, so that the falling edge needs no breakpoint of its own. The sequencer uses only
    the rising edge."""
    rises = [cycle * CLOCK + 1e-9 for cycle in range(math.ceil(stop / CLOCK) + 1)]
    clock = "0 0s\n" + "".join(f"{rise:.12g} 1s\n{rise + 1e-9:.12g} 0s\n" for rise in rises)
    points = [f"{rise - 0.5e-9:.12g} 0" for rise in rises]
    guard = ["vguard clock_guard 0 pwl(0 0"] + [f"+ {' '.join(points[i:i + 8])}" for i in range(0, len(points), 8)]
    return clock, "\n".join(guard) + ")"


def run_pulses(runner, name, trim_word, fires):
    """One ngspice process: the fires in order at one trim word, with the 1.8 V stress of the
    whole run. Returns the table, the fire times, the tester release and the log's figures."""
    text, times, release, stop = fire_sources(fires)
    clock = runner.folder / f"{name}_clock.txt"
    edges, guard = clock_edges(stop)
    clock.write_text(edges)
    data = f"{name}.txt"
    log = runner.run(TEMPLATES / "pulses.sp", f"{name}.sp", TRIM=trim_word, FIRES=text, STOP=f"{stop:.9g}",
                     CLOCK=clock, GUARD=guard, DATA=data)
    # d_cosim only warns when a vector and the module's ports differ, and the run goes on shifted.
    if "mismatched" in log.lower():
        raise BenchError(f"{name}.sp: d_cosim reports mismatched ports")
    time, columns = spice.read_table(runner.folder / data, COLUMNS)
    values = spice.results(log)
    if "lv_stress_v" not in values:
        raise BenchError(f"{name}.sp: no lv_stress_v in the log")
    return time, columns, times, release, values


# FIGURES OF ONE PROCESS

def spans(time, columns, name, threshold, start, end):
    found = [span for span in spans_of(time, columns[name], threshold) if start <= span[0] < end]
    return found


def spans_of(time, level, threshold):
    above = level > threshold
    rises = np.flatnonzero(~above[:-1] & above[1:]) + 1
    falls = np.flatnonzero(above[:-1] & ~above[1:]) + 1
    if above[0] or above[-1] or len(rises) != len(falls):
        raise BenchError("a control span is open at an end of the run")
    return [(time[rise], time[fall]) for rise, fall in zip(rises, falls)]


def pulse_windows(time, columns, times, threshold):
    """The window of each fire, from its fire time to the next, checked for exactly one busy span."""
    windows = []
    for index, start in enumerate(times):
        end = times[index + 1] if index + 1 < len(times) else time[-1]
        busy = spans(time, columns, "v(busy)", threshold, start, end)
        if len(busy) != 1 or busy[0][1] >= end:
            raise BenchError(f"the fire at {start * 1e6:.2f} us gave {len(busy)} busy spans inside its window")
        windows.append((start, end))
    return windows


def bus_charge(time, columns, window, kind, threshold):
    """Magnitude of the bus charge over a whole test pulse, with its one bus phase checked."""
    start, end = window
    counts = {name: len(spans(time, columns, name, threshold, start, end))
              for name in ("v(cathodic_bus)", "v(anodic_bus)", "v(cathodic)", "v(anodic)")}
    wanted = "v(cathodic_bus)" if kind == "sink" else "v(anodic_bus)"
    if counts[wanted] != 1 or sum(counts.values()) != 1:
        raise BenchError(f"the {kind} test pulse at {start * 1e6:.2f} us switched "
                         + ", ".join(f"{name} {count} times" for name, count in counts.items()))
    inside = (time >= start) & (time <= end)
    charge = float(np.trapezoid(columns["i(vbus)"][inside], time[inside]))
    charge = -charge if kind == "sink" else charge
    if not charge > LEAST_BUS_CHARGE:
        raise BenchError(f"the {kind} test pulse at {start * 1e6:.2f} us put {charge * 1e9:.4g} nC on the bus")
    return charge


def electrode_figures(channel, time, columns, window, vdd):
    start, end = window
    inside = (time >= start - 1e-6) & (time <= end)
    sliced = {name: values[inside] for name, values in columns.items()}
    try:
        figures = channel.pulse_figures(time[inside], sliced, vdd)
    except ValueError as error:
        raise BenchError(f"the electrode pulse at {start * 1e6:.2f} us: {error}") from None
    if "net_charge_signed_pct" not in figures:
        raise BenchError(f"the electrode pulse at {start * 1e6:.2f} us drove neither phase")
    offset = float(np.interp(start, time, columns["v(elec)"] - columns["v(vmid)"]))
    if not abs(offset) < START_LIMIT:
        raise BenchError(f"the electrode pulse at {start * 1e6:.2f} us fired with ELEC {offset * 1e3:.2f} mV from VMID")
    return {"net_pct": figures["net_charge_signed_pct"][0], "offset_mv": 1e3 * offset}


# BENCH
# The electrode pulses wait for the found code. Queued behind each measurement, they cost 100 to
# 160 CPU s at a corner where the search took a third measurement, which put the bench over its
# 10 CPU minutes under CI's load.

class Bench:
    def __init__(self, setting, pool):
        self.setting = setting
        self.pool = pool
        self.runner = Runner(setting)
        self.channel = channel_module()
        self.threshold = setting["vdd"] / 2
        self.measurements = {}  # trim word to its measurement's future
        self.order = []  # trim words in the order the search took them
        self.pulses = {}  # (trim word, code) to its electrode pulse's future

    def step(self):
        log = self.runner.run(TEMPLATES / "step.sp", "step.sp")
        return trim.dac_fractions(spice.results(log))

    def process(self, name, trim_word, fires):
        time, columns, times, release, values = run_pulses(self.runner, name, trim_word, fires)
        windows = pulse_windows(time, columns, times, self.threshold)
        return time, columns, windows, release, values

    def test_pair(self, trim_word):
        """Sink then source test pulse at full scale into the bus copy of the electrode."""
        name = f"measurement_{trim_word}"
        time, columns, windows, release, values = self.process(
            name, trim_word, [Fire("sink", FULL_SCALE), Fire("source", FULL_SCALE)])
        sink_start = next(span[0] for span in spans(time, columns, "v(cathodic_bus)", self.threshold, *windows[0]))
        if not sink_start - CLOCK < release < sink_start:
            raise BenchError(f"{name}: the tester released the bus copy at {release * 1e6:.3f} us, "
                             f"against the cathodic test phase at {sink_start * 1e6:.3f} us")
        sink = bus_charge(time, columns, windows[0], "sink", self.threshold)
        source = bus_charge(time, columns, windows[1], "source", self.threshold)
        # One pair a measurement, because ngspice's transient carries no device noise.
        return {"word": trim_word, "d": trim.measured_d([sink], [source]), "sink": sink, "source": source,
                "stress": values["lv_stress_v"], "cpu": self.runner.seconds[f"{name}.sp"]}

    def electrode_pulse(self, trim_word, code):
        """One pulse on the electrode, the first of its process, so that it fires from the
        recovery buffer's settled point."""
        name = f"electrode_{trim_word}_code_{code}"
        time, columns, windows, _, values = self.process(name, trim_word, [Fire("electrode", code)])
        return {**electrode_figures(self.channel, time, columns, windows[0], self.setting["vdd"]),
                "stress": values["lv_stress_v"]}

    def start_measurement(self, trim_word):
        if trim_word not in self.measurements:
            self.measurements[trim_word] = self.pool.submit(self.test_pair, trim_word)

    def start_pulses(self, trim_word):
        for code in ELECTRODE_CODES:
            if (trim_word, code) not in self.pulses:
                self.pulses[trim_word, code] = self.pool.submit(self.electrode_pulse, trim_word, code)

    def measure(self, trim_word):
        """d at a trim word, for the search."""
        self.start_measurement(trim_word)
        self.order.append(trim_word)
        return self.measurements[trim_word].result()["d"]

    def found_pulses(self, trim_word):
        self.start_pulses(trim_word)
        return {code: self.pulses[trim_word, code].result() for code in ELECTRODE_CODES}

    def stress(self):
        """Largest 1.8 V stress over every process that ran."""
        futures = list(self.measurements.values()) + list(self.pulses.values())
        return max(future.result()["stress"] for future in futures)


def figures(bench, fractions, found, pulses, wall):
    step = trim.mean_step(fractions)
    seconds = bench.runner.seconds
    lines = [("trim_code", found.word), ("trim_step_pct", 100 * step), ("trim_range_pct", 100 * fractions[-1]),
             ("trim_residual_pct", 100 * abs(found.d)), ("trim_residual_signed_pct", 100 * found.d),
             ("trim_net_charge_pct", abs(pulses[FULL_SCALE]["net_pct"])),
             ("trim_net_charge_signed_pct", pulses[FULL_SCALE]["net_pct"]),
             ("trim_code5_charge_pct", abs(pulses[5]["net_pct"])),
             ("trim_code16_charge_pct", abs(pulses[16]["net_pct"])),
             ("trim_lv_stress_v", bench.stress()), ("trim_measurements", len(bench.order))]
    for number, trim_word in enumerate(bench.order, start=1):
        item = bench.measurements[trim_word].result()
        lines += [(f"measurement_{number}_word", trim_word), (f"measurement_{number}_d_pct", 100 * item["d"]),
                  (f"measurement_{number}_sink_nc", 1e9 * item["sink"]),
                  (f"measurement_{number}_source_nc", 1e9 * item["source"]),
                  (f"measurement_{number}_cpu_s", item["cpu"])]
    for code, pulse in pulses.items():
        lines += [(f"elec_offset_mv_{code}", pulse["offset_mv"]), (f"lv_stress_v_{code}", pulse["stress"])]
    search_seconds = sum(bench.measurements[word].result()["cpu"] for word in bench.order)
    lines += [("processes", len(seconds)), ("cpu_step_s", seconds["step.sp"]), ("cpu_search_s", search_seconds),
              ("cpu_pulses_s", sum(seconds.values()) - seconds["step.sp"] - search_seconds),
              ("wall_s", wall), ("cpu_s", sum(seconds.values()))]
    return lines


def main():
    began = monotonic()
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        setting = environment()
        bench = Bench(setting, pool)
        # The first measurement, at trim 0, needs no step, so it runs beside the step run.
        bench.start_measurement(0)
        fractions = pool.submit(bench.step).result()
        found = trim.search(bench.measure, trim.mean_step(fractions))
        pulses = bench.found_pulses(found.word)
        lines = figures(bench, fractions, found, pulses, monotonic() - began)
    except (BenchError, trim.TrimError, spice.SimulationError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    broken = [name for name, value in lines if not math.isfinite(value)]
    if broken:
        print(f"trim: not finite: {', '.join(broken)}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
