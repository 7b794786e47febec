"""Liberty files from measured tables, one per cell and corner, and their merge."""

from __future__ import annotations

import hashlib
import math
import numbers
import re
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path
from typing import Iterator, Sequence

import numpy as np


class LibertyError(ValueError):
    pass


@dataclass(frozen=True)
class Header:
    time_unit: float
    capacitive_load_unit: float
    voltage_unit: float
    leakage_power_unit: float
    current_unit: float
    pulling_resistance_unit: float
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float


@dataclass(frozen=True)
class Table:
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]


@dataclass(frozen=True)
class Arc:
    output: str
    related: str
    when: str
    sense: str
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table
    rise_power: Table | None = None
    fall_power: Table | None = None


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    rise_capacitance: float = 0.0
    fall_capacitance: float = 0.0
    function: str = ""
    max_capacitance: float = 0.0


@dataclass(frozen=True)
class PowerPin:
    name: str
    pg_type: str
    voltage_name: str


@dataclass(frozen=True)
class Cell:
    name: str
    area: float
    pins: tuple[Pin, ...]
    power_pins: tuple[PowerPin, ...]
    arcs: tuple[Arc, ...]
    leakage: tuple[tuple[str, float], ...]


@dataclass(frozen=True)
class Library:
    name: str
    corner: str
    process: float
    voltage: float
    temperature: float
    header: Header
    voltage_map: tuple[tuple[str, float], ...]
    cells: tuple[Cell, ...]
    comment: str = ""


# Liberty unit spellings
TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
CAPACITANCE_UNITS = {"1,ff": 1e-15, "10,ff": 1e-14, "100,ff": 1e-13, "1,pf": 1e-12}
VOLTAGE_UNITS = {"1mV": 1e-3, "10mV": 1e-2, "100mV": 1e-1, "1V": 1.0}
CURRENT_UNITS = {
    "1nA": 1e-9, "10nA": 1e-8, "100nA": 1e-7,
    "1uA": 1e-6, "10uA": 1e-5, "100uA": 1e-4,
    "1mA": 1e-3, "10mA": 1e-2, "100mA": 1e-1, "1A": 1.0,
}
RESISTANCE_UNITS = {"1ohm": 1.0, "10ohm": 10.0, "100ohm": 100.0, "1kohm": 1e3}
LEAKAGE_UNITS = {
    "1pW": 1e-12, "10pW": 1e-11, "100pW": 1e-10,
    "1nW": 1e-9, "10nW": 1e-8, "100nW": 1e-7,
    "1uW": 1e-6, "10uW": 1e-5, "100uW": 1e-4, "1mW": 1e-3,
}
UNIT_TOLERANCE = 1e-9

SENSES = ("positive_unate", "negative_unate")
PG_TYPES = ("primary_power", "primary_ground", "nwell", "pwell")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TRANSITION_TABLES = ("rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
TEMPLATE_DIGEST = 8  # hex digits of the index digest in a template name
THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
LITERAL = re.compile(r"\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*")
EXPRESSION_CHARACTERS = re.compile(r"[A-Za-z0-9_!'&*|+^() ]+")
PLAIN_TEXT = re.compile(r"[ -~]*")
INDENT = "  "


def write(library: Library, path: Path) -> None:
    text = _render(library)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text, encoding="ascii")


def merge(paths: Sequence[Path], out: Path, name: str) -> None:
    if not paths:
        raise LibertyError("nothing to merge")
    _check_name(name, "library name")

    # Cells of one corner may carry tables of different sizes, so their headers
    # differ in the templates. Those are united and the rest must be equal.
    header: list[str] | None = None
    templates: dict[str, tuple[list[str], Path]] = {}
    blocks: list[str] = []
    seen: dict[str, Path] = {}
    for path in paths:
        path = Path(path)
        file_header, cells = _split(path.read_text(encoding="ascii"), path)
        rest, numbers, file_templates = _header_parts(file_header, path)
        if header is None:
            header = rest
        elif rest != header:
            line = numbers[_first_difference(header, rest)]
            raise LibertyError(f"{path}: header differs from {paths[0]} at line {line}")
        for template_name, lines in file_templates.items():
            if template_name in templates and templates[template_name][0] != lines:
                raise LibertyError(f"{path}: template {template_name} differs from the one in {templates[template_name][1]}")
            templates.setdefault(template_name, (lines, path))
        for cell_name, block in cells:
            if cell_name in seen:
                raise LibertyError(f"{path}: cell {cell_name} already read from {seen[cell_name]}")
            seen[cell_name] = path
            blocks.extend(block)

    united = [line for key in sorted(templates, key=_template_order) for line in templates[key][0]]
    text = "\n".join([f'library ("{name}") {{', *header, *united, *blocks, "}"]) + "\n"
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text, encoding="ascii")


