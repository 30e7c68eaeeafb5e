"""Periodic steady state of the class-E switch node.

The drain voltage is solved by harmonic balance,

    v(t) = v0 + sum_n Re(V_n exp(j n w0 t)),   v0 = VDD - R_choke * I_dc

with Kirchhoff's current law at the drain at every harmonic n >= 1,

    I_sw,n + j n w0 Q_n + V_n / Z_n = 0,

where i_sw(t) = I(g(t), v(t)) is the switch current for the gate drive g and
the drain voltage, q(v) the charge on the drain (the shunt for the trim code,
including what the cascode passes to mid), and Z_n the network's impedance at
the drain (choke included) for the harmonics that it is given at. Above those
the network is taken as open, so the shunt carries the harmonic. The choke's DC
current is the mean switch current, I_dc = mean(i_sw), because the shunt's
current has no mean in steady state.

The losses follow from the waveform:

    P_switch    = mean(v i_sw)
    P_discharge = f0 * integral(v dq_drain, 0, v_on)   the shunt dumped at turn-on
    P_mid       = f0 * integral(v dq_mid, 0, v_on)     mid's charge, lost at turn-on
    P_shunt_r   = sum_n |j n w0 Q_n|^2 R_s / 2         the trim bits' series resistance
    P_network   = sum_n |V_n|^2 Re(1/Z_n) / 2 - P_out
    P_choke     = R_choke * I_dc^2

P_discharge and P_mid are parts of P_switch. The series resistance is small
against the shunt's reactance, so its loss is taken from the lossless waveform
and added to the supply's power.
"""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

F0 = 2.4e9
WAVEFORM_HARMONICS = 128


class LinearSwitch:
    """Switch of constant on-resistance, scaled by a gate weight from 0 to 1."""

    def __init__(self, r_on):
        if not r_on > 0:
            raise ValueError(f"on-resistance must be positive, not {r_on}")
        self.r_on = r_on

    def current(self, gate, v, ripple=0.0):
        return gate * v / self.r_on

    def conductance(self, gate, v, ripple=0.0):
        return gate * np.ones_like(v) / self.r_on


class IVCurve:
    """Measured switch current against drain voltage at full gate, scaled by a gate weight.

    The curve is held at its last current above the measured range (the
    cascode's saturation) and mirrored through the origin below 0 V.
    """

    def __init__(self, vd, id_):
        self.vd, self.id = _monotone_table(vd, id_, "IV curve")
        if self.id[-1] <= 0:
            raise ValueError("IV curve carries no forward current")
        self.v_max = self.vd[-1]
        self._curve = PchipInterpolator(self.vd, self.id)
        self._slope = self._curve.derivative()

    def current(self, gate, v, ripple=0.0):
        magnitude = np.clip(np.abs(v), 0.0, self.v_max)
        return gate * np.sign(v) * self._curve(magnitude)

    def conductance(self, gate, v, ripple=0.0):
        magnitude = np.abs(v)
        slope = np.where(magnitude < self.v_max, self._slope(np.minimum(magnitude, self.v_max)), 0.0)
        return gate * slope

    def saturation_current(self):
        return float(self.id[-1])


