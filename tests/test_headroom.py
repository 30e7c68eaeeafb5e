import numpy as np
import pytest

from simulation.headroom import least_headroom, saved_nets
from simulation.netlist import Device, flatten

TIME = np.linspace(0, 1e-9, 11)


def thin(name, drain, gate):
    return Device(name, "sky130_fd_pr__nfet_01v8", {}, {"d": drain, "g": gate, "s": "0", "b": "0"})


def thick(name, drain, gate, source):
    return Device(name, "sky130_fd_pr__nfet_g5v0d10v5", {}, {"d": drain, "g": gate, "s": source, "b": "0"})


def voltages():
    drain = np.zeros(11)
    drain[7] = 7.2
    gate = np.full(11, 1.8)
    gate[3] = 1.9
    return {"drain": drain, "vdd": np.full(11, 1.98), "gate": gate, "mid": np.full(11, 0.1)}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_in_either_order(order):
    devices = [thin("xbot", "mid", "gate"), thick("xcas", "drain", "vdd", "mid")][::order]
    overall, by_class = least_headroom(devices, voltages(), TIME)
    # cascode gate-drain: 5.5 - |1.98 - 7.2| = 0.28 V, bottom gate-source: 1.98 - 1.9 = 0.08 V
    assert overall.device == "xbot"
    assert overall.margin_v == pytest.approx(0.08)
    assert overall.terminals == ("g", "s")
    assert overall.time_s == pytest.approx(TIME[3])
    assert by_class["thick"].device == "xcas"
    assert by_class["thick"].margin_v == pytest.approx(0.28)
    assert by_class["thick"].terminals == ("g", "d")
    assert by_class["thick"].nets == ("vdd", "drain")
    assert by_class["thick"].time_s == pytest.approx(TIME[7])
    assert by_class["mim"] is None


def test_passives_and_negative_swing():
    cap = Device("xc", "sky130_fd_pr__cap_mim_m3_1", {}, {"c0": "drain", "c1": "mid"})
    res = Device("xr", "sky130_fd_pr__res_high_po", {}, {"r0": "neg", "r1": "0", "b": "0"})
    values = voltages() | {"neg": np.full(11, -5.5)}
    overall, by_class = least_headroom([cap, res], values, TIME)
    assert by_class["mim"].margin_v == pytest.approx(5.0 - 7.1)
    assert by_class["resistor"].margin_v == pytest.approx(-0.5)
    assert overall.device == "xc"


def test_vector_names_with_v_prefix():
    values = {f"v({net})": wave for net, wave in voltages().items()}
    overall, _ = least_headroom([thin("xbot", "mid", "gate")], values, TIME)
    assert overall.margin_v == pytest.approx(0.08)


def test_missing_or_bad_voltage_fails():
    values = voltages()
    del values["gate"]
    with pytest.raises(ValueError, match="no voltage for net gate"):
        least_headroom([thin("xbot", "mid", "gate")], values, TIME)
    values = voltages() | {"gate": np.full(10, 1.8)}
    with pytest.raises(ValueError, match="samples"):
        least_headroom([thin("xbot", "mid", "gate")], values, TIME)
    with pytest.raises(ValueError, match="no rating"):
        least_headroom([Device("xz", "sky130_fd_pr__nfet_01v8_lvt", {}, {})], voltages(), TIME)


def test_save_list():
    devices = [thin("xbot", "mid", "gate"), thick("xcas", "drain", "vdd", "mid")]
    assert saved_nets(devices) == ["drain", "gate", "mid", "vdd"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_one_class_in_either_order(order):
    devices = [thin("xa", "mid", "gate"), thin("xb", "mid", "bias")][::order]
    _, by_class = least_headroom(devices, voltages() | {"bias": np.full(11, 1.85)}, TIME)
    assert by_class["thin"].device == "xa"
    assert by_class["thin"].margin_v == pytest.approx(0.08)


def test_extracted_core_is_rated(cases):
    text = (cases / "extracted_core.spice").read_text()
    devices = flatten(text, "xcore drv drain vcas t0 t1 t2 vdd 0 pa_core")
    assert sorted(device.model for device in devices) == [
        "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_g5v0d10v5",
        "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_high_po_0p35",
    ]
    resistor = next(device for device in devices if device.name == "xcore.x2")
    assert resistor.pins == {"r0": "xcore.xtrim_stack0", "r1": "xcore.xtrim_trim0_n", "b": "0"}

    voltages = {net: np.zeros(11) for net in saved_nets(devices)}
    voltages["xcore.xtrim_stack0"] = np.full(11, 6.2)
    _, by_class = least_headroom(devices, voltages, TIME)
    assert by_class["resistor"].device == "xcore.x2"
    assert by_class["resistor"].margin_v == pytest.approx(5.0 - 6.2)


def test_extracted_core_with_an_unknown_element_fails(cases):
    text = (cases / "extracted_core.spice").read_text().replace("C1 ", "B1 ").replace(" 0.8f", " v=0")
    with pytest.raises(ValueError, match="must be a kit subcircuit"):
        flatten(text, "xcore drv drain vcas t0 t1 t2 vdd 0 pa_core")
