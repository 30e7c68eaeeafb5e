import numpy as np
import pytest

from model import classe

F0 = 2.4e9
OMEGA = 2 * np.pi * F0
R = 100.0


def ideal_network():
    """High-Q series load tuned to R + j1.1525 R at f0, open at the harmonics."""
    z_net = np.full(10, 1e12 + 0j)
    z_net[0] = R + 1j * 1.1525 * R
    h_net = np.zeros(10, dtype=complex)
    h_net[0] = R / z_net[0]
    return z_net, h_net


@pytest.mark.parametrize("vdd", [1.62, 1.8])
def test_ideal_switch_matches_textbook(vdd):
    z_net, h_net = ideal_network()
    result = classe.solve(vdd, 0.1836 / (OMEGA * R), z_net, h_net, classe.LinearSwitch(0.05),
                          t_edge=2e-12, r_load=R)
    assert result.p_out_w == pytest.approx(0.5768 * vdd**2 / R, rel=0.02)
    assert result.drain_eff_pct == pytest.approx(100.0, abs=0.5)
    assert result.v_peak_v == pytest.approx(3.562 * vdd, rel=0.02)
    assert result.p_dc_w == pytest.approx(vdd * result.i_dc_a)


def test_on_resistance_costs_efficiency():
    # eta_sw = 1 / (1 + 1.365 Ron / R) to first order
    z_net, h_net = ideal_network()
    result = classe.solve(1.8, 0.1836 / (OMEGA * R), z_net, h_net, classe.LinearSwitch(10.0),
                          t_edge=2e-12, r_load=R)
    assert result.drain_eff_pct == pytest.approx(100.0 / (1 + 1.365 * 0.1), abs=2.0)


def test_clipping_curve_cuts_output():
    z_net, h_net = ideal_network()
    c_shunt = 0.1836 / (OMEGA * R)
    voltage = np.linspace(0, 4, 41)
    wide = classe.IVCurve(voltage, voltage / 1.0)
    clipped = classe.IVCurve(voltage, 8e-3 * np.tanh(voltage / 8e-3))
    free = classe.solve(1.8, c_shunt, z_net, h_net, wide, r_load=R)
    limited = classe.solve(1.8, c_shunt, z_net, h_net, clipped, r_load=R)
    assert limited.p_out_w < 0.6 * free.p_out_w
    assert limited.drain_eff_pct < free.drain_eff_pct


def test_losses_add_to_supply():
    z_net, h_net = ideal_network()
    c_shunt = 0.1836 / (OMEGA * R)
    switch = classe.LinearSwitch(1.0)
    base = classe.solve(1.8, c_shunt, z_net, h_net, switch, r_load=R)
    lossy = classe.solve(1.8, c_shunt, z_net, h_net, switch, r_load=R,
                         q_mid=0.28e-12, v_mid=0.7, r_series=5.0)
    assert lossy.p_mid_w == pytest.approx(0.28e-12 * 0.7 * F0)
    current = OMEGA * c_shunt * abs(base.harmonics[0])
    assert lossy.p_trim_w == pytest.approx(0.5 * current**2 * 5.0)
    expected = 100 * base.p_out_w / (base.p_dc_w + lossy.p_mid_w + lossy.p_trim_w)
    assert lossy.drain_eff_pct == pytest.approx(expected)


def test_choke_resistance_lowers_power():
    z_net, h_net = ideal_network()
    c_shunt = 0.1836 / (OMEGA * R)
    switch = classe.LinearSwitch(1.0)
    base = classe.solve(1.8, c_shunt, z_net, h_net, switch, r_load=R)
    lossy = classe.solve(1.8, c_shunt, z_net, h_net, switch, r_load=R, r_choke_dc=5.0)
    drop = 1.8 - 5.0 * lossy.i_dc_a
    assert lossy.p_out_w == pytest.approx(base.p_out_w * (drop / 1.8) ** 2, rel=1e-3)
    assert lossy.drain_eff_pct < base.drain_eff_pct


def test_second_harmonic_at_load():
    z_net, h_net = ideal_network()
    h_net[1] = 0.01
    result = classe.solve(1.8, 0.1836 / (OMEGA * R), z_net, h_net, classe.LinearSwitch(0.5), r_load=R)
    load = h_net[:2] * result.harmonics[:2]
    assert result.h2_dbc == pytest.approx(20 * np.log10(abs(load[1]) / abs(load[0])))


def test_iv_curve_shape_and_bad_input():
    curve = classe.IVCurve([0.5, 1.0, 2.0], [10e-3, 15e-3, 20e-3])
    assert curve.current(np.array([0.0, 3.0, -0.5])) == pytest.approx([0.0, 20e-3, -10e-3])
    assert curve.conductance(np.array([3.0]))[0] == 0.0
    with pytest.raises(ValueError):
        classe.IVCurve([0, 1, 1], [0, 1e-3, 2e-3])
    with pytest.raises(ValueError):
        classe.IVCurve([0, 1, 2], [0, np.nan, 2e-3])
    with pytest.raises(ValueError):
        classe.IVCurve([0, 1], [0, 1e-3])
