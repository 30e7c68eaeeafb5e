import math

import numpy as np
import pytest

from model import netdesign
from model.netdesign import Circuit, Element

W0 = 2 * math.pi * netdesign.F0

# net bench at tt, ff_hot and ss_hot (signoff sim signoff/indoorlinkpa.toml net, schematic)
BENCH = {
    "nominal": {"net_eff_pct": 81.285, "zdrain_re_ohm": 111.13, "zdrain_im_ohm": 118.74, "zdrain_norm_h2": 1.0355,
                "zdrain_norm_h3": 1.2138, "rej_h2_db": 35.708, "rej_h3_db": 21.055},
    "low": {"net_eff_pct": 81.69, "zdrain_re_ohm": 108.99, "zdrain_im_ohm": 125.56, "zdrain_norm_h2": 1.2025,
            "zdrain_norm_h3": 1.2319, "rej_h2_db": 32.885, "rej_h3_db": 21.88},
    "high": {"net_eff_pct": 80.323, "zdrain_re_ohm": 108.83, "zdrain_im_ohm": 108.94, "zdrain_norm_h2": 0.74516,
             "zdrain_norm_h3": 1.2013, "rej_h2_db": 31.592, "rej_h3_db": 20.609},
}
TOLERANCE = {"net_eff_pct": 0.02, "zdrain_re_ohm": 0.1, "zdrain_im_ohm": 0.1, "zdrain_norm_h2": 0.002,
             "zdrain_norm_h3": 0.002, "rej_h2_db": 0.03, "rej_h3_db": 0.02}


@pytest.fixture(scope="module")
def kits():
    return netdesign.read_kits()


@pytest.fixture(scope="module")
def pa_net():
    return netdesign.read_pa_net()


def l_section(q=math.inf, series_ohm=0.0):
    """Lossless 50 to 200 ohm L-section, with a series coil of series_ohm at the drain."""
    quality = math.sqrt(200.0 / 50.0 - 1.0)
    elements = [Element("cshunt", "c", "top", "vss", quality / 200.0 / W0),
                Element("lseries", "coil", "top", "rf_out", quality * 50.0 / W0),
                Element("rload", "r", "rf_out", "vss", 50.0)]
    if series_ohm:
        elements.append(Element("lfeed", "coil", "drain", "top", series_ohm / W0))
    else:
        elements = [Element(e.name, e.kind, "drain" if e.a == "top" else e.a, e.b, e.value) for e in elements]
    return Circuit(elements, q=q)


def test_lossless_l_section_gives_its_designed_impedance():
    circuit = l_section()
    assert circuit.drain_impedance() == pytest.approx(200.0, abs=1e-9)
    assert circuit.efficiency_pct() == pytest.approx(100.0, abs=1e-9)
    fed = l_section(series_ohm=60.0)
    assert fed.drain_impedance() == pytest.approx(200.0 + 60.0j, abs=1e-9)
    assert fed.loss_split() == pytest.approx({"rload": 100.0}, abs=1e-9)


def test_q15_coil_and_choke_take_a_sixteenth():
    series = Circuit([Element("coil", "coil", "drain", "rf_out", 50.0 / W0),
                      Element("rload", "r", "rf_out", "vss", 50.0)])
    assert series.drain_impedance() == pytest.approx(50.0 + 50.0 / 15.0 + 50.0j)
    assert series.loss_split() == pytest.approx({"coil": 6.25, "rload": 93.75})
    shunt = Circuit([Element("choke", "choke", "vdd_pa", "drain", 50.0 / W0),
                     Element("wire", "r", "drain", "rf_out", 1e-6),
                     Element("rload", "r", "rf_out", "vss", 50.0)])
    split = shunt.loss_split()
    assert split["choke"] == pytest.approx(6.25, rel=1e-6)
    assert split["rload"] == pytest.approx(93.75, rel=1e-6)


def test_mim_capacitance_from_the_kit(kits):
    side = (25.22, 25.22)
    assert kits["nominal"].capacitance(side) == pytest.approx(2e-15 * 25.37 ** 2)
    assert kits["low"].capacitance(side) / kits["nominal"].capacitance(side) == pytest.approx(0.8833, abs=1e-4)
    assert kits["high"].capacitance(side) / kits["nominal"].capacitance(side) == pytest.approx(1.1234, abs=1e-4)
    assert kits["nominal"].poly_end_capacitance((0.35, 100.0)) == pytest.approx(1.888e-15, abs=1e-18)


def test_pa_net_reproduces_the_net_bench(kits, pa_net):
    for setting, bench in BENCH.items():
        figures = netdesign.pa_net_figures(pa_net, kits, setting)
        for key, value in bench.items():
            assert figures[key] == pytest.approx(value, abs=TOLERANCE[key]), (setting, key)


