"""Maps the small designs under synth/ onto a written library with Yosys, and proves the result equal."""

from __future__ import annotations

import dataclasses
import itertools
import json
import os
import re
import subprocess
from pathlib import Path

from liberty.parser import parse_liberty

from . import logicexpr

ROOT = Path(__file__).resolve().parent.parent
SYNTH = ROOT / "synth"

# Yosys's generic gates: input ports and function. abc always adds NOT to its gate list.
GATES = {
    "NOT": (("A",), lambda A: not A),
    "AND": (("A", "B"), lambda A, B: A and B),
    "NAND": (("A", "B"), lambda A, B: not (A and B)),
    "OR": (("A", "B"), lambda A, B: A or B),
    "NOR": (("A", "B"), lambda A, B: not (A or B)),
    "XOR": (("A", "B"), lambda A, B: A != B),
    "XNOR": (("A", "B"), lambda A, B: A == B),
    "ANDNOT": (("A", "B"), lambda A, B: A and not B),
    "ORNOT": (("A", "B"), lambda A, B: A or not B),
    "MUX": (("A", "B", "S"), lambda A, B, S: B if S else A),
    "NMUX": (("A", "B", "S"), lambda A, B, S: not (B if S else A)),
    "AOI3": (("A", "B", "C"), lambda A, B, C: not ((A and B) or C)),
    "OAI3": (("A", "B", "C"), lambda A, B, C: not ((A or B) and C)),
    "AOI4": (("A", "B", "C", "D"), lambda A, B, C, D: not ((A and B) or (C and D))),
    "OAI4": (("A", "B", "C", "D"), lambda A, B, C, D: not ((A or B) and (C or D))),
}

# The small designs: Verilog under synth/, top module, and the library that each suits
DESIGNS = {
    "parity_compare": "libraries that hold an XOR cell, as those of the paper's cells do",
    "inv_chain": "a library of one inverter",
    "nand_parity": "a library of one two-input NAND",
}


class MappingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class LibraryCell:
    name: str
    area: float
    inputs: tuple
    outputs: dict  # {output pin: Liberty function}

    def evaluate(self, levels):
        return {pin: logicexpr.evaluate(logicexpr.parse(text), levels) for pin, text in self.outputs.items()}


@dataclasses.dataclass(frozen=True)
class Realisation:
    """A generic gate as a library cell: each cell input gets a gate input, or 0 or 1."""

    gate: str
    cell: str
    output: str
    pins: tuple  # ((cell input, gate input or "0" or "1"), ...) in the cell's input order


def plain(value):
    return str(value).strip().strip('"')


def read_library(path):
    """{cell name: LibraryCell} of every cell of a Liberty file whose outputs all have a function."""
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"no library at {path}")
    try:
        parsed = parse_liberty(path.read_text(encoding="ascii"))
    except Exception as error:  # the parser raises its own classes for a garbled file
        raise MappingError(f"{path}: not readable as Liberty: {str(error).splitlines()[0] if str(error) else type(error).__name__}") from None
    cells = {}
    for group in parsed.get_groups("cell"):
        name = plain(group.args[0])
        inputs, outputs = [], {}
        for pin in group.get_groups("pin"):
            direction = plain(pin["direction"]) if "direction" in pin else ""
            if direction == "input":
                inputs.append(plain(pin.args[0]))
            elif direction == "output":
                if "function" not in pin:
                    raise MappingError(f"{path}: output {plain(pin.args[0])} of {name} has no function")
                outputs[plain(pin.args[0])] = plain(pin["function"])
            else:
                raise MappingError(f"{path}: pin {plain(pin.args[0])} of {name} has direction {direction!r}")
        if not outputs:
            raise MappingError(f"{path}: cell {name} has no output")
        for pin, text in outputs.items():
            try:
                used = logicexpr.pins_of(logicexpr.parse(text))
            except logicexpr.ExpressionError as error:
                raise MappingError(f"{path}: function of {name} {pin}: {error}") from None
            if not used <= set(inputs):
                raise MappingError(f"{path}: function of {name} {pin} names a pin that is no input")
        area = float(group["area"]) if "area" in group else 0.0
        cells[name] = LibraryCell(name, area, tuple(inputs), outputs)
    if not cells:
        raise MappingError(f"{path}: no cell")
    return cells


