"""Trim search: the pa_core, pa_net and on-time block decks, the model of each code pair, the best pair."""

import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import classe
from simulation import spice

F0 = 2.4e9
CODES = tuple(range(8))
HARMONICS = tuple(range(1, 11))
ONTIME_CODES = tuple(range(8))
TIE_PTS = 1e-6
BENCH_DIR = Path(__file__).resolve().parent.parent / "bench"
CORE_DECK = "core_block.sp"
NET_DECK = "net_block.sp"
ONTIME_DECK = "ontime_block.sp"

# goals that a code pair must meet in the model before its efficiency counts
OUTPUT_POWER_GOAL_DBM = 5.8
H2_GOAL_DBC = -40.0

# Efficiencies within this many points of the best count as one, and the longer on-time of them is
# taken, because the model reads high at the short on-times where the transistors lose power fastest.
NEAR_TIE_PTS = 0.1

# model output power less the transistors', at the searched pair of each corner, where the model reads
# high (amp's model_pout_dbm against pout_dbm, `signoff sim signoff/indoorlinkpa.toml amp --corner C`,
# extracted core, at commit f4f745f); the model read 0.007 to 0.05 dB low at tt, ss_cold, ff_hot and ff_cold
MODEL_POWER_ERROR_DB = {"ss_hot": 0.07, "ff_cold_split": 0.06}
MODEL_POWER_ERROR_OTHER_DB = 0.0

# fields after each line kind (core_code alternates names and values)
LINE_FIELDS = {"core_code": 5, "core_cas": 4, "core_bot": 3, "core_vcas": 1, "core_q": 3,
               "core_qdm": 2, "core_cd": 4, "core_cm": 3, "net_z": 4, "net_h": 4, "net_rdc": 1,
               "ontime_gate": 4, "ontime_width": 3}
CODE_KEYS = ("cdrain_ff", "rseries_ohm")
MIN_POINTS = {"core_cas": 32, "core_bot": 16, "ontime_gate": 16, "charge": 8, "core_cd": 16, "core_cm": 4}
FIGURE_LINE = re.compile(r"\w+ = \S+")


@dataclass
class CodeData:
    cdrain_ff: float
    rseries_ohm: float


@dataclass
class BlockData:
    codes: dict = field(default_factory=dict)
    cascode: list = field(default_factory=list)
    bottom: list = field(default_factory=list)
    gates: dict = field(default_factory=dict)
    widths: dict = field(default_factory=dict)
    charge: dict = field(default_factory=dict)
    charge_drain_mid: list = field(default_factory=list)
    drain_slopes: list = field(default_factory=list)
    mid_slopes: list = field(default_factory=list)
    coupling: list = field(default_factory=list)
    z_drain: dict = field(default_factory=dict)
    h_load: dict = field(default_factory=dict)
    r_dc: list = field(default_factory=list)


@dataclass
class PairScore:
    ontime: int
    code: int
    ontime_pct: float
    cdrain_ff: float
    drain_eff_pct: float
    p_out_dbm: float
    i_dc_ma: float
    v_peak_v: float
    v_on_v: float
    h2_dbc: float


@dataclass
class SearchResult:
    code: int
    ontime: int
    scores: list
    figures: dict
    data: BlockData
    duty: float = 0.5

    @property
    def codes(self):
        return self.code, self.ontime


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"non-numeric field '{text}' in '{line}'") from None
    if not math.isfinite(value):
        raise ValueError(f"non-finite field '{text}' in '{line}'")
    return value


def _whole(text, line):
    value = _number(text, line)
    if value != int(value):
        raise ValueError(f"'{text}' is not a whole number in '{line}'")
    return int(value)


def _code(text, line):
    code = _whole(text, line)
    if code not in CODES:
        raise ValueError(f"code {code} out of range in '{line}'")
    return code


def _ontime(text, line):
    code = _whole(text, line)
    if code not in ONTIME_CODES:
        raise ValueError(f"on-time code {code} out of range in '{line}'")
    return code


def _add_point(points, key, value, line):
    if any(point[:len(key)] == key for point in points):
        raise ValueError(f"point {key} given twice, again in '{line}'")
    points.append((*key, *value))


