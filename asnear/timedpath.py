"""OpenSTA's longest path of a mapped small design against ngspice of the same path."""

from __future__ import annotations

import dataclasses
import itertools
import os
import re
import subprocess
from pathlib import Path

from liberty.parser import parse_liberty

from . import deck as decks
from . import engine, logicexpr
from .cells import cell as kit_cell
from .direct import interpolate
from .kits import kit

ROOT = Path(__file__).resolve().parent.parent
STA_SCRIPT = ROOT / "sta" / "timed_path.tcl"
ARRIVAL_BOUND = 0.10  # OpenSTA's longest arrival against ngspice's, as a share of ngspice's
HAND_SHARE = 0.01  # each stage of the hand sum against OpenSTA, as a share of OpenSTA's figure
HAND_FLOOR = 1e-15  # seconds; below this a stage difference is rounding of the report's six digits
SEARCH_NODES = 200_000  # decisions of the sensitisation search before it gives up
INPUT_SLEW_STEPS = 10  # every input's slew, in units of the library's smallest slew index point
OUTPUT_LOAD = 5e-15  # farads on every output
STOP_ARRIVALS = 4  # the transient runs this many STA arrivals past the ramp
PRINT_POINTS = 4000


class PathError(Exception):
    pass


# OpenSTA's report

@dataclasses.dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    input: str
    output: str
    input_edge: str  # rise or fall
    output_edge: str
    input_slew: float  # seconds
    output_slew: float
    load: float  # farads on the output net
    delay: float  # seconds
    arrival: float


@dataclasses.dataclass(frozen=True)
class Path_:
    start: str  # input port
    start_edge: str
    end: str  # output port
    end_edge: str
    stages: tuple
    arrival: float  # seconds


EDGES = {"^": "rise", "v": "fall"}
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*((?:{NUMBER}\s+)*)([\^v])\s+(.+?)\s*$")
ARRIVAL_LINE = re.compile(rf"^\s*({NUMBER})\s+data arrival time\s*$")
PORT = re.compile(r"^(\S+) \((in|out)\)$")
PIN = re.compile(r"^(\S+)/([^/\s]+) \((\S+)\)$")
RULE = re.compile(r"^-{20,}\s*$")
HEAD = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$")


def parse_report(text, time_unit=1e-9, capacitance_unit=1e-12):
    """The one path of an OpenSTA report_checks with the fields slew, cap and input_pins."""
    lines = text.splitlines()
    heads = [k for k, line in enumerate(lines) if HEAD.match(line)]
    if len(heads) != 1:
        raise PathError(f"OpenSTA's report holds {len(heads)} path tables, not one")
    start = heads[0] + 1
    if start >= len(lines) or not RULE.match(lines[start]):
        raise PathError("OpenSTA's report has no rule under its column heads")
    body = []
    for line in lines[start + 1:]:
        if RULE.match(line):
            break
        body.append(line)
    else:
        raise PathError("OpenSTA's path table is not closed by a rule")

    entries, arrival = [], None
    for line in body:
        if not line.strip():
            continue
        match = ARRIVAL_LINE.match(line)
        if match:
            if arrival is not None:
                raise PathError("OpenSTA's report gives two data arrival times")
            arrival = float(match[1]) * time_unit
            continue
        match = LINE.match(line)
        if not match:
            raise PathError(f"unparsed line in OpenSTA's report: {line!r}")
        if arrival is not None:
            raise PathError(f"a line follows the data arrival time in OpenSTA's report: {line!r}")
        numbers = [float(x) for x in match[1].split()]
        entries.append((numbers, EDGES[match[2]], match[3]))
    if arrival is None:
        raise PathError("OpenSTA's report gives no data arrival time")

    if not entries or entries[0][2] != "input external delay" or len(entries[0][0]) != 2:
        raise PathError("OpenSTA's path does not open with its input external delay")
    entries = entries[1:]
    if len(entries) < 4 or len(entries) % 2:
        raise PathError(f"OpenSTA's path has {len(entries)} pin lines; a path through cells has an even number, four or more")
    first, last = entries[0], entries[-1]
    start, end = PORT.match(first[2]), PORT.match(last[2])
    if not start or start[2] != "in" or len(first[0]) != 4:
        raise PathError(f"OpenSTA's path does not start at an input port: {first[2]!r}")
    if not end or end[2] != "out" or len(last[0]) != 3:
        raise PathError(f"OpenSTA's path does not end at an output port: {last[2]!r}")

    stages = []
    for k in range(1, len(entries) - 1, 2):
        (into, edge_in, text_in), (out, edge_out, text_out) = entries[k], entries[k + 1]
        pin_in, pin_out = PIN.match(text_in), PIN.match(text_out)
        if not pin_in or not pin_out or len(into) != 3 or len(out) != 4:
            raise PathError(f"OpenSTA's report gives no cell input and output at {text_in!r} and {text_out!r}")
        if pin_in[1] != pin_out[1] or pin_in[3] != pin_out[3]:
            raise PathError(f"OpenSTA's report leaves {pin_in[1]} for {pin_out[1]} between its pins")
        cap, slew_out, delay, time = out
        stages.append(Stage(instance=pin_in[1], cell=pin_in[3], input=pin_in[2], output=pin_out[2], input_edge=edge_in,
                            output_edge=edge_out, input_slew=into[0] * time_unit, output_slew=slew_out * time_unit,
                            load=cap * capacitance_unit, delay=delay * time_unit, arrival=time * time_unit))
    if abs(stages[-1].arrival - arrival) > 1e-6 * time_unit + 1e-9 * arrival:
        raise PathError("OpenSTA's data arrival time differs from its last cell's arrival")
    if first[1] != stages[0].input_edge or last[1] != stages[-1].output_edge:
        raise PathError("OpenSTA's port edges differ from the edges of the cells they connect")
    return Path_(start=start[1], start_edge=first[1], end=end[1], end_edge=last[1], stages=tuple(stages), arrival=arrival)