class _GateDrainTable:
    """Switch current against gate and drain voltage at one cascode gate voltage.

    Each gate row is a monotone curve in the drain voltage, held above the
    measured range and mirrored below 0 V; rows are interpolated linearly in
    the gate voltage, which is clipped to the measured range.
    """

    def __init__(self, vg, vd, id_, label):
        gates = np.unique(vg)
        if gates.size < 3:
            raise ValueError(f"switch table {label} has {gates.size} gate voltages, at least 3 needed")
        self.gates = gates
        self.rows = []
        for gate in gates:
            row = vg == gate
            drain, current = _monotone_table(vd[row], id_[row], f"switch table {label} at gate {gate:g} V")
            curve = PchipInterpolator(drain, current)
            self.rows.append((drain[-1], curve, curve.derivative()))
        if self.rows[-1][1](self.rows[-1][0]) <= 0:
            raise ValueError(f"switch table {label} carries no forward current at full gate")

    def _rows(self, v, derivative):
        magnitude = np.abs(v)
        values = []
        for v_max, curve, slope in self.rows:
            if derivative:
                values.append(np.where(magnitude < v_max, slope(np.minimum(magnitude, v_max)), 0.0))
            else:
                values.append(np.sign(v) * curve(np.minimum(magnitude, v_max)))
        return np.array(values)

    def evaluate(self, gate, v, derivative=False):
        gate = np.clip(gate, self.gates[0], self.gates[-1])
        index = np.clip(np.searchsorted(self.gates, gate, side="right") - 1, 0, self.gates.size - 2)
        fraction = (gate - self.gates[index]) / (self.gates[index + 1] - self.gates[index])
        rows = self._rows(v, derivative)
        samples = np.arange(np.size(v))
        return (1 - fraction) * rows[index, samples] + fraction * rows[index + 1, samples]

    def saturation_current(self):
        v_max, curve, _ = self.rows[-1]
        return float(curve(v_max))


class SwitchTable:
    """Measured switch current against cascode gate, switch gate and drain voltage.

    The cascode's gate is not held. It follows the drain through the cascode's
    capacitance into the bias block's decoupling, and mid through the cascode's
    gate-source capacitance as the switch turns on and off:
    vcas = vcas_dc + coupling (v - vcas_dc) + ripple(t), with the drain's part
    taken about the supply as the drain's mean and the ripple measured with the
    drain held. The current is linear in vcas between the two measured levels,
    and beyond them.
    """

    def __init__(self, vcas, vg, vd, id_, coupling=0.0):
        arrays = [np.asarray(values, dtype=float) for values in (vcas, vg, vd, id_)]
        if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1:
            raise ValueError("switch table needs matching cascode, gate, drain and current points")
        if not all(np.all(np.isfinite(array)) for array in arrays):
            raise ValueError("switch table holds NaN or infinite values")
        if not (np.isfinite(coupling) and 0 <= coupling < 0.5):
            raise ValueError(f"cascode coupling {coupling} out of range")
        vcas, vg, vd, id_ = arrays
        levels = np.unique(vcas)
        if levels.size != 2:
            raise ValueError(f"switch table has {levels.size} cascode gate voltages, not 2")
        self.levels = levels
        self.tables = [_GateDrainTable(vg[vcas == level], vd[vcas == level], id_[vcas == level],
                                       f"at vcas {level:g} V") for level in levels]
        self.vcas_dc = float(levels[-1])
        self.coupling = float(coupling)

    def _vcas_fraction(self, v, ripple):
        vcas = self.vcas_dc + self.coupling * (v - self.vcas_dc) + ripple
        return (vcas - self.levels[0]) / (self.levels[1] - self.levels[0])

    def current(self, gate, v, ripple=0.0):
        low, high = (table.evaluate(gate, v) for table in self.tables)
        return low + self._vcas_fraction(v, ripple) * (high - low)

    def conductance(self, gate, v, ripple=0.0):
        low, high = (table.evaluate(gate, v) for table in self.tables)
        low_slope, high_slope = (table.evaluate(gate, v, derivative=True) for table in self.tables)
        fraction = self._vcas_fraction(v, ripple)
        fraction_slope = self.coupling / (self.levels[1] - self.levels[0])
        return low_slope + fraction * (high_slope - low_slope) + fraction_slope * (high - low)

    def saturation_current(self):
        return self.tables[-1].saturation_current()


def _monotone_table(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise ValueError(f"{name} needs at least 3 points of matching voltage and value")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{name} holds NaN or infinite values")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{name} repeats a voltage")
    if x[0] < 0:
        raise ValueError(f"{name} must start at or above 0 V")
    if x[0] > 0:
        x, y = np.concatenate([[0.0], x]), np.concatenate([[0.0], y])
    return x, y


