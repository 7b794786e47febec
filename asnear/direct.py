"""Direct NLDM tables from the table bench: delay, slew, energy, pin capacitance and leakage of the nominal cell."""

import dataclasses
import itertools
import json
import math

import numpy as np

from . import cells
from . import deck as decks
from . import engine, liberty
from .arcs import arcs as arcs_of
from .kits import header_attributes, kit
from .logicexpr import conjunction
from .paths import RUN_FOLDER

GRID_POINTS = 5  # first grid; refinement adds the rest where the tables bend
SPAN = 150  # last index value over the first, on both axes
PREDICTED_ROUNDS = 3
MEASURED_ROUNDS = 4
MOST_POINTS = 24  # per axis
RERUNS = 3
PROBE_DOUBLINGS = 10
TARGET_SHARE = 0.5  # interpolation error allowed at a cell centre, as a share of the arc bound
PREDICTED_SHARE = 0.5  # per axis, from the tables' own bends, before any centre is simulated
BLAME_SHARE = 0.8  # a missing centre splits each axis whose predicted share is this close to the larger
UNSEEN_SHARE = 0.1  # below this neither predicted share explains a miss
ARC_ERROR_PCT = 5
ARC_ERROR_PS = 2
PROBE_LOADS = (1e-15, 20e-15)
FIRST_PERIOD = 2e-9
DWELL_SHARE = 0.1  # of the arc bound: the most a timed edge may move when the hold before it doubles
DWELL_DOUBLINGS = 12


class DirectError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Edge:
    """The slowest of an arc edge's histories; history is the largest spread between them, in arc bounds."""

    delay: float
    slew: float
    energy: float
    monotonic: bool = True
    history: float = 0.0


@dataclasses.dataclass
class Point:
    """All that one table-bench run at one (slew, load) gives."""

    edges: dict  # {(arc index, output rising): Edge}
    capacitance: dict  # {(pin, rising): [farads]}
    period: float
    reruns: int


def read_point(cell, steps, timing, result, condition, load, header):
    """(Point, problems); a problem is an unsettled edge or a wrong level, which a longer step may mend."""
    values, vdd = result.values, condition.vdd
    if not result.ok and not decks.measures_only(result):
        raise DirectError(f"{cell.name}: ngspice failed: {result.failure}")
    timed, problems = decks.edges_of(cell, steps, timing, values, vdd)
    histories, capacitance = {}, {}
    number_of = {arc: number for number, arc in enumerate(arcs_of(cell))}
    for index, step in enumerate(steps[1:], 1):
        for pin in step.moved:
            rising = bool(step.vector[pin])
            crossed = values.get(f"cross_{index}_{decks.node(pin)}")
            wanted = timing.start(index) + decks.crossing_share(header, rising) * timing.ramps[index]
            if crossed is None or abs(crossed - wanted) > max(1e-2 * timing.ramps[index], 1e-6 * wanted):
                raise DirectError(f"{cell.name}: input {pin} crossed its threshold at {crossed} s, not {wanted:.6g} s as written")
            charge = values.get(f"qin_{index}_{decks.node(pin)}")
            if charge is None:
                raise DirectError(f"{cell.name}: no input charge at step {index}")
            if len(step.moved) == 1:
                capacitance.setdefault((pin, rising), []).append(abs(charge) / vdd)
        if index not in timed:
            continue
        delay, slew, monotonic = timed[index]
        before, after = cell.evaluate(steps[index - 1].vector), cell.evaluate(step.vector)
        rising_out = bool(after[step.arc.output])
        supplied = -values[f"qvdd_{index}"] + values[f"ileak_{index}"] * timing.period
        # the supply also charges the load of every other output that rises with this edge (fa_1's SUM and COUT)
        others = sum(1 for output in cell.outputs if output != step.arc.output and after[output] and not before[output])
        energy = vdd * supplied - 0.5 * load * vdd ** 2 - others * load * vdd ** 2
        key = (number_of[step.arc], rising_out)
        histories.setdefault(key, []).append(Edge(delay, slew / header.slew_derate_from_library, energy, monotonic))
    return Point({key: slowest(found) for key, found in histories.items()}, capacitance, timing.period, 0), problems


def slowest(histories):
    """One Edge from the runs of an arc edge after each of its histories: the largest delay, slew and energy."""
    delays, slews = [edge.delay for edge in histories], [edge.slew for edge in histories]
    spread = max((max(delays) - min(delays)) / bound(max(delays)), (max(slews) - min(slews)) / bound(max(slews)))
    return Edge(max(delays), max(slews), max(edge.energy for edge in histories), all(edge.monotonic for edge in histories), spread)


