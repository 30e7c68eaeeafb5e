from types import SimpleNamespace

import numpy as np

import pytest

from bench import model as model_bench


def figures(model_eff, transistor_eff):
    model = SimpleNamespace(drain_eff_pct=model_eff, p_out_dbm=8.8, v_on_v=2.4)
    transistors = {"drain_eff_pct": transistor_eff, "pout_dbm": 8.6, "vdrain_on_v": 2.5}
    return model_bench.agreement(model, transistors)


@pytest.mark.parametrize("model_eff, transistor_eff", [(51.2, 48.4), (48.4, 51.2)])
def test_error_is_absolute_in_both_orders(model_eff, transistor_eff):
    result = figures(model_eff, transistor_eff)
    assert result["de_error_pts"] == pytest.approx(2.8)
    assert result["model_drain_eff_pct"] == model_eff
    assert result["drain_eff_pct"] == transistor_eff
    assert (result["model_pout_dbm"], result["pout_dbm"]) == (8.8, 8.6)
    assert (result["model_vdrain_on_v"], result["vdrain_on_v"]) == (2.4, 2.5)


def test_missing_transistor_figure_fails():
    model = SimpleNamespace(drain_eff_pct=50.0, p_out_dbm=8.8, v_on_v=2.4)
    with pytest.raises(ValueError, match="vdrain_on_v"):
        model_bench.agreement(model, {"drain_eff_pct": 48.0, "pout_dbm": 8.6})


def budget_case():
    model = SimpleNamespace(p_dc_w=15e-3, p_switch_w=5.6e-3, p_trim_w=0.05e-3, p_network_w=1.8e-3, p_out_w=7.5e-3,
                            p_discharge_w=1.8e-3, p_mid_w=0.6e-3)
    transistors = {"pdc_mw": 21.4, "pdrv_mw": 6.6, "pswitch_mw": 5.2, "pdrain_in_mw": 9.6, "pnetwork_mw": 1.9}
    return model, transistors


def test_budgets_stand_side_by_side():
    model, transistors = budget_case()
    budget = model_bench.loss_budget(model, transistors)
    assert budget["model_pswitch_mw"] == pytest.approx(5.6)
    assert budget["pswitch_mw"] == pytest.approx(5.2)
    assert budget["model_pdrain_in_mw"] == pytest.approx(9.3)
    assert budget["pdrain_in_mw"] == pytest.approx(9.6)
    assert budget["pdc_pa_mw"] == pytest.approx(14.8)
    assert (budget["model_pnetwork_mw"], budget["pnetwork_mw"]) == (pytest.approx(1.8), 1.9)


def test_budget_without_transistor_losses_fails():
    model, transistors = budget_case()
    del transistors["pdrain_in_mw"]
    with pytest.raises(ValueError, match="pdrain_in_mw"):
        model_bench.loss_budget(model, transistors)


def test_bank_charge_taken_out_of_the_shunt():
    from bench import model_records
    from model import classe

    v = np.linspace(0.0, 6.0, 13)
    shunt = classe.ChargeCurve(v, 300e-15 * v + 40e-15 * v ** 2 / 6.0)
    bare = model_records.less_charge(shunt, 22.9e-15)
    assert bare.charge(3.0) == pytest.approx(shunt.charge(3.0) - 22.9e-15 * 3.0, rel=1e-9)
    assert bare.capacitance_at(1.0) == pytest.approx(shunt.capacitance_at(1.0) - 22.9e-15, rel=1e-6)
    zero = classe.ChargeCurve(v, 0.0 * v, rising=False)
    assert model_records.less_charge(zero, 22.9e-15).charge(2.0) == pytest.approx(-45.8e-15, rel=1e-9)
