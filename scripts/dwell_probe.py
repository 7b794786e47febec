"""Hold dependence of arc edges in the paper bench.

  operating-point CELL CORNER: each arc edge of the nominal walk at the dwell rule's step, against a start from the
      operating point of its start vector
  samples CELL CORNER ARC EDGE: the move of the arc edge per doubling of the hold, over Monte Carlo samples, after a
      pulse on its related pin (the start vector held for each of --holds), with the mean and sigma/mean at each hold;
      --vary-bench draws the driving inverters and the load as well, from a seed of their own
  energy CELL CORNER --point SLEW LOAD --settle SECONDS: the table bench's energy of every arc edge at one point, at the
      settle time and three doublings of it
  table CELL CORNER --settle SECONDS: the largest moves of delay and slew at the dwell rule's probes of the first grid,
      for three doublings of the settle time
"""

import argparse
import math
import sys

import numpy as np

from asnear import cells, corners, direct, engine, paper, vth
from asnear import deck as decks
from asnear.arcs import arcs as arcs_of
from asnear.direct import bound
from asnear.kits import kit
from asnear.paths import RUN_FOLDER


def edge_of(cell, arc, start):
    return "rise" if cell.evaluate(arc.levels(1 - start))[arc.output] else "fall"


def timed(cell, steps, timing, result, condition):
    found, problems = decks.edges_of(cell, steps, timing, result.values, condition.vdd)
    if problems or not result.ok:
        raise SystemExit(f"{cell.name}: {problems[0] if problems else result.failure}")
    return found[len(steps) - 1]


def operating_point(cell, corner, cores):
    condition = decks.Condition(corner.vdd, corner.temp)
    found = paper.nominal(cell, corner.process, condition, cores, RUN_FOLDER, engine.cache_folder())
    walk = {(row.arc, row.edge): row for row in found.rows}
    print(f"{cell.name} at {corner.name}, step {found.period:.3g} s: walk against the operating point of the start vector")
    print("| arc | edge | walk delay ps | from the operating point ps | share of bound | walk slew ps | from the operating point ps | share of bound |")
    print("|---|---|---|---|---|---|---|---|")
    for row in paper.from_operating_point(cell, corner.process, condition, found, cores, RUN_FOLDER, engine.cache_folder()):
        held = walk[(row.arc, row.edge)]
        print(f"| {row.arc} | {row.edge} | {held.delay * 1e12:.1f} | {row.delay * 1e12:.1f} | {(row.delay - held.delay) / bound(row.delay):+.3f} | "
              f"{held.slew * 1e12:.1f} | {row.slew * 1e12:.1f} | {(row.slew - held.slew) / bound(row.slew):+.3f} |")


BENCH_SEED = 20261221
BLOCK = 200


def bench_shifts(cell, circuit, corner, cores):
    """A function of the sample index giving alters that shift every transistor of the bench cells, which the
    product keeps nominal, by the sampler's sigma and gain."""
    info = kit(cell.kit)
    devices = {}
    for instance, part in [(f"xdrive_{decks.node(pin)}", info.driver) for pin in cell.inputs] + \
                          [(f"xload_{decks.node(pin)}", info.fanout) for pin in cell.outputs]:
        for device in cells.cell(info.cell_name(part)).transistors:
            devices[f"{instance}.{device.name}"] = (vth.device_path(cell.kit, f"{instance}.{device.name}", device.model), device)
    present = vth.read_delvto(circuit, {name: path for name, (path, _) in devices.items()}, cores, RUN_FOLDER, engine.cache_folder())
    generator = np.random.Generator(np.random.PCG64(BENCH_SEED))
    draws = generator.standard_normal((100000, len(devices)))

    def alters(index):
        found = []
        for column, (name, (path, device)) in enumerate(sorted(devices.items())):
            shift = vth.sigma(cell.kit, device) * draws[index, column]
            found.append((path, "delvto", vth.delvto(vth.geometry(cell.kit, device), present[name], shift, corner.process, corner.temp)))
        return tuple(found)
    return alters


