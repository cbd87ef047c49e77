import subprocess

import pytest

import lv_devices

CELLS = """
.subckt inner a b vdd vss
xn a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xh a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends
.subckt outer in out vdd vss
x1 in mid vdd vss inner
x2 mid out vdd vss inner
.ends
"""


def devices(tmp_path, top="xtop p q vdd 0 outer\n"):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS + top)
    subcircuits, lines = lv_devices.read_subcircuits([path])
    found = []
    for words in lines:
        nodes, master = lv_devices.instance(words)
        found += lv_devices.low_voltage_devices(subcircuits, master, words[0], nodes)
    return found


def test_only_thin_devices_with_hierarchical_nodes(tmp_path):
    found = devices(tmp_path)
    assert found == [
        ("xtop.x1.xn", ["p", "xtop.mid", "0", "0"]),
        ("xtop.x2.xn", ["xtop.mid", "q", "0", "0"]),
    ]
    pairs = lv_devices.terminal_pairs(found)
    assert ("0", "p") in pairs and ("0", "xtop.mid") in pairs and ("p", "xtop.mid") in pairs
    assert all(a != b for a, b in pairs)


def test_port_count_mismatch_fails(tmp_path):
    with pytest.raises(ValueError):
        devices(tmp_path, top="xtop p q vdd outer\n")


def test_missing_file_fails(tmp_path):
    assert lv_devices.main(["check", str(tmp_path / "absent.spice")]) == 1
    assert lv_devices.main(["bogus", str(tmp_path / "absent.spice"), "x"]) == 1


def run_check(tmp_path, first, second):
    """ngspice on two node pairs held at known voltages, in the given order."""
    pairs = [("a", "b"), ("c", "0")]
    deck = ["stress order", f"va a 0 pwl(0 3.5 4n 3.5 5n {first})", "vb b 0 0.2", f"vc c 0 {second}",
            "ra a 0 1k", "rb b 0 1k", "rc c 0 1k", ".control", "tran 1n 50n"]
    deck += lv_devices.check_lines(pairs) + [".endc", ".end"]
    path = tmp_path / "deck.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, check=True)
    line = [row for row in result.stdout.splitlines() if row.startswith("lv_stress_v")][-1]
    return float(line.split("=")[1])


def test_largest_pair_wins_in_both_orders(tmp_path):
    # The 3.5 V on a before 5 ns falls in the start window and is left out.
    assert run_check(tmp_path, 2.7, 1.1) == pytest.approx(2.5)
    assert run_check(tmp_path, 1.1, 2.7) == pytest.approx(2.7)
