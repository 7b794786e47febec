import pytest

from asnear import cells, direct, logic
from asnear import deck as decks
from asnear.arcs import arcs
from asnear.engine import Result
from asnear.kits import kit

# a 3 x 4 table whose every entry differs, so that a swapped axis or interval shows
SLEWS = (1.0, 2.0, 4.0)
LOADS = (10.0, 20.0, 40.0, 80.0)
VALUES = [[1.0, 2.0, 4.5, 9.0],
          [1.5, 3.0, 6.5, 12.0],
          [2.5, 5.5, 10.0, 19.0]]


def bilinear(slew, load):
    """The same interpolation, written out term by term for one cell of the table."""
    i = 0 if slew < 2 else 1
    j = 0 if load < 20 else 1 if load < 40 else 2
    s0, s1, c0, c1 = SLEWS[i], SLEWS[i + 1], LOADS[j], LOADS[j + 1]
    a, b, c, d = VALUES[i][j], VALUES[i][j + 1], VALUES[i + 1][j], VALUES[i + 1][j + 1]
    u, v = (slew - s0) / (s1 - s0), (load - c0) / (c1 - c0)
    return a * (1 - u) * (1 - v) + b * (1 - u) * v + c * u * (1 - v) + d * u * v


@pytest.mark.parametrize("slew, load", [(1.5, 15.0), (3.0, 30.0), (3.5, 60.0), (1.2, 70.0), (2.0, 20.0), (4.0, 80.0)])
def test_interpolation_off_grid(slew, load):
    assert direct.interpolate(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(bilinear(slew, load), rel=1e-12)


def test_interpolation_last_interval_in_both_axes():
    # slew 3.0 is halfway along the last slew interval and load 60 halfway along the last load interval
    expected = (6.5 + 12.0 + 10.0 + 19.0) / 4
    assert direct.interpolate(SLEWS, LOADS, VALUES, 3.0, 60.0) == pytest.approx(expected)


def test_interpolation_axes_not_swapped():
    assert direct.interpolate(SLEWS, LOADS, VALUES, 1.0, 20.0) == 2.0
    assert direct.interpolate(SLEWS, LOADS, VALUES, 2.0, 10.0) == 1.5


def test_interpolation_extrapolates_past_the_ends():
    assert direct.interpolate(SLEWS, LOADS, VALUES, 1.0, 160.0) == pytest.approx(9.0 + (9.0 - 4.5) * 2)
    assert direct.interpolate(SLEWS, LOADS, VALUES, 8.0, 10.0) == pytest.approx(2.5 + (2.5 - 1.5) * 2)


def test_bound_is_five_percent_or_two_ps():
    assert direct.bound(100e-12) == pytest.approx(5e-12)
    assert direct.bound(40e-12) == pytest.approx(2e-12)
    assert direct.bound(39e-12) == pytest.approx(2e-12)
    assert direct.bound(41e-12) == pytest.approx(2.05e-12)
    assert direct.bound(-100e-12) == pytest.approx(5e-12)


def fake_run(cell, steps, timing, header, vdd, load, drop=(), change=None):
    """Values that a settled run of the table bench would give, from the sequence itself."""
    values = {}
    for index, step in enumerate(steps):
        expected = cell.evaluate(step.vector)
        for output in cell.outputs:
            values[f"lvl_{index}_{decks.node(output)}"] = expected[output] * vdd
        if index == 0:
            continue
        values[f"ileak_{index}"] = -1e-9
        values[f"qvdd_{index}"] = -load * vdd * 1.2 - 1e-9 * timing.period
        for pin in step.moved:
            rising = bool(step.vector[pin])
            values[f"cross_{index}_{decks.node(pin)}"] = timing.start(index) + decks.crossing_share(header, rising) * timing.ramps[index]
            values[f"qin_{index}_{decks.node(pin)}"] = 2e-15 * vdd * (1 + 0.1 * rising)
        if step.arc is not None:
            crossed = values[f"cross_{index}_{decks.node(step.arc.related)}"]
            values[f"mid_{index}"] = crossed + 50e-12 + index * 1e-12
            values[f"first_{index}"] = values[f"near_{index}"] = values[f"mid_{index}"] - 15e-12
            values[f"far_{index}"] = values[f"near_{index}"] + 30e-12
            values[f"in_near_{index}"], values[f"in_far_{index}"] = crossed - 10e-12, crossed + 10e-12
    for name in drop:
        values.pop(name)
    values |= change or {}
    return Result(ok=not drop, values=values, failed_measures=tuple(drop), failure="measure: failed" if drop else "", messages=())


@pytest.fixture
def xor():
    cell = cells.cell("sky130_fd_sc_hd__xor2_1")
    steps = decks.sequence(cell, arcs(cell))
    header = kit("sky130").header()
    timing = decks.Timing(1e-9, {index: decks.ramp(header, 20e-12, True) for index in range(1, len(steps))})
    return cell, steps, timing, header


def test_read_point_settled(xor):
    cell, steps, timing, header = xor
    point, problems = direct.read_point(cell, steps, timing, fake_run(cell, steps, timing, header, 1.8, 5e-15), decks.Condition(1.8, 25), 5e-15, header)
    assert problems == []
    assert len(point.edges) == 8
    energy = next(iter(point.edges.values())).energy
    assert energy == pytest.approx(1.8 * (5e-15 * 1.8 * 1.2) - 0.5 * 5e-15 * 1.8 ** 2)
    assert point.capacitance[("A", True)][0] == pytest.approx(2.2e-15)


def test_energy_leaves_out_the_other_output_load_where_it_rises(monkeypatch):
    # fa_1: the fake supply charge is 1.2 load swings per step, so the arc's energy is 1.2 C V^2 less half of
    # its own load's C V^2 and, where the other output rises in the same step, less all of that one's
    cell = cells.cell("sky130_fd_sc_hd__fa_1")
    steps = decks.sequence(cell, arcs(cell))
    header = kit("sky130").header()
    timing = decks.Timing(1e-9, {index: decks.ramp(header, 20e-12, True) for index in range(1, len(steps))})
    vdd, load = 1.8, 5e-15
    monkeypatch.setattr(direct, "slowest", lambda histories: histories)
    point, problems = direct.read_point(cell, steps, timing, fake_run(cell, steps, timing, header, vdd, load),
                                        decks.Condition(vdd, 25), load, header)
    assert problems == []
    number_of = {arc: number for number, arc in enumerate(arcs(cell))}
    seen, moves = {}, set()
    for index, step in enumerate(steps[1:], 1):
        if step.arc is None:
            continue
        before, after = cell.evaluate(steps[index - 1].vector), cell.evaluate(step.vector)
        other = next(output for output in cell.outputs if output != step.arc.output)
        moves.add(after[other] - before[other])
        key = (number_of[step.arc], bool(after[step.arc.output]))
        hand = vdd * (load * vdd * 1.2) - 0.5 * load * vdd ** 2 - (load * vdd ** 2 if after[other] > before[other] else 0)
        history = seen.setdefault(key, 0)
        assert point.edges[key][history].energy == pytest.approx(hand, rel=1e-9)
        seen[key] += 1
    assert moves == {-1, 0, 1}


def test_read_point_level_just_past_the_band(xor):
    cell, steps, timing, header = xor
    inside = {"lvl_1_x": 1.8 * 0.901}
    outside = {"lvl_1_x": 1.8 * 0.899}
    assert direct.read_point(cell, steps, timing, fake_run(cell, steps, timing, header, 1.8, 5e-15, change=inside), decks.Condition(1.8, 25), 5e-15, header)[1] == []
    assert direct.read_point(cell, steps, timing, fake_run(cell, steps, timing, header, 1.8, 5e-15, change=outside), decks.Condition(1.8, 25), 5e-15, header)[1]


def test_read_point_late_edge_is_a_problem(xor):
    cell, steps, timing, header = xor
    index = next(index for index, step in enumerate(steps) if step.arc is not None)
    late = {f"near_{index}": timing.end(index) - 3.9 * 30e-12, f"first_{index}": timing.end(index) - 3.9 * 30e-12,
            f"far_{index}": timing.end(index) - 2.9 * 30e-12}
    early = {f"near_{index}": timing.end(index) - 4.1 * 30e-12, f"first_{index}": timing.end(index) - 4.1 * 30e-12,
             f"far_{index}": timing.end(index) - 3.1 * 30e-12}
    assert direct.read_point(cell, steps, timing, fake_run(cell, steps, timing, header, 1.8, 5e-15, change=late), decks.Condition(1.8, 25), 5e-15, header)[1]
    assert not direct.read_point(cell, steps, timing, fake_run(cell, steps, timing, header, 1.8, 5e-15, change=early), decks.Condition(1.8, 25), 5e-15, header)[1]


def test_read_point_failed_measure_is_a_problem(xor):
    cell, steps, timing, header = xor
    index = next(index for index, step in enumerate(steps) if step.arc is not None)
    run = fake_run(cell, steps, timing, header, 1.8, 5e-15, drop=(f"mid_{index}",))
    assert direct.read_point(cell, steps, timing, run, decks.Condition(1.8, 25), 5e-15, header)[1]


def test_read_point_misplaced_input_edge_fails(xor):
    cell, steps, timing, header = xor
    moved = {"cross_1_a": timing.start(1) + 0.9 * timing.ramps[1]}
    with pytest.raises(direct.DirectError, match="crossed its threshold"):
        direct.read_point(cell, steps, timing, fake_run(cell, steps, timing, header, 1.8, 5e-15, change=moved), decks.Condition(1.8, 25), 5e-15, header)


def test_read_point_ngspice_failure_fails(xor):
    cell, steps, timing, header = xor
    failed = Result(ok=False, values={}, failed_measures=(), failure="error: no such device", messages=())
    with pytest.raises(direct.DirectError, match="ngspice failed"):
        direct.read_point(cell, steps, timing, failed, decks.Condition(1.8, 25), 5e-15, header)


def test_logic_judge_band_and_missing_value():
    cell = cells.cell("sky130_fd_sc_hd__xor2_1")
    steps = logic.steps_of(cell)
    values = {f"lvl_{index}_x": cell.evaluate(step.vector)["X"] * 1.8 for index, step in enumerate(steps)}
    assert logic.judge(cell, steps, values, 1.8)[1] == []
    assert logic.judge(cell, steps, values | {"lvl_1_x": 1.8 * 0.899}, 1.8)[1] == [(1, "X")]
    assert logic.judge(cell, steps, values | {"lvl_0_x": 1.8 * 0.099}, 1.8)[1] == []
    assert logic.judge(cell, steps, values | {"lvl_0_x": 1.8 * 0.101}, 1.8)[1] == [(0, "X")]
    values.pop("lvl_2_x")
    with pytest.raises(logic.LogicError):
        logic.judge(cell, steps, values, 1.8)


def test_logic_deck_measures_levels_only():
    cell = cells.cell("sky130_fd_sc_hd__xor2_1")
    steps = logic.steps_of(cell)
    arguments = (cell, steps, decks.Condition(0.6, 25.0), 20e-12, 2e-9, kit("sky130").header())
    timed, _ = decks.paper_deck(*arguments)
    levels, _ = decks.paper_deck(*arguments, timed=False)
    measures = [command.split()[2] for command in levels.commands if command.startswith("meas tran")]
    assert measures and all(name.startswith("lvl_") for name in measures)
    assert set(levels.values) == set(measures)
    assert any(command.split()[2].startswith("cross_") for command in timed.commands if command.startswith("meas tran"))
    # the same deck as the timed one, less its crossing measures, in the same order
    assert levels.commands == tuple(command for command in timed.commands
                                    if not command.startswith("meas tran") or command.split()[2].startswith("lvl_"))


def test_logic_check_that_did_not_run_fails(monkeypatch):
    cell = cells.cell("sky130_fd_sc_hd__xor2_1")
    failed = Result(ok=False, values={}, failed_measures=(), failure="unknown: a message", messages=())
    monkeypatch.setattr(logic.engine, "run", lambda jobs, *arguments, **options: [[failed for _ in decks] for _, decks in jobs])
    with pytest.raises(logic.LogicError, match="the logic check did not run \\(ngspice: unknown: a message\\)"):
        logic.check(cell, "tt", decks.Condition(1.8, 25.0), kit("sky130").header())


def test_logic_visits_every_vector():
    for name in ("sky130_fd_sc_hd__fa_1", "sg13g2_mux2_1", "sg13g2_buf_8"):
        assert logic.all_vectors_visited(cells.cell(name))


def test_ramp_follows_thresholds_and_derate():
    header = kit("sky130").header()
    assert decks.ramp(header, 60e-12, True) == pytest.approx(100e-12)
    assert decks.crossing_share(header, True) == pytest.approx(0.5)


def point_with(slews):
    return direct.Point({key: direct.Edge(1e-11, slew, 0.0) for key, slew in slews.items()}, {}, 1e-9, 0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_load_takes_the_edge_that_reaches_the_slew_first(order):
    keys = [(0, True), (0, False)]
    slow, fast = keys[order[0]], keys[order[1]]
    light = point_with({slow: 20e-12, fast: 20e-12})
    heavy = point_with({slow: 220e-12, fast: 120e-12})
    # slow reaches 1 ns at 1 + 980/200 * 19 fF, fast at 1 + 980/100 * 19 fF
    found = direct.load_for_slew(light, heavy, 1e-15, 20e-15, 1e-9)
    assert found == pytest.approx(1e-15 + 980 / 200 * 19e-15)


def test_largest_load_refuses_a_flat_or_empty_probe():
    light, heavy = point_with({(0, True): 20e-12}), point_with({(0, True): 20e-12})
    with pytest.raises(direct.DirectError):
        direct.load_for_slew(light, heavy, 1e-15, 20e-15, 1e-9)
    with pytest.raises(direct.DirectError):
        direct.load_for_slew(point_with({}), point_with({}), 1e-15, 20e-15, 1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pin_capacitance_takes_the_largest_side_state(order):
    cell = cells.cell("sky130_fd_sc_hd__xor2_1")
    values = [3.0e-15, 4.0e-15]
    capacitance = {(pin, rising): [values[order[0]], values[order[1]]] for pin in cell.inputs for rising in (True, False)}
    found = direct.pin_capacitance(direct.Point({}, capacitance, 1e-9, 0), cell)
    assert found == {f"{pin}/{edge}": 4.0e-15 for pin in cell.inputs for edge in ("rise", "fall")}
    del capacitance[("B", False)]
    with pytest.raises(direct.DirectError, match="fall capacitance"):
        direct.pin_capacitance(direct.Point({}, capacitance, 1e-9, 0), cell)


def grid_points(values):
    """Points of a 3 x 4 grid whose delay table is VALUES in picoseconds and whose slews are all 30 ps."""
    return {(slew, load): direct.Point({(0, True): direct.Edge(values[i][j] * 1e-12, 30e-12, 0.0)}, {}, 1e-9, 0)
            for i, slew in enumerate(SLEWS) for j, load in enumerate(LOADS)}


def test_read_point_input_edge_just_past_its_tolerance(xor):
    cell, steps, timing, header = xor
    wanted = timing.start(1) + decks.crossing_share(header, True) * timing.ramps[1]
    condition = decks.Condition(1.8, 25)
    near = {"cross_1_a": wanted + 0.009 * timing.ramps[1]}
    far = {"cross_1_a": wanted + 0.011 * timing.ramps[1]}
    direct.read_point(cell, steps, timing, fake_run(cell, steps, timing, header, 1.8, 5e-15, change=near), condition, 5e-15, header)
    with pytest.raises(direct.DirectError):
        direct.read_point(cell, steps, timing, fake_run(cell, steps, timing, header, 1.8, 5e-15, change=far), condition, 5e-15, header)


def fake_engine(cell, steps, header, slew, needed):
    """An engine.run stand-in whose runs settle only when the step period is at least needed."""
    ramps = {index: decks.ramp(header, slew, bool(step.vector[step.moved[0]])) for index, step in enumerate(steps) if index and step.moved}

    def run(jobs, cores, folder, cache):
        run.decks += sum(len(batch) for _, batch in jobs)
        found = []
        for _, batch in jobs:
            results = []
            for deck in batch:
                stop = float(next(command for command in deck.commands if command.startswith("tran")).split()[2])
                timing = decks.Timing(stop / len(steps), ramps)
                load = dict((name, value) for name, _, value in deck.alters)["cload_x"]
                late = {} if timing.period >= needed * (1 - 1e-9) else {
                    f"lvl_{index}_x": 0.9 for index, step in enumerate(steps) if step.arc is not None}
                results.append(fake_run(cell, steps, timing, header, 1.8, load, change=late))
            found.append(results)
        return found
    run.decks = 0
    return run


@pytest.mark.parametrize("doublings, settles", [(3, True), (4, False)])
def test_reruns_stop_at_three(monkeypatch, tmp_path, doublings, settles):
    cell = cells.cell("sky130_fd_sc_hd__xor2_1")
    header = kit("sky130").header()
    bench = direct.Bench(cell, "tt", decks.Condition(1.8, 25), header, 1, tmp_path, None)
    slew, settle = 20e-12, 1e-9
    first = bench.period(slew, settle)
    fake = fake_engine(cell, bench.steps, header, slew, first * 2 ** doublings)
    monkeypatch.setattr(direct.engine, "run", fake)
    if settles:
        points = bench.run([(slew, 5e-15)], settle)
        assert points[(slew, 5e-15)].reruns == 3
        assert fake.decks == 4
    else:
        with pytest.raises(direct.DirectError, match="unsettled after 3 reruns"):
            bench.run([(slew, 5e-15)], settle)


def test_leakage_refuses_failed_runs_and_wrong_levels(monkeypatch, tmp_path):
    cell = cells.cell("sky130_fd_sc_hd__xor2_1")
    bench = direct.Bench(cell, "tt", decks.Condition(1.8, 25), kit("sky130").header(), 1, tmp_path, None)

    def answer(make):
        def run(jobs, cores, folder, cache):
            return [[make(deck) for deck in batch] for _, batch in jobs]
        return run

    def state(deck):
        levels = [float(command.split()[-2]) for command in deck.commands if command.startswith("alter @v")]
        return dict(zip(cell.inputs, (round(volts / 1.8) for volts in levels)))

    good = answer(lambda deck: Result(True, {"leakage": 1e-12, "level_x": cell.evaluate(state(deck))["X"] * 1.8}, (), "", ()))
    monkeypatch.setattr(direct.engine, "run", good)
    assert [when for when, _ in direct.leakage(bench)] == ["!A&!B", "!A&B", "A&!B", "A&B"]

    monkeypatch.setattr(direct.engine, "run", answer(lambda deck: Result(False, {}, (), "error: no convergence", ())))
    with pytest.raises(direct.DirectError, match="leakage run failed"):
        direct.leakage(bench)
    monkeypatch.setattr(direct.engine, "run", answer(lambda deck: Result(True, {"leakage": 1e-12, "level_x": 0.9}, (), "", ())))
    with pytest.raises(direct.DirectError, match="X at 0.9"):
        direct.leakage(bench)
    monkeypatch.setattr(direct.engine, "run", answer(lambda deck: Result(
        True, {"leakage": 0.0, "level_x": cell.evaluate(state(deck))["X"] * 1.8}, (), "", ())))
    with pytest.raises(direct.DirectError, match="leakage of state"):
        direct.leakage(bench)


def test_paper_reading_refuses_a_failed_run(xor):
    from asnear import paper

    cell, steps, timing, header = xor
    failed = Result(ok=False, values={}, failed_measures=(), failure="exit: status 1", messages=())
    with pytest.raises(direct.DirectError, match="ngspice failed"):
        paper.read(cell, steps, timing, failed, decks.Condition(1.8, 25), header)
    rows, problems = paper.read(cell, steps, timing, fake_run(cell, steps, timing, header, 1.8, 5e-15), decks.Condition(1.8, 25), header)
    assert problems == [] and len(rows) == 8
    assert {row.edge for row in rows} == {"rise", "fall"}
    assert all(row.input_slew == pytest.approx(20e-12) for row in rows)


@pytest.mark.parametrize("change", ["missing", "reversed"])
def test_paper_reading_wants_the_input_slew_in_order(xor, change):
    from asnear import paper

    cell, steps, timing, header = xor
    index = next(index for index, step in enumerate(steps) if step.arc is not None)
    values = fake_run(cell, steps, timing, header, 1.8, 5e-15)
    near, far = values.values[f"in_near_{index}"], values.values[f"in_far_{index}"]
    if change == "missing":
        values.values.pop(f"in_far_{index}")
    else:
        values.values[f"in_near_{index}"], values.values[f"in_far_{index}"] = far, near
    rows, problems = paper.read(cell, steps, timing, values, decks.Condition(1.8, 25), header)
    assert problems == [f"step {index}: the input pin {steps[index].arc.related} did not pass its slew thresholds in order"]


def test_paper_row_keeps_the_input_slew_of_its_slowest_history(xor):
    from asnear import paper

    cell, steps, timing, header = xor
    values = fake_run(cell, steps, timing, header, 1.8, 5e-15)
    first = next(index for index, step in enumerate(steps) if step.arc is not None)
    twins = [index for index, step in enumerate(steps) if step.arc == steps[first].arc
             and step.vector == steps[first].vector]
    assert len(twins) == 2
    # either history, made the slower, gives its own pin slew
    for slow, fast in (twins, twins[::-1]):
        changed = dict(values.values)
        changed[f"mid_{slow}"] += 100e-12
        changed[f"in_far_{slow}"] = changed[f"in_near_{slow}"] + 12e-12
        run = Result(True, changed, (), "", ())
        rows, problems = paper.read(cell, steps, timing, run, decks.Condition(1.8, 25), header)
        row = next(row for row in rows if row.arc == steps[first].arc.name
                   and row.edge == ("rise" if cell.evaluate(steps[first].vector)["X"] else "fall"))
        assert row.input_slew == pytest.approx(12e-12)


def test_a_kicked_output_is_timed_by_its_last_crossings(xor):
    cell, steps, timing, header = xor
    index = next(index for index, step in enumerate(steps) if step.arc is not None)
    settled = fake_run(cell, steps, timing, header, 1.8, 5e-15)
    kicked = fake_run(cell, steps, timing, header, 1.8, 5e-15, change={f"first_{index}": timing.start(index) + 1e-12})
    condition = decks.Condition(1.8, 25)
    plain, _ = direct.read_point(cell, steps, timing, settled, condition, 5e-15, header)
    flagged, problems = direct.read_point(cell, steps, timing, kicked, condition, 5e-15, header)
    assert problems == []
    key = next(key for key in flagged.edges if not flagged.edges[key].monotonic)
    assert flagged.edges[key].slew == plain.edges[key].slew == pytest.approx(30e-12)
    assert sum(not edge.monotonic for edge in flagged.edges.values()) == 1


def test_far_before_near_is_a_problem(xor):
    cell, steps, timing, header = xor
    index = next(index for index, step in enumerate(steps) if step.arc is not None)
    swapped = fake_run(cell, steps, timing, header, 1.8, 5e-15, change={f"far_{index}": timing.start(index) + 1e-12})
    assert direct.read_point(cell, steps, timing, swapped, decks.Condition(1.8, 25), 5e-15, header)[1]


def test_largest_load_refuses_a_slew_index_that_is_too_short():
    light = point_with({(0, True): 150e-9})
    heavy = point_with({(0, True): 810e-9})
    # sky130 xor2_1 at 0.60 V: 152 ns of output slew at 1 fF against a 1.5 ns slew index
    with pytest.raises(direct.DirectError, match="does not fit the corner"):
        direct.load_for_slew(light, heavy, 1e-15, 10e-15, 1.5e-9)
    just_above = point_with({(0, True): 1.49e-9})
    direct.load_for_slew(just_above, point_with({(0, True): 2.0e-9}), 1e-15, 10e-15, 1.5e-9)


XOR_KEYS = [(number, rising) for number in range(4) for rising in (True, False)]


class TentBench:
    """A bench stand-in for sky130 xor2_1 whose delays are bilinear in slew and load but for a tent inside one cell,
    which no grid point sees."""

    cell = cells.cell("sky130_fd_sc_hd__xor2_1")
    arcs = arcs(cell)

    def __init__(self, tent=(1.5, 15.0)):
        self.calls = []
        self.tent = tent

    def delay(self, slew, load):
        middle_slew, middle_load = self.tent
        tent = max(0.0, 1 - abs(slew - middle_slew) / 0.5) * max(0.0, 1 - abs(load - middle_load) / 5.0)
        return (100 + 10 * slew + 2 * load + 0.5 * slew * load + 40 * tent) * 1e-12

    def run(self, points, settle):
        self.calls.append(list(points))
        return {(slew, load): direct.Point({key: direct.Edge(self.delay(slew, load) + key[0] * 1e-12, 30e-12, 0.0) for key in XOR_KEYS},
                                           {}, 1e-9, 0) for slew, load in points}


def test_refinement_splits_a_missing_cell_and_runs_only_new_centres():
    bench = TentBench()
    points = bench.run([(slew, load) for slew in SLEWS for load in LOADS], 1e-9)
    slews, loads, log = direct.refine(bench, points, SLEWS, LOADS, 1e-9)
    # bilinear tables predict no bend, so the tent is found only by its simulated centre
    assert [entry["kind"] for entry in log] == ["predicted", "measured", "measured"]
    assert (slews, loads) == ([1.0, 1.5, 2.0, 4.0], [10.0, 15.0, 20.0, 40.0, 80.0])
    # round 0 runs the 6 first centres, round 1 only the 10 of cells whose corners moved
    assert [entry["centres"] for entry in log[1:]] == [6, 10]
    assert log[1]["worst"] > direct.TARGET_SHARE >= log[2]["worst"]
    assert all((3.0, 30.0) not in call for call in bench.calls[2:])


@pytest.mark.parametrize("share, splits", [(0.51, True), (0.49, False)])
def test_refinement_splits_just_past_half_the_bound(share, splits):
    first_centres = {((a + b) / 2, (c + d) / 2) for a, b in zip(SLEWS, SLEWS[1:]) for c, d in zip(LOADS, LOADS[1:])}

    class Offset(TentBench):
        def run(self, points, settle):
            found = super().run(points, settle)
            for key in found.keys() & first_centres:
                # every table of the first centres reads high by share of its bound
                found[key].edges = {name: direct.Edge(edge.delay * (1 + 0.05 * share / (1 - 0.05 * share)), edge.slew, 0.0)
                                    for name, edge in found[key].edges.items()}
            return found

    bench = Offset(tent=(100.0, 1000.0))
    points = bench.run([(slew, load) for slew in SLEWS for load in LOADS], 1e-9)
    slews, loads, log = direct.refine(bench, points, SLEWS, LOADS, 1e-9)
    assert log[1]["worst"] == pytest.approx(share, rel=1e-6)
    assert ((tuple(slews), tuple(loads)) != (SLEWS, LOADS)) == splits
    assert len(log) == (3 if splits else 2)


@pytest.mark.parametrize("missing_rounds, converges", [(direct.MEASURED_ROUNDS - 1, True), (direct.MEASURED_ROUNDS, False)])
def test_refinement_stops_after_its_last_round(monkeypatch, missing_rounds, converges):
    grown = []
    grow = direct.grow
    monkeypatch.setattr(direct, "grow", lambda *arguments, **named: grown.append(1) or grow(*arguments, **named))

    def miss(tables, slews, loads, centre, measured, arcs):
        # in each of the first rounds the first cell of the grid misses, and only it
        first = ((slews[0] + slews[1]) / 2, (loads[0] + loads[1]) / 2)
        return 0.6 if len(grown) < missing_rounds and centre == first else 0.1

    monkeypatch.setattr(direct, "centre_miss", miss)
    bench = TentBench(tent=(100.0, 1000.0))
    points = bench.run([(slew, load) for slew in SLEWS for load in LOADS], 1e-9)
    if not converges:
        with pytest.raises(direct.DirectError, match=f"still misses after {direct.MEASURED_ROUNDS} rounds .worst centre at 0.60"):
            direct.refine(bench, points, SLEWS, LOADS, 1e-9)
        return
    slews, loads, log = direct.refine(bench, points, SLEWS, LOADS, 1e-9)
    assert [entry["worst"] for entry in log if entry["kind"] == "measured"] == [0.6] * missing_rounds + [0.1]
    assert (len(slews), len(loads)) == (len(SLEWS) + missing_rounds, len(LOADS) + missing_rounds)


def test_predicted_miss_of_a_parabola_is_exact():
    index = [1.0, 2.0, 4.0, 7.0, 8.0]
    values = [[x * x, 3 * x + 1] for x in index]
    errors = direct.axis_errors(values, index)
    # x squared between a and b: the line's middle lies (b - a)^2 / 4 above the curve; a line has no miss
    assert errors[:, 0] == pytest.approx([-(b - a) ** 2 / 4 for a, b in zip(index, index[1:])])
    assert errors[:, 1] == pytest.approx([0, 0, 0, 0], abs=1e-12)
    assert direct.axis_errors([[1.0], [2.0]], [1.0, 2.0]).tolist() == [[0.0]]


@pytest.mark.parametrize("bend, added", [(0.51, True), (0.49, False)])
def test_predicted_bend_just_past_its_share_adds_a_slew(bend, added):
    # delay = c + k (slew - 1)^2 in ps over slews 1, 2, 4: the miss at the middle of 2..4 is k, its bound 2 ps or 5%
    class Bent(TentBench):
        def delay(self, slew, load):
            return (20 + 2 * bend * (slew - 1) ** 2 * 4 / 4) * 1e-12

    bench = Bent()
    bench.delay = lambda slew, load: (20 + bend * 2 * (slew - 2) * (slew - 4) / -1 * -1) * 1e-12
    points = bench.run([(slew, load) for slew in SLEWS for load in LOADS], 1e-9)
    tables = direct.table_set(points, SLEWS, LOADS, bench.arcs)
    shares, _, _ = direct.cell_shares(tables, SLEWS, LOADS)
    # the parabola through 1, 2, 4 is 2 bend (s - 2)(s - 4) + c; its miss at 3 is 2 bend ps, at 1.5 it is 0.5 bend ps
    assert shares[1, 0] == pytest.approx(2 * bend / 2, rel=1e-3)
    along_slews, _, _ = direct.cell_shares(tables, SLEWS, LOADS)
    assert (along_slews.max(axis=1)[1] > direct.PREDICTED_SHARE) == added


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_default_group_is_the_slower_state_in_both_orders(order):
    bench = TentBench()
    edges = {key: direct.Edge(100e-12, 30e-12, 0.0) for key in XOR_KEYS}
    states = [number for number, arc in enumerate(bench.arcs) if arc.related == "A"]
    slow, fast = states[order[0]], states[order[1]]
    edges[(slow, True)] = direct.Edge(130e-12, 40e-12, 0.0)
    edges[(fast, True)] = direct.Edge(110e-12, 50e-12, 0.0)
    found = direct.checked_values(edges, bench.arcs)
    assert found[(("X", "A"), True, "delay")] == 130e-12
    assert found[(("X", "A"), True, "slew")] == 50e-12


def test_centre_check_sees_the_default_group_overshoot():
    # two side states whose delays cross inside the cell: each is linear, so only the default group misses
    bench = TentBench()
    slews, loads = [1.0, 2.0], [10.0, 20.0]

    def point(load):
        edges = {key: direct.Edge(100e-12, 30e-12, 0.0) for key in XOR_KEYS}
        edges[(0, True)] = direct.Edge((100 + 4 * (load - 10)) * 1e-12, 30e-12, 0.0)
        edges[(1, True)] = direct.Edge((140 - 4 * (load - 10)) * 1e-12, 30e-12, 0.0)
        return direct.Point(edges, {}, 1e-9, 0)

    points = {(slew, load): point(load) for slew in slews for load in loads}
    tables = direct.table_set(points, slews, loads, bench.arcs)
    # the default table holds 140 ps at both ends, the slowest state is 120 ps at the middle: 20 ps against 6 ps
    miss = direct.centre_miss(tables, slews, loads, (1.5, 15.0), point(15.0), bench.arcs)
    assert miss == pytest.approx(20 / 6, rel=1e-6)


def test_history_takes_the_slowest_and_measures_the_spread():
    faster, slower = direct.Edge(100e-12, 40e-12, 1e-15), direct.Edge(103e-12, 39e-12, 2e-15, monotonic=False)
    for order in ((faster, slower), (slower, faster)):
        edge = direct.slowest(list(order))
        assert (edge.delay, edge.slew, edge.energy, edge.monotonic) == (103e-12, 40e-12, 2e-15, False)
        # 3 ps of delay against a bound of 5.15 ps; 1 ps of slew against 2 ps
        assert edge.history == pytest.approx(3 / 5.15)
