"""Model records outside CI: figures against supply and trim code, and a load-pull map checked by transients.

python3 -m bench.model_records supply     model at the searched code and at every code
python3 -m bench.model_records pairs      model at all 64 code pairs, the joint pick beside the two passes
python3 -m bench.model_records load_pull  drain-plane map over R and X at every on-time code, four loads as
                                          full transients
"""

import dataclasses
import json
import sys
from pathlib import Path

import numpy as np

from bench import amp, pa
from model import classe, trim_search
from simulation import spice

MAP_R_OHM = np.arange(40.0, 181.0, 10.0)
MAP_X_OHM = np.arange(20.0, 221.0, 10.0)
CHECK_LOADS_OHM = (50.0, 35.0, 75.0, 30.0)


# the bank alone at code 0, `make trim-unit` at tt
BANK_OFF_F = 22.9e-15


def less_charge(shunt, capacitance):
    """The shunt's charge curve with a linear capacitance taken out.

    At code 0 the shunt is the bank's charge above code 0's, which is nothing, so the
    curve falls; the switch's own drain charge, which holds code 0's bank, still rises.
    """
    return classe.ChargeCurve(shunt.v, shunt.q - capacitance * shunt.v, rising=False)


def supply(corner):
    search = pa.search(corner)
    figures = {"trim_code": search.code, "ontime_code": search.ontime}

    # code 0 with the bank's off capacitance and series resistance gone
    inputs = trim_search.model_inputs(search.data, corner.vdd, 0, search.ontime)
    bare = classe.solve_cascode(corner.vdd_pa, **{**inputs, "shunt": less_charge(inputs["shunt"], BANK_OFF_F),
                                                  "r_series": 0.0})
    figures["model_eff_no_bank_pct"] = bare.drain_eff_pct

    for score in search.scores:
        if score.code == 0:
            figures[f"model_eff_ontime{score.ontime}_pct"] = score.drain_eff_pct
            figures[f"model_pout_ontime{score.ontime}_dbm"] = score.p_out_dbm
            figures[f"ontime{score.ontime}_pct"] = score.ontime_pct
        if score.ontime == search.ontime:
            figures[f"model_eff_code{score.code}_pct"] = score.drain_eff_pct
            figures[f"cdrain_code{score.code}_ff"] = score.cdrain_ff
    best = next(score for score in search.scores if (score.code, score.ontime) == search.codes)
    figures["model_pout_dbm"] = best.p_out_dbm
    figures["model_drain_eff_pct"] = best.drain_eff_pct
    figures["model_vdrain_on_v"] = best.v_on_v
    return figures


def drain_plane(corner, inputs, z1, start=None):
    """Model with the drain's fundamental impedance replaced by z1 and the harmonics kept.

    The output is the fundamental power into z1, so the map leaves out the network's own loss.
    """
    network = inputs["network"]
    z = network.z.copy()
    z[0] = z1
    h = network.h.copy()
    h[0] = np.sqrt(network.r_load * z1.real) / abs(z1)
    moved = classe.Network(z, h, r_load=network.r_load, r_choke_dc=network.r_choke_dc)
    return classe.solve_cascode(corner.vdd_pa, **{**inputs, "network": moved}, start=start)


def network_with_load(corner, search, load_ohm):
    body = trim_search.read_body(trim_search.NET_DECK).replace(".param load_ohm=50", f".param load_ohm={load_ohm:g}")
    if body == trim_search.read_body(trim_search.NET_DECK) and load_ohm != 50:
        raise RuntimeError("network deck has no load_ohm parameter to set")
    workdir = corner.workdir / f"net_{load_ohm:g}"
    deck = trim_search.block_deck("pa_net block deck", corner.header, corner.netlist, body, corner.vdd_pa)
    log = spice.run(deck, workdir, "net_block")
    data = trim_search.parse_block_output(log)
    trim_search.check_net(data)
    return dataclasses.replace(search.data, z_drain=data.z_drain, h_load=data.h_load, r_dc=data.r_dc)


