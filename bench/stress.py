"""Device voltages against their ratings, enable to disable.

Sequence 1: en rises, steady drive, en falls. Sequence 2: the drive stops high for 20 ns
and en falls with it still high. Sequences 3 and 4: the drive stops high for 20 ns and then
resumes, or falls and stays low, with en still high.
"""

import sys

from bench import pa
from model import headroom, measure, netlist, trim_search

T_EN = 1e-9
T_STEADY = 16e-9
HOLD = 20e-9
TAIL = 20e-9


def sequences():
    normal = ([(0.5e-9, T_STEADY + TAIL, "run")], [T_EN, T_STEADY])
    held = ([(0.5e-9, 6e-9, "run"), (6e-9, 6e-9 + HOLD, "high")], [T_EN, 6e-9 + HOLD])
    resumed = ([(0.5e-9, 6e-9, "run"), (6e-9, 6e-9 + HOLD, "high"),
                (6e-9 + HOLD + pa.PERIOD / 2, 6e-9 + HOLD + TAIL, "run")], [T_EN])
    released = ([(0.5e-9, 6e-9, "run"), (6e-9, 6e-9 + HOLD, "high"),
                 (6e-9 + HOLD, 6e-9 + HOLD + TAIL, "low")], [T_EN])
    return {"normal": normal, "held": held, "resumed": resumed, "released": released}


def main():
    corner = pa.corner_from_env()
    search = trim_search.run_search(corner.header, corner.netlist, corner.workdir / "trim_search",
                                    corner.vdd)
    text = corner.netlist.read_text() + "\n" + pa.TOP.read_text()
    devices = netlist.flatten(text, pa.TOP_INSTANCE)
    saves = [f"v({net})" for net in headroom.saved_nets(devices)]

    results = {}
    for name, (segments, enable_edges) in sequences().items():
        stop = max(segment[1] for segment in segments) + (TAIL if name == "held" else 0)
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
