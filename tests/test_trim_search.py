import math
import re

import numpy as np
import pytest

from model import classe, trim_search
from simulation import spice

GOOD_CORE = "core_block.log"
GOOD_NET = "net_block.log"
GOOD_ONTIME = "ontime_block.log"


def good_text(cases):
    return "".join((cases / name).read_text() for name in (GOOD_CORE, GOOD_NET, GOOD_ONTIME))


def test_parses_block_output(cases):
    data = trim_search.parse_block_output(good_text(cases))
    trim_search.check_core(data)
    trim_search.check_net(data)
    trim_search.check_ontime(data, 0.5)
    assert sorted(data.codes) == list(range(8))
    assert data.codes[3].cdrain_ff == pytest.approx(112.5144)
    assert data.codes[3].rseries_ohm == pytest.approx(6.5)
    assert len(data.cascode) == 2 * 13 * 25
    assert len(data.bottom) == 13 * 13
    assert {code: len(points) for code, points in data.gates.items()} == {code: 64 for code in range(8)}
    assert data.widths == {(code, 0.5): 30 + 2.5 * code for code in range(8)}
    assert data.coupling == [0.03]
    assert [len(data.charge[code]) for code in range(8)] == [32] * 8
    assert dict(data.charge_drain_mid)[0.801] == pytest.approx(8.01)
    assert len(data.drain_slopes) == 33 * 13
    assert {vm: (c_dm, c_mm) for vm, c_dm, c_mm in data.mid_slopes}[0.15] == pytest.approx((-10.0, 260.0))
    assert data.r_dc == [0.0]
    assert sorted(data.z_drain) == list(range(1, 11))
    assert data.z_drain[1] == pytest.approx(complex(86.00324, 112.1565))


def score(ontime, code, efficiency, power=8.0, h2=-50.0):
    return trim_search.PairScore(ontime, code, 30 + 2.5 * ontime, 100.0 + code, efficiency, power, 10.0, 6.0, 1.0, h2)


def curve(best, values=(30.0, 34.0, 37.0, 39.0, 40.0, 39.5, 38.0, 35.0)):
    """Efficiency curve with its peak moved to the given code."""
    shift = best - 4
    return {code: values[(code - shift) % 8] for code in range(8)}


def shunt_scores(efficiencies, powers=None):
    return [score(3, code, value, 8.0 if powers is None else powers[code]) for code, value in efficiencies.items()]


def ontime_scores(efficiencies, powers=None):
    return [score(code, 0, value, 8.0 if powers is None else powers[code]) for code, value in efficiencies.items()]


@pytest.mark.parametrize("best", [0, 2, 4, 7])
def test_pick_known_best(best):
    assert trim_search.pick_code(shunt_scores(curve(best)), 5.8) == best
    assert trim_search.pick_ontime(ontime_scores(curve(best)), 5.8) == best


def test_pick_unequal_in_both_orders():
    rising = {code: 30.0 + code for code in range(8)}
    falling = {code: 37.0 - code for code in range(8)}
    assert trim_search.pick_code(shunt_scores(rising), 5.8) == 7
    assert trim_search.pick_code(shunt_scores(falling), 5.8) == 0
    assert trim_search.pick_ontime(ontime_scores(rising), 5.8) == 7
    assert trim_search.pick_ontime(ontime_scores(falling), 5.8) == 0


def test_pick_lower_code_on_tie():
    tied = curve(4) | {5: 40.0}
    assert trim_search.pick_code(shunt_scores(tied), 5.8) == 4
    near = curve(4) | {2: 40.0 + 5e-7}
    assert trim_search.pick_code(shunt_scores(near), 5.8) == 2
    clear = curve(4) | {6: 40.0 + 1e-5}
    assert trim_search.pick_code(shunt_scores(clear), 5.8) == 6
    assert trim_search.pick_code(shunt_scores({code: 35.0 for code in range(8)}), 5.8) == 0


