"""Periodic steady state of the class-E switch node.

The drain voltage is solved by harmonic balance,

    v(t) = v0 + sum_n Re(V_n exp(j n w0 t)),   v0 = VDD - R_choke * I_dc

with Kirchhoff's current law at the drain at every harmonic n >= 1,

    I_sw,n + j n w0 Q_n + V_n / Z_n = 0,

where q(v) is the drain's charge (the shunt for the trim code) and Z_n the
network's impedance at the drain (choke included) at the harmonics that it is
given at. Above those the network is taken as open, so the shunt carries the
harmonic. The choke's DC current is the mean switch current, because the
shunt's current has no mean in steady state.

The switch is either ideal (solve), or the measured cascode over the bottom
switch with mid between them (solve_cascode), which adds at mid

    i_c(vd, vm, vcas) - i_b(vg, vm) - dq_m/dt = 0   at DC and every harmonic,

with the switch's drain and mid charges q_sd(vd, vm) and q_m(vd, vm) over both
voltages, so the capacitance from the drain to mid lies in both. The drain
carries q(v) + q_sd(vd, vm).

The losses follow from the waveform:

    P_switch    = mean(v i_sw) + mean(v dq_sd/dt)
    P_discharge = f0 * integral(v dq, 0, v_on)        the shunt dumped at turn-on
    P_mid       = f0 * integral(v dq_m, 0, v_mid_on)  mid's charge, dumped at turn-on
    P_shunt_r   = sum_n |j n w0 Q_n|^2 R_s / 2        the trim bits' series resistance
    P_network   = sum_n |V_n|^2 Re(1/Z_n) / 2 - P_out
    P_choke     = R_choke * I_dc^2

P_discharge and P_mid are parts of P_switch. The series resistance is small
against the shunt's reactance, so its loss is taken from the lossless waveform
and added to the supply's power.
"""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator, RectBivariateSpline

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
    charge must rise with voltage; a code's bank charge over code 0's need not.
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
    state: np.ndarray = None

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


def _newton(residual, jacobian, start, tolerance, what, iterations=300):
    """Damped Newton iterations from start until the step falls below tolerance."""
    x = start.copy()
    error = residual(x)
    for _ in range(iterations):
        try:
            step = np.linalg.solve(jacobian(x), -error)
        except np.linalg.LinAlgError:
            step = np.linalg.lstsq(jacobian(x), -error, rcond=None)[0]

        # halve the step until the residual falls, since the clipped curves can overshoot
        scale = 1.0
        while True:
            trial = x + scale * step
            trial_error = residual(trial)
            if np.linalg.norm(trial_error) < np.linalg.norm(error) or scale < 1e-4:
                break
            scale *= 0.5
        x, error = trial, trial_error
        if np.max(np.abs(scale * step)) < tolerance:
            return x
    raise RuntimeError(f"harmonic balance of {what} did not converge")


def _solve_waveform(v0, grid, switch, gate, ripple, shunt, admittance_block, start):
    """Newton iterations on the real and imaginary drain harmonics."""

    def residual(values):
        v = v0 + grid.basis @ values
        switch_part = grid.projection @ switch.current(gate, v, ripple)
        shunt_part = grid.derivative @ (grid.projection @ shunt.charge(v))
        return switch_part + shunt_part + admittance_block @ values

    def jacobian(values):
        v = v0 + grid.basis @ values
        return (grid.projection @ (switch.conductance(gate, v, ripple)[:, None] * grid.basis)
                + grid.derivative @ (grid.projection @ (shunt.capacitance_at(v)[:, None] * grid.basis))
                + admittance_block)

    return _newton(residual, jacobian, start, 1e-9 * max(1.0, v0), "the drain")


def _checked(vdd, shunt, r_series):
    if not vdd > 0:
        raise ValueError(f"supply must be positive, not {vdd}")
    if r_series < 0:
        raise ValueError(f"series resistance must not be negative, not {r_series}")
    return shunt if isinstance(shunt, (LinearCharge, ChargeCurve)) else LinearCharge(shunt)