def realise(gate, cells):
    """The cheapest realisation of a generic gate by one single-output cell, or None.

    Cheapest is the least area, then the fewest gate inputs driving two pins (an edge on such an input moves two
    pins at once, which no Liberty group times), then the fewest pins tied to a rail, then the cell's name; each
    gate input must drive at least one pin."""
    ports, function = GATES[gate]
    best = None
    for cell in sorted(cells.values(), key=lambda c: c.name):
        if len(cell.outputs) != 1:
            continue
        (output, text), = cell.outputs.items()
        tree = logicexpr.parse(text)
        for choice in itertools.product(ports + ("0", "1"), repeat=len(cell.inputs)):
            if not set(ports) <= set(choice):
                continue
            for values in itertools.product((0, 1), repeat=len(ports)):
                levels = dict(zip(ports, values))
                cell_levels = {pin: levels[source] if source in levels else int(source) for pin, source in zip(cell.inputs, choice)}
                if bool(logicexpr.evaluate(tree, cell_levels)) != bool(function(*values)):
                    break
            else:
                ties = sum(source in ("0", "1") for source in choice)
                shared = len([s for s in choice if s in ports]) - len(set(s for s in choice if s in ports))
                cost = (cell.area, shared, ties, cell.name, choice)
                if best is None or cost < best[0]:
                    best = (cost, Realisation(gate, cell.name, output, tuple(zip(cell.inputs, choice))))
    return None if best is None else best[1]


def realisations(cells):
    """{gate: Realisation} of every generic gate that some cell realises; the inverter is required."""
    found = {gate: realise(gate, cells) for gate in GATES}
    found = {gate: r for gate, r in found.items() if r is not None}
    if "NOT" not in found:
        raise MappingError(f"no cell of the library realises an inverter, which abc's generic mapping needs "
                           f"(cells: {', '.join(sorted(cells))})")
    return found


def techmap_text(found):
    """Yosys techmap modules, one per generic gate, each holding its library cell."""
    lines = ["// Generated by asnear.mapping from the library's function strings: each generic gate as one library cell."]
    for gate, r in found.items():
        ports, _ = GATES[gate]
        lines.append(f"module \\$_{gate}_ ({', '.join(ports)}, Y);")
        lines.append(f"    input {', '.join(ports)};")
        lines.append("    output Y;")
        connections = [f".{pin}({source if source in ports else chr(39).join(('1', 'b' + source))})" for pin, source in r.pins]
        lines.append(f"    {r.cell} _TECHMAP_REPLACE_ ({', '.join(connections + [f'.{r.output}(Y)'])});")
        lines.append("endmodule")
    return "\n".join(lines) + "\n"


def design_for(cells):
    """The small design that a library can express, by what it holds."""
    if any(realise("XOR", {c.name: c}) is not None for c in cells.values()):
        return "parity_compare"
    if len(cells) == 1:
        (cell,) = cells.values()
        if len(cell.inputs) == 1 and realise("NOT", cells) is not None:
            return "inv_chain"
        if realise("NAND", cells) is not None:
            return "nand_parity"
    raise MappingError(f"no small design under synth/ suits a library of {', '.join(sorted(cells))}; "
                       f"the designs are: " + "; ".join(f"{name} for {what}" for name, what in DESIGNS.items()))


@dataclasses.dataclass(frozen=True)
class Mapped:
    design: str
    library: dict  # {cell name: LibraryCell} of the library it was mapped onto
    verilog: Path
    netlist: dict  # Yosys's JSON of the top module
    cells: dict  # {instance: cell name}
    counts: dict  # {cell name: instances}
    realisations: dict  # {generic gate: the cell and its pins, as text}


# Lines that Yosys relays from ABC and that are no fault: abc -g always runs scorr, which says this of any
# combinational network
QUIET_LINES = frozenset({'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'})


def run_yosys(script, environment, log):
    """Runs a Yosys Tcl script; any error or warning that Yosys prints or relays from ABC fails, but QUIET_LINES."""
    env = dict(os.environ, TMPDIR="/tmp", **environment)
    try:
        done = subprocess.run(["yosys", "-c", str(script)], capture_output=True, text=True, env=env)
    except FileNotFoundError:
        raise MappingError("yosys is not on PATH") from None
    Path(log).write_text(done.stdout + done.stderr)
    problems = [line for line in (done.stdout + done.stderr).splitlines()
                if re.match(r"\s*(ABC:\s*)?(ERROR|Error|Warning|WARNING)\b", line) and line.strip() not in QUIET_LINES]
    if done.returncode != 0 or problems:
        shown = problems[0] if problems else f"exit {done.returncode}"
        raise MappingError(f"yosys {script.name}: {shown} (log: {log})")
    return done.stdout