# Text layout

class _Text:
    def __init__(self) -> None:
        self.lines: list[str] = []
        self.depth = 0

    def put(self, text: str) -> None:
        self.lines.append(INDENT * self.depth + text)

    @contextmanager
    def group(self, head: str) -> Iterator[None]:
        self.put(head + " {")
        self.depth += 1
        yield
        self.depth -= 1
        self.put("}")


def _number(value: float) -> str:
    text = format(value, ".10g")
    return "0" if text == "-0" else text


def _spell(figure: float, choices: dict[str, float], what: str) -> str:
    for text, size in choices.items():
        if math.isclose(figure, size, rel_tol=UNIT_TOLERANCE, abs_tol=0.0):
            return text
    raise LibertyError(f"{what} of {figure!r} has no Liberty spelling")


def _render(library: Library) -> str:
    _check_library(library)
    header = library.header
    units = _Units(header)
    templates = _templates(library)
    text = _Text()

    with text.group(f'library ("{library.name}")'):
        if library.comment:
            text.put(f'comment : "{library.comment}";')
        text.put("delay_model : table_lookup;")
        text.put(f'time_unit : "{units.time_text}";')
        text.put(f'voltage_unit : "{units.voltage_text}";')
        text.put(f'current_unit : "{units.current_text}";')
        text.put(f'pulling_resistance_unit : "{units.resistance_text}";')
        text.put(f'leakage_power_unit : "{units.leakage_text}";')
        text.put(f"capacitive_load_unit ({units.capacitance_text});")
        for attribute in THRESHOLDS:
            text.put(f"{attribute} : {_number(getattr(header, attribute))};")
        text.put(f"slew_derate_from_library : {_number(header.slew_derate_from_library)};")
        text.put(f"nom_process : {_number(library.process)};")
        text.put(f"nom_voltage : {_number(library.voltage / header.voltage_unit)};")
        text.put(f"nom_temperature : {_number(library.temperature)};")
        with text.group(f'operating_conditions ("{library.corner}")'):
            text.put(f"process : {_number(library.process)};")
            text.put(f"voltage : {_number(library.voltage / header.voltage_unit)};")
            text.put(f"temperature : {_number(library.temperature)};")
        text.put(f"default_operating_conditions : {library.corner};")
        for supply, volts in library.voltage_map:
            text.put(f"voltage_map ({supply}, {_number(volts / header.voltage_unit)});")

        # One template per index, named by its size and a digest of its index, so that a template of one name is
        # equal across cells, which the merge requires. ABC's Liberty reader takes each table's size from its
        # template and crashes on a template without an index.
        for kind, group, first in (("delay", "lu_table_template", "input_net_transition"),
                                   ("power", "power_lut_template", "input_transition_time")):
            for slews, loads in templates[kind]:
                with text.group(f"{group} ({_template_name(kind, slews, loads, units)})"):
                    text.put(f"variable_1 : {first};")
                    text.put("variable_2 : total_output_net_capacitance;")
                    text.put(f'index_1 ("{_row(slews, units.time)}");')
                    text.put(f'index_2 ("{_row(loads, units.capacitance)}");')

        for cell in library.cells:
            _render_cell(text, cell, units)

    return "\n".join(text.lines) + "\n"


class _Units:
    def __init__(self, header: Header) -> None:
        self.time_text = _spell(header.time_unit, TIME_UNITS, "time_unit")
        self.capacitance_text = _spell(header.capacitive_load_unit, CAPACITANCE_UNITS, "capacitive_load_unit")
        self.voltage_text = _spell(header.voltage_unit, VOLTAGE_UNITS, "voltage_unit")
        self.current_text = _spell(header.current_unit, CURRENT_UNITS, "current_unit")
        self.resistance_text = _spell(header.pulling_resistance_unit, RESISTANCE_UNITS, "pulling_resistance_unit")
        self.leakage_text = _spell(header.leakage_power_unit, LEAKAGE_UNITS, "leakage_power_unit")
        self.time = header.time_unit
        self.capacitance = header.capacitive_load_unit
        self.leakage = header.leakage_power_unit

        # Liberty gives internal power no unit of its own. Readers derive it as
        # voltage unit squared times capacitance unit, so energies are scaled by that.
        self.energy = header.voltage_unit**2 * header.capacitive_load_unit


