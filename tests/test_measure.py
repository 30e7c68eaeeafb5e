import numpy as np
import pytest

from model import measure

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


def test_second_harmonic_level():
    t = nonuniform_time(12)
    v = np.cos(2 * np.pi * F0 * t) + 0.01 * np.cos(2 * np.pi * 2 * F0 * t) + 0.1 * np.cos(2 * np.pi * 3 * F0 * t)
    assert measure.harmonic_dbc(t, v, 2) == pytest.approx(-40.0, abs=0.05)
    assert measure.harmonic_dbc(t, v, 3) == pytest.approx(-20.0, abs=0.05)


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