@dataclasses.dataclass
class Bench:
    """The table bench of one cell at one process corner and condition."""

    cell: object
    process: str
    condition: decks.Condition
    header: liberty.Header
    cores: int = 1
    folder: object = RUN_FOLDER
    cache: object = None

    def __post_init__(self):
        self.arcs = arcs_of(self.cell)
        self.steps = decks.sequence(self.cell, self.arcs)
        self.circuit = decks.table_circuit(self.cell, self.process)

    def period(self, slew, settle):
        longest = max(decks.ramp(self.header, slew, rising) for rising in (True, False))
        return longest + settle

    def run(self, points, settle, reruns=RERUNS):
        """{(slew, load): Point}, rerunning unsettled points with doubled steps, at most reruns times."""
        found, waiting, last = {}, {point: self.period(point[0], settle) for point in points}, []
        for attempt in range(reruns + 1):
            keys = list(waiting)
            built = [decks.table_deck(self.cell, self.steps, self.condition, slew, load, waiting[(slew, load)], self.header) for slew, load in keys]
            (results,) = engine.run([(self.circuit, [deck for deck, _ in built])], self.cores, self.folder, self.cache)
            still = {}
            for key, (_, timing), result in zip(keys, built, results, strict=True):
                point, problems = read_point(self.cell, self.steps, timing, result, self.condition, key[1], self.header)
                if problems:
                    still[key], last = waiting[key] * 2, problems
                else:
                    point.reruns = attempt
                    found[key] = point
            waiting = still
            if not waiting:
                return found
        raise DirectError(f"{self.cell.name}: {len(waiting)} points still unsettled after {reruns} reruns ({last[0]})")


def settle_time(point):
    """Ten times the slowest delay plus slew of a point: the step length that every point of the table gets."""
    return 10 * max(max(edge.delay, 0) + edge.slew for edge in point.edges.values())


def slew_index(info):
    attributes = header_attributes(info.shipped[info.nominal_corner.name].liberty)
    if "default_max_transition" not in attributes:
        raise DirectError(f"{info.name}: the header has no default_max_transition")
    header = info.header()
    longest = float(attributes["default_max_transition"]) * header.time_unit
    return tuple(np.geomspace(longest / SPAN, longest, GRID_POINTS))


def corner_scale(info, process, condition, cores, folder, cache):
    """(factor, fanout-4 load): (1, 0) at a corner the kit ships. Elsewhere, the slowest fanout-4 output slew of the
    kit's driving inverter at the fastest nominal slew, over the same at the nominal corner: the factor on the
    nominal slew index and on the first probe period, so that the table spans the slews that the corner's own
    cells make. The fanout-4 load is four of the inverter's input capacitance, measured at the nominal corner."""
    if any((entry.corner.process, entry.corner.vdd, entry.corner.temp) == (process, condition.vdd, condition.temp)
           for entry in info.shipped.values()):
        return 1.0, 0.0
    driver = cells.cell(info.cell_name(info.driver))
    nominal = info.nominal_corner
    fastest = slew_index(info)[0]
    benches = [Bench(driver, corner_process, corner_condition, info.header(), cores, folder, cache)
               for corner_process, corner_condition in ((nominal.process, decks.Condition(nominal.vdd, nominal.temp)), (process, condition))]
    light = (fastest, PROBE_LOADS[0])
    fanout = 4 * max(pin_capacitance(benches[0].run([light], FIRST_PERIOD, PROBE_DOUBLINGS)[light], driver).values())
    key = (fastest, fanout)
    slowest = [max(edge.slew for edge in bench.run([key], FIRST_PERIOD, PROBE_DOUBLINGS)[key].edges.values()) for bench in benches]
    return slowest[1] / slowest[0], fanout


def largest_load(bench, slew, longest_slew, first_period=FIRST_PERIOD):
    """The load at which the slowest output slew reaches the longest input slew of the table, by a line through two probes."""
    small, large = PROBE_LOADS
    probes = bench.run([(slew, small), (slew, large)], first_period, PROBE_DOUBLINGS)
    return load_for_slew(probes[(slew, small)], probes[(slew, large)], small, large, longest_slew)


