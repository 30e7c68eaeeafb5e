"""Drain efficiency and output power against the switch's on-time, from amp runs at each on-time code.

usage: plot_ontime.py AMP_RUNS OUT.png
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURES = ("ontime_code", "on_time_pct", "drain_eff_pct", "pout_dbm")
# signoff names a swept run CORNER_ontime_code_7.0; runs at another duty carry it in the name and are left out
RUN_NAME = re.compile(r"(\w+?)_ontime_code_(\d)(?:\.0)?")
FIGURE_LINE = re.compile(r"(\w+) = (\S+)")


def read_run(log):
    """The amp figures of one run's log; every figure once."""
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        if match.group(1) in found:
            raise ValueError(f"{log}: {match.group(1)} printed twice")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ValueError(f"{log}: {line.strip()!r} is not a number") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"{log}: lacks {', '.join(missing)}")
    return found


def read_runs(folder):
    """{corner: [figures of each on-time code, in code order]} from runs named CORNER_ontime_code_N or _N.0."""
    curves = {}
    for run in sorted(Path(folder).iterdir()):
        match = RUN_NAME.fullmatch(run.name)
        if not match:
            continue
        figures = read_run(run / "command.log")
        if figures["ontime_code"] != int(match.group(2)):
            raise ValueError(f"{run}: ran on-time code {figures['ontime_code']:g}, not the {match.group(2)} of its name")
        curves.setdefault(match.group(1), []).append(figures)
    if not curves:
        raise ValueError(f"{folder}: no runs named CORNER_ontime_code_N")
    for corner, runs in curves.items():
        runs.sort(key=lambda figures: figures["ontime_code"])
        if len(runs) < 2:
            raise ValueError(f"{folder}: {corner} has one on-time code, a curve needs two")
    return curves


def main(folder, out):
    curves = read_runs(folder)
    fig, (efficiency, power) = plt.subplots(1, 2, figsize=(7.2, 3.0))
    for corner, runs in sorted(curves.items()):
        ontime = [figures["on_time_pct"] for figures in runs]
        efficiency.plot(ontime, [figures["drain_eff_pct"] for figures in runs], "o-", label=corner)
        power.plot(ontime, [figures["pout_dbm"] for figures in runs], "o-", label=corner)
    efficiency.set(xlabel="switch on-time (% of the period)", ylabel="drain efficiency (%)")
    power.set(xlabel="switch on-time (% of the period)", ylabel="output power (dBm)")
    for axis in (efficiency, power):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    fig.suptitle("amp at each on-time code, extracted core, make ontime-curve", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    try:
        main(*sys.argv[1:])
    except ValueError as error:
        raise SystemExit(f"error: {error}") from None
