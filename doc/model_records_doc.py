"""Write doc/model_records.md and its plots from `make model-records` and a sign-off run's figures.

usage: model_records_doc.py SUPPLY_RUN[,SUPPLY_RUN] LOAD_PULL_RUN VALUES_CSV OUT_DIR
"""

import csv
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold", "ff_cold_split")
SWEPT = CORNERS[:5]

# each corner's own vdd; ff_cold_split holds vdd_pa at 1.98 V and is not swept
OWN_VDD = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_hot": 1.98, "ff_cold": 1.98, "ff_cold_split": 1.62}
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(log):
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise SystemExit(f"{log} holds no figures: the run failed")
    return found


def place(folder):
    """Corner and supply of a run folder, from its header."""
    header = (folder / "header.spice").read_text().splitlines()
    corner = header[0].lstrip("* ").split()[0]
    vdd = next(float(line.split("=")[1]) for line in header if line.startswith(".param vdd="))
    return corner, vdd


def supply_records(runs):
    records = {}
    for run in runs.split(","):
        found = sorted((Path(run) / "spec" / "model_supply").rglob("command.log"))
        if not found:
            raise SystemExit(f"{run} holds no model_supply runs")
        for log in found:
            corner, vdd = place(log.parent)
            records[corner, round(vdd, 3)] = figures(log)
    return records


def transistor_points(values_csv):
    points = {}
    with open(values_csv, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] in ("output_power", "drain_efficiency") and row["where"] in CORNERS:
                points.setdefault(row["where"], {})[row["row"]] = float(row["value"])
    if not points:
        raise SystemExit(f"{values_csv} holds no output power or drain efficiency")
    return points


def corner_vdd(records, corner):
    return OWN_VDD[corner]