def drain_map(corner, inputs):
    """Rows of R, X, output power and drain efficiency over the map's grid."""
    rows = []
    result = None
    for r in MAP_R_OHM:
        for x in MAP_X_OHM:
            result = drain_plane(corner, inputs, complex(r, x), start=result)
            rows.append([r, x, result.p_out_dbm, 100.0 * result.p_out_w / (result.p_dc_w + result.p_trim_w)])
    return rows


def load_pull(corner):
    search = pa.search(corner)
    inputs = trim_search.model_inputs(search.data, corner.vdd, *search.codes)
    ontime_maps = {}
    for ontime in trim_search.ONTIME_CODES:
        ontime_inputs = {**inputs, "drive": trim_search.drive_of(search.data, corner.vdd, ontime)}
        ontime_maps[str(ontime)] = drain_map(corner, ontime_inputs)
    widths = {str(ontime): search.data.widths[ontime, round(search.duty, 6)] for ontime in trim_search.ONTIME_CODES}
    z_design = inputs["network"].z[0]
    design = drain_plane(corner, inputs, z_design)
    record = {"corner": corner.name, "vdd": corner.vdd, "vdd_pa": corner.vdd_pa, "code": search.code,
              "ontime": search.ontime, "map": ontime_maps[str(search.ontime)], "ontime_maps": ontime_maps,
              "ontime_pct": widths,
              "design": [z_design.real, z_design.imag, design.p_out_dbm,
                         100.0 * design.p_out_w / (design.p_dc_w + design.p_trim_w)],
              "checks": []}

    figures = {"trim_code": search.code, "ontime_code": search.ontime, "design_r_ohm": z_design.real, "design_x_ohm": z_design.imag}
    for k, load_ohm in enumerate(CHECK_LOADS_OHM):
        data = network_with_load(corner, search, load_ohm)
        check_inputs = trim_search.model_inputs(data, corner.vdd, *search.codes)
        check_inputs["network"].r_load = load_ohm
        model = classe.solve_cascode(corner.vdd_pa, **check_inputs)
        transistors = amp.transistor_figures(corner, search.codes, name=f"check_{load_ohm:g}", load_ohm=load_ohm)
        z1 = check_inputs["network"].z[0]
        check = {"load_ohm": load_ohm, "r_ohm": z1.real, "x_ohm": z1.imag,
                 "model_pout_dbm": model.p_out_dbm, "pout_dbm": transistors["pout_dbm"],
                 "model_drain_eff_pct": model.drain_eff_pct, "drain_eff_pct": transistors["drain_eff_pct"]}
        record["checks"].append(check)
        for key, value in check.items():
            figures[f"check{k}_{key}"] = value
        figures[f"check{k}_de_error_pts"] = abs(model.drain_eff_pct - transistors["drain_eff_pct"])
    (corner.workdir / "load_pull.json").write_text(json.dumps(record, indent=1))
    return figures


def pairs(corner):
    search = pa.search(corner)
    solve = trim_search.pair_solver(search.data, corner.vdd, corner.vdd_pa, search.duty)
    scores = [solve(ontime, code) for ontime in trim_search.ONTIME_CODES for code in trim_search.CODES]
    table = trim_search.format_table(scores)
    (corner.workdir / "pairs.txt").write_text(table + "\n")
    print(table, file=sys.stderr)
    ontime, code = trim_search.pick_pair(scores, trim_search.power_floor_dbm(corner.name))
    joint = next(score for score in scores if (score.ontime, score.code) == (ontime, code))
    return {"ontime_code": search.ontime, "trim_code": search.code, "joint_ontime_code": ontime,
            "joint_trim_code": code, "joint_model_drain_eff_pct": joint.drain_eff_pct,
            "joint_model_pout_dbm": joint.p_out_dbm, "model_drain_eff_pct": search.figures["model_drain_eff_pct"]}


def main():
    modes = {"supply": supply, "load_pull": load_pull, "pairs": pairs}
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        raise ValueError(f"usage: python3 -m bench.model_records {'|'.join(modes)}")
    corner = pa.corner_from_env()
    pa.report(modes[sys.argv[1]](corner))


if __name__ == "__main__":
    pa.main_guard(main)