def test_pick_longer_ontime_on_near_tie():
    # within 0.1 points the longer on-time wins, beyond it the better efficiency
    assert trim_search.pick_ontime(ontime_scores(curve(4) | {5: 39.95}), 5.8) == 5
    assert trim_search.pick_ontime(ontime_scores(curve(4) | {3: 39.95}), 5.8) == 4
    assert trim_search.pick_ontime(ontime_scores(curve(4) | {6: 39.85}), 5.8) == 4
    assert trim_search.pick_ontime(ontime_scores({code: 35.0 for code in range(8)}), 5.8) == 7


def test_best_efficiency_below_the_power_floor_loses_in_both_orders():
    # efficiency falls as the on-time grows and power rises, so the floor sets the code
    falling = {code: 50.0 - code for code in range(8)}
    rising_power = {code: 5.0 + 0.2 * code for code in range(8)}
    assert trim_search.pick_ontime(ontime_scores(falling, rising_power), 5.8) == 4
    assert trim_search.pick_ontime(ontime_scores(falling, rising_power), 6.3) == 7
    rising = {code: 43.0 + code for code in range(8)}
    falling_power = {code: 6.4 - 0.2 * code for code in range(8)}
    assert trim_search.pick_ontime(ontime_scores(rising, falling_power), 5.8) == 3
    assert trim_search.pick_code(shunt_scores(rising, falling_power), 5.8) == 3
    assert trim_search.pick_code(shunt_scores(falling, rising_power), 5.8) == 4


def test_second_harmonic_goal_and_none_passing():
    scores = ontime_scores(curve(4))
    scores[4] = score(4, 0, 40.0, h2=-39.0)
    assert trim_search.pick_ontime(scores, 5.8) == 5
    # with none above the floor the code of most power is taken, the longer on a tie
    powers = {code: 5.0 + 0.1 * min(code, 5) for code in range(8)}
    assert trim_search.pick_ontime(ontime_scores(curve(2), powers), 6.0) == 7
    assert trim_search.pick_code(shunt_scores(curve(2), powers), 6.0) == 5


@pytest.mark.parametrize("change", [
    lambda scores: scores.pop(3),
    lambda scores: scores.append(score(3, 8, 41.0)),
    lambda scores: scores.__setitem__(2, score(3, 2, float("nan"))),
    lambda scores: scores.__setitem__(2, score(3, 2, "40")),
    lambda scores: scores.__setitem__(2, score(3, 2, None)),
    lambda scores: scores.__setitem__(2, score(3, 2, 40.0, power=float("inf"))),
])
def test_pick_bad_input_fails(change):
    scores = shunt_scores(curve(4))
    change(scores)
    with pytest.raises(ValueError):
        trim_search.pick_code(scores, 5.8)


def surface(ontime, code, best_ontime, best_code, coupling=0.0):
    """Efficiency peaked at the given pair, power rising with the on-time."""
    efficiency = 50.0 - 0.8 * (ontime - best_ontime) ** 2 - 0.3 * (code - best_code) ** 2
    efficiency += coupling * (ontime - best_ontime) * (code - best_code)
    return score(ontime, code, efficiency, power=5.0 + 0.25 * ontime)


@pytest.mark.parametrize("best_ontime, best_code, floor, coupling", [
    (3, 2, 5.8, 0.0), (6, 5, 5.8, 0.1), (1, 6, 5.0, -0.1), (2, 0, 6.2, 0.05), (5, 7, 5.8, 0.0),
])
def test_two_passes_find_the_joint_best(best_ontime, best_code, floor, coupling):
    def solve(ontime, code):
        return surface(ontime, code, best_ontime, best_code, coupling)

    every = [solve(ontime, code) for ontime in range(8) for code in range(8)]
    ontime, code, scores = trim_search.two_pass(solve, floor)
    assert (ontime, code) == trim_search.pick_pair(every, floor)
    assert len(scores) == 15
    # the power floor moves the on-time up past the efficiency peak
    assert ontime == max(best_ontime, math.ceil((floor - 5.0) / 0.25))


