"""Stimulus and deck composition shared by the pa_top command benches."""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from model import trim_search
from simulation import spice, waves

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "pa_top.spice"
F0 = 2.4e9
PERIOD = 1.0 / F0
EDGE = 40e-12
TOP_INSTANCE = "xpa rf_in en trim0 trim1 trim2 ton0 ton1 ton2 rf_out vdd_pa vdd 0 pa_top"
NETWORK_INSTANCE = "xnet drain rf_out vdd_pa vss pa_net"
SENSE = "i(v.xpa.vsense)"


@dataclass
class Corner:
    header: Path
    netlist: Path
    workdir: Path
    vdd: float
    name: str
    vdd_pa: float
    duty: float = 0.5
    ontime: int = None


def corner_from_env():
    """The corner, with the drive's duty and an on-time code that holds the search's where given."""
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(key)]
    if missing:
        raise RuntimeError("not set: " + ", ".join(missing))
    vdd, vdd_pa = trim_search.supplies_from_env()
    duty, ontime = trim_search.drive_from_env()
    return Corner(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                  Path(os.environ["SIGNOFF_DIR"]), vdd, os.environ.get("SIGNOFF_CORNER", ""), vdd_pa, duty, ontime)


def drive_pwl(vdd, segments, duty=0.5):
    """PWL points of rf_in's source.

    segments is a list of (t_start, t_stop, mode) with mode "run" (square wave at f0 high for
    duty of each period, first rising edge at t_start), "high" or "low"; the level between
    segments holds.
    """
    if not 0 < duty < 1 or duty * PERIOD < 2 * EDGE or (1 - duty) * PERIOD < 2 * EDGE:
        raise ValueError(f"drive duty {duty} leaves no room for its edges")
    points = [(0.0, 0.0)]
    level = 0.0

    def step(t, target):
        nonlocal level
        if target != level:
            points.append((t, level))
            points.append((t + EDGE, target))
            level = target

    for t_start, t_stop, mode in segments:
        if mode == "run":
            cycles = int(round((t_stop - t_start) / PERIOD))
            for k in range(cycles):
                t = t_start + k * PERIOD
                step(t, vdd)
                step(t + duty * PERIOD, 0.0)
        elif mode == "high":
            step(t_start, vdd)
        elif mode == "low":
            step(t_start, 0.0)
        else:
            raise ValueError(f"unknown drive mode {mode!r}")
    text = " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in points)
    return f"pwl({text})"


def level_pwl(vdd, edges, start_high=False, edge=100e-12):
    """PWL of a logic level toggled at the given times, each ramp starting there."""
    level = vdd if start_high else 0.0
    points = [(0.0, level)]
    for t in edges:
        points.append((t, level))
        level = 0.0 if level else vdd
        points.append((t + edge, level))
    text = " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in points)
    return f"pwl({text})"


def ideal_control(vdd, code, ontime, enable):
    """en, the trim code and the on-time code from ideal sources through the controller's output resistance."""
    lines = [
        "* enable, trim and on-time codes from the controller's outputs",
        f"ven ens 0 {enable}",
        "ren ens en 500",
    ]
    for name, value in (("trim", code), ("ton", ontime)):
        for k in range(3):
            lines.append(f"v{name}{k} {name}{k}s 0 {vdd * ((value >> k) & 1):.4f}")
            lines.append(f"r{name}{k} {name}{k}s {name}{k} 1k")
    return lines


def stimulus(vdd_pa, drive, control, load_ohm=50.0):
    """Supplies, drive and load of pa_top, with control the lines that drive en and trim."""
    lines = [
        trim_search.supply_param(vdd_pa),
        "vpa vdd_pa 0 {vdd_pa}",
        "vdd vdd 0 {vdd}",
        "",
        "* drive from 50 ohm with 40 ps edges",
        f"vsrc src 0 {drive}",
        "rsrc src rf_in 50",
        "",
        *control,
        "",
        TOP_INSTANCE,
        f"rload rf_out 0 {load_ohm:g}",
    ]
    return "\n".join(lines)


def search(corner):
    """Trim search at the bench's own corner and drive, since benches share no results."""
    result = trim_search.run_search(corner.header, corner.netlist, corner.workdir / "trim_search",
                                    corner.vdd, corner.vdd_pa, corner.duty, corner.name, corner.ontime)
    print(trim_search.format_table(result.scores), file=sys.stderr)
    return result


def sensed_top(workdir, top=TOP):
    """A copy of pa_top in workdir with vsense between the core's drain and the network's.

    SENSE names its current, from the core into the network.
    """
    text = Path(top).read_text()
    count = text.count(NETWORK_INSTANCE)
    if count != 1:
        raise ValueError(f"{top} holds the line '{NETWORK_INSTANCE}' {count} times, not once")
    text = text.replace(NETWORK_INSTANCE, NETWORK_INSTANCE.replace(" drain ", " drain_net ")
                        + "\nvsense drain drain_net 0")
    path = Path(workdir) / "pa_top_sensed.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def run_transient(corner, name, codes, drive, enable, stop, saves, max_step="2p", includes=(), load_ohm=50.0,
                  top=TOP):
    """Run pa_top with the given stimulus and return the saved waves.

    codes is the shunt trim code and the on-time code. includes are the schematics that the
    corner's netlist lacks, ahead of pa_top.
    """
    code, ontime = codes
    body = stimulus(corner.vdd_pa, drive, ideal_control(corner.vdd, code, ontime, enable), load_ohm)
    return run_deck(corner, name, body, stop, saves, [*includes, top], max_step)


def run_deck(corner, name, body, stop, saves, includes, max_step="2p", keep_state=False):
    """Run a transient of the circuit in body and return the saved waves.

    With keep_state every vector is kept, and the node voltages at the stop time go to
    NAME_state.dat for a following run's initial conditions.
    """
    data = corner.workdir / f"{name}.dat"
    step = f"{stop * 1e9 / 2:.4f}n" if keep_state else "1p"
    control = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save all" if keep_state else "save " + " ".join(saves),
        f"tran {step} {stop * 1e9:.4f}n 0 {max_step}",
        f"wrdata {data.name} " + " ".join(saves),
    ]
    if keep_state:
        # with the print step at half the run, linearize leaves three points of every vector
        control += ["linearize", f"wrdata {name}_state.dat all"]
    control.append(".endc")
    deck = spice.compose(f"indoorlinkpa {name}", corner.header, corner.netlist,
                         body + "\n\n" + "\n".join(control), includes=includes)
    spice.run(deck, corner.workdir, name)
    return waves.read(data, saves)


def initial_conditions(corner, name, stop):
    """.nodeset lines of every circuit node at its voltage at the end of the run name.

    A nodeset only guides the operating point, which then holds the latches' states and sets
    every inductor current and device-internal node itself. An .ic would clamp the nodes at both
    ends of an inductor to values a rounding apart, and the operating point put amperes through it.
    """
    time, values = waves.read_final(corner.workdir / f"{name}_state.dat")
    if abs(time - stop) > 1e-12:
        raise ValueError(f"{name}: state at {time:.6g} s, not at the stop time {stop:.6g} s")
    lines = [f".nodeset v({node})={value:.10g}" for node, value in values.items()
             if "#branch" not in node and not re.match(r"[a-wyz]\.", node)]
    if not lines:
        raise ValueError(f"{name}: no node voltages in the state")
    return lines


def report(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


def main_guard(function):
    try:
        function()
    except Exception as error:  # any failure voids the run
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
