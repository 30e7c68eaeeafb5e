"""Wake-up through pa_ctrl's gate netlist: reset, trim write and tx_en from the bench, en and the codes
from the netlist in Icarus or as the kit's transistor-level cells."""

import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from bench import pa
from simulation import gates, measure

RTL = pa.ROOT / "rtl" / "pa_ctrl.sv"
CELLS = "sky130_fd_sc_hd"
TIE_CELL = f"{CELLS}__conb_1"
WRITE_BITS = 6
PORTS = ["clk", "rst_n", "tx_en", "trim_we", *[f"trim_wdata{bit}" for bit in range(WRITE_BITS)],
         "pa_en", "trim0", "trim1", "trim2", "ton0", "ton1", "ton2", "ready"]
CONTROLLER = ("xctrl clk rst_n tx_en trim_we " + " ".join(f"trim_wdata{bit}" for bit in range(WRITE_BITS))
              + " en trim0 trim1 trim2 ton0 ton1 ton2 ready vdd 0 pa_ctrl")
NODES = dict(zip(PORTS, CONTROLLER.split()[1:-3]))
INPUTS = PORTS[:4 + WRITE_BITS]
OUTPUTS = PORTS[4 + WRITE_BITS:]
COSIM_TOP = "pa_ctrl_cosim"

# clock and bench registers
CLOCK = 1 / 32e6
CLOCK_EDGE = 300e-12
FIRST_EDGE = 4e-9
RESET_ASSERT = 1e-9
RESET_RELEASE = 2e-9
LAUNCH = CLOCK / 4
INPUT_EDGE = 100e-12

# rising clock edges by number: two release the reset, then write, apply and enable
WRITE_EDGE = 2
APPLY_EDGE = 3
ENABLE_EDGE = 4

# The run stops 45 ns after the enabling edge, past the slowest wake-up (21 ns at ss_hot) and the
# eight settled periods that its measurement needs. The output still creeps up with vcas, so the
# final value and the wake-up time grow with the record: at ss_hot 20.4 ns at 35 ns, 20.8 ns at
# 40 to 50 ns and 21.25 ns at 64 ns. ready, two clocks after en, is timed by the ctrl bench.
AFTER_ENABLE = 45e-9

# The transistor-level run is split ahead of the enabling edge. The first part, with the macro
# disabled, runs with a 20 ps step ceiling, and the second, with the drive's 2 ps ceiling, starts
# from an operating point guided by the node voltages at the end of the first.
SPLIT = FIRST_EDGE + ENABLE_EDGE * CLOCK - 6e-9
STOP = FIRST_EDGE + ENABLE_EDGE * CLOCK + AFTER_ENABLE
DRIVE_START = 0.1e-9
MIN_DRIVE_AHEAD = 5e-9
LOGIC_STEP = "20p"

# cell edges: the reset released, Q rising at the first rising clock edge and falling at the second
EDGE_RESET = 0.5e-9
EDGE_CLOCK = [2e-9, 4e-9, 6e-9]
EDGE_DATA_FALL = 5e-9
EDGE_STOP = 8e-9
EDGE_STEP = "5p"
ADC_DELAY = 1e-12

EN_SETTLE = 1e-9
TRIM_WINDOW = 5e-9
HANDOFF_V = 0.01
CODE_OUTPUTS = ["trim0", "trim1", "trim2", "ton0", "ton1", "ton2"]
SAVES = ["v(rf_out)", "v(en)", "v(tx_en)", "v(ready)", *[f"v({name})" for name in CODE_OUTPUTS]]


class Edges(NamedTuple):
    rise_delay: float
    rise_ramp: float
    fall_delay: float
    fall_ramp: float


def edge(number):
    return FIRST_EDGE + number * CLOCK


def register_word(codes):
    """The trim register's write word: the shunt code in bits 2 to 0, the on-time code in 5 to 3."""
    code, ontime = codes
    return code | ontime << 3


def input_edges(codes, reset_pulse=False):
    """Level at time 0 and the 50 % times of each bench input.

    With reset_pulse rst_n starts high and is pulled low before its release.
    """
    write = [edge(WRITE_EDGE - 1) + LAUNCH, edge(WRITE_EDGE) + LAUNCH]
    inputs = {
        "rst_n": (True, [RESET_ASSERT, RESET_RELEASE]) if reset_pulse else (False, [RESET_RELEASE]),
        "tx_en": (False, [edge(APPLY_EDGE) + LAUNCH]),
        "trim_we": (False, write),
    }
    # the bus carries the complement outside the write, so a write taken at the wrong edge shows
    word = register_word(codes)
    for bit in range(WRITE_BITS):
        inputs[f"trim_wdata{bit}"] = (not ((word >> bit) & 1), write)
    return inputs