def load_for_slew(light, heavy, small, large, target):
    """The least load, over every edge, at which a line through two probes reaches the target slew."""
    loads = []
    for key in light.edges:
        low, high = light.edges[key].slew, heavy.edges[key].slew
        slope = (high - low) / (large - small)
        if not slope > 0:
            raise DirectError("output slew does not grow with load")
        loads.append(small + (target - low) / slope)
    if not loads:
        raise DirectError("no edge was measured")
    # Below about 1 V the slowest output slew at no load already exceeds a nominal slew index, and the line
    # gives a load top under the light probe or below zero; such a corner needs its own index.
    if not min(loads) > small:
        raise DirectError(f"the output slew passes {target:.3g} s below {small:.3g} F, so this slew index does not fit the corner")
    return min(loads)


def interpolate(slews, loads, values, slew, load):
    """Bilinear, as Liberty readers do, with extrapolation past the ends."""
    slews, loads, values = np.asarray(slews), np.asarray(loads), np.asarray(values)
    low = min(max(int(np.searchsorted(slews, slew)) - 1, 0), len(slews) - 2)
    rows = values[low] + (values[low + 1] - values[low]) * (slew - slews[low]) / (slews[low + 1] - slews[low])
    left = min(max(int(np.searchsorted(loads, load)) - 1, 0), len(loads) - 2)
    return float(rows[left] + (rows[left + 1] - rows[left]) * (load - loads[left]) / (loads[left + 1] - loads[left]))


def bound(measured):
    return max(ARC_ERROR_PCT / 100 * abs(measured), ARC_ERROR_PS * 1e-12)


def table_of(points, slews, loads, key, field):
    return [[getattr(points[(slew, load)].edges[key], field) for load in loads] for slew in slews]


def default_groups(arcs):
    """{(output, related): arc numbers} of every pin pair with two or more side states, whose Liberty default
    group holds the entry-wise slowest of them."""
    groups = {}
    for number, arc in enumerate(arcs):
        groups.setdefault((arc.output, arc.related), []).append(number)
    return {pair: numbers for pair, numbers in groups.items() if len(numbers) > 1}


def checked_values(edges, arcs):
    """{name: value} of every delay and slew that the tables hold at one point, default groups included."""
    found = {}
    for (number, rising), edge in edges.items():
        for field in ("delay", "slew"):
            found[(number, rising, field)] = getattr(edge, field)
    for pair, numbers in default_groups(arcs).items():
        for rising in (True, False):
            for field in ("delay", "slew"):
                found[(pair, rising, field)] = max(found[(number, rising, field)] for number in numbers)
    return found


def table_set(points, slews, loads, arcs):
    """{name: array over (slew, load)} of every table that checked_values names."""
    grid = [[checked_values(points[(slew, load)].edges, arcs) for load in loads] for slew in slews]
    return {name: np.array([[entry[name] for entry in row] for row in grid]) for name in grid[0][0]}


def hold_move(short, long):
    """Largest move of any delay or slew from the run with the shorter step to the one with twice that step, as a share
    of the arc bound at the longer. Both are {edge key: (delay, slew)} and must hold the same edges."""
    if set(short) != set(long) or not short:
        raise DirectError(f"the two steps timed different edges ({len(short)} and {len(long)})")
    worst = 0.0
    for key, values in long.items():
        for before, after in zip(short[key], values, strict=True):
            if not (math.isfinite(before) and math.isfinite(after)):
                raise DirectError(f"edge {key} has a value that is not finite")
            worst = max(worst, abs(after - before) / bound(after))
    return worst


def table_values(point):
    return {key: (edge.delay, edge.slew) for key, edge in point.edges.items()}


def doubled(measure, step, where, first=None):
    """(found, step, moves): measure(step) -> (found, {edge key: (delay, slew)}) taken at the first step, from step up,
    that no edge moves by DWELL_SHARE of its arc bound when it doubles, with the largest move of each comparison.
    first is measure(step) where the caller has it already."""
    found, values = first or measure(step)
    moves = []
    for _ in range(DWELL_DOUBLINGS):
        longer, longer_values = measure(2 * step)
        moves.append(hold_move(values, longer_values))
        if moves[-1] < DWELL_SHARE:
            return found, step, moves
        found, values, step = longer, longer_values, 2 * step
    raise DirectError(f"{where}: a timed edge still moves by {moves[-1]:.2f} of its arc bound when the step doubles, "
                      f"after {DWELL_DOUBLINGS} comparisons up to {step:.3g} s")


