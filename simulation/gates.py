"""Synthesis of the control logic to the kit's standard cells, and its gate netlist as SPICE."""

import os
import re
import subprocess
from pathlib import Path

from simulation import netlist

SCRIPT = """read_slang {rtl}
synth -top {top} -flatten
dfflibmap -liberty {liberty}
abc -liberty {liberty}
hilomap -singleton -hicell {tie} HI -locell {tie} LO
opt_clean -purge
stat -liberty {liberty}
write_verilog -noattr {output}
"""

POWER_PINS = {"vpwr": "vdd", "vpb": "vdd", "vgnd": "vss", "vnb": "vss"}
SUPPLIES = ("vdd", "vss")
RESERVED = (*SUPPLIES, "0", "gnd")

IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_]*"
DECLARATION = re.compile(rf"(input|output|wire)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*({IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*)")
HEADER = re.compile(rf"module\s+({IDENTIFIER})\s*\(([^()]*)\)")
INSTANCE = re.compile(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", re.DOTALL)
CONNECTION = re.compile(rf"\s*\.({IDENTIFIER})\s*\(([^()]*)\)\s*")
BIT = re.compile(rf"({IDENTIFIER})\s*\[\s*(\d+)\s*\]")


def synthesise(rtl, top, liberty, tie_cell, workdir, timeout_s=600):
    """Run Yosys on rtl and return the gate netlist's text."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    output = workdir / f"{top}_gates.v"
    script = workdir / f"{top}_gates.ys"
    script.write_text(SCRIPT.format(rtl=Path(rtl).resolve(), top=top, liberty=Path(liberty).resolve(),
                                    tie=tie_cell, output=output.name))
    log = workdir / f"{top}_gates.log"

    # abc can hang on a TMPDIR that is not writable, so point it at /tmp
    environment = os.environ | {"TMPDIR": "/tmp"}
    try:
        completed = subprocess.run(["yosys", "-q", "-l", log.name, "-s", script.name], cwd=workdir,
                                   env=environment, capture_output=True, text=True,
                                   timeout=timeout_s, check=False)
    except FileNotFoundError:
        raise RuntimeError("yosys is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"yosys ran longer than {timeout_s} s, log in {log}") from None
    if completed.returncode != 0 or not output.is_file():
        raise RuntimeError(f"yosys exited with {completed.returncode}, log in {log}\n{completed.stderr[-2000:]}")
    return output.read_text()


def cell_pins(text):
    """Pin order of each subcircuit in a cell library's SPICE text, by lower-case name."""
    return {name: subckt.ports for name, subckt in netlist.parse_subckts(text).items()}


def _statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    if "/*" in text:
        raise ValueError("unterminated comment")
    text = re.sub(r"//[^\n]*", " ", text)
    if "\\" in text:
        raise ValueError("escaped identifiers are not supported")
    body = text.strip()
    if not body.endswith("endmodule"):
        raise ValueError("netlist does not end with endmodule")
    statements = [statement.strip() for statement in body[:-len("endmodule")].split(";")]
    if statements[-1]:
        raise ValueError(f"statement without ';': '{statements[-1]}'")
    return [" ".join(statement.split()) for statement in statements[:-1]]


def parse_verilog(text):
    """Ports, nets and cell instances of one flat module of named cell connections.

    Returns (name, ports, widths, instances): ports maps each port to its direction, widths
    maps each declared net to its (msb, lsb) or None for a scalar, and instances is a list of
    (cell, instance, {pin: net text}).
    """
    statements = _statements(text)
    if not statements:
        raise ValueError("empty netlist")
    header = HEADER.fullmatch(statements[0])
    if not header:
        raise ValueError(f"first statement is not a module header: '{statements[0]}'")
    name = header.group(1)
    port_names = [port.strip() for port in header.group(2).split(",") if port.strip()]

    ports, widths, instances = {}, {}, []
    for statement in statements[1:]:
        declaration = DECLARATION.fullmatch(statement)
        if declaration:
            kind, msb, lsb, names = declaration.groups()
            width = None if msb is None else (int(msb), int(lsb))
            for net in (word.strip() for word in names.split(",")):
                if net in widths and widths[net] != width:
                    raise ValueError(f"net {net} declared with two widths")
                widths[net] = width
                if kind != "wire":
                    ports[net] = kind
            continue
        if statement.startswith(("module ", "assign ", "inout ", "reg ")):
            raise ValueError(f"unsupported statement: '{statement}'")
        instance = INSTANCE.fullmatch(statement)
        if not instance:
            raise ValueError(f"cannot read statement: '{statement}'")
        cell, instance_name, connection_text = instance.groups()
        pins = {}
        parts = connection_text.split(",") if connection_text.strip() else []
        for part in parts:
            connection = CONNECTION.fullmatch(part)
            if not connection:
                raise ValueError(f"{instance_name}: cannot read connection '{part.strip()}'")
            pin, net = connection.group(1), connection.group(2).strip()
            if pin.lower() in (known.lower() for known in pins):
                raise ValueError(f"{instance_name}: pin {pin} connected twice")
            pins[pin] = net
        instances.append((cell, instance_name, pins))

    missing = [port for port in port_names if port not in ports]
    if missing:
        raise ValueError(f"port(s) without a direction: {', '.join(missing)}")
    extra = [port for port in ports if port not in port_names]
    if extra:
        raise ValueError(f"direction given for a net that is not a port: {', '.join(extra)}")
    return name, {port: ports[port] for port in port_names}, widths, instances


def _bit_names(net, width):
    if width is None:
        return [net]
    msb, lsb = width
    step = 1 if msb >= lsb else -1
    return [f"{net}{index}" for index in range(lsb, msb + step, step)]


def _spice_net(text, widths, where):
    if re.fullmatch(r"\d*'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+", text):
        raise ValueError(f"{where}: constant {text}; tie it with a tie cell in synthesis")
    bit = BIT.fullmatch(text)
    if bit:
        net, index = bit.group(1), int(bit.group(2))
        if net not in widths:
            raise ValueError(f"{where}: net {net} is not declared")
        if widths[net] is None:
            raise ValueError(f"{where}: {net} is a scalar, indexed as {text}")
        if not min(widths[net]) <= index <= max(widths[net]):
            raise ValueError(f"{where}: bit {index} lies outside {net}[{widths[net][0]}:{widths[net][1]}]")
        return f"{net}{index}"
    if re.fullmatch(IDENTIFIER, text):
        if text not in widths:
            raise ValueError(f"{where}: net {text} is not declared")
        if widths[text] is not None:
            raise ValueError(f"{where}: connects the whole bus {text}")
        return text
    raise ValueError(f"{where}: cannot map connection '{text}'")


def to_spice(verilog, library, port_order, open_pins=None):
    """SPICE subcircuit of a flat gate netlist over the given cell library.

    library maps each lower-case cell name to its pin order. port_order lists the subcircuit's
    ports (bus bits as name and index, trim[2] as trim2) and must hold every port bit; vdd and vss
    follow them. open_pins maps a cell to the pins that an instance may leave unconnected.
    """
    open_pins = {cell.lower(): {pin.lower() for pin in pins} for cell, pins in (open_pins or {}).items()}
    name, ports, widths, instances = parse_verilog(verilog)

    port_bits = [bit for port in ports for bit in _bit_names(port, widths[port])]
    if sorted(port_bits) != sorted(port_order) or len(set(port_order)) != len(port_order):
        raise ValueError(f"port order {port_order} does not match the module's ports {port_bits}")

    # SPICE names fold case, so two Verilog nets must not meet there
    owners = {}
    for net, width in widths.items():
        for bit in _bit_names(net, width):
            if bit.lower() in RESERVED:
                raise ValueError(f"net {net} takes the supply name {bit}")
            owner = owners.setdefault(bit.lower(), net)
            if owner != net:
                raise ValueError(f"net {net} maps to {bit}, which {owner} already uses")

    lines = [f".subckt {name} {' '.join(port_order)} {' '.join(SUPPLIES)}"]
    names = set()
    for cell, instance, pins in instances:
        cell_key = cell.lower()
        if cell_key not in library:
            raise ValueError(f"{instance}: cell {cell} is not in the library")
        element = f"x{instance}"
        if element.lower() in names:
            raise ValueError(f"instance {instance} appears twice")
        names.add(element.lower())

        connected = {pin.lower(): net for pin, net in pins.items()}
        unknown = sorted(set(connected) - set(library[cell_key]))
        if unknown:
            raise ValueError(f"{instance}: {cell} has no pin {', '.join(unknown)}")
        nets = []
        for pin in library[cell_key]:
            where = f"{instance}.{pin}"
            if pin in POWER_PINS:
                if pin in connected:
                    raise ValueError(f"{where}: supply pin connected in the netlist")
                nets.append(POWER_PINS[pin])
            elif connected.get(pin):
                nets.append(_spice_net(connected[pin], widths, where))
            elif pin in open_pins.get(cell_key, ()):
                open_net = f"{instance}_{pin}_open"
                if open_net.lower() in owners:
                    raise ValueError(f"{where}: open net {open_net} clashes with a netlist net")
                owners[open_net.lower()] = open_net
                nets.append(open_net)
            else:
                raise ValueError(f"{where}: pin not connected")
        lines.append(f"{element} {' '.join(nets)} {cell_key}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