def _template_name(kind: str, slews: Sequence[float], loads: Sequence[float], units: _Units) -> str:
    index = f"{_row(slews, units.time)};{_row(loads, units.capacitance)}"
    digest = hashlib.sha256(index.encode("ascii")).hexdigest()[:TEMPLATE_DIGEST]
    return f"{kind}_template_{len(slews)}x{len(loads)}_{digest}"


def _templates(library: Library) -> dict[str, list[tuple[tuple[float, ...], tuple[float, ...]]]]:
    delay: set[tuple[tuple[float, ...], tuple[float, ...]]] = set()
    power: set[tuple[tuple[float, ...], tuple[float, ...]]] = set()
    for cell in library.cells:
        for arc in cell.arcs:
            for kind in DELAY_TABLES:
                delay.add(_index(getattr(arc, kind)))
            for kind in POWER_TABLES:
                if getattr(arc, kind) is not None:
                    power.add(_index(getattr(arc, kind)))
    order = lambda index: (len(index[0]), len(index[1]), index)
    return {"delay": sorted(delay, key=order), "power": sorted(power, key=order)}


def _index(table: Table) -> tuple[tuple[float, ...], tuple[float, ...]]:
    return tuple(table.slews), tuple(table.loads)


# Cell groups

def _render_cell(text: _Text, cell: Cell, units: _Units) -> None:
    power = next(p.name for p in cell.power_pins if p.pg_type == "primary_power")
    ground = next(p.name for p in cell.power_pins if p.pg_type == "primary_ground")
    pairs = _pin_pairs(cell)

    with text.group(f'cell ("{cell.name}")'):
        text.put(f"area : {_number(cell.area)};")
        mean = sum(watts for _, watts in cell.leakage) / len(cell.leakage)
        text.put(f"cell_leakage_power : {_number(mean / units.leakage)};")
        for when, watts in cell.leakage:
            with text.group("leakage_power ()"):
                if when:
                    text.put(f'when : "{when}";')
                text.put(f"value : {_number(watts / units.leakage)};")

        for pg_pin in cell.power_pins:
            with text.group(f"pg_pin ({pg_pin.name})"):
                text.put(f"pg_type : {pg_pin.pg_type};")
                text.put(f"voltage_name : {pg_pin.voltage_name};")

        for pin in cell.pins:
            with text.group(f"pin ({pin.name})"):
                text.put(f"direction : {pin.direction};")
                if pin.direction == "input":
                    larger = max(pin.rise_capacitance, pin.fall_capacitance)
                    text.put(f"capacitance : {_number(larger / units.capacitance)};")
                    text.put(f"rise_capacitance : {_number(pin.rise_capacitance / units.capacitance)};")
                    text.put(f"fall_capacitance : {_number(pin.fall_capacitance / units.capacitance)};")
                else:
                    text.put(f'function : "{pin.function}";')
                    if pin.max_capacitance > 0:
                        text.put(f"max_capacitance : {_number(pin.max_capacitance / units.capacitance)};")
                text.put(f"related_power_pin : {power};")
                text.put(f"related_ground_pin : {ground};")
                if pin.direction == "output":
                    output_pairs = [(related, arcs) for (output, related), arcs in pairs.items() if output == pin.name]
                    for related, arcs in output_pairs:
                        _render_timing(text, related, arcs, units)
                    for related, arcs in output_pairs:
                        _render_internal_power(text, related, arcs, units)


def _pin_pairs(cell: Cell) -> dict[tuple[str, str], list[Arc]]:
    pairs: dict[tuple[str, str], list[Arc]] = {}
    for arc in cell.arcs:
        pairs.setdefault((arc.output, arc.related), []).append(arc)
    return pairs