def run_sta(liberty_path, verilog, top, slew, load, log, when=True, held=None, start=None, end=None):
    """OpenSTA's report of the longest path to an output. With when, a cell's groups with `when` stand in for its
    group without; held ({port: level}) holds inputs by case analysis; start (port, edge) and end (port, edge or
    "any") narrow the paths."""
    env = dict(os.environ, ASNEAR_LIBERTY=str(liberty_path), ASNEAR_NETLIST=str(verilog), ASNEAR_TOP=top,
               ASNEAR_SLEW=f"{slew / 1e-9:.9g}", ASNEAR_LOAD=f"{load / 1e-12:.9g}", ASNEAR_WHEN="1" if when else "0")
    for name in ("ASNEAR_CASE", "ASNEAR_FROM", "ASNEAR_FROM_EDGE", "ASNEAR_TO", "ASNEAR_TO_EDGE"):
        env.pop(name, None)
    if held:
        env["ASNEAR_CASE"] = " ".join(f"{{{port}}} {value}" for port, value in held.items())
    if start:
        env["ASNEAR_FROM"], env["ASNEAR_FROM_EDGE"] = start
    if end:
        env["ASNEAR_TO"], env["ASNEAR_TO_EDGE"] = end
    try:
        done = subprocess.run(["sta", "-no_init", "-exit", str(STA_SCRIPT)], capture_output=True, text=True, env=env)
    except FileNotFoundError:
        raise PathError("sta (OpenSTA) is not on PATH") from None
    text = done.stdout + done.stderr
    Path(log).write_text(text)
    problems = [line for line in text.splitlines() if re.match(r"\s*(Error|Warning)\b", line)]
    if done.returncode != 0 or problems:
        raise PathError(f"OpenSTA: {problems[0] if problems else f'exit {done.returncode}'} (log: {log})")
    return text


# The library's timing groups

@dataclasses.dataclass(frozen=True)
class TimingArc:
    related: str
    output: str
    when: str | None
    sense: str
    tables: dict  # {cell_rise, cell_fall, rise_transition, fall_transition: (slews s, loads F, values s)}


def plain(value):
    return str(value).strip().strip('"')


