import pytest

from bench import pa


def set_corner(monkeypatch, tmp_path, **supplies):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    for name in ("SIGNOFF_VDD_PA", "SIGNOFF_DUTY", "SIGNOFF_ONTIME_CODE"):
        monkeypatch.delenv(name, raising=False)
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


def test_corner_reads_the_drive(monkeypatch, tmp_path):
    set_corner(monkeypatch, tmp_path, vdd="1.8")
    corner = pa.corner_from_env()
    assert (corner.duty, corner.ontime) == (0.5, None)
    set_corner(monkeypatch, tmp_path, vdd="1.8", duty="0.4", ontime_code="7")
    corner = pa.corner_from_env()
    assert (corner.duty, corner.ontime) == (0.4, 7)
    set_corner(monkeypatch, tmp_path, vdd="1.8", duty="0.6x")
    with pytest.raises(ValueError, match="SIGNOFF_DUTY"):
        pa.corner_from_env()


def test_stimulus_feeds_the_drain_from_vdd_pa():
    lines = pa.stimulus(1.98, "dc 0", pa.ideal_control(1.62, 5, 6, "dc 1.62")).splitlines()
    assert lines[:3] == [".param vdd_pa=1.98", "vpa vdd_pa 0 {vdd_pa}", "vdd vdd 0 {vdd}"]
    assert "vtrim0 trim0s 0 1.6200" in lines and "vtrim1 trim1s 0 0.0000" in lines
    assert "vtrim2 trim2s 0 1.6200" in lines
    assert "vton0 ton0s 0 0.0000" in lines and "vton1 ton1s 0 1.6200" in lines and "vton2 ton2s 0 1.6200" in lines
    assert "rton1 ton1s ton1 1k" in lines
    assert pa.TOP_INSTANCE in lines


def high_times(pwl, vdd):
    """Times from each rise's midpoint to the next fall's, from a drive PWL."""
    values = [float(word.rstrip("p")) for word in pwl[4:-1].split()]
    points = list(zip(values[0::2], values[1::2]))
    crossings = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - vdd / 2) * (v1 - vdd / 2) < 0:
            crossings.append((t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0), v1 > v0))
    return [fall - rise for (rise, up), (fall, _) in zip(crossings, crossings[1:]) if up]


@pytest.mark.parametrize("duty", [0.4, 0.5, 0.6])
def test_drive_duty(duty):
    pwl = pa.drive_pwl(1.8, [(0.1e-9, 0.1e-9 + 3 * pa.PERIOD, "run")], duty)
    times = high_times(pwl, 1.8)
    assert len(times) == 3
    assert times == pytest.approx([duty * pa.PERIOD * 1e12] * 3, abs=0.01)


def test_drive_duty_without_room_fails():
    for duty in (0.0, 0.1, 0.95, 1.0):
        with pytest.raises(ValueError, match="no room"):
            pa.drive_pwl(1.8, [(0.1e-9, 1e-9, "run")], duty)