def test_two_passes_with_a_given_ontime():
    calls = []

    def solve(ontime, code):
        calls.append((ontime, code))
        return surface(ontime, code, 3, 2)

    ontime, code, scores = trim_search.two_pass(solve, 5.8, ontime=6)
    assert (ontime, code) == (6, 2)
    assert calls == [(6, code) for code in range(8)]


@pytest.mark.parametrize("old, new, message", [
    ("core_code 5 ", "core_cod 5 ", "unknown block line"),
    ("net_z 4 ", "net_q 4 ", "unknown block line"),
    ("rseries_ohm 6.50", "rseries_ohm x6.50", "non-numeric"),
    ("cdrain_ff 112.5144 rseries_ohm 6.50", "rseries_ohm 6.50 cdrain_ff 112.5144", "in that order"),
    ("core_code 6 ", "core_code 5 ", "code 5 given twice"),
    ("net_h 7 1.680000e+10", "net_h 6 1.440000e+10", "harmonic 6 given twice"),
    ("net_z 3 7.200000e+09", "net_z 3 7.300000e+09", "printed at"),
    ("net_z 2 4.800000e+09 7.907482e+01", "net_z 2 4.800000e+09 nan", "non-finite"),
    ("core_cas 1.8000 0.1500 0.0000 ", "core_cas 1.8000 0.0000 0.0000 ", "given twice"),
    ("core_cas 1.8000 0.1500 0.0000 ", "core_cas 0.1500 0.0000 ", "fields"),
    ("core_bot 1.8000 0.1500 1.386351e-02", "core_bot 1.8000 0.1500 1.38x", "non-numeric"),
    ("ontime_gate 2 2.604167e-11 ", "ontime_gate 2 0.000000e+00 ", "given twice"),
    ("ontime_gate 2 2.604167e-11 ", "ontime_gate 8 2.604167e-11 ", "out of range"),
    ("ontime_gate 2 2.604167e-11 ", "ontime_gate 2 ", "fields"),
    ("ontime_width 3 0.5 37.500", "ontime_width 3 0.5 137.500", "out of range"),
    ("ontime_width 3 0.5 37.500", "ontime_width 4 0.5 37.500", "given twice"),
    ("ontime_width 3 0.5 37.500", "ontime_width 3 0.5", "fields"),
    ("ontime_code3_pct = 37.500", "ontime_code3_pct 37.500", "unknown block line"),
    ("core_q 2 0.4005 ", "core_q 8 0.4005 ", "out of range"),
    ("core_qdm 0.8010 8.0100", "core_qdm 0.8010", "fields"),
    ("core_qdm 0.8010 8.0100", "core_qoff 0.8010 8.0100", "unknown block line"),
    ("core_qdm 0.8010 8.0100", "core_qdm 0.8010 8.01x", "non-numeric"),
    ("core_qdm 0.8010 8.0100", "core_qdm 0.6008 8.0100", "given twice"),
    ("core_vcas 0.03", "core_vcas 0.03 0.04", "fields"),
    ("net_rdc 0", "net_rdc zero", "non-numeric"),
])
def test_garbled_lines_fail(cases, old, new, message):
    text = good_text(cases)
    assert old in text
    with pytest.raises(ValueError, match=message):
        trim_search.parse_block_output(text.replace(old, new, 1))


