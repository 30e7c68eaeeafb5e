"""The trim search's pa_core deck must see the same mismatch sample as pa_top's core."""

import os
import re
from pathlib import Path

from simulation import spice

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["pa_core", "pa_drvout", "pa_switch", "pa_trim", "pa_predrv", "pa_bias", "pa_net", "coil"]
PROBES = [
    "xswitch.xcascode.msky130_fd_pr__nfet_g5v0d10v5",
    "xswitch.xbottom.msky130_fd_pr__nfet_01v8",
    "xdrvout.xpullup.msky130_fd_pr__pfet_01v8",
    "xtrim.xlower2.msky130_fd_pr__nfet_g5v0d10v5",
]


def mismatch_header(path):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    lines = [".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global",
                 "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {kit / 'continuous' / name}.spice")
    for name in ("corners/tt.spice", "corners/tt/specialized_cells.spice",
                 "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"):
        lines.append(f".include {kit / name}")
    lines += [".option seed=3", ".temp 27", ".param vdd=1.8"]
    path.write_text("\n".join(lines) + "\n")


def delvto(log, prefix):
    values = []
    for probe in PROBES:
        match = re.search(rf"@m\.{re.escape(prefix + probe)}\[delvto\]\s*=\s*(\S+)", log)
        assert match, f"no delvto printed for {prefix}{probe}"
        values.append(float(match.group(1)))
    return values


def test_block_deck_and_top_draw_the_same_core_mismatch(tmp_path):
    header = tmp_path / "header.spice"
    mismatch_header(header)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in CELLS))

    block = "\n".join([
        "xcore drv drain vcas t0 t1 t2 vdd 0 pa_core",
        "vdd vdd 0 1.8", "vd drain 0 1.8", "vc vcas 0 1.8", "vv drv 0 0",
        "vt0 t0 0 0", "vt1 t1 0 0", "vt2 t2 0 1.8",
        ".control", "op",
        "print " + " ".join(f"@m.xcore.{probe}[delvto]" for probe in PROBES),
        ".endc",
    ])
    top = "\n".join([
        "xpa rf_in en t0 t1 t2 0 0 0 rf_out vdd vdd 0 pa_top",
        "vdd vdd 0 1.8", "vrf rf_in 0 0", "ven en 0 1.8",
        "vt0 t0 0 0", "vt1 t1 0 0", "vt2 t2 0 1.8", "rload rf_out 0 50",
        ".control", "op",
        "print " + " ".join(f"@m.xpa.xcore.{probe}[delvto]" for probe in PROBES),
        ".endc",
    ])
    block_log = spice.run(spice.compose("core", header, netlist, block), tmp_path, "block")
    top_log = spice.run(spice.compose("top", header, netlist, top, [ROOT / "spice" / "pa_top.spice"]),
                        tmp_path, "top")

    core = delvto(block_log, "xcore.")
    whole = delvto(top_log, "xpa.xcore.")
    assert all(value != 0 for value in core), "the header drew no mismatch"
    assert core == whole
