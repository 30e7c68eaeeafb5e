import numpy as np
import pytest

from model import classe

F0 = 2.4e9
OMEGA = 2 * np.pi * F0
R = 100.0
C_NOMINAL = 0.1836 / (OMEGA * R)


def ideal_network():
    """High-Q series load tuned to R + j1.1525 R at f0, open at the harmonics."""
    z_net = np.full(10, 1e12 + 0j)
    z_net[0] = R + 1j * 1.1525 * R
    h_net = np.zeros(10, dtype=complex)
    h_net[0] = R / z_net[0]
    return classe.Network(z_net, h_net, r_load=R)


def ideal(vdd=1.8, shunt=C_NOMINAL, r_on=0.05, network=None, **options):
    return classe.solve(vdd, shunt, network or ideal_network(), classe.LinearSwitch(r_on),
                        drive=classe.GateWeight(t_edge=2e-12), **options)


@pytest.mark.parametrize("vdd", [1.62, 1.8])
def test_ideal_switch_matches_textbook(vdd):
    result = ideal(vdd)
    assert result.p_out_w == pytest.approx(0.5768 * vdd**2 / R, rel=0.02)
    assert result.drain_eff_pct == pytest.approx(100.0, abs=0.5)
    assert result.v_peak_v == pytest.approx(3.562 * vdd, rel=0.02)
    assert abs(result.v_on_v) < 0.02 * vdd
    assert result.p_dc_w == pytest.approx(vdd * result.i_dc_a)


def test_output_power_goes_with_supply_squared():
    low, high = ideal(1.62), ideal(1.98)
    assert high.p_out_w / low.p_out_w == pytest.approx((1.98 / 1.62) ** 2, rel=1e-3)


def test_on_resistance_costs_efficiency():
    # eta_sw = 1 / (1 + 1.365 Ron / R) to first order
    assert ideal(r_on=10.0).drain_eff_pct == pytest.approx(100.0 / (1 + 1.365 * 0.1), abs=2.0)
    assert ideal(r_on=20.0).drain_eff_pct < ideal(r_on=10.0).drain_eff_pct < ideal(r_on=1.0).drain_eff_pct


def test_shunt_above_nominal_raises_turn_on_voltage():
    nominal, large = ideal(), ideal(shunt=1.5 * C_NOMINAL)
    assert large.v_on_v > 0.2 * 1.8 > 10 * abs(nominal.v_on_v)
    assert large.p_discharge_w == pytest.approx(F0 * 0.5 * 1.5 * C_NOMINAL * large.v_on_v**2, rel=1e-3)
    assert large.drain_eff_pct < nominal.drain_eff_pct


def test_energy_balances():
    network = ideal_network()
    network.z[0] = network.z[0] + 20.0
    result = ideal(r_on=5.0, network=network)
    assert result.p_network_w > 0
    spent = result.p_out_w + result.p_network_w + result.p_switch_w
    assert spent == pytest.approx(result.p_dc_w, rel=0.01)


def test_series_resistance_loss_adds_to_supply():
    base = ideal(r_on=1.0)
    lossy = ideal(r_on=1.0, r_series=5.0)
    currents = np.arange(1, base.harmonics.size + 1) * OMEGA * C_NOMINAL * np.abs(base.harmonics)
    assert lossy.p_trim_w == pytest.approx(0.5 * np.sum(currents**2) * 5.0, rel=1e-6)
    assert lossy.p_trim_w > 0.5 * currents[0] ** 2 * 5.0
    assert lossy.drain_eff_pct == pytest.approx(100 * base.p_out_w / (base.p_dc_w + lossy.p_trim_w))


def test_choke_resistance_lowers_power():
    base = ideal(r_on=1.0)
    network = ideal_network()
    network.r_choke_dc = 5.0
    lossy = ideal(r_on=1.0, network=network)
    drop = 1.8 - 5.0 * lossy.i_dc_a
    assert lossy.p_out_w == pytest.approx(base.p_out_w * (drop / 1.8) ** 2, rel=1e-3)
    assert lossy.p_choke_w == pytest.approx(5.0 * lossy.i_dc_a**2)
    assert lossy.drain_eff_pct < base.drain_eff_pct