def test_missing_code_or_harmonic_fails(cases):
    lines = good_text(cases).splitlines()
    without_code = "\n".join(line for line in lines if not line.startswith("core_code 2 "))
    data = trim_search.parse_block_output(without_code)
    with pytest.raises(ValueError, match=r"lacks code\(s\) \[2\]"):
        trim_search.check_core(data)
    without_harmonic = "\n".join(line for line in lines if not line.startswith("net_h 10 "))
    data = trim_search.parse_block_output(without_harmonic)
    with pytest.raises(ValueError, match=r"net_h harmonic\(s\) \[10\]"):
        trim_search.check_net(data)
    core = (cases / GOOD_CORE).read_text()
    for kind, message in (("core_cas", "core_cas points"), ("core_bot", "core_bot points"),
                          ("core_qdm", "charge points"),
                          ("core_vcas", "core_vcas")):
        with pytest.raises(ValueError, match=message):
            trim_search.check_core(trim_search.parse_block_output(core.replace(kind, "#")))
    network = (cases / GOOD_NET).read_text()
    with pytest.raises(ValueError, match="net_rdc"):
        trim_search.check_net(trim_search.parse_block_output(network.replace("net_rdc", "#")))
    ontime = (cases / GOOD_ONTIME).read_text()
    without_wave = "\n".join(line for line in ontime.splitlines() if not line.startswith("ontime_gate 5 "))
    with pytest.raises(ValueError, match="0 gate samples of code 5"):
        trim_search.check_ontime(trim_search.parse_block_output(without_wave), 0.5)
    with pytest.raises(ValueError, match="no gate wave of on-time code 5"):
        trim_search.drive_of(trim_search.parse_block_output(without_wave), 1.8, 5)
    without_width = ontime.replace("ontime_width 6 ", "#")
    with pytest.raises(ValueError, match="width of code 6 at duty 0.5"):
        trim_search.check_ontime(trim_search.parse_block_output(without_width), 0.5)
    with pytest.raises(ValueError, match="width of code 0 at duty 0.4"):
        trim_search.check_ontime(trim_search.parse_block_output(ontime), 0.4)


def test_model_inputs_come_from_the_decks(cases):
    data = trim_search.parse_block_output(good_text(cases))
    inputs = trim_search.model_inputs(data, 1.8, 3, 4)
    # the bank's 3.2 fF a code above code 0, then the switch's charges over both voltages
    assert inputs["shunt"].charge(0.4005) == pytest.approx(3 * 3.2 * 0.4005e-15, rel=1e-3)
    q_d, _, _, q_m, _, _ = inputs["switch"].charges(np.array(2.0), np.array(0.5))
    assert float(q_d) == pytest.approx((60 * 2 + 10 * 1.5 + 20 * 1.0) * 1e-15, rel=1e-3)
    assert float(q_m) == pytest.approx((250 * 0.5 - 10 * 1.5 - 20 * 1.0) * 1e-15, rel=1e-3)
    assert inputs["r_series"] == pytest.approx(6.5)
    assert inputs["switch"].coupling == pytest.approx(0.03)
    assert trim_search.drain_mid_capacitance(data) == pytest.approx(10e-15, rel=1e-3)
    assert inputs["drive"].turn_on_time(2.4e9) == pytest.approx(10e-12, abs=1e-12)
    above = inputs["drive"].gate(np.arange(4096) / 4096 / 2.4e9, 2.4e9) > 0.9
    assert np.mean(above) == pytest.approx(0.40, abs=0.005)
    assert inputs["network"].r_choke_dc == 0.0


def test_charge_into_mid_must_be_a_capacitance(cases):
    text = good_text(cases)
    bent = text.replace("core_qdm 6.4080 64.0800", "core_qdm 6.4080 128.1600")
    with pytest.raises(ValueError, match="not that of a capacitance"):
        trim_search.drain_mid_capacitance(trim_search.parse_block_output(bent))
    negative = re.sub(r"core_qdm (\S+) (\S+)", r"core_qdm \1 -\2", text)
    with pytest.raises(ValueError, match="not that of a capacitance"):
        trim_search.drain_mid_capacitance(trim_search.parse_block_output(negative))
    shifted = text.replace("core_q 3 0.8010 ", "core_q 3 0.8011 ")
    with pytest.raises(ValueError, match="different voltages"):
        trim_search.drain_charge_of(trim_search.parse_block_output(shifted), 3)