def parse_block_output(text, data=None):
    """Collect the block decks' core_ and net_ lines from ngspice output."""
    data = BlockData() if data is None else data
    for raw in text.splitlines():
        line = raw.strip()
        words = line.split()
        if not words or not words[0].lower().startswith(("core_", "net_", "ontime_")):
            continue
        if FIGURE_LINE.fullmatch(line):
            continue
        kind = words[0].lower()
        if kind not in LINE_FIELDS:
            raise ValueError(f"unknown block line '{line}'")
        fields = words[1:]
        if len(fields) != LINE_FIELDS[kind]:
            raise ValueError(f"'{line}' has {len(fields)} fields, expected {LINE_FIELDS[kind]}")

        if kind == "core_code":
            code = _code(fields[0], line)
            if code in data.codes:
                raise ValueError(f"code {code} given twice")
            names = [name.lower() for name in fields[1::2]]
            if tuple(names) != CODE_KEYS:
                raise ValueError(f"'{line}' must give {' '.join(CODE_KEYS)} in that order")
            data.codes[code] = CodeData(*(_number(value, line) for value in fields[2::2]))
        elif kind == "core_cas":
            vcas, vd, vm, current = (_number(value, line) for value in fields)
            _add_point(data.cascode, (vcas, vd, vm), (current,), line)
        elif kind == "core_bot":
            vg, vm, current = (_number(value, line) for value in fields)
            _add_point(data.bottom, (vg, vm), (current,), line)
        elif kind == "core_vcas":
            if data.coupling:
                raise ValueError(f"core_vcas given twice, again in '{line}'")
            data.coupling.append(_number(fields[0], line))
        elif kind == "ontime_gate":
            ontime = _ontime(fields[0], line)
            t, v, vcas = (_number(value, line) for value in fields[1:])
            _add_point(data.gates.setdefault(ontime, []), (t,), (v, vcas), line)
        elif kind == "ontime_width":
            ontime = _ontime(fields[0], line)
            duty, percent = (_number(value, line) for value in fields[1:])
            key = (ontime, round(duty, 6))
            if key in data.widths:
                raise ValueError(f"on-time code {ontime} at duty {duty:g} given twice, again in '{line}'")
            if not 0 < percent < 100:
                raise ValueError(f"on-time {percent} % out of range in '{line}'")
            data.widths[key] = percent
        elif kind == "core_q":
            code = _code(fields[0], line)
            v, q = (_number(value, line) for value in fields[1:])
            _add_point(data.charge.setdefault(code, []), (v,), (q,), line)
        elif kind == "core_qdm":
            v, q = (_number(value, line) for value in fields)
            _add_point(data.charge_drain_mid, (v,), (q,), line)
        elif kind == "core_cd":
            vd, vm, c_dd, c_md = (_number(value, line) for value in fields)
            _add_point(data.drain_slopes, (vd, vm), (c_dd, c_md), line)
        elif kind == "core_cm":
            vm, c_dm, c_mm = (_number(value, line) for value in fields)
            _add_point(data.mid_slopes, (vm,), (c_dm, c_mm), line)
        elif kind == "net_rdc":
            if data.r_dc:
                raise ValueError(f"net_rdc given twice, again in '{line}'")
            data.r_dc.append(_number(fields[0], line))
        else:
            n = _whole(fields[0], line)
            frequency, real, imaginary = (_number(value, line) for value in fields[1:])
            if n not in HARMONICS:
                raise ValueError(f"harmonic {n} out of range in '{line}'")
            if abs(frequency - n * F0) > 1e-6 * n * F0:
                raise ValueError(f"harmonic {n} printed at {frequency} Hz in '{line}'")
            table = data.z_drain if kind == "net_z" else data.h_load
            if n in table:
                raise ValueError(f"{kind} harmonic {n} given twice")
            table[n] = complex(real, imaginary)
    return data


