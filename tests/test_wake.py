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


def test_write_window_carries_the_code():
    inputs = wake.input_edges(0b101)
    write = inputs["trim_we"][1]
    assert inputs["trim_we"][0] is False
    assert [inputs[f"trim_wdata{bit}"] for bit in range(3)] == [(False, write), (True, write), (False, write)]
    assert write[0] < wake.edge(wake.WRITE_EDGE) < write[1] < wake.edge(wake.WRITE_EDGE + 1)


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
