"""Interpolation error of table-bench grids over slew, load and supply, the figures behind the surrogate's training design.

  grid CELL OUT --supplies V,V,... --temps T,T,... [--nodes N]: at each condition the direct rule's slew and load
      ranges with N log-spaced nodes per axis, the dwell rule on every other node, and simulated centres of intervals
      0, 2, N-4 and N-2 on both axes; one JSON record per condition, appended to OUT, so a stopped run resumes
  slew-load OUT: the error of cubic interpolation in log slew and log load at the simulated centres, from every
      node and from the subsets of 5 and 7 nodes, as a share of the arc bound
  supply OUT [--kept V,V,...]: the error of one supply left out at a time and found from its neighbours by a monotone
      cubic in supply, at every node, with the delay over the kit's fanout-4 slew ratio as the interpolated figure;
      with --kept, every other supply found from the kept ones alone
  temperature OUT --kept T,T,... [--drive I,J]: the error at every other temperature, found at the same supply from the
      kept temperatures by the polynomial through them in kelvin; with --drive, each arc edge's figures are divided by
      a drive-current time scale fitted to its value at node (I, J) over the kept temperatures, instead of the inv_1
      slew ratio; with --own, each arc edge's own output slew at the fastest slew of each load node divides both the
      figures and the slew axis, and a node counts only where every kept grid covers its slew over that scale
  predict TRAINING HELD --temps T,T,... [--supplies V,V,...] [--nodes I,I,...]: every grid node and centre of the conditions in HELD predicted from the
      training grids at these temperatures and every supply they share, by a monotone cubic in supply and the
      polynomial in kelvin of each node's figure over the inv_1 slew ratio, then cubic in log slew and log load at the
      point's slew and load over the predicted ratio and load top; --supplies and --nodes take a subset of the
      training supplies and of the grid's node indices on both axes
  rank OUT --temps T,T,...: how well the grids of every condition at these temperatures, each divided by the inv_1
      slew ratio (log slew for slew), are carried by their first singular vectors, at the nodes themselves
"""

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np
import scipy.optimize
from scipy.interpolate import CubicSpline, PchipInterpolator

from asnear import cells, direct, engine
from asnear import deck as decks
from asnear.kits import kit
from asnear.paths import RUN_FOLDER

SPAN = 150


