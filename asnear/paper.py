"""Nominal delays of every arc and edge in the paper bench (driving inverters, fanout-4 load)."""

import dataclasses

from . import deck as decks
from . import engine
from .arcs import arcs as arcs_of
from .direct import DirectError, slew_index
from .kits import kit
from .paths import RUN_FOLDER

FIRST_PERIOD = 2e-9
DOUBLINGS = 10
SETTLE_SLEWS = 3


@dataclasses.dataclass(frozen=True)
class Row:
    arc: str
    edge: str  # of the output
    delay: float
    slew: float


def read(cell, steps, timing, result, condition, header):
    """(rows, problems) of one paper-bench run."""
    if not result.ok and not (result.failed_measures and result.failure.startswith("measure")):
        raise DirectError(f"{cell.name}: ngspice failed: {result.failure}")
    values, vdd, rows, problems = result.values, condition.vdd, [], []
    for index, step in enumerate(steps):
        expected = cell.evaluate(step.vector)
        for output in cell.outputs:
            level = values.get(f"lvl_{index}_{decks.node(output)}")
            if level is None or abs(level - expected[output] * vdd) > decks.RAIL_BAND * vdd:
                problems.append(f"{output} not at its level after step {index}")
        if step.arc is None:
            continue
        names = [f"delay_{index}", f"slew_{index}", f"far_{index}"]
        if any(name not in values for name in names):
            problems.append(f"step {index}: the output did not cross its thresholds")
            continue
        delay, slew, far = (values[name] for name in names)
        if far + SETTLE_SLEWS * slew > timing.end(index):
            problems.append(f"step {index}: the output settled too late")
        edge = "rise" if expected[step.arc.output] else "fall"
        rows.append(Row(step.arc.name, edge, delay, slew / header.slew_derate_from_library))
    return rows, problems


def nominal(cell, process, condition, cores=1, folder=RUN_FOLDER, cache=None):
    """(rows, step period, doublings) for the nominal cell."""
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
            return rows, period, doublings
        period *= 2
    raise DirectError(f"{cell.name}: paper bench unsettled after {DOUBLINGS} doublings ({problems[0]})")
