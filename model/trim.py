import math
import re
from dataclasses import dataclass, field

import numpy as np

LIMIT = 31
SIGN = 32
STEP_CURRENT = re.compile(r"^iout_trim_(\d+)$")
MISMATCH = 0.008e-2  # sigma of d between channels, from the extracted runs, since the model has none
SEED = 7


class TrimError(Exception):
    pass


@dataclass
class Search:
    word: int
    d: float
    measurements: list = field(default_factory=list)


# TRIM WORD
# A signed offset counts steps of the source (positive) or of the sink (negative).

def word(offset):
    magnitude = min(abs(int(offset)), LIMIT)
    return SIGN + magnitude if offset > 0 and magnitude else magnitude


def offset(trim_word):
    if not 0 <= trim_word < 2 * SIGN:
        raise TrimError(f"trim word {trim_word} is not a 6-bit word")
    magnitude = trim_word % SIGN
    return magnitude if trim_word >= SIGN else -magnitude


def computed_offset(d, step):
    """Offset that nulls d, with d > 0 (sink larger) raising the source."""
    magnitude = min(math.floor(abs(d) / step + 0.5), LIMIT)
    return magnitude if d > 0 else -magnitude


# DAC STEP

def dac_fractions(values):
    """Each code's output over code 0, less one, from the iout_trim_<m> lines of the step run."""
    currents = {}
    for name, value in values.items():
        match = STEP_CURRENT.match(name)
        if match:
            currents[int(match.group(1))] = value
    missing = [code for code in range(LIMIT + 1) if code not in currents]
    if missing:
        raise TrimError(f"the step run printed no current for code {', '.join(map(str, missing))}")
    current = np.array([currents[code] for code in range(LIMIT + 1)], dtype=float)
    if not np.all(np.isfinite(current)) or current[0] <= 0:
        raise TrimError("the step run's currents are not finite and positive")
    if not np.all(np.diff(current) > 0):
        low = int(np.argmin(np.diff(current)))
        raise TrimError(f"the trim DAC is not monotonic: code {low + 1} carries {current[low + 1]:.6g} A "
                        f"against {current[low]:.6g} A at code {low}")
    return current / current[0] - 1


def mean_step(fractions):
    return fractions[LIMIT] / LIMIT


# SEARCH

def checked(value, trim_word):
    if value is None:
        raise TrimError(f"no measurement at trim word {trim_word}")
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise TrimError(f"the measurement at trim word {trim_word} is not a number: {value!r}")
    if not math.isfinite(value):
        raise TrimError(f"the measurement at trim word {trim_word} is not finite")
    return float(value)


def search(measure, step):
    """The tester's search. measure(word) returns d = (Q_sink - Q_source) / Q_source at that trim
    word. It is called at most three times, and the measured word with the smallest |d| is found."""
    if not (isinstance(step, (int, float, np.floating)) and math.isfinite(step) and step > 0):
        raise TrimError(f"the trim step {step!r} is not a positive number")
    measured = {}

    def take(signed):
        trim_word = word(signed)
        measured[signed] = checked(measure(trim_word), trim_word)
        return measured[signed]

    first = take(0)
    computed = computed_offset(first, step)
    if computed != 0:
        residual = take(computed)
        if abs(residual) > step / 2:
            further = max(-LIMIT, min(LIMIT, computed + (1 if residual > 0 else -1)))
            if further not in measured:
                take(further)

    best = min(measured, key=lambda signed: abs(measured[signed]))
    return Search(word(best), measured[best], [(word(signed), d) for signed, d in measured.items()])


# AVERAGING
# On silicon each measurement averages pulse pairs, because one pair's held-gate noise moves d by
# several steps. ngspice's transient is noiseless, so the transistor bench measures one pair.

def pairs_needed(pair_sigma, step):
    """Pulse pairs a measurement averages so that the sigma of d is at most half a step."""
    if not (math.isfinite(pair_sigma) and pair_sigma >= 0 and math.isfinite(step) and step > 0):
        raise TrimError("the charge noise and the step must be finite, the step positive")
    return max(1, math.ceil((2 * pair_sigma / step) ** 2 - 1e-9))


def measured_d(sink_charges, source_charges):
    """d of one measurement from the magnitudes of its pulse pairs' sink and source charges."""
    sink = np.asarray(sink_charges, dtype=float)
    source = np.asarray(source_charges, dtype=float)
    if sink.ndim != 1 or sink.shape != source.shape or not len(sink):
        raise TrimError("a measurement needs as many sink as source charges, and at least one pair")
    if not (np.all(np.isfinite(sink)) and np.all(np.isfinite(source)) and np.all(sink > 0) and np.all(source > 0)):
        raise TrimError("a measurement's charges are not finite and positive")
    return float((sink.sum() - source.sum()) / source.sum())


# TRIMMED CHANNEL

def trimmed_d(d, trim_word, fractions):
    """A channel's d with a trim word, the source or the sink raised by that code's fraction."""
    signed = offset(trim_word)
    if signed >= 0:
        return (1 + d) / (1 + fractions[signed]) - 1
    return (1 + d) * (1 + fractions[-signed]) - 1


def net_charge_pct(d):
    """Net charge over the cathodic phase charge, positive out of the electrode."""
    return -100 * d / (1 + d)


def monte_carlo(systematic, sink_sigma, source_sigma, fractions, mismatch=MISMATCH, channels=1000, seed=SEED):
    """The search on model channels. Each channel's d is the systematic d plus a mismatch draw,
    and each test pulse draws its own charge noise, sink_sigma or source_sigma of the phase
    charge, so that a measurement averages its pairs as the tester does."""
    step = mean_step(fractions)
    pairs = pairs_needed(math.hypot(sink_sigma, source_sigma), step)
    generator = np.random.default_rng(seed)
    channel_d = systematic + mismatch * generator.standard_normal(channels)
    found = np.empty(channels, dtype=int)
    trimmed = np.empty(channels)

    for index, d in enumerate(channel_d):
        def measure(trim_word):
            sink = 1 + trimmed_d(d, trim_word, fractions) + sink_sigma * generator.standard_normal(pairs)
            source = 1 + source_sigma * generator.standard_normal(pairs)
            return measured_d(sink, source)

        found[index] = search(measure, step).word
        trimmed[index] = net_charge_pct(trimmed_d(d, found[index], fractions))

    return {"pairs": pairs, "step": step, "words": found, "net_pct": trimmed,
            "three_sigma_pct": float(abs(trimmed.mean()) + 3 * trimmed.std())}
