"""Time points of the paper-bench walk of the nominal cell at the settled step and at the step of the dwell rule.

Usage: python scripts/dwell_cost.py CELL CORNER [CELL CORNER ...] [--cores N]
"""

import argparse
import sys
from pathlib import Path

from asnear import cells, corners, engine, paper
from asnear import deck as decks
from asnear.arcs import arcs as arcs_of
from asnear.kits import kit
from asnear.paths import RUN_FOLDER


def points(cell, condition, steps, circuit, source_slew, period, cores):
    deck, _ = decks.paper_deck(cell, steps, condition, source_slew, period, kit(cell.kit).header())
    deck = engine.Deck(deck.commands + ("let points = length(time)",), deck.values + ("points",), deck.alters)
    (result,), = engine.run([(circuit, [deck])], cores, RUN_FOLDER, engine.cache_folder())
    if not result.ok:
        raise SystemExit(f"{cell.name}: {result.failure}")
    return int(result.values["points"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("pairs", nargs="+", metavar="CELL CORNER")
    parser.add_argument("--cores", type=int, default=1)
    arguments = parser.parse_args(argv)
    if len(arguments.pairs) % 2:
        parser.error("cells and corners come in pairs")
    print("| cell | corner | settled step | rule's step | worst move per doubling | time points, settled | time points, rule's |")
    print("|---|---|---|---|---|---|---|")
    for name, corner_name in zip(arguments.pairs[::2], arguments.pairs[1::2]):
        cell = cells.cell(name)
        corner = corners.parse(cell.kit, corner_name)
        condition = decks.Condition(corner.vdd, corner.temp)
        found = paper.nominal(cell, corner.process, condition, arguments.cores, RUN_FOLDER, engine.cache_folder())
        settled = found.period / 2 ** (len(found.dwell) - 1)
        steps = decks.sequence(cell, arcs_of(cell))
        circuit = decks.paper_circuit(cell, corner.process)
        counts = [points(cell, condition, steps, circuit, found.source_slew, period, arguments.cores) for period in (settled, found.period)]
        moves = ", ".join(f"{move:.3f}" for move in found.dwell)
        print(f"| {name} | {corner_name} | {settled:.3g} s | {found.period:.3g} s | {moves} | {counts[0]} | {counts[1]} |", flush=True)


if __name__ == "__main__":
    sys.exit(main())
