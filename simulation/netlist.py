"""SPICE subcircuit parser and flattener for rating the kit devices of a block."""

import re
from dataclasses import dataclass, field

KIT_PREFIX = "sky130_fd_pr__"
GROUND_NAMES = {"0", "gnd"}

# pin order of the kit devices, as in the kit's own subcircuits
KIT_PINS = {
    "sky130_fd_pr__nfet_01v8": ("d", "g", "s", "b"),
    "sky130_fd_pr__pfet_01v8": ("d", "g", "s", "b"),
    "sky130_fd_pr__nfet_g5v0d10v5": ("d", "g", "s", "b"),
    "sky130_fd_pr__cap_mim_m3_1": ("c0", "c1"),
    "sky130_fd_pr__res_high_po": ("r0", "r1", "b"),
    "sky130_fd_pr__res_high_po_0p35": ("r0", "r1", "b"),
}

# elements that are not rated (passives, sources, couplings); any other element is refused,
# since a semiconductor or controlled source outside a kit subcircuit would escape the rating
UNRATED_LETTERS = set("rclvik")


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)


@dataclass
class Device:
    name: str
    model: str
    params: dict
    pins: dict

    @property
    def nets(self):
        return tuple(self.pins.values())


def logical_lines(text):
    """Lower-case lines with comments removed and '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"[;$]", line, maxsplit=1)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation line with nothing to continue: '{raw.strip()}'")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def tokens(line):
    """Split a line into words, keeping {...} and '...' whole and joining 'a = b'."""
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"(?:[^\s{}']+|\{[^}]*\}|'[^']*')+", line)


def split_instance(words):
    """Nets, subcircuit name and parameters of an X line's words after its name."""
    positional = [word for word in words if "=" not in word and word != "params:"]
    params = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key] = parse_value(value)
    if not positional:
        raise ValueError(f"instance without a subcircuit name: {' '.join(words)}")
    return positional[:-1], positional[-1], params


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
            "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def parse_value(text):
    """A number with an optional SPICE suffix as float, otherwise the text."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", text)
    if not match:
        return text
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def parse_subckts(text):
    """All subcircuit definitions in text, by lower-case name."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        words = tokens(line)
        keyword = words[0]
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"nested .subckt {words[1] if len(words) > 1 else ''} inside {current.name}")
            if len(words) < 2:
                raise ValueError(".subckt without a name")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = Subckt(words[1], ports)
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            if current.name in subckts:
                raise ValueError(f"subcircuit {current.name} defined twice")
            subckts[current.name] = current
            current = None
        elif current is not None and not keyword.startswith("."):
            current.lines.append(words)
    if current is not None:
        raise ValueError(f"subcircuit {current.name} has no .ends")
    return subckts


def _map_net(net, mapping, prefix, global_nets):
    if net in GROUND_NAMES:
        return "0"
    if net in mapping:
        return mapping[net]
    if net in global_nets:
        return net
    return f"{prefix}.{net}"


def _expand(instance_name, nets, model, params, subckts, devices, global_nets, depth):
    if model.startswith(KIT_PREFIX):
        if model not in KIT_PINS:
            raise ValueError(f"{instance_name}: kit device {model} has no rating in this tool")
        pins = KIT_PINS[model]
        if len(nets) != len(pins):
            raise ValueError(f"{instance_name}: {model} takes {len(pins)} pins, got {len(nets)}")
        devices.append(Device(instance_name, model, params, dict(zip(pins, nets))))
        return

    if depth > 50:
        raise ValueError(f"{instance_name}: hierarchy deeper than 50 levels")
    if model not in subckts:
        raise ValueError(f"{instance_name}: subcircuit {model} is not defined")
    subckt = subckts[model]
    if len(nets) != len(subckt.ports):
        raise ValueError(f"{instance_name}: {model} has {len(subckt.ports)} ports, got {len(nets)} nets")
    mapping = dict(zip(subckt.ports, nets))

    for words in subckt.lines:
        name = words[0]
        letter = name[0]
        child = f"{instance_name}.{name}"
        if letter == "x":
            child_nets, child_model, child_params = split_instance(words[1:])
            mapped = [_map_net(net, mapping, instance_name, global_nets) for net in child_nets]
            _expand(child, mapped, child_model, child_params, subckts, devices, global_nets, depth + 1)
        elif letter not in UNRATED_LETTERS:
            raise ValueError(f"{child}: element '{name}' must be a kit subcircuit (X) instance to be rated")


def flatten(text, top_line):
    """Kit devices below the top instance line, with hierarchical names and nets.

    Nets follow ngspice's flattening: an internal net of xcore inside xpa is
    xpa.xcore.<net>, a port takes its parent's net and ground is '0'.
    """
    subckts = parse_subckts(text)
    global_nets = set()
    for line in logical_lines(text):
        words = tokens(line)
        if words[0] == ".global":
            global_nets.update(words[1:])

    words = tokens(logical_lines(top_line)[0]) if logical_lines(top_line) else []
    if not words or not words[0].startswith("x"):
        raise ValueError(f"top line must be an X instance: '{top_line.strip()}'")
    nets, model, params = split_instance(words[1:])
    nets = ["0" if net in GROUND_NAMES else net for net in nets]

    devices = []
    _expand(words[0], nets, model, params, subckts, devices, global_nets, 0)
    return devices
