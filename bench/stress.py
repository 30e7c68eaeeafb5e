"""Device voltages against their ratings, enable to disable."""

import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor

from bench import pa
from simulation import headroom, netlist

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


def macro_devices(corner, includes=()):
    """Kit devices of pa_top flattened from the corner's netlist and the given schematics."""
    text = "\n".join(path.read_text() for path in (corner.netlist, *includes, pa.TOP))
    return netlist.flatten(text, pa.TOP_INSTANCE)


def rate_all(corner, devices, saves, cases, includes=(), workers=1):
    """Least headroom of the devices in each ((trim, on-time), sequence name, sequence) case, in order.

    workers ngspice processes share the cases, each on one thread.
    """

    def rate(case):
        codes, name, (segments, enable_edges, stop) = case
        run = f"stress_{name}_code{codes[0]}"
        folder = dataclasses.replace(corner, workdir=corner.workdir / run)
        drive = pa.drive_pwl(corner.vdd, segments, corner.duty)
        enable = pa.level_pwl(corner.vdd, enable_edges)
        w = pa.run_transient(folder, run, codes, drive, enable, stop, saves, includes=includes)
        voltages = {key[2:-1]: value for key, value in w.items() if key.startswith("v(")}
        return headroom.least_headroom(devices, voltages, w["time"])

    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(rate, cases))


def main():
    corner = pa.corner_from_env()
    search = pa.search(corner)
    devices = macro_devices(corner)
    saves = [f"v({net})" for net in headroom.saved_nets(devices)]

    cases = [(search.codes, name, sequence) for name, sequence in sequences().items()]
    results = {}
    for (_, name, _), (overall, by_class) in zip(cases, rate_all(corner, devices, saves, cases)):
        results[name] = (overall, by_class)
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
    figures["ontime_code"] = search.ontime
    pa.report(figures)


if __name__ == "__main__":
    pa.main_guard(main)