def test_charge_slopes_must_be_whole_and_numeric(cases):
    text = good_text(cases)
    with pytest.raises(ValueError, match="fields"):
        trim_search.parse_block_output(text.replace("core_cd 0.2003 0.1500 ", "core_cd 0.2003 "))
    with pytest.raises(ValueError, match="non-numeric"):
        trim_search.parse_block_output(text.replace("core_cm 0.1500 -10.0000", "core_cm 0.1500 garbled"))
    with pytest.raises(ValueError, match="given twice"):
        trim_search.parse_block_output(text + "core_cm 0.1500 -10.0 260.0\n")
    missing = "\n".join(line for line in text.splitlines() if not line.startswith("core_cd 0.2003 0.1500 "))
    with pytest.raises(ValueError, match="lacks 1 points"):
        trim_search.switch_of(trim_search.parse_block_output(missing))
    without = "\n".join(line for line in text.splitlines() if not line.startswith("core_cm"))
    with pytest.raises(ValueError, match="core_cm"):
        trim_search.check_core(trim_search.parse_block_output(without))


def series_switch(vdd, vdd_pa=None):
    """The synthetic cascode over the bottom switch, solved for mid by bisection, at full gate.

    Gives the current with the drain at vdd_pa (default vdd) and the on-resistance.
    """
    def cascode(vd, vm):
        vcas = vdd + 0.03 * (vd - vdd)
        fraction = (vcas - (vdd - 0.2)) / 0.2
        at = [40e-3 * (max(level - 0.7 - vm, 0) / 1.1) ** 2 * math.tanh((vd - vm) / 0.5)
              for level in (vdd - 0.2, vdd)]
        return at[0] + fraction * (at[1] - at[0])

    def current(vd):
        low, high = 0.0, vd
        for _ in range(60):
            vm = 0.5 * (low + high)
            if cascode(vd, vm) > 30e-3 * math.tanh(vm / 0.3):
                low = vm
            else:
                high = vm
        return cascode(vd, 0.5 * (low + high))

    voltage = [0.01 * k for k in range(11)]
    slope = np.polyfit(voltage, [current(v) if v > 0 else 0.0 for v in voltage], 1)[0]
    return current(vdd if vdd_pa is None else vdd_pa), 1.0 / slope


def test_search_runs_block_decks(cases, tmp_path):
    result = trim_search.run_search(cases / "header.spice", cases / "netlist.spice", tmp_path, 1.8, 1.8,
                                    bench_dir=cases / "bench")
    first = result.scores[:8]
    assert [score.ontime for score in first] == list(range(8))
    assert result.ontime == trim_search.pick_ontime(first, trim_search.OUTPUT_POWER_GOAL_DBM)
    second = [score for score in result.scores if score.ontime == result.ontime]
    assert sorted(score.code for score in second) == list(range(8))
    assert result.code == trim_search.pick_code(second, trim_search.OUTPUT_POWER_GOAL_DBM)
    assert result.figures["trim_code"] == result.code
    assert result.figures["ontime_code"] == result.ontime
    assert result.figures["ontime_pct"] == pytest.approx(30 + 2.5 * result.ontime)
    assert result.figures["cdrain_code7_ff"] == pytest.approx(125.3144, abs=1e-3)
    assert result.figures["trim_step_ff"] == pytest.approx(3.2, abs=1e-3)
    isat, ron = series_switch(1.8)
    assert result.figures["isat_ma"] == pytest.approx(isat * 1e3, rel=1e-3)
    assert result.figures["ron_ohm"] == pytest.approx(ron, rel=0.02)
    assert 20 < result.figures["model_drain_eff_pct"] < 80