def check_core(data):
    missing = [code for code in CODES if code not in data.codes]
    if missing:
        raise ValueError(f"core block output lacks code(s) {missing}")
    for code, values in data.codes.items():
        if values.cdrain_ff <= 0 or values.rseries_ohm < 0:
            raise ValueError(f"code {code}: impossible values {values}")
    for kind, points in (("core_cas", data.cascode), ("core_bot", data.bottom), ("core_cd", data.drain_slopes),
                         ("core_cm", data.mid_slopes)):
        if len(points) < MIN_POINTS[kind]:
            raise ValueError(f"core block output has {len(points)} {kind} points, at least {MIN_POINTS[kind]} needed")
    if not data.coupling:
        raise ValueError("core block output lacks core_vcas")
    counts = {code: len(data.charge.get(code, [])) for code in CODES}
    counts["drain_mid"] = len(data.charge_drain_mid)
    short = {key: count for key, count in counts.items() if count < MIN_POINTS["charge"]}
    if short:
        raise ValueError(f"core block output has too few charge points: {short}")


def check_ontime(data, duty):
    """Every on-time code's gate wave and width at the drive's duty."""
    for ontime in ONTIME_CODES:
        samples = len(data.gates.get(ontime, []))
        if samples < MIN_POINTS["ontime_gate"]:
            raise ValueError(f"on-time block output has {samples} gate samples of code {ontime}, "
                             f"at least {MIN_POINTS['ontime_gate']} needed")
        if (ontime, round(duty, 6)) not in data.widths:
            raise ValueError(f"on-time block output lacks the width of code {ontime} at duty {duty:g}")


def check_net(data):
    for name, table in (("net_z", data.z_drain), ("net_h", data.h_load)):
        missing = [n for n in HARMONICS if n not in table]
        if missing:
            raise ValueError(f"network output lacks {name} harmonic(s) {missing}")
    if not data.r_dc:
        raise ValueError("network output lacks net_rdc")