def dwell(bench, probes, settle):
    """(points, settle, moves): the probe points at a settle time that no timed edge of any probe moves by DWELL_SHARE
    of its arc bound when doubled, with the largest move of each doubling.

    Near threshold a node that floats in the start vector (IHP mux2_1's net3 with A1 high and S low) creeps for
    microseconds, so the edge out of that vector depends on how long the vector was held."""
    def measure(time):
        points = bench.run(probes, time)
        return points, {(key, edge): values for key in probes for edge, values in table_values(points[key]).items()}
    return doubled(measure, settle, f"{bench.cell.name}, table")


def dwell_probes(slews, loads):
    """Every other point of the first grid: its corners, the middles of its sides and its centre.

    The hold matters most at a middle load on IHP mux2_1 at 0.45 V, where the creeping node and the output switch at
    similar rates, so the corners alone are not enough."""
    return [(slew, load) for slew in slews[::2] for load in loads[::2]]


def bounds(values):
    return np.maximum(ARC_ERROR_PCT / 100 * np.abs(values), ARC_ERROR_PS * 1e-12)


def axis_errors(values, index):
    """Predicted signed error of linear interpolation at the middle of each interval of index, down the first
    axis of values: the polynomial through the interval's ends and their neighbours (four points inside, three
    at an end) at the middle, less the straight line's middle. It overstates the miss where the bend eases
    towards the long end of a geometric index, which costs points but never lets a miss through unchecked."""
    values, index = np.asarray(values, dtype=float), np.asarray(index, dtype=float)
    count = len(index)
    errors = np.zeros((count - 1,) + values.shape[1:])
    if count < 3:
        return errors
    for interval in range(count - 1):
        first, last = max(interval - 1, 0), min(interval + 2, count - 1)
        if last - first < 2:
            first = max(last - 2, 0)
        stencil = index[first:last + 1]
        middle = (index[interval] + index[interval + 1]) / 2
        weights = [np.prod([(middle - other) / (node - other) for other in stencil if other != node]) for node in stencil]
        curve = np.tensordot(weights, values[first:last + 1], axes=1)
        errors[interval] = curve - (values[interval] + values[interval + 1]) / 2
    return errors


def cell_errors(tables, slews, loads):
    """{name: (slew errors, load errors)}, each an array over cells (slew interval, load interval): the predicted
    signed miss at each cell centre from either axis, as a share of the bound."""
    found = {}
    for name, values in tables.items():
        down = axis_errors(values, slews)
        across = axis_errors(values.T, loads).T
        centres = (values[:-1, :-1] + values[1:, :-1] + values[:-1, 1:] + values[1:, 1:]) / 4
        found[name] = ((down[:, :-1] + down[:, 1:]) / 2 / bounds(centres), (across[:-1, :] + across[1:, :]) / 2 / bounds(centres))
    return found


def cell_shares(tables, slews, loads):
    """(slew shares, load shares, total shares) over cells, the worst over every table; the total adds the two
    axes with their signs."""
    shape = (len(slews) - 1, len(loads) - 1)
    along_slews, along_loads, total = np.zeros(shape), np.zeros(shape), np.zeros(shape)
    for down, across in cell_errors(tables, slews, loads).values():
        along_slews = np.maximum(along_slews, np.abs(down))
        along_loads = np.maximum(along_loads, np.abs(across))
        total = np.maximum(total, np.abs(down + across))
    return along_slews, along_loads, total


def centre_miss(tables, slews, loads, centre, point, arcs):
    """Worst miss of bilinear interpolation at a simulated centre, as a share of the bound, over every table."""
    worst = 0.0
    for name, value in checked_values(point.edges, arcs).items():
        worst = max(worst, abs(interpolate(slews, loads, tables[name], *centre) - value) / bound(value))
    return worst


def middles(index, intervals):
    return {(index[interval] + index[interval + 1]) / 2 for interval in intervals}


def grow(bench, points, slews, loads, new_slews, new_loads, settle, measured=None):
    """The index with the new points, and every missing grid point simulated, reusing centres that now lie on it."""
    if len(slews) + len(new_slews) > MOST_POINTS or len(loads) + len(new_loads) > MOST_POINTS:
        raise DirectError(f"{bench.cell.name}: more than {MOST_POINTS} index points needed")
    slews, loads = sorted(set(slews) | new_slews), sorted(set(loads) | new_loads)
    missing = [(slew, load) for slew in slews for load in loads if (slew, load) not in points]
    reused = {key: measured[key] for key in missing if measured and key in measured}
    points |= reused
    points |= bench.run([key for key in missing if key not in reused], settle)
    return slews, loads


