"""Design calculation of pa_net: nodal analysis, loss split and the least-loss element values.

usage: python3 -m model.netdesign values [R X] | python3 -m model.netdesign map OUT.json
"""

import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from simulation import netlist

F0 = 2.4e9
COIL_Q = 15.0
LOAD_OHM = 50.0
CSHUNT_F = 326e-15
TARGET_OHM = complex(110.0, 120.0)
PA_NET = Path(__file__).resolve().parents[1] / "spice" / "pa_net.spice"

# the bleed resistor's loss is about 1 uW, so its kit resistance is not computed, only its capacitance
BLEED_OHM = 100e3

# bottom-plate and wire estimates, as pa_net.spice rounds them
BOTTOM_PLATE_SHARE = 0.015
WIRE_F = 5e-15

# MIMs low, nominal and high, in the kit's continuous models as the signoff decks load them
SETTINGS = ("low", "nominal", "high")
KIT_FILES = {"low": "parameters_cap_low.spice", "nominal": "parameters_cap_nom.spice",
             "high": "parameters_cap_high.spice"}
KIT_PARAM = re.compile(r"\.param\s+(\w+)\s*=\s*\{\s*([-+.\de]+)\s*\+\s*corner_factor\s*\*\s*([-+.\de]+)\s*\}")

# design margins inside the specification's limits
MARGINS = {"rej_h2_db": 32.5, "rej_h3_db": 20.5, "norm_min": 0.72, "norm_max": 1.85, "trap_high_hz": 4.87e9}

# pa_net's elements with vdd_pa and vss both at ac ground, as in the net bench
GROUND = ("vss", "vdd_pa")
PA_NET_ELEMENTS = (
    ("xchoke", "choke", "vdd_pa", "drain"),
    ("cdrain", "c", "drain", "vss"),
    ("xseries", "coil", "drain", "series_a"),
    ("cseries_a", "c", "series_a", "vss"),
    ("xcap_a0", "mim", "series_a", "series_mid"),
    ("xcap_a1", "mim", "series_a", "series_mid"),
    ("xcap_b0", "mim", "series_mid", "trap_top"),
    ("xcap_b1", "mim", "series_mid", "trap_top"),
    ("xbleed", "r", "series_a", "series_mid"),
    ("cseries_mid", "c", "series_mid", "vss"),
    ("ctrap_top", "c", "trap_top", "vss"),
    ("xtrap_l", "coil", "trap_top", "match"),
    ("xtrap_c", "mim", "trap_top", "match"),
    ("cmatch", "c", "match", "vss"),
    ("xarm_l", "coil", "match", "arm"),
    ("xarm_c", "mim", "arm", "vss"),
    ("carm", "c", "arm", "vss"),
    ("xout", "coil", "match", "rf_out"),
    ("crf_out", "c", "rf_out", "vss"),
)
MODELS = {"coil_rf": "coil", "coil_choke": "choke", "sky130_fd_pr__cap_mim_m3_1": "mim",
          "sky130_fd_pr__res_high_po": "r"}

# design variables: coils in nH, square MIM sides in um
VARIABLES = (
    ("xseries", "nH", ("xseries",)),
    ("xcap_a0..b1", "um", ("xcap_a0", "xcap_a1", "xcap_b0", "xcap_b1")),
    ("xtrap_l", "nH", ("xtrap_l",)),
    ("xtrap_c", "um", ("xtrap_c",)),
    ("xarm_l", "nH", ("xarm_l",)),
    ("xarm_c", "um", ("xarm_c",)),
    ("xout", "nH", ("xout",)),
)
# search bounds, wide of every value the network has used
BOUNDS = {"nH": (0.3, 30.0), "um": (2.0, 40.0)}
START_SCALES = (1.0, 0.8, 1.25)
MAP_R_OHM = np.arange(80.0, 161.0, 10.0)
MAP_X_OHM = np.arange(90.0, 181.0, 10.0)


@dataclass(frozen=True)
class Element:
    name: str
    kind: str
    a: str
    b: str
    value: object


@dataclass(frozen=True)
class Kit:
    mim_area_f_um2: float
    mim_offset_um: float
    poly_area_f_um2: float

    def capacitance(self, size):
        w_um, l_um = size
        return self.mim_area_f_um2 * (w_um + self.mim_offset_um) * (l_um + self.mim_offset_um)

    def poly_end_capacitance(self, size):
        """Substrate capacitance at each end of a res_high_po, at the typical poly width."""
        w_um, l_um = size
        return 0.5 * self.poly_area_f_um2 * (w_um - 0.001) * (l_um + 2.08)