def _render_timing(text: _Text, related: str, arcs: list[Arc], units: _Units) -> None:
    if len(arcs) > 1:
        for arc in arcs:
            with text.group("timing ()"):
                text.put(f'related_pin : "{related}";')
                text.put(f"timing_sense : {arc.sense};")
                text.put("timing_type : combinational;")
                text.put(f'when : "{arc.when}";')
                text.put(f'sdf_cond : "{_sdf_cond(arc.when)}";')
                for kind in DELAY_TABLES:
                    _render_table(text, kind, "delay", getattr(arc, kind), units, units.time)

    senses = {arc.sense for arc in arcs}
    sense = senses.pop() if len(senses) == 1 else "non_unate"
    with text.group("timing ()"):
        text.put(f'related_pin : "{related}";')
        text.put(f"timing_sense : {sense};")
        text.put("timing_type : combinational;")
        for kind in DELAY_TABLES:
            _render_table(text, kind, "delay", _slowest([getattr(arc, kind) for arc in arcs]), units, units.time)


def _render_internal_power(text: _Text, related: str, arcs: list[Arc], units: _Units) -> None:
    if arcs[0].rise_power is None:
        return

    if len(arcs) > 1:
        for arc in arcs:
            with text.group("internal_power ()"):
                text.put(f'related_pin : "{related}";')
                text.put(f'when : "{arc.when}";')
                for kind in POWER_TABLES:
                    _render_table(text, kind, "power", getattr(arc, kind), units, units.energy)

    with text.group("internal_power ()"):
        text.put(f'related_pin : "{related}";')
        for kind in POWER_TABLES:
            _render_table(text, kind, "power", _slowest([getattr(arc, kind) for arc in arcs]), units, units.energy)


def _render_table(text: _Text, kind: str, template: str, table: Table, units: _Units, unit: float) -> None:
    with text.group(f'{kind} ("{_template_name(template, table.slews, table.loads, units)}")'):
        text.put(f'index_1 ("{_row(table.slews, units.time)}");')
        text.put(f'index_2 ("{_row(table.loads, units.capacitance)}");')
        rows_text = [f'"{_row(row, unit)}"' for row in table.values]
        text.put(f"values ({rows_text[0]}, \\")
        for row_text in rows_text[1:-1]:
            text.put(f"{INDENT * 4}{row_text}, \\")
        text.put(f"{INDENT * 4}{rows_text[-1]});")


def _row(values: Sequence[float], unit: float) -> str:
    return ", ".join(_number(v / unit) for v in values)


def _slowest(tables: list[Table]) -> Table:
    stack = np.array([table.values for table in tables], dtype=float)
    worst = stack.max(axis=0)
    first = tables[0]
    return Table(first.slews, first.loads, tuple(tuple(float(v) for v in row) for row in worst))


def _sdf_cond(when: str) -> str:
    terms = []
    for negated, name in _literals(when):
        terms.append(f"{name} == 1'b{0 if negated else 1}")
    return "(" + " && ".join(terms) + ")"


def _literals(when: str, where: str = "") -> list[tuple[bool, str]]:
    literals = []
    for part in when.split("&"):
        match = LITERAL.fullmatch(part)
        if match is None:
            raise LibertyError(f"{where}: side state {when!r} is not a conjunction of pins and negated pins")
        literals.append((match.group(1) == "!", match.group(2)))
    return literals


# Input checks

def _check_name(name: str, what: str) -> None:
    if not isinstance(name, str) or IDENTIFIER.fullmatch(name) is None:
        raise LibertyError(f"{what} {name!r} is not a Liberty identifier")


def _check_finite(value: float, what: str) -> None:
    if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
        raise LibertyError(f"{what} is {value!r}, not a finite number")


def _check_positive(value: float, what: str) -> None:
    _check_finite(value, what)
    if value <= 0:
        raise LibertyError(f"{what} is {value!r}, not positive")


def _check_library(library: Library) -> None:
    _check_name(library.name, "library name")
    _check_name(library.corner, "corner")
    if PLAIN_TEXT.fullmatch(library.comment) is None or '"' in library.comment or "\\" in library.comment:
        raise LibertyError("comment must be one line of printable ASCII without quotes or backslashes")
    _check_positive(library.process, "nom_process")
    _check_positive(library.voltage, "nom_voltage")
    _check_finite(library.temperature, "nom_temperature")
    _check_header(library.header)

    supplies = set()
    for supply, volts in library.voltage_map:
        _check_name(supply, "voltage_map name")
        _check_finite(volts, f"voltage of {supply}")
        if supply in supplies:
            raise LibertyError(f"voltage_map names {supply} twice")
        supplies.add(supply)

    if not library.cells:
        raise LibertyError(f"library {library.name} has no cells")
    names = set()
    for cell in library.cells:
        if cell.name in names:
            raise LibertyError(f"cell {cell.name} appears twice")
        names.add(cell.name)
        _check_cell(cell, supplies)


