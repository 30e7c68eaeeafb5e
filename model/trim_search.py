"""Shunt trim search from the pa_core and pa_net block decks and the class-E estimate."""

import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import classe, spice

F0 = 2.4e9
CODES = tuple(range(8))
HARMONICS = tuple(range(1, 11))
TIE_PTS = 1e-6
BENCH_DIR = Path(__file__).resolve().parent.parent / "bench"
CORE_DECK = "core_block.sp"
NET_DECK = "net_block.sp"

# fields after each line kind (core_code alternates names and values)
LINE_FIELDS = {"core_code": 9, "core_iv": 2, "net_z": 4, "net_h": 4}
CODE_KEYS = ("cdrain_ff", "rseries_ohm", "qmid_fc", "vmid_v")


@dataclass
class CodeData:
    cdrain_ff: float
    rseries_ohm: float
    qmid_fc: float
    vmid_v: float


@dataclass
class BlockData:
    codes: dict = field(default_factory=dict)
    iv_v: list = field(default_factory=list)
    iv_a: list = field(default_factory=list)
    z_drain: dict = field(default_factory=dict)
    h_load: dict = field(default_factory=dict)


@dataclass
class CodeScore:
    code: int
    cdrain_ff: float
    drain_eff_pct: float
    p_out_dbm: float
    i_dc_ma: float
    v_peak_v: float
    h2_dbc: float


@dataclass
class SearchResult:
    code: int
    scores: list
    figures: dict
    data: BlockData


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


def parse_block_output(text, data=None):
    """Collect the block decks' core_ and net_ lines from ngspice output."""
    data = BlockData() if data is None else data
    for raw in text.splitlines():
        line = raw.strip()
        words = line.split()
        if not words or not words[0].lower().startswith(("core_", "net_")):
            continue
        kind = words[0].lower()
        if kind not in LINE_FIELDS:
            raise ValueError(f"unknown block line '{line}'")
        fields = words[1:]
        if len(fields) != LINE_FIELDS[kind]:
            raise ValueError(f"'{line}' has {len(fields)} fields, expected {LINE_FIELDS[kind]}")

        if kind == "core_code":
            code = _whole(fields[0], line)
            if code not in CODES:
                raise ValueError(f"code {code} out of range in '{line}'")
            if code in data.codes:
                raise ValueError(f"code {code} given twice")
            names = [name.lower() for name in fields[1::2]]
            if tuple(names) != CODE_KEYS:
                raise ValueError(f"'{line}' must give {' '.join(CODE_KEYS)} in that order")
            values = [_number(value, line) for value in fields[2::2]]
            data.codes[code] = CodeData(*values)
        elif kind == "core_iv":
            voltage, current = (_number(value, line) for value in fields)
            if voltage in data.iv_v:
                raise ValueError(f"IV point at {voltage} V given twice")
            data.iv_v.append(voltage)
            data.iv_a.append(current)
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
        if values.cdrain_ff <= 0 or values.rseries_ohm < 0 or values.qmid_fc < 0:
            raise ValueError(f"code {code}: impossible values {values}")
    if len(data.iv_v) < 3:
        raise ValueError(f"core block output has {len(data.iv_v)} IV points, at least 3 needed")


def check_net(data):
    for name, table in (("net_z", data.z_drain), ("net_h", data.h_load)):
        missing = [n for n in HARMONICS if n not in table]
        if missing:
            raise ValueError(f"network output lacks {name} harmonic(s) {missing}")


def pick_code(efficiencies, codes=CODES):
    """Code of highest drain efficiency, the lower code on a tie within 1e-6 points."""
    if set(efficiencies) != set(codes):
        raise ValueError(f"efficiencies must cover exactly codes {list(codes)}, got {sorted(efficiencies, key=str)}")
    for code, value in efficiencies.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"code {code}: efficiency {value!r} is not a finite number")
    best = max(efficiencies.values())
    return min(code for code, value in efficiencies.items() if value >= best - TIE_PTS)