def refine(bench, points, slews, loads, settle):
    """Adds index points until bilinear interpolation misses no simulated cell centre by more than TARGET_SHARE
    of the bound, default groups included.

    Points are first added where the tables' own second differences predict a miss, on that axis alone. Then
    every cell centre is simulated, and a cell that still misses is split on the axis that its predicted share
    blames. A centre whose four corners did not move keeps its simulated miss."""
    slews, loads, log = list(slews), list(loads), []
    for round_number in range(PREDICTED_ROUNDS):
        along_slews, along_loads, _ = cell_shares(table_set(points, slews, loads, bench.arcs), slews, loads)
        new_slews = middles(slews, np.nonzero(along_slews.max(axis=1) > PREDICTED_SHARE)[0])
        new_loads = middles(loads, np.nonzero(along_loads.max(axis=0) > PREDICTED_SHARE)[0])
        log.append({"kind": "predicted", "round": round_number, "centres": 0,
                    "worst": float(max(along_slews.max(), along_loads.max())), "added": [len(new_slews), len(new_loads)]})
        if not new_slews and not new_loads:
            break
        slews, loads = grow(bench, points, slews, loads, new_slews, new_loads, settle)

    misses, measured = {}, {}
    for round_number in range(MEASURED_ROUNDS):
        grid_cells = [(i, j) for i in range(len(slews) - 1) for j in range(len(loads) - 1)]
        centre_of = {cell: ((slews[cell[0]] + slews[cell[0] + 1]) / 2, (loads[cell[1]] + loads[cell[1] + 1]) / 2) for cell in grid_cells}
        fresh = [centre for centre in centre_of.values() if centre not in misses]
        measured |= bench.run(fresh, settle)
        tables = table_set(points, slews, loads, bench.arcs)
        for centre in fresh:
            misses[centre] = centre_miss(tables, slews, loads, centre, measured[centre], bench.arcs)
        worst = max(misses[centre] for centre in centre_of.values())
        failing = [cell for cell in grid_cells if misses[centre_of[cell]] > TARGET_SHARE]
        along_slews, along_loads, _ = cell_shares(tables, slews, loads)
        new_slews, new_loads = set(), set()
        for i, j in failing:
            # a bend that the tables do not show (a kink where side states or histories swap) splits both axes
            larger = max(along_slews[i, j], along_loads[i, j], UNSEEN_SHARE)
            if along_slews[i, j] >= BLAME_SHARE * larger:
                new_slews |= middles(slews, [i])
            if along_loads[i, j] >= BLAME_SHARE * larger:
                new_loads |= middles(loads, [j])
            if larger == UNSEEN_SHARE:
                new_slews |= middles(slews, [i])
                new_loads |= middles(loads, [j])
        log.append({"kind": "measured", "round": round_number, "centres": len(fresh), "worst": worst,
                    "added": [len(new_slews), len(new_loads)]})
        if not failing:
            return slews, loads, log
        slews, loads = grow(bench, points, slews, loads, new_slews, new_loads, settle, measured)
    raise DirectError(f"{bench.cell.name}: the index still misses after {MEASURED_ROUNDS} rounds (worst centre at {worst:.2f} of the bound)")


def pin_capacitance(point, cell):
    """{"PIN/rise" or "PIN/fall": farads}, the largest over the side states."""
    found = {}
    for pin in cell.inputs:
        for rising in (True, False):
            values = point.capacitance.get((pin, rising))
            if not values:
                raise DirectError(f"{cell.name}: no {'rise' if rising else 'fall'} capacitance measured on {pin}")
            found[f"{pin}/{'rise' if rising else 'fall'}"] = max(values)
    return found