def _check_header(header: Header) -> None:
    for attribute in THRESHOLDS:
        value = getattr(header, attribute)
        _check_finite(value, attribute)
        if not 0 <= value <= 100:
            raise LibertyError(f"{attribute} is {value!r}, outside 0 to 100")
    for edge in ("rise", "fall"):
        lower = getattr(header, f"slew_lower_threshold_pct_{edge}")
        upper = getattr(header, f"slew_upper_threshold_pct_{edge}")
        if lower >= upper:
            raise LibertyError(f"slew thresholds for {edge} do not rise: {lower!r} then {upper!r}")
    derate = header.slew_derate_from_library
    _check_finite(derate, "slew_derate_from_library")
    if not 0 < derate <= 1:
        raise LibertyError(f"slew_derate_from_library is {derate!r}, outside (0, 1]")
    _Units(header)


def _check_cell(cell: Cell, supplies: set[str]) -> None:
    _check_name(cell.name, "cell name")
    _check_positive(cell.area, f"{cell.name} area")

    # Pins
    names: set[str] = set()
    inputs: set[str] = set()
    outputs: dict[str, Pin] = {}
    for pin in cell.pins:
        _check_name(pin.name, f"{cell.name} pin")
        if pin.name in names:
            raise LibertyError(f"{cell.name}: pin {pin.name} appears twice")
        names.add(pin.name)
        if pin.direction == "input":
            _check_positive(pin.rise_capacitance, f"{cell.name}/{pin.name} rise_capacitance")
            _check_positive(pin.fall_capacitance, f"{cell.name}/{pin.name} fall_capacitance")
            inputs.add(pin.name)
        elif pin.direction == "output":
            outputs[pin.name] = pin
        else:
            raise LibertyError(f"{cell.name}/{pin.name}: direction {pin.direction!r} is neither input nor output")
    for pin in outputs.values():
        if not pin.function:
            raise LibertyError(f"{cell.name}/{pin.name}: output without function")
        _check_expression(pin.function, inputs, f"{cell.name}/{pin.name} function")
        _check_finite(pin.max_capacitance, f"{cell.name}/{pin.name} max_capacitance")
        if pin.max_capacitance < 0:
            raise LibertyError(f"{cell.name}/{pin.name}: max_capacitance {pin.max_capacitance!r} is negative")

    # Power pins
    pg_names = set()
    for pg_pin in cell.power_pins:
        _check_name(pg_pin.name, f"{cell.name} pg_pin")
        if pg_pin.name in pg_names or pg_pin.name in names:
            raise LibertyError(f"{cell.name}: pin {pg_pin.name} appears twice")
        pg_names.add(pg_pin.name)
        if pg_pin.pg_type not in PG_TYPES:
            raise LibertyError(f"{cell.name}/{pg_pin.name}: pg_type {pg_pin.pg_type!r} is not one of {PG_TYPES}")
        if pg_pin.voltage_name not in supplies:
            raise LibertyError(f"{cell.name}/{pg_pin.name}: voltage_name {pg_pin.voltage_name!r} is not in voltage_map")
    for pg_type in ("primary_power", "primary_ground"):
        count = sum(1 for pg_pin in cell.power_pins if pg_pin.pg_type == pg_type)
        if count != 1:
            raise LibertyError(f"{cell.name}: {count} pg_pins of type {pg_type}, expected one")

    # Leakage states
    if not cell.leakage:
        raise LibertyError(f"{cell.name}: no leakage states")
    states = set()
    for when, watts in cell.leakage:
        if when in states:
            raise LibertyError(f"{cell.name}: leakage state {when!r} appears twice")
        states.add(when)
        if when:
            _check_expression(when, inputs, f"{cell.name} leakage state")

        # A static supply current of zero or below can only come from a failed run.
        _check_positive(watts, f"{cell.name} leakage at {when!r}")
    if "" in states and len(states) > 1:
        raise LibertyError(f"{cell.name}: leakage state without when among several states")

    # Arcs
    with_power = {arc.rise_power is not None or arc.fall_power is not None for arc in cell.arcs}
    if len(with_power) > 1:
        raise LibertyError(f"{cell.name}: some arcs carry power tables and some do not")
    for (output, related), arcs in _pin_pairs(cell).items():
        _check_pair(cell.name, output, related, arcs, inputs, outputs, True in with_power)


