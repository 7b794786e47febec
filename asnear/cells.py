"""Kit cells: ports, transistors and function."""

import dataclasses
import difflib
import functools
import re

from liberty.parser import parse_liberty

from . import logicexpr
from .kits import KitError, kit_of_cell

SUBCIRCUIT_END = re.compile(r"^\.(ends|subckt)\b", re.M | re.I)
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CellError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Transistor:
    name: str  # instance name inside the cell, e.g. X0 or XN0
    kind: str  # nmos or pmos
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float  # metres, all fingers together
    length: float  # metres
    fingers: int  # ng times m


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    kit: str
    ports: tuple  # in subcircuit order
    inputs: tuple
    outputs: tuple
    supplies: tuple  # power and ground ports
    transistors: tuple
    functions: dict  # {output: Liberty function string}
    area: float

    @functools.cached_property
    def trees(self):
        return {output: logicexpr.parse(text) for output, text in self.functions.items()}

    def evaluate(self, levels):
        """{output: 0 or 1} for a full input vector."""
        return {output: logicexpr.evaluate(tree, levels) for output, tree in self.trees.items()}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[munpf]?)\w*", text.strip().lower())
    if not match:
        raise CellError(f"{text!r} is not a number")
    return float(match[1]) * (1e6 if match[2] == "meg" else SCALE[match[2]])


def line_of(text, at):
    return text.count("\n", 0, at) + 1


def subcircuit_text(path, name):
    """The cards of one .subckt, continuation lines joined."""
    text = path.read_text(errors="replace")
    start = re.search(rf"^\.subckt\s+{re.escape(name)}\s+", text, re.M | re.I)
    if not start:
        names = re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)
        nearest = difflib.get_close_matches(name, names, 3)
        hint = f", the nearest being {', '.join(nearest)}" if nearest else ""
        raise CellError(f"{path}: no .subckt {name}; a cell name is one of the {len(names)} subcircuits of this file{hint}")
    end = SUBCIRCUIT_END.search(text, start.end())
    if not end or end[1].lower() != "ends":
        after = f"the next .subckt at line {line_of(text, end.start())}" if end else "the end of the file"
        raise CellError(f"{path}: .subckt {name} at line {line_of(text, start.start())} has no .ends card before {after}; "
                        f"each subcircuit must close with .ends")
    lines = []
    for line in (name + " " + text[start.end():end.start()]).split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def transistor(card, info):
    """One device card, X or M, with its four nodes, model and geometry."""
    words = card.split()
    values = dict(word.lower().split("=", 1) for word in words if "=" in word)
    plain = [word for word in words if "=" not in word]
    if len(plain) != 6:
        raise CellError(f"cannot read the device card {card!r}")
    name, drain, gate, source, bulk, model = plain
    kind = next((kind for kind, device in info.devices.items() if device == model), None)
    if kind is None:
        kind = "nmos" if re.search("nfet|nmos", model) else "pmos" if re.search("pfet|pmos", model) else None
    if kind is None or "w" not in values or "l" not in values:
        raise CellError(f"cannot read the device card {card!r}")
    # sky130 writes w=650000u: the kit's subcircuits take micrometres
    scale = 1e-6 if info.name == "sky130" else 1.0
    fingers = int(number(values.get("ng", "1"))) * int(number(values.get("m", values.get("mult", "1"))))
    return Transistor(name, kind, model, drain, gate, source, bulk, number(values["w"]) * scale, number(values["l"]) * scale, fingers)


def cell_group_text(path, name):
    text = path.read_text(errors="replace")
    start = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{", text, re.M)
    if not start:
        raise CellError(f"{path}: no cell {name}")
    depth = 0
    for at in range(start.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        if depth == 0:
            return text[start.start():at + 1]
    raise CellError(f"{path}: the group of cell {name} is not closed")


@functools.cache
def pin_functions(path, name):
    """{pin: (direction, function)} from the kit's Liberty cell group."""
    try:
        group = parse_liberty("library (l) {\n" + cell_group_text(path, name) + "\n}\n").get_groups("cell")[0]
    except CellError:
        raise
    except Exception as error:
        raise CellError(f"{path}: cell {name} cannot be parsed ({error})") from None
    found = {}
    for pin in group.get_groups("pin"):
        pin_name = str(pin.args[0]).strip('"')
        direction = str(pin["direction"]).strip('"') if pin["direction"] else None
        function = str(pin["function"]).strip('"') if pin["function"] else ""
        found[pin_name] = (direction, function)
    return found


@functools.cache
def cell(name):
    try:
        info = kit_of_cell(name)
    except KitError as error:
        raise CellError(str(error)) from None
    return read_cell(name, info)


def read_cell(name, info, spice=None, liberty=None):
    lines = subcircuit_text(spice or info.spice, name)
    ports = tuple(lines[0].split()[1:])
    if not ports:
        raise CellError(f"{name}: the subcircuit has no ports")
    devices = tuple(transistor(line, info) for line in lines[1:])
    if not devices:
        raise CellError(f"{name}: the subcircuit has no transistor")
    liberty = liberty or info.shipped[info.nominal_corner.name].liberty
    pins = pin_functions(liberty, name)
    supplies = tuple(port for port in ports if port in info.power_pins + info.ground_pins)
    signals = [port for port in ports if port not in supplies]
    if sorted(signals) != sorted(pins):
        raise CellError(f"{name}: the netlist's signal ports {signals} differ from the Liberty pins {sorted(pins)}")
    inputs = tuple(port for port in signals if pins[port][0] == "input")
    outputs = tuple(port for port in signals if pins[port][0] == "output")
    if len(inputs) + len(outputs) != len(signals):
        raise CellError(f"{name}: a pin is neither input nor output")
    functions = {}
    for output in outputs:
        text = pins[output][1]
        try:
            tree = logicexpr.parse(text)
        except logicexpr.ExpressionError as error:
            raise CellError(f"{name}: function of {output}: {error}") from None
        if not logicexpr.pins_of(tree) <= set(inputs):
            raise CellError(f"{name}: function of {output} names pins that are not inputs")
        functions[output] = text
    return Cell(name, info.name, ports, inputs, outputs, supplies, devices, functions, info.area(name))
