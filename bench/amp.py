"""Trim search, then the full transient of pa_top with the chosen code."""

from bench import pa
from simulation import measure

STOP = 15e-9
PERIODS = 10
SAVES = ["v(rf_out)", "v(rf_in)", "v(src)", "i(vpa)", "i(vdd)", "v(xpa.drain)", "v(xpa.xcore.gate)"]

# the record runs a period past the measured window, so its last gate pulse ends inside it
TAIL = pa.PERIOD


def drain_budget(t, v_drain, i_network, pdc_pa_w, pout_w, window):
    """Losses at the drain, from its voltage and the current from the core into the network.

    pswitch is the core's (switch and bank), pdrain_in what the network takes at f0 and its
    harmonics, pnetwork that less the output.
    """
    pswitch_w = -measure.average_power(t, v_drain, i_network, **window)
    pdrain_in_w = measure.alternating_power(t, v_drain, i_network, **window)
    return {
        "pswitch_mw": pswitch_w * 1e3,
        "pdrain_in_mw": pdrain_in_w * 1e3,
        "pnetwork_mw": (pdrain_in_w - pout_w) * 1e3,
        "pbalance_mw": (pdc_pa_w - pswitch_w - pdrain_in_w) * 1e3,
    }


def transistor_figures(corner, codes, name="amp", load_ohm=50.0, budget=False):
    """Output, efficiency, harmonics and turn-on of the full transient at one code pair (trim, on-time).

    With budget the drain's current is sensed too, and the losses at the drain join the figures.
    """

    # the drive starts low, so the operating point has the switch off
    drive = pa.drive_pwl(corner.vdd, [(0.1e-9, STOP + TAIL + pa.PERIOD, "run")], corner.duty)
    enable = f"dc {corner.vdd}"
    saves, top = (SAVES + [pa.SENSE], pa.sensed_top(corner.workdir)) if budget else (SAVES, pa.TOP)
    w = pa.run_transient(corner, name, codes, drive, enable, STOP + TAIL, saves, load_ohm=load_ohm, top=top)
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

    figures = {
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
    if budget:
        figures.update(drain_budget(t, w["v(xpa.drain)"], w[pa.SENSE], pdc_pa, pout_w, window))
    return figures


def main():
    corner = pa.corner_from_env()
    search = pa.search(corner)
    pa.report({**transistor_figures(corner, search.codes), **search.figures})


if __name__ == "__main__":
    pa.main_guard(main)
