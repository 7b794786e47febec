"""Time points and error of looser step controls on one cell's table walk, against a tight reference.

Five points of the cell's last direct table (the four corners and one inside), each run with the deck's own
step control, with looser ones, and with reltol 1e-5 and a tenth of the print step as the reference. Prints,
per point and control, the time points and the largest delay and slew difference from the reference over
every arc edge, in ps. Reads build/results/direct/*/*/CELL.json; runs nothing into the cache.

    .venv/bin/python scripts/step_control_sweep.py sky130_fd_sc_hd__xor2_1 [--cores 6]
"""

import argparse
import json
from pathlib import Path

from asnear import cells, direct, engine
from asnear import deck as decks
from asnear.kits import kit

CONTROLS = {
    "deck": [],
    "reltol 1e-3": ["option reltol=1e-3"],
    "trtol 7": ["option trtol=7"],
    "reltol 5e-4, trtol 3": ["option reltol=5e-4 trtol=3"],
    "reltol 1e-3, trtol 7": ["option reltol=1e-3 trtol=7"],
    "trap": ["option method=trap"],
    "reference": ["option reltol=1e-5"],
}


def with_control(deck, name):
    commands = list(deck.commands)
    at = next(index for index, command in enumerate(commands) if command.startswith("tran"))
    tran = commands[at]
    if name == "reference":
        _, step, stop = tran.split()
        tran = f"tran {float(step) / 10:.6g} {stop}"
    commands = commands[:at] + CONTROLS[name] + [tran] + commands[at + 1:] + ["let points = length(time)"]
    return engine.Deck(tuple(commands), deck.values + ("points",), deck.alters)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("--cores", type=int, default=2)
    arguments = parser.parse_args()
    cell = cells.cell(arguments.cell)
    info = kit(cell.kit)
    corner = info.nominal_corner
    header = info.header()
    folder = Path("build/run/step-control")
    bench = direct.Bench(cell, corner.process, decks.Condition(corner.vdd, corner.temp), header, arguments.cores, folder, None)
    found = list(Path("build/results/direct").glob(f"*/{corner.name}/{cell.name}.json"))
    if len(found) != 1:
        raise SystemExit(f"no direct result of {cell.name} at {corner.name}; run asnear direct first")
    table = json.loads(found[0].read_text())
    slews, loads = table["slews"], table["loads"]
    points = [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1]),
              (slews[len(slews) // 2], loads[len(loads) // 2])]
    settle = direct.settle_time(bench.run([(slews[-1], loads[-1])], direct.FIRST_PERIOD, direct.PROBE_DOUBLINGS)[(slews[-1], loads[-1])])
    built = []
    for slew, load in points:
        deck, timing = decks.table_deck(cell, bench.steps, bench.condition, slew, load, bench.period(slew, settle), header)
        built += [(with_control(deck, name), timing, slew, load, name) for name in CONTROLS]
    (results,) = engine.run([(bench.circuit, [entry[0] for entry in built])], arguments.cores, folder, None)
    runs = {}
    for (_, timing, slew, load, name), result in zip(built, results, strict=True):
        point, problems = direct.read_point(cell, bench.steps, timing, result, bench.condition, load, header)
        if problems:
            raise SystemExit(f"{name} at {slew:g} s, {load:g} F: {problems[0]}")
        runs.setdefault((slew, load), {})[name] = (point, int(result.values["points"]))
    print(f"{cell.name} {corner.name}: time points, then largest delay and slew difference from the reference (ps)")
    for (slew, load), by_control in runs.items():
        reference = by_control["reference"][0].edges
        cells_out = []
        for name, (point, count) in by_control.items():
            delay = max(abs(edge.delay - reference[key].delay) for key, edge in point.edges.items())
            slew_error = max(abs(edge.slew - reference[key].slew) for key, edge in point.edges.items())
            cells_out.append(f"{name}: {count}, {delay * 1e12:.2f}, {slew_error * 1e12:.2f}")
        print(f"{slew * 1e12:.0f} ps, {load * 1e15:.2f} fF | " + " | ".join(cells_out))


if __name__ == "__main__":
    main()