def clock_edges():
    times = []
    number = 0
    while edge(number) - CLOCK / 2 < STOP:
        times += [edge(number) - CLOCK / 2, edge(number)]
        number += 1
    return times[1:] if times[0] < 0 else times


def source_pwl(vdd, start_high, times, ramp, t0):
    """PWL of a level from t0 on, with its ramps centred on the given times."""
    level = start_high
    later = []
    for t in times:
        begin = t - ramp / 2 - t0
        if begin < 0 and begin + ramp > 0:
            raise ValueError(f"a ramp at {t:.4g} s crosses the start {t0:.4g} s of a run")
        if begin < 0:
            level = not level
        else:
            later.append(begin)
    if not later:
        return f"dc {vdd if level else 0.0:.4f}"
    return pa.level_pwl(vdd, later, start_high=level, edge=ramp)


def sources(vdd, codes, t0, reset_pulse=False):
    lines = [
        "* clock and bench registers from real sources",
        f"vclk clks 0 {source_pwl(vdd, False, clock_edges(), CLOCK_EDGE, t0)}",
        "rclk clks clk 50",
    ]
    for name, (start_high, times) in input_edges(codes, reset_pulse).items():
        lines.append(f"v{name} {name}_s 0 {source_pwl(vdd, start_high, times, INPUT_EDGE, t0)}")
        lines.append(f"r{name} {name}_s {name} 1k")
    return lines


def control(vdd, codes, t0):
    """pa_ctrl's cells and their inputs for a run that starts at t0 of the sequence."""
    return sources(vdd, codes, t0) + ["", "* the controller's outputs drive the macro's inputs directly", CONTROLLER]


def library():
    """The cell library's Liberty at tt, SPICE and Verilog models."""
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("not set: PDK_ROOT")
    root = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / CELLS
    paths = {
        "liberty": root / "lib" / f"{CELLS}__tt_025C_1v80.lib",
        "spice": root / "spice" / f"{CELLS}.spice",
        "primitives": root / "verilog" / "primitives.v",
        "verilog": root / "verilog" / f"{CELLS}.v",
    }
    for path in paths.values():
        if not path.is_file():
            raise RuntimeError(f"{path} does not exist")
    return paths


def controller_netlist(workdir, paths):
    """pa_ctrl synthesised to the kit's cells, as a SPICE file."""
    verilog = gates.synthesise(RTL, "pa_ctrl", paths["liberty"], TIE_CELL, workdir)
    text = gates.to_spice(verilog, gates.cell_pins(paths["spice"].read_text()), PORTS,
                          open_pins={TIE_CELL: ("HI", "LO")})
    netlist = workdir / "pa_ctrl.spice"
    netlist.write_text(text)
    cells = sum(line.startswith("x") for line in text.splitlines())
    print(f"pa_ctrl: {cells} cells of {CELLS}", file=sys.stderr)
    return netlist


def cosim_controller(workdir, paths):
    """pa_ctrl synthesised to the kit's cells and compiled for d_cosim, with each output's driver and loads."""
    verilog = gates.synthesise(RTL, "pa_ctrl", paths["liberty"], TIE_CELL, workdir)
    source = workdir / f"{COSIM_TOP}.v"
    source.write_text(gates.cosim_wrapper(verilog, COSIM_TOP, INPUTS, OUTPUTS) + "\n" + verilog)
    image = workdir / f"{COSIM_TOP}.vvp"
    messages = gates.compile_cosim([source, paths["primitives"], paths["verilog"]], COSIM_TOP, image)
    if messages:
        print(messages, file=sys.stderr)
    return image, gates.output_loads(verilog, gates.pin_directions(paths["liberty"].read_text()))


def cell_line(element, cell, pins, nets, other=None):
    """Instance line of a kit cell with the given nets on its pins; other names the net of any pin left."""
    nodes = []
    for pin in pins[cell]:
        if pin in gates.POWER_PINS:
            nodes.append("vdd" if gates.POWER_PINS[pin] == "vdd" else "0")
        elif pin in nets:
            nodes.append(nets[pin])
        elif other:
            nodes.append(other(pin))
        else:
            raise ValueError(f"{element}: pin {pin} of {cell} is not connected")
    return f"{element} {' '.join(nodes)} {cell}"


