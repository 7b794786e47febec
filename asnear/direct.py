"""Direct NLDM tables from the table bench: delay, slew, energy, pin capacitance and leakage of the nominal cell."""

import dataclasses
import itertools
import json
import math

import numpy as np

from . import deck as decks
from . import engine, liberty
from .arcs import arcs as arcs_of
from .kits import header_attributes, kit
from .logicexpr import conjunction
from .paths import RUN_FOLDER

GRID_POINTS = 7
SPAN = 150  # last index value over the first, on both axes
REFINE_ROUNDS = 3
MOST_POINTS = 13  # per axis
RERUNS = 3
PROBE_DOUBLINGS = 10
TARGET_SHARE = 0.5  # interpolation error allowed at a cell centre, as a share of the arc bound
ARC_ERROR_PCT = 5
ARC_ERROR_PS = 2
PROBE_LOADS = (1e-15, 20e-15)
FIRST_PERIOD = 2e-9


class DirectError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Edge:
    delay: float
    slew: float
    energy: float
    monotonic: bool = True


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
    edges, capacitance = {}, {}
    index_of = {id(arc): number for number, arc in enumerate(arcs_of_steps(steps))}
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
        rising_out = bool(cell.evaluate(step.vector)[step.arc.output])
        supplied = -values[f"qvdd_{index}"] + values[f"ileak_{index}"] * timing.period
        energy = vdd * supplied - 0.5 * load * vdd ** 2
        edges[(index_of[id(step.arc)], rising_out)] = Edge(delay, slew / header.slew_derate_from_library, energy, monotonic)
    return Point(edges, capacitance, timing.period, 0), problems


def simulated(results):
    """Decks that ngspice ran, leaving out cache hits."""
    return sum(not result.cached for result in results)


def arcs_of_steps(steps):
    found = []
    for step in steps:
        if step.arc is not None and all(step.arc is not other for other in found):
            found.append(step.arc)
    return found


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
    decks_run: int = 0

    def __post_init__(self):
        self.arcs = arcs_of(self.cell)
        self.steps = decks.sequence(self.cell, self.arcs)
        self.circuit = decks.table_circuit(self.cell, self.process)

    def period(self, slew, settle):
        longest = max(decks.ramp(self.header, slew, rising) for rising in (True, False))
        return longest + settle

    def run(self, points, settle):
        """{(slew, load): Point}, rerunning unsettled points with doubled steps, at most RERUNS times."""
        found, waiting, last = {}, {point: self.period(point[0], settle) for point in points}, []
        for attempt in range(RERUNS + 1):
            keys = list(waiting)
            built = [decks.table_deck(self.cell, self.steps, self.condition, slew, load, waiting[(slew, load)], self.header) for slew, load in keys]
            (results,) = engine.run([(self.circuit, [deck for deck, _ in built])], self.cores, self.folder, self.cache)
            self.decks_run += simulated(results)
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
        raise DirectError(f"{self.cell.name}: {len(waiting)} points still unsettled after {RERUNS} reruns ({last[0]})")

    def probe(self, slew, load):
        """The settling time that one point needs, from doubled steps."""
        settle = FIRST_PERIOD
        for attempt in range(PROBE_DOUBLINGS + 1):
            deck, timing = decks.table_deck(self.cell, self.steps, self.condition, slew, load, self.period(slew, settle), self.header)
            (result,), = engine.run([(self.circuit, [deck])], self.cores, self.folder, self.cache)
            self.decks_run += simulated([result])
            point, problems = read_point(self.cell, self.steps, timing, result, self.condition, load, self.header)
            if not problems:
                return point
            settle *= 2
        raise DirectError(f"{self.cell.name}: unsettled after {PROBE_DOUBLINGS} doublings ({problems[0]})")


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


def largest_load(bench, slew, longest_slew):
    """The load at which the slowest output slew reaches the longest input slew of the table, by a line through two probes."""
    small, large = PROBE_LOADS
    return load_for_slew(bench.probe(slew, small), bench.probe(slew, large), small, large, longest_slew)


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


def centre_misses(points, measured, slews, loads):
    """(slew and load middles to add, worst miss as a share of the bound) from the simulated cell centres."""
    new_slews, new_loads, worst = set(), set(), 0.0
    for (slew, load), point in measured.items():
        for key, edge in point.edges.items():
            for field in ("delay", "slew"):
                table = table_of(points, slews, loads, key, field)
                miss = abs(interpolate(slews, loads, table, slew, load) - getattr(edge, field)) / bound(getattr(edge, field))
                worst = max(worst, miss)
                if miss > TARGET_SHARE:
                    new_slews.add(slew)
                    new_loads.add(load)
    return new_slews, new_loads, worst


def refine(bench, points, slews, loads, settle):
    """Adds index points where a cell centre misses bilinear interpolation by more than TARGET_SHARE of the bound."""
    slews, loads, log, checked = list(slews), list(loads), [], set()
    for round_number in range(REFINE_ROUNDS):
        # a cell whose four corners did not move keeps its centre, which passed the round before
        centres = [((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2) for i in range(len(slews) - 1) for j in range(len(loads) - 1)]
        centres = [centre for centre in centres if centre not in checked]
        checked.update(centres)
        measured = bench.run(centres, settle)
        new_slews, new_loads, worst = centre_misses(points, measured, slews, loads)
        log.append((round_number, len(centres), worst))
        if not new_slews:
            return slews, loads, log
        if len(slews) + len(new_slews) > MOST_POINTS or len(loads) + len(new_loads) > MOST_POINTS:
            raise DirectError(f"{bench.cell.name}: more than {MOST_POINTS} index points needed (worst centre at {worst:.2f} of the bound)")
        slews, loads = sorted(set(slews) | new_slews), sorted(set(loads) | new_loads)
        missing = [(slew, load) for slew in slews for load in loads if (slew, load) not in points]
        reused = {key: measured[key] for key in missing if key in measured}
        points |= reused
        points |= bench.run([key for key in missing if key not in reused], settle)
    raise DirectError(f"{bench.cell.name}: the index still misses after {REFINE_ROUNDS} rounds (worst centre at {worst:.2f} of the bound)")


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
    bench.decks_run += simulated(results)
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


def characterise(cell, process, condition, cores=1, folder=RUN_FOLDER, cache=None):
    """Every table of one cell at one corner. Returns a plain dict that liberty_cell and the report read."""
    info = kit(cell.kit)
    header = info.header()
    bench = Bench(cell, process, condition, header, cores, folder, cache)
    slews = slew_index(info)
    most = largest_load(bench, slews[0], slews[-1])
    loads = tuple(np.geomspace(most / SPAN, most, GRID_POINTS))
    settle = settle_time(bench.probe(slews[-1], most))
    points = bench.run([(slew, load) for slew in slews for load in loads], settle)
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
        "slews": list(slews), "loads": list(loads), "arcs": tables, "capacitance": capacitance,
        "leakage": leakage(bench), "refinement": log, "decks": bench.decks_run,
        "reruns": sum(point.reruns for point in points.values()),
        "non_monotonic": sum(not edge.monotonic for point in points.values() for edge in point.edges.values()),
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