def _checked_scores(scores, key, keys):
    found = sorted(getattr(score, key) for score in scores)
    if found != sorted(keys):
        raise ValueError(f"scores must cover exactly {key} {list(keys)}, got {found}")
    for score in scores:
        for name in ("drain_eff_pct", "p_out_dbm", "h2_dbc"):
            value = getattr(score, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{key} {getattr(score, key)}: {name} {value!r} is not a finite number")


def meets_goals(score, floor_dbm):
    return score.p_out_dbm >= floor_dbm and score.h2_dbc <= H2_GOAL_DBC


def pick_ontime(scores, floor_dbm):
    """On-time code of highest efficiency among those that meet the goals, near-ties to the longer.

    Where none meets them, the code of highest output power, the longer on a tie.
    """
    _checked_scores(scores, "ontime", ONTIME_CODES)
    passing = [score for score in scores if meets_goals(score, floor_dbm)]
    if not passing:
        return max(scores, key=lambda score: (score.p_out_dbm, score.ontime)).ontime
    best = max(score.drain_eff_pct for score in passing)
    return max(score.ontime for score in passing if score.drain_eff_pct >= best - NEAR_TIE_PTS)


def pick_code(scores, floor_dbm):
    """Shunt code of highest efficiency among those that meet the goals, the lower code on a tie.

    Where none meets them, the code of highest output power, the lower on a tie.
    """
    _checked_scores(scores, "code", CODES)
    passing = [score for score in scores if meets_goals(score, floor_dbm)]
    if not passing:
        return max(scores, key=lambda score: (score.p_out_dbm, -score.code)).code
    best = max(score.drain_eff_pct for score in passing)
    return min(score.code for score in passing if score.drain_eff_pct >= best - TIE_PTS)


def pick_pair(scores, floor_dbm):
    """The joint rule over every pair: pick_ontime's on-time over the pairs, then pick_code at it."""
    pairs = {(score.ontime, score.code) for score in scores}
    if pairs != {(ontime, code) for ontime in ONTIME_CODES for code in CODES} or len(scores) != len(pairs):
        raise ValueError("pair scores must cover every on-time and shunt code once")
    passing = [score for score in scores if meets_goals(score, floor_dbm)]
    if passing:
        best = max(score.drain_eff_pct for score in passing)
        ontime = max(score.ontime for score in passing if score.drain_eff_pct >= best - NEAR_TIE_PTS)
    else:
        ontime = max(scores, key=lambda score: (score.p_out_dbm, score.ontime)).ontime
    return ontime, pick_code([score for score in scores if score.ontime == ontime], floor_dbm)


def two_pass(solve, floor_dbm, ontime=None):
    """On-time at shunt code 0, then the shunt code at that on-time; solve(ontime, code) gives a PairScore.

    A given ontime skips the first pass. Returns the on-time, the code and every score, in order.
    """
    first = [solve(code, 0) for code in ONTIME_CODES] if ontime is None else [solve(ontime, 0)]
    chosen = pick_ontime(first, floor_dbm) if ontime is None else ontime
    second = [next(score for score in first if score.ontime == chosen)]
    second += [solve(chosen, code) for code in CODES[1:]]
    return chosen, pick_code(second, floor_dbm), first + second[1:]


def power_floor_dbm(corner):
    """The output power goal plus the model's own power error at the corner."""
    return OUTPUT_POWER_GOAL_DBM + MODEL_POWER_ERROR_DB.get(corner, MODEL_POWER_ERROR_OTHER_DB)


def drain_mid_capacitance(data):
    """Drain-to-mid capacitance in F, the slope through 0 of the charge that the drain passes to mid."""
    v, q = np.array(sorted(data.charge_drain_mid)).T
    capacitance = float(np.dot(v, q) / np.dot(v, v)) * 1e-15
    spread = np.max(np.abs(q * 1e-15 - capacitance * v))
    if capacitance < 0 or spread > 0.1 * capacitance * v.max() + 1e-18:
        raise ValueError(f"charge into mid is not that of a capacitance: {capacitance * 1e15:.3g} fF, "
                         f"{spread * 1e15:.3g} fC off the line")
    return capacitance


def node_charges_of(data):
    """The switch's drain and mid charges over both voltages, from the slopes in fF."""
    drain = [(vd, vm, c_dd * 1e-15, c_md * 1e-15) for vd, vm, c_dd, c_md in data.drain_slopes]
    mid = [(vm, c_dm * 1e-15, c_mm * 1e-15) for vm, c_dm, c_mm in data.mid_slopes]
    return classe.NodeCharges(drain, mid)


def switch_of(data):
    return classe.CascodeSwitch(data.cascode, data.bottom, node_charges_of(data), coupling=data.coupling[0])


def drive_of(data, vdd, ontime):
    if ontime not in data.gates:
        raise ValueError(f"no gate wave of on-time code {ontime}")
    t, v, vcas = np.array(sorted(data.gates[ontime])).T
    return classe.GateWave(t, v, F0, vdd, vcas)


def _curve(points, scale=1e-15, rising=True):
    v, q = np.array(sorted(points)).T
    return classe.ChargeCurve(v, q * scale, rising=rising)


def drain_charge_of(data, code):
    """The bank's charge at a code less code 0's, which the switch's drain charge holds."""
    on, zero = dict(data.charge[code]), dict(data.charge[0])
    if set(on) != set(zero):
        raise ValueError("charge points of the codes lie at different voltages")
    return _curve([(v, on[v] - zero[v]) for v in on], rising=False)


def network_of(data, r_load=50.0):
    return classe.Network(z=[data.z_drain[n] for n in HARMONICS], h=[data.h_load[n] for n in HARMONICS],
                          r_load=r_load, r_choke_dc=data.r_dc[0])


def model_inputs(data, vdd, code, ontime):
    """Arguments of classe.solve_cascode for one code pair, all from the block decks."""
    return {
        "shunt": drain_charge_of(data, code),
        "network": network_of(data),
        "switch": switch_of(data),
        "drive": drive_of(data, vdd, ontime),
        "r_series": data.codes[code].rseries_ohm,
    }


def pair_solver(data, vdd, vdd_pa, duty):
    """solve(ontime, code) of the model with the measured switch, drive, shunt, network and losses.

    vdd is the logic supply, which sets the gate's levels, and vdd_pa the drain's. Each solution
    starts from the one before.
    """
    check_core(data)
    check_net(data)
    check_ontime(data, duty)
    switch, network = switch_of(data), network_of(data)
    last = [None]

    def solve(ontime, code):
        result = classe.solve_cascode(vdd_pa, drain_charge_of(data, code), network, switch,
                                      drive_of(data, vdd, ontime), data.codes[code].rseries_ohm, f0=F0,
                                      start=last[0])
        last[0] = result
        return PairScore(ontime, code, data.widths[ontime, round(duty, 6)], data.codes[code].cdrain_ff,
                         result.drain_eff_pct, result.p_out_dbm, result.i_dc_a * 1e3, result.v_peak_v,
                         result.v_on_v, result.h2_dbc)

    return solve


def on_resistance(switch, vdd):
    """Slope of the full-gate curve at its low end: a line fit over the points below 0.1 V."""
    voltage = np.linspace(0.0, 0.1, 11)
    current = switch.dc_current(np.full_like(voltage, vdd), voltage)
    slope = np.polyfit(voltage, current, 1)[0]
    if slope <= 0:
        raise ValueError("switch curve does not rise at its low end")
    return 1.0 / slope


def zdrain_norm(z_net, n, cdrain, f0=F0):
    """|Z_drain(n f0)| n w0 C, with the drain's network in parallel with the shunt C.

    1 means the drain sees the shunt alone, as in ideal class E.
    """
    y_shunt = 1j * n * 2 * np.pi * f0 * cdrain
    z_drain = 1 / (1 / z_net + y_shunt)
    return float(abs(z_drain) * n * 2 * np.pi * f0 * cdrain)


def figures_of(data, scores, ontime, code, vdd, vdd_pa):
    switch = switch_of(data)
    chosen = next(score for score in scores if (score.ontime, score.code) == (ontime, code))
    cdrain = data.codes[code].cdrain_ff * 1e-15
    figures = {
        "trim_code": code,
        "ontime_code": ontime,
        "ontime_pct": chosen.ontime_pct,
        "cdrain_code0_ff": data.codes[0].cdrain_ff,
        "cdrain_code7_ff": data.codes[7].cdrain_ff,
        "trim_step_ff": (data.codes[7].cdrain_ff - data.codes[0].cdrain_ff) / 7,
        "isat_ma": float(switch.dc_current(np.array([vdd]), np.array([vdd_pa]))[0]) * 1e3,
        "ron_ohm": on_resistance(switch, vdd),
        "model_drain_eff_pct": chosen.drain_eff_pct,
        "model_pout_dbm": chosen.p_out_dbm,
    }
    for n in range(2, 6):
        figures[f"zdrain_norm_h{n}"] = zdrain_norm(data.z_drain[n], n, cdrain)
    return figures


def read_body(name, bench_dir=None):
    path = Path(bench_dir or BENCH_DIR) / name
    if not path.is_file():
        raise RuntimeError(f"block deck {path} does not exist")
    return path.read_text()


def _supply(name, text):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{name} is not a number: {text!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive voltage, not {text!r}")
    return value


def supplies_from_env(environ=None):
    """Logic and drain supplies of the corner: vdd, and vdd_pa where the corner sets it, else vdd."""
    environ = os.environ if environ is None else environ
    if not environ.get("SIGNOFF_VDD"):
        raise RuntimeError("environment lacks SIGNOFF_VDD")
    vdd = _supply("SIGNOFF_VDD", environ["SIGNOFF_VDD"])
    if "SIGNOFF_VDD_PA" not in environ:
        return vdd, vdd
    return vdd, _supply("SIGNOFF_VDD_PA", environ["SIGNOFF_VDD_PA"])


def drive_from_env(environ=None):
    """The drive's duty (default 0.5) and an on-time code that holds the search's (default none)."""
    environ = os.environ if environ is None else environ
    duty, ontime = 0.5, None
    if "SIGNOFF_DUTY" in environ:
        text = environ["SIGNOFF_DUTY"]
        try:
            duty = float(text)
        except ValueError:
            raise ValueError(f"SIGNOFF_DUTY is not a number: {text!r}") from None
        if not 0.3 <= duty <= 0.7:
            raise ValueError(f"SIGNOFF_DUTY must lie from 0.3 to 0.7, not {text!r}")
    if "SIGNOFF_ONTIME_CODE" in environ:
        text = environ["SIGNOFF_ONTIME_CODE"]
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"SIGNOFF_ONTIME_CODE is not a whole number: {text!r}") from None
        # signoff passes a swept value as a float, 7.0
        if not (math.isfinite(value) and value == int(value)):
            raise ValueError(f"SIGNOFF_ONTIME_CODE is not a whole number: {text!r}")
        ontime = int(value)
        if ontime not in ONTIME_CODES:
            raise ValueError(f"SIGNOFF_ONTIME_CODE must be one of {list(ONTIME_CODES)}, not {text!r}")
    return duty, ontime


def supply_param(vdd_pa):
    """.param line of the drain supply, for a deck that follows the corner's header.

    The header sets vdd_pa only at corners with that parameter, and the value given here is the same.
    """
    if not (math.isfinite(vdd_pa) and vdd_pa > 0):
        raise ValueError(f"drain supply must be a positive voltage, not {vdd_pa}")
    return f".param vdd_pa={vdd_pa:.10g}"


def block_deck(title, header, netlist, body, vdd_pa, includes=()):
    return spice.compose(title, header, netlist, supply_param(vdd_pa) + "\n" + body, includes)


def run_blocks(header, netlist, workdir, vdd_pa, duty=0.5, extra_includes=(), bench_dir=None):
    """Run the three block decks and collect their lines; the on-time deck at the drive's duty alone."""
    data = BlockData()
    settings = f"\n.param duty={duty:.10g} spread=0"
    for name, title, tail in ((CORE_DECK, "pa_core block deck", ""), (NET_DECK, "pa_net block deck", ""),
                              (ONTIME_DECK, "on-time block deck", settings)):
        deck = block_deck(title, header, netlist, read_body(name, bench_dir) + tail, vdd_pa, extra_includes)
        log = spice.run(deck, workdir, name=Path(name).stem)
        parse_block_output(log, data)
    return data


def run_search(header, netlist, workdir, vdd, vdd_pa, duty=0.5, corner="", ontime=None, extra_includes=(),
               bench_dir=None):
    """Run the block decks, score the code pairs in two passes and pick the best pair.

    A given ontime holds the on-time code and searches the shunt code alone.
    """
    if not 0 < duty < 1:
        raise ValueError(f"drive duty {duty} out of range")
    if ontime is not None and ontime not in ONTIME_CODES:
        raise ValueError(f"on-time code {ontime} out of range")
    data = run_blocks(header, netlist, workdir, vdd_pa, duty, extra_includes, bench_dir)
    chosen, code, scores = two_pass(pair_solver(data, vdd, vdd_pa, duty), power_floor_dbm(corner), ontime)
    return SearchResult(code, chosen, scores, figures_of(data, scores, chosen, code, vdd, vdd_pa), data, duty)


def format_table(scores):
    lines = ["ontime  ontime_pct  code  cdrain_ff  eff_pct  pout_dbm  idc_ma  vpeak_v  von_v  h2_dbc"]
    for score in scores:
        lines.append(
            f"{score.ontime:6d}  {score.ontime_pct:10.2f}  {score.code:4d}  {score.cdrain_ff:9.2f}"
            f"  {score.drain_eff_pct:7.2f}  {score.p_out_dbm:8.2f}  {score.i_dc_ma:6.2f}  {score.v_peak_v:7.3f}"
            f"  {score.v_on_v:5.2f}  {score.h2_dbc:6.1f}"
        )
    return "\n".join(lines)


def main():
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise RuntimeError(f"environment lacks {', '.join(missing)}")
        vdd, vdd_pa = supplies_from_env()
        duty, ontime = drive_from_env()
        workdir = Path(os.environ["SIGNOFF_DIR"]) / "trim_search"
        result = run_search(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], workdir, vdd, vdd_pa,
                            duty, os.environ.get("SIGNOFF_CORNER", ""), ontime)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"trim search failed: {error}", file=sys.stderr)
        return 1

    # the table goes to stderr, because signoff reads every "a = b" line on stdout as a figure
    table = format_table(result.scores)
    (workdir / "codes.txt").write_text(table + "\n")
    print(table, file=sys.stderr)
    for name, value in result.figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
