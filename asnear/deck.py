"""Testbench circuits and the per-run decks that time every arc of a cell in one transient."""

import collections
import dataclasses
import re
import string
from pathlib import Path

import scipy.optimize

from . import engine
from .engine import Circuit, Deck
from .kits import kit

DECKS = Path(__file__).resolve().parent.parent / "decks"
OPTIONS = "method=gear reltol=2e-4 trtol=1 chgtol=1e-17 abstol=1e-14 vntol=1e-7"
CHARGE_TOLERANCE = 1e-17 / 0.6  # coulombs per volt of supply
POINTS_PER_STEP = 25  # the print step; ngspice's own error control sets the steps on an edge
RAIL_BAND = 0.1  # a static level must lie within 10% of the swing from its rail
SETTLE_SLEWS = 3  # output slews between the far threshold crossing and the next edge


@dataclasses.dataclass(frozen=True)
class Condition:
    vdd: float
    temp: float


@dataclasses.dataclass(frozen=True)
class Step:
    """One input vector, held for one period. measured names the arc whose related pin moved into it."""

    levels: tuple  # ((pin, level), ...) in input order
    moved: tuple
    arc: object = None

    @property
    def vector(self):
        return dict(self.levels)


def start_vectors(cell, arcs):
    """{(start vector, related pin): arcs}: the vector each timed edge leaves, as a sorted tuple of levels."""
    found = {}
    for arc in arcs:
        for level in (0, 1):
            start = tuple(arc.levels(level)[pin] for pin in cell.inputs)
            found.setdefault((start, arc.related), []).append(arc)
    return found


def histories(cell, arcs):
    """Every (previous vector, start vector, related pin, arc) to be timed: each arc edge after each one-input
    change that can lead to its start vector."""
    wanted = []
    for (start, related), timed in start_vectors(cell, arcs).items():
        for position in range(len(cell.inputs)):
            previous = start[:position] + (1 - start[position],) + start[position + 1:]
            wanted += [(previous, start, related, arc) for arc in timed]
    return wanted


def flip(vector, position):
    return vector[:position] + (1 - vector[position],) + vector[position + 1:]


def sequence(cell, arcs):
    """One input moving per step, through every arc edge after every one-input change into its start vector.

    Internal nodes keep the charge that the previous vector left (the node between the series nMOS of sky130
    xor2_1 after a B fall), so an edge can be slower after one history than after another. The walk is an Euler
    circuit over the wanted (previous, start, next) triples, with shortest linking walks where the triples alone
    do not balance, so each triple costs about one step."""
    inputs = cell.inputs
    wanted = collections.defaultdict(list)
    for previous, start, related, arc in histories(cell, arcs):
        wanted[(previous, start), (start, flip(start, inputs.index(related)))].append(arc)
    moves = collections.defaultdict(list)
    for (here, there), timed in wanted.items():
        moves[here] += [there] * len(timed)

    # balance every state by the cheapest set of linking walks from those entered more often than left
    balance = collections.Counter()
    for here, targets in moves.items():
        balance[here] += len(targets)
        for there in targets:
            balance[there] -= 1
    short = [state for state in sorted(balance, key=str) for _ in range(-balance[state])]
    spare = [state for state in sorted(balance, key=str) for _ in range(balance[state])]
    links = [[linking_walk(here, {there}, len(inputs)) for there in spare] for here in short]
    origin = (None, (0,) * len(inputs))
    walk = [origin]
    if short:
        # The walk need not close, so one spare state may be its start and one short state its end.
        best = None
        for left_out in range(len(short)):
            for first in range(len(spare)):
                cost = [[len(links[row][column]) for column in range(len(spare)) if column != first]
                        for row in range(len(short)) if row != left_out]
                rows, columns = scipy.optimize.linear_sum_assignment(cost) if cost else ([], [])
                total = sum(cost[row][column] for row, column in zip(rows, columns))
                total += len(linking_walk(origin, {spare[first]}, len(inputs)))
                if best is None or total < best[0]:
                    kept_rows = [row for row in range(len(short)) if row != left_out]
                    kept_columns = [column for column in range(len(spare)) if column != first]
                    best = (total, first, [(kept_rows[row], kept_columns[column]) for row, column in zip(rows, columns)])
        _, first, pairs = best
        walk = linking_walk(origin, {spare[first]}, len(inputs))
        for row, column in pairs:
            path = links[row][column]
            for before, after in zip(path, path[1:]):
                moves[before].append(after)

    # Hierholzer on each part in turn, linked by the shortest walks
    for targets in moves.values():
        targets.sort(key=str, reverse=True)
    while any(moves.values()):
        walk += linking_walk(walk[-1], {state for state, targets in moves.items() if targets}, len(inputs))[1:]
        stack, circuit = [walk[-1]], []
        while stack:
            if moves[stack[-1]]:
                stack.append(moves[stack[-1]].pop())
            else:
                circuit.append(stack.pop())
        walk += circuit[::-1][1:]

    steps = [Step(tuple(zip(inputs, walk[0][1])), ())]
    for (previous, start), (_, after) in zip(walk, walk[1:]):
        related = inputs[next(position for position in range(len(inputs)) if start[position] != after[position])]
        due = wanted.get(((previous, start), (start, after)))
        steps.append(Step(tuple(zip(inputs, after)), (related,), due.pop() if due else None))
    if any(wanted.values()):
        raise ValueError(f"{cell.name}: the walk missed an arc edge")
    return steps


