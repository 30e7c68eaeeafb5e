import numpy as np
import pytest

from bench import amp
from simulation import measure, waves

F0 = 2.4e9


def nonuniform_time(periods, points_per_period=300, seed=1):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, periods * points_per_period)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t * (periods / F0) / t[-1]


def test_fourier_amplitude_and_harmonic():
    t = nonuniform_time(12)
    v = 1.5 * np.cos(2 * np.pi * F0 * t) + 0.3 * np.sin(2 * np.pi * 3 * F0 * t)
    assert abs(measure.fourier(t, v, F0, 10, 1)) == pytest.approx(1.5, rel=1e-3)
    assert abs(measure.fourier(t, v, F0, 10, 2)) < 1e-3
    assert measure.fourier(t, v, F0, 10, 3) == pytest.approx(-0.3j, abs=1e-3)


def test_output_power_of_known_sine():
    t = nonuniform_time(12)
    v = 1.0 * np.cos(2 * np.pi * F0 * t + 0.4)
    # 1 V peak into 50 ohm is 10 mW
    assert measure.output_power_dbm(t, v) == pytest.approx(10.0, abs=0.01)
    assert measure.output_power_dbm(t, v, rload=100.0) == pytest.approx(10.0 - 3.0103, abs=0.01)


def test_window_end_before_the_record_end():
    t = nonuniform_time(24)
    v = np.where(t < 12 / F0, 1.0, 2.0) * np.cos(2 * np.pi * F0 * t)
    assert measure.output_power_dbm(t, v, periods=10, t_end=12 / F0) == pytest.approx(10.0, abs=0.01)
    assert measure.output_power_dbm(t, v, periods=10) == pytest.approx(10.0 + 6.0206, abs=0.01)
    current = np.where(t < 12 / F0, 0.01, 0.03)
    assert measure.average_power(t, 1.0 + 0 * t, current, t_end=12 / F0) == pytest.approx(0.01, rel=1e-3)
    with pytest.raises(ValueError, match="does not hold"):
        measure.output_power_dbm(t, v, periods=10, t_end=9 / F0)
    with pytest.raises(ValueError, match="outside"):
        measure.output_power_dbm(t, v, periods=10, t_end=25 / F0)


def test_second_harmonic_level():
    t = nonuniform_time(12)
    v = np.cos(2 * np.pi * F0 * t) + 0.01 * np.cos(2 * np.pi * 2 * F0 * t) + 0.1 * np.cos(2 * np.pi * 3 * F0 * t)
    assert measure.harmonic_dbc(t, v, 2) == pytest.approx(-40.0, abs=0.05)
    assert measure.harmonic_dbc(t, v, 3) == pytest.approx(-20.0, abs=0.05)


def test_amp_reports_second_and_third_harmonics(monkeypatch):
    t = np.linspace(0.0, amp.STOP + amp.TAIL, 40000)
    phase = 2 * np.pi * F0 * t
    fake = {
        "time": t,
        "v(rf_out)": np.cos(phase) + 0.2 * np.cos(2 * phase + 0.3) + 0.05 * np.cos(3 * phase - 0.7),
        "v(src)": 0.5 * np.cos(phase),
        "v(rf_in)": 0.25 * np.cos(phase),
        "i(vpa)": np.full_like(t, -0.05),
        "i(vdd)": np.full_like(t, -0.001),
        "v(xpa.drain)": 1.8 * (1 - np.cos(phase)),
        "v(xpa.xcore.gate)": 0.9 * (1 + np.sin(phase - 1.0)),
    }
    monkeypatch.setattr(amp.pa, "run_transient", lambda *args, **kwargs: fake)
    corner = amp.pa.Corner(None, None, None, 1.8, "tt", 1.8)
    figures = amp.transistor_figures(corner, 0)
    assert figures["h2_dbc"] == pytest.approx(20 * np.log10(0.2), abs=0.05)
    assert figures["h3_dbc"] == pytest.approx(20 * np.log10(0.05), abs=0.05)


def test_average_power_and_sign():
    t = nonuniform_time(12)
    v = 1.8 + 0 * t
    current = 0.01 + 0.02 * np.cos(2 * np.pi * F0 * t)
    assert measure.average_power(t, v, current) == pytest.approx(0.018, rel=1e-3)
    assert measure.average_power(t, v, -current) == pytest.approx(-0.018, rel=1e-3)
    # in-phase ripple adds its own power
    ripple = v + 0.5 * np.cos(2 * np.pi * F0 * t)
    assert measure.average_power(t, ripple, current) == pytest.approx(0.018 + 0.005, rel=1e-3)


