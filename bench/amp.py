"""Trim search, then the full transient of pa_top with the chosen code."""

from bench import pa
from model import measure

STOP = 15e-9
PERIODS = 10
SAVES = ["v(rf_out)", "v(rf_in)", "v(src)", "i(vpa)", "i(vdd)"]


def main():
    corner = pa.corner_from_env()
    search = pa.search(corner)
    code = search.code

    # the drive starts low, so the operating point has the switch off
    drive = pa.drive_pwl(corner.vdd, [(0.1e-9, STOP + pa.PERIOD, "run")])
    enable = f"dc {corner.vdd}"
    w = pa.run_transient(corner, "amp", code, drive, enable, STOP, SAVES)
    t = w["time"]

    pout_dbm = measure.output_power_dbm(t, w["v(rf_out)"], periods=PERIODS)
    pout_w = 10 ** (pout_dbm / 10) * 1e-3
    pdc_pa = measure.average_power(t, 0 * t + corner.vdd, -w["i(vpa)"], periods=PERIODS)
    pdc_vdd = measure.average_power(t, 0 * t + corner.vdd, -w["i(vdd)"], periods=PERIODS)
    i_in = (w["v(src)"] - w["v(rf_in)"]) / 50.0
    pin_w = measure.average_power(t, w["v(rf_in)"], i_in, periods=PERIODS)
    pdc_total = pdc_pa + pdc_vdd

    pa.report({
        "pout_dbm": pout_dbm,
        "drain_eff_pct": measure.drain_efficiency_pct(pout_w, pdc_pa),
        "pae_pct": measure.pae_pct(pout_w, pin_w, pdc_total),
        "h2_dbc": measure.harmonic_dbc(t, w["v(rf_out)"], n=2, periods=PERIODS),
        "pdc_mw": pdc_total * 1e3,
        "pdrv_mw": pdc_vdd * 1e3,
        **search.figures,
    })


if __name__ == "__main__":
    pa.main_guard(main)
