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


def test_reset_pulse_for_the_cosim():
    assert wake.input_edges((0, 0))["rst_n"] == (False, [wake.RESET_RELEASE])
    assert wake.input_edges((0, 0), reset_pulse=True)["rst_n"] == (True, [wake.RESET_ASSERT, wake.RESET_RELEASE])
    assert 0 < wake.RESET_ASSERT < wake.RESET_RELEASE < wake.edge(0) - wake.CLOCK_EDGE


def test_controller_ports_match_the_rtl():
    rtl = wake.RTL.read_text()
    assert "input  logic [5:0] trim_wdata" in rtl and "output logic [2:0] ton" in rtl
    assert wake.CONTROLLER.split()[1:-3] == [name if name != "pa_en" else "en" for name in wake.PORTS]
    assert wake.INPUTS + wake.OUTPUTS == wake.PORTS
    assert wake.OUTPUTS[0] == "pa_en" and wake.NODES["pa_en"] == "en" and wake.NODES["trim_wdata5"] == "trim_wdata5"


VDD = 1.8


def ramp(t, level_from, changes):
    """A waveform from level_from with straight edges, each (start, ramp, level)."""
    points = [(0.0, level_from)]
    for start, length, level in changes:
        points += [(start, points[-1][1]), (start + length, level)]
    times, levels = zip(*points)
    return np.interp(t, times, levels)


def edge_record():
    # clock edges centred at 2, 4 and 6 ns; en rises at 2.4 ns over 200 ps and falls at 6.3 ns over
    # 100 ps, trim0 rises at 2.25 ns over 50 ps and falls at 6.35 ns over 300 ps
    t = np.linspace(0, 8e-9, 8001)
    return {
        "time": t,
        "v(clk)": ramp(t, 0, [(1.85e-9, 0.3e-9, VDD), (3.85e-9, 0.3e-9, 0), (5.85e-9, 0.3e-9, VDD)]),
        "v(en)": ramp(t, 0.9, [(0.2e-9, 0.1e-9, 0), (2.3e-9, 0.2e-9, VDD), (6.25e-9, 0.1e-9, 0)]),
        "v(trim0)": ramp(t, 0, [(2.225e-9, 0.05e-9, VDD), (6.2e-9, 0.3e-9, 0)]),
    }


def test_cell_edges_known_answer():
    edges = wake.cell_edges(edge_record(), VDD, ["en", "trim0"])
    assert edges["en"] == pytest.approx(wake.Edges(0.4e-9, 0.2e-9, 0.3e-9, 0.1e-9), abs=1e-13)
    assert edges["trim0"] == pytest.approx(wake.Edges(0.25e-9, 0.05e-9, 0.35e-9, 0.3e-9), abs=1e-13)


@pytest.mark.parametrize("changes, message", [
    ([(0.2e-9, 0.1e-9, 0), (6.25e-9, 0.1e-9, 0)], "en does not rise"),
    ([(0.2e-9, 0.1e-9, 0), (2.3e-9, 0.2e-9, VDD)], "en does not fall"),
    ([(0.2e-9, 0.1e-9, 0), (2.3e-9, 0.2e-9, VDD), (4.1e-9, 0.1e-9, 0)], "en does not hold high"),
    ([(2.3e-9, 0.2e-9, VDD), (6.25e-9, 0.1e-9, 0)], "en is not low from the reset"),
])
def test_bad_cell_edges_fail(changes, message):
    record = edge_record()
    record["v(en)"] = ramp(record["time"], VDD, changes)
    with pytest.raises(ValueError, match=message):
        wake.cell_edges(record, VDD, ["en"])