def test_search_splits_the_supplies(cases, tmp_path):
    result = trim_search.run_search(cases / "header.spice", cases / "netlist.spice", tmp_path, 1.8, 1.98,
                                    bench_dir=cases / "bench")
    for name in ("core_block", "net_block", "ontime_block"):
        lines = (tmp_path / f"{name}.sp").read_text().splitlines()
        header = lines.index(f".include {(cases / 'header.spice').resolve()}")
        assert lines.index(".param vdd_pa=1.98") == header + 2
    assert lines[-2] == ".param duty=0.5 spread=0"
    isat, ron = series_switch(1.8, 1.98)
    # the drain's 0.18 V more adds 0.6 % to the saturated current
    assert result.figures["isat_ma"] == pytest.approx(isat * 1e3, rel=1e-3)
    assert result.figures["isat_ma"] > 1.004 * series_switch(1.8)[0] * 1e3
    assert result.figures["ron_ohm"] == pytest.approx(ron, rel=0.02)


def test_drain_follows_vdd_pa_and_gate_follows_vdd(cases):
    data = trim_search.parse_block_output(good_text(cases))
    both = {pair: trim_search.pair_solver(data, *pair, 0.5)(4, 3) for pair in ((1.62, 1.98), (1.98, 1.62), (1.8, 1.98))}
    direct = classe.solve_cascode(1.98, **trim_search.model_inputs(data, 1.62, 3, 4))
    assert both[1.62, 1.98].p_out_dbm == pytest.approx(direct.p_out_dbm, abs=1e-9)
    assert both[1.62, 1.98].v_on_v == pytest.approx(direct.v_on_v, abs=1e-9)
    # the measured gate wave is the same at either logic supply, which moves only its turn-on threshold
    assert both[1.8, 1.98].p_out_dbm == pytest.approx(both[1.62, 1.98].p_out_dbm, abs=1e-6)
    assert both[1.8, 1.98].v_on_v != pytest.approx(both[1.62, 1.98].v_on_v, abs=1e-3)
    assert both[1.62, 1.98].p_out_dbm > both[1.98, 1.62].p_out_dbm + 0.5
    assert both[1.62, 1.98].v_peak_v > both[1.98, 1.62].v_peak_v + 0.5


@pytest.mark.parametrize("environ, supplies", [
    ({"SIGNOFF_VDD": "1.8"}, (1.8, 1.8)),
    ({"SIGNOFF_VDD": "1.62", "SIGNOFF_VDD_PA": "1.98"}, (1.62, 1.98)),
    ({"SIGNOFF_VDD": "1.98", "SIGNOFF_VDD_PA": "1.62"}, (1.98, 1.62)),
])
def test_supplies_from_environment(environ, supplies):
    assert trim_search.supplies_from_env(environ) == supplies


@pytest.mark.parametrize("environ, error", [
    ({}, RuntimeError),
    ({"SIGNOFF_VDD_PA": "1.98"}, RuntimeError),
    ({"SIGNOFF_VDD": "1.8v"}, ValueError),
    ({"SIGNOFF_VDD": "1.8", "SIGNOFF_VDD_PA": ""}, ValueError),
    ({"SIGNOFF_VDD": "1.8", "SIGNOFF_VDD_PA": "x1.98"}, ValueError),
    ({"SIGNOFF_VDD": "1.8", "SIGNOFF_VDD_PA": "nan"}, ValueError),
    ({"SIGNOFF_VDD": "1.8", "SIGNOFF_VDD_PA": "-1.98"}, ValueError),
    ({"SIGNOFF_VDD": "0", "SIGNOFF_VDD_PA": "1.98"}, ValueError),
])
def test_bad_supplies_fail(environ, error):
    with pytest.raises(error):
        trim_search.supplies_from_env(environ)