def leakage(bench):
    """(when, watts) for every static input state."""
    states = [dict(zip(bench.cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(bench.cell.inputs))]
    built = [decks.leakage_deck(bench.cell, state, bench.condition) for state in states]
    (results,) = engine.run([(bench.circuit, built)], bench.cores, bench.folder, bench.cache)
    found = []
    for state, result in zip(states, results):
        if not result.ok:
            raise DirectError(f"{bench.cell.name}: leakage run failed: {result.failure}")
        expected = bench.cell.evaluate(state)
        for output in bench.cell.outputs:
            level = result.values[f"level_{decks.node(output)}"]
            if abs(level - expected[output] * bench.condition.vdd) > decks.RAIL_BAND * bench.condition.vdd:
                raise DirectError(f"{bench.cell.name}: {output} at {level:.4g} V in state {conjunction(state)}")
        if not result.values["leakage"] > 0:
            raise DirectError(f"{bench.cell.name}: leakage of state {conjunction(state)} is {result.values['leakage']} W")
        found.append((conjunction(state), result.values["leakage"]))
    return found


def first_grid(bench, info, cores):
    """(slew scale, slews, loads, first probe period) of the first grid of a bench's corner."""
    scale, fanout = corner_scale(info, bench.process, bench.condition, cores, bench.folder, bench.cache)
    slews = tuple(slew * scale for slew in slew_index(info))
    first_period = FIRST_PERIOD * max(scale, 1)
    most = largest_load(bench, slews[0], slews[-1], first_period)
    if most < fanout:
        raise DirectError(f"{bench.cell.name}: the load top {most:.3g} F lies below four {info.driver} inputs ({fanout:.3g} F)")
    return scale, slews, tuple(np.geomspace(most / SPAN, most, GRID_POINTS)), first_period


def characterise(cell, process, condition, cores=1, folder=RUN_FOLDER, cache=None):
    """Every table of one cell at one corner. Returns a plain dict that liberty_cell and the report read."""
    info = kit(cell.kit)
    header = info.header()
    bench = Bench(cell, process, condition, header, cores, folder, cache)
    scale, slews, loads, first_period = first_grid(bench, info, cores)
    most = loads[-1]
    settle = settle_time(bench.run([(slews[-1], most)], first_period, PROBE_DOUBLINGS)[(slews[-1], most)])
    points, settle, moves = dwell(bench, dwell_probes(slews, loads), settle)
    points |= bench.run([(slew, load) for slew in slews for load in loads if (slew, load) not in points], settle)
    slews, loads, log = refine(bench, points, slews, loads, settle)
    capacitance = pin_capacitance(points[(slews[0], loads[0])], cell)
    arcs = bench.arcs
    tables = []
    for number, arc in enumerate(arcs):
        entry = {"output": arc.output, "related": arc.related, "when": arc.when, "sense": arc.sense}
        for rising in (True, False):
            word = "rise" if rising else "fall"
            entry[f"cell_{word}"] = table_of(points, slews, loads, (number, rising), "delay")
            entry[f"{word}_transition"] = table_of(points, slews, loads, (number, rising), "slew")
            entry[f"{word}_power"] = table_of(points, slews, loads, (number, rising), "energy")
        tables.append(entry)
    return {
        "cell": cell.name, "kit": info.name, "process": process, "vdd": condition.vdd, "temp": condition.temp,
        "slews": list(slews), "loads": list(loads), "slew_scale": scale, "arcs": tables, "capacitance": capacitance,
        "leakage": leakage(bench), "refinement": log, "settle_s": settle, "dwell": moves,
        "reruns": sum(point.reruns for point in points.values()),
        "non_monotonic": sum(not edge.monotonic for point in points.values() for edge in point.edges.values()),
        "history_splits": sum(edge.history > 1 for point in points.values() for edge in point.edges.values()),
        "history_worst": max(edge.history for point in points.values() for edge in point.edges.values()),
    }


def save(result, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1))


def liberty_cell(result, cell):
    """The writer's Cell from a characterise() result."""
    info = kit(cell.kit)
    slews, loads = tuple(result["slews"]), tuple(result["loads"])

    def table(values):
        for row in values:
            if not all(math.isfinite(value) for value in row):
                raise DirectError(f"{cell.name}: a table holds a value that is not finite")
        return liberty.Table(slews, loads, tuple(tuple(row) for row in values))

    arcs = tuple(liberty.Arc(entry["output"], entry["related"], entry["when"], entry["sense"],
                             table(entry["cell_rise"]), table(entry["cell_fall"]), table(entry["rise_transition"]),
                             table(entry["fall_transition"]), table(entry["rise_power"]), table(entry["fall_power"]))
                 for entry in result["arcs"])
    pins = tuple(liberty.Pin(pin, "input", rise_capacitance=result["capacitance"][f"{pin}/rise"],
                             fall_capacitance=result["capacitance"][f"{pin}/fall"]) for pin in cell.inputs)
    pins += tuple(liberty.Pin(pin, "output", function=cell.functions[pin], max_capacitance=loads[-1]) for pin in cell.outputs)
    power = tuple(liberty.PowerPin(port, *info.pg_types[port]) for port in cell.supplies)
    return liberty.Cell(cell.name, cell.area, pins, power, arcs, tuple((when, watts) for when, watts in result["leakage"]))