def _result(vdd, v0, i_dc, drain, switch_power, shunt, network, grid, drive, r_series, p_mid=0.0,
            switch_charge=None):
    """Output, harmonic and losses of a solved drain waveform."""
    harmonics = grid.n.size
    load = network.h[:2] * drain[:2]
    p_out = 0.5 * abs(load[0]) ** 2 / network.r_load
    with np.errstate(divide="ignore"):
        h2_dbc = 20.0 * np.log10(abs(load[1]) / abs(load[0]))

    # losses
    given = min(harmonics, network.z.size)
    p_into_network = float(np.sum(0.5 * np.abs(drain[:given]) ** 2 * np.real(1.0 / network.z[:given])))
    v = v0 + grid.basis @ np.concatenate([drain.real, drain.imag])
    # the series resistance is the whole drain's, so the switch's drain charge passes it too
    total_charge = shunt.charge(v) if switch_charge is None else shunt.charge(v) + switch_charge
    charge = grid.projection @ total_charge
    shunt_current = grid.n * grid.omega * np.abs(charge[:harmonics] + 1j * charge[harmonics:])
    p_trim = float(0.5 * np.sum(shunt_current**2) * r_series)

    # waveform and turn-on
    fine_time = np.arange(8 * grid.time.size) / (8 * grid.time.size * grid.f0)
    fine_v = v0 + np.real(np.exp(1j * grid.omega * np.outer(fine_time, grid.n)) @ drain)
    t_on = drive.turn_on_time(grid.f0)
    v_on = float(v0 + np.real(np.exp(1j * grid.omega * grid.n * t_on) @ drain))
    p_dc = vdd * i_dc

    return ClassEResult(
        i_dc_a=i_dc, p_dc_w=p_dc, p_out_w=p_out, p_switch_w=switch_power,
        p_discharge_w=grid.f0 * shunt.energy_to(v_on), p_mid_w=p_mid, p_trim_w=p_trim,
        p_network_w=p_into_network - p_out, p_choke_w=network.r_choke_dc * i_dc**2,
        drain_eff_pct=100.0 * p_out / (p_dc + p_trim), h2_dbc=float(h2_dbc),
        v_peak_v=float(fine_v.max()), v_on_v=v_on,
        v_drain=fine_v, time_s=fine_time, harmonics=drain,
    )


def solve(vdd, shunt, network, switch, drive=None, r_series=0.0, f0=F0, harmonics=WAVEFORM_HARMONICS):
    """Periodic steady state of the drain with a switch of one node, and its figures.

    shunt is the drain's charge curve or capacitance (a number), r_series the
    shunt's series resistance at f0.
    """
    shunt = _checked(vdd, shunt, r_series)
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

    drain = unknowns[:harmonics] + 1j * unknowns[harmonics:]
    switch_power = float(np.mean(v * switch.current(gate, v, ripple)))
    return _result(vdd, v0, i_dc, drain, switch_power, shunt, network, grid, drive, r_series)