@pytest.mark.parametrize("environ, drive", [
    ({}, (0.5, None)),
    ({"SIGNOFF_DUTY": "0.4"}, (0.4, None)),
    ({"SIGNOFF_DUTY": "0.6", "SIGNOFF_ONTIME_CODE": "7"}, (0.6, 7)),
    ({"SIGNOFF_ONTIME_CODE": "0"}, (0.5, 0)),
    ({"SIGNOFF_ONTIME_CODE": "7.0"}, (0.5, 7)),
])
def test_drive_from_environment(environ, drive):
    assert trim_search.drive_from_env(environ) == drive


@pytest.mark.parametrize("environ", [
    {"SIGNOFF_DUTY": "40"}, {"SIGNOFF_DUTY": "0.25"}, {"SIGNOFF_DUTY": ""}, {"SIGNOFF_DUTY": "nan"},
    {"SIGNOFF_ONTIME_CODE": "8"}, {"SIGNOFF_ONTIME_CODE": "-1"}, {"SIGNOFF_ONTIME_CODE": "3.5"},
    {"SIGNOFF_ONTIME_CODE": ""}, {"SIGNOFF_ONTIME_CODE": "inf"}, {"SIGNOFF_ONTIME_CODE": "7.5"},
])
def test_bad_drive_settings_fail(environ):
    with pytest.raises(ValueError):
        trim_search.drive_from_env(environ)


def test_search_refuses_a_width_at_another_duty(cases, tmp_path):
    with pytest.raises(ValueError, match="at duty 0.6"):
        trim_search.run_search(cases / "header.spice", cases / "netlist.spice", tmp_path, 1.8, 1.8, duty=0.6,
                               bench_dir=cases / "bench")


def test_supply_param_reaches_the_deck(cases, tmp_path):
    body = "vpa pa 0 {vdd_pa}\nrpa pa 0 1k\n.control\nop\nlet pa_v = v(pa)\necho pa_v $&pa_v\n.endc"
    deck = trim_search.block_deck("supply", cases / "header.spice", cases / "netlist.spice", body, 1.98)
    assert "pa_v 1.98" in spice.run(deck, tmp_path)
    for value in (0.0, -1.8, float("nan")):
        with pytest.raises(ValueError):
            trim_search.supply_param(value)


def test_command_prints_only_figures(cases, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(trim_search, "BENCH_DIR", cases / "bench")
    monkeypatch.setenv("SIGNOFF_HEADER", str(cases / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert trim_search.main() == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["trim_code", "ontime_code", "ontime_pct", "cdrain_code0_ff", "cdrain_code7_ff", "trim_step_ff", "isat_ma", "ron_ohm",
                     "model_drain_eff_pct", "model_pout_dbm", "zdrain_norm_h2", "zdrain_norm_h3", "zdrain_norm_h4",
                     "zdrain_norm_h5"]
    assert all(re.fullmatch(r"\w+ = [-+0-9.e]+", line) for line in lines)


def test_command_fails_without_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trim_search.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_HEADER" in captured.err


def test_command_fails_on_failed_simulation(cases, tmp_path, monkeypatch, capsys):
    bench = tmp_path / "bench"
    bench.mkdir()
    (bench / "core_block.sp").write_text("xbad a b no_such_block\n")
    (bench / "net_block.sp").write_text((cases / "bench" / "net_block.sp").read_text())
    monkeypatch.setattr(trim_search, "BENCH_DIR", bench)
    monkeypatch.setenv("SIGNOFF_HEADER", str(cases / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert trim_search.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "ngspice" in captured.err


def test_zdrain_norm_known_networks():
    c = 120e-15
    w3 = 3 * 2 * math.pi * 2.4e9
    # an open network leaves the shunt alone, an equal capacitor halves it, a resonant coil raises it
    assert trim_search.zdrain_norm(1e15, 3, c) == pytest.approx(1.0, rel=1e-6)
    assert trim_search.zdrain_norm(1 / (1j * w3 * c), 3, c) == pytest.approx(0.5, rel=1e-6)
    assert trim_search.zdrain_norm(1j * w3 * 1.0 / (w3 ** 2 * c) + 10.0, 3, c) > 10
