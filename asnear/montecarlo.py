"""Monte Carlo of per-transistor threshold shifts in the paper bench."""

import dataclasses
import hashlib

import numpy as np

from . import deck as decks
from . import engine, paper, stats, vth
from .arcs import arcs as arcs_of
from .direct import DirectError
from .kits import kit
from .paths import RUN_FOLDER

RERUNS = 3
MOST_SAMPLES = 1000


@dataclasses.dataclass
class Outcome:
    """Every sample of one cell at one condition."""

    rows: dict  # {sample index: [paper.Row]}
    reruns: dict  # {sample index: reruns it needed}
    failed: dict  # {sample index: what stayed wrong}; a wrong static level is a functional failure
    unsettled: dict  # {sample index: what stayed unsettled}
    period: float
    source_slew: float
    nominal: tuple = ()  # paper.Row of the nominal cell
    dwell: tuple = ()  # the nominal cell's moves per dwell doubling, as shares of the arc bound


def level_problem(problem):
    return "not at its level" in problem


def run(cell, process, condition, samples, cores=1, folder=RUN_FOLDER, cache=None, shifts=None):
    """Outcome of samples 0 .. samples - 1; shifts(index) -> {instance: volts} replaces the drawn shifts."""
    info = kit(cell.kit)
    header = info.header()
    nominal, period, _, source_slew, dwell = paper.nominal(cell, process, condition, cores, folder, cache)
    circuit = decks.paper_circuit(cell, process)
    steps = decks.sequence(cell, arcs_of(cell))
    loaded = vth.loaded(cell, circuit, cores, folder, cache)

    # every geometry's nominal Vth and gain at this condition in one run on this pool, before the draws ask for them
    vth.extract_gains([vth.geometry(cell.kit, device) for device in cell.transistors], process, condition.temp, cores, folder, cache)
    draw = shifts or (lambda index: vth.shifts(cell, index))

    outcome = Outcome({}, {}, {}, {}, period, source_slew, tuple(nominal), dwell)
    waiting, last = {index: period for index in range(samples)}, {}
    for attempt in range(RERUNS + 1):
        order = sorted(waiting)
        built = []
        for index in order:
            deck, timing = decks.paper_deck(cell, steps, condition, source_slew, waiting[index], header)
            alters = deck.alters + vth.alters(loaded, draw(index), cell, process, condition.temp)
            built.append((engine.Deck(deck.commands, deck.values, alters), timing))
        (results,) = engine.run([(circuit, [deck for deck, _ in built])], cores, folder, cache)
        still = {}
        for index, (_, timing), result in zip(order, built, results, strict=True):
            rows, problems = paper.read(cell, steps, timing, result, condition, header)
            if problems:
                still[index], last[index] = waiting[index] * 2, problems
            else:
                outcome.rows[index], outcome.reruns[index] = rows, attempt
        waiting = still
        if not waiting:
            break
    for index in waiting:
        problems = last[index]
        if any(level_problem(problem) for problem in problems):
            outcome.failed[index] = problems[0]
        else:
            outcome.unsettled[index] = problems[0]
    return outcome


def seed_of(*words):
    return int.from_bytes(hashlib.sha256("/".join(str(word) for word in words).encode()).digest()[:8], "big")


def table(cell, corner, outcome):
    """Per arc and output edge: the statistics of delay over the settled samples, with the counts, the delays by
    sample index and the mean slew at the cell's input pin."""
    found, inputs = {}, {}
    # by sample index, so that the bootstrap and the stored delays do not follow the order of the reruns
    for index in sorted(outcome.rows):
        for row in outcome.rows[index]:
            found.setdefault((row.arc, row.edge), []).append(row.delay)
            inputs.setdefault((row.arc, row.edge), []).append(row.input_slew)
    if not found:
        raise DirectError(f"{cell.name}: no sample settled at {corner}")
    entries = []
    for (arc, edge), delays in sorted(found.items()):
        summary = stats.summary(delays, seed_of(cell.kit, cell.name, corner, arc, edge))
        entries.append({"arc": arc, "edge": edge, "summary": summary, "delays": delays,
                        "input_slew": float(np.mean(inputs[(arc, edge)]))})
    return entries
