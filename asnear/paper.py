"""Nominal delays of every arc and edge in the paper bench (driving inverters, fanout-4 load)."""

import dataclasses

from . import deck as decks
from . import engine
from .arcs import arcs as arcs_of
from .direct import DirectError, slew_index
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
        row = Row(arc.name, edge, delay, slew / header.slew_derate_from_library, monotonic)
        before = slowest.get((arc.name, edge))
        if before is not None:
            row = Row(arc.name, edge, max(delay, before.delay), max(row.slew, before.slew), monotonic and before.monotonic)
        slowest[(arc.name, edge)] = row
    return list(slowest.values()), problems


def nominal(cell, process, condition, cores=1, folder=RUN_FOLDER, cache=None):
    """(rows, step period, doublings, source slew) for the nominal cell."""
    info = kit(cell.kit)
    header = info.header()
    circuit = decks.paper_circuit(cell, process)
    steps = decks.sequence(cell, arcs_of(cell))
    source_slew = slew_index(info)[0]
    period = FIRST_PERIOD
    for doublings in range(DOUBLINGS + 1):
        deck, timing = decks.paper_deck(cell, steps, condition, source_slew, period, header)
        (result,), = engine.run([(circuit, [deck])], cores, folder, cache)
        rows, problems = read(cell, steps, timing, result, condition, header)
        if not problems:
            return rows, period, doublings, source_slew
        period *= 2
    raise DirectError(f"{cell.name}: paper bench unsettled after {DOUBLINGS} doublings ({problems[0]})")
