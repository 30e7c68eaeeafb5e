"""Drain, gate and output waveforms over the last two periods of an amp run.

usage: plot_waves.py AMP_DAT OUT.png
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from simulation import waves  # noqa: E402

F0 = 2.4e9
T_END = 15e-9
SIGNALS = {"v(xpa.drain)": "drain", "v(xpa.xcore.gate)": "switch gate", "v(rf_out)": "rf_out (50 ohm)"}


def main(data, out):
    w = waves.read(Path(data), list(SIGNALS))
    t = w["time"]
    window = (t >= T_END - 2 / F0) & (t <= T_END)
    if np.count_nonzero(window) < 20:
        raise SystemExit(f"{data} does not hold two periods before {T_END * 1e9:g} ns")
    fig, axis = plt.subplots(figsize=(6, 3.2))
    for name, label in SIGNALS.items():
        axis.plot((t[window] - T_END) * 1e12, w[name][window], label=label)
    axis.set(xlabel="time before 15 ns (ps)", ylabel="voltage (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    main(*sys.argv[1:])
