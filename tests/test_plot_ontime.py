import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("plot_ontime", ROOT / "doc" / "plot_ontime.py")
plot_ontime = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_ontime)


def test_curves_by_corner_in_code_order(cases, tmp_path):
    curves = plot_ontime.read_runs(cases / "ontime_curve" / "good")
    assert sorted(curves) == ["ss_hot", "tt"]
    assert [figures["ontime_code"] for figures in curves["tt"]] == [0, 3, 7]
    assert [figures["drain_eff_pct"] for figures in curves["tt"]] == [56.0, 53.0, 49.0]
    assert [figures["drain_eff_pct"] for figures in curves["ss_hot"]] == [46.0, 43.0, 39.0]
    assert [figures["on_time_pct"] for figures in curves["ss_hot"]] == [34.0, 40.0, 48.0]
    plot_ontime.main(cases / "ontime_curve" / "good", tmp_path / "ontime.png")
    assert (tmp_path / "ontime.png").stat().st_size > 1000


@pytest.mark.parametrize("folder, message", [
    ("mislabelled", "ran on-time code 3, not the 2"),
    ("missing", "lacks drain_eff_pct"),
    ("garbled", "is not a number"),
    ("single", "a curve needs two"),
    ("absent", "No such file"),
])
def test_bad_runs_fail(cases, folder, message):
    with pytest.raises((ValueError, OSError), match=message):
        plot_ontime.read_runs(cases / "ontime_curve" / folder)


def test_no_runs_fail(tmp_path):
    with pytest.raises(ValueError, match="no runs"):
        plot_ontime.read_runs(tmp_path)


def test_runs_named_as_signoff_names_them(cases, tmp_path):
    import shutil
    for run in (cases / "ontime_curve" / "good").iterdir():
        shutil.copytree(run, tmp_path / f"{run.name}.0")
    shutil.copytree(cases / "ontime_curve" / "good" / "tt_ontime_code_3", tmp_path / "tt_duty_0.4_ontime_code_3.0")
    curves = plot_ontime.read_runs(tmp_path)
    assert sorted(curves) == ["ss_hot", "tt"]
    assert [figures["ontime_code"] for figures in curves["tt"]] == [0, 3, 7]