def read_timing(liberty_path):
    """({cell: [TimingArc]}, {cell: {pin: Liberty function}}) of a library, in seconds and farads."""
    liberty_path = Path(liberty_path)
    try:
        parsed = parse_liberty(liberty_path.read_text(encoding="ascii"))
    except FileNotFoundError:
        raise PathError(f"no library at {liberty_path}") from None
    except Exception as error:  # the parser raises its own classes for a garbled file
        raise PathError(f"{liberty_path}: not readable as Liberty ({type(error).__name__})") from None
    time_unit = unit(plain(parsed["time_unit"]), "s", liberty_path)
    cap_value, cap_unit = parsed["capacitive_load_unit"]
    capacitance = float(cap_value) * unit(f"1{plain(cap_unit)}", "f", liberty_path)
    arcs, functions = {}, {}
    for cell in parsed.get_groups("cell"):
        name = plain(cell.args[0])
        arcs[name], functions[name] = [], {}
        for pin in cell.get_groups("pin"):
            if "function" in pin:
                functions[name][plain(pin.args[0])] = plain(pin["function"])
            for group in pin.get_groups("timing"):
                tables = {}
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    table = group.get_group(kind)
                    slews = [float(x) * time_unit for x in table.get_array("index_1")[0]]
                    loads = [float(x) * capacitance for x in table.get_array("index_2")[0]]
                    values = [[float(x) * time_unit for x in row] for row in table.get_array("values")]
                    tables[kind] = (slews, loads, values)
                when = plain(group["when"]) if "when" in group else None
                arcs[name].append(TimingArc(plain(group["related_pin"]), plain(pin.args[0]), when, plain(group["timing_sense"]),
                                            tables))
    return arcs, functions


def unit(text, base, where):
    match = re.fullmatch(r"(\d+(?:\.\d+)?)\s*([munpf]?)" + base, text.strip(), re.IGNORECASE)
    if not match:
        raise PathError(f"{where}: unit {text!r} is not read")
    return float(match[1]) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match[2].lower()]


def input_slew(arcs):
    """The stated input slew: INPUT_SLEW_STEPS times the smallest slew index point of any table. That is 100 ps at
    the sky130 shipped corners and 167 ps at IHP's, and it keeps the first stage inside the tables at a study corner,
    whose index is scaled up with the corner's drive (32 ns at sky130 tt_025C_0v60)."""
    smallest = [arc.tables[kind][0][0] for arcs_of_cell in arcs.values() for arc in arcs_of_cell for kind in arc.tables]
    if not smallest:
        raise PathError("the library has no timing table")
    return INPUT_SLEW_STEPS * min(smallest)


def table_value(arc, kind, slew, load):
    slews, loads, values = arc.tables[kind]
    return interpolate(slews, loads, values, slew, load)


# Side states

def side_states(stage, arcs, function, inputs, tied):
    """[(delay, {side pin: level}, arc)] of every side state that moves the output with the reported edges and
    agrees with the tied pins, slowest first; the delay is the table of that state's own group, or of the group
    without `when` where no group names the state."""
    tree = logicexpr.parse(function)
    others = [pin for pin in inputs if pin != stage.input]
    rising_in, rising_out = stage.input_edge == "rise", stage.output_edge == "rise"
    kind = "cell_rise" if rising_out else "cell_fall"
    pair = [arc for arc in arcs if arc.related == stage.input and arc.output == stage.output]
    if not pair:
        raise PathError(f"{stage.cell} has no timing group from {stage.input} to {stage.output}")
    found = []
    for values in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, values))
        if any(side[pin] != level for pin, level in tied.items() if pin in side):
            continue
        before = logicexpr.evaluate(tree, {**side, stage.input: int(not rising_in)})
        after = logicexpr.evaluate(tree, {**side, stage.input: int(rising_in)})
        if before == after or bool(after) != rising_out:
            continue
        named = [arc for arc in pair if arc.when and logicexpr.evaluate(logicexpr.parse(arc.when), side)]
        plain_groups = [arc for arc in pair if not arc.when]
        arc = named[0] if named else (plain_groups[0] if plain_groups else None)
        if arc is None:
            raise PathError(f"{stage.cell}: no timing group from {stage.input} to {stage.output} covers {side}")
        found.append((table_value(arc, kind, stage.input_slew, stage.load), side, arc))
    if not found:
        raise PathError(f"{stage.instance} ({stage.cell}): no side state moves {stage.output} {stage.output_edge} "
                        f"when {stage.input} goes {stage.input_edge}")
    return sorted(found, key=lambda item: -item[0])


# The mapped netlist as logic

