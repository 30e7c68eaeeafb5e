import importlib.util

import numpy as np
import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("plot_network", ROOT / "doc" / "plot_network.py")
plot_network = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_network)


def test_reflection_on_the_100_ohm_chart():
    assert plot_network.reflection([100, 300, 100j, 50 + 100j]) == pytest.approx(
        [0, 0.5, 1j, (2500 + 20000j) / 32500], abs=1e-12)


def test_map_of_made_up_figures(cases, tmp_path):
    r, x, value, label, design = plot_network.read_map(cases / "net" / "map.json")
    assert value.shape == (r.size, x.size) == (10, 13)
    assert value[r.tolist().index(80), x.tolist().index(100)] == pytest.approx(59.512, abs=1e-3)
    assert design == 50 + 100j
    out = tmp_path / "map.png"
    point = plot_network.plot_map(cases / "net" / "map.json", out)
    assert point == pytest.approx((2500 + 20000j) / 32500)
    assert out.stat().st_size > 1000


@pytest.mark.parametrize("name, message", [
    ("missing.json", "no such"),
    ("map_truncated.json", "not JSON"),
    ("map_transposed.json", "r_ohm by x_ohm"),
    ("map_null.json", "NaN"),
])
def test_bad_maps_fail(cases, name, message):
    with pytest.raises(ValueError, match=message):
        plot_network.read_map(cases / "net" / name)


def test_corner_chart_of_known_two_port(cases, tmp_path):
    out = tmp_path / "corners.png"
    plot_network.plot_corners({"known": cases / "net" / "good"}, out)
    assert out.stat().st_size > 1000
    with pytest.raises(ValueError, match="no such"):
        plot_network.plot_corners({"missing": tmp_path / "none"}, tmp_path / "none.png")