def _check_expression(expression: str, inputs: set[str], what: str) -> None:
    if EXPRESSION_CHARACTERS.fullmatch(expression) is None:
        raise LibertyError(f"{what} {expression!r} has characters outside a Liberty expression")
    for name in IDENTIFIER.findall(expression):
        if name not in inputs:
            raise LibertyError(f"{what} {expression!r} names {name}, which is not an input pin")
    if expression.count("(") != expression.count(")"):
        raise LibertyError(f"{what} {expression!r} has unbalanced parentheses")


def _check_pair(
    cell_name: str,
    output: str,
    related: str,
    arcs: list[Arc],
    inputs: set[str],
    outputs: dict[str, Pin],
    with_power: bool,
) -> None:
    where = f"{cell_name} {related}->{output}"
    if output not in outputs:
        raise LibertyError(f"{where}: {output} is not an output pin")
    if related not in inputs:
        raise LibertyError(f"{where}: {related} is not an input pin")

    states = set()
    for arc in arcs:
        if arc.sense not in SENSES:
            raise LibertyError(f"{where}: sense {arc.sense!r} is not one of {SENSES}")
        if arc.when in states:
            raise LibertyError(f"{where}: side state {arc.when!r} appears twice")
        states.add(arc.when)
        if len(arcs) > 1 and not arc.when:
            raise LibertyError(f"{where}: side state without when among several states")
        if arc.when:
            sides = [name for _, name in _literals(arc.when, where)]
            if len(set(sides)) != len(sides):
                raise LibertyError(f"{where}: side state {arc.when!r} names a pin twice")
            for name in sides:
                if name not in inputs or name == related:
                    raise LibertyError(f"{where}: side state {arc.when!r} names {name}, which is not a side input")

    # Tables of one pin pair share one index
    kinds = DELAY_TABLES + POWER_TABLES if with_power else DELAY_TABLES
    first = arcs[0].cell_rise
    for arc in arcs:
        for kind in kinds:
            table = getattr(arc, kind)
            what = f"{where} {kind} at {arc.when!r}"
            if table is None:
                raise LibertyError(f"{what}: table missing")
            _check_table(table, what, positive=kind in TRANSITION_TABLES)
            if tuple(table.slews) != tuple(first.slews) or tuple(table.loads) != tuple(first.loads):
                raise LibertyError(f"{what}: index differs from the other tables of {related}->{output}")

    # A max_capacitance past the largest load would let the STA extrapolate
    # beyond what was measured.
    largest = first.loads[-1]
    limit = outputs[output].max_capacitance
    if not 0 < limit <= largest * (1 + UNIT_TOLERANCE):
        raise LibertyError(f"{where}: max_capacitance {limit!r} is not within the table loads up to {largest!r}")


def _check_table(table: Table, what: str, positive: bool) -> None:
    if not isinstance(table, Table):
        raise LibertyError(f"{what}: not a table")
    for axis, index in (("slews", table.slews), ("loads", table.loads)):
        if len(index) < 2:
            raise LibertyError(f"{what}: {axis} index has {len(index)} points, at least two are needed")
        for value in index:
            _check_finite(value, f"{what} {axis} index entry")
            if value < 0:
                raise LibertyError(f"{what}: {axis} index entry {value!r} is negative")
        if any(b <= a for a, b in zip(index, index[1:])):
            raise LibertyError(f"{what}: {axis} index does not rise strictly")
    if len(table.values) != len(table.slews):
        raise LibertyError(f"{what}: {len(table.values)} rows for {len(table.slews)} slews")
    for row in table.values:
        if len(row) != len(table.loads):
            raise LibertyError(f"{what}: a row has {len(row)} entries for {len(table.loads)} loads")
        for value in row:
            _check_finite(value, f"{what} entry")
            if positive and value <= 0:
                raise LibertyError(f"{what}: transition {value!r} is not positive")


# Merge input