class Logic:
    """The mapped netlist over 0, 1 and unknown (None), with each cell's Liberty function."""

    def __init__(self, netlist, functions, inputs_of):
        self.ports = {}
        for name, port in netlist["ports"].items():
            for index, bit in enumerate(port["bits"]):
                label = name if len(port["bits"]) == 1 else f"{name}[{index}]"
                self.ports[label] = (port["direction"], bit)
        self.cells = []
        drivers = {}
        for name, cell in sorted(netlist["cells"].items()):
            kind = cell["type"]
            if kind not in functions:
                raise PathError(f"cell {name} is a {kind}, which the library lacks")
            pins = {pin: bits[0] for pin, bits in cell["connections"].items()}
            entry = (name, kind, pins)
            for pin in functions[kind]:
                if pin not in pins:
                    raise PathError(f"output {pin} of {name} is not connected")
                drivers[pins[pin]] = entry
            self.cells.append(entry)
        self.functions = {kind: {pin: logicexpr.parse(text) for pin, text in pins.items()} for kind, pins in functions.items()}
        self.inputs_of = inputs_of
        self.order = self._order(drivers)

    def _order(self, drivers):
        placed, order, visiting = set(), [], set()

        def visit(entry):
            if entry[0] in placed:
                return
            if entry[0] in visiting:
                raise PathError(f"the mapped netlist has a loop through {entry[0]}")
            visiting.add(entry[0])
            for pin in self.inputs_of[entry[1]]:
                bit = entry[2].get(pin)
                if bit is None:
                    raise PathError(f"input {pin} of {entry[0]} is not connected")
                if bit in drivers:
                    visit(drivers[bit])
            visiting.discard(entry[0])
            placed.add(entry[0])
            order.append(entry)

        for entry in self.cells:
            visit(entry)
        return order

    def simulate(self, levels):
        """{bit: 0, 1 or None} from {input bit: level or None}."""
        values = {"0": 0, "1": 1, **levels}
        for name, kind, pins in self.order:
            inputs = {pin: values.get(pins[pin]) for pin in self.inputs_of[kind]}
            unknown = [pin for pin, level in inputs.items() if level is None]
            for output, tree in self.functions[kind].items():
                results = set()
                for choice in itertools.product((0, 1), repeat=len(unknown)):
                    results.add(logicexpr.evaluate(tree, {**inputs, **dict(zip(unknown, choice))}))
                    if len(results) > 1:
                        break
                values[pins[output]] = results.pop() if len(results) == 1 else None
        return values


def sensitise(logic, launch, rising, needs):
    """{input port: level} for every input but launch, such that each needed bit has its (before, after)
    levels; a depth-first search over the inputs with three-valued simulation of both states."""
    inputs = [label for label, (direction, _) in logic.ports.items() if direction == "input" and label != launch]
    launch_bit = logic.ports[launch][1]
    chosen, decisions = {}, [0]

    def check():
        levels = {logic.ports[label][1]: level for label, level in chosen.items()}
        done = True
        for state, launch_level in ((0, int(not rising)), (1, int(rising))):
            values = logic.simulate({**{logic.ports[label][1]: None for label in inputs}, **levels, launch_bit: launch_level})
            for bit, wanted in needs.items():
                value = values.get(bit)
                if value is None:
                    done = False
                elif value != wanted[state]:
                    return False, False
        return True, done

    def search(position):
        decisions[0] += 1
        if decisions[0] > SEARCH_NODES:
            raise PathError(f"the sensitisation search passed {SEARCH_NODES} decisions")
        possible, done = check()
        if not possible:
            return False
        if done:
            return True
        if position == len(inputs):
            return False
        for level in (0, 1):
            chosen[inputs[position]] = level
            if search(position + 1):
                return True
        del chosen[inputs[position]]
        return False

    if not search(0):
        return None
    return {label: chosen.get(label, 0) for label in inputs}


# The ngspice bench

def node_of(bit, logic):
    if bit == "0":
        return "0"
    if bit == "1":
        return "vdd"
    for label, (_, port_bit) in logic.ports.items():
        if port_bit == bit:
            return "p_" + decks.node(label)
    return f"n{bit}"