class LinearCharge:
    """Shunt of constant capacitance."""

    def __init__(self, capacitance):
        if not capacitance > 0:
            raise ValueError(f"capacitance must be positive, not {capacitance}")
        self.capacitance = capacitance

    def charge(self, v):
        return self.capacitance * np.asarray(v, dtype=float)

    def capacitance_at(self, v):
        return np.full_like(np.asarray(v, dtype=float), self.capacitance)

    def energy_to(self, v_end):
        return 0.5 * self.capacitance * max(v_end, 0.0) ** 2


class ChargeCurve:
    """Measured charge against voltage, from 0 V.

    It is continued with its end slopes outside the measured range. A shunt's
    charge must rise with voltage; a part of it (mid's share) need not.
    """

    def __init__(self, v, q, rising=True):
        self.v, self.q = _monotone_table(v, q, "charge curve")
        if rising and np.any(np.diff(self.q) <= 0):
            raise ValueError("charge curve must rise with voltage")
        self._curve = PchipInterpolator(self.v, self.q)
        self._slope = self._curve.derivative()
        self._end_slopes = (float(self._slope(self.v[0])), float(self._slope(self.v[-1])))

    def charge(self, v):
        v = np.asarray(v, dtype=float)
        low, high = self._end_slopes
        inside = self._curve(np.clip(v, self.v[0], self.v[-1]))
        below = self.q[0] + low * (v - self.v[0])
        above = self.q[-1] + high * (v - self.v[-1])
        return np.where(v < self.v[0], below, np.where(v > self.v[-1], above, inside))

    def capacitance_at(self, v):
        v = np.asarray(v, dtype=float)
        low, high = self._end_slopes
        inside = self._slope(np.clip(v, self.v[0], self.v[-1]))
        return np.where(v < self.v[0], low, np.where(v > self.v[-1], high, inside))

    def energy_to(self, v_end, points=400):
        """Energy stored from 0 V to v_end, the integral of v dq."""
        v = np.linspace(0.0, max(v_end, 0.0), points)
        return float(np.trapezoid(v * self.capacitance_at(v), v))


class GateWeight:
    """Drive as a weight from 0 (off) to 1 (on), on from 0 to duty/f0, linear edges."""

    def __init__(self, duty=0.5, t_edge=30e-12):
        if not 0 < duty < 1 or t_edge < 0:
            raise ValueError(f"duty {duty} or edge {t_edge} out of range")
        self.duty, self.t_edge = duty, t_edge

    def gate(self, t, f0):
        period = 1.0 / f0
        phase = np.mod(t, period)
        on_time = self.duty * period
        inside = np.minimum(phase, on_time - phase)
        outside = -np.minimum(phase - on_time, period - phase)
        distance = np.where(phase < on_time, inside, outside)
        if self.t_edge <= 0:
            return (distance > 0).astype(float)
        return np.clip(0.5 + distance / self.t_edge, 0.0, 1.0)

    def turn_on_time(self, f0):
        return np.mod(-0.5 * self.t_edge, 1.0 / f0)

    def cascode_ripple(self, t, f0):
        return np.zeros_like(t)


class GateWave:
    """Measured gate voltage over one period, repeated, with turn-on at its rise through vdd/2.

    vcas, measured with it, gives the cascode gate's ripple about its mean.
    """

    def __init__(self, t, v, f0, vdd, vcas=None):
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
        vcas = np.full_like(t, vdd) if vcas is None else np.asarray(vcas, dtype=float)
        if t.ndim != 1 or t.shape != v.shape or t.shape != vcas.shape or t.size < 16:
            raise ValueError("gate waveform needs at least 16 samples of matching time and voltages")
        if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.all(np.isfinite(vcas))):
            raise ValueError("gate waveform holds NaN or infinite values")
        if np.any(np.diff(t) <= 0) or t[0] < 0 or t[-1] >= 1.0 / f0:
            raise ValueError("gate waveform must rise in time within one period")
        level = 0.5 * vdd
        above = v > level
        rises = np.flatnonzero(~above & np.roll(above, -1))
        if rises.size != 1:
            raise ValueError(f"gate waveform crosses {level:.3g} V rising {rises.size} times, not once")
        self.t, self.v, self.period = t, v, 1.0 / f0
        self.ripple = vcas - np.mean(vcas)
        k = rises[0]
        t_next = t[k + 1] if k + 1 < t.size else t[0] + self.period
        v_next = v[(k + 1) % t.size]
        self.t_on = float(t[k] + (level - v[k]) * (t_next - t[k]) / (v_next - v[k]))

    def gate(self, t, f0):
        return np.interp(np.mod(t, self.period), self.t, self.v, period=self.period)

    def turn_on_time(self, f0):
        return self.t_on

    def cascode_ripple(self, t, f0):
        return np.interp(np.mod(t, self.period), self.t, self.ripple, period=self.period)


