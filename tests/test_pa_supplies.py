import pytest

from bench import pa


def set_corner(monkeypatch, tmp_path, **supplies):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD_PA", raising=False)
    for name, value in supplies.items():
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", value)


@pytest.mark.parametrize("supplies, expected", [
    ({"vdd": "1.8"}, (1.8, 1.8)),
    ({"vdd": "1.62", "vdd_pa": "1.98"}, (1.62, 1.98)),
    ({"vdd": "1.98", "vdd_pa": "1.62"}, (1.98, 1.62)),
])
def test_corner_reads_both_supplies(monkeypatch, tmp_path, supplies, expected):
    set_corner(monkeypatch, tmp_path, **supplies)
    corner = pa.corner_from_env()
    assert (corner.vdd, corner.vdd_pa) == expected


def test_corner_refuses_a_garbled_drain_supply(monkeypatch, tmp_path):
    set_corner(monkeypatch, tmp_path, vdd="1.62", vdd_pa="1.98 V")
    with pytest.raises(ValueError, match="SIGNOFF_VDD_PA"):
        pa.corner_from_env()


def test_stimulus_feeds_the_drain_from_vdd_pa():
    lines = pa.stimulus(1.98, "dc 0", pa.ideal_control(1.62, 5, "dc 1.62")).splitlines()
    assert lines[:3] == [".param vdd_pa=1.98", "vpa vdd_pa 0 {vdd_pa}", "vdd vdd 0 {vdd}"]
    assert "vt0 t0s 0 1.6200" in lines and "vt1 t1s 0 0.0000" in lines and "vt2 t2s 0 1.6200" in lines