def bench(kit_name, corner, design, library_name, logic, path, held, slew, load, header, stretch=1):
    """The path bench and its deck: each stage output timed at the output threshold, the launch at the input one.
    stretch lengthens the transient past the ramp."""
    info = kit(kit_name)
    rising = path.start_edge == "rise"
    length = decks.ramp(header, slew, rising)
    start = length
    stop = start + length + stretch * STOP_ARRIVALS * path.arrival
    launch = node_of(logic.ports[path.start][1], logic)
    sources = [f"v{launch} {launch} 0 pwl({decks.pwl((int(not rising),), [(start, length, int(rising))], corner.vdd)})"]
    for label, level in held.items():
        name = node_of(logic.ports[label][1], logic)
        sources.append(f"v{name} {name} 0 {level * corner.vdd:.9g}")
    instances = []
    for name, kind, pins in logic.cells:
        def signal(port, name=name, kind=kind, pins=pins):
            if port not in pins:
                raise PathError(f"port {port} of {name} ({kind}) is not connected in the mapped netlist")
            return node_of(pins[port], logic)

        instances.append(f"x{decks.node(name)} {decks.dut_nodes(kit_cell(kind), info, signal)} {kind}")
    loads = [f"cload_{node_of(bit, logic)} {node_of(bit, logic)} 0 {load:.9g}"
             for label, (direction, bit) in logic.ports.items() if direction == "output"]
    text = decks.render("path_bench.sp", design=design, library=library_name, kit=info.name, process=corner.process,
                        models="\n".join(info.model_lines(corner.process)), netlist=info.spice, vdd=f"{corner.vdd:.6g}",
                        sources="\n".join(sources), instances="\n".join(instances), loads="\n".join(loads), options=decks.OPTIONS)
    circuit = decks.circuit_of(text, info)

    # crossings: the launch at the input threshold, each stage output at the output and both slew thresholds
    measures = {}
    edge = "rise" if rising else "fall"
    level = getattr(header, f"input_threshold_pct_{edge}") / 100 * corner.vdd
    measures["t_launch"] = (launch, rising, level)
    for k, stage in enumerate(path.stages):
        where = node_of(logic_pin_bit(logic, stage.instance, stage.output), logic)
        up = stage.output_edge == "rise"
        lower, middle, upper = decks.output_thresholds(header, corner.vdd, up)
        measures[f"t_stage{k}"] = (where, up, middle)
        measures[f"near_stage{k}"] = (where, up, lower if up else upper)
        measures[f"far_stage{k}"] = (where, up, upper if up else lower)
    commands = [f"option temp={corner.temp:g}", decks.charge_option(decks.Condition(corner.vdd, corner.temp)),
                f"tran {stop / PRINT_POINTS:.6g} {stop:.12g}"]
    commands += [f"meas tran {name} when v({where})={level:.9g} {'rise' if up else 'fall'}=1 from={start:.12g} to={stop:.12g}"
                 for name, (where, up, level) in measures.items()]
    deck = engine.Deck(commands=tuple(commands), values=tuple(measures))
    return circuit, deck


def logic_pin_bit(logic, instance, pin):
    for name, _, pins in logic.cells:
        if name == instance:
            if pin not in pins:
                raise PathError(f"{instance} has no pin {pin} in the mapped netlist")
            return pins[pin]
    raise PathError(f"OpenSTA names {instance}, which the mapped netlist lacks")


# The gate

def error_share(sta_arrival, spice_arrival):
    if not spice_arrival > 0:
        raise PathError(f"ngspice's arrival {spice_arrival!r} s is not positive")
    return (sta_arrival - spice_arrival) / spice_arrival


def passes(share, bound=ARRIVAL_BOUND):
    return abs(share) <= bound


def worst(records):
    """The record of the largest error in size; the first of equals."""
    if not records:
        raise PathError("no timed path to judge")
    return max(records, key=lambda record: abs(record["error"]))


def hand_sum(path, chosen):
    """[(stage, OpenSTA's delay, the table's)] along a path: each stage's delay from the group of its side state,
    interpolated at the input slew and load that OpenSTA reports. OpenSTA's output slews are not compared: it
    takes the largest transition of every enabled group into a pin, whichever input moved."""
    rows = []
    for stage, arc in zip(path.stages, chosen):
        rising = stage.output_edge == "rise"
        rows.append((stage, stage.delay, table_value(arc, "cell_rise" if rising else "cell_fall", stage.input_slew, stage.load)))
    return rows