class _Grid2D:
    """Interpolating spline of a current over a regular grid."""

    def __init__(self, x, y, current, label):
        points = {}
        for xi, yi, ci in zip(x, y, current):
            points[round(float(xi), 9), round(float(yi), 9)] = float(ci)
        xs = np.array(sorted({key[0] for key in points}))
        ys = np.array(sorted({key[1] for key in points}))
        if xs.size < 4 or ys.size < 4:
            raise ValueError(f"{label} needs at least 4 values of each voltage, has {xs.size} and {ys.size}")
        missing = [(a, b) for a in xs for b in ys if (a, b) not in points]
        if missing:
            raise ValueError(f"{label} lacks {len(missing)} grid points, first at {missing[0]}")
        values = np.array([[points[a, b] for b in ys] for a in xs])
        self.x_range = (xs[0], xs[-1])
        self.y_range = (ys[0], ys[-1])
        self.spline = RectBivariateSpline(xs, ys, values, kx=3, ky=3)

    def evaluate(self, x, y, dx=0, dy=0):
        """Value or first slope, continued linearly outside the grid with the edge's slopes."""
        inside_x = np.clip(x, *self.x_range)
        inside_y = np.clip(y, *self.y_range)
        slope_x = self.spline.ev(inside_x, inside_y, dx=1)
        slope_y = self.spline.ev(inside_x, inside_y, dy=1)
        if dx:
            return slope_x
        if dy:
            return slope_y
        return self.spline.ev(inside_x, inside_y) + slope_x * (x - inside_x) + slope_y * (y - inside_y)


class NodeCharges:
    """Drain and mid charges over both voltages, from their measured slopes on a grid.

    drain_slopes holds (vd, vm, dq_d/dvd, dq_m/dvd) at every grid point, mid_slopes
    (vm, dq_d/dvm, dq_m/dvm) along vd = 0, all in F. Each charge is integrated up mid
    at vd = 0 and then along the drain, and is 0 at 0 V.
    """

    def __init__(self, drain_slopes, mid_slopes):
        vd, vm, c_dd, c_md = (np.asarray(values, dtype=float) for values in zip(*drain_slopes))
        start_vm, c_dm, c_mm = (np.asarray(values, dtype=float) for values in zip(*mid_slopes))
        drain_levels, mid_levels = np.unique(vd), np.unique(vm)
        if drain_levels.size < 4 or mid_levels.size < 4:
            raise ValueError(f"charge grid needs at least 4 values of each voltage, has "
                             f"{drain_levels.size} and {mid_levels.size}")
        if drain_levels[0] != 0 or mid_levels[0] != 0:
            raise ValueError("charge grid must start at 0 V on both voltages")
        if drain_levels.size * mid_levels.size != vd.size:
            raise ValueError(f"charge grid lacks {drain_levels.size * mid_levels.size - vd.size} points")
        order = np.argsort(start_vm)
        if not np.array_equal(start_vm[order], mid_levels):
            raise ValueError("slopes against mid must lie at the grid's mid voltages")
        if not (np.all(np.isfinite(c_dd)) and np.all(np.isfinite(c_md))
                and np.all(np.isfinite(c_dm)) and np.all(np.isfinite(c_mm))):
            raise ValueError("charge slopes hold NaN or infinite values")
        if np.any(c_dd <= 0) or np.any(c_mm <= 0):
            raise ValueError("a node's charge must rise with its own voltage")

        table = {(a, b): (c, d) for a, b, c, d in zip(vd, vm, c_dd, c_md)}
        if len(table) != vd.size:
            raise ValueError("charge grid repeats a point")
        drain_grid = np.array([[table[a, b][0] for b in mid_levels] for a in drain_levels])
        mid_grid = np.array([[table[a, b][1] for b in mid_levels] for a in drain_levels])
        start_drain = PchipInterpolator(mid_levels, c_dm[order]).antiderivative()(mid_levels)
        start_mid = PchipInterpolator(mid_levels, c_mm[order]).antiderivative()(mid_levels)
        q_drain = np.empty_like(drain_grid)
        q_mid = np.empty_like(mid_grid)
        for column in range(mid_levels.size):
            q_drain[:, column] = start_drain[column] + PchipInterpolator(
                drain_levels, drain_grid[:, column]).antiderivative()(drain_levels)
            q_mid[:, column] = start_mid[column] + PchipInterpolator(
                drain_levels, mid_grid[:, column]).antiderivative()(drain_levels)
        a, b = np.meshgrid(drain_levels, mid_levels, indexing="ij")
        self.drain = _Grid2D(a.ravel(), b.ravel(), q_drain.ravel(), "drain charge")
        self.mid = _Grid2D(a.ravel(), b.ravel(), q_mid.ravel(), "mid charge")

    def charges(self, vd, vm):
        """Drain and mid charges and their slopes against vd and vm."""
        return (self.drain.evaluate(vd, vm), self.drain.evaluate(vd, vm, dx=1), self.drain.evaluate(vd, vm, dy=1),
                self.mid.evaluate(vd, vm), self.mid.evaluate(vd, vm, dx=1), self.mid.evaluate(vd, vm, dy=1))

    def drain_energy_to(self, vd_end, vm, points=400):
        v = np.linspace(0.0, max(vd_end, 0.0), points)
        return float(np.trapezoid(v * self.drain.evaluate(v, np.full_like(v, vm), dx=1), v))

    def mid_energy_to(self, vm_end, vd, points=400):
        v = np.linspace(0.0, max(vm_end, 0.0), points)
        return float(np.trapezoid(v * self.mid.evaluate(np.full_like(v, vd), v, dy=1), v))


