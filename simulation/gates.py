"""Synthesis of the control logic to the kit's standard cells, and its gate netlist as SPICE or as an
Icarus image for ngspice's d_cosim."""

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

LIBERTY_CELL = re.compile(r'\bcell\s*\(\s*"?([^"()\s]+)"?\s*\)\s*\{')
LIBERTY_PIN = re.compile(r'\bpin\s*\(\s*"?([^"()\s]+)"?\s*\)\s*\{')
LIBERTY_DIRECTION = re.compile(r'\bdirection\s*:\s*"?(\w+)"?\s*;')

# The kit's models give each flip-flop and latch `UNIT_DELAY and nothing else a delay. At 1 ps, inside
# their 1 ns / 1 ps timescale, no flop sees its neighbour's new Q at the same clock edge, which a
# zero delay leaves to the order of events.
CELL_MODEL_DEFINES = ("FUNCTIONAL", "UNIT_DELAY=#0.001")
FLOP_MODEL_DELAY = 1e-12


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


def pin_directions(liberty_text):
    """Direction of each signal pin of each cell in a Liberty text, by lower-case names."""
    cells = list(LIBERTY_CELL.finditer(liberty_text))
    if not cells:
        raise ValueError("no cell in the Liberty text")
    directions = {}
    for index, cell in enumerate(cells):
        end = cells[index + 1].start() if index + 1 < len(cells) else len(liberty_text)
        pins = list(LIBERTY_PIN.finditer(liberty_text, cell.end(), end))
        found = {}
        for number, pin in enumerate(pins):
            stop = pins[number + 1].start() if number + 1 < len(pins) else end
            direction = LIBERTY_DIRECTION.search(liberty_text, pin.end(), stop)
            if not direction:
                raise ValueError(f"{cell.group(1)}.{pin.group(1)}: pin without a direction")
            name, kind = pin.group(1).lower(), direction.group(1).lower()
            if found.setdefault(name, kind) != kind:
                raise ValueError(f"{cell.group(1)}.{pin.group(1)}: pin given two directions")
        directions[cell.group(1).lower()] = found
    return directions


def output_loads(verilog, directions):
    """Driving pin and load pins of each output port bit of a flat gate netlist.

    Returns {bit: (driver, loads)}, each pin as (cell, instance, pin) in lower case, bus bits
    named as in to_spice. directions is pin_directions of the netlist's cells.
    """
    _, ports, widths, instances = parse_verilog(verilog)
    outputs = [bit for port, kind in ports.items() if kind == "output" for bit in _bit_names(port, widths[port])]
    drivers = {bit: [] for bit in outputs}
    loads = {bit: [] for bit in outputs}
    for cell, instance, pins in instances:
        cell_key = cell.lower()
        if cell_key not in directions:
            raise ValueError(f"{instance}: cell {cell} has no Liberty entry")
        for pin, net in pins.items():
            if not net:
                continue
            bit = _spice_net(net, widths, f"{instance}.{pin}")
            if bit not in drivers:
                continue
            direction = directions[cell_key].get(pin.lower())
            if direction is None:
                raise ValueError(f"{instance}: {cell} has no pin {pin} in the Liberty")
            (drivers if direction == "output" else loads)[bit].append((cell_key, instance, pin.lower()))

    result = {}
    for bit in outputs:
        if len(drivers[bit]) != 1:
            raise ValueError(f"output {bit} has {len(drivers[bit])} drivers, not one")
        result[bit] = (drivers[bit][0], loads[bit])
    return result


def cosim_wrapper(verilog, name, inputs, outputs, timescale="1ns / 1fs"):
    """Verilog of a module with one input and one output vector around the netlist's module.

    inputs and outputs list the port bits (trim[2] as trim2) from the vector's most significant
    bit down, the order in which d_cosim maps a vector onto its node list. Icarus hands its outputs
    back one precision step late, so the precision sits far below the analog step.
    """
    module, ports, widths, _ = parse_verilog(verilog)
    vectors = {"input": ("inputs", list(inputs)), "output": ("outputs", list(outputs))}
    for kind, (vector, bits) in vectors.items():
        wanted = [bit for port, direction in ports.items() if direction == kind
                  for bit in _bit_names(port, widths[port])]
        if sorted(bits) != sorted(wanted) or len(set(bits)) != len(bits):
            raise ValueError(f"{vector} {bits} do not match the module's {kind} bits {wanted}")
    position = {bit: f"{vector}[{len(bits) - 1 - index}]"
                for vector, bits in vectors.values() for index, bit in enumerate(bits)}

    connections = []
    for port in ports:
        width = widths[port]
        if width is None:
            connections.append(f".{port}({position[port]})")
        else:
            msb, lsb = width
            step = -1 if msb >= lsb else 1
            bits = [position[f"{port}{index}"] for index in range(msb, lsb + step, step)]
            connections.append(f".{port}({{{', '.join(bits)}}})")
    lines = [
        f"`timescale {timescale}",
        f"module {name} (input [{len(inputs) - 1}:0] inputs, output [{len(outputs) - 1}:0] outputs);",
        f"    {module} logic_block (",
        *[f"        {connection}{',' if number + 1 < len(connections) else ''}"
          for number, connection in enumerate(connections)],
        "    );",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def compile_cosim(sources, top, image, timeout_s=120):
    """Compile Verilog sources to the Icarus image that d_cosim's ivlng loads, with the kit's
    cell models in their functional form."""
    image = Path(image)
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", *[f"-D{define}" for define in CELL_MODEL_DEFINES], "-s", top,
               "-o", str(image), *[str(Path(source)) for source in sources]]
    try:
        completed = subprocess.run(command, capture_output=True, text=True, timeout=timeout_s, check=False)
    except FileNotFoundError:
        raise RuntimeError("iverilog is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"iverilog ran longer than {timeout_s} s") from None
    messages = (completed.stdout + completed.stderr).strip()
    if completed.returncode != 0 or not image.is_file():
        raise RuntimeError(f"iverilog exited with {completed.returncode}\n{messages[-2000:]}")
    return messages
