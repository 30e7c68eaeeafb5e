"""Waveform measurements of the amplifier benches.

Records may have non-uniform time steps. Each measurement resamples its
window uniformly by linear interpolation over whole periods of f0. The window
ends at the record's end unless t_end places it earlier.
"""

from typing import NamedTuple

import numpy as np

F0 = 2.4e9
SAMPLES_PER_PERIOD = 512


def _check_record(t, *signals):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("time must be a 1-D array of at least 2 samples")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != t.shape:
            raise ValueError(f"signal length {signal.size} does not match time length {t.size}")
        arrays.append(signal)
    for array in (t, *arrays):
        if not np.all(np.isfinite(array)):
            raise ValueError("record holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, arrays


def _check_periods(periods):
    if int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a positive whole number, not {periods}")
    return int(periods)


def _window(t, t_start, periods, f0):
    """Uniform sample times over whole periods from t_start, endpoint excluded."""
    count = periods * SAMPLES_PER_PERIOD
    t_end = t_start + periods / f0
    # a relative slack of 1e-9 absorbs the rounding of printed time points
    slack = 1e-9 * max(abs(t[-1]), 1.0 / f0)
    if t_start < t[0] - slack or t_end > t[-1] + slack:
        raise ValueError(
            f"record {t[0]:.4g} to {t[-1]:.4g} s does not hold {periods} period(s) from {t_start:.4g} s"
        )
    return t_start + np.arange(count) / (SAMPLES_PER_PERIOD * f0)


def _last_periods_start(t, periods, f0, t_end=None):
    end = t[-1] if t_end is None else float(t_end)
    if not np.isfinite(end) or end > t[-1] or end <= t[0]:
        raise ValueError(f"window end {end:.4g} s lies outside the record {t[0]:.4g} to {t[-1]:.4g} s")
    return end - periods / f0


def _harmonic(samples, sample_times, f0, harmonic):
    phase = np.exp(-2j * np.pi * harmonic * f0 * sample_times)
    scale = 1.0 if harmonic == 0 else 2.0
    return scale * np.mean(samples * phase)


def fourier(t, y, f0=F0, periods=10, harmonic=1, t_end=None):
    """Complex amplitude of a harmonic over the last whole periods (peak, phase against t = 0)."""
    t, (y,) = _check_record(t, y)
    periods = _check_periods(periods)
    if int(harmonic) != harmonic or harmonic < 0:
        raise ValueError(f"harmonic must be a whole number >= 0, not {harmonic}")
    grid = _window(t, _last_periods_start(t, periods, f0, t_end), periods, f0)
    return _harmonic(np.interp(grid, t, y), grid, f0, int(harmonic))


def output_power_dbm(t, v, f0=F0, periods=10, rload=50.0, t_end=None):
    """Fundamental power of v into rload, in dBm."""
    if not rload > 0:
        raise ValueError(f"load resistance must be positive, not {rload}")
    amplitude = abs(fourier(t, v, f0, periods, 1, t_end))
    power_w = 0.5 * amplitude**2 / rload
    if power_w <= 0:
        raise ValueError("no fundamental in the record")
    return 10.0 * np.log10(power_w / 1e-3)


def harmonic_dbc(t, v, n=2, f0=F0, periods=10, t_end=None):
    """Level of harmonic n relative to the fundamental, in dBc."""
    if int(n) != n or n < 2:
        raise ValueError(f"harmonic must be a whole number >= 2, not {n}")
    fundamental = abs(fourier(t, v, f0, periods, 1, t_end))
    if fundamental == 0:
        raise ValueError("no fundamental in the record")
    return 20.0 * np.log10(abs(fourier(t, v, f0, periods, n, t_end)) / fundamental)


def average_power(t, v, i, f0=F0, periods=10, t_end=None):
    """Mean of v*i over the last whole periods, in W.

    The current is taken as given, so a supply current that is positive when
    the supply delivers power gives a positive figure.
    """
    t, (v, i) = _check_record(t, v, i)
    periods = _check_periods(periods)
    grid = _window(t, _last_periods_start(t, periods, f0, t_end), periods, f0)
    return float(np.mean(np.interp(grid, t, v) * np.interp(grid, t, i)))


def alternating_power(t, v, i, f0=F0, periods=10, t_end=None):
    """Mean of v*i over the last whole periods less the product of the means, in W.

    This is the power carried at f0 and its harmonics, without the DC term.
    """
    t, (v, i) = _check_record(t, v, i)
    periods = _check_periods(periods)
    grid = _window(t, _last_periods_start(t, periods, f0, t_end), periods, f0)
    v_grid, i_grid = np.interp(grid, t, v), np.interp(grid, t, i)
    return float(np.mean(v_grid * i_grid) - np.mean(v_grid) * np.mean(i_grid))


def drain_efficiency_pct(pout_w, pdc_pa_w):
    if not (np.isfinite(pout_w) and np.isfinite(pdc_pa_w)) or pdc_pa_w <= 0:
        raise ValueError(f"drain efficiency needs a positive DC power, got {pdc_pa_w}")
    return 100.0 * pout_w / pdc_pa_w


def pae_pct(pout_w, pin_w, pdc_total_w):
    if not all(np.isfinite([pout_w, pin_w, pdc_total_w])) or pdc_total_w <= 0:
        raise ValueError(f"PAE needs a positive DC power, got {pdc_total_w}")
    return 100.0 * (pout_w - pin_w) / pdc_total_w


def envelope(t, v, f0=F0, t_start=0.0):
    """Fundamental amplitude in each whole period from t_start on.

    Returns the period centres and the amplitudes.
    """
    t, (v,) = _check_record(t, v)
    period = 1.0 / f0
    count = int(np.floor((t[-1] - t_start) * f0 * (1 + 1e-9)))
    if t_start < t[0] or count < 1:
        raise ValueError(f"record {t[0]:.4g} to {t[-1]:.4g} s holds no whole period from {t_start:.4g} s")
    centres = t_start + (np.arange(count) + 0.5) * period
    amplitudes = np.empty(count)
    for index in range(count):
        grid = _window(t, t_start + index * period, 1, f0)
        amplitudes[index] = abs(_harmonic(np.interp(grid, t, v), grid, f0, 1))
    return centres, amplitudes


def crossing_time(t, y, level, rising=True, t_from=None):
    """First time after t_from at which y crosses level in the given direction."""
    t, (y,) = _check_record(t, y)
    start = t[0] if t_from is None else t_from
    above = y >= level
    if rising:
        edges = np.flatnonzero(~above[:-1] & above[1:])
    else:
        edges = np.flatnonzero(above[:-1] & ~above[1:])
    for index in edges:
        crossing = t[index] + (level - y[index]) * (t[index + 1] - t[index]) / (y[index + 1] - y[index])
        if crossing >= start:
            return float(crossing)
    direction = "rising" if rising else "falling"
    raise ValueError(f"no {direction} crossing of {level} after {start:.4g} s")


class TurnOn(NamedTuple):
    time_s: float
    vdrain_v: float
    on_time_pct: float


def switch_turn_on(t, gate, drain, vdd, f0=F0, t_end=None):
    """Drain voltage when the bottom switch turns on, and its on-time as a share of the period.

    Both come from the last period before t_end. Turn-on is the gate's first rising
    crossing of vdd/2 in that period, and the on-time runs from it to the next falling
    crossing, which may lie after t_end but must lie within the record.
    """
    t, (gate, drain) = _check_record(t, gate, drain)
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply must be positive, not {vdd}")
    start = _last_periods_start(t, 1, f0, t_end)
    if start < t[0]:
        raise ValueError(f"record {t[0]:.4g} to {t[-1]:.4g} s does not hold a period before {start + 1 / f0:.4g} s")
    level = 0.5 * vdd

    try:
        rise = crossing_time(t, gate, level, rising=True, t_from=start)
    except ValueError:
        rise = np.inf
    if rise >= start + 1 / f0:
        raise ValueError(f"gate does not rise through {level:.4g} V in the last period from {start:.4g} s")
    fall = crossing_time(t, gate, level, rising=False, t_from=rise)

    return TurnOn(rise, float(np.interp(rise, t, drain)), 100.0 * (fall - rise) * f0)


SETTLE_DB = 1.0
FINAL_PERIODS = 3
MIN_SETTLED_PERIODS = 5


def wake_time_ns(t, v_out, t_en, f0=F0):
    """Time from the enable edge to the start of the period from which the
    per-period envelope stays within 1 dB of its final value, in ns.

    The final value is the mean of the last three periods. The envelope must
    stay settled for at least five periods at the end of the record, so that
    a record which is still moving is not read as settled.
    """
    centres, amplitudes = envelope(t, v_out, f0, t_en)
    if amplitudes.size < FINAL_PERIODS + MIN_SETTLED_PERIODS:
        raise ValueError(f"record holds only {amplitudes.size} periods after enable")
    final = np.mean(amplitudes[-FINAL_PERIODS:])
    if final <= 0:
        raise ValueError("no output at the end of the record")

    with np.errstate(divide="ignore"):
        error_db = np.abs(20.0 * np.log10(amplitudes / final))
    outside = np.flatnonzero(~(error_db <= SETTLE_DB))
    first_settled = 0 if outside.size == 0 else int(outside[-1]) + 1
    if amplitudes.size - first_settled < MIN_SETTLED_PERIODS:
        raise ValueError("output does not settle within 1 dB before the end of the record")
    return (first_settled / f0) * 1e9


MIN_RING_SAMPLES = 5


def ring_mv(t, v, t_from, t_to):
    """Half the peak-to-peak of v between t_from and t_to, in mV."""
    t, (v,) = _check_record(t, v)
    if not t_to > t_from:
        raise ValueError(f"window end {t_to} is not after its start {t_from}")
    if t_from < t[0] or t_to > t[-1]:
        raise ValueError(f"window {t_from:.4g} to {t_to:.4g} s lies outside the record {t[0]:.4g} to {t[-1]:.4g} s")
    inside = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(inside) < MIN_RING_SAMPLES:
        raise ValueError(f"window holds fewer than {MIN_RING_SAMPLES} samples")
    values = np.concatenate([v[inside], np.interp([t_from, t_to], t, v)])
    return 1e3 * 0.5 * (values.max() - values.min())


def logic_level(t, y, vdd, t_from, t_to, tolerance=0.1):
    """Logic value that y holds from t_from to t_to, 0 or 1.

    Every sample of the window must lie within tolerance * vdd of the same rail.
    """
    t, (y,) = _check_record(t, y)
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply must be positive, not {vdd}")
    if not t_to > t_from:
        raise ValueError(f"window end {t_to} is not after its start {t_from}")
    if t_from < t[0] or t_to > t[-1]:
        raise ValueError(f"window {t_from:.4g} to {t_to:.4g} s lies outside the record {t[0]:.4g} to {t[-1]:.4g} s")
    inside = (t >= t_from) & (t <= t_to)
    values = np.concatenate([y[inside], np.interp([t_from, t_to], t, y)])
    margin = tolerance * vdd
    if values.max() <= margin:
        return 0
    if values.min() >= vdd - margin:
        return 1
    raise ValueError(f"level spans {values.min():.4g} to {values.max():.4g} V from {t_from:.4g} to {t_to:.4g} s, "
                     f"not within {margin:.4g} V of one rail")