def test_second_harmonic_at_load():
    network = ideal_network()
    network.h[1] = 0.01
    result = ideal(r_on=0.5, network=network)
    load = network.h[:2] * result.harmonics[:2]
    assert result.h2_dbc == pytest.approx(20 * np.log10(abs(load[1]) / abs(load[0])))


def linear_node_charges(c_drain, c_mid, drain_mid, cross=0.0):
    """Slopes of q_d = c_drain vd + drain_mid (vd - vm) + cross vd vm and q_m = c_mid vm + drain_mid (vm - vd) - cross vd vm."""
    drain, mid = np.linspace(0, 8, 17), np.linspace(0, 2, 9)
    slopes = [(vd, vm, c_drain + drain_mid + cross * vm, -drain_mid - cross * vm) for vd in drain for vm in mid]
    start = [(vm, -drain_mid, c_mid + drain_mid) for vm in mid]
    return classe.NodeCharges(slopes, start)


def resistor_pair(r_cascode, r_bottom, c_mid, drain_mid=0.0):
    """A cascode and a bottom switch that are plain resistors, the bottom's scaled by the gate weight."""
    drain, mid, gate = np.linspace(-1, 8, 19), np.linspace(-1, 8, 19), np.linspace(0, 1, 5)
    cascode = [(level, vd, vm, (vd - vm) / r_cascode) for level in (1.6, 1.8) for vd in drain for vm in mid]
    bottom = [(vg, vm, vg * vm / r_bottom) for vg in gate for vm in np.linspace(0, 8, 17)]
    return classe.CascodeSwitch(cascode, bottom, linear_node_charges(1e-18, c_mid, drain_mid))


def cascode_case(c_mid, drain_mid=0.0, r_cascode=2.0):
    drive = classe.GateWeight(t_edge=2e-12)
    return classe.solve_cascode(1.8, C_NOMINAL, ideal_network(), resistor_pair(r_cascode, 3.0, c_mid, drain_mid), drive)


def test_drain_to_mid_capacitance_keeps_energy_balance():
    # C_dm carries about 3 % of the switch's loss here, so leaving it out or turning its sign misses
    result = cascode_case(500e-15, drain_mid=150e-15, r_cascode=20.0)
    spent = result.p_out_w + result.p_network_w + result.p_switch_w
    assert spent == pytest.approx(result.p_dc_w, rel=1e-3)
    bare = cascode_case(500e-15, r_cascode=20.0)
    assert result.p_out_w != pytest.approx(bare.p_out_w, rel=1e-3)


def test_cascode_of_resistors_matches_one_switch():
    pair = cascode_case(1e-18)
    single = ideal(r_on=5.0)
    assert pair.p_out_w == pytest.approx(single.p_out_w, rel=0.01)
    assert pair.drain_eff_pct == pytest.approx(single.drain_eff_pct, abs=0.5)
    assert pair.p_mid_w < 1e-6 * pair.p_dc_w


def test_mid_charge_is_lost_at_turn_on():
    light, heavy = cascode_case(1e-18), cascode_case(100e-15)
    assert heavy.p_mid_w > 0.01 * heavy.p_dc_w
    assert heavy.drain_eff_pct < light.drain_eff_pct - 1.0


def test_cascode_table_refuses_bad_input():
    drain, mid = np.linspace(0, 2, 5), np.linspace(0, 1, 5)
    cascode = [(1.8, vd, vm, vd - vm) for vd in drain for vm in mid]
    bottom = [(vg, vm, vg * vm) for vg in np.linspace(0, 1.8, 5) for vm in mid]
    charges = linear_node_charges(1e-18, 1e-15, 0.0)
    with pytest.raises(ValueError, match="vcas levels"):
        classe.CascodeSwitch(cascode, bottom, charges)
    both = cascode + [(1.6, *point[1:]) for point in cascode]
    with pytest.raises(ValueError, match="lacks 1 grid points"):
        classe.CascodeSwitch(both[:-1], bottom, charges)
    with pytest.raises(ValueError, match="coupling"):
        classe.CascodeSwitch(both, bottom, charges, coupling=0.7)
    with pytest.raises(ValueError, match="must be NodeCharges"):
        classe.CascodeSwitch(both, bottom, classe.LinearCharge(1e-15))