def score_codes(data, vdd):
    """Class-E estimate of every code with the measured curve, network and losses."""
    check_core(data)
    check_net(data)
    switch = classe.IVCurve(data.iv_v, data.iv_a)
    z_net = [data.z_drain[n] for n in HARMONICS]
    h_net = [data.h_load[n] for n in HARMONICS]
    scores = []
    for code in CODES:
        values = data.codes[code]
        result = classe.solve(
            vdd, values.cdrain_ff * 1e-15, z_net, h_net, switch, f0=F0,
            q_mid=values.qmid_fc * 1e-15, v_mid=values.vmid_v, r_series=values.rseries_ohm,
        )
        scores.append(CodeScore(code, values.cdrain_ff, result.drain_eff_pct, result.p_out_dbm,
                                result.i_dc_a * 1e3, result.v_peak_v, result.h2_dbc))
    return scores


def on_resistance(iv_v, iv_a):
    """Slope of the IV curve at its low end: a line fit over the points below 0.1 V."""
    voltage, current = np.asarray(iv_v), np.asarray(iv_a)
    order = np.argsort(voltage)
    voltage, current = voltage[order], current[order]
    low = voltage <= voltage[0] + 0.1
    if np.count_nonzero(low) < 2:
        low[:2] = True
    slope = np.polyfit(voltage[low], current[low], 1)[0]
    if slope <= 0:
        raise ValueError("IV curve does not rise at its low end")
    return 1.0 / slope


def zdrain_norm(z_net, n, cdrain, f0=F0):
    """|Z_drain(n f0)| n w0 C, with the drain's network in parallel with the shunt C.

    1 means the drain sees the shunt alone, as in ideal class E.
    """
    y_shunt = 1j * n * 2 * np.pi * f0 * cdrain
    z_drain = 1 / (1 / z_net + y_shunt)
    return float(abs(z_drain) * n * 2 * np.pi * f0 * cdrain)


def figures_of(data, scores, code, vdd):
    switch = classe.IVCurve(data.iv_v, data.iv_a)
    cdrain = data.codes[code].cdrain_ff * 1e-15
    figures = {
        "trim_code": code,
        "cdrain_code0_ff": data.codes[0].cdrain_ff,
        "cdrain_code7_ff": data.codes[7].cdrain_ff,
        "isat_ma": float(switch.current(np.array(vdd))) * 1e3,
        "ron_ohm": on_resistance(data.iv_v, data.iv_a),
        "est_drain_eff_pct": scores[code].drain_eff_pct,
    }
    for n in range(2, 6):
        figures[f"zdrain_norm_h{n}"] = zdrain_norm(data.z_drain[n], n, cdrain)
    return figures


def read_body(name, bench_dir=None):
    path = Path(bench_dir or BENCH_DIR) / name
    if not path.is_file():
        raise RuntimeError(f"block deck {path} does not exist")
    return path.read_text()


def run_search(header, netlist, workdir, vdd, extra_includes=(), bench_dir=None):
    """Run both block decks, score every code and pick the best."""
    data = BlockData()
    for name, title in ((CORE_DECK, "pa_core block deck"), (NET_DECK, "pa_net block deck")):
        deck = spice.compose(title, header, netlist, read_body(name, bench_dir), extra_includes)
        log = spice.run(deck, workdir, name=Path(name).stem)
        parse_block_output(log, data)
    scores = score_codes(data, vdd)
    code = pick_code({score.code: score.drain_eff_pct for score in scores})
    return SearchResult(code, scores, figures_of(data, scores, code, vdd), data)


def format_table(scores):
    lines = ["code  cdrain_ff  eff_pct  pout_dbm  idc_ma  vpeak_v  h2_dbc"]
    for score in scores:
        lines.append(
            f"{score.code:4d}  {score.cdrain_ff:9.2f}  {score.drain_eff_pct:7.2f}  {score.p_out_dbm:8.2f}"
            f"  {score.i_dc_ma:6.2f}  {score.v_peak_v:7.3f}  {score.h2_dbc:6.1f}"
        )
    return "\n".join(lines)


def main():
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise RuntimeError(f"environment lacks {', '.join(missing)}")
        vdd = float(os.environ["SIGNOFF_VDD"])
        workdir = Path(os.environ["SIGNOFF_DIR"]) / "trim_search"
        result = run_search(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], workdir, vdd)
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
