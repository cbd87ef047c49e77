import math

import numpy as np
import pytest

from model import trim, trim_bench

STEP = 2e-4


class Channel:
    """A channel whose d falls by exactly one step a source code and rises by one a sink code."""

    def __init__(self, d, step=STEP, gain=1.0):
        self.d = d
        self.step = step * gain
        self.words = []

    def __call__(self, word):
        self.words.append(word)
        return self.d - trim.offset(word) * self.step


# TRIM WORD

def test_word_and_offset_round_trip():
    assert [trim.word(value) for value in (0, 1, 31, -1, -31)] == [0, 33, 63, 1, 31]
    assert [trim.offset(value) for value in (0, 33, 63, 1, 31, 32)] == [0, 1, 31, -1, -31, 0]
    with pytest.raises(trim.TrimError):
        trim.offset(64)


# SEARCH
# The transistor bench measures one pulse pair a trim word, because ngspice's transient is
# noiseless. These channels are noiseless too, and the model averages pairs.

def test_known_answer_takes_two_measurements():
    channel = Channel(5.2 * STEP)
    result = trim.search(channel, STEP)
    assert channel.words == [0, 37]
    assert result.word == 37
    assert result.d == pytest.approx(0.2 * STEP)
    assert result.measurements == [(0, pytest.approx(5.2 * STEP)), (37, pytest.approx(0.2 * STEP))]


def test_small_d_needs_no_second_measurement():
    channel = Channel(0.3 * STEP)
    result = trim.search(channel, STEP)
    assert channel.words == [0]
    assert result.word == 0


def test_overshooting_step_takes_a_third_measurement():
    # The DAC moves d by 1.3 of the step that the search assumes, so code 6 overshoots by more
    # than half a step and code 5 is measured as well.
    channel = Channel(6.0 * STEP, gain=1.3)
    result = trim.search(channel, STEP)
    assert channel.words == [0, 38, 37]
    assert result.word == 37
    assert result.d == pytest.approx(6.0 * STEP - 5 * 1.3 * STEP)


def test_undershooting_step_goes_one_code_further():
    channel = Channel(6.0 * STEP, gain=0.8)
    result = trim.search(channel, STEP)
    assert channel.words == [0, 38, 39]
    assert result.word == 39


def test_larger_source_raises_the_sink():
    channel = Channel(-4.4 * STEP)
    result = trim.search(channel, STEP)
    assert channel.words == [0, 4]
    assert result.word == 4
    assert result.d == pytest.approx(-0.4 * STEP)


@pytest.mark.parametrize("sign, word", [(1, 63), (-1, 31)])
def test_magnitude_clips_at_31(sign, word):
    channel = Channel(sign * 40 * STEP)
    result = trim.search(channel, STEP)
    assert channel.words == [0, word]
    assert result.word == word
    assert result.d == pytest.approx(sign * 9 * STEP)


def test_worse_codes_leave_the_first_measurement_found():
    measured = {0: 1.0 * STEP, 33: -2.0 * STEP, 34: -3.0 * STEP}
    result = trim.search(lambda word: measured[word], STEP)
    assert result.word == 0
    assert len(result.measurements) == 2


@pytest.mark.parametrize("value", [None, math.nan, math.inf, "0.001", True, [0.001]])
def test_garbled_or_missing_measurement_raises(value):
    with pytest.raises(trim.TrimError):
        trim.search(lambda word: value, STEP)


def test_garbled_second_measurement_raises():
    with pytest.raises(trim.TrimError):
        trim.search(lambda word: 5 * STEP if word == 0 else None, STEP)


@pytest.mark.parametrize("step", [0.0, -STEP, math.nan, None])
def test_bad_step_raises(step):
    with pytest.raises(trim.TrimError):
        trim.search(Channel(STEP), step)


# STEP RUN

def step_values(currents):
    return {f"iout_trim_{code}": current for code, current in enumerate(currents)}


def test_fractions_and_mean_step_of_a_linear_dac():
    currents = 254e-6 * (1 + STEP * np.arange(32))
    fractions = trim.dac_fractions({**step_values(currents), "other_value": 1.0})
    assert fractions[0] == 0
    assert trim.mean_step(fractions) == pytest.approx(STEP)