def edge_control(vdd, loads, pins, directions):
    """A flop for each of pa_ctrl's outputs, driving the macro's pin and the netlist's loads on it.

    A load cell's other inputs are tied low and its outputs left open.
    """
    lines = [
        "* one clock and data for every output's flop",
        f"vclk clks 0 {source_pwl(vdd, False, EDGE_CLOCK, CLOCK_EDGE, 0.0)}",
        "rclk clks clk 50",
        f"vrst rst_s 0 {source_pwl(vdd, False, [EDGE_RESET], INPUT_EDGE, 0.0)}",
        "rrst rst_s rst 1k",
        f"vd d_s 0 {source_pwl(vdd, True, [EDGE_DATA_FALL], INPUT_EDGE, 0.0)}",
        "rd d_s d 1k",
    ]
    for bit in OUTPUTS:
        node = NODES[bit]
        (cell, instance, pin), bit_loads = loads[bit]
        if pin != "q" or set(directions.get(cell, ())) != {"clk", "d", "reset_b", "q"}:
            raise ValueError(f"{bit} is driven by {cell}.{pin}, not the Q of a flop with reset")
        lines += ["", f"* {bit}",
                  cell_line(f"x{instance}_{node}", cell, pins, {"clk": "clk", "d": "d", "reset_b": "rst", "q": node})]
        for load_cell, load_instance, load_pin in bit_loads:
            element = f"x{load_instance}_{node}"
            outputs = {name for name, kind in directions[load_cell].items() if kind == "output"}
            lines.append(cell_line(element, load_cell, pins, {load_pin: node},
                                   lambda name: f"{element}_{name}_open" if name in outputs else "0"))
    return lines


def _edge(t, y, vdd, rising, t_from, t_to):
    low, middle, high = (0.2 * vdd, 0.5 * vdd, 0.8 * vdd) if rising else (0.8 * vdd, 0.5 * vdd, 0.2 * vdd)
    failure = f"does not {'rise' if rising else 'fall'} once between {t_from:.4g} and {t_to:.4g} s"
    try:
        times = [measure.crossing_time(t, y, level, rising, t_from) for level in (low, middle, high)]
    except ValueError:
        raise ValueError(failure) from None
    if not times[0] < times[1] < times[2] < t_to:
        raise ValueError(failure)
    return times[1], (times[2] - times[0]) / 0.6


def _holds(t, y, vdd, t_from, t_to, level):
    try:
        return measure.logic_level(t, y, vdd, t_from, t_to) == level
    except ValueError:
        return False


def cell_edges(record, vdd, nodes):
    """Clock-to-output delay at 50 % and linear ramp of each node's rise and fall in the edge record.

    The ramp is the 0 to 100 % time of a straight edge with the measured 20 to 80 % slope. The node
    rises at the first rising clock edge and falls at the second.
    """
    names = ["time", "v(clk)", *[f"v({node})" for node in nodes]]
    missing = [name for name in names if name not in record]
    if missing:
        raise ValueError("the edge record lacks " + ", ".join(missing))
    garbled = [name for name in names if not np.all(np.isfinite(record[name]))]
    if garbled:
        raise ValueError("NaN or infinite values in " + ", ".join(garbled))
    t = record["time"]
    clock = record["v(clk)"]
    first = measure.crossing_time(t, clock, vdd / 2, rising=True)
    falling = measure.crossing_time(t, clock, vdd / 2, rising=False, t_from=first)
    second = measure.crossing_time(t, clock, vdd / 2, rising=True, t_from=falling)
    edges = {}
    for node in nodes:
        y = record[f"v({node})"]
        try:
            if not _holds(t, y, vdd, t[0] + EDGE_RESET + INPUT_EDGE, first, 0):
                raise ValueError("is not low from the reset to the first clock edge")
            rise, rise_ramp = _edge(t, y, vdd, True, first, falling)
            if not _holds(t, y, vdd, falling, second, 1):
                raise ValueError("does not hold high until the second clock edge")
            fall, fall_ramp = _edge(t, y, vdd, False, second, t[-1])
        except ValueError as error:
            raise ValueError(f"{node} {error}") from None
        edges[node] = Edges(rise - first, rise_ramp, fall - second, fall_ramp)
    return edges