class CascodeSwitch:
    """Bottom switch under a cascode, each from its own measured table, with mid between them.

    The cascode carries i_c(vd, vm, vcas) from the drain to mid, the bottom
    switch i_b(vg, vm) from mid to ground, and charges (NodeCharges) hold the
    drain's and mid's charges over both voltages. vcas follows the drain
    through coupling. The bottom switch's current is odd in vm, so a mid
    pulled below ground is pulled back.
    """

    def __init__(self, cascode_points, bottom_points, charges, coupling=0.0):
        vcas, vd, vm, current = (np.asarray(values, dtype=float) for values in zip(*cascode_points))
        levels = np.unique(vcas)
        if levels.size != 2:
            raise ValueError(f"cascode table has {levels.size} vcas levels, not 2")
        if not (np.isfinite(coupling) and 0 <= coupling < 0.5):
            raise ValueError(f"cascode coupling {coupling} out of range")
        if not isinstance(charges, NodeCharges):
            raise ValueError("the switch's charges must be NodeCharges over the drain and mid voltages")
        self.levels = levels
        self.cascode = [_Grid2D(vd[vcas == level], vm[vcas == level], current[vcas == level],
                                f"cascode table at vcas {level:g} V") for level in levels]
        vg, vm_bottom, current_bottom = (np.asarray(values, dtype=float) for values in zip(*bottom_points))
        self.bottom = _Grid2D(vg, vm_bottom, current_bottom, "bottom switch table")
        self.node_charges = charges
        self.vcas_dc = float(levels[-1])
        self.coupling = float(coupling)

    def _fraction(self, vd, ripple):
        vcas = self.vcas_dc + self.coupling * (vd - self.vcas_dc) + ripple
        return (vcas - self.levels[0]) / (self.levels[1] - self.levels[0])

    def cascode_current(self, vd, vm, ripple=0.0, slopes=True):
        """Current and, with slopes, its slopes against vd and vm."""
        low, high = self.cascode
        fraction = self._fraction(vd, ripple)
        at_low, at_high = low.evaluate(vd, vm), high.evaluate(vd, vm)
        current = at_low + fraction * (at_high - at_low)
        if not slopes:
            return current
        low_d, high_d = low.evaluate(vd, vm, dx=1), high.evaluate(vd, vm, dx=1)
        low_m, high_m = low.evaluate(vd, vm, dy=1), high.evaluate(vd, vm, dy=1)
        slope_d = (low_d + fraction * (high_d - low_d)
                   + self.coupling / (self.levels[1] - self.levels[0]) * (at_high - at_low))
        slope_m = low_m + fraction * (high_m - low_m)
        return current, slope_d, slope_m

    def charges(self, vd, vm):
        """The switch's drain and mid charges and their slopes against vd and vm."""
        return self.node_charges.charges(vd, vm)

    def drain_energy_to(self, vd_end, vm):
        return self.node_charges.drain_energy_to(vd_end, vm)

    def mid_energy_to(self, vm_end, vd):
        return self.node_charges.mid_energy_to(vm_end, vd)

    def start_shunt(self, shunt, v_max):
        """The drain's charge with mid at 0 V added to shunt, a one-node stand-in for the start."""
        v = np.linspace(0.0, v_max, 64)
        q = shunt.charge(v) + self.node_charges.drain.evaluate(v, np.zeros_like(v))
        return ChargeCurve(v, q)

    def bottom_current(self, vg, vm):
        """Current and its slope against vm, odd in vm."""
        sign = np.sign(vm)
        magnitude = np.abs(vm)
        return sign * self.bottom.evaluate(vg, magnitude), self.bottom.evaluate(vg, magnitude, dy=1)

    def settled_mid(self, vg, vd, ripple=0.0):
        """Mid where the cascode's current equals the bottom switch's, by bisection."""
        vd = np.asarray(vd, dtype=float)
        low = np.minimum(vd, 0.0)
        high = np.maximum(vd, 0.0)
        for _ in range(36):
            vm = 0.5 * (low + high)
            excess = self.cascode_current(vd, vm, ripple, slopes=False) - self.bottom_current(vg, vm)[0]
            low = np.where(excess > 0, vm, low)
            high = np.where(excess > 0, high, vm)
        return 0.5 * (low + high)

    def dc_current(self, vg, vd, ripple=0.0):
        """Drain current with mid settled."""
        return self.cascode_current(vd, self.settled_mid(vg, vd, ripple), ripple, slopes=False)