def test_efficiencies():
    assert measure.drain_efficiency_pct(0.01, 0.025) == pytest.approx(40.0)
    assert measure.pae_pct(0.01, 0.001, 0.03) == pytest.approx(30.0)
    with pytest.raises(ValueError):
        measure.drain_efficiency_pct(0.01, 0.0)
    with pytest.raises(ValueError):
        measure.pae_pct(0.01, 0.001, float("nan"))


def test_bad_records_fail():
    t = nonuniform_time(12)
    v = np.cos(2 * np.pi * F0 * t)
    with pytest.raises(ValueError, match="does not hold"):
        measure.output_power_dbm(t, v, periods=13)
    with pytest.raises(ValueError, match="does not match"):
        measure.output_power_dbm(t, v[:-1])
    broken = v.copy()
    broken[50] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.output_power_dbm(t, broken)
    with pytest.raises(ValueError, match="does not increase"):
        measure.output_power_dbm(t[::-1], v)
    with pytest.raises(ValueError, match="whole number"):
        measure.fourier(t, v, F0, 2.5, 1)


def settling_output(t_en, t_settle, periods=60):
    """Burst whose amplitude jumps from 0.2 to 1.0 at t_settle, after enable at t_en."""
    t = nonuniform_time(periods)
    amplitude = np.where(t < t_settle, 0.2, 1.0)
    amplitude = np.where(t < t_en, 0.0, amplitude)
    return t, amplitude * np.sin(2 * np.pi * F0 * t)


def test_wake_time_of_known_step():
    t_en = 5 / F0
    t, v = settling_output(t_en, t_en + 20 / F0)
    assert measure.wake_time_ns(t, v, t_en) == pytest.approx(20 / F0 * 1e9, abs=1e-6)


def test_wake_time_fails_when_still_moving():
    t_en = 5 / F0
    t, v = settling_output(t_en, 57 / F0)
    with pytest.raises(ValueError, match="does not settle"):
        measure.wake_time_ns(t, v, t_en)
    with pytest.raises(ValueError, match="periods after enable"):
        measure.wake_time_ns(t, v, 54 / F0)


def test_crossing_direction():
    t = np.linspace(0, 10e-9, 1001)
    # en falls through 0.9 V at 3 ns and rises through it at 5 ns
    en = np.interp(t, [0, 2.9e-9, 3.1e-9, 4.9e-9, 5.1e-9, 10e-9], [1.8, 1.8, 0, 0, 1.8, 1.8])
    assert measure.crossing_time(t, en, 0.9, rising=True) == pytest.approx(5e-9)
    assert measure.crossing_time(t, en, 0.9, rising=False) == pytest.approx(3e-9)
    assert measure.crossing_time(t, en, 0.9, rising=False, t_from=1e-9) == pytest.approx(3e-9)
    with pytest.raises(ValueError, match="no falling"):
        measure.crossing_time(t, en, 0.9, rising=False, t_from=4e-9)


def test_ring_window():
    t = np.linspace(0, 100e-9, 20001)
    v = 0.5 + np.where(t < 40e-9, 0.1, 0.002) * np.sin(2 * np.pi * 0.64e9 * t)
    assert measure.ring_mv(t, v, 60e-9, 100e-9) == pytest.approx(2.0, rel=1e-3)
    assert measure.ring_mv(t, v, 0, 40e-9) == pytest.approx(100.0, rel=1e-3)
    with pytest.raises(ValueError, match="outside"):
        measure.ring_mv(t, v, 60e-9, 120e-9)
    with pytest.raises(ValueError, match="fewer than"):
        measure.ring_mv(t, v, 60e-9, 60.01e-9)
    with pytest.raises(ValueError, match="not after"):
        measure.ring_mv(t, v, 80e-9, 60e-9)


def test_logic_level():
    t = np.linspace(0, 100e-9, 1001)
    # low to 40 ns, high after 41 ns, a 0.3 V glitch at 70 ns
    level = np.interp(t, [0, 40e-9, 41e-9, 100e-9], [0.1, 0.1, 1.75, 1.75])
    level = level - np.where(np.abs(t - 70e-9) < 0.2e-9, 0.3, 0.0)
    assert measure.logic_level(t, level, 1.8, 0, 39e-9) == 0
    assert measure.logic_level(t, level, 1.8, 42e-9, 69e-9) == 1
    assert measure.logic_level(t, 1.8 - level, 1.8, 0, 39e-9) == 1
    with pytest.raises(ValueError, match="not within"):
        measure.logic_level(t, level, 1.8, 42e-9, 100e-9)
    with pytest.raises(ValueError, match="not within"):
        measure.logic_level(t, level, 1.8, 30e-9, 50e-9)
    # 0.1 V is within 10 % of 1.8 V but not of 0.9 V
    with pytest.raises(ValueError, match="not within"):
        measure.logic_level(t, level, 0.9, 0, 39e-9)


