import numpy as np
import pytest

import channel

VDD = 1.8


def pulse(cathodic=254e-6, anodic=254e-6, tau=40e-9, order=("cathodic", "anodic")):
    """A 50/10/50 us pulse with first-order edges of time constant tau."""
    time = np.concatenate([np.linspace(0, 130e-6, 26001), [130.0e-6 + 1e-9]])
    starts = {order[0]: 5e-6, order[1]: 65e-6}
    current = np.zeros_like(time)
    controls = {}
    for name, amplitude, sign in (("cathodic", cathodic, -1), ("anodic", anodic, 1)):
        start, end = starts[name], starts[name] + 50e-6
        on = (time >= start) & (time < end)
        current[on] += sign * amplitude * (1 - np.exp(-(time[on] - start) / tau))
        after = time >= end
        level = sign * amplitude * (1 - np.exp(-(end - start) / tau))
        current[after] += level * np.exp(-(time[after] - end) / tau)
        controls[name] = np.where(on, VDD, 0.0)
    supply = np.full_like(time, -60e-6) - np.where(current > 0, current, 0)
    return time, {
        "i(vsense)": current,
        "i(vvdd)": np.full_like(time, -30e-6),
        "i(vvddh)": supply + 30e-6,
        "v(cathodic)": controls["cathodic"],
        "v(anodic)": controls["anodic"],
    }


def test_balanced_pulse():
    time, columns = pulse()
    figures = channel.pulse_figures(time, columns, VDD)
    assert figures["amplitude_ua"] == pytest.approx([254, 254], rel=1e-3)
    assert figures["net_charge_pct"][0] < 0.01
    assert figures["phase_charge_nc"][0] == pytest.approx(12.7, rel=1e-3)


def test_net_charge_has_size_and_sign():
    time, columns = pulse(cathodic=254e-6, anodic=249e-6)
    figures = channel.pulse_figures(time, columns, VDD)
    assert figures["net_charge_pct"][0] == pytest.approx(100 * 5 / 254, rel=1e-2)
    assert figures["net_charge_signed_pct"][0] < 0
    time, columns = pulse(cathodic=249e-6, anodic=254e-6)
    figures = channel.pulse_figures(time, columns, VDD)
    assert figures["net_charge_signed_pct"][0] > 0
    assert figures["amplitude_ua"] == pytest.approx([249, 254], rel=1e-3)


def test_settling_is_three_time_constants():
    time, columns = pulse(tau=40e-9)
    settle = channel.pulse_figures(time, columns, VDD)["settle_ns"]
    assert settle == pytest.approx([120] * 4, abs=6)
    time, columns = pulse(tau=80e-9)
    settle = channel.pulse_figures(time, columns, VDD)["settle_ns"]
    assert settle == pytest.approx([240] * 4, abs=6)


def test_overhead_excludes_stimulus_only_when_sourced():
    time, columns = pulse()
    overhead = channel.pulse_figures(time, columns, VDD)["overhead_ua"]
    assert overhead == pytest.approx([60, 60], rel=1e-2)


def test_swapped_phases_fail():
    time, columns = pulse(order=("anodic", "cathodic"))
    with pytest.raises(ValueError):
        channel.pulse_figures(time, columns, VDD)


def test_missing_and_garbled_tables_fail(tmp_path):
    names = ["i(vsense)", "v(cathodic)"]
    with pytest.raises(OSError):
        channel.read_table(tmp_path / "absent.dat", names)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time i(vsense)\n" + "0 1\n" * 20)
    with pytest.raises(ValueError):
        channel.read_table(garbled, names)
    short = tmp_path / "short.dat"
    short.write_text("time i(vsense) v(cathodic)\n0 1 2\n1 2\n")
    with pytest.raises(ValueError):
        channel.read_table(short, names)


def add_spike(time, columns, start, charge, width=100e-9):
    """A square current spike of the given charge at the start of a phase."""
    on = (time >= start) & (time < start + width)
    columns["i(vsense)"] = columns["i(vsense)"] + np.where(on, charge / width, 0.0)


def test_edge_charge_is_the_lag_of_a_clean_edge():
    time, columns = pulse(cathodic=5e-6, anodic=5e-6, tau=40e-9)
    figures = channel.pulse_figures(time, columns, VDD)
    assert figures["edge_signed_pc"] == pytest.approx([5e-6 * 40e-9 * 1e12, -5e-6 * 40e-9 * 1e12], rel=0.15)


def test_edge_charge_sees_a_dump_at_each_edge():
    time, columns = pulse(cathodic=5e-6, anodic=5e-6, tau=1e-9)
    add_spike(time, columns, 65e-6, 3e-12)
    add_spike(time, columns, 5e-6, -1e-12)
    figures = channel.pulse_figures(time, columns, VDD)
    assert figures["anodic_edge_pc"][0] == pytest.approx(3.0, rel=0.1)
    assert figures["cathodic_edge_pc"][0] == pytest.approx(1.0, rel=0.15)
    assert figures["edge_signed_pc"][0] < 0 < figures["edge_signed_pc"][1]


def test_code_zero_run_gives_only_its_charge():
    time = np.linspace(0, 130e-6, 13001)
    leak = np.where((time > 20e-6) & (time < 70e-6), -0.14e-6, 0.0)
    columns = {"i(vsense)": leak, "i(vvdd)": np.zeros_like(time), "i(vvddh)": np.zeros_like(time),
               "v(cathodic)": np.zeros_like(time), "v(anodic)": np.zeros_like(time)}
    figures = channel.pulse_figures(time, columns, VDD)
    assert set(figures) == {"elec_charge_pc", "elec_charge_signed_pc"}
    assert figures["elec_charge_pc"][0] == pytest.approx(7.0, rel=1e-2)
    assert figures["elec_charge_signed_pc"][0] == pytest.approx(-7.0, rel=1e-2)


def test_whole_run_charge_of_a_pulse_is_its_net_charge():
    time, columns = pulse(cathodic=254e-6, anodic=249e-6)
    figures = channel.pulse_figures(time, columns, VDD)
    assert figures["elec_charge_signed_pc"][0] == pytest.approx(-250, rel=2e-2)
    assert figures["elec_charge_pc"][0] == pytest.approx(250, rel=2e-2)


def test_one_phase_alone_fails():
    time, columns = pulse()
    columns["v(anodic)"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        channel.pulse_figures(time, columns, VDD)