@dataclass
class Network:
    """Drain impedance z and load-to-drain ratio h at n f0, n = 1, 2, ..."""
    z: np.ndarray
    h: np.ndarray
    r_load: float = 50.0
    r_choke_dc: float = 0.0

    def __post_init__(self):
        self.z = np.asarray(self.z, dtype=complex)
        self.h = np.asarray(self.h, dtype=complex)
        if self.z.size < 1 or self.h.size < 2:
            raise ValueError("network data must cover the first harmonic (z) and the second (h)")
        if not (self.r_load > 0 and self.r_choke_dc >= 0):
            raise ValueError("load must be positive and the choke's resistance not negative")


@dataclass
class ClassEResult:
    i_dc_a: float
    p_dc_w: float
    p_out_w: float
    p_switch_w: float
    p_discharge_w: float
    p_mid_w: float
    p_trim_w: float
    p_network_w: float
    p_choke_w: float
    drain_eff_pct: float
    h2_dbc: float
    v_peak_v: float
    v_on_v: float
    v_drain: np.ndarray
    time_s: np.ndarray
    harmonics: np.ndarray

    @property
    def p_out_dbm(self):
        return 10.0 * np.log10(self.p_out_w / 1e-3)


class _Grid:
    """Time samples of one period and the real Fourier basis of the drain harmonics."""

    def __init__(self, f0, harmonics):
        samples = 4 * harmonics
        self.f0 = f0
        self.omega = 2 * np.pi * f0
        self.time = np.arange(samples) / (samples * f0)
        self.n = np.arange(1, harmonics + 1)
        angle = self.omega * np.outer(self.time, self.n)
        self.basis = np.hstack([np.cos(angle), -np.sin(angle)])
        self.projection = (2.0 / samples) * np.vstack([np.cos(angle).T, -np.sin(angle).T])
        rate = self.n * self.omega
        zero = np.zeros((harmonics, harmonics))
        self.derivative = np.block([[zero, -np.diag(rate)], [np.diag(rate), zero]])

    def admittance_block(self, network):
        admittance = np.zeros(self.n.size, dtype=complex)
        given = min(self.n.size, network.z.size)
        admittance[:given] = 1.0 / network.z[:given]
        return np.block([
            [np.diag(admittance.real), -np.diag(admittance.imag)],
            [np.diag(admittance.imag), np.diag(admittance.real)],
        ])


def _solve_waveform(v0, grid, switch, gate, ripple, shunt, admittance_block, start):
    """Newton iterations on the real and imaginary drain harmonics."""
    unknowns = start.copy()

    def residual(values):
        v = v0 + grid.basis @ values
        switch_part = grid.projection @ switch.current(gate, v, ripple)
        shunt_part = grid.derivative @ (grid.projection @ shunt.charge(v))
        return switch_part + shunt_part + admittance_block @ values

    error = residual(unknowns)
    for _ in range(200):
        v = v0 + grid.basis @ unknowns
        jacobian = (grid.projection @ (switch.conductance(gate, v, ripple)[:, None] * grid.basis)
                    + grid.derivative @ (grid.projection @ (shunt.capacitance_at(v)[:, None] * grid.basis))
                    + admittance_block)
        step = np.linalg.solve(jacobian, -error)

        # halve the step until the residual falls, since the clipped curve can overshoot
        scale = 1.0
        while True:
            trial = unknowns + scale * step
            trial_error = residual(trial)
            if np.linalg.norm(trial_error) < np.linalg.norm(error) or scale < 1e-4:
                break
            scale *= 0.5
        unknowns, error = trial, trial_error
        if np.max(np.abs(scale * step)) < 1e-9 * max(1.0, v0):
            return unknowns
    raise RuntimeError("class-E harmonic balance did not converge")