def test_logic_level_bad_inputs_fail():
    t = np.linspace(0, 100e-9, 1001)
    level = 0 * t
    with pytest.raises(ValueError, match="outside"):
        measure.logic_level(t, level, 1.8, 50e-9, 120e-9)
    with pytest.raises(ValueError, match="not after"):
        measure.logic_level(t, level, 1.8, 60e-9, 50e-9)
    with pytest.raises(ValueError, match="does not match"):
        measure.logic_level(t, level[:-1], 1.8, 0, 50e-9)
    with pytest.raises(ValueError, match="supply"):
        measure.logic_level(t, level, float("nan"), 0, 50e-9)
    broken = level.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.logic_level(t, broken, 1.8, 0, 50e-9)


def gate_square(t, duty, delay, vdd=1.8, edge=20e-12):
    """Trapezoid gate at F0 whose mid-level crossings are exactly duty of a period apart."""
    phase = ((t - delay) * F0) % 1.0
    rise = edge * F0
    return np.interp(phase, [0, rise, duty, duty + rise, 1], [0, vdd, vdd, 0, 0])


def test_turn_on_of_known_gate_and_drain():
    t = nonuniform_time(12, points_per_period=2000)
    delay = 0.3 / F0
    gate = gate_square(t, 0.3, delay)
    drain = 1e9 * t
    # the last period is 11 to 12 periods, so its rising edge starts at 11.3 periods
    t_rise = (11.3 + 20e-12 * F0 / 2) / F0
    result = measure.switch_turn_on(t, gate, drain, 1.8)
    assert result.time_s == pytest.approx(t_rise, abs=0.5e-12)
    assert result.vdrain_v == pytest.approx(1e9 * t_rise, abs=1e-3)
    assert result.on_time_pct == pytest.approx(30.0, abs=0.2)


def test_turn_on_window_end_and_tail():
    t = nonuniform_time(12, points_per_period=2000)
    delay = 0.8 / F0
    gate = gate_square(t, 0.45, delay)
    drain = 1e9 * t
    # the pulse of the period ending at 11 periods starts at 10.8 and ends after it
    result = measure.switch_turn_on(t, gate, drain, 1.8, t_end=11 / F0)
    assert result.time_s * F0 == pytest.approx(10.8 + 10e-12 * F0, abs=1e-3)
    assert result.on_time_pct == pytest.approx(45.0, abs=0.2)
    # in the record's own last period the pulse from 11.8 periods runs past the end
    with pytest.raises(ValueError, match="no falling"):
        measure.switch_turn_on(t, gate, drain, 1.8)
    with pytest.raises(ValueError, match="outside"):
        measure.switch_turn_on(t, gate, drain, 1.8, t_end=13 / F0)


def test_turn_on_takes_the_rising_edge():
    t = nonuniform_time(12, points_per_period=2000)
    delay = 0.3 / F0
    drain = 1e9 * t
    end = 11 / F0
    high = measure.switch_turn_on(t, gate_square(t, 0.3, delay), drain, 1.8, t_end=end)
    # the inverted gate rises where the first one falls
    low = measure.switch_turn_on(t, 1.8 - gate_square(t, 0.3, delay), drain, 1.8, t_end=end)
    assert high.on_time_pct == pytest.approx(30.0, abs=0.2)
    assert low.on_time_pct == pytest.approx(70.0, abs=0.2)
    assert low.time_s - high.time_s == pytest.approx(0.3 / F0, abs=0.5e-12)
    assert low.vdrain_v - high.vdrain_v == pytest.approx(1e9 * 0.3 / F0, abs=1e-3)


def test_turn_on_without_a_crossing_fails():
    t = nonuniform_time(12, points_per_period=2000)
    gate = gate_square(t, 0.3, 0.3 / F0)
    drain = 1e9 * t
    stuck_high = np.where(t > 10.5 / F0, 1.8, gate)
    with pytest.raises(ValueError, match="does not rise"):
        measure.switch_turn_on(t, stuck_high, drain, 1.8)
    stuck_low = np.where(t > 10.5 / F0, 0.0, gate)
    with pytest.raises(ValueError, match="does not rise"):
        measure.switch_turn_on(t, stuck_low, drain, 1.8)
    # a gate that never reaches half the supply has no turn-on either
    with pytest.raises(ValueError, match="does not rise"):
        measure.switch_turn_on(t, 0.4 * gate, drain, 1.8)


