"""Logic check: the nominal cell through every input vector in the paper bench."""

import dataclasses
import itertools

from . import deck as decks
from . import engine
from .paths import RUN_FOLDER

FIRST_PERIOD = 2e-9
DOUBLINGS = 12  # 2 ns to 8 us: sky130 cells at 0.60 V take hundreds of ns an edge


class LogicError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Verdict:
    cell: str
    process: str
    condition: decks.Condition
    passed: bool
    period: float
    rows: tuple  # (vector, {output: (expected, measured volts)})
    failure: str = ""

    def text(self):
        lines = [f"{self.cell} at {self.process} {self.condition.vdd:g} V {self.condition.temp:g} C: "
                 + ("pass" if self.passed else f"FAIL {self.failure}")]
        for vector, outputs in self.rows:
            levels = " ".join(f"{pin}={level}" for pin, level in vector.items())
            shown = " ".join(f"{pin}={expected} ({volts:.4g} V)" for pin, (expected, volts) in outputs.items())
            lines.append(f"  {levels} -> {shown}")
        return "\n".join(lines)


def vectors(cell):
    """Every input vector in Gray-code order, so that one input moves at a time."""
    count = len(cell.inputs)
    found = []
    for index in range(2 ** count):
        gray = index ^ (index >> 1)
        found.append({pin: (gray >> (count - 1 - position)) & 1 for position, pin in enumerate(cell.inputs)})
    return found


def steps_of(cell):
    steps, previous = [], None
    for vector in vectors(cell):
        moved = () if previous is None else tuple(pin for pin in cell.inputs if vector[pin] != previous[pin])
        steps.append(decks.Step(tuple(vector.items()), moved))
        previous = vector
    return steps


def judge(cell, steps, values, vdd):
    """(rows, wrong): measured end levels against the function, each within 10% of the swing from its rail."""
    rows, wrong = [], []
    for index, step in enumerate(steps):
        expected = cell.evaluate(step.vector)
        outputs = {}
        for output in cell.outputs:
            name = f"lvl_{index}_{decks.node(output)}"
            if name not in values:
                raise LogicError(f"{cell.name}: no level measured for {name}")
            volts = values[name]
            outputs[output] = (expected[output], volts)
            if abs(volts - expected[output] * vdd) > decks.RAIL_BAND * vdd:
                wrong.append((index, output))
        rows.append((step.vector, outputs))
    return rows, wrong


def check(cell, process, condition, header, cores=1, folder=None, cache=None, period=FIRST_PERIOD):
    """Runs the cell through every vector; a wrong level is retried with doubled steps before it fails."""
    circuit = decks.paper_circuit(cell, process)
    steps = steps_of(cell)
    source_slew = period / 100
    for attempt in range(DOUBLINGS + 1):
        # the end levels alone: an input edge that a short step leaves unfinished must not fail the run before
        # the levels are judged and the step doubled
        deck, timing = decks.paper_deck(cell, steps, condition, source_slew, period, header, timed=False)
        (result,), = engine.run([(circuit, [deck])], cores, folder or RUN_FOLDER, cache)
        if not result.ok:
            raise LogicError(f"{cell.name} at {process} {condition.vdd:g} V {condition.temp:g} C: the logic check did not run "
                             f"(ngspice: {result.failure})")
        rows, wrong = judge(cell, steps, result.values, condition.vdd)
        if not wrong:
            return Verdict(cell.name, process, condition, True, period, tuple(rows))
        period *= 2
    where = ", ".join(f"{output} at vector {index}" for index, output in wrong)
    return Verdict(cell.name, process, condition, False, period / 2, tuple(rows), f"wrong static level: {where}")


def all_vectors_visited(cell):
    seen = {tuple(step.vector.values()) for step in steps_of(cell)}
    return seen == set(itertools.product((0, 1), repeat=len(cell.inputs)))
