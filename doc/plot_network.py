"""Smith charts of the output network's drain impedance and of maps over drain impedance.

usage: plot_network.py corners NET_RUNS OUT.png | plot_network.py map MAP.json OUT.png
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402
from skrf import tlineFunctions  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bench import net_twoport  # noqa: E402

F0 = 2.4e9
Z_REF_OHM = 100.0
HARMONICS = (1, 2, 3)
MARKERS = {1: "o", 2: "s", 3: "^"}

# net bench corners by their MIMs, low to high
CORNERS = {"ff_hot": "MIMs low (ff_hot)", "tt": "MIMs nominal (tt)", "ss_hot": "MIMs high (ss_hot)"}
MAP_KEYS = ("r_ohm", "x_ohm", "value", "label", "design")


def reflection(z, z_ref=Z_REF_OHM):
    z = np.asarray(z, dtype=complex)
    return np.reshape(tlineFunctions.zl_2_Gamma0(z_ref, z), z.shape)


def _chart(width=5.6, height=3.8):
    fig, axis = plt.subplots(figsize=(width, height))
    skrf.plotting.smith(ax=axis, draw_labels=True, ref_imm=1.0)
    return fig, axis


def plot_corners(runs, out, z_ref=Z_REF_OHM):
    """Drain impedance with 50 ohm on rf_out, at f0 to 3f0, for each {label: net bench run folder}."""
    fig, axis = _chart()
    for color, (label, run_dir) in zip(("tab:blue", "tab:green", "tab:red"), runs.items()):
        network = net_twoport.two_port(run_dir)
        gamma = reflection(net_twoport.impedance_at(network, [n * F0 for n in HARMONICS]), z_ref)
        inside = (network.f > 0.999 * F0) & (network.f < 1.001 * HARMONICS[-1] * F0)
        trace = reflection(net_twoport.drain_impedance(network)[inside], z_ref)
        axis.plot(trace.real, trace.imag, color=color, linewidth=0.8, alpha=0.6)
        for n, point in zip(HARMONICS, gamma):
            axis.plot(point.real, point.imag, MARKERS[n], color=color, markersize=5,
                      label=label if n == 1 else None)
    for n in HARMONICS:
        axis.plot([], [], MARKERS[n], color="gray", label=f"{n} f0" if n > 1 else "f0")
    axis.set_title(f"pa_net drain impedance with 50 ohm on rf_out, schematic,\n"
                   f"net bench of make network-plot, {z_ref:g} ohm chart", fontsize=8)
    axis.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)


def read_map(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such map file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or any(key not in data for key in MAP_KEYS):
        raise ValueError(f"{path}: a map needs the keys {', '.join(MAP_KEYS)}")
    try:
        r = np.array(data["r_ohm"], dtype=float)
        x = np.array(data["x_ohm"], dtype=float)
        value = np.array(data["value"], dtype=float)
        design = np.array(data["design"], dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{path}: r_ohm, x_ohm, value and design must be numbers") from None
    if r.ndim != 1 or x.ndim != 1 or r.size < 2 or x.size < 2:
        raise ValueError(f"{path}: r_ohm and x_ohm must be lists of at least 2 numbers")
    if value.shape != (r.size, x.size):
        raise ValueError(f"{path}: value is {value.shape}, expected {(r.size, x.size)} (r_ohm by x_ohm)")
    if design.shape != (2,):
        raise ValueError(f"{path}: design must be [r, x]")
    if not all(np.all(np.isfinite(array)) for array in (r, x, value, design)):
        raise ValueError(f"{path}: NaN or infinite value")
    if np.any(np.diff(r) <= 0) or np.any(np.diff(x) <= 0) or r[0] < 0:
        raise ValueError(f"{path}: r_ohm must be non-negative and increase, x_ohm must increase")
    return r, x, value, str(data["label"]), complex(*design)


def plot_map(path, out, z_ref=Z_REF_OHM, levels=10):
    """Contours of a map over drain impedance R + jX, with its design point."""
    r, x, value, label, design = read_map(path)
    gamma = reflection(r[:, None] + 1j * x[None, :], z_ref)
    fig, axis = _chart(4.6, 4.6)
    contours = axis.contour(gamma.real, gamma.imag, value, levels=levels, linewidths=0.8, cmap="viridis")
    axis.clabel(contours, fontsize=6)

    # zoom to the mapped region, which covers a small part of the chart
    span = max(np.ptp(gamma.real), np.ptp(gamma.imag)) * 0.6
    middle = complex(gamma.real.mean(), gamma.imag.mean())
    axis.set_xlim(middle.real - span, middle.real + span)
    axis.set_ylim(middle.imag - span, middle.imag + span)
    point = reflection(design, z_ref)
    axis.plot(point.real, point.imag, "x", color="black", markersize=7,
              label=f"design {design.real:.0f}{design.imag:+.0f}j ohm")
    axis.set_title(f"{label}, {z_ref:g} ohm chart", fontsize=7)
    axis.legend(fontsize=6, loc="lower left")
    fig.subplots_adjust(left=0.04, right=0.96, bottom=0.04, top=0.86)
    fig.savefig(out, dpi=90)
    plt.close(fig)
    return point


def main(argv):
    if len(argv) != 3 or argv[0] not in ("corners", "map"):
        raise SystemExit(__doc__.strip().splitlines()[-1])
    mode, source, out = argv
    try:
        if mode == "corners":
            plot_corners({label: Path(source) / corner for corner, label in CORNERS.items()}, out)
        else:
            plot_map(source, out)
    except ValueError as error:
        raise SystemExit(f"error: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
