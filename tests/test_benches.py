import dataclasses
import re

import pytest

from asnear import cells, direct, engine, logic
from asnear import deck as decks
from asnear.kits import kit

from second import batch

EPSILON_OX = 3.9 * 8.854e-12


def oxide_thickness(model):
    """toxe of a sky130 device, read from the first model card after its subcircuit."""
    text = (kit("sky130").root / "libs.tech/combined/continuous/models_fet.spice").read_text()
    start = re.search(rf"^\.subckt\s+{model}\s", text, re.M)
    return float(re.search(r"toxe\s*=\s*([0-9.eE+-]+)", text[start.end():])[1])


def one_point(folder, name, vdd, slew, load, period):
    """(bench, Point) of one table-bench run, which must settle."""
    cell = cells.cell(name)
    header = kit(cell.kit).header()
    bench = direct.Bench(cell, "tt", decks.Condition(vdd, 25), header, 1, folder, None)
    deck, timing = decks.table_deck(cell, bench.steps, bench.condition, slew, load, period, header)
    (result,), = engine.run([(bench.circuit, [deck])], 1, folder, None)
    point, problems = direct.read_point(cell, bench.steps, timing, result, bench.condition, load, header)
    assert problems == []
    return bench, point


def test_pin_capacitance_against_gate_geometry(tmp_path):
    bench, point = one_point(tmp_path, "sky130_fd_sc_hd__xor2_1", 1.8, 10e-12, 1e-15, 4e-9)
    cell = bench.cell
    measured = max(point.capacitance[("A", True)])

    # gate oxide of every transistor whose gate is A: two 0.65/0.15 nfets, two 1.0/0.15 pfets
    hand = sum(device.width * device.length * EPSILON_OX / oxide_thickness(device.model)
               for device in cell.transistors if device.gate == "A")
    assert hand == pytest.approx(4.1e-15, rel=0.03)
    assert 0.7 < measured / hand < 1.4


def test_wrong_function_fails_the_logic_check(tmp_path):
    cell = cells.cell("sky130_fd_sc_hd__xor2_1")
    header = kit("sky130").header()
    right = logic.check(cell, "tt", decks.Condition(1.8, 25), header, 1, tmp_path, None)
    assert right.passed, right.text()
    wrong = dataclasses.replace(cell, functions={"X": "A&B"})
    verdict = logic.check(wrong, "tt", decks.Condition(1.8, 25), header, 1, tmp_path, None)
    assert not verdict.passed
    assert "wrong static level" in verdict.failure


# second simulations as plain batch decks
ENERGY = """* A rise with B low: xor2_1 with a capacitor load, supply charge over the edge
{header}
va a 0 pwl(0 0 1n 0 {end:.6g} 1.8)
vb b 0 0
xdut a b 0 0 vdd vdd x sky130_fd_sc_hd__xor2_1
cx x 0 5f
.option method=gear reltol=1e-4
.tran 1p 4n
.meas tran charge integ i(vdd) from=1n to=4n
.meas tran standing find i(vdd) at=3.999n
.end
"""
LEAKAGE = """* xor2_1 with A high and B low: power of every source at the operating point
{header}
.option gmin=1e-15
va a 0 1.8
vb b 0 0
xdut a b 0 0 vdd vdd x sky130_fd_sc_hd__xor2_1
.control
op
print -(v(vdd)*i(vdd) + v(a)*i(va) + v(b)*i(vb))
.endc
.end
"""


def test_energy_and_leakage_against_second_simulations(tmp_path):
    bench, point = one_point(tmp_path / "run", "sky130_fd_sc_hd__xor2_1", 1.8, 10e-12, 5e-15, 3e-9)
    number = next(number for number, arc in enumerate(bench.arcs) if arc.related == "A" and arc.when == "!B")
    energy = point.edges[(number, True)].energy

    second = batch(tmp_path, ENERGY, end=1e-9 + 10e-12 / 0.6)
    supplied = -second["charge"] + second["standing"] * 3e-9
    expected = 1.8 * supplied - 0.5 * 5e-15 * 1.8 ** 2
    assert energy == pytest.approx(expected, rel=0.03)
    # the load's own CV2 is about 16 fJ, so an energy with it left in or taken twice would show
    assert abs(energy - expected) < 0.1 * 0.5 * 5e-15 * 1.8 ** 2

    leakage = dict(direct.leakage(bench))["A&!B"]
    found = [value for name, value in batch(tmp_path, LEAKAGE).items() if name.startswith("-(")]
    assert len(found) == 1
    assert leakage == pytest.approx(found[0], rel=0.01)


