"""Trim search, then the full transient of pa_top with the chosen code."""

from bench import pa
from model import measure

STOP = 15e-9
PERIODS = 10
SAVES = ["v(rf_out)", "v(rf_in)", "v(src)", "i(vpa)", "i(vdd)", "v(xpa.drain)", "v(xpa.xcore.gate)"]

# the record runs a period past the measured window, so its last gate pulse ends inside it
TAIL = pa.PERIOD


def transistor_figures(corner, code, name="amp", load_ohm=50.0):
    """Output, efficiency, harmonics and turn-on of the full transient at one code."""

    # the drive starts low, so the operating point has the switch off
    drive = pa.drive_pwl(corner.vdd, [(0.1e-9, STOP + TAIL + pa.PERIOD, "run")])
    enable = f"dc {corner.vdd}"
    w = pa.run_transient(corner, name, code, drive, enable, STOP + TAIL, SAVES, load_ohm=load_ohm)
    t = w["time"]
    window = {"periods": PERIODS, "t_end": STOP}

    pout_dbm = measure.output_power_dbm(t, w["v(rf_out)"], rload=load_ohm, **window)
    pout_w = 10 ** (pout_dbm / 10) * 1e-3
    pdc_pa = measure.average_power(t, 0 * t + corner.vdd_pa, -w["i(vpa)"], **window)
    pdc_vdd = measure.average_power(t, 0 * t + corner.vdd, -w["i(vdd)"], **window)
    i_in = (w["v(src)"] - w["v(rf_in)"]) / 50.0
    pin_w = measure.average_power(t, w["v(rf_in)"], i_in, **window)
    pdc_total = pdc_pa + pdc_vdd
    turn_on = measure.switch_turn_on(t, w["v(xpa.xcore.gate)"], w["v(xpa.drain)"], corner.vdd,
                                     t_end=STOP)

    return {
        "pout_dbm": pout_dbm,
        "drain_eff_pct": measure.drain_efficiency_pct(pout_w, pdc_pa),
        "pae_pct": measure.pae_pct(pout_w, pin_w, pdc_total),
        "h2_dbc": measure.harmonic_dbc(t, w["v(rf_out)"], n=2, **window),
        "h3_dbc": measure.harmonic_dbc(t, w["v(rf_out)"], n=3, **window),
        "pdc_mw": pdc_total * 1e3,
        "pdrv_mw": pdc_vdd * 1e3,
        "vdrain_on_v": turn_on.vdrain_v,
        "on_time_pct": turn_on.on_time_pct,
    }


def main():
    corner = pa.corner_from_env()
    search = pa.search(corner)
    pa.report({**transistor_figures(corner, search.code), **search.figures})


if __name__ == "__main__":
    pa.main_guard(main)
