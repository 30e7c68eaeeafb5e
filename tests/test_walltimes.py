import os

import pytest

from bench import walltimes


def run_folder(spec, bench, run, seconds, name="command"):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    start = folder / f"{name}.log.cmd"
    log = folder / f"{name}.log"
    start.write_text("python3 -m bench.x\n")
    log.write_text("x = 1\n")
    os.utime(start, (1000.0, 1000.0))
    os.utime(log, (1000.0 + seconds, 1000.0 + seconds))


def test_longest_and_total_per_bench(tmp_path):
    spec = tmp_path / "indoorlinkpa" / "spec"
    run_folder(spec, "amp", "tt", 40.0)
    run_folder(spec, "amp", "ss_hot", 95.0)
    run_folder(spec, "net", "tt", 1.5, name="run")
    times = {item.bench: item for item in walltimes.bench_times([spec])}
    assert times["amp"].runs == 2
    assert times["amp"].longest_s == pytest.approx(95.0)
    assert times["amp"].longest_run == "indoorlinkpa:ss_hot"
    assert times["amp"].total_s == pytest.approx(135.0)
    assert times["net"].longest_s == pytest.approx(1.5)


def test_longest_run_in_either_order(tmp_path):
    spec = tmp_path / "core" / "spec"
    run_folder(spec, "stress", "a_first", 10.0)
    run_folder(spec, "stress", "b_second", 30.0)
    assert walltimes.bench_times([spec])[0].longest_run == "core:b_second"
    other = tmp_path / "other" / "spec"
    run_folder(other, "stress", "a_first", 30.0)
    run_folder(other, "stress", "b_second", 10.0)
    assert walltimes.bench_times([other])[0].longest_run == "other:a_first"


def test_missing_log_or_runs_fail(tmp_path):
    spec = tmp_path / "x" / "spec"
    run_folder(spec, "amp", "tt", 5.0)
    (spec / "amp" / "tt" / "command.log").unlink()
    with pytest.raises(ValueError, match="no log"):
        walltimes.bench_times([spec])
    with pytest.raises(ValueError, match="no bench runs"):
        walltimes.bench_times([tmp_path / "x" / "spec" / "amp" / "tt"])
    with pytest.raises(ValueError, match="not a folder"):
        walltimes.bench_times([tmp_path / "absent"])


def test_log_older_than_start_fails(tmp_path):
    spec = tmp_path / "x" / "spec"
    run_folder(spec, "amp", "tt", -3.0)
    with pytest.raises(ValueError, match="older"):
        walltimes.bench_times([spec])