def _kit_text(path):
    if not path.is_file():
        raise ValueError(f"{path}: kit file missing")
    return path.read_text()


def read_kit(setting, pdk_root=None):
    """The MIM's and the poly resistor's capacitances at one setting, corner factor 1 as in the decks."""
    if setting not in KIT_FILES:
        raise ValueError(f"MIM setting '{setting}' is not one of {', '.join(SETTINGS)}")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set, so the kit's capacitances cannot be read")
    folder = Path(root) / "sky130A" / "libs.tech" / "combined" / "continuous"
    path = folder / KIT_FILES[setting]
    params = {}
    for match in KIT_PARAM.finditer(_kit_text(path)):
        try:
            params[match.group(1).lower()] = float(match.group(2)) + float(match.group(3))
        except ValueError:
            raise ValueError(f"{path}: {match.group(1)} is not a number") from None
    for key in ("sw_cap_mim_ca", "sw_cap_mim_dw", "sw_fox_poly_cap"):
        if key not in params:
            raise ValueError(f"{path}: no {key} of the form {{nominal+corner_factor*step}}")
    models = folder / "models_capacitors.spice"
    poly = re.search(r"\.param\s+crpf_precision\s*=\s*([-+.\de]+)", _kit_text(models))
    if not poly:
        raise ValueError(f"{models}: no crpf_precision")
    return Kit(mim_area_f_um2=params["sw_cap_mim_ca"], mim_offset_um=1e6 * params["sw_cap_mim_dw"],
               poly_area_f_um2=1e-12 * float(poly.group(1)) * params["sw_fox_poly_cap"])


def read_kits(pdk_root=None):
    return {setting: read_kit(setting, pdk_root) for setting in SETTINGS}


class Circuit:
    """A linear circuit of two-terminal elements, driven by 1 A into one node."""

    def __init__(self, elements, kit=None, q=COIL_Q, ground=GROUND, drive="drain", output="rf_out",
                 load="rload"):
        if not q > 0:
            raise ValueError(f"coil Q must be positive, got {q}")
        self.elements = tuple(elements)
        self.kit = kit
        self.q = q
        self.ground = set(ground)
        names = [element.name for element in self.elements]
        if len(set(names)) != len(names):
            raise ValueError("element names repeat")
        nodes = []
        for element in self.elements:
            self._check(element)
            for node in (element.a, element.b):
                if node not in self.ground and node not in nodes:
                    nodes.append(node)
        self.index = {node: k for k, node in enumerate(nodes)}
        for node in (drive, output):
            if node not in self.index:
                raise ValueError(f"node '{node}' is not in the circuit")
        self.by_name = {element.name: element for element in self.elements}
        if load not in self.by_name or self.by_name[load].kind != "r":
            raise ValueError(f"load resistor '{load}' is not in the circuit")
        self.drive, self.output, self.load = drive, output, load

    def _check(self, element):
        if element.kind == "mim":
            if self.kit is None:
                raise ValueError(f"{element.name}: a MIM needs the kit's values")
            size = np.asarray(element.value, dtype=float)
            if size.shape != (2,) or not np.all(np.isfinite(size)) or np.any(size + self.kit.mim_offset_um <= 0):
                raise ValueError(f"{element.name}: MIM size must be two positive lengths, got {element.value}")
        elif element.kind in ("coil", "choke", "c", "r"):
            if not isinstance(element.value, (int, float)) or not math.isfinite(element.value) or element.value <= 0:
                raise ValueError(f"{element.name}: value must be a positive number, got {element.value}")
        else:
            raise ValueError(f"{element.name}: unknown element kind '{element.kind}'")

    def impedance(self, element, f):
        w = 2.0 * math.pi * f
        w0 = 2.0 * math.pi * F0
        if element.kind == "coil":
            return w0 * element.value / self.q + 1j * w * element.value
        if element.kind == "choke":
            return 1.0 / (1.0 / (1j * w * element.value) + 1.0 / (self.q * w0 * element.value))
        if element.kind == "c":
            return 1.0 / (1j * w * element.value)
        if element.kind == "mim":
            return 1.0 / (1j * w * self.kit.capacitance(element.value))
        return complex(element.value)

    def solve(self, f):
        """Node voltages with 1 A into the drive node."""
        size = len(self.index)
        matrix = np.zeros((size, size), dtype=complex)
        for element in self.elements:
            y = 1.0 / self.impedance(element, f)
            ends = [self.index.get(node) for node in (element.a, element.b)]
            for k, row in enumerate(ends):
                if row is None:
                    continue
                matrix[row, row] += y
                other = ends[1 - k]
                if other is not None:
                    matrix[row, other] -= y
        source = np.zeros(size, dtype=complex)
        source[self.index[self.drive]] = 1.0
        if np.linalg.cond(matrix) > 1e14:
            raise ValueError(f"circuit has a floating node at {f / 1e9:g} GHz")
        return np.linalg.solve(matrix, source)

    def voltage(self, voltages, node):
        return 0.0 if node in self.ground else voltages[self.index[node]]

    def drain_impedance(self, f=F0):
        return complex(self.voltage(self.solve(f), self.drive))

    def efficiency_pct(self, f=F0):
        return self.figures(f)["net_eff_pct"]

    def figures(self, f0=F0, cshunt=CSHUNT_F):
        """Efficiency and drain impedance at f0, the drain norm and the rejection at 2f0 and 3f0."""
        z, h = [], []
        for n in (1, 2, 3):
            voltages = self.solve(n * f0)
            z.append(complex(self.voltage(voltages, self.drive)))
            h.append(complex(self.voltage(voltages, self.output)) / z[-1])
        if z[0].real <= 0:
            raise ValueError("drain impedance has no resistive part")
        result = {"net_eff_pct": 100.0 * abs(h[0] * z[0]) ** 2 / (self.by_name[self.load].value * z[0].real),
                  "zdrain_re_ohm": z[0].real, "zdrain_im_ohm": z[0].imag}
        for n in (2, 3):
            y_shunt = 2.0 * math.pi * n * f0 * cshunt
            result[f"zdrain_norm_h{n}"] = abs(1.0 / (1.0 / z[n - 1] + 1j * y_shunt)) * y_shunt
            result[f"rej_h{n}_db"] = -20.0 * math.log10(abs(h[n - 1]) / abs(h[0]))
        return result

    def loss_split(self, f=F0):
        """Share of the power into the drive node taken by each resistive element, in percent."""
        voltages = self.solve(f)
        power_in = 0.5 * self.voltage(voltages, self.drive).real
        shares = {}
        for element in self.elements:
            v = self.voltage(voltages, element.a) - self.voltage(voltages, element.b)
            z = self.impedance(element, f)
            power = 0.5 * abs(v / z) ** 2 * z.real
            if power > 0:
                shares[element.name] = 100.0 * power / power_in
        return shares