def test_kicked_output_at_low_supply(tmp_path):
    # IHP xor2_1 at 0.45 V: B falling with A low couples X below its 80% threshold before X falls
    bench, point = one_point(tmp_path, "sg13g2_xor2_1", 0.45, 16.7e-12, 1e-15, 200e-9)
    number = next(number for number, arc in enumerate(bench.arcs) if arc.related == "B" and arc.when == "!A")
    kicked = point.edges[(number, False)]
    assert not kicked.monotonic
    # the first crossing of the 80% threshold would give about 6.1 ns
    assert 1.2e-9 < kicked.slew < 2.5e-9
    assert sum(not edge.monotonic for edge in point.edges.values()) == 1


def test_step_control_against_a_fine_step(tmp_path):
    # the longest step period of the sky130 nominal table (about 35 ns) with the fastest edge
    cell = cells.cell("sky130_fd_sc_hd__xor2_1")
    header = kit("sky130").header()
    bench = direct.Bench(cell, "tt", decks.Condition(1.8, 25), header, 1, tmp_path, None)
    timed = [index for index, step in enumerate(bench.steps) if step.arc is not None]
    steps = bench.steps[:timed[1] + 1]
    deck, timing = decks.table_deck(cell, steps, bench.condition, 10e-12, 0.47e-15, 34.6e-9, header)
    stop = timing.end(len(steps) - 1)
    fine = engine.Deck(commands=tuple(f"tran 5e-12 {stop:.12g} 0 1e-12" if command.startswith("tran") else command for command in deck.commands),
                       values=deck.values, alters=deck.alters)
    ours, finer = engine.run([(bench.circuit, [deck, fine])], 1, tmp_path, None)[0]
    for result in (ours, finer):
        assert result.ok, result.failure
    edges = [direct.read_point(cell, steps, timing, result, bench.condition, 0.47e-15, header)[0].edges for result in (ours, finer)]
    assert len(edges[0]) == 2
    for key, edge in edges[0].items():
        assert abs(edge.delay - edges[1][key].delay) < 0.1e-12
        assert abs(edge.slew - edges[1][key].slew) < 0.1e-12


def test_step_control_at_the_largest_load(tmp_path):
    # the largest load of the sky130 nominal table, where a 0.1 ps hold is out of reach: against a run with
    # reltol 1e-5 and a tenth of the print step, the step control made 1.5 ps of delay and 4.7 ps of slew
    # (0.2 and 0.3%); the test holds every edge of the walk to a tenth of the arc bound
    cell = cells.cell("sky130_fd_sc_hd__xor2_1")
    header = kit("sky130").header()
    bench = direct.Bench(cell, "tt", decks.Condition(1.8, 25), header, 1, tmp_path, None)
    load = 70.1e-15
    deck, timing = decks.table_deck(cell, bench.steps, bench.condition, 10e-12, load, 32e-9, header)
    at = next(index for index, command in enumerate(deck.commands) if command.startswith("tran"))
    _, step, stop = deck.commands[at].split()
    tight = deck.commands[:at] + ("option reltol=1e-5", f"tran {float(step) / 10:.6g} {stop}") + deck.commands[at + 1:]
    ours, reference = engine.run([(bench.circuit, [deck, engine.Deck(tight, deck.values, deck.alters)])], 1, tmp_path, None)[0]
    edges = [direct.read_point(cell, bench.steps, timing, result, bench.condition, load, header)[0].edges for result in (ours, reference)]
    assert len(edges[0]) == 8
    assert max(edge.slew for edge in edges[1].values()) > 1e-9
    for key, edge in edges[0].items():
        assert abs(edge.delay - edges[1][key].delay) < 0.1 * direct.bound(edges[1][key].delay)
        assert abs(edge.slew - edges[1][key].slew) < 0.1 * direct.bound(edges[1][key].slew)


def test_long_source_lists_reach_ngspice_whole(tmp_path):
    # the fa_1 walk of 131 steps writes PWL lists of about 1,400 characters; each must arrive whole
    cell = cells.cell("sky130_fd_sc_hd__fa_1")
    header = kit("sky130").header()
    bench = direct.Bench(cell, "tt", decks.Condition(1.8, 25), header, 1, tmp_path, None)
    deck, timing = decks.table_deck(cell, bench.steps, bench.condition, 10e-12, 1e-15, 2e-9, header)
    written = {pin: decks.pwl(*decks.source_moments(bench.steps, pin, timing), 1.8).split() for pin in cell.inputs}
    assert max(len(f"alter @va[pwl] = [ {' '.join(values)} ]") for values in written.values()) > engine.COMMAND_CHARACTERS
    commands = [command for command in deck.commands if not command.startswith(("tran", "meas"))]
    names, reads = [], []
    for pin, values in written.items():
        source = f"v{decks.node(pin)}"
        reads += [f"let {source}_length = length(@{source}[pwl])", f"let {source}_last = @{source}[pwl][{len(values) - 2}]"]
        names += [f"{source}_length", f"{source}_last"]
    (result,), = engine.run([(bench.circuit, [engine.Deck(tuple(commands + reads), tuple(names), deck.alters)])], 1, tmp_path, None)
    assert result.ok, result.failure
    for pin, values in written.items():
        source = f"v{decks.node(pin)}"
        assert result.values[f"{source}_length"] == len(values)
        assert result.values[f"{source}_last"] == pytest.approx(float(values[-2]), rel=1e-12)


