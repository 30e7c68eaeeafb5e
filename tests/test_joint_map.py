import importlib.util
import json

import numpy as np
import pytest

from conftest import ROOT


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "doc" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


joint_map = load("joint_map")
plot_network = load("plot_network")


def run(cases, tmp_path, *records, network="network_map.json"):
    folder = cases / "joint_map"
    joint_map.main([str(folder / network), str(tmp_path), *(str(folder / record) for record in records)])


def test_joint_map_of_made_up_records(cases, tmp_path, capsys):
    run(cases, tmp_path, "load_pull_tt.json", "load_pull_ss_hot.json")
    tt = json.loads((tmp_path / "joint_map_tt.json").read_text())
    assert np.array(tt["value"]) == pytest.approx(np.array([[40.0, 40.5, 41.0], [47.4, 39.0, 38.5]]))
    assert tt["design"] == [110.0, 120.0] and tt["mims"] == "nominal"
    hot = json.loads((tmp_path / "joint_map_ss_hot.json").read_text())
    assert np.array(hot["value"]) == pytest.approx(np.array([[35.7, 36.92, 38.16], [37.23, 38.48, 39.75]]))
    assert hot["mims"] == "high"
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith("tt: optimum 110+110j ohm 47.40 % 7.98 dBm (network 79.00 %, drain 60.00 %)")
    assert printed[0].endswith("design 110+120j ohm 39.00 % 7.92 dBm (network 78.00 %, drain 50.00 %)")
    assert printed[1].startswith("ss_hot: optimum 110+130j ohm 39.75 %")
    r, x, value, label, design = plot_network.read_map(tmp_path / "joint_map_tt.json")
    assert value.shape == (2, 3) and design == 110 + 120j and "make joint-map" in label


@pytest.mark.parametrize("record, best, point, other", [
    ("load_pull_ontime.json", 2, "100+130j ohm 49.20 % 7.14 dBm", 5),
    ("load_pull_ontime_swapped.json", 5, "100+130j ohm 49.20 % 7.14 dBm", 2),
])
def test_joint_map_over_the_ontime(cases, tmp_path, capsys, record, best, point, other):
    # 60 % at 100+130j (network 82 %) beats 62 % at 110+110j (network 79 %) in either code's map
    run(cases, tmp_path, record)
    written = json.loads((tmp_path / "joint_map_tt.json").read_text())
    assert written["ontime"] == best
    assert np.array(written["value"])[0, 2] == pytest.approx(49.2)
    assert np.array(written["power_dbm"])[0, 2] == pytest.approx(8.0 + 10 * np.log10(0.82))
    printed = capsys.readouterr().out.splitlines()
    assert printed[[2, 5].index(best)] == (f"tt on-time {best}: optimum {point} (network 82.00 %, drain 60.00 %), "
                                           f"design 110+120j ohm 39.00 % 6.92 dBm (network 78.00 %, drain 50.00 %) (best)")
    assert printed[[2, 5].index(other)].startswith(f"tt on-time {other}: optimum 110+110j ohm 48.98 % 5.98 dBm")


def test_best_point_in_either_order():
    r, x = np.array([1.0, 2.0]), np.array([3.0, 4.0])
    assert joint_map.best_point(r, x, np.array([[5.0, 1.0], [1.0, 2.0]])) == (1.0, 3.0)
    assert joint_map.best_point(r, x, np.array([[2.0, 1.0], [1.0, 5.0]])) == (2.0, 4.0)


@pytest.mark.parametrize("network, record, message", [
    ("missing.json", "load_pull_tt.json", "no such network map"),
    ("network_map_null.json", "load_pull_tt.json", "no network inside the margins at 110\\+130j"),
    ("network_map.json", "missing.json", "no such load_pull record"),
    ("network_map.json", "load_pull_gap.json", "no drain efficiency at 110\\+120j"),
    ("network_map.json", "load_pull_ff_hot.json", "corner ff_hot has no MIM setting"),
    ("network_map.json", "load_pull_garbled.json", "is not four numbers"),
    ("network_map.json", "load_pull_truncated.json", "not JSON"),
    ("network_map.json", "load_pull_ontime_garbled.json", "on-time code '2x'"),
])
def test_bad_inputs_fail(cases, tmp_path, network, record, message):
    with pytest.raises(ValueError, match=message):
        run(cases, tmp_path, record, network=network)