def map_design(liberty_path, folder, design=None):
    """Maps a design onto a library and proves the result equal to it. Returns Mapped."""
    liberty_path = Path(liberty_path).resolve()
    cells = read_library(liberty_path)
    design = design or design_for(cells)
    if design not in DESIGNS:
        raise MappingError(f"no design {design!r}; the designs are {', '.join(DESIGNS)}")
    source = SYNTH / f"{design}.v"
    if not source.is_file():
        raise MappingError(f"no design file {source}")
    found = realisations(cells)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    techmap = folder / f"{design}.techmap.v"
    techmap.write_text(techmap_text(found))
    out = folder / f"{design}.mapped"
    # abc -liberty refuses or crashes on these small libraries (doc/method.rst), so abc maps to the generic gates
    # that the cells realise. It takes no list of NOT alone; an AND that it leaves fails the library-cell check.
    gates = ",".join(gate for gate in found if gate != "NOT") or "AND"
    run_yosys(SYNTH / "map.tcl", {"ASNEAR_DESIGN": str(source), "ASNEAR_TOP": design, "ASNEAR_LIBERTY": str(liberty_path),
                                  "ASNEAR_TECHMAP": str(techmap), "ASNEAR_GATES": gates, "ASNEAR_OUT": str(out)},
              folder / f"{design}.map.log")
    verilog, netlist_path = Path(f"{out}.v"), Path(f"{out}.json")
    netlist = read_netlist(netlist_path, design)
    instances = library_cells(netlist, cells, liberty_path.name)
    run_yosys(SYNTH / "equiv.tcl", {"ASNEAR_DESIGN": str(source), "ASNEAR_TOP": design, "ASNEAR_LIBERTY": str(liberty_path),
                                    "ASNEAR_NETLIST": str(verilog)}, folder / f"{design}.equiv.log")
    if design == "inv_chain":
        check_chain(netlist, cells)
    counts = {}
    for kind in instances.values():
        counts[kind] = counts.get(kind, 0) + 1
    realised = {gate: f"{r.cell} ({', '.join(f'{pin}={source}' for pin, source in r.pins)})" for gate, r in found.items()}
    return Mapped(design, cells, verilog, netlist, instances, dict(sorted(counts.items())), realised)


CHAIN_STAGES = 5
CHAIN_FANOUT = 4


def check_chain(netlist, cells):
    """Every stage of the inverter chain drives four inverters, the last three and the output port, so that no
    side load was swept away in the mapping."""
    inputs = {name: set(cell.inputs) for name, cell in cells.items()}
    sinks = {}
    for name, cell in netlist["cells"].items():
        for pin, bits in cell["connections"].items():
            if pin in inputs.get(cell["type"], ()):
                sinks[bits[0]] = sinks.get(bits[0], 0) + 1
    names = netlist.get("netnames", {})
    if "stage" not in names:
        raise MappingError("the mapped inverter chain has no net named stage")
    stages = names["stage"]["bits"]
    if len(stages) != CHAIN_STAGES + 1:
        raise MappingError(f"the mapped inverter chain has {len(stages) - 1} stages, not {CHAIN_STAGES}")
    for index, bit in enumerate(stages[1:], start=1):
        wanted = CHAIN_FANOUT if index < CHAIN_STAGES else CHAIN_FANOUT - 1
        if sinks.get(bit, 0) != wanted:
            raise MappingError(f"stage {index} of the mapped inverter chain drives {sinks.get(bit, 0)} inverters, not {wanted}")


def library_cells(netlist, cells, library_name):
    """{instance: cell} of a mapped netlist, every one of them a cell of the library."""
    instances = {name: cell["type"] for name, cell in netlist["cells"].items()}
    strangers = sorted({kind for kind in instances.values() if kind not in cells})
    if strangers:
        raise MappingError(f"the mapped netlist holds cells that are not in {library_name}: {', '.join(strangers)}")
    if not instances:
        raise MappingError("the mapped netlist holds no cell")
    return instances


def read_netlist(path, top):
    """The top module of a Yosys JSON netlist."""
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"no mapped netlist at {path}")
    try:
        modules = json.loads(path.read_text())["modules"]
        module = modules[top]
        ports, cells = module["ports"], module["cells"]
    except (ValueError, KeyError, TypeError) as error:
        raise MappingError(f"{path}: no module {top} with ports and cells ({type(error).__name__}: {error})") from None
    for name, cell in cells.items():
        if not isinstance(cell, dict) or "type" not in cell or "connections" not in cell:
            raise MappingError(f"{path}: cell {name} has no type or connections")
    return {"ports": ports, "cells": cells, "netnames": module.get("netnames", {})}