HISTORY = """* B rise with A low, after {before} fall
{header}
va a 0 pwl(0 {a0} {period} {a0} {a_end:.6g} 0)
vb b 0 pwl(0 {b0} {period} {b0} {b_end:.6g} 0 {second:.6g} 0 {rise_end:.6g} 1.8)
xdut a b 0 0 vdd vdd x sky130_fd_sc_hd__xor2_1
cx x 0 1.24f
.option method=gear reltol=1e-4 trtol=1 chgtol=1e-17 abstol=1e-14 vntol=1e-7
.tran 1p {stop:.6g}
.meas tran input when v(b)=0.9 rise=1 from={second:.6g}
.meas tran output when v(x)=0.9 rise=1 from={second:.6g}
.end
"""


def test_table_takes_the_slower_history(tmp_path):
    # B rising with A low is slower after an A fall, which leaves the node between X7 and X9 discharged,
    # than after a B fall, which leaves it charged through X7
    slew, load, period = 18.5e-12, 1.24e-15, 4e-9
    bench, point = one_point(tmp_path / "run", "sky130_fd_sc_hd__xor2_1", 1.8, slew, load, period)
    number = next(number for number, arc in enumerate(bench.arcs) if arc.related == "B" and arc.when == "!A")
    table = point.edges[(number, True)]

    ramp = slew / 0.6
    fields = {"period": period, "second": 2 * period, "rise_end": 2 * period + ramp, "stop": 3 * period}
    after = {}
    for before, a0, b0 in (("an A", 1.8, 0), ("a B", 0, 1.8)):
        found = batch(tmp_path, HISTORY, before=before, a0=a0, b0=b0, a_end=period + ramp, b_end=period + ramp, **fields)
        after[before] = found["output"] - found["input"]
    assert after["an A"] - after["a B"] > 1e-12
    assert abs(table.delay - after["an A"]) < 0.5e-12
    assert table.history > 0


def test_own_measures_against_ngspice_meas(tmp_path):
    # with two spaces a meas line is no form that the engine evaluates itself, so ngspice's meas evaluates it
    cell = cells.cell("sky130_fd_sc_hd__xor2_1")
    header = kit("sky130").header()
    bench = direct.Bench(cell, "tt", decks.Condition(1.8, 25), header, 1, tmp_path, None)
    deck, timing = decks.table_deck(cell, bench.steps, bench.condition, 50e-12, 5e-15, 3e-9, header)
    spelt = engine.Deck(tuple(command.replace("meas tran", "meas  tran", 1) for command in deck.commands), deck.values, deck.alters)
    assert sum(engine.own_measure(command) is not None for command in deck.commands) == len(deck.values)
    assert not any(engine.own_measure(command) for command in spelt.commands)
    ours, theirs = engine.run([(bench.circuit, [deck, spelt])], 1, tmp_path, None)[0]
    assert ours.ok and theirs.ok, (ours.failure, theirs.failure)
    # ngspice keeps a meas result to seven digits. Its integ differs from the trapezoid with interpolated ends by up
    # to 8e-5 of a supply charge here, far below the energy's own bound.
    for name in deck.values:
        tolerance = 1e-4 if name.startswith("q") else 1e-6
        assert ours.values[name] == pytest.approx(theirs.values[name], rel=tolerance, abs=1e-20), name


def test_corner_scale_follows_the_supply(tmp_path):
    # a shipped corner keeps the kit's index without a run; off the shipped list, a lower supply scales it up,
    # a higher one down
    info = kit("sky130")
    nominal = info.nominal_corner
    assert direct.corner_scale(info, nominal.process, decks.Condition(nominal.vdd, nominal.temp), 1, tmp_path, None) == (1.0, 0.0)
    found = {vdd: direct.corner_scale(info, "tt", decks.Condition(vdd, 25.0), 1, tmp_path, None) for vdd in (1.62, 1.98, 0.9)}
    scales = {vdd: scale for vdd, (scale, _) in found.items()}
    # four inv_1 inputs of about 2 fF each
    assert 6e-15 < found[0.9][1] < 12e-15
    assert scales[1.98] < 1 < scales[1.62] < scales[0.9]
    # near threshold: the slowest output slew of inv_1 came out 33 times that at 1.8 V
    assert scales[0.9] > 10


def test_logic_check_doubles_its_step_at_low_supply(tmp_path):
    # at 0.60 V the first 2 ns step leaves the inputs' own edges unfinished; the check doubles it and passes
    cell = cells.cell("sky130_fd_sc_hd__xor2_1")
    verdict = logic.check(cell, "tt", decks.Condition(0.6, 25.0), kit("sky130").header(), 1, tmp_path, None)
    assert verdict.passed, verdict.failure
    assert verdict.period > 100e-9