def cosim_delay(edges, node="en"):
    """d_cosim's delay that puts node's rise at the cell's 50 % time after the clock's 50 % time.

    d_cosim holds one delay for all outputs, so it is set by en's rise, from which the wake-up is
    timed. The bridges then put the trim outputs' slow rises up to about 0.2 ns after the cells'
    own, a clock before en rises, and every fall up to 70 ps early.
    """
    delay = edges[node].rise_delay - edges[node].rise_ramp / 2 - ADC_DELAY - gates.FLOP_MODEL_DELAY
    if delay <= 0:
        raise ValueError(f"{node}'s delay {edges[node].rise_delay * 1e12:.1f} ps leaves no room for its ramp")
    return delay


def bridge_lines(vdd, edges, image):
    """pa_ctrl's image in d_cosim between bridges, with each output's measured edges."""
    missing = [NODES[bit] for bit in OUTPUTS if NODES[bit] not in edges]
    if missing:
        raise ValueError("no edges for " + ", ".join(missing))
    inputs = [NODES[bit] for bit in INPUTS]
    outputs = [NODES[bit] for bit in OUTPUTS]
    lines = [
        "* pa_ctrl's gate netlist in Icarus, the bridges at the cells' measured edges",
        f"aadc [{' '.join(inputs)}] [{' '.join(f'{node}_d' for node in inputs)}] adc_ctrl",
        f".model adc_ctrl adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} "
        f"rise_delay={ADC_DELAY:.4g} fall_delay={ADC_DELAY:.4g})",
        f"actrl [{' '.join(f'{node}_d' for node in inputs)}] [{' '.join(f'{node}_d' for node in outputs)}] ctrl",
        f'.model ctrl d_cosim simulation="ivlng" sim_args=["{Path(image).resolve()}"] delay={cosim_delay(edges):.4g}',
    ]
    for node in outputs:
        lines += [
            f"adac_{node} [{node}_d] [{node}] dac_{node}",
            f".model dac_{node} dac_bridge(out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f} "
            f"t_rise={edges[node].rise_ramp:.4g} t_fall={edges[node].fall_ramp:.4g})",
        ]
    return lines


def format_edges(edges, delay):
    lines = [f"d_cosim delay {delay * 1e12:.1f} ps",
             "node    rise_ps  rise_ramp_ps  fall_ps  fall_ramp_ps  rise_error_ps  fall_error_ps"]
    for node, item in edges.items():
        offset = delay + ADC_DELAY + gates.FLOP_MODEL_DELAY
        rise_error = offset + item.rise_ramp / 2 - item.rise_delay
        fall_error = offset + item.fall_ramp / 2 - item.fall_delay
        lines.append(f"{node:6s}  {item.rise_delay * 1e12:7.1f}  {item.rise_ramp * 1e12:12.1f}  "
                     f"{item.fall_delay * 1e12:7.1f}  {item.fall_ramp * 1e12:12.1f}  {rise_error * 1e12:13.1f}  "
                     f"{fall_error * 1e12:13.1f}")
    return "\n".join(lines)


def measure_edges(corner, loads, paths):
    """Each output flop's edges at the corner, driving the macro's pin and the netlist's loads."""
    pins = gates.cell_pins(paths["spice"].read_text())
    directions = gates.pin_directions(paths["liberty"].read_text())
    body = pa.stimulus(corner.vdd_pa, "dc 0", edge_control(corner.vdd, loads, pins, directions))
    nodes = [NODES[bit] for bit in OUTPUTS]
    record = pa.run_deck(corner, "wake_edges", body, EDGE_STOP, ["v(clk)", *[f"v({node})" for node in nodes]],
                         [paths["spice"], pa.TOP], EDGE_STEP)
    edges = cell_edges(record, corner.vdd, nodes)
    print(format_edges(edges, cosim_delay(edges)), file=sys.stderr)
    return edges


def run_cosim(corner, codes):
    paths = library()
    image, loads = cosim_controller(corner.workdir / "pa_ctrl", paths)
    edges = measure_edges(corner, loads, paths)

    # rst_n starts high and is pulled low, so the flops' reset has an edge inside the run and does
    # not rest on the value that d_cosim hands Icarus at time 0
    drive = pa.drive_pwl(corner.vdd, [(DRIVE_START, STOP + pa.PERIOD, "run")], corner.duty)
    body = pa.stimulus(corner.vdd_pa, drive, [*sources(corner.vdd, codes, 0.0, reset_pulse=True), "",
                                              *bridge_lines(corner.vdd, edges, image)])
    # ngspice notes that it lowers trtol to 1 for the XSPICE devices; at the 2 ps ceiling the record
    # at tt is the same to the last digit as one with trtol at 7
    return pa.run_deck(corner, "wake", body, STOP, SAVES, [pa.TOP]), DRIVE_START


