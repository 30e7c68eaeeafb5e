"""Writes the synthetic block-deck cases: core_block.log, net_block.log, ontime_block.log and the echo decks in bench/.

The cascode is 40 mA tanh((vd - vm) / 0.5 V) scaled by ((vcas - 0.7 V - vm) / 1.1 V)^2 at vcas = vdd
and 0.2 V lower, with a coupling of 0.03 from the drain to vcas; the bottom switch 30 mA tanh(vm / 0.3 V)
scaled by (vg / vdd)^2; the gate of on-time code k a 1.8 V trapezoid with 40 ps edges, high for
(30 + 2.5 k) % of the period at the 50 % drive, and vcas a 10 mV ripple; each code's
drain charge (60 + 3.2 code) fF plus 250 fF over 1.1 V tanh(vd / 1.1 V), as mid follows the drain up to
the cascode's cut-off; 10 fF from the drain to mid, which the cascode-off ramp passes to mid held at 0 V;
the same charges over both voltages with 20 fF/V vd vm taken from mid to the drain; and the network the
first cut's impedances with a 0 ohm feed.
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.8
PERIOD = 1 / 2.4e9
PEAK = 3.56 * VDD


def cascode(vcas, vd, vm):
    overdrive = max(vcas - 0.7 - vm, 0.0) / 1.1
    return 40e-3 * overdrive**2 * np.tanh((vd - vm) / 0.5)


def bottom(vg, vm):
    return 30e-3 * np.tanh(vm / 0.3) * (vg / VDD) ** 2


def switch_lines():
    lines = []
    for vcas in (VDD, VDD - 0.2):
        for vm in np.linspace(0, VDD, 13):
            for vd in np.linspace(0, 2 * VDD, 25):
                lines.append(f"core_cas {vcas:.4f} {vd:.4f} {vm:.4f} {cascode(vcas, vd, vm):.6e}")
    for vg in np.linspace(0, VDD, 13):
        for vm in np.linspace(0, VDD, 13):
            lines.append(f"core_bot {vg:.4f} {vm:.4f} {bottom(vg, vm):.6e}")
    return lines + ["core_vcas 0.03"]


def ontime_pct(code):
    return 30 + 2.5 * code


def gate_lines():
    lines = []
    for code in range(8):
        width = ontime_pct(code) / 100 * PERIOD
        for m in range(64):
            t = PERIOD * m / 64
            rise = np.clip((t - 10e-12 + 20e-12) / 40e-12, 0, 1)
            fall = np.clip((t - 10e-12 - width + 20e-12) / 40e-12, 0, 1)
            vcas = VDD + 0.01 * np.sin(2 * np.pi * m / 64)
            lines.append(f"ontime_gate {code} {t:.6e} {VDD * (rise - fall):.5f} {vcas:.5f}")
        lines.append(f"ontime_width {code} 0.5 {ontime_pct(code):.3f}")
        lines.append(f"ontime_code{code}_pct = {ontime_pct(code):.3f}")
    return lines


def charge_lines():
    lines = []
    for code in range(8):
        for m in range(1, 33):
            v = PEAK * m / 32
            q = (60 + 3.2 * code) * v + 250 * 1.1 * np.tanh(v / 1.1)
            lines.append(f"core_q {code} {v:.4f} {q:.4f}")
        cdrain = ((60 + 3.2 * code) * PEAK + 250 * 1.1 * np.tanh(PEAK / 1.1)) / PEAK
        lines.append(f"core_code {code} cdrain_ff {cdrain:.4f} rseries_ohm {8.0 - 0.5 * code:.2f}")
    for m in range(1, 33):
        v = PEAK * m / 32
        lines.append(f"core_qdm {v:.4f} {10 * v:.4f}")
    for vd in np.linspace(0, PEAK, 33):
        for vm in np.linspace(0, VDD, 13):
            lines.append(f"core_cd {vd:.4f} {vm:.4f} {60 + 10 + 20 * vm:.4f} {-10 - 20 * vm:.4f}")
    for vm in np.linspace(0, VDD, 13):
        lines.append(f"core_cm {vm:.4f} -10.0000 260.0000")
    return lines


def network_lines():
    first_cut = (HERE / "net_block.log").read_text().splitlines()
    kept = [line for line in first_cut if line.startswith(("net_z", "net_h"))]
    return ["net_rdc 0"] + kept


def deck(lines):
    body = "\n".join(f"echo {line}" for line in lines)
    return f"rdummy a 0 1k\nvdummy a 0 {{vdd}}\n.control\nop\n{body}\n.endc\n"


def main():
    core = switch_lines() + charge_lines()
    network = network_lines()
    ontime = gate_lines()
    (HERE / "core_block.log").write_text("Circuit: pa_core block deck\n\n" + "\n".join(core) + "\n")
    (HERE / "net_block.log").write_text("Circuit: pa_net block deck\n\n" + "\n".join(network) + "\n")
    (HERE / "ontime_block.log").write_text("Circuit: on-time block deck\n\n" + "\n".join(ontime) + "\n")
    (HERE / "bench" / "core_block.sp").write_text(deck(core))
    (HERE / "bench" / "net_block.sp").write_text(deck(network))
    (HERE / "bench" / "ontime_block.sp").write_text(deck(ontime))


if __name__ == "__main__":
    main()
