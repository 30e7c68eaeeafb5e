import pytest

from simulation import gates

TIE_OPEN = {"lib__tie": ("HI", "LO")}


@pytest.fixture
def library(cases):
    return gates.cell_pins((cases / "gates" / "cells.spice").read_text())


def convert(cases, library, name, ports, **options):
    return gates.to_spice((cases / "gates" / name).read_text(), library, ports, **options)


def test_library_pin_order(library):
    assert library["lib__nand2"] == ["vpwr", "y", "b", "vgnd", "a", "vnb", "vpb"]
    assert library["lib__inv"] == ["a", "vgnd", "vnb", "vpb", "vpwr", "y"]


def test_two_cells_in_library_pin_order(cases, library):
    text = convert(cases, library, "two_cells.v", ["a", "b0", "b1", "y"])
    assert text.splitlines() == [
        ".subckt top a b0 b1 y vdd vss",
        "xu1 a vss vss vdd vdd n lib__inv",
        "xu2 vdd y b1 vss n vss vdd lib__nand2",
        ".ends top",
    ]


def test_port_order_is_the_callers(cases, library):
    text = convert(cases, library, "two_cells.v", ["y", "b1", "a", "b0"])
    assert text.splitlines()[0] == ".subckt top y b1 a b0 vdd vss"


def test_bus_bits(cases, library):
    text = convert(cases, library, "bus_bits.v", ["clk", "d0", "d1", "d2", "q2", "q3"])
    assert text.splitlines()[1:4] == [
        "xr3 q3 vss vss vdd vdd clk d2 lib__dff",
        "xr2 m vss vss vdd vdd clk d0 lib__dff",
        "xg vdd q2 m vss d1 vss vdd lib__nand2",
    ]


def test_tie_cell_open_side(cases, library):
    text = convert(cases, library, "tie.v", ["clk", "q"], open_pins=TIE_OPEN)
    assert "xt vss vss vdd vdd one t_lo_open lib__tie" in text.splitlines()
    with pytest.raises(ValueError, match=r"t\.lo: pin not connected"):
        convert(cases, library, "tie.v", ["clk", "q"])


@pytest.mark.parametrize("name, message", [
    ("unknown_cell.v", "cell lib__xor2 is not in the library"),
    ("missing_pin.v", r"u1\.b: pin not connected"),
    ("unknown_pin.v", "lib__inv has no pin z"),
    ("garbled.v", "cannot read connection"),
    ("constant.v", "constant 1'b1"),
    ("whole_bus.v", "connects the whole bus a"),
    ("assign.v", "unsupported statement"),
    ("supply_pin.v", "supply pin connected"),
])
def test_bad_netlists_fail(cases, library, name, message):
    text = (cases / "gates" / name).read_text()
    with pytest.raises(ValueError, match=message):
        gates.to_spice(text, library, ["a0", "a1", "y"] if name == "whole_bus.v" else ["a", "y"])


@pytest.mark.parametrize("old, new, message", [
    ("d[0]),", "d[3]),", "bit 3 lies outside d"),
    ("wire m;", "", "net m is not declared"),
    ("endmodule", "", "does not end with endmodule"),
    ("input clk;", "", "port.* without a direction: clk"),
    (".D(d[2])", ".D(clk[0])", "clk is a scalar"),
    ("wire m;", "wire m;\n  wire Q3;", "net Q3 maps to Q3, which q already uses"),
    ("wire m;", "wire m;\n  wire vdd;", "supply name vdd"),
])
def test_garbled_nets_fail(cases, library, old, new, message):
    text = (cases / "gates" / "bus_bits.v").read_text()
    assert old in text
    with pytest.raises(ValueError, match=message):
        gates.to_spice(text.replace(old, new, 1), library, ["clk", "d0", "d1", "d2", "q2", "q3"])


def test_port_order_must_cover_the_ports(cases, library):
    with pytest.raises(ValueError, match="does not match"):
        convert(cases, library, "two_cells.v", ["a", "b1", "y"])
    with pytest.raises(ValueError, match="does not match"):
        convert(cases, library, "two_cells.v", ["a", "b0", "b1", "y", "z"])
