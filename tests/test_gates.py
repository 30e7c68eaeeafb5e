import subprocess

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


@pytest.fixture
def directions(cases):
    return gates.pin_directions((cases / "gates" / "cells.lib").read_text())


def test_liberty_pin_directions(directions):
    assert directions["lib__inv"] == {"a": "input", "y": "output"}
    assert directions["lib__dff"] == {"clk": "input", "d": "input", "q": "output"}
    assert directions["lib__tie"] == {"hi": "output", "lo": "output"}
    assert sorted(directions) == ["lib__dff", "lib__inv", "lib__nand2", "lib__tie"]


@pytest.mark.parametrize("old, new, message", [
    ('direction : "input";\n        }\n        pin ("Y")', '}\n        pin ("Y")',
     r"lib__inv\.A: pin without a direction"),
    ("cell (", "cel (", "no cell"),
])
def test_garbled_liberty_fails(cases, old, new, message):
    text = (cases / "gates" / "cells.lib").read_text()
    assert old in text
    with pytest.raises(ValueError, match=message):
        gates.pin_directions(text.replace(old, new))


def test_output_drivers_and_loads(cases, directions):
    loads = gates.output_loads((cases / "gates" / "fanout.v").read_text(), directions)
    assert loads == {
        "q": (("lib__dff", "r", "q"), [("lib__inv", "u1", "a"), ("lib__nand2", "u2", "b")]),
        "y0": (("lib__inv", "u1", "y"), []),
        "y1": (("lib__nand2", "u2", "y"), []),
    }


@pytest.mark.parametrize("old, new, message", [
    ("  lib__inv u1 (", "  lib__inv u3 (\n    .A(d),\n    .Y(q)\n  );\n  lib__inv u1 (", "output q has 2 drivers"),
    (".Y(y[1])", ".Y()", "output y1 has 0 drivers"),
    ("lib__nand2 u2", "lib__nor2 u2", "cell lib__nor2 has no Liberty entry"),
    (".B(q),", ".C(q),", "lib__nand2 has no pin C in the Liberty"),
])
def test_bad_fanout_fails(cases, directions, old, new, message):
    text = (cases / "gates" / "fanout.v").read_text()
    assert old in text
    with pytest.raises(ValueError, match=message):
        gates.output_loads(text.replace(old, new, 1), directions)


def test_cosim_wrapper_bit_order(cases):
    text = gates.cosim_wrapper((cases / "gates" / "bus_bits.v").read_text(), "shift_cosim",
                               ["d0", "clk", "d2", "d1"], ["q2", "q3"])
    assert text.splitlines() == [
        "`timescale 1ns / 1fs",
        "module shift_cosim (input [3:0] inputs, output [1:0] outputs);",
        "    shift logic_block (",
        "        .clk(inputs[2]),",
        "        .d({inputs[1], inputs[0], inputs[3]}),",
        "        .q({outputs[0], outputs[1]})",
        "    );",
        "endmodule",
    ]


@pytest.mark.parametrize("inputs, outputs, message", [
    (["clk", "d0", "d1"], ["q2", "q3"], "do not match the module's input bits"),
    (["clk", "d0", "d1", "d2"], ["q2", "q2"], "do not match the module's output bits"),
    (["clk", "d0", "d1", "q2"], ["d2", "q3"], "do not match the module's input bits"),
])
def test_cosim_wrapper_must_cover_the_ports(cases, inputs, outputs, message):
    with pytest.raises(ValueError, match=message):
        gates.cosim_wrapper((cases / "gates" / "bus_bits.v").read_text(), "shift_cosim", inputs, outputs)


TESTBENCH = """`timescale 1ns / 1ps
module tb;
  reg [1:0] inputs = 2'b00;
  wire [2:0] outputs;
  fan_cosim dut (.inputs(inputs), .outputs(outputs));
  initial begin
    #1 inputs = 2'b10;
    #1 inputs = 2'b11;
    #1 $display("outputs=%b", outputs);
    inputs = 2'b01;
    #1 $display("outputs=%b", outputs);
    $finish;
  end
endmodule
"""


def test_cosim_image_maps_the_vectors(cases, tmp_path):
    # d high then the clock: q takes 1, so y0 (not q) is 0 and y1 (d nand q) goes from 0 to 1 with d
    netlist = cases / "gates" / "fanout.v"
    wrapper = tmp_path / "fan_cosim.v"
    wrapper.write_text(gates.cosim_wrapper(netlist.read_text(), "fan_cosim", ["d", "clk"], ["y0", "q", "y1"]))
    testbench = tmp_path / "tb.v"
    testbench.write_text(TESTBENCH)
    image = tmp_path / "tb.vvp"
    gates.compile_cosim([testbench, wrapper, netlist, cases / "gates" / "cosim" / "cells.v"], "tb", image)
    completed = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    assert [line for line in completed.stdout.splitlines() if line.startswith("outputs")] == [
        "outputs=010", "outputs=011"]


def test_cosim_compile_failure(cases, tmp_path):
    broken = tmp_path / "broken.v"
    broken.write_text("module broken (input a, output y);\n  assign y = ;\nendmodule\n")
    with pytest.raises(RuntimeError, match="iverilog exited with"):
        gates.compile_cosim([broken], "broken", tmp_path / "broken.vvp")


def test_liberty_pin_with_two_directions_fails(cases):
    # a scan flop's test_cell lists its pins again, which must agree
    text = (cases / "gates" / "cells.lib").read_text().replace(
        '            }\n        }\n    }\n    cell ("lib__nand2")',
        '            }\n        }\n        test_cell () {\n            pin ("Y") {\n'
        '                direction : "input";\n            }\n        }\n    }\n    cell ("lib__nand2")')
    assert "test_cell" in text
    with pytest.raises(ValueError, match=r"lib__inv\.Y: pin given two directions"):
        gates.pin_directions(text)
