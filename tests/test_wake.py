import numpy as np
import pytest

from bench import wake


def test_levels_carry_over_a_split():
    times = [10e-9, 20e-9, 30e-9]
    assert wake.source_pwl(1.8, False, times, 1e-9, 0.0) == (
        "pwl(0.000p 0.0000 9500.000p 0.0000 10500.000p 1.8000 19500.000p 1.8000 20500.000p 0.0000 "
        "29500.000p 0.0000 30500.000p 1.8000)")
    # two ramps before the split leave the level low, the third starts 4.5 ns into the run
    assert wake.source_pwl(1.8, False, times, 1e-9, 25e-9) == "pwl(0.000p 0.0000 4500.000p 0.0000 5500.000p 1.8000)"
    assert wake.source_pwl(1.8, True, times, 1e-9, 35e-9) == "dc 0.0000"
    with pytest.raises(ValueError, match="crosses the start"):
        wake.source_pwl(1.8, False, times, 1e-9, 20.2e-9)


def test_write_window_carries_both_codes():
    # shunt code 5 in bits 2 to 0 and on-time code 3 above it, so swapped fields or bits show
    inputs = wake.input_edges((0b101, 0b011))
    write = inputs["trim_we"][1]
    assert inputs["trim_we"][0] is False
    # the bus carries the complement before the write
    assert [inputs[f"trim_wdata{bit}"][0] for bit in range(6)] == [False, True, False, False, False, True]
    assert all(inputs[f"trim_wdata{bit}"][1] == write for bit in range(6))
    assert wake.register_word((0b101, 0b011)) == 0b011101
    assert wake.register_word((0b011, 0b101)) == 0b101011
    assert write[0] < wake.edge(wake.WRITE_EDGE) < write[1] < wake.edge(wake.WRITE_EDGE + 1)


def test_controller_ports_match_the_rtl():
    rtl = wake.RTL.read_text()
    assert "input  logic [5:0] trim_wdata" in rtl and "output logic [2:0] ton" in rtl
    assert wake.CONTROLLER.split()[1:-3] == [name if name != "pa_en" else "en" for name in wake.PORTS]


def record(t, level):
    return {"time": t} | {name: 0 * t + level for name in wake.SAVES}


def test_joined_record():
    first = record(np.linspace(0, 10e-9, 11), 0.5)
    second = record(np.linspace(0, 5e-9, 6), 0.505)
    joined = wake.joined(first, second, 10e-9)
    assert joined["time"] == pytest.approx(np.linspace(0, 15e-9, 16))
    assert np.all(np.diff(joined["time"]) > 0)
    with pytest.raises(RuntimeError, match="moves by"):
        wake.joined(first, record(np.linspace(0, 5e-9, 6), 0.52), 10e-9)
    # a kick inside the first 0.1 ns fails though the first sample agrees
    kicked = record(np.array([0, 0.01e-9, 0.05e-9, 1e-9, 5e-9]), 0.5)
    kicked["v(rf_out)"][1] = -11.0
    with pytest.raises(RuntimeError, match="v\\(rf_out\\) moves by 11.5"):
        wake.joined(first, kicked, 10e-9)
