import subprocess

import numpy as np
import pytest

from bench import net_twoport
from model import trim_search

F0 = 2.4e9


def known_z(k):
    """z11, z12, z21, z22 of the case files at k f0, unequal in every place."""
    return 100 + 50j * k, 20 - 10j * k, 40 + 30j, 70 - 20j * k


def test_two_port_of_known_z(cases, tmp_path):
    path = tmp_path / "known.s2p"
    net_twoport.write(cases / "net" / "good", path)
    network = net_twoport.read_touchstone(path)
    assert network.f == pytest.approx([F0, 2 * F0, 3 * F0])
    for k in (1, 2, 3):
        z11, z12, z21, z22 = known_z(k)
        assert network.z[k - 1] == pytest.approx(np.array([[z11, z12], [z21, z22]]), rel=1e-9)
    expected = [z11 - z12 * z21 / (z22 + 50) for z11, z12, z21, z22 in map(known_z, (1, 2, 3))]
    assert net_twoport.impedance_at(network, [F0, 2 * F0, 3 * F0]) == pytest.approx(expected, rel=1e-9)
    assert network.s11.z[:, 0, 0] == pytest.approx(expected, rel=1e-9)


def test_band_and_missing_points(cases):
    network = net_twoport.two_port(cases / "net" / "good", band=(F0, 2 * F0))
    assert network.f == pytest.approx([F0, 2 * F0])
    with pytest.raises(ValueError, match="not"):
        net_twoport.two_port(cases / "net" / "good", band=(1e9, 2 * F0))
    with pytest.raises(ValueError, match="no point"):
        net_twoport.impedance_at(network, [1.5 * F0])


@pytest.mark.parametrize("name, message", [
    ("missing.dat", "no such"),
    ("header_swapped.dat", "header"),
    ("text_field.dat", "non-numeric"),
    ("nan_field.dat", "NaN"),
    ("short_row.dat", "fields"),
    ("backwards.dat", "increase"),
])
def test_bad_port_files_fail(cases, name, message):
    with pytest.raises(ValueError, match=message):
        net_twoport.read_port(cases / "net" / name)


def test_bad_two_ports_fail(cases, tmp_path):
    with pytest.raises(ValueError, match="different frequencies"):
        net_twoport.two_port(cases / "net" / "shifted")
    with pytest.raises(ValueError, match="no such"):
        net_twoport.two_port(tmp_path)
    with pytest.raises(ValueError, match="end in .s2p"):
        net_twoport.write(cases / "net" / "good", tmp_path / "known.s1p")


@pytest.mark.parametrize("name, message", [
    ("missing.s2p", "no such"),
    ("garbled.s2p", "not a readable"),
    ("truncated.s2p", "not a two-port sweep"),
])
def test_bad_touchstone_files_fail(cases, name, message):
    with pytest.raises(ValueError, match=message):
        net_twoport.read_touchstone(cases / "net" / name)


def test_touchstone_matches_the_trim_search_network(cases, tmp_path):
    root = cases.parent.parent
    out = tmp_path / "sim"
    completed = subprocess.run(
        ["signoff", "sim", "bench/records.toml", "net", "net_block", "--corner", "tt", "--samples", "0",
         "--out", str(out)],
        cwd=root, capture_output=True, text=True, timeout=600, check=False)
    assert completed.returncode == 0, completed.stdout + completed.stderr

    path = tmp_path / "pa_net.s2p"
    net_twoport.write(out / "spec" / "net" / "tt", path)
    harmonics = trim_search.HARMONICS
    z = net_twoport.impedance_at(net_twoport.read_touchstone(path), [n * F0 for n in harmonics])

    block = trim_search.parse_block_output((out / "spec" / "net_block" / "tt" / "trim_search" / "net_block.log").read_text())
    trim_search.check_net(block)
    # the block deck prints six digits
    assert z == pytest.approx([block.z_drain[n] for n in harmonics], rel=2e-5)