def hand_misses(rows):
    """Stages whose table delay misses OpenSTA's by more than HAND_SHARE, and the sum if it does."""
    misses = []
    for stage, theirs, ours in rows:
        if abs(ours - theirs) > max(HAND_SHARE * abs(theirs), HAND_FLOOR):
            misses.append(f"{stage.instance}: tables {ours * 1e12:.3f} ps, OpenSTA {theirs * 1e12:.3f} ps")
    theirs, ours = sum(row[1] for row in rows), sum(row[2] for row in rows)
    if abs(ours - theirs) > max(HAND_SHARE * abs(theirs), HAND_FLOOR):
        misses.append(f"path: tables {ours * 1e12:.3f} ps, OpenSTA {theirs * 1e12:.3f} ps")
    return misses


@dataclasses.dataclass
class Prepared:
    """Paths ready for ngspice: what the mapping and OpenSTA gave, and one deck for each timed path."""

    record: dict
    jobs: list  # [(circuit, deck)], one per entry of record["paths"]
    remake: list = dataclasses.field(default_factory=list)  # per path: stretch -> (circuit, deck)
    logic: object = None


def prepare(kit_name, corner, liberty_path, folder, design=None):
    """Maps and times one library's small design: OpenSTA's longest path, and the longest from the same input with
    its other edge to the same output, each with the ngspice deck of the same path."""
    from . import mapping

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    liberty_path = Path(liberty_path).resolve()
    mapped = mapping.map_design(liberty_path, folder, design)
    design = mapped.design
    library = mapped.library
    inputs_of = {name: cell.inputs for name, cell in library.items()}
    arcs, functions = read_timing(liberty_path)
    slew, load = input_slew(arcs), OUTPUT_LOAD
    logic = Logic(mapped.netlist, functions, inputs_of)
    timing = dict(liberty_path=liberty_path, verilog=mapped.verilog, top=design, slew=slew, load=load)

    # OpenSTA's default: the group without `when` holds the slowest side state of every entry, whatever input edge
    # gave it, so its path is one that no single set of side inputs gives; reported beside the gated figures
    every_group = parse_report(run_sta(**timing, log=folder / f"{design}.every.sta.log", when=False))
    longest = parse_report(run_sta(**timing, log=folder / f"{design}.sta.log"))
    other = {"rise": "fall", "fall": "rise"}[longest.start_edge]
    turned = parse_report(run_sta(**timing, log=folder / f"{design}.{other}.sta.log", start=(longest.start, other),
                                  end=(longest.end, "any")))

    paths, jobs, remake = [], [], []
    for name, path in (("longest", longest), (f"{longest.start} {other}", turned)):
        entry, circuit, deck = timed(kit_name, corner, design, liberty_path, logic, arcs, functions, inputs_of, path, timing,
                                     folder / f"{design}.{path.start_edge}.held.sta.log")
        paths.append({"name": name, **entry})
        jobs.append((circuit, deck))
        remake.append(lambda stretch, path=path, held=entry["held"]: bench(
            kit_name, corner, design, liberty_path.stem, logic, path, held, slew, load, kit(kit_name).header(), stretch))
    record = {
        "kit": kit_name, "corner": corner.name, "library": str(liberty_path), "library_cells": sorted(library), "design": design,
        "cells_mapped": sum(mapped.counts.values()), "cell_counts": mapped.counts, "realisations": mapped.realisations,
        "input_slew_s": slew, "output_load_f": load, "slew_derate": kit(kit_name).header().slew_derate_from_library,
        "every_group_arrival_s": every_group.arrival, "every_group_start": f"{every_group.start} {every_group.start_edge}",
        "every_group_end": f"{every_group.end} {every_group.end_edge}", "paths": paths,
    }
    return Prepared(record, jobs, remake, logic)


