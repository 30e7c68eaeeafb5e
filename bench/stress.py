"""Device voltages against their ratings, enable to disable."""

import sys

from bench import pa
from model import headroom, netlist

T_EN = 1e-9
T_STEADY = 16e-9
HOLD = 20e-9
TAIL = 20e-9


def sequences():
    """Drive segments, enable edges and stop time of each sequence.

    held, resumed and released stop the drive high for 20 ns; held then drops en, the other
    two let the drive resume or fall with en still high.
    """
    held_until = 6e-9 + HOLD
    return {
        "normal": ([(0.5e-9, T_STEADY + TAIL, "run")], [T_EN, T_STEADY], T_STEADY + TAIL),
        "held": ([(0.5e-9, 6e-9, "run"), (6e-9, held_until, "high")], [T_EN, held_until],
                 held_until + TAIL),
        "resumed": ([(0.5e-9, 6e-9, "run"), (6e-9, held_until, "high"),
                     (held_until + pa.PERIOD / 2, held_until + TAIL, "run")], [T_EN],
                    held_until + TAIL),
        "released": ([(0.5e-9, 6e-9, "run"), (6e-9, held_until, "high"),
                      (held_until, held_until + TAIL, "low")], [T_EN], held_until + TAIL),
    }


def main():
    corner = pa.corner_from_env()
    search = pa.search(corner)
    text = corner.netlist.read_text() + "\n" + pa.TOP.read_text()
    devices = netlist.flatten(text, pa.TOP_INSTANCE)
    saves = [f"v({net})" for net in headroom.saved_nets(devices)]

    results = {}
    for name, (segments, enable_edges, stop) in sequences().items():
        drive = pa.drive_pwl(corner.vdd, segments)
        enable = pa.level_pwl(corner.vdd, enable_edges)
        w = pa.run_transient(corner, f"stress_{name}", search.code, drive, enable, stop, saves,
                             max_step="2p")
        voltages = {key[2:-1]: value for key, value in w.items() if key.startswith("v(")}
        results[name] = headroom.least_headroom(devices, voltages, w["time"])
        overall, by_class = results[name]
        print(f"{name}: worst {overall.describe()}", file=sys.stderr)
        for group, worst in by_class.items():
            if worst is not None:
                print(f"{name}: {group} {worst.describe()}", file=sys.stderr)

    def least(names, groups):
        return min(results[name][1][group].margin_v for name in names for group in groups
                   if results[name][1][group] is not None)

    figures = {
        "margin_v": least(results, headroom.CLASSES),
        "margin_hv_v": least(results, ("thick", "mim", "resistor")),
    }
    for name in results:
        figures[f"margin_{name}_v"] = least((name,), headroom.CLASSES)
    figures["trim_code"] = search.code
    pa.report(figures)


if __name__ == "__main__":
    pa.main_guard(main)