class _SettledSwitch:
    """A CascodeSwitch with mid settled at every instant, the start for the two-node solution."""

    def __init__(self, switch):
        self.switch = switch

    def current(self, gate, v, ripple=0.0):
        return self.switch.dc_current(gate, v, ripple)

    def conductance(self, gate, v, ripple=0.0):
        step = 1e-3
        return (self.current(gate, v + step, ripple) - self.current(gate, v - step, ripple)) / (2 * step)


def solve_cascode(vdd, shunt, network, switch, drive, r_series=0.0, f0=F0, harmonics=WAVEFORM_HARMONICS,
                  start=None):
    """Periodic steady state of the drain and mid with a CascodeSwitch, and its figures.

    shunt is the charge that the drain holds beside the switch's own (the
    bank's for the code over code 0's), which the switch's NodeCharges hold.
    Kirchhoff's law at mid holds at DC too, which sets mid's mean. start is an
    earlier result of a nearby circuit, whose state the Newton iterations
    start from.
    """
    shunt = _checked(vdd, shunt, r_series)
    grid = _Grid(f0, harmonics)
    size = 2 * harmonics
    admittance_block = grid.admittance_block(network)
    gate = drive.gate(grid.time, f0)
    ripple = drive.cascode_ripple(grid.time, f0)
    mean_row = np.full(grid.time.size, 1.0 / grid.time.size)

    def voltages(x, v0):
        return v0 + grid.basis @ x[:size], x[size] + grid.basis @ x[size + 1:]

    def residual(x, v0):
        vd, vm = voltages(x, v0)
        i_c = switch.cascode_current(vd, vm, ripple)[0]
        i_b = switch.bottom_current(gate, vm)[0]
        q_d, _, _, q_m, _, _ = switch.charges(vd, vm)
        drain = (grid.projection @ i_c + grid.derivative @ (grid.projection @ (shunt.charge(vd) + q_d))
                 + admittance_block @ x[:size])
        mid_dc = mean_row @ (i_c - i_b)
        mid = grid.projection @ (i_c - i_b) - grid.derivative @ (grid.projection @ q_m)
        return np.concatenate([drain, [mid_dc], mid])

    def jacobian(x, v0):
        vd, vm = voltages(x, v0)
        _, gc_d, gc_m = switch.cascode_current(vd, vm, ripple)
        _, gb_m = switch.bottom_current(gate, vm)
        _, qd_d, qd_m, _, qm_d, qm_m = switch.charges(vd, vm)
        c_d = shunt.capacitance_at(vd) + qd_d
        with_dc = np.hstack([np.ones((grid.time.size, 1)), grid.basis])
        top_d = (grid.projection @ (gc_d[:, None] * grid.basis)
                 + grid.derivative @ (grid.projection @ (c_d[:, None] * grid.basis)) + admittance_block)
        top_m = (grid.projection @ (gc_m[:, None] * with_dc)
                 + grid.derivative @ (grid.projection @ (qd_m[:, None] * with_dc)))
        mid_rows = np.vstack([mean_row, grid.projection])
        derivative = np.vstack([np.zeros((1, size)), grid.derivative])
        bottom_d = (mid_rows @ (gc_d[:, None] * grid.basis)
                    - derivative @ (grid.projection @ (qm_d[:, None] * grid.basis)))
        bottom_m = (mid_rows @ ((gc_m - gb_m)[:, None] * with_dc)
                    - derivative @ (grid.projection @ (qm_m[:, None] * with_dc)))
        return np.block([[top_d, top_m], [bottom_d, bottom_m]])

    def settled_start():
        settled = solve(vdd, switch.start_shunt(shunt, 4 * vdd), network, _SettledSwitch(switch), drive, f0=f0,
                        harmonics=harmonics)
        start_d = np.concatenate([settled.harmonics.real, settled.harmonics.imag])
        mid = switch.settled_mid(gate, vdd + grid.basis @ start_d, ripple)
        return np.concatenate([start_d, [np.mean(mid)], grid.projection @ mid])

    # an earlier state is tried first, then the drain with mid settled at every instant
    starts = [settled_start]
    if start is not None and start.state is not None and start.state.size == 2 * size + 1:
        starts.insert(0, lambda: start.state.copy())
    for index, make_start in enumerate(starts):
        try:
            x = make_start()
            i_dc = 0.0
            for _ in range(50):
                v0 = vdd - network.r_choke_dc * i_dc
                x = _newton(lambda y: residual(y, v0), lambda y: jacobian(y, v0), x,
                            1e-9 * max(1.0, v0), "the drain and mid")
                vd, vm = voltages(x, v0)
                i_dc_new = float(np.mean(switch.cascode_current(vd, vm, ripple)[0]))
                converged = abs(i_dc_new - i_dc) <= 1e-9 + 1e-7 * abs(i_dc_new)
                i_dc = i_dc_new
                if network.r_choke_dc == 0 or converged:
                    break
            else:
                raise RuntimeError("choke DC drop did not converge")
            break
        except RuntimeError:
            if index == len(starts) - 1:
                raise

    i_c = switch.cascode_current(vd, vm, ripple)[0]
    drain = x[:harmonics] + 1j * x[harmonics:size]
    mid = x[size + 1:size + 1 + harmonics] + 1j * x[size + 1 + harmonics:]
    vm_on = float(x[size] + np.real(np.exp(1j * grid.omega * grid.n * drive.turn_on_time(f0)) @ mid))
    drain_charge_current = grid.basis @ (grid.derivative @ (grid.projection @ switch.charges(vd, vm)[0]))
    switch_power = float(np.mean(vd * (i_c + drain_charge_current)))
    vd_on = float(v0 + np.real(np.exp(1j * grid.omega * grid.n * drive.turn_on_time(f0)) @ drain))
    result = _result(vdd, v0, i_dc, drain, switch_power, shunt, network, grid, drive, r_series,
                     p_mid=f0 * switch.mid_energy_to(vm_on, vd_on), switch_charge=switch.charges(vd, vm)[0])
    result.p_discharge_w += f0 * switch.drain_energy_to(vd_on, vm_on)
    result.state = x
    return result