CELL_HEAD = re.compile(r'  cell \("([A-Za-z_][A-Za-z0-9_]*)"\) \{')
LIBRARY_HEAD = re.compile(r'library \("([A-Za-z_][A-Za-z0-9_]*)"\) \{')
TEMPLATE_NAME = re.compile(r"(delay|power)_template_([1-9][0-9]*)x([1-9][0-9]*)_([0-9a-f]{%d})" % TEMPLATE_DIGEST)
TEMPLATE_HEAD = re.compile(r"  (?:lu_table_template|power_lut_template) \((" + TEMPLATE_NAME.pattern + r")\) \{")
TEMPLATE_KINDS = {"lu_table_template": "delay", "power_lut_template": "power"}
KEYWORD = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*)")


def _split(text: str, path: Path) -> tuple[list[str], list[tuple[str, list[str]]]]:
    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if not lines or LIBRARY_HEAD.fullmatch(lines[0]) is None:
        raise LibertyError(f"{path}: does not open with a library group")
    if len(lines) < 2 or lines[-1] != "}":
        raise LibertyError(f"{path}: library group is not closed on the last line")

    body = lines[1:-1]
    depths = _layout(body, path)
    start = next((k for k, line in enumerate(body) if depths[k] == 0 and CELL_HEAD.fullmatch(line)), None)
    if start is None:
        raise LibertyError(f"{path}: no cell group")

    cells: list[tuple[str, list[str]]] = []
    k = start
    while k < len(body):
        match = CELL_HEAD.fullmatch(body[k])
        if match is None:
            raise LibertyError(f"{path}: line {k + 2} follows the cells but is no cell group: {body[k]!r}")
        end = next((e for e in range(k + 1, len(body)) if depths[e] == 0), len(body))
        cells.append((match.group(1), body[k:end]))
        k = end
    return body[:start], cells


def _layout(body: list[str], path: Path) -> list[int]:
    depths = []
    depth = 0
    continued = False
    for k, line in enumerate(body):
        depths.append(depth)
        stripped = line.strip()
        leading = len(line) - len(line.lstrip(" "))
        if continued:
            if not stripped.startswith('"'):
                raise LibertyError(f"{path}: unparsed line {k + 2}: {line!r}")
        elif stripped == "}":
            depth -= 1
            if depth < 0 or leading != len(INDENT) * (depth + 1):
                raise LibertyError(f"{path}: misplaced brace on line {k + 2}")
        elif leading != len(INDENT) * (depth + 1):
            raise LibertyError(f"{path}: unparsed line {k + 2}: {line!r}")
        elif stripped.endswith(" {"):
            depth += 1
        elif not (stripped.endswith(";") or stripped.endswith(", \\")):
            raise LibertyError(f"{path}: unparsed line {k + 2}: {line!r}")
        continued = stripped.endswith(", \\")
    if depth != 0 or continued:
        raise LibertyError(f"{path}: a group is not closed before the end of the library")
    return depths


def _header_parts(header: list[str], path: Path) -> tuple[list[str], list[int], dict[str, list[str]]]:
    depths = _layout(header, path)
    rest: list[str] = []
    numbers: list[int] = []
    templates: dict[str, list[str]] = {}
    k = 0
    while k < len(header):
        keyword = KEYWORD.match(header[k])
        if depths[k] > 0 or keyword is None or keyword.group(1) not in TEMPLATE_KINDS:
            rest.append(header[k])
            numbers.append(k + 2)
            k += 1
            continue

        match = TEMPLATE_HEAD.fullmatch(header[k])
        if match is None or match.group(2) != TEMPLATE_KINDS[keyword.group(1)]:
            raise LibertyError(f"{path}: line {k + 2} is no template named after its kind and size: {header[k]!r}")
        template_name = match.group(1)
        if template_name in templates:
            raise LibertyError(f"{path}: template {template_name} appears twice")
        end = next((e for e in range(k + 1, len(header)) if depths[e] == 0), len(header))
        templates[template_name] = header[k:end]
        k = end

    # A header that ends early differs at the first cell
    numbers.append(len(header) + 2)
    return rest, numbers, templates


def _template_order(name: str) -> tuple[int, int, int, str]:
    kind, _, size, digest = name.split("_")
    rows, columns = size.split("x")
    return ("delay", "power").index(kind), int(rows), int(columns), digest


def _first_difference(first: list[str], second: list[str]) -> int:
    for k, (a, b) in enumerate(zip(first, second)):
        if a != b:
            return k
    return min(len(first), len(second))