def read_pa_net(path=PA_NET):
    """pa_net's element values by instance name, refused unless its elements are those of PA_NET_ELEMENTS."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such netlist")
    subckts = netlist.parse_subckts(path.read_text())
    if "pa_net" not in subckts:
        raise ValueError(f"{path}: no subcircuit pa_net")
    expected = {name: (kind, a, b) for name, kind, a, b in PA_NET_ELEMENTS}
    values = {}
    for words in subckts["pa_net"].lines:
        name = words[0]
        if name not in expected:
            raise ValueError(f"{path}: element {name} is not in the design calculation's topology")
        kind, a, b = expected[name]
        if name.startswith("x"):
            nets, model, params = netlist.split_instance(words[1:])
            found = MODELS.get(model)
            if kind in ("mim", "r"):
                value = (params.get("w"), params.get("l"))
            else:
                value = params.get("l")
        else:
            nets, found, value = words[1:3], "c", netlist.parse_value(words[3]) if len(words) > 3 else None
        if found != kind or list(nets[:2]) != [a, b]:
            raise ValueError(f"{path}: {name} is not a {kind} from {a} to {b}")
        flat = value if isinstance(value, tuple) else (value,)
        if any(not isinstance(part, float) for part in flat):
            raise ValueError(f"{path}: {name} has no numeric value")
        values[name] = value
    missing = [name for name in expected if name not in values]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return values


def pa_net_circuit(values, kit, q=COIL_Q, load_ohm=LOAD_OHM):
    elements = []
    for name, kind, a, b in PA_NET_ELEMENTS:
        if name == "xbleed":
            plate = kit.poly_end_capacitance(values[name])
            elements += [Element(name, "r", a, b, BLEED_OHM), Element(f"{name}.c0", "c", a, "vss", plate),
                         Element(f"{name}.c1", "c", b, "vss", plate)]
        else:
            elements.append(Element(name, kind, a, b, values[name]))
    elements.append(Element("rload", "r", "rf_out", "vss", load_ohm))
    return Circuit(elements, kit=kit, q=q)


def trap_resonance_hz(values, kit):
    return 1.0 / (2.0 * math.pi * math.sqrt(values["xtrap_l"] * kit.capacitance(values["xtrap_c"])))


def pa_net_figures(values, kits, setting="nominal"):
    result = pa_net_circuit(values, kits[setting]).figures()
    result["trap_ghz"] = trap_resonance_hz(values, kits[setting]) / 1e9
    return result


def with_bottom_plates(values, nominal):
    """Values with the bottom-plate estimates of pa_net.spice for the MIMs' nominal sizes."""
    plate = {name: BOTTOM_PLATE_SHARE * nominal.capacitance(values[name])
             for name in ("xcap_a0", "xcap_a1", "xcap_b0", "xcap_b1", "xtrap_c")}
    result = dict(values)
    result["cseries_mid"] = plate["xcap_a0"] + plate["xcap_a1"]
    result["ctrap_top"] = plate["xcap_b0"] + plate["xcap_b1"] + WIRE_F
    result["cmatch"] = plate["xtrap_c"] + WIRE_F
    return result