def plot_supply(records, points, out):
    fig, (power, efficiency) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in SWEPT:
        runs = sorted((vdd, f) for (c, vdd), f in records.items() if c == corner)
        if not runs:
            continue
        vdd = [v for v, _ in runs]
        line, = power.plot(vdd, [f["model_pout_dbm"] for _, f in runs], label=corner)
        efficiency.plot(vdd, [f["model_drain_eff_pct"] for _, f in runs], color=line.get_color())
        if corner in points:
            own = corner_vdd(records, corner)
            power.plot(own, points[corner]["output_power"], "o", color=line.get_color())
            efficiency.plot(own, points[corner]["drain_efficiency"], "o", color=line.get_color())
    power.set(xlabel="supply (V)", ylabel="output power (dBm)")
    efficiency.set(xlabel="supply (V)", ylabel="drain efficiency (%)")
    power.legend(fontsize=7)
    for axis in (power, efficiency):
        axis.grid(alpha=0.3)
    fig.suptitle("model (lines) and extracted transistors (points)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def plot_codes(records, out):
    fig, axis = plt.subplots(figsize=(4.5, 3.2))
    for corner in CORNERS:
        f = records.get((corner, corner_vdd(records, corner)))
        if f is None:
            continue
        axis.plot(range(8), [f[f"model_eff_code{code}_pct"] for code in range(8)], "o-", label=corner)
    axis.set(xlabel="trim code", ylabel="model drain efficiency (%)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def load_pull_records(run):
    records = []
    for path in sorted((Path(run) / "spec" / "load_pull").rglob("load_pull.json")):
        records.append(json.loads(path.read_text()))
    if not records:
        raise SystemExit(f"{run} holds no load_pull.json")
    return records


def plot_load_pull(records, out):
    fig, axes = plt.subplots(1, len(records), figsize=(4.2 * len(records), 3.6), squeeze=False)
    for axis, record in zip(axes[0], records):
        grid = np.array(record["map"])
        r_values, x_values = np.unique(grid[:, 0]), np.unique(grid[:, 1])
        shape = (r_values.size, x_values.size)
        power = grid[:, 2].reshape(shape).T
        efficiency = grid[:, 3].reshape(shape).T
        filled = axis.contourf(r_values, x_values, efficiency, levels=12, cmap="viridis")
        lines = axis.contour(r_values, x_values, power, levels=8, colors="white", linewidths=0.7)
        axis.clabel(lines, fontsize=6, fmt="%.1f dBm")
        fig.colorbar(filled, ax=axis, label="drain efficiency (%)")
        axis.plot(record["design"][0], record["design"][1], "r*", markersize=10, label="design")
        for check in record["checks"]:
            axis.plot(check["r_ohm"], check["x_ohm"], "wo", markeredgecolor="k", markersize=5)
        axis.set(xlabel="R at the drain (ohm)", ylabel="X at the drain (ohm)",
                 title=f"{record['corner']}, {record['vdd']:.2f} V, code {record['code']}")
        axis.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def write_markdown(records, load_pull, values_csv, out):
    lines = [
        "# Model records",
        "",
        "Generated by doc/model_records_doc.py from `make model-records`; do not edit by hand.",
        "",
        "The model runs from the block decks of each corner, at five supplies between 1.62 and 1.98 V, on the",
        "drawn and extracted core. The commands were:",
        "",
        "    signoff sim bench/records.toml model_supply --corner tt,ss_cold,ss_hot,ff_hot,ff_cold"
        " --at vdd=1.62,1.71,1.8,1.89,1.98 --samples 0 --out build/model_records",
        "    signoff sim bench/records.toml model_supply --corner ff_cold_split --samples 0 --out build/model_records_split",
        "    signoff sim bench/records.toml load_pull --corner tt,ss_hot --samples 0 --out build/load_pull",
        "",
        f"The transistor points of model_supply.png are the output power and drain efficiency rows in {values_csv},",
        "the figures of a `signoff run signoff/indoorlinkpa.toml` on the same circuit.",
        "",
        "## Output power and drain efficiency against supply (model)",
        "",
        "| Corner | " + " | ".join(f"{v:.2f} V" for v in (1.62, 1.71, 1.8, 1.89, 1.98)) + " |",
        "|---|" + "---|" * 5,
    ]
    for corner in SWEPT:
        cells = []
        for vdd in (1.62, 1.71, 1.8, 1.89, 1.98):
            f = records.get((corner, vdd))
            cells.append(f"{f['model_pout_dbm']:.2f} dBm, {f['model_drain_eff_pct']:.1f} %" if f else "not run")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines += ["", "## Trim table (model, each corner at its own supply)", "",
              "Each cell gives the drain's large-signal capacitance and the model's drain efficiency; the",
              "search's choice is marked with an asterisk. ff_cold_split runs vdd at 1.62 V and vdd_pa at 1.98 V.", "",
              "| Code | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for code in range(8):
        cells = []
        for corner in CORNERS:
            f = records.get((corner, corner_vdd(records, corner)))
            if f is None:
                cells.append("not run")
                continue
            mark = " *" if int(f["trim_code"]) == code else ""
            cells.append(f"{f[f'cdrain_code{code}_ff']:.1f} fF, {f[f'model_eff_code{code}_pct']:.1f} %{mark}")
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    cells = []
    for corner in CORNERS:
        f = records.get((corner, corner_vdd(records, corner)))
        cells.append(f"{f['model_eff_no_bank_pct']:.1f} %" if f else "not run")
    lines.append("| no bank | " + " | ".join(cells) + " |")
    lines += ["", "The row no bank is code 0 with the bank's 22.9 fF at code 0 (`make trim-unit` at tt) taken out of",
              "the drain's charge and its series resistance set to 0."]
    lines += ["", "## Load-pull checks against full transients", "",
              "Each check changes the load at rf_out, which moves the drain's fundamental impedance, and runs",
              "the model and the full transient at the searched code.", "",
              "| Corner | Load (ohm) | Z at drain (ohm) | Pout model / transistors (dBm) | DE model / transistors (%) | Error (points) |",
              "|---|---|---|---|---|---|"]
    for record in load_pull:
        for check in record["checks"]:
            error = abs(check["model_drain_eff_pct"] - check["drain_eff_pct"])
            lines.append(
                f"| {record['corner']} | {check['load_ohm']:g} | {check['r_ohm']:.1f} + j{check['x_ohm']:.1f}"
                f" | {check['model_pout_dbm']:.2f} / {check['pout_dbm']:.2f}"
                f" | {check['model_drain_eff_pct']:.1f} / {check['drain_eff_pct']:.1f} | {error:.1f} |")
    Path(out).write_text("\n".join(lines) + "\n")


def main(supply_run, load_pull_run, values_csv, out_dir):
    out_dir = Path(out_dir)
    records = supply_records(supply_run)
    points = transistor_points(values_csv)
    load_pull = load_pull_records(load_pull_run)
    plot_supply(records, points, out_dir / "model_supply.png")
    plot_codes(records, out_dir / "model_trim_codes.png")
    plot_load_pull(load_pull, out_dir / "load_pull.png")
    write_markdown(records, load_pull, values_csv, out_dir / "model_records.md")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    main(*sys.argv[1:])