def test_turn_on_bad_records_fail(cases):
    t = nonuniform_time(12, points_per_period=2000)
    gate = gate_square(t, 0.3, 0.3 / F0)
    drain = 1e9 * t
    with pytest.raises(ValueError, match="does not match"):
        measure.switch_turn_on(t, gate, drain[:-1], 1.8)
    broken = drain.copy()
    broken[-100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.switch_turn_on(t, gate, broken, 1.8)
    with pytest.raises(ValueError, match="does not increase"):
        measure.switch_turn_on(t[::-1], gate, drain, 1.8)
    with pytest.raises(ValueError, match="does not hold a period"):
        measure.switch_turn_on(t[t < 0.5 / F0], gate[t < 0.5 / F0], drain[t < 0.5 / F0], 1.8)
    with pytest.raises(ValueError, match="supply"):
        measure.switch_turn_on(t, gate, drain, 0.0)
    with pytest.raises(ValueError, match="missing vector"):
        waves.read(cases / "wave_good.txt", ["v(xpa.xcore.gate)"])
    with pytest.raises(ValueError):
        waves.read(cases / "wave_garbled.txt", ["v(xpa.xcore.gate)", "v(xpa.drain)"])


def drain_record(phase):
    """Drain at 1.8 V with 2 V at f0, and 8 mA into the core with 5 mA at f0, phase radians from the voltage."""
    t = nonuniform_time(12)
    v = 1.8 + 2.0 * np.cos(2 * np.pi * F0 * t)
    i_network = -8e-3 + 5e-3 * np.cos(2 * np.pi * F0 * t + phase)
    return t, v, i_network


@pytest.mark.parametrize("phase", [0.3, -0.3, np.pi - 0.3])
def test_alternating_power_leaves_out_the_mean(phase):
    t, v, i_network = drain_record(phase)
    expected = 0.5 * 2.0 * 5e-3 * np.cos(phase)
    assert measure.alternating_power(t, v, i_network) == pytest.approx(expected, rel=1e-3)
    assert measure.average_power(t, v, i_network) == pytest.approx(-1.8 * 8e-3 + expected, rel=1e-3)


def test_drain_budget_of_known_record():
    t, v, i_network = drain_record(0.3)
    into_network = 0.5 * 2.0 * 5e-3 * np.cos(0.3)
    pout_w = 0.8 * into_network
    pdc_pa_w = 1.8 * 8e-3
    budget = amp.drain_budget(t, v, i_network, pdc_pa_w, pout_w, {"periods": 10, "t_end": None})
    assert budget["pswitch_mw"] == pytest.approx((pdc_pa_w - into_network) * 1e3, rel=1e-3)
    assert budget["pdrain_in_mw"] == pytest.approx(into_network * 1e3, rel=1e-3)
    assert budget["pnetwork_mw"] == pytest.approx(0.2 * into_network * 1e3, rel=1e-3)
    assert abs(budget["pbalance_mw"]) < 1e-3 * pdc_pa_w * 1e3


def test_drain_budget_bad_records_fail():
    t, v, i_network = drain_record(0.3)
    window = {"periods": 10, "t_end": None}
    broken = i_network.copy()
    broken[40] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        amp.drain_budget(t, v, broken, 0.0144, 0.004, window)
    with pytest.raises(ValueError, match="does not match"):
        amp.drain_budget(t, v, i_network[:-1], 0.0144, 0.004, window)
    with pytest.raises(ValueError, match="does not hold"):
        amp.drain_budget(t, v, i_network, 0.0144, 0.004, {"periods": 13, "t_end": None})


def test_sensed_top_splits_the_drain(tmp_path, cases):
    path = amp.pa.sensed_top(tmp_path)
    text = path.read_text()
    assert "xnet drain_net rf_out vdd_pa vss pa_net" in text
    assert "vsense drain drain_net 0" in text
    assert "xcore drv drain " in text
    assert text.replace("xnet drain_net", "xnet drain").replace("\nvsense drain drain_net 0", "") == \
        amp.pa.TOP.read_text()
    with pytest.raises(ValueError, match="0 times"):
        amp.pa.sensed_top(tmp_path, cases / "top" / "pa_top_unsensed.spice")
