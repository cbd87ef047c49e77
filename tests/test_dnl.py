import numpy as np
import pytest

import dnl

STEP = 0.1e-6


def staircase(steps):
    return np.concatenate([[2e-11], 2e-11 + STEP * np.cumsum(steps)])


def write_currents(folder, currents, header=True):
    rows = [f" {code:.8e}  {current:.8e}" for code, current in enumerate(currents)]
    if header:
        rows.insert(0, " v-sweep         i(vmaster)")
    (folder / dnl.CURRENTS_FILE).write_text("\n".join(rows) + "\n")


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = dnl.main()
    return status, capsys.readouterr().out


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


# IDEAL AND FAULTY STAIRCASES

def test_ideal_staircase_has_no_error():
    differential, integral = dnl.linearity(staircase(np.ones(255)))
    assert np.max(np.abs(differential)) < 1e-9
    assert np.max(np.abs(integral)) < 1e-9


def test_missing_step_is_minus_one_lsb_at_its_code():
    steps = np.ones(255)
    steps[99] = 0  # code 100 repeats code 99
    differential, integral = dnl.linearity(staircase(steps))
    assert differential[99] == pytest.approx(-1, abs=1e-9)
    others = np.delete(differential, 99)
    assert np.allclose(others, 1 / 254, atol=1e-9)
    assert integral[100] == pytest.approx((100 - 255) / 254, abs=1e-9)
    assert np.max(np.abs(integral)) == pytest.approx(155 / 254, abs=1e-9)


def test_double_step_is_plus_one_lsb():
    steps = np.ones(255)
    steps[40] = 2
    steps[41] = 0
    differential, _ = dnl.linearity(staircase(steps))
    assert differential[40] == pytest.approx(1, abs=1e-9)
    assert differential[41] == pytest.approx(-1, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_step_is_found_in_either_sign(sign, tmp_path, monkeypatch, capsys):
    steps = np.ones(255)
    steps[127] += sign * 0.6
    steps[63] -= sign * 0.3
    steps[191] -= sign * 0.3
    write_currents(tmp_path, staircase(steps))
    status, out = run_main(tmp_path, monkeypatch, capsys)
    assert status == 0
    result = figures(out)
    assert result["max_dnl_lsb"] == pytest.approx(0.6, abs=1e-3)
    assert result["pass"] == 1


@pytest.mark.parametrize("error, passed", [(0.85, 1), (0.95, 0)])
def test_limit(error, passed, tmp_path, monkeypatch, capsys):
    steps = np.ones(255)
    steps[127] -= error
    steps[10] += error
    write_currents(tmp_path, staircase(steps), header=False)
    status, out = run_main(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures(out)["pass"] == passed


# BAD INPUT

def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    status, out = run_main(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert "pass" not in out


@pytest.mark.parametrize("damage", ["short", "text", "nan", "order", "columns", "reversed"])
def test_damaged_file_fails(damage, tmp_path, monkeypatch, capsys):
    currents = staircase(np.ones(255))
    if damage == "reversed":
        currents = -currents
    write_currents(tmp_path, currents)
    path = tmp_path / dnl.CURRENTS_FILE
    rows = path.read_text().splitlines()
    if damage == "short":
        rows = rows[:-1]
    elif damage == "text":
        rows[50] = " 4.9e+01  overflow"
    elif damage == "nan":
        rows[50] = " 4.90000000e+01  nan"
    elif damage == "order":
        rows[50], rows[51] = rows[51], rows[50]
    elif damage == "columns":
        rows[50] += "  1.0"
    path.write_text("\n".join(rows) + "\n")
    status, out = run_main(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert "pass" not in out
