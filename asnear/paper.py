"""Nominal delays of every arc and edge in the paper bench (driving inverters, fanout-4 load)."""

import dataclasses
import typing

from . import deck as decks
from . import engine
from .arcs import arcs as arcs_of
from .direct import DirectError, doubled, slew_index
from .kits import kit
from .paths import RUN_FOLDER

FIRST_PERIOD = 2e-9
DOUBLINGS = 14  # 2 ns to 33 us, enough for sky130 xor2_1 at 0.60 V into inv_4


@dataclasses.dataclass(frozen=True)
class Row:
    arc: str
    edge: str  # of the output
    delay: float
    slew: float
    input_slew: float  # at the cell's pin, as its driver shapes it, with the slowest history's delay
    monotonic: bool = True


def read(cell, steps, timing, result, condition, header):
    """(rows, problems) of one paper-bench run; each arc edge takes the slowest of its histories."""
    if not result.ok and not decks.measures_only(result):
        raise DirectError(f"{cell.name}: ngspice failed: {result.failure}")
    timed, problems = decks.edges_of(cell, steps, timing, result.values, condition.vdd)
    slowest = {}
    for index, (delay, slew, monotonic) in timed.items():
        arc = steps[index].arc
        edge = "rise" if cell.evaluate(steps[index].vector)[arc.output] else "fall"
        near, far = (result.values.get(f"in_{name}_{index}") for name in ("near", "far"))
        if near is None or far is None or not far > near:
            problems.append(f"step {index}: the input pin {arc.related} did not pass its slew thresholds in order")
            continue
        derate = header.slew_derate_from_library
        row = Row(arc.name, edge, delay, slew / derate, (far - near) / derate, monotonic)
        before = slowest.get((arc.name, edge))
        if before is not None:
            later = row if delay > before.delay else before
            row = Row(arc.name, edge, later.delay, max(row.slew, before.slew), later.input_slew, monotonic and before.monotonic)
        slowest[(arc.name, edge)] = row
    return list(slowest.values()), problems


class Nominal(typing.NamedTuple):
    rows: list
    period: float  # the step, after its settling and dwell doublings
    doublings: int  # until every edge settled
    source_slew: float
    dwell: tuple  # largest move of a timed edge when the step doubled, as a share of the arc bound, per doubling


def nominal(cell, process, condition, cores=1, folder=RUN_FOLDER, cache=None):
    """The nominal cell's rows. The step doubles until every edge settles, then until no timed edge moves by a tenth
    of its arc bound when the step doubles once more (direct.doubled)."""
    info = kit(cell.kit)
    header = info.header()
    circuit = decks.paper_circuit(cell, process)
    steps = decks.sequence(cell, arcs_of(cell))
    source_slew = slew_index(info)[0]

    def walk(period):
        deck, timing = decks.paper_deck(cell, steps, condition, source_slew, period, header)
        (result,), = engine.run([(circuit, [deck])], cores, folder, cache)
        return read(cell, steps, timing, result, condition, header)

    # settling
    period = FIRST_PERIOD
    for doublings in range(DOUBLINGS + 1):
        rows, problems = walk(period)
        if not problems:
            break
        period *= 2
    else:
        raise DirectError(f"{cell.name}: paper bench unsettled after {DOUBLINGS} doublings ({problems[0]})")

    # dwell
    def measure(step):
        found, problems = walk(step)
        if problems:
            raise DirectError(f"{cell.name}: paper bench unsettled at twice a settled step ({problems[0]})")
        return found, edge_values(found)
    rows, period, moves = doubled(measure, period, f"{cell.name}, paper bench", (rows, edge_values(rows)))
    return Nominal(rows, period, doublings, source_slew, tuple(moves))


def arc_steps(cell, arc, start):
    """The start vector of an arc edge, with the related pin at start, and the step that times the edge out of it."""
    return [decks.Step(tuple((pin, arc.levels(start)[pin]) for pin in cell.inputs), ()),
            decks.Step(tuple((pin, arc.levels(1 - start)[pin]) for pin in cell.inputs), (arc.related,), arc)]


def from_operating_point(cell, process, condition, found, cores=1, folder=RUN_FOLDER, cache=None):
    """Rows of every arc edge started from the DC operating point of its start vector, each in a deck of its own at the
    step of found (a Nominal): the limit of an endless hold, against which the walk's figures can be set."""
    header = kit(cell.kit).header()
    circuit = decks.paper_circuit(cell, process)
    built = []
    for arc in arcs_of(cell):
        for start in (0, 1):
            steps = arc_steps(cell, arc, start)
            built.append((steps, *decks.paper_deck(cell, steps, condition, found.source_slew, found.period, header)))
    (results,) = engine.run([(circuit, [deck for _, deck, _ in built])], cores, folder, cache)
    rows = []
    for (steps, _, timing), result in zip(built, results, strict=True):
        found_rows, problems = read(cell, steps, timing, result, condition, header)
        if problems:
            raise DirectError(f"{cell.name}: a start from the operating point is unsettled ({problems[0]})")
        rows += found_rows
    return rows


def edge_values(rows):
    return {(row.arc, row.edge): (row.delay, row.slew) for row in rows}
