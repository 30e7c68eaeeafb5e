from types import SimpleNamespace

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
