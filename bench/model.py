"""The model against the transistors at the searched code: drain efficiency, output power, turn-on."""


from bench import amp, pa
from model import classe, trim_search


def agreement(model, transistors):
    """Model figures beside the transistors' and the absolute efficiency error in points."""
    for name in ("drain_eff_pct", "pout_dbm", "vdrain_on_v"):
        if name not in transistors:
            raise ValueError(f"transistor figures lack {name}")
    return {
        "de_error_pts": abs(model.drain_eff_pct - transistors["drain_eff_pct"]),
        "model_drain_eff_pct": model.drain_eff_pct,
        "drain_eff_pct": transistors["drain_eff_pct"],
        "model_pout_dbm": model.p_out_dbm,
        "pout_dbm": transistors["pout_dbm"],
        "model_vdrain_on_v": model.v_on_v,
        "vdrain_on_v": transistors["vdrain_on_v"],
    }


def loss_budget(model, transistors):
    """The model's losses beside the transient's, each pair under the same name less model_.

    The transient's pswitch holds the bank's series loss, which the model gives apart as ptrim.
    """
    missing = [name for name in ("pdc_mw", "pdrv_mw", "pswitch_mw", "pdrain_in_mw", "pnetwork_mw")
               if name not in transistors]
    if missing:
        raise ValueError(f"transistor figures lack {', '.join(missing)}")
    return {
        "model_pdc_mw": model.p_dc_w * 1e3,
        "pdc_pa_mw": transistors["pdc_mw"] - transistors["pdrv_mw"],
        "model_pswitch_mw": model.p_switch_w * 1e3,
        "pswitch_mw": transistors["pswitch_mw"],
        "model_pdrain_in_mw": (model.p_network_w + model.p_out_w) * 1e3,
        "pdrain_in_mw": transistors["pdrain_in_mw"],
        "model_pnetwork_mw": model.p_network_w * 1e3,
        "pnetwork_mw": transistors["pnetwork_mw"],
        "model_pdischarge_mw": model.p_discharge_w * 1e3,
        "model_pmid_mw": model.p_mid_w * 1e3,
        "model_ptrim_mw": model.p_trim_w * 1e3,
    }


def main():
    corner = pa.corner_from_env()
    search = pa.search(corner)
    inputs = trim_search.model_inputs(search.data, corner.vdd, *search.codes)
    model = classe.solve_cascode(corner.vdd_pa, **inputs)
    transistors = amp.transistor_figures(corner, search.codes, name="model", budget=True)
    pa.report({**agreement(model, transistors), **loss_budget(model, transistors), "trim_code": search.code,
               "ontime_code": search.ontime,
               "model_drain_mid_ff": trim_search.drain_mid_capacitance(search.data) * 1e15,
               "pbalance_mw": transistors["pbalance_mw"]})


if __name__ == "__main__":
    pa.main_guard(main)