def timed(kit_name, corner, design, liberty_path, logic, arcs, functions, inputs_of, path, timing, held_log):
    """One reported path: its side states, the input levels that hold them, OpenSTA again with those levels held,
    the hand sum, and the ngspice deck."""
    rising = path.start_edge == "rise"
    needs = {logic.ports[path.start][1]: (int(not rising), int(rising))}
    states = []
    for stage in path.stages:
        pins = next(p for name, _, p in logic.cells if name == stage.instance)
        tied = {pin: int(bit) for pin, bit in pins.items() if bit in ("0", "1")}
        delay, side, arc = side_states(stage, arcs[stage.cell], functions[stage.cell][stage.output], inputs_of[stage.cell], tied)[0]
        states.append((side, arc))
        up = stage.output_edge == "rise"
        wanted = {pins[stage.output]: (int(not up), int(up))}
        wanted.update({pins[pin]: (level, level) for pin, level in side.items() if pin not in tied})
        for bit, levels in wanted.items():
            if needs.setdefault(bit, levels) != levels:
                raise PathError(f"the path from {path.start} {path.start_edge} needs net {bit} at two levels; it is no "
                                f"single-input path")
    held = sensitise(logic, path.start, rising, needs)
    if held is None:
        raise PathError(f"no levels of the other inputs hold the side states of OpenSTA's path from {path.start} {path.start_edge}")
    rows = hand_sum(path, [arc for _, arc in states])

    held_path = parse_report(run_sta(**timing, log=held_log, held=held, start=(path.start, path.start_edge),
                                     end=(path.end, path.end_edge)))
    route = lambda p: [(s.instance, s.input, s.output, s.input_edge, s.output_edge) for s in p.stages]
    if route(held_path) != route(path):
        raise PathError(f"with the side inputs held, OpenSTA times another route than its path from {path.start} {path.start_edge}")

    circuit, deck = bench(kit_name, corner, design, liberty_path.stem, logic, path, held, timing["slew"], timing["load"],
                          kit(kit_name).header())
    entry = {
        "start": f"{path.start} {path.start_edge}", "end": f"{path.end} {path.end_edge}", "depth": len(path.stages),
        "held": held,
        "stages": [{"instance": s.instance, "cell": s.cell, "pins": f"{s.input}->{s.output}",
                    "edges": f"{s.input_edge}->{s.output_edge}", "side": side, "when": arc.when,
                    "input_slew_s": s.input_slew, "output_slew_s": s.output_slew, "load_f": s.load, "outside": outside(arc, s),
                    "sta_delay_s": s.delay, "held_sta_delay_s": h.delay, "table_delay_s": row[2]}
                   for s, h, (side, arc), row in zip(path.stages, held_path.stages, states, rows)],
        "sta_arrival_s": path.arrival, "held_sta_arrival_s": held_path.arrival,
        "hand_sum_s": sum(row[2] for row in rows), "hand_misses": hand_misses(rows),
    }
    return entry, circuit, deck


def outside(arc, stage):
    """Which of the stage's input slew and load lie outside its delay table, which OpenSTA then extrapolates."""
    slews, loads, _ = arc.tables["cell_rise" if stage.output_edge == "rise" else "cell_fall"]
    found = []
    if not slews[0] <= stage.input_slew <= slews[-1]:
        found.append("slew")
    if not loads[0] <= stage.load <= loads[-1]:
        found.append("load")
    return found


def finish(prepared, results):
    """The record with ngspice's arrival of each path, their errors and the verdict, which takes the larger error."""
    record = dict(prepared.record)
    paths = []
    for entry, result in zip(record["paths"], results, strict=True):
        entry = dict(entry)
        if not result.ok:
            raise PathError(f"ngspice of the path from {entry['start']} failed: {result.failure}")
        crossings = [result.values[f"t_stage{k}"] for k in range(entry["depth"])]
        derate = prepared.record.get("slew_derate", 1.0)
        entry["stages"] = [dict(stage, spice_delay_s=after - before,
                                spice_slew_s=(result.values[f"far_stage{k}"] - result.values[f"near_stage{k}"]) / derate)
                           for k, (stage, before, after)
                           in enumerate(zip(entry["stages"], [result.values["t_launch"]] + crossings[:-1], crossings))]
        entry["spice_arrival_s"] = crossings[-1] - result.values["t_launch"]
        entry["error"] = error_share(entry["sta_arrival_s"], entry["spice_arrival_s"])
        entry["held_error"] = error_share(entry["held_sta_arrival_s"], entry["spice_arrival_s"])
        paths.append(entry)
    record["paths"] = paths
    gated = worst(paths)
    record["error"] = gated["error"]
    record["worst_path"] = gated["start"]
    record["every_group_error"] = error_share(record["every_group_arrival_s"], paths[0]["spice_arrival_s"])
    record["hand_misses"] = [miss for entry in paths for miss in entry["hand_misses"]]
    record["passed"] = passes(record["error"]) and not record["hand_misses"]
    return record