def test_cell_edges_need_every_vector():
    record = edge_record()
    del record["v(clk)"]
    with pytest.raises(ValueError, match="lacks v\\(clk\\)"):
        wake.cell_edges(record, VDD, ["en"])
    with pytest.raises(ValueError, match="lacks v\\(ton0\\)"):
        wake.cell_edges(edge_record(), VDD, ["en", "ton0"])
    record = edge_record()
    record["v(en)"][100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        wake.cell_edges(record, VDD, ["en"])


def measured(rise_delay, rise_ramp, fall_delay=300e-12, fall_ramp=100e-12):
    return wake.Edges(rise_delay, rise_ramp, fall_delay, fall_ramp)


def all_edges(en):
    edges = {wake.NODES[bit]: measured(250e-12, 60e-12, 270e-12, 40e-12) for bit in wake.OUTPUTS}
    return edges | {"en": en}


def test_cosim_delay_from_the_enables_rise():
    # 310 ps to 50 %, half of a 230 ps ramp, the input bridge's and the flop model's picosecond each
    edges = all_edges(measured(310e-12, 230e-12, 200e-12, 30e-12))
    assert wake.cosim_delay(edges) == pytest.approx(193e-12, abs=1e-16)
    with pytest.raises(ValueError, match="leaves no room"):
        wake.cosim_delay(all_edges(measured(100e-12, 200e-12)))


def test_bridge_lines(tmp_path):
    edges = all_edges(measured(310e-12, 230e-12, 280e-12, 110e-12))
    lines = wake.bridge_lines(1.62, edges, tmp_path / "ctrl.vvp")
    inputs = "clk rst_n tx_en trim_we trim_wdata0 trim_wdata1 trim_wdata2 trim_wdata3 trim_wdata4 trim_wdata5"
    outputs = "en trim0 trim1 trim2 ton0 ton1 ton2 ready"
    digital = " ".join(f"{node}_d" for node in inputs.split())
    assert f"aadc [{inputs}] [{digital}] adc_ctrl" in lines
    assert ".model adc_ctrl adc_bridge(in_low=0.8100 in_high=0.8100 rise_delay=1e-12 fall_delay=1e-12)" in lines
    assert f"actrl [{digital}] [{' '.join(f'{node}_d' for node in outputs.split())}] ctrl" in lines
    assert (f'.model ctrl d_cosim simulation="ivlng" sim_args=["{(tmp_path / "ctrl.vvp").resolve()}"] '
            "delay=1.93e-10") in lines
    assert "adac_en [en_d] [en] dac_en" in lines
    assert ".model dac_en dac_bridge(out_low=0 out_high=1.6200 out_undef=0.8100 t_rise=2.3e-10 t_fall=1.1e-10)" in lines
    assert ".model dac_ton2 dac_bridge(out_low=0 out_high=1.6200 out_undef=0.8100 t_rise=6e-11 t_fall=4e-11)" in lines
    del edges["ready"]
    with pytest.raises(ValueError, match="no edges for ready"):
        wake.bridge_lines(1.62, edges, tmp_path / "ctrl.vvp")


PINS = {"lib__dfrtp": ["clk", "d", "reset_b", "vgnd", "vnb", "vpb", "vpwr", "q"],
        "lib__nand2": ["a", "b", "vgnd", "vnb", "vpb", "vpwr", "y"]}
DIRECTIONS = {"lib__dfrtp": {"clk": "input", "d": "input", "reset_b": "input", "q": "output"},
              "lib__nand2": {"a": "input", "b": "input", "y": "output"},
              "lib__inv": {"a": "input", "y": "output"}}


def loads():
    flops = {bit: (("lib__dfrtp", f"f_{bit}", "q"), []) for bit in wake.OUTPUTS}
    return flops | {"pa_en": (("lib__dfrtp", "f_en", "q"), [("lib__nand2", "g", "b")])}


def test_edge_deck_loads_each_flop():
    lines = wake.edge_control(1.8, loads(), PINS, DIRECTIONS)
    assert "xf_en_en clk d rst 0 0 vdd vdd en lib__dfrtp" in lines
    assert "xg_en 0 en 0 0 vdd vdd xg_en_y_open lib__nand2" in lines
    assert "xf_ton2_ton2 clk d rst 0 0 vdd vdd ton2 lib__dfrtp" in lines
    assert sum(line.endswith("lib__dfrtp") for line in lines) == len(wake.OUTPUTS)


def test_edge_deck_needs_a_flop_driver():
    bad = loads() | {"trim1": (("lib__nand2", "g", "y"), [])}
    with pytest.raises(ValueError, match="trim1 is driven by lib__nand2.y"):
        wake.edge_control(1.8, bad, PINS, DIRECTIONS)
    bad = loads() | {"trim1": (("lib__inv", "i", "y"), [])}
    with pytest.raises(ValueError, match="not the Q of a flop"):
        wake.edge_control(1.8, bad, PINS, DIRECTIONS)
    with pytest.raises(ValueError, match="pin d of lib__dfrtp is not connected"):
        wake.cell_line("xf", "lib__dfrtp", PINS, {"clk": "clk", "reset_b": "rst", "q": "en"})


def wake_record(codes, en_high_from=None):
    # en rises 0.3 ns after the enabling edge and the output steps to full amplitude 24 periods later
    t = np.arange(0, wake.STOP, 10e-12)
    t_txen = wake.edge(wake.APPLY_EDGE) + wake.LAUNCH
    t_en = wake.edge(wake.ENABLE_EDGE) + 0.3e-9
    t_codes = wake.edge(wake.APPLY_EDGE) + 0.3e-9
    record = {
        "time": t,
        "v(tx_en)": ramp(t, 0, [(t_txen - 50e-12, 100e-12, VDD)]),
        "v(en)": ramp(t, 0, [(t_en - 100e-12, 200e-12, VDD)]),
        "v(ready)": 0 * t,
        "v(rf_out)": np.where(t >= t_en + 24 / wake.measure.F0, 0.9, 0.0) * np.sin(2 * np.pi * wake.measure.F0 * t),
    }
    word = wake.register_word(codes)
    for bit, name in enumerate(wake.CODE_OUTPUTS):
        record[f"v({name})"] = ramp(t, 0, [(t_codes, 100e-12, VDD)]) if (word >> bit) & 1 else 0 * t
    return record, t_txen, t_en


def test_figures_known_answer():
    record, t_txen, t_en = wake_record((0b001, 0b110))
    figures = wake.figures(record, VDD, (0b001, 0b110), wake.DRIVE_START)
    assert figures["t_wake_ns"] == pytest.approx(10.0, abs=1e-9)
    periods = np.ceil((t_en - t_txen) * wake.measure.F0 - 1e-9 + 24)
    assert figures["t_txen_ns"] == pytest.approx(periods / wake.measure.F0 * 1e9, abs=1e-9)
    assert figures["t_txen_ns"] - figures["t_wake_ns"] == pytest.approx((t_en - t_txen) * 1e9, abs=0.42)


def test_figures_check_the_codes():
    record, _, _ = wake_record((0b001, 0b110))
    with pytest.raises(RuntimeError, match="trim0 holds 1, the searched codes \\(6, 1\\) give 0"):
        wake.figures(record, VDD, (0b110, 0b001), wake.DRIVE_START)


@pytest.mark.parametrize("change, message", [
    ("unknown at first", "level spans 0 to 0.9 V from 0 to"),
    ("high throughout", "en is not low before tx_en"),
    ("falls", "level spans 0 to 1.8 V from 1.303e-07"),
])
def test_figures_check_en(change, message):
    # an output that d_cosim leaves unknown shows at mid-rail
    record, _, t_en = wake_record((0b001, 0b110))
    t = record["time"]
    record["v(en)"] = {
        "unknown at first": ramp(t, VDD / 2, [(1e-9, 0.1e-9, 0), (t_en - 100e-12, 200e-12, VDD)]),
        "high throughout": VDD + 0 * t,
        "falls": ramp(t, 0, [(t_en - 100e-12, 200e-12, VDD), (t_en + 20e-9, 0.1e-9, 0)]),
    }[change]
    with pytest.raises((RuntimeError, ValueError), match=message):
        wake.figures(record, VDD, (0b001, 0b110), wake.DRIVE_START)


def test_unknown_mode_fails(monkeypatch):
    monkeypatch.setattr(wake.sys, "argv", ["wake", "gates"])
    with pytest.raises(ValueError, match="usage"):
        wake.main()