def joined(first, second, t0):
    """One record of the two runs, after checking that the second starts where the first ended.

    Every saved node must stay within 10 mV of its end value in the first run until the drive
    starts in the second.
    """
    quiet = second["time"] <= DRIVE_START
    for name in SAVES:
        step = np.max(np.abs(second[name][quiet] - first[name][-1]))
        if step > HANDOFF_V:
            raise RuntimeError(f"{name} moves by {step:.3g} V where the second run takes over")
    keep = first["time"] < t0 - 1e-13
    record = {"time": np.concatenate([first["time"][keep], second["time"] + t0])}
    for name in SAVES:
        record[name] = np.concatenate([first[name][keep], second[name]])
    return record


def run_cells(corner, codes):
    paths = library()
    netlist = controller_netlist(corner.workdir / "pa_ctrl", paths)
    includes = [paths["spice"], netlist, pa.TOP]
    vdd = corner.vdd

    # logic part
    # The drive already runs, with en low, because ngspice stopped with a timestep too small at a
    # clock edge that followed some 15 ns without a breakpoint in the flip-flops.
    drive = pa.drive_pwl(vdd, [(DRIVE_START, SPLIT - 1e-9, "run")], corner.duty)
    body = pa.stimulus(corner.vdd_pa, drive, control(vdd, codes, 0.0))
    logic = pa.run_deck(corner, "wake_logic", body, SPLIT, SAVES, includes, LOGIC_STEP, keep_state=True)

    # enable part
    drive = pa.drive_pwl(vdd, [(DRIVE_START, STOP - SPLIT + pa.PERIOD, "run")], corner.duty)
    body = "\n".join([pa.stimulus(corner.vdd_pa, drive, control(vdd, codes, SPLIT)), "",
                      *pa.initial_conditions(corner, "wake_logic", SPLIT)])
    enable = pa.run_deck(corner, "wake", body, STOP - SPLIT, SAVES, includes)
    return joined(logic, enable, SPLIT), SPLIT + DRIVE_START


def figures(w, vdd, codes, drive_start):
    """The wake-up figures of a record, after checking en and the codes that pa_ctrl drives."""
    t = w["time"]
    t_txen = measure.crossing_time(t, w["v(tx_en)"], vdd / 2, rising=True)
    if measure.logic_level(t, w["v(en)"], vdd, t[0], t_txen) != 0:
        raise RuntimeError("en is not low before tx_en")
    word = register_word(codes)
    for bit, name in enumerate(CODE_OUTPUTS):
        level = measure.logic_level(t, w[f"v({name})"], vdd, t_txen - TRIM_WINDOW, t[-1])
        if level != (word >> bit) & 1:
            raise RuntimeError(f"{name} holds {level}, the searched codes {codes} give {(word >> bit) & 1}")

    t_en = measure.crossing_time(t, w["v(en)"], vdd / 2, rising=True, t_from=t_txen)
    if t_en - drive_start < MIN_DRIVE_AHEAD:
        raise RuntimeError(f"the drive runs only {(t_en - drive_start) * 1e9:.2f} ns before en")
    if measure.logic_level(t, w["v(en)"], vdd, t_en + EN_SETTLE, t[-1]) != 1:
        raise RuntimeError("en is not high after it rises")
    return {
        "t_wake_ns": measure.wake_time_ns(t, w["v(rf_out)"], t_en),
        "t_txen_ns": measure.wake_time_ns(t, w["v(rf_out)"], t_txen),
    }


def main():
    modes = {"cosim": run_cosim, "cells": run_cells}
    mode = sys.argv[1] if len(sys.argv) > 1 else "cosim"
    if mode not in modes or len(sys.argv) > 2:
        raise ValueError(f"usage: python3 -m bench.wake [{'|'.join(modes)}]")
    corner = pa.corner_from_env()
    search = pa.search(corner)
    w, drive_start = modes[mode](corner, search.codes)
    pa.report(figures(w, corner.vdd, search.codes, drive_start) | {
        "trim_code": search.code,
        "ontime_code": search.ontime,
    })


if __name__ == "__main__":
    pa.main_guard(main)