def test_pa_net_loss_split_and_trap(kits, pa_net):
    split = netdesign.pa_net_circuit(pa_net, kits["nominal"]).loss_split()
    assert sum(split.values()) == pytest.approx(100.0, abs=1e-9)
    assert split["rload"] == pytest.approx(BENCH["nominal"]["net_eff_pct"], abs=0.02)
    assert split["xseries"] == pytest.approx(7.335, abs=0.01)
    assert split["xout"] == pytest.approx(6.096, abs=0.01)
    assert netdesign.trap_resonance_hz(pa_net, kits["nominal"]) == pytest.approx(5.2127e9, rel=1e-4)
    assert netdesign.trap_resonance_hz(pa_net, kits["high"]) == pytest.approx(4.908e9, rel=1e-4)


def test_bottom_plates_follow_pa_net(kits, pa_net):
    plates = netdesign.with_bottom_plates(pa_net, kits["nominal"])
    for name in ("cseries_mid", "ctrap_top", "cmatch"):
        assert plates[name] == pytest.approx(pa_net[name], abs=0.5e-15), name


def test_optimiser_holds_target_and_margins(kits, pa_net):
    design = netdesign.optimise(110 + 120j, "nominal", kits, pa_net)
    nominal = design.figures["nominal"]
    assert complex(nominal["zdrain_re_ohm"], nominal["zdrain_im_ohm"]) == pytest.approx(110 + 120j, abs=0.1)
    assert np.all(netdesign.margins_of(design.values, kits) > -1e-3)
    assert 100.0 - design.loss_pct == pytest.approx(81.21, abs=0.02)
    assert design.figures["high"]["rej_h2_db"] == pytest.approx(32.5, abs=0.01)


def test_optimiser_keeps_the_best_start_in_either_order(kits, pa_net):
    good = netdesign.variables_of(pa_net)
    poor = good * 0.8
    first = netdesign.optimise(110 + 120j, "nominal", kits, pa_net, [good, poor])
    second = netdesign.optimise(110 + 120j, "nominal", kits, pa_net, [poor, good])
    assert first.loss_pct == pytest.approx(second.loss_pct, abs=1e-9)
    assert 100.0 - first.loss_pct == pytest.approx(81.21, abs=0.02)


@pytest.mark.parametrize("name, message", [
    ("missing.spice", "no such"),
    ("pa_net_no_subckt.spice", "no subcircuit pa_net"),
    ("pa_net_no_out.spice", "no xout"),
    ("pa_net_extra.spice", "cextra is not in"),
    ("pa_net_wrong_net.spice", "xtrap_c is not a mim from trap_top to match"),
    ("pa_net_garbled.spice", "xseries has no numeric value"),
])
def test_bad_netlists_fail(cases, name, message):
    with pytest.raises(ValueError, match=message):
        netdesign.read_pa_net(cases / "netdesign" / name)


@pytest.mark.parametrize("root, message", [
    ("kit_garbled", "sw_cap_mim_ca is not a number"),
    ("kit_missing", "no sw_cap_mim_dw"),
    ("nokit", "kit file missing"),
])
def test_bad_kits_fail(cases, root, message):
    with pytest.raises(ValueError, match=message):
        netdesign.read_kit("nominal", cases / "netdesign" / root)


def test_kit_needs_its_root_and_a_setting(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ValueError, match="PDK_ROOT"):
        netdesign.read_kit("nominal")
    with pytest.raises(ValueError, match="not one of"):
        netdesign.read_kit("typical", "/opt/pdk")


@pytest.mark.parametrize("elements, message", [
    ([Element("rload", "r", "drain", "vss", -50.0)], "positive"),
    ([Element("rload", "r", "drain", "vss", float("nan"))], "positive"),
    ([Element("rload", "r", "drain", "vss", 50.0), Element("t", "line", "drain", "vss", 1.0)], "unknown element"),
    ([Element("rload", "r", "rf_out", "vss", 50.0)], "node 'drain'"),
    ([Element("rload", "r", "drain", "rf_out", 50.0)], "floating node"),
    ([Element("rload", "c", "drain", "rf_out", 1e-12), Element("r", "r", "rf_out", "vss", 5.0)], "load resistor"),
    ([Element("rload", "r", "drain", "rf_out", 50.0), Element("m", "mim", "rf_out", "vss", (10.0, 10.0))], "kit"),
])
def test_bad_circuits_fail(elements, message):
    with pytest.raises(ValueError, match=message):
        Circuit(elements).drain_impedance()


def test_bad_targets_fail(kits, pa_net):
    with pytest.raises(ValueError, match="positive real part"):
        netdesign.optimise(-10 + 120j, "nominal", kits, pa_net)
    with pytest.raises(ValueError, match="not one of"):
        netdesign.optimise(110 + 120j, "typical", kits, pa_net)
