import os

import pytest

from doc import runtimes


def make_run(folder, start, seconds, log=True):
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    os.utime(folder / "run.log.cmd", (start, start))
    if log:
        (folder / "run.log").write_text("done\n")
        os.utime(folder / "run.log", (start + seconds, start + seconds))


def test_seconds_by_bench(tmp_path):
    make_run(tmp_path / "offset" / "typical_sample_1", 1000, 12.5)
    make_run(tmp_path / "offset" / "typical_sample_2", 1000, 30.0)
    make_run(tmp_path / "model" / "typical", 2000, 200.0)
    make_run(tmp_path / "model" / "slow_cold", 2000, 150.0)
    found = runtimes.bench_seconds(tmp_path)
    assert sorted(found["offset"]) == pytest.approx([12.5, 30.0])
    assert sorted(found["model"]) == pytest.approx([150.0, 200.0])
    lines = runtimes.table(found).splitlines()
    # the costliest bench first, then the total
    assert lines[1].split()[:2] == ["model", "2"]
    assert lines[2].split()[:2] == ["offset", "2"]
    assert lines[-1].split() == ["total", "4", "392"]


def make_command(folder, start, seconds):
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 benches/model.py agreement\n")
    os.utime(folder / "command.log.cmd", (start, start))
    (folder / "command.log").write_text("agreement_mv = 0.02\n")
    os.utime(folder / "command.log", (start + seconds, start + seconds))


def test_a_command_counts_once_with_its_own_runs_inside(tmp_path):
    make_command(tmp_path / "model" / "typical", 0, 300.0)
    make_run(tmp_path / "model" / "typical" / "blocks", 10, 250.0)
    make_run(tmp_path / "model" / "typical" / "noise", 260, 20.0)
    make_run(tmp_path / "offset" / "typical", 0, 30.0)
    found = runtimes.bench_seconds(tmp_path)
    assert found["model"] == pytest.approx([300.0])
    assert found["offset"] == pytest.approx([30.0])


def test_unfinished_run_fails(tmp_path):
    make_run(tmp_path / "offset" / "typical", 0, 10.0, log=False)
    with pytest.raises(runtimes.RunError, match="no run.log"):
        runtimes.bench_seconds(tmp_path)


def test_log_older_than_start_fails(tmp_path):
    make_run(tmp_path / "offset" / "typical", 100, -5.0)
    with pytest.raises(runtimes.RunError, match="older"):
        runtimes.bench_seconds(tmp_path)


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(runtimes.RunError, match="no run folders"):
        runtimes.bench_seconds(tmp_path)
    with pytest.raises(runtimes.RunError, match="no such folder"):
        runtimes.bench_seconds(tmp_path / "absent")
