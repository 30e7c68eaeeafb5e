"""Joint map over drain impedance and on-time: the best network's efficiency times the model's drain efficiency.

usage: joint_map.py NETWORK_MAP.json OUT_DIR LOAD_PULL.json...
"""

import json
import sys
from pathlib import Path

import numpy as np

# each corner's network at its own MIMs
CORNERS = {"tt": "nominal", "ss_hot": "high"}
DESIGN_OHM = (110.0, 120.0)


def _read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such {what}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None


def read_network_map(path):
    data = _read_json(path, "network map")
    if not isinstance(data, dict) or any(key not in data for key in ("r_ohm", "x_ohm", "net_eff_pct")):
        raise ValueError(f"{path}: a network map needs r_ohm, x_ohm and net_eff_pct")
    r = np.array(data["r_ohm"], dtype=float)
    x = np.array(data["x_ohm"], dtype=float)
    if r.ndim != 1 or x.ndim != 1 or r.size < 2 or x.size < 2:
        raise ValueError(f"{path}: r_ohm and x_ohm must be lists of at least 2 numbers")
    maps = {}
    for setting, rows in data["net_eff_pct"].items():
        try:
            value = np.array(rows, dtype=float)
        except (TypeError, ValueError):
            raise ValueError(f"{path}: {setting} holds a value that is not a number") from None
        if value.shape != (r.size, x.size):
            raise ValueError(f"{path}: {setting} is {value.shape}, expected {(r.size, x.size)}")
        missing = [f"{r[i]:g}{x[j]:+g}j" for i, j in zip(*np.nonzero(~np.isfinite(value)))]
        if missing:
            raise ValueError(f"{path}: {setting} has no network inside the margins at {', '.join(missing)} ohm")
        maps[setting] = value
    return r, x, maps


def _map_points(path, rows):
    """{(r, x): (output power in dBm, drain efficiency in percent)} of one map's rows."""
    points = {}
    for row in rows:
        try:
            r, x, power, efficiency = (float(value) for value in row)
        except (TypeError, ValueError):
            raise ValueError(f"{path}: map row {row} is not four numbers") from None
        if not (np.isfinite(efficiency) and np.isfinite(power)):
            raise ValueError(f"{path}: map row {row} has no drain efficiency or power")
        points[(round(r, 6), round(x, 6))] = (power, efficiency)
    return points


def read_load_pull(path):
    """Corner and {on-time code: {(r, x): (power, drain efficiency)}} of a load_pull record.

    A record without on-time maps holds its searched on-time's map alone, under None.
    """
    data = _read_json(path, "load_pull record")
    if not isinstance(data, dict) or "corner" not in data or "map" not in data:
        raise ValueError(f"{path}: a load_pull record needs corner and map")
    if "ontime_maps" not in data:
        return str(data["corner"]), {None: _map_points(path, data["map"])}
    maps = {}
    for key, rows in data["ontime_maps"].items():
        try:
            ontime = int(key)
        except ValueError:
            raise ValueError(f"{path}: on-time code {key!r} is not a whole number") from None
        maps[ontime] = _map_points(path, rows)
    if not maps:
        raise ValueError(f"{path}: ontime_maps is empty")
    return str(data["corner"]), maps


def joint(r, x, network, drain, where="load_pull record"):
    """Network times drain efficiency, and the output power at the load, over the grid."""
    value = np.empty_like(network)
    power = np.empty_like(network)
    for i, resistance in enumerate(r):
        for j, reactance in enumerate(x):
            key = (round(float(resistance), 6), round(float(reactance), 6))
            if key not in drain:
                raise ValueError(f"{where}: no drain efficiency at {resistance:g}{reactance:+g}j ohm")
            drain_power, efficiency = drain[key]
            value[i, j] = network[i, j] * efficiency / 100.0
            power[i, j] = drain_power + 10 * np.log10(network[i, j] / 100.0)
    return value, power


def best_point(r, x, value):
    i, j = np.unravel_index(np.argmax(value), value.shape)
    return float(r[i]), float(x[j])


def index_of(r, x, point, where):
    for i, resistance in enumerate(r):
        for j, reactance in enumerate(x):
            if (resistance, reactance) == point:
                return i, j
    raise ValueError(f"{where}: {point[0]:g}{point[1]:+g}j ohm is not on the grid")


def label_of(corner, setting, ontime):
    at = "" if ontime is None else f", on-time code {ontime}"
    return (f"{corner}: network times drain efficiency (%){at}, make joint-map\n"
            f"network: model.netdesign on the pa_net schematic, MIMs {setting}\n"
            f"drain: load_pull record, model on the extracted core")


def describe(name, point, value, power, network, r, x, where):
    i, j = index_of(r, x, point, where)
    return (f"{name} {point[0]:g}{point[1]:+g}j ohm {value[i, j]:.2f} % {power[i, j]:.2f} dBm "
            f"(network {network[i, j]:.2f} %, drain {value[i, j] / network[i, j] * 100:.2f} %)")


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    network_path, out_dir, records = argv[0], Path(argv[1]), argv[2:]
    r, x, maps = read_network_map(network_path)
    out_dir.mkdir(parents=True, exist_ok=True)
    for record in records:
        corner, drain = read_load_pull(record)
        if corner not in CORNERS:
            raise ValueError(f"{record}: corner {corner} has no MIM setting in the joint map")
        setting = CORNERS[corner]
        if setting not in maps:
            raise ValueError(f"{network_path}: no network map with the MIMs {setting}")
        network = maps[setting]
        joints = {ontime: joint(r, x, network, points, record) for ontime, points in drain.items()}

        # the on-time whose optimum is best, the lower code on a tie
        best = max(joints, key=lambda ontime: (np.max(joints[ontime][0]), -(ontime or 0)))
        value, power = joints[best]
        (out_dir / f"joint_map_{corner}.json").write_text(json.dumps(
            {"r_ohm": r.tolist(), "x_ohm": x.tolist(), "value": value.tolist(), "power_dbm": power.tolist(),
             "label": label_of(corner, setting, best), "design": list(DESIGN_OHM), "corner": corner,
             "mims": setting, "ontime": best}, indent=1))
        for ontime, (value, power) in sorted(joints.items(), key=lambda item: -1 if item[0] is None else item[0]):
            at = "" if ontime is None else f" on-time {ontime}"
            summary = [describe(name, point, value, power, network, r, x, network_path)
                       for name, point in (("optimum", best_point(r, x, value)), ("design", DESIGN_OHM))]
            print(f"{corner}{at}: " + ", ".join(summary) + (" (best)" if ontime == best and len(joints) > 1 else ""))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ValueError as error:
        raise SystemExit(f"error: {error}") from None