# Monte Carlo of the path

MONTE_CARLO_RERUNS = 2  # each doubles the transient of the samples that did not cross


def transistors(kit_name, design, logic):
    """{(instance, transistor): (device path, kit cell, transistor, draw name)} of every transistor of the mapped
    netlist; the draw name keeps each instance's draws apart from those of every other instance and cell."""
    from . import vth

    found = {}
    for name, kind, _ in logic.cells:
        cell = kit_cell(kind)
        for device in cell.transistors:
            path = vth.device_path(kit_name, f"x{decks.node(name)}.{device.name}", device.model)
            found[(name, device.name)] = (path, cell, device, f"{design}/{name}/{kind}")
    return found


def shift_alters(kit_name, design, logic, circuit, corner, cores, folder, cache):
    """A function from a sample index to the delvto alters of every transistor of the mapped netlist."""
    from . import vth

    devices = transistors(kit_name, design, logic)
    present = vth.read_delvto(circuit, {key: entry[0] for key, entry in devices.items()}, cores, folder, cache)
    shapes = sorted({vth.geometry(kit_name, device) for _, _, device, _ in devices.values()}, key=vth.order)
    vth.extract_gains(shapes, corner.process, corner.temp, cores, folder, cache)

    def alters(sample):
        return tuple((path, "delvto", vth.delvto(vth.geometry(kit_name, device), present[key],
                                                 vth.sigma(kit_name, device) * vth.draw(kit_name, draw, device.name, sample),
                                                 corner.process, corner.temp))
                     for key, (path, cell, device, draw) in devices.items())

    return alters


def montecarlo(prepared, record, corner, samples, cores, folder, cache):
    """Per-transistor Vth samples of the gated path, each transistor of every cell of the mapped netlist drawn
    as the cell Monte Carlo draws it. Returns {samples, arrivals by sample index, summary}; a sample that does not
    cross after MONTE_CARLO_RERUNS longer runs fails it, and no summary is made from the rest."""
    from . import stats
    from .montecarlo import seed_of

    kit_name, design = record["kit"], record["design"]
    index = next(k for k, entry in enumerate(record["paths"]) if entry["start"] == record["worst_path"])
    circuit, deck = prepared.jobs[index]
    alters = shift_alters(kit_name, design, prepared.logic, circuit, corner, cores, folder, cache)

    arrivals, waiting, last = {}, list(range(samples)), {}
    for attempt in range(MONTE_CARLO_RERUNS + 1):
        circuit, deck = prepared.remake[index](2 ** attempt)
        built = [engine.Deck(deck.commands, deck.values, alters(sample)) for sample in waiting]
        (results,) = engine.run([(circuit, built)], cores, folder, cache)
        still = []
        for sample, result in zip(waiting, results, strict=True):
            stages = record["paths"][index]["depth"]
            if result.ok:
                arrivals[sample] = result.values[f"t_stage{stages - 1}"] - result.values["t_launch"]
            else:
                still.append(sample)
                last[sample] = result.failure
        waiting = still
        if not waiting:
            break
    if waiting:
        raise PathError(f"{len(waiting)} of {samples} Monte Carlo samples of the path did not cross after "
                        f"{MONTE_CARLO_RERUNS} longer runs (sample {waiting[0]}: {last[waiting[0]]})")
    ordered = [arrivals[sample] for sample in range(samples)]
    summary = stats.summary(ordered, seed_of(kit_name, design, corner.name, record["worst_path"]))
    return {"samples": samples, "path": record["worst_path"], "arrivals_s": ordered, "mean_s": summary.mean,
            "mean_interval_s": summary.mean_interval, "sigma_over_mean": summary.sigma_over_mean,
            "sigma_over_mean_interval": summary.sigma_over_mean_interval, "fit": summary.fit.family,
            "late_s": summary.high.value, "late_interval_s": (summary.high.low, summary.high.high), "late_source": summary.high.source}