def solve(vdd, shunt, network, switch, drive=None, mid=None, r_series=0.0, f0=F0,
          harmonics=WAVEFORM_HARMONICS):
    """Periodic steady state of the drain and the figures that follow from it.

    shunt is the drain's charge curve or capacitance (a number), mid the part
    of it that the cascode passes to mid (None for none), r_series the shunt's
    series resistance at f0.
    """
    if not vdd > 0:
        raise ValueError(f"supply must be positive, not {vdd}")
    if not isinstance(shunt, (LinearCharge, ChargeCurve)):
        shunt = LinearCharge(shunt)
    if r_series < 0:
        raise ValueError(f"series resistance must not be negative, not {r_series}")
    drive = GateWeight() if drive is None else drive

    grid = _Grid(f0, harmonics)
    admittance_block = grid.admittance_block(network)
    gate = drive.gate(grid.time, f0)
    ripple = drive.cascode_ripple(grid.time, f0)

    # the choke's DC drop moves the mean drain voltage, found by fixed point
    unknowns = np.zeros(2 * harmonics)
    i_dc = 0.0
    for _ in range(50):
        v0 = vdd - network.r_choke_dc * i_dc
        unknowns = _solve_waveform(v0, grid, switch, gate, ripple, shunt, admittance_block, unknowns)
        v = v0 + grid.basis @ unknowns
        i_dc_new = float(np.mean(switch.current(gate, v, ripple)))
        converged = abs(i_dc_new - i_dc) <= 1e-9 + 1e-7 * abs(i_dc_new)
        i_dc = i_dc_new
        if network.r_choke_dc == 0 or converged:
            break
    else:
        raise RuntimeError("choke DC drop did not converge")

    # output and harmonic
    drain = unknowns[:harmonics] + 1j * unknowns[harmonics:]
    load = network.h[:2] * drain[:2]
    p_out = 0.5 * abs(load[0]) ** 2 / network.r_load
    with np.errstate(divide="ignore"):
        h2_dbc = 20.0 * np.log10(abs(load[1]) / abs(load[0]))

    # losses
    given = min(harmonics, network.z.size)
    p_into_network = float(np.sum(0.5 * np.abs(drain[:given]) ** 2 * np.real(1.0 / network.z[:given])))
    charge = grid.projection @ shunt.charge(v)
    shunt_current = grid.n * grid.omega * np.abs(charge[:harmonics] + 1j * charge[harmonics:])
    p_trim = float(0.5 * np.sum(shunt_current**2) * r_series)
    p_switch = float(np.mean(v * switch.current(gate, v, ripple)))

    fine_time = np.arange(8 * grid.time.size) / (8 * grid.time.size * f0)
    fine_v = v0 + np.real(np.exp(1j * grid.omega * np.outer(fine_time, grid.n)) @ drain)
    t_on = drive.turn_on_time(f0)
    v_on = float(v0 + np.real(np.exp(1j * grid.omega * grid.n * t_on) @ drain))

    e_total = shunt.energy_to(v_on)
    e_mid = mid.energy_to(v_on) if mid is not None else 0.0
    p_dc = vdd * i_dc

    return ClassEResult(
        i_dc_a=i_dc, p_dc_w=p_dc, p_out_w=p_out, p_switch_w=p_switch,
        p_discharge_w=f0 * (e_total - e_mid), p_mid_w=f0 * e_mid, p_trim_w=p_trim,
        p_network_w=p_into_network - p_out, p_choke_w=network.r_choke_dc * i_dc**2,
        drain_eff_pct=100.0 * p_out / (p_dc + p_trim), h2_dbc=float(h2_dbc),
        v_peak_v=float(fine_v.max()), v_on_v=v_on,
        v_drain=fine_v, time_s=fine_time, harmonics=drain,
    )