def test_non_monotonic_dac_raises():
    currents = 254e-6 * (1 + STEP * np.arange(32))
    currents[17] = currents[16]
    with pytest.raises(trim.TrimError, match="not monotonic"):
        trim.dac_fractions(step_values(currents))


def test_missing_step_current_raises():
    values = step_values(254e-6 * (1 + STEP * np.arange(32)))
    del values["iout_trim_31"]
    with pytest.raises(trim.TrimError, match="31"):
        trim.dac_fractions(values)


# AVERAGING

def test_pairs_for_the_third_release_noise():
    # 0.12% rms a pair against a 0.02% step: sigma / sqrt(N) at most 0.01% gives 144 pairs.
    assert trim.pairs_needed(1.2e-3, 2e-4) == 144
    assert trim.pairs_needed(0.0, 2e-4) == 1
    assert trim.pairs_needed(1.21e-3, 2e-4) == 147


def test_measured_d_from_summed_charges():
    assert trim.measured_d([10.1, 10.3], [10.0, 10.0]) == pytest.approx(0.02)
    for sink, source in (([], []), ([1.0], [1.0, 1.0]), ([1.0], [0.0]), ([math.nan], [1.0])):
        with pytest.raises(trim.TrimError):
            trim.measured_d(sink, source)


# TRIMMED CHANNEL

def test_trimmed_d_raises_source_or_sink():
    fractions = STEP * np.arange(32)
    assert trim.trimmed_d(0.001, 37, fractions) == pytest.approx(1.001 / 1.001 - 1, abs=1e-15)
    assert trim.trimmed_d(-0.001, 5, fractions) == pytest.approx(0.999 * 1.001 - 1)
    assert trim.net_charge_pct(0.001) == pytest.approx(-100 * 0.001 / 1.001)


def test_monte_carlo_without_noise_or_mismatch_is_the_known_residual():
    fractions = STEP * np.arange(32)
    result = trim.monte_carlo(5.3 * STEP, 0.0, 0.0, fractions, mismatch=0.0, channels=20)
    assert result["pairs"] == 1
    assert np.all(result["words"] == 37)
    residual = (1 + 5.3 * STEP) / (1 + 5 * STEP) - 1
    assert result["three_sigma_pct"] == pytest.approx(abs(trim.net_charge_pct(residual)), rel=1e-9)


def test_monte_carlo_without_noise_leaves_at_most_half_a_step():
    fractions = STEP * np.arange(32)
    result = trim.monte_carlo(6 * STEP, 0.0, 0.0, fractions, mismatch=4 * STEP, channels=500)
    assert np.max(np.abs(result["net_pct"])) <= 100 * 0.5 * STEP * 1.01


def test_monte_carlo_is_repeatable_and_noise_sets_the_pairs():
    fractions = STEP * np.arange(32)
    first = trim.monte_carlo(6 * STEP, 0.72e-3, 0.96e-3, fractions, channels=50)
    second = trim.monte_carlo(6 * STEP, 0.72e-3, 0.96e-3, fractions, channels=50)
    assert first["pairs"] == 144
    assert np.array_equal(first["net_pct"], second["net_pct"])


# BUS CHARGE OF A TEST PULSE

def bus_pulse(phase="v(cathodic_bus)", current=-254e-6, threshold=0.9):
    time = np.linspace(0, 120e-6, 12001)
    on = (time > 10e-6) & (time < 60e-6)
    columns = {name: np.zeros_like(time) for name in ("v(cathodic_bus)", "v(anodic_bus)", "v(cathodic)", "v(anodic)")}
    if phase:
        columns[phase] = 1.8 * on
    columns["i(vbus)"] = current * on
    return time, columns, (0.0, 120e-6), threshold


def test_bus_charge_of_a_sink_pulse():
    assert trim_bench.bus_charge(*bus_pulse()[:3], "sink", 0.9) == pytest.approx(254e-6 * 50e-6, rel=1e-3)


@pytest.mark.parametrize("phase, current", [(None, 0.0), ("v(anodic_bus)", 254e-6), ("v(cathodic)", -254e-6),
                                            ("v(cathodic_bus)", -1e-6)])
def test_bus_charge_of_a_wrong_or_dead_pulse_raises(phase, current):
    time, columns, window, threshold = bus_pulse(phase, current)
    with pytest.raises(trim_bench.BenchError):
        trim_bench.bus_charge(time, columns, window, "sink", threshold)