def samples(cell, corner, arc_name, edge, holds, count, cores, vary_bench=False):
    condition = decks.Condition(corner.vdd, corner.temp)
    header = kit(cell.kit).header()
    arc = next((arc for arc in arcs_of(cell) if arc.name == arc_name), None)
    if arc is None:
        raise SystemExit(f"{cell.name} has no arc {arc_name!r}")
    start = next((level for level in (0, 1) if edge_of(cell, arc, level) == edge), None)
    circuit = decks.paper_circuit(cell, corner.process)
    loaded = vth.loaded(cell, circuit, cores, RUN_FOLDER, engine.cache_folder())
    vth.extract_gains([vth.geometry(cell.kit, device) for device in cell.transistors], corner.process, corner.temp, cores, RUN_FOLDER,
                      engine.cache_folder())
    source_slew = paper.slew_index(kit(cell.kit))[0]

    # the related pin pulses into the start vector, which is then held for the hold
    held, timed_step = paper.arc_steps(cell, arc, start)
    steps = [decks.Step(timed_step.levels, ()), decks.Step(held.levels, (arc.related,)), timed_step]
    extra = bench_shifts(cell, circuit, corner, cores) if vary_bench else (lambda index: ())
    jobs, keys = [], []
    for index in range(-1, count):
        drawn = {} if index < 0 else vth.shifts(cell, index)
        alters = vth.alters(loaded, drawn, cell, corner.process, corner.temp) + (() if index < 0 else extra(index))
        for hold in holds:
            deck, timing = decks.paper_deck(cell, steps, condition, source_slew, hold, header)
            jobs.append((engine.Deck(deck.commands, deck.values, deck.alters + alters), timing))
            keys.append((index, hold))
    (results,) = engine.run([(circuit, [deck for deck, _ in jobs])], cores, RUN_FOLDER, engine.cache_folder())
    delays = {}
    for key, (_, timing), result in zip(keys, jobs, results):
        delays[key] = timed(cell, steps, timing, result, condition)[0]
    doublings = math.log2(holds[1] / holds[0])
    moves = np.array([abs(delays[(index, holds[1])] - delays[(index, holds[0])]) / doublings / bound(delays[(index, holds[1])])
                      for index in range(count)])
    nominal = abs(delays[(-1, holds[1])] - delays[(-1, holds[0])]) / doublings / bound(delays[(-1, holds[1])])
    print(f"{cell.name} at {corner.name}, {arc_name} {edge}, holds {holds[0]:.3g} and {holds[1]:.3g} s: move per doubling as a "
          f"share of the bound, nominal {nominal:.3f}; {count} samples: median {np.median(moves):.3f}, 90% {np.quantile(moves, 0.9):.3f}, "
          f"largest {moves.max():.3f}, {np.mean(moves >= 0.1):.1%} at 0.1 or more")
    for hold in holds:
        values = np.array([delays[(index, hold)] for index in range(count)])
        blocks = ", ".join(f"{block.mean() * 1e12:.1f}" for block in np.array_split(values, max(1, count // BLOCK)))
        print(f"  hold {hold:.3g} s: mean {values.mean() * 1e12:.1f} ps, sigma/mean {values.std(ddof=1) / values.mean():.4f}"
              + (", bench cells drawn too" if vary_bench else "") + f"; means of blocks of {BLOCK} samples {blocks} ps")


def energy(cell, corner, point, settle, cores):
    condition = decks.Condition(corner.vdd, corner.temp)
    bench = direct.Bench(cell, corner.process, condition, kit(cell.kit).header(), cores, RUN_FOLDER, engine.cache_folder())
    settles = [settle * 2 ** doubling for doubling in range(4)]
    found = [bench.run([point], time)[point] for time in settles]
    print(f"{cell.name} at {corner.name}, {point[0]:.4g} s into {point[1]:.4g} F: energy in fJ at settle times "
          + ", ".join(f"{time:.3g} s" for time in settles))
    worst = 0.0
    for number, arc in enumerate(bench.arcs):
        for rising in (True, False):
            values = [entry.edges[(number, rising)].energy for entry in found]
            worst = max(worst, abs(values[1] - values[0]) / abs(values[0]))
            print(f"  {arc.name} {'rise' if rising else 'fall'}: " + ", ".join(f"{value * 1e15:.4f}" for value in values))
    print(f"  largest change over the first doubling: {worst:.2%}")


def table(cell, corner, settle, cores):
    condition = decks.Condition(corner.vdd, corner.temp)
    info = kit(cell.kit)
    bench = direct.Bench(cell, corner.process, condition, info.header(), cores, RUN_FOLDER, engine.cache_folder())
    _, slews, loads, _ = direct.first_grid(bench, info, cores)
    probes = direct.dwell_probes(slews, loads)
    runs = [bench.run(probes, settle * 2 ** doubling) for doubling in range(4)]
    for doubling in range(3):
        moves = []
        for point in probes:
            short, long = direct.table_values(runs[doubling][point]), direct.table_values(runs[doubling + 1][point])
            for (number, rising), values in short.items():
                for which, quantity in enumerate(("delay", "slew")):
                    after = long[(number, rising)][which]
                    moves.append((abs(after - values[which]) / bound(after), point, bench.arcs[number].name,
                                  "rise" if rising else "fall", quantity, values[which], after))
        print(f"{cell.name} at {corner.name}, settle {settle * 2 ** doubling:.3g} s against twice it, largest moves:")
        for move, point, arc, edge, quantity, before, after in sorted(moves, reverse=True)[:4]:
            print(f"  {move:.3f} at {point[0]:.3g} s into {point[1]:.3g} F: {arc} {edge} {quantity}, "
                  f"{before * 1e12:.2f} to {after * 1e12:.2f} ps")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0], formatter_class=argparse.RawDescriptionHelpFormatter,
                                     epilog=__doc__)
    parser.add_argument("mode", choices=("operating-point", "samples", "energy", "table"))
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("arc", nargs="?")
    parser.add_argument("edge", nargs="?", choices=("rise", "fall"))
    parser.add_argument("--holds", type=float, nargs=2, default=(100e-9, 400e-9), metavar=("SHORT", "LONG"))
    parser.add_argument("--count", type=int, default=200)
    parser.add_argument("--cores", type=int, default=1)
    parser.add_argument("--vary-bench", action="store_true")
    parser.add_argument("--point", type=float, nargs=2, metavar=("SLEW", "LOAD"))
    parser.add_argument("--settle", type=float)
    arguments = parser.parse_args(argv)
    cell = cells.cell(arguments.cell)
    corner = corners.parse(cell.kit, arguments.corner)
    if arguments.mode == "operating-point":
        operating_point(cell, corner, arguments.cores)
    elif arguments.mode == "table":
        if not arguments.settle:
            parser.error("table takes --settle")
        table(cell, corner, arguments.settle, arguments.cores)
    elif arguments.mode == "energy":
        if not (arguments.point and arguments.settle):
            parser.error("energy takes --point and --settle")
        energy(cell, corner, tuple(arguments.point), arguments.settle, arguments.cores)
    else:
        if not (arguments.arc and arguments.edge):
            parser.error("samples takes an arc and an edge")
        samples(cell, corner, arguments.arc, arguments.edge, sorted(arguments.holds), arguments.count, arguments.cores,
                arguments.vary_bench)


if __name__ == "__main__":
    sys.exit(main())
