"""First-order class-E estimate of the switch node.

The drain voltage is solved in periodic steady state by harmonic balance:

    v(t) = v0 + sum_n Re(V_n exp(j n w0 t)),   v0 = VDD - R_choke * I_dc
    i_sw(t) + C dv/dt + i_net(t) = I_dc

At each harmonic n >= 1 the switch current balances the shunt and the network,

    I_sw,n + (j n w0 C + 1/Z_n) V_n = 0,

and the choke's DC current is the mean switch current, I_dc = mean(i_sw).
Z_n is the network's impedance at the drain (choke included) for the
harmonics it is given at. Above those the network is taken as open, so only
the shunt carries the harmonic, and the waveform keeps many more harmonics
than the network data to resolve the switch's edges.

The switch conducts i_sw = s(t) * IV(v), where s(t) is the gate's duty with
linear edges and IV the switch's current-voltage curve, which clips at the
cascode's saturation current.
"""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

F0 = 2.4e9
WAVEFORM_HARMONICS = 128


class LinearSwitch:
    """Switch of constant on-resistance, no clipping."""

    def __init__(self, r_on):
        if not r_on > 0:
            raise ValueError(f"on-resistance must be positive, not {r_on}")
        self.r_on = r_on

    def current(self, v):
        return v / self.r_on

    def conductance(self, v):
        return np.full_like(v, 1.0 / self.r_on)


class IVCurve:
    """Measured switch current against drain voltage (A, positive into the drain).

    The curve is held at its last current above the measured range (the
    cascode's saturation) and mirrored through the origin below 0 V.
    """

    def __init__(self, vd, id_):
        vd = np.asarray(vd, dtype=float)
        id_ = np.asarray(id_, dtype=float)
        if vd.ndim != 1 or vd.shape != id_.shape or vd.size < 3:
            raise ValueError("IV curve needs at least 3 points of matching voltage and current")
        if not (np.all(np.isfinite(vd)) and np.all(np.isfinite(id_))):
            raise ValueError("IV curve holds NaN or infinite values")
        order = np.argsort(vd)
        vd, id_ = vd[order], id_[order]
        if np.any(np.diff(vd) <= 0):
            raise ValueError("IV curve repeats a drain voltage")
        if vd[0] < 0:
            raise ValueError("IV curve must start at or above 0 V")
        if vd[0] > 0:
            vd, id_ = np.concatenate([[0.0], vd]), np.concatenate([[0.0], id_])
        if id_[-1] <= 0:
            raise ValueError("IV curve carries no forward current")
        self.vd, self.id = vd, id_
        self.v_max = vd[-1]
        self._curve = PchipInterpolator(vd, id_)
        self._slope = self._curve.derivative()

    def current(self, v):
        magnitude = np.clip(np.abs(v), 0.0, self.v_max)
        return np.sign(v) * self._curve(magnitude)

    def conductance(self, v):
        magnitude = np.abs(v)
        return np.where(magnitude < self.v_max, self._slope(np.minimum(magnitude, self.v_max)), 0.0)

    def saturation_current(self):
        return float(self.id[-1])


def gate_weight(t, f0, duty=0.5, t_edge=30e-12):
    """Switch drive from 0 (off) to 1 (on), on from 0 to duty/f0, linear edges of t_edge."""
    period = 1.0 / f0
    phase = np.mod(t, period)
    on_time = duty * period
    inside = np.minimum(phase, on_time - phase)
    outside = -np.minimum(phase - on_time, period - phase)
    distance = np.where(phase < on_time, inside, outside)
    if t_edge <= 0:
        return (distance > 0).astype(float)
    return np.clip(0.5 + distance / t_edge, 0.0, 1.0)


@dataclass
class ClassEResult:
    i_dc_a: float
    p_dc_w: float
    p_out_w: float
    p_mid_w: float
    p_trim_w: float
    drain_eff_pct: float
    h2_dbc: float
    v_peak_v: float
    v_drain: np.ndarray
    time_s: np.ndarray
    harmonics: np.ndarray

    @property
    def p_out_dbm(self):
        return 10.0 * np.log10(self.p_out_w / 1e-3)


def _shunt_and_network_admittance(count, f0, c_shunt, z_net):
    omega = 2 * np.pi * f0
    n = np.arange(1, count + 1)
    admittance = 1j * n * omega * c_shunt
    given = min(count, len(z_net))
    admittance[:given] += 1.0 / np.asarray(z_net[:given], dtype=complex)
    return admittance