def condition_record(cell, vdd, temp, nodes, cores):
    info = kit(cell.kit)
    bench = direct.Bench(cell, "tt", decks.Condition(vdd, temp), info.header(), cores, RUN_FOLDER, engine.cache_folder())
    scale, slews, loads, first_period = direct.first_grid(bench, info, cores)
    longest, top = slews[-1], loads[-1]
    settle = direct.settle_time(bench.run([(longest, top)], first_period, direct.PROBE_DOUBLINGS)[(longest, top)])
    slews, loads = tuple(np.geomspace(longest / SPAN, longest, nodes)), tuple(np.geomspace(top / SPAN, top, nodes))
    points, settle, moves = direct.dwell(bench, direct.dwell_probes(slews[::2], loads[::2]), settle)
    points |= bench.run([(slew, load) for slew in slews for load in loads if (slew, load) not in points], settle)
    intervals = (0, 2, nodes - 4, nodes - 2)
    centres = [((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2) for i in intervals for j in intervals]
    measured = bench.run(centres, settle)

    def values(point):
        return {f"{number}/{'rise' if rising else 'fall'}": [edge.delay, edge.slew] for (number, rising), edge in point.edges.items()}
    return {"vdd": vdd, "temp": temp, "scale": scale, "slews": list(slews), "loads": list(loads), "settle": settle,
            "dwell": moves, "grid": [[slew, load, values(points[(slew, load)])] for slew in slews for load in loads],
            "centres": [[slew, load, values(measured[(slew, load)])] for slew, load in centres]}


def command_grid(arguments):
    cell = cells.cell(arguments.cell)
    out = Path(arguments.out)
    records = json.loads(out.read_text()) if out.exists() else []
    done = {(record["vdd"], record["temp"]) for record in records}
    for temp in arguments.temps:
        for vdd in arguments.supplies:
            if (vdd, temp) in done:
                continue
            engine.reset_counts()
            started = time.monotonic()
            try:
                record = condition_record(cell, vdd, temp, arguments.nodes, arguments.cores)
            except direct.DirectError as error:
                print(f"{vdd:.2f} V {temp:g} C: {error}", flush=True)
                continue
            record |= {"decks": dict(engine.counts()), "wall_s": time.monotonic() - started}
            records.append(record)
            out.write_text(json.dumps(records))
            print(f"{vdd:.2f} V {temp:g} C: {record['decks']['run']} decks, {record['wall_s']:.1f} s", flush=True)


def grid_values(record, key, field, nodes=None):
    table = {(slew, load): found for slew, load, found in record["grid"]}
    slews, loads = np.array(record["slews"]), np.array(record["loads"])
    if nodes is not None:
        slews, loads = slews[nodes], loads[nodes]
    return slews, loads, np.array([[table[(slew, load)][key][field] for load in loads] for slew in slews])


def bicubic(slews, loads, values, slew, load):
    column = [CubicSpline(np.log(loads), row)(np.log(load)) for row in values]
    return float(CubicSpline(np.log(slews), column)(np.log(slew)))


def share(predicted, measured):
    return abs(predicted - measured) / direct.bound(measured)


def command_slew_load(arguments):
    records = json.loads(Path(arguments.out).read_text())
    count = len(records[0]["slews"])
    subsets = {"every node": None}
    if count == 9:
        subsets |= {"5 nodes": [0, 2, 4, 6, 8], "7 nodes": [0, 1, 2, 4, 6, 7, 8]}
    print("| nodes | figure | centres | worst share | where (supply, temp, edge, slew, load) |")
    print("|---|---|---|---|---|")
    for name, nodes in subsets.items():
        for field, figure in ((0, "delay"), (1, "slew")):
            worst, where, total = 0.0, "", 0
            for record in records:
                for key in record["grid"][0][2]:
                    slews, loads, values = grid_values(record, key, field, nodes)
                    logged = field == 1
                    for slew, load, found in record["centres"]:
                        value = bicubic(slews, loads, np.log(values) if logged else values, slew, load)
                        error = share(np.exp(value) if logged else value, found[key][field])
                        total += 1
                        if error > worst:
                            worst = error
                            where = f"{record['vdd']:.2f} V, {record['temp']:g} C, {key}, {slew:.3g} s, {load:.3g} F"
            print(f"| {name} | {figure} | {total} | {worst:.2f} | {where} |")


def worst_node(middle, scale, field, record, key):
    """(worst share, its node) of a grid predicted as middle over scale (its log for slew) against the record's own."""
    predicted = (np.exp(middle) if field == 1 else middle) * scale
    measured = grid_values(record, key, field)[2]
    errors = np.abs(predicted - measured) / direct.bounds(measured)
    return float(errors.max()), tuple(int(index) for index in np.unravel_index(errors.argmax(), errors.shape))


def command_supply(arguments):
    records = json.loads(Path(arguments.out).read_text())
    found = {(record["vdd"], record["temp"]): record for record in records}
    print("| temp | figure | supplies found | worst share | where (supply, edge, slew node, load node) |")
    print("|---|---|---|---|---|")
    for temp in sorted({record["temp"] for record in records}):
        supplies = sorted(vdd for vdd, at in found if at == temp)
        if arguments.kept:
            missing = [vdd for vdd in arguments.kept if vdd not in supplies]
            if missing:
                raise SystemExit(f"no record at {missing} V and {temp:g} C")
            cases = [(left, arguments.kept) for left in supplies if left not in arguments.kept]
        else:
            cases = [(left, [vdd for vdd in supplies if vdd != left]) for left in supplies[1:-1]]
        for field, figure in ((0, "delay"), (1, "slew")):
            worst, where = 0.0, ""
            for left, kept in cases:
                for key in records[0]["grid"][0][2]:
                    def scaled(vdd):
                        values = grid_values(found[(vdd, temp)], key, field)[2] / found[(vdd, temp)]["scale"]
                        return np.log(values) if field == 1 else values
                    middle = PchipInterpolator(kept, [scaled(vdd) for vdd in kept], axis=0)(left)
                    scale = np.exp(PchipInterpolator(kept, [np.log(found[(vdd, temp)]["scale"]) for vdd in kept])(left))
                    error, node = worst_node(middle, scale, field, found[(left, temp)], key)
                    if error > worst:
                        worst, where = error, f"{left:.3g} V, {key}, {node}"
            print(f"| {temp:g} C | {figure} | {len(cases)} | {worst:.2f} | {where} |")


BOLTZMANN = 8.617333262e-5  # V/K
REFERENCE = 298.15


def drive_scale(parameters, vdd, kelvin):
    log_size, threshold, slope, exponent, ideality = parameters
    overdrive = (vdd - threshold - slope * (kelvin - REFERENCE)) / (2 * ideality * BOLTZMANN * kelvin)
    return np.exp(log_size) * vdd / ((kelvin / REFERENCE) ** -exponent * np.logaddexp(0, overdrive) ** 2)


def fitted_scale(conditions, values):
    supplies = np.array([vdd for vdd, _ in conditions])
    kelvins = np.array([temp + 273.15 for _, temp in conditions])
    values = np.array(values)
    start = [np.log(values.min()), 0.45, -1e-3, 1.5, 1.4]
    found = scipy.optimize.least_squares(lambda parameters: np.log(drive_scale(parameters, supplies, kelvins)) - np.log(values), start)
    return found.x, float(np.abs(found.fun).max())


def lagrange(nodes, at):
    return [np.prod([(at - other) / (node - other) for other in nodes if other != node]) for node in nodes]


def own_scale_errors(found, kept, temp, supplies, key, field):
    """(worst share, node, nodes judged) at temp, with every figure and the slew axis over the edge's own output slew at
    the fastest slew of each load node, that scale's log and the scaled figures carried by the polynomial in kelvin."""
    weights = lagrange([at + 273.15 for at in kept], temp + 273.15)
    worst, where, judged = 0.0, None, 0
    for vdd in supplies:
        own = {at: grid_values(found[(vdd, at)], key, 1)[2][0] for at in kept}
        tables = {at: grid_values(found[(vdd, at)], key, field)[2] for at in kept}
        scale = np.exp(sum(weight * np.log(own[at]) for weight, at in zip(weights, kept)))
        target = found[(vdd, temp)]
        measured = grid_values(target, key, field)[2]
        for column in range(len(target["loads"])):
            for row, slew in enumerate(target["slews"]):
                scaled = []
                for at in kept:
                    record = found[(vdd, at)]
                    at_slew = slew / scale[column] * own[at][column]
                    if not record["slews"][0] * 0.999 <= at_slew <= record["slews"][-1] * 1.001:
                        break
                    line = tables[at][:, column]
                    value = CubicSpline(np.log(record["slews"]), np.log(line) if field == 1 else line)(np.log(at_slew))
                    scaled.append(value - np.log(own[at][column]) if field == 1 else value / own[at][column])
                else:
                    judged += 1
                    middle = sum(weight * value for weight, value in zip(weights, scaled))
                    predicted = (np.exp(middle) if field == 1 else middle) * scale[column]
                    error = share(predicted, measured[row, column])
                    if error > worst:
                        worst, where = error, (vdd, row, column)
    return worst, where, judged


def command_temperature(arguments):
    records = json.loads(Path(arguments.out).read_text())
    found = {(record["vdd"], record["temp"]): record for record in records}
    kelvins = [temp + 273.15 for temp in arguments.kept]
    training = [condition for condition in found if condition[1] in arguments.kept]
    fits = {}
    if arguments.drive:
        for key in records[0]["grid"][0][2]:
            for field in (0, 1):
                values = [grid_values(found[condition], key, field)[2][tuple(arguments.drive)] for condition in training]
                if min(values) <= 0:
                    raise SystemExit(f"{key}: a value at node {arguments.drive} is not positive, so no time scale fits there")
                fits[(key, field)] = fitted_scale(training, values)
        print(f"drive-current fits at node {arguments.drive}: worst log error {max(error for _, error in fits.values()):.2f}")
        print()
    print("| temp | figure | supplies | worst share | where (supply, edge, slew node, load node) |")
    print("|---|---|---|---|---|")
    for temp in sorted({record["temp"] for record in records} - set(arguments.kept)):
        supplies = sorted(vdd for vdd, at in found if at == temp and all((vdd, kept) in found for kept in arguments.kept))
        weights = lagrange(kelvins, temp + 273.15)
        for field, figure in ((0, "delay"), (1, "slew")):
            worst, where = 0.0, ""
            if arguments.own:
                judged = 0
                for key in records[0]["grid"][0][2]:
                    error, node, count = own_scale_errors(found, arguments.kept, temp, supplies, key, field)
                    judged += count
                    if error > worst:
                        worst, where = error, f"{node[0]:.3g} V, {key}, {node[1:]}"
                print(f"| {temp:g} C | {figure} | {len(supplies)} ({judged} nodes judged) | {worst:.2f} | {where} |")
                continue
            for vdd in supplies:
                for key in records[0]["grid"][0][2]:
                    def time_scale(at):
                        if arguments.drive:
                            return drive_scale(fits[(key, field)][0], vdd, at + 273.15)
                        return found[(vdd, at)]["scale"]

                    def scaled(at):
                        values = grid_values(found[(vdd, at)], key, field)[2] / time_scale(at)
                        return np.log(values) if field == 1 else values
                    middle = sum(weight * scaled(at) for weight, at in zip(weights, arguments.kept))
                    if arguments.drive:
                        scale = time_scale(temp)
                    else:
                        scale = np.exp(sum(weight * np.log(time_scale(at)) for weight, at in zip(weights, arguments.kept)))
                    error, node = worst_node(middle, scale, field, found[(vdd, temp)], key)
                    if error > worst:
                        worst, where = error, f"{vdd:.3g} V, {key}, {node}"
            print(f"| {temp:g} C | {figure} | {len(supplies)} | {worst:.2f} | {where} |")


def command_predict(arguments):
    found = {(record["vdd"], record["temp"]): record for record in json.loads(Path(arguments.training).read_text())}
    held = json.loads(Path(arguments.held).read_text())
    supplies = sorted(vdd for vdd, temp in found if temp == arguments.temps[0] and all((vdd, at) in found for at in arguments.temps))
    if arguments.supplies:
        missing = sorted(set(arguments.supplies) - set(supplies))
        if missing:
            raise SystemExit(f"no grid at {missing} V and every one of {arguments.temps} C")
        supplies = sorted(arguments.supplies)
    if len(supplies) < 2:
        raise SystemExit(f"fewer than two supplies hold a grid at every one of {arguments.temps} C")
    nodes_kept = arguments.nodes or list(range(len(found[(supplies[0], arguments.temps[0])]["slews"])))
    kelvins = [temp + 273.15 for temp in arguments.temps]
    first = found[(supplies[0], arguments.temps[0])]
    slew_nodes = (np.array(first["slews"]) / first["scale"])[nodes_kept]
    load_nodes = (np.array(first["loads"]) / first["loads"][-1])[nodes_kept]

    def across(figure, vdd, temp):
        per_temp = [PchipInterpolator(supplies, np.array([figure(found[(supply, at)]) for supply in supplies]), axis=0)(vdd)
                    for at in arguments.temps]
        return sum(weight * value for weight, value in zip(lagrange(kelvins, temp + 273.15), per_temp))

    errors = {0: [], 1: []}
    worst = {0: (0.0, ""), 1: (0.0, "")}
    for record in held:
        vdd, temp = record["vdd"], record["temp"]
        scale = np.exp(across(lambda found_record: np.log(found_record["scale"]), vdd, temp))
        top = np.exp(across(lambda found_record: np.log(found_record["loads"][-1]), vdd, temp))
        for key in found[(supplies[0], arguments.temps[0])]["grid"][0][2]:
            for field in (0, 1):
                def scaled(found_record):
                    values = grid_values(found_record, key, field, nodes_kept)[2] / found_record["scale"]
                    return np.log(values) if field == 1 else values
                nodes = across(scaled, vdd, temp)
                for slew, load, values in record["grid"] + record["centres"]:
                    value = bicubic(slew_nodes, load_nodes, nodes, slew / scale, load / top)
                    error = share((np.exp(value) if field == 1 else value) * scale, values[key][field])
                    errors[field].append(error)
                    if error > worst[field][0]:
                        worst[field] = (error, f"{vdd:.3g} V, {temp:g} C, {key}, {slew:.3g} s, {load:.3g} F")
    print("| figure | points | worst share | over the bound | over 0.8 | 99.9th percentile | worst at |")
    print("|---|---|---|---|---|---|---|")
    for field, figure in ((0, "delay"), (1, "slew")):
        found_errors = np.array(errors[field])
        print(f"| {figure} | {len(found_errors)} | {worst[field][0]:.2f} | {(found_errors > 1).sum()} | {(found_errors > 0.8).sum()} | "
              f"{np.percentile(found_errors, 99.9):.2f} | {worst[field][1]} |")


def command_rank(arguments):
    records = [record for record in json.loads(Path(arguments.out).read_text()) if record["temp"] in arguments.temps]
    print("| figure | conditions | worst share at rank 1 to 8 |")
    print("|---|---|---|")
    for field, figure in ((0, "delay"), (1, "slew")):
        worst = np.zeros(8)
        for key in records[0]["grid"][0][2]:
            measured = [grid_values(record, key, field)[2] for record in records]
            rows = np.array([(values / record["scale"] if field == 0 else np.log(values / record["scale"])).ravel()
                             for values, record in zip(measured, records)])
            left, singular, right = np.linalg.svd(rows, full_matrices=False)
            for rank in range(1, 9):
                kept = (left[:, :rank] * singular[:rank]) @ right[:rank]
                for row, values, record in zip(kept, measured, records):
                    carried = row.reshape(values.shape)
                    carried = (carried if field == 0 else np.exp(carried)) * record["scale"]
                    errors = np.abs(carried - values) / direct.bounds(values)
                    worst[rank - 1] = max(worst[rank - 1], errors.max())
        print(f"| {figure} | {len(records)} | {', '.join(f'{share:.2f}' for share in worst)} |")


def numbers(text):
    return [float(word) for word in text.split(",")]


def indices(text):
    return [int(word) for word in text.split(",")]


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--cores", type=int, default=2)
    commands = parser.add_subparsers(dest="command", required=True)
    part = commands.add_parser("grid")
    part.add_argument("cell")
    part.add_argument("out")
    part.add_argument("--supplies", type=numbers, required=True)
    part.add_argument("--temps", type=numbers, required=True)
    part.add_argument("--nodes", type=int, default=9)
    part.set_defaults(run=command_grid)
    part = commands.add_parser("slew-load")
    part.add_argument("out")
    part.set_defaults(run=command_slew_load)
    part = commands.add_parser("supply")
    part.add_argument("out")
    part.add_argument("--kept", type=numbers)
    part.set_defaults(run=command_supply)
    part = commands.add_parser("temperature")
    part.add_argument("out")
    part.add_argument("--kept", type=numbers, required=True)
    part.add_argument("--drive", type=indices)
    part.add_argument("--own", action="store_true")
    part.set_defaults(run=command_temperature)
    part = commands.add_parser("predict")
    part.add_argument("training")
    part.add_argument("held")
    part.add_argument("--temps", type=numbers, required=True)
    part.add_argument("--supplies", type=numbers)
    part.add_argument("--nodes", type=indices)
    part.set_defaults(run=command_predict)
    part = commands.add_parser("rank")
    part.add_argument("out")
    part.add_argument("--temps", type=numbers, required=True)
    part.set_defaults(run=command_rank)
    arguments = parser.parse_args()
    arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