def test_gate_wave_turn_on_and_ripple():
    t = np.arange(32) / 32 / F0
    v = np.where((t > 50e-12) & (t < 250e-12), 1.8, 0.0)
    vcas = 1.8 + 0.01 * np.sin(2 * np.pi * F0 * t)
    wave = classe.GateWave(t, v, F0, 1.8, vcas)
    assert 39e-12 < wave.turn_on_time(F0) < 53e-12
    assert np.max(np.abs(wave.cascode_ripple(t, F0))) == pytest.approx(0.01, rel=0.05)
    with pytest.raises(ValueError, match="rising 2 times"):
        classe.GateWave(t, np.where(np.mod(t * F0 * 2, 1) > 0.5, 1.8, 0.0), F0, 1.8)
    with pytest.raises(ValueError):
        classe.GateWave(t[:8], v[:8], F0, 1.8)


def test_charge_curves():
    curve = classe.ChargeCurve([0.5, 1.0, 2.0], [1e-13, 1.5e-13, 2e-13])
    assert curve.charge(np.array([0.0, 1.0])) == pytest.approx([0.0, 1.5e-13])
    assert curve.capacitance_at(np.array([3.0]))[0] == pytest.approx(curve.capacitance_at(np.array([2.0]))[0])
    assert classe.LinearCharge(1e-13).energy_to(2.0) == pytest.approx(2e-13)
    with pytest.raises(ValueError):
        classe.ChargeCurve([0, 1, 1], [0, 1e-13, 2e-13])
    with pytest.raises(ValueError):
        classe.ChargeCurve([0, 1, 2], [0, np.nan, 2e-13])
    with pytest.raises(ValueError):
        classe.ChargeCurve([0, 1], [0, 1e-13])
    with pytest.raises(ValueError, match="must rise"):
        classe.ChargeCurve([0, 1, 2], [0, 2e-13, 1e-13])


def test_drain_supply_apart_from_gate_levels():
    # a 1.62 V gate over resistors: the drain scales with its own supply, the turn-on with the gate's
    period = 1 / F0
    t = np.arange(64) / 64 * period
    v = np.interp(t, [0, 20e-12, period / 2, period / 2 + 20e-12, period], [0, 1.62, 1.62, 0, 0])
    drive = classe.GateWave(t, v, F0, 1.62)
    assert drive.turn_on_time(F0) == pytest.approx(10e-12, abs=0.2e-12)

    drain, mid, gate = np.linspace(-1, 8, 19), np.linspace(-1, 8, 19), np.linspace(0, 1.62, 5)
    cascode = [(level, vd, vm, (vd - vm) / 2.0) for level in (1.42, 1.62) for vd in drain for vm in mid]
    bottom = [(vg, vm, vg / 1.62 * vm / 3.0) for vg in gate for vm in np.linspace(0, 8, 17)]
    switch = classe.CascodeSwitch(cascode, bottom, linear_node_charges(1e-18, 1e-18, 0.0))
    low, high = (classe.solve_cascode(vdd_pa, C_NOMINAL, ideal_network(), switch, drive) for vdd_pa in (1.62, 1.98))
    assert np.mean(high.v_drain) == pytest.approx(1.98, rel=1e-6)
    assert np.mean(low.v_drain) == pytest.approx(1.62, rel=1e-6)
    assert high.p_out_w / low.p_out_w == pytest.approx((1.98 / 1.62) ** 2, rel=1e-3)
    assert high.v_on_v / low.v_on_v == pytest.approx(1.98 / 1.62, rel=1e-3)


def test_node_charges_integrate_their_slopes():
    charges = linear_node_charges(100e-15, 250e-15, 20e-15, cross=30e-15)
    q_d, qd_d, qd_m, q_m, qm_d, qm_m = (float(value) for value in charges.charges(np.array(3.0), np.array(0.5)))
    assert q_d == pytest.approx((100 * 3 + 20 * 2.5 + 30 * 1.5) * 1e-15, rel=1e-6)
    assert q_m == pytest.approx((250 * 0.5 - 20 * 2.5 - 30 * 1.5) * 1e-15, rel=1e-6)
    assert qd_m == pytest.approx((-20 + 30 * 3) * 1e-15, rel=1e-6)
    assert qm_d == pytest.approx((-20 - 30 * 0.5) * 1e-15, rel=1e-6)
    assert (qd_d, qm_m) == pytest.approx(((120 + 15) * 1e-15, (270 - 90) * 1e-15), rel=1e-6)


