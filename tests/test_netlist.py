import pytest

from simulation.netlist import flatten, parse_value

TOP = "xpa rf_in en rf_out vdd 0 pa_top"


def devices_by_name(cases):
    text = (cases / "hierarchy.spice").read_text()
    return {device.name: device for device in flatten(text, TOP)}


def test_flattens_kit_devices_with_ngspice_names(cases):
    devices = devices_by_name(cases)
    assert sorted(devices) == [
        "xpa.xcore.xbot", "xpa.xcore.xcap0", "xpa.xcore.xcap1", "xpa.xcore.xcas",
        "xpa.xcore.xres", "xpa.xdrv.xn", "xpa.xdrv.xp",
    ]
    cascode = devices["xpa.xcore.xcas"]
    assert cascode.model == "sky130_fd_pr__nfet_g5v0d10v5"
    assert cascode.pins == {"d": "xpa.drain", "g": "vdd", "s": "xpa.xcore.mid", "b": "0"}
    assert cascode.params["w"] == 250 and cascode.params["nf"] == 50


def test_continuation_case_and_ports(cases):
    devices = devices_by_name(cases)
    bottom = devices["xpa.xcore.xbot"]
    assert bottom.params["ps"] == 60
    assert bottom.pins == {"d": "xpa.xcore.mid", "g": "xpa.drv", "s": "0", "b": "0"}
    assert devices["xpa.xdrv.xp"].pins == {"d": "xpa.drv", "g": "rf_in", "s": "vdd", "b": "vdd"}
    assert devices["xpa.xcore.xres"].pins == {"r0": "xpa.xcore.cmid", "r1": "0", "b": "0"}


def test_values():
    assert parse_value("150") == 150.0
    assert parse_value("0.5u") == pytest.approx(0.5e-6)
    assert parse_value("2meg") == pytest.approx(2e6)
    assert parse_value("{w*2}") == "{w*2}"


@pytest.mark.parametrize("text, message", [
    (".subckt a x y\nxq x y b\n.ends\n", "subcircuit b is not defined"),
    (".subckt a x y\nxq x y sky130_fd_pr__nfet_01v8\n.ends\n", "takes 4 pins"),
    (".subckt a x y\nxq x y sky130_fd_pr__res_xhigh_po\n.ends\n", "no rating"),
    (".subckt a x y\nm1 x y 0 0 nmos\n.ends\n", "must be a kit subcircuit"),
    (".subckt a x y\nd1 x y dmod\n.ends\n", "must be a kit subcircuit"),
    (".subckt a x y\nb1 x y v=v(x)*2\n.ends\n", "must be a kit subcircuit"),
    (".subckt a x y\ne1 x 0 y 0 10\n.ends\n", "must be a kit subcircuit"),
    (".subckt a x y\nr1 x y 1k\n", "has no .ends"),
    (".subckt a x\n.ends\n", "has 1 ports"),
])
def test_bad_netlists_fail(text, message):
    with pytest.raises(ValueError, match=message):
        flatten(text, "xtop n1 n2 a")
