"""Wake-up through pa_ctrl's gates: reset, trim write and tx_en from the bench, en and trim from the cells."""

import os
import sys
from pathlib import Path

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

# clock and bench registers
CLOCK = 1 / 32e6
CLOCK_EDGE = 300e-12
FIRST_EDGE = 4e-9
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
# 40 to 50 ns and 21.25 ns at 64 ns. ready, two clocks after en, is timed by the ctrl bench,
# because running the cells to it would take another 4 min a corner.
AFTER_ENABLE = 45e-9

# The run is split ahead of the enabling edge. The first part, with the macro disabled, runs with a
# 20 ps step ceiling, and the second, with the drive's 2 ps ceiling, starts from an operating point
# guided by the node voltages at the end of the first.
SPLIT = FIRST_EDGE + ENABLE_EDGE * CLOCK - 6e-9
STOP = FIRST_EDGE + ENABLE_EDGE * CLOCK + AFTER_ENABLE
DRIVE_START = 0.1e-9
MIN_DRIVE_AHEAD = 5e-9
LOGIC_STEP = "20p"

EN_SETTLE = 1e-9
TRIM_WINDOW = 5e-9
HANDOFF_V = 0.01
OUTPUTS = ["trim0", "trim1", "trim2", "ton0", "ton1", "ton2"]
SAVES = ["v(rf_out)", "v(en)", "v(tx_en)", "v(ready)", *[f"v({name})" for name in OUTPUTS]]


def edge(number):
    return FIRST_EDGE + number * CLOCK


def register_word(codes):
    """The trim register's write word: the shunt code in bits 2 to 0, the on-time code in 5 to 3."""
    code, ontime = codes
    return code | ontime << 3


def input_edges(codes):
    """Level at time 0 and the 50 % times of each bench input."""
    write = [edge(WRITE_EDGE - 1) + LAUNCH, edge(WRITE_EDGE) + LAUNCH]
    inputs = {
        "rst_n": (False, [RESET_RELEASE]),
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


def control(vdd, codes, t0):
    """pa_ctrl and its inputs for a run that starts at t0 of the sequence."""
    lines = [
        "* clock and bench registers from real sources",
        f"vclk clks 0 {source_pwl(vdd, False, clock_edges(), CLOCK_EDGE, t0)}",
        "rclk clks clk 50",
    ]
    for name, (start_high, times) in input_edges(codes).items():
        lines.append(f"v{name} {name}_s 0 {source_pwl(vdd, start_high, times, INPUT_EDGE, t0)}")
        lines.append(f"r{name} {name}_s {name} 1k")
    return lines + ["", "* the controller's outputs drive the macro's inputs directly", CONTROLLER]


def controller_netlist(workdir):
    """pa_ctrl synthesised to the kit's cells, as a SPICE file, with the cell library's path."""
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("not set: PDK_ROOT")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / CELLS
    liberty = library / "lib" / f"{CELLS}__tt_025C_1v80.lib"
    cell_spice = library / "spice" / f"{CELLS}.spice"
    for path in (liberty, cell_spice):
        if not path.is_file():
            raise RuntimeError(f"{path} does not exist")

    verilog = gates.synthesise(RTL, "pa_ctrl", liberty, TIE_CELL, workdir)
    text = gates.to_spice(verilog, gates.cell_pins(cell_spice.read_text()), PORTS,
                          open_pins={TIE_CELL: ("HI", "LO")})
    netlist = workdir / "pa_ctrl.spice"
    netlist.write_text(text)
    cells = sum(line.startswith("x") for line in text.splitlines())
    print(f"pa_ctrl: {cells} cells of {CELLS}", file=sys.stderr)
    return netlist, cell_spice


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


def main():
    corner = pa.corner_from_env()
    search = pa.search(corner)
    codes = search.codes
    vdd = corner.vdd

    netlist, cell_spice = controller_netlist(corner.workdir / "pa_ctrl")
    includes = [cell_spice, netlist, pa.TOP]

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

    w = joined(logic, enable, SPLIT)
    t = w["time"]
    t_txen = measure.crossing_time(t, w["v(tx_en)"], vdd / 2, rising=True)
    if measure.logic_level(t, w["v(en)"], vdd, t[0], t_txen) != 0:
        raise RuntimeError("en is not low before tx_en")
    word = register_word(codes)
    for bit, name in enumerate(OUTPUTS):
        level = measure.logic_level(t, w[f"v({name})"], vdd, t_txen - TRIM_WINDOW, t[-1])
        if level != (word >> bit) & 1:
            raise RuntimeError(f"{name} holds {level}, the searched codes {codes} give {(word >> bit) & 1}")

    t_en = measure.crossing_time(t, w["v(en)"], vdd / 2, rising=True, t_from=t_txen)
    if t_en - (SPLIT + DRIVE_START) < MIN_DRIVE_AHEAD:
        raise RuntimeError(f"the drive runs only {(t_en - SPLIT - DRIVE_START) * 1e9:.2f} ns before en")
    if measure.logic_level(t, w["v(en)"], vdd, t_en + EN_SETTLE, t[-1]) != 1:
        raise RuntimeError("en is not high after it rises")
    pa.report({
        "t_wake_ns": measure.wake_time_ns(t, w["v(rf_out)"], t_en),
        "t_txen_ns": measure.wake_time_ns(t, w["v(rf_out)"], t_txen),
        "trim_code": search.code,
        "ontime_code": search.ontime,
    })


if __name__ == "__main__":
    pa.main_guard(main)