def test_node_charges_refuse_bad_input():
    drain, mid = np.linspace(0, 8, 17), np.linspace(0, 2, 9)
    slopes = [(vd, vm, 100e-15, -10e-15) for vd in drain for vm in mid]
    start = [(vm, -10e-15, 260e-15) for vm in mid]
    with pytest.raises(ValueError, match="lacks 1 points"):
        classe.NodeCharges(slopes[1:], start)
    with pytest.raises(ValueError, match="rise with its own voltage"):
        classe.NodeCharges([(vd, vm, -c, q) for vd, vm, c, q in slopes], start)
    with pytest.raises(ValueError, match="mid voltages"):
        classe.NodeCharges(slopes, start[:-1])
    with pytest.raises(ValueError, match="NaN"):
        classe.NodeCharges(slopes[:-1] + [(8.0, 2.0, float("nan"), 0.0)], start)


def rlc_network(l_choke, l_series, c_series, harmonics=classe.WAVEFORM_HARMONICS):
    """A choke beside a series L, C and the load R, at every harmonic that the model solves."""
    n = np.arange(1, harmonics + 1)
    branch = R + 1j * n * OMEGA * l_series + 1 / (1j * n * OMEGA * c_series)
    z = 1 / (1 / (1j * n * OMEGA * l_choke) + 1 / branch)
    return classe.Network(z, R / branch, r_load=R)


def test_node_charges_match_an_independent_transient():
    # the same circuit integrated in time from near its steady state, with the charges' matrix inverted
    from scipy.integrate import solve_ivp

    vdd, r_cascode, r_bottom = 1.8, 20.0, 3.0
    c_mid, drain_mid = 100e-15, 50e-15
    l_choke, l_series = 500e-9, 5 * R / OMEGA
    c_series = 1 / (OMEGA * (5 - 1.1525) * R)
    drive = classe.GateWeight(t_edge=20e-12)
    model = classe.solve_cascode(vdd, C_NOMINAL, rlc_network(l_choke, l_series, c_series),
                                 resistor_pair(r_cascode, r_bottom, c_mid, drain_mid), drive)

    charge_matrix = np.linalg.inv([[C_NOMINAL + 1e-18 + drain_mid, -drain_mid], [-drain_mid, c_mid + drain_mid]])

    def slopes(t, state):
        v_drain, v_mid, i_choke, i_series, v_series = state
        i_cascode = (v_drain - v_mid) / r_cascode
        i_bottom = drive.gate(np.array([t]), F0)[0] * v_mid / r_bottom
        dv_drain, dv_mid = charge_matrix @ [i_choke - i_cascode - i_series, i_cascode - i_bottom]
        return [dv_drain, dv_mid, (vdd - v_drain) / l_choke, (v_drain - v_series - R * i_series) / l_series,
                i_series / c_series]

    period = 1 / F0
    periods = 60
    run = solve_ivp(slopes, (0, periods * period), [vdd, 0.0, model.i_dc_a, 0.0, vdd], method="LSODA",
                    max_step=period / 200, rtol=1e-7, atol=1e-10, dense_output=True)
    assert run.success

    # the model's output is the load's fundamental, so the harmonics that the Q 5 branch passes are left out
    def figures(first, count):
        t = (first + np.arange(count * 400) / 400) * period
        _, _, i_choke, i_series, _ = run.sol(t)
        p_out = 0.5 * R * abs(2 * np.mean(i_series * np.exp(-1j * OMEGA * t))) ** 2
        return p_out, 100 * p_out / (vdd * np.mean(i_choke))

    settled_out, settled_eff = figures(periods - 10, 10)
    earlier_out, _ = figures(periods - 20, 10)
    assert settled_out == pytest.approx(earlier_out, rel=1e-3)
    assert model.p_out_w == pytest.approx(settled_out, rel=1e-3)
    assert model.drain_eff_pct == pytest.approx(settled_eff, abs=0.05)
    assert model.p_mid_w > 0.05 * model.p_dc_w
