"""Device voltages of pa_core alone against their ratings, every trim code, enable to disable."""

import os
import sys

from bench import pa, stress
from model import trim_search
from simulation import headroom

# the rest of the macro, as schematics, drives and loads the core under test
FIXTURES = [pa.ROOT / "spice" / name for name in ("pa_predrv.spice", "pa_bias.spice", "pa_net.spice",
                                                  "coil.spice")]
CORE = "xpa.xcore."

# the longest on-time, because the drain swings highest with it
ONTIME = trim_search.ONTIME_CODES[-1]

# The 32 runs share four ngspice processes. The models configuration's stress bench runs its
# sequences in turn instead, because the sign-off tool already runs its corners side by side.
WORKERS = min(4, os.cpu_count() or 1)


def core_devices(corner):
    devices = [device for device in stress.macro_devices(corner, FIXTURES)
               if device.name.startswith(CORE)]
    if not devices:
        raise RuntimeError(f"no devices under {CORE} in {corner.netlist}")
    return devices


def main():
    corner = pa.corner_from_env()
    devices = core_devices(corner)
    saves = [f"v({net})" for net in headroom.saved_nets(devices)]

    cases = [((code, ONTIME), name, sequence) for code in trim_search.CODES
             for name, sequence in stress.sequences().items()]
    rated = stress.rate_all(corner, devices, saves, cases, includes=FIXTURES, workers=WORKERS)

    results = {}
    for ((code, _), name, _), (overall, by_class) in zip(cases, rated):
        results[code, name] = by_class
        print(f"code {code} {name}: worst {overall.describe()}", file=sys.stderr)

    def least(groups, codes=trim_search.CODES):
        return min(by_class[group].margin_v for (code, _), by_class in results.items()
                   if code in codes for group in groups if by_class[group] is not None)

    high_voltage = ("thick", "mim", "resistor")
    figures = {"margin_v": least(headroom.CLASSES), "margin_hv_v": least(high_voltage)}
    for code in trim_search.CODES:
        figures[f"margin_code{code}_v"] = least(headroom.CLASSES, (code,))
    for code in trim_search.CODES:
        figures[f"margin_hv_code{code}_v"] = least(high_voltage, (code,))
    pa.report(figures)


if __name__ == "__main__":
    pa.main_guard(main)
