import pytest

import cpu_times


def run_folder(root, config, bench, name, seconds, command="ngspice -b run.sp", context=()):
    folder = root.joinpath(config, *context, "spec", bench, name)
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text(f"cd {folder} && {command}\n")
    lines = ["Circuit: * run", "lv_stress_v = 1.86"]
    if seconds is not None:
        lines.append(f"Total analysis time (seconds) = {seconds}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_sums_runs_of_each_bench(tmp_path):
    run_folder(tmp_path, "nonelle", "channel", "tt", 20.5)
    run_folder(tmp_path, "nonelle", "channel", "ff_hot", 41.0)
    run_folder(tmp_path, "nonelle", "dnl", "tt", 3.25)
    totals, missing = cpu_times.collect(tmp_path)
    assert totals[("nonelle", "main", "channel")] == [2, pytest.approx(61.5)]
    assert totals[("nonelle", "main", "dnl")] == [1, pytest.approx(3.25)]
    assert missing == []


def test_fault_runs_are_kept_apart(tmp_path):
    run_folder(tmp_path, "nonelle", "channel", "tt", 10.0)
    run_folder(tmp_path, "nonelle", "channel", "tt", 30.0, context=("faults", "track"))
    totals, _ = cpu_times.collect(tmp_path)
    assert totals[("nonelle", "main", "channel")][1] == pytest.approx(10.0)
    assert totals[("nonelle", "faults/track", "channel")][1] == pytest.approx(30.0)


def test_run_without_time_is_listed(tmp_path):
    run_folder(tmp_path, "nonelle", "channel", "tt", 12.0)
    run_folder(tmp_path, "nonelle", "channel", "ss_cold", None)
    totals, missing = cpu_times.collect(tmp_path)
    assert totals[("nonelle", "main", "channel")] == [1, pytest.approx(12.0)]
    assert len(missing) == 1 and "ss_cold" in missing[0]


def test_command_bench_is_not_an_ngspice_run(tmp_path):
    run_folder(tmp_path, "nonelle", "sequencer", "tt", None, command="bash benches/sequencer.sh")
    totals, missing = cpu_times.collect(tmp_path)
    assert totals == {} and missing == []


def test_garbled_time_is_not_read(tmp_path):
    run_folder(tmp_path, "nonelle", "channel", "tt", "twelve")
    _, missing = cpu_times.collect(tmp_path)
    assert len(missing) == 1


def test_missing_folder_fails(tmp_path):
    with pytest.raises(cpu_times.ReportError):
        cpu_times.collect(tmp_path / "absent")
    assert cpu_times.main([str(tmp_path / "absent")]) == 1


def test_empty_folder_fails(tmp_path):
    assert cpu_times.main([str(tmp_path)]) == 1


def test_command_bench_with_its_own_time(tmp_path):
    folder = tmp_path.joinpath("nonelle", "spec", "model", "tt")
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("agreement_pct = 0.02\ncpu_s = 275.5\n")
    totals, missing = cpu_times.collect(tmp_path)
    assert totals[("nonelle", "main", "model")] == [1, pytest.approx(275.5)]
    assert missing == []