def variables_of(values):
    scale = {"nH": 1e9, "um": 1.0}
    return np.array([values[names[0]][0] if unit == "um" else scale[unit] * values[names[0]]
                     for _, unit, names in VARIABLES])


def values_of(x, base, nominal):
    values = dict(base)
    for value, (_, unit, names) in zip(x, VARIABLES):
        for name in names:
            values[name] = (float(value), float(value)) if unit == "um" else float(value) * 1e-9
    return with_bottom_plates(values, nominal)


@dataclass
class Design:
    values: dict
    x: np.ndarray
    loss_pct: float
    figures: dict


def margins_of(values, kits):
    """Distance of each harmonic figure inside its margin at every MIM setting, positive when held."""
    margins = []
    for setting in SETTINGS:
        result = pa_net_circuit(values, kits[setting]).figures()
        margins.append(result["rej_h2_db"] - MARGINS["rej_h2_db"])
        margins.append(result["rej_h3_db"] - MARGINS["rej_h3_db"])
        for n in (2, 3):
            norm = result[f"zdrain_norm_h{n}"]
            margins.extend([norm - MARGINS["norm_min"], MARGINS["norm_max"] - norm])
    margins.append((trap_resonance_hz(values, kits["high"]) - MARGINS["trap_high_hz"]) / 1e8)
    return np.array(margins)


def optimise(target=TARGET_OHM, setting="nominal", kits=None, base=None, starts=None):
    """Least coil loss at f0 for the target drain impedance at one MIM setting, the margins held at all three.

    Returns None when no start ends inside the margins.
    """
    kits = kits or read_kits()
    base = base or read_pa_net()
    if setting not in SETTINGS:
        raise ValueError(f"MIM setting '{setting}' is not one of {', '.join(SETTINGS)}")
    target = complex(target)
    if not (math.isfinite(target.real) and math.isfinite(target.imag)) or target.real <= 0:
        raise ValueError(f"target drain impedance must have a positive real part, got {target}")
    if starts is None:
        starts = [variables_of(base) * scale for scale in START_SCALES]
    bounds = [BOUNDS[unit] for _, unit, _ in VARIABLES]
    low, high = np.array(bounds).T

    # objective and constraints share one evaluation of each point
    cache = {}

    def evaluate(x):
        key = np.asarray(x, dtype=float).tobytes()
        if key not in cache:
            if len(cache) > 256:
                cache.clear()
            values = values_of(x, base, kits["nominal"])
            cache[key] = (pa_net_circuit(values, kits[setting]).figures(), margins_of(values, kits))
        return cache[key]

    def loss(x):
        return 100.0 - evaluate(x)[0]["net_eff_pct"]

    def impedance_error(x):
        result = evaluate(x)[0]
        return np.array([result["zdrain_re_ohm"] - target.real, result["zdrain_im_ohm"] - target.imag]) / 10.0

    constraints = [{"type": "eq", "fun": impedance_error}, {"type": "ineq", "fun": lambda x: evaluate(x)[1]}]
    best = None
    for start in starts:
        result = optimize.minimize(loss, np.clip(start, low, high), method="SLSQP", bounds=bounds,
                                   constraints=constraints, options={"maxiter": 300, "ftol": 1e-9})
        x = np.clip(result.x, low, high)
        try:
            held = np.all(evaluate(x)[1] > -1e-6) and np.all(np.abs(impedance_error(x)) < 0.01)
        except ValueError:
            held = False
        if held and (best is None or loss(x) < best.loss_pct):
            values = values_of(x, base, kits["nominal"])
            best = Design(values, x, loss(x), {name: pa_net_figures(values, kits, name) for name in SETTINGS})
    return best