def _solve_waveform(v0, switch, weight, basis, projection, admittance_block, start):
    """Newton iterations on the real and imaginary drain harmonics."""
    unknowns = start.copy()

    def residual(values):
        v = v0 + basis @ values
        return projection @ (weight * switch.current(v)) + admittance_block @ values

    error = residual(unknowns)
    for _ in range(200):
        v = v0 + basis @ unknowns
        jacobian = projection @ ((weight * switch.conductance(v))[:, None] * basis) + admittance_block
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


def solve(vdd, c_shunt, z_net, h_net, switch, f0=F0, duty=0.5, t_edge=30e-12, r_load=50.0,
          q_mid=0.0, v_mid=0.0, r_series=0.0, r_choke_dc=0.0, harmonics=WAVEFORM_HARMONICS):
    """Periodic steady state of the drain and the figures that follow from it.

    z_net and h_net hold the network's drain impedance and V(load)/V(drain)
    at n*f0 for n = 1, 2, ...; q_mid (C) and v_mid (V) give mid's charge per
    cycle, r_series the series resistance of the shunt capacitance, and
    r_choke_dc the choke's DC resistance. Each loss is off at 0.
    """
    z_net = np.asarray(z_net, dtype=complex)
    h_net = np.asarray(h_net, dtype=complex)
    if z_net.size < 1 or h_net.size < 2:
        raise ValueError("network data must cover the first harmonic (z) and the second (h)")
    if not (vdd > 0 and c_shunt > 0 and r_load > 0):
        raise ValueError("supply, shunt capacitance and load must be positive")

    omega = 2 * np.pi * f0
    samples = 4 * harmonics
    time = np.arange(samples) / (samples * f0)
    n = np.arange(1, harmonics + 1)
    angle = omega * np.outer(time, n)
    basis = np.hstack([np.cos(angle), -np.sin(angle)])
    projection = (2.0 / samples) * np.vstack([np.cos(angle).T, -np.sin(angle).T])
    admittance = _shunt_and_network_admittance(harmonics, f0, c_shunt, z_net)
    admittance_block = np.block([
        [np.diag(admittance.real), -np.diag(admittance.imag)],
        [np.diag(admittance.imag), np.diag(admittance.real)],
    ])
    weight = gate_weight(time, f0, duty, t_edge)

    # the choke's DC drop moves the mean drain voltage, found by fixed point
    unknowns = np.zeros(2 * harmonics)
    i_dc = 0.0
    for _ in range(50):
        v0 = vdd - r_choke_dc * i_dc
        unknowns = _solve_waveform(v0, switch, weight, basis, projection, admittance_block, unknowns)
        v = v0 + basis @ unknowns
        i_dc_new = float(np.mean(weight * switch.current(v)))
        converged = abs(i_dc_new - i_dc) <= 1e-9 + 1e-7 * abs(i_dc_new)
        i_dc = i_dc_new
        if r_choke_dc == 0 or converged:
            break
    else:
        raise RuntimeError("choke DC drop did not converge")

    drain = unknowns[:harmonics] + 1j * unknowns[harmonics:]
    load = h_net[:2] * drain[:2]
    p_out = 0.5 * abs(load[0]) ** 2 / r_load
    with np.errstate(divide="ignore"):
        h2_dbc = 20.0 * np.log10(abs(load[1]) / abs(load[0]))

    p_dc = vdd * i_dc
    p_mid = q_mid * v_mid * f0
    p_trim = 0.5 * abs(omega * c_shunt * drain[0]) ** 2 * r_series
    drain_eff = 100.0 * p_out / (p_dc + p_mid + p_trim)

    fine_time = np.arange(8 * samples) / (8 * samples * f0)
    fine_v = v0 + np.real(np.exp(1j * omega * np.outer(fine_time, n)) @ drain)

    return ClassEResult(
        i_dc_a=i_dc, p_dc_w=p_dc, p_out_w=p_out, p_mid_w=p_mid, p_trim_w=p_trim,
        drain_eff_pct=drain_eff, h2_dbc=float(h2_dbc), v_peak_v=float(fine_v.max()),
        v_drain=fine_v, time_s=fine_time, harmonics=drain,
    )