def linking_walk(state, targets, width):
    """Shortest list of states from state to one in targets, one input moving per step; breadth first."""
    if state in targets:
        return [state]
    seen, frontier = {state}, [[state]]
    while frontier:
        following = []
        for path in frontier:
            _, now = path[-1]
            for position in range(width):
                after = (now, flip(now, position))
                if after in targets:
                    return path + [after]
                if after not in seen:
                    seen.add(after)
                    following.append(path + [after])
        frontier = following
    raise ValueError("no walk of one-input steps links two arc edges")


def node(port):
    return re.sub(r"\W", "_", port.lower())


def render(template, **fields):
    text = (DECKS / template).read_text()
    return string.Template(text).substitute(fields)


def dut_nodes(cell, info, signal=None):
    """The subcircuit's ports as bench nodes: supplies to vdd or ground, signals by name or by signal(port)."""
    nodes = []
    for port in cell.ports:
        if port in info.power_pins:
            nodes.append("vdd")
        elif port in info.ground_pins:
            nodes.append("0")
        else:
            nodes.append(signal(port) if signal else node(port))
    return " ".join(nodes)


def table_circuit(cell, process, vdd=None):
    info = kit(cell.kit)
    vdd = info.nominal_vdd if vdd is None else vdd
    sources = "\n".join(f"v{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs)
    loads = "\n".join(f"cload_{node(pin)} {node(pin)} 0 1f" for pin in cell.outputs)
    text = render("table_bench.sp", cell=cell.name, kit=info.name, process=process, models="\n".join(info.model_lines(process)),
                  netlist=info.spice, vdd=f"{vdd:.6g}", sources=sources, dut_nodes=dut_nodes(cell, info), loads=loads, options=OPTIONS)
    return circuit_of(text, info)


def paper_circuit(cell, process, vdd=None):
    info = kit(cell.kit)
    vdd = info.nominal_vdd if vdd is None else vdd
    from .cells import cell as kit_cell

    driver, fanout = kit_cell(info.cell_name(info.driver)), kit_cell(info.cell_name(info.fanout))
    sources = "\n".join(f"vs{node(pin)} s{node(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs)
    drivers = "\n".join(f"xdrive_{node(pin)} {inverter_nodes(driver, info, 's' + node(pin), node(pin))} {driver.name}" for pin in cell.inputs)
    loads = "\n".join(f"xload_{node(pin)} {inverter_nodes(fanout, info, node(pin), 'far_' + node(pin))} {fanout.name}" for pin in cell.outputs)
    text = render("paper_bench.sp", cell=cell.name, kit=info.name, process=process, models="\n".join(info.model_lines(process)),
                  netlist=info.spice, vdd=f"{vdd:.6g}", sources=sources, drivers=drivers, dut_nodes=dut_nodes(cell, info),
                  loads=loads, options=OPTIONS, driver=driver.name, fanout=fanout.name)
    return circuit_of(text, info)


def inverter_nodes(inverter, info, inside, outside):
    (source,), (sink,) = inverter.inputs, inverter.outputs
    mapping = {source: inside, sink: outside}
    return " ".join(mapping.get(port) or ("vdd" if port in info.power_pins else "0") for port in inverter.ports)


def circuit_of(text, info):
    lines = [line for line in text.split("\n")]
    title, body = lines[0], tuple(line for line in lines[1:] if line.strip())
    return Circuit(title=title, lines=body, setup=info.setup)


def ramp(header, slew, rising):
    """Rail-to-rail length of a straight input ramp whose table slew is slew."""
    edge = "rise" if rising else "fall"
    span = getattr(header, f"slew_upper_threshold_pct_{edge}") - getattr(header, f"slew_lower_threshold_pct_{edge}")
    if span <= 0:
        raise ValueError("the upper slew threshold is not above the lower one")
    return slew * header.slew_derate_from_library * 100 / span


def crossing_share(header, rising):
    """How far along a rail-to-rail ramp the input threshold is crossed."""
    share = (header.input_threshold_pct_rise if rising else header.input_threshold_pct_fall) / 100
    return share if rising else 1 - share


@dataclasses.dataclass(frozen=True)
class Timing:
    """The times of one run: each step lasts period, and the edge into step k starts at k * period."""

    period: float
    ramps: dict  # {step index: rail-to-rail ramp length of its edge}

    def start(self, index):
        return index * self.period

    def end(self, index):
        return (index + 1) * self.period


def pwl(levels, moments, vdd):
    """PWL points of one source: (start, length, new level) for each of its edges."""
    points, level = [(0.0, levels[0] * vdd)], levels[0]
    for start, length, new in moments:
        points += [(start, level * vdd), (start + length, new * vdd)]
        level = new
    return " ".join(f"{time:.12g} {volts:.9g}" for time, volts in points)


def pwl_commands(source, points):
    """Commands that give source the PWL points. ngspice keeps only the first 1023 characters of a command, so a
    longer list is built element by element in a vector that the alter then reads."""
    line = f"alter @{source}[pwl] = [ {points} ]"
    if len(line) <= engine.COMMAND_CHARACTERS:
        return [line]
    values, vector = points.split(), f"pwl_{source}"
    return ([f"let {vector} = vector({len(values)})"] + [f"let {vector}[{index}] = {value}" for index, value in enumerate(values)]
            + [f"alter @{source}[pwl] = {vector}"])


def source_moments(steps, pin, timing, invert=False):
    moments = []
    for index, step in enumerate(steps[1:], 1):
        if pin in step.moved:
            level = step.vector[pin]
            moments.append((timing.start(index), timing.ramps[index], 1 - level if invert else level))
    first = steps[0].vector[pin]
    return [1 - first if invert else first], moments


def output_thresholds(header, vdd, rising):
    edge = "rise" if rising else "fall"
    middle = getattr(header, f"output_threshold_pct_{edge}") / 100 * vdd
    lower = getattr(header, f"slew_lower_threshold_pct_{edge}") / 100 * vdd
    upper = getattr(header, f"slew_upper_threshold_pct_{edge}") / 100 * vdd
    return lower, middle, upper


def edge_word(rising):
    return "rise" if rising else "fall"


def when(name, signal, volts, rising, start, end, which="LAST"):
    return f"meas tran {name} when v({signal})={volts:.9g} {edge_word(rising)}={which} from={start:.12g} to={end:.12g}"


def timing_commands(cell, steps, timing, header, vdd, table_bench, timed=True):
    """meas lines for every step: end levels and, where timed, threshold crossings of each moved input and timed
    output, and on the table bench the charge drawn from the inputs and the supply.

    Each crossing is the last one inside its step, as Liberty times a settled edge. An output that a coupled input
    edge kicks across a slew threshold before it switches (IHP xor2_1 at 0.45 V) would otherwise give its first
    crossing and a slew several times too long, so the first crossing of the near threshold is kept as well to flag it."""
    commands, names = [], []
    for index, step in enumerate(steps):
        end = timing.end(index) * (1 - 1e-9)
        for output in cell.outputs:
            name = f"lvl_{index}_{node(output)}"
            commands.append(f"meas tran {name} find v({node(output)}) at={end:.12g}")
            names.append(name)
        if index == 0 or not timed:
            continue
        start = timing.start(index)
        for pin in step.moved:
            rising = bool(step.vector[pin])
            threshold = (header.input_threshold_pct_rise if rising else header.input_threshold_pct_fall) / 100 * vdd
            commands.append(when(f"cross_{index}_{node(pin)}", node(pin), threshold, rising, start, end))
            names.append(f"cross_{index}_{node(pin)}")

            # the paper bench's pin edge is shaped by its driver, so its slew is measured
            if not table_bench and step.arc is not None and pin == step.arc.related:
                lower, _, upper = output_thresholds(header, vdd, rising)
                near, far = (lower, upper) if rising else (upper, lower)
                commands += [when(f"in_near_{index}", node(pin), near, rising, start, end),
                             when(f"in_far_{index}", node(pin), far, rising, start, end)]
                names += [f"in_near_{index}", f"in_far_{index}"]
        if table_bench:
            commands.append(f"meas tran ileak_{index} find i(vdd) at={end:.12g}")
            commands.append(f"meas tran qvdd_{index} integ i(vdd) from={start:.12g} to={end:.12g}")
            names += [f"ileak_{index}", f"qvdd_{index}"]
            for pin in step.moved:
                commands.append(f"meas tran qin_{index}_{node(pin)} integ i(v{node(pin)}) from={start:.12g} to={end:.12g}")
                names.append(f"qin_{index}_{node(pin)}")
        if step.arc is None:
            continue
        arc, previous = step.arc, steps[index - 1].vector
        before, after = (cell.evaluate(levels)[arc.output] for levels in (previous, step.vector))
        if before == after:
            raise ValueError(f"{cell.name}: step {index} moves {arc.related} without moving {arc.output}")
        rising = bool(after)
        lower, middle, upper = output_thresholds(header, vdd, rising)
        near, far = (lower, upper) if rising else (upper, lower)
        out = node(arc.output)
        commands += [when(f"mid_{index}", out, middle, rising, start, end), when(f"near_{index}", out, near, rising, start, end),
                     when(f"far_{index}", out, far, rising, start, end), when(f"first_{index}", out, near, rising, start, end, "1")]
        names += [f"mid_{index}", f"near_{index}", f"far_{index}", f"first_{index}"]
    return commands, names


def charge_option(condition):
    """The charge tolerance of the step control, in proportion to the supply. Node charges scale with the swing,
    so this keeps the same relative accuracy at every supply; a fixed 1e-17 C costs a fifth more time points at
    1.8 V for no accuracy that the tables can use."""
    return f"option chgtol={CHARGE_TOLERANCE * condition.vdd:.3g}"


def tran_command(timing, count):
    stop = timing.end(count - 1)
    return f"tran {stop / (count * POINTS_PER_STEP):.6g} {stop:.12g}"


def table_deck(cell, steps, condition, slew, load, period, header):
    """One run of the table bench: every arc at one input slew and one load."""
    ramps = {index: ramp(header, slew, bool(step.vector[step.moved[0]])) for index, step in enumerate(steps) if index and step.moved}
    timing = Timing(period, ramps)
    if max(ramps.values()) >= period:
        raise ValueError(f"a step of {period:g} s is shorter than its ramp")
    commands = [f"option temp={condition.temp:g}", charge_option(condition)]
    for pin in cell.inputs:
        first, moments = source_moments(steps, pin, timing)
        commands += pwl_commands(f"v{node(pin)}", pwl(first, moments, condition.vdd))
    more, names = timing_commands(cell, steps, timing, header, condition.vdd, True)
    commands = commands + [tran_command(timing, len(steps))] + more
    alters = (("vdd", "dc", condition.vdd),) + tuple((f"cload_{node(pin)}", "capacitance", load) for pin in cell.outputs)
    return Deck(commands=tuple(commands), values=tuple(names), alters=alters), timing


def paper_deck(cell, steps, condition, source_slew, period, header, timed=True):
    """One run of the paper bench. The sources drive inverters, so each source moves opposite to its cell pin.
    Untimed, it measures the end levels alone, which is all that the logic check judges."""
    ramps = {index: ramp(header, source_slew, not step.vector[step.moved[0]]) for index, step in enumerate(steps) if index and step.moved}
    timing = Timing(period, ramps)
    commands = [f"option temp={condition.temp:g}", charge_option(condition)]
    for pin in cell.inputs:
        first, moments = source_moments(steps, pin, timing, invert=True)
        commands += pwl_commands(f"vs{node(pin)}", pwl(first, moments, condition.vdd))
    more, names = timing_commands(cell, steps, timing, header, condition.vdd, False, timed)
    commands = commands + [tran_command(timing, len(steps))] + more
    return Deck(commands=tuple(commands), values=tuple(names), alters=(("vdd", "dc", condition.vdd),)), timing


def leakage_deck(cell, levels, condition):
    """DC operating point of one static input state on the table bench; the power of every source is its leakage."""
    commands = [f"option temp={condition.temp:g}"]
    for pin in cell.inputs:
        volts = levels[pin] * condition.vdd
        commands.append(f"alter @v{node(pin)}[pwl] = [ 0 {volts:.9g} 1 {volts:.9g} ]")
    # gmin's own conductances would swamp picowatt leakage at its default of 1e-12. The input sources count
    # too: on the thin IHP oxide the gate current they feed is near half of the cell's leakage.
    drawn = " + ".join(["v(vdd) * i(vdd)"] + [f"v({node(pin)}) * i(v{node(pin)})" for pin in cell.inputs])
    commands += ["option gmin=1e-15", "op", f"let leakage = -({drawn})"]
    commands += [f"let level_{node(pin)} = v({node(pin)})" for pin in cell.outputs]
    names = ("leakage",) + tuple(f"level_{node(pin)}" for pin in cell.outputs)
    return Deck(commands=tuple(commands), values=names, alters=(("vdd", "dc", condition.vdd),))


def measures_only(result):
    """Whether all that failed in a run is a meas that found no crossing, which a longer step may mend."""
    return not result.ok and bool(result.failed_measures) and result.failure.startswith("measure")


def edges_of(cell, steps, timing, values, vdd):
    """({step index: (delay, raw slew, monotonic)}, problems): every end level against the function, and each timed edge
    settled SETTLE_SLEWS output slews before the next edge."""
    edges, problems = {}, []
    for index, step in enumerate(steps):
        expected = cell.evaluate(step.vector)
        for output in cell.outputs:
            level = values.get(f"lvl_{index}_{node(output)}")
            if level is None or abs(level - expected[output] * vdd) > RAIL_BAND * vdd:
                problems.append(f"{output} not at its level after step {index}")
        if step.arc is None:
            continue
        names = [f"cross_{index}_{node(step.arc.related)}", f"mid_{index}", f"near_{index}", f"far_{index}", f"first_{index}"]
        if any(name not in values for name in names):
            problems.append(f"step {index}: the output did not cross its thresholds within the step")
            continue
        crossed, middle, near, far, first = (values[name] for name in names)
        slew = far - near
        if not slew > 0:
            problems.append(f"step {index}: the output crossed its far threshold before its near one")
            continue
        if far + SETTLE_SLEWS * slew > timing.end(index):
            problems.append(f"step {index}: the output settled too late")
        edges[index] = (middle - crossed, slew, near - first <= 1e-3 * slew)
    return edges, problems