def network_map(r_ohm, x_ohm, settings=("nominal", "high"), kits=None, base=None):
    """Best network efficiency over a grid of drain impedances, each setting with its own MIMs.

    A point with no element values inside the margins is null.
    """
    kits = kits or read_kits()
    base = base or read_pa_net()
    record = {"r_ohm": [float(r) for r in r_ohm], "x_ohm": [float(x) for x in x_ohm], "coil_q": COIL_Q,
              "margins": MARGINS, "variables": [f"{label} ({unit})" for label, unit, _ in VARIABLES],
              "net_eff_pct": {}, "values": {}}
    for setting in settings:
        efficiency, variables = [], []
        for r in r_ohm:
            efficiency.append([])
            variables.append([])
            previous = None
            for x in x_ohm:
                # each point starts from its neighbour along x as well, so the map follows one family
                starts = [variables_of(base)] + ([] if previous is None else [previous.x])
                design = optimise(complex(r, x), setting, kits, base, starts)
                efficiency[-1].append(None if design is None else 100.0 - design.loss_pct)
                variables[-1].append(None if design is None else [float(v) for v in design.x])
                previous = design or previous
        record["net_eff_pct"][setting] = efficiency
        record["values"][setting] = variables
    return record


def _format_values(designs):
    columns = [variables_of(values) for values in designs.values()]
    lines = [f"{'element':<14}{'unit':<6}" + "".join(f"{name:>14}" for name in designs)]
    for k, (label, unit, _) in enumerate(VARIABLES):
        lines.append(f"{label:<14}{unit:<6}" + "".join(f"{column[k]:>14.3f}" for column in columns))
    return lines


def _format_figures(rows):
    keys = ("net_eff_pct", "zdrain_re_ohm", "zdrain_im_ohm", "zdrain_norm_h2", "zdrain_norm_h3",
            "rej_h2_db", "rej_h3_db", "trap_ghz")
    lines = [f"{'':<24}" + "".join(f"{key:>15}" for key in keys)]
    for label, row in rows.items():
        lines.append(f"{label:<24}" + "".join(f"{row[key]:>15.3f}" for key in keys))
    return lines


def print_values(target=TARGET_OHM):
    kits = read_kits()
    base = read_pa_net()
    for setting in SETTINGS:
        kit = kits[setting]
        ratios = ", ".join(f"{side:g} um {kit.capacitance((side, side)) / kits['nominal'].capacitance((side, side)):.4f}"
                           for side in (base["xcap_a0"][0], base["xtrap_c"][0], base["xarm_c"][0]))
        print(f"MIM {setting}: {kit.mim_area_f_um2 * 1e15:.4g} fF/um2, width offset {kit.mim_offset_um:+.3f} um, "
              f"against nominal {ratios}")
    design = optimise(target, "nominal", kits, base)
    if design is None:
        raise ValueError(f"no element values hold the margins at {target.real:g}{target.imag:+g}j ohm")
    print(f"\nleast coil loss at {target.real:g}{target.imag:+g}j ohm, MIMs nominal, margins at all three")
    print("\n".join(_format_values({"pa_net.spice": base, "optimised": design.values})))
    rows = {}
    for label, values in (("pa_net.spice", base), ("optimised", design.values)):
        for setting in SETTINGS:
            rows[f"{label} {setting}"] = pa_net_figures(values, kits, setting)
    print()
    print("\n".join(_format_figures(rows)))
    print("\nloss split of pa_net.spice at f0, MIMs nominal, percent of the power into the drain")
    for name, share in sorted(pa_net_circuit(base, kits["nominal"]).loss_split().items(), key=lambda item: -item[1]):
        print(f"{name:<14}{share:8.3f}")


def main(argv):
    if argv[:1] == ["values"] and len(argv) in (1, 3):
        target = complex(float(argv[1]), float(argv[2])) if len(argv) == 3 else TARGET_OHM
        print_values(target)
    elif argv[:1] == ["map"] and len(argv) == 2:
        record = network_map(MAP_R_OHM, MAP_X_OHM)
        Path(argv[1]).parent.mkdir(parents=True, exist_ok=True)
        Path(argv[1]).write_text(json.dumps(record, indent=1))
    else:
        raise SystemExit(__doc__.strip().splitlines()[-1])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ValueError as error:
        raise SystemExit(f"error: {error}") from None
