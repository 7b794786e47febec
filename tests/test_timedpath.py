import dataclasses
import json
from pathlib import Path

import pytest

from asnear import paths_report, timedpath
from asnear.liberty import write
from asnear.timedpath import PathError, Stage, TimingArc

from test_liberty import load_example

CASES = Path(__file__).parent / "cases" / "paths"
REPORT = CASES / "sky130_parity_compare.sta.txt"
SLEW, LOAD = 100e-12, 5e-15


# OpenSTA's report

def test_reads_a_report():
    path = timedpath.parse_report(REPORT.read_text())
    assert (path.start, path.start_edge, path.end, path.end_edge) == ("a[6]", "fall", "parity", "rise")
    assert [stage.instance for stage in path.stages] == ["u16", "u33", "u35", "u39", "u0"]
    first = path.stages[0]
    assert (first.cell, first.input, first.output, first.input_edge, first.output_edge) == (
        "sky130_fd_sc_hd__xor2_1", "A", "X", "fall", "rise")
    assert first.input_slew == pytest.approx(100e-12)
    assert first.load == pytest.approx(7.823e-15)
    assert first.delay == pytest.approx(216.867e-12)
    assert path.arrival == pytest.approx(800.948e-12)
    assert sum(stage.delay for stage in path.stages) == pytest.approx(path.arrival, abs=1e-15)


def garbled(how):
    lines = REPORT.read_text().splitlines()
    arrival = next(k for k, line in enumerate(lines) if "data arrival time" in line)
    if how == "unparsed line":
        lines.insert(arrival - 2, "   some words where a pin should be")
    elif how == "no arrival":
        del lines[arrival]
    elif how == "arrival off":
        lines[arrival] = lines[arrival].replace("0.800948", "0.900948")
    elif how == "two tables":
        lines += lines[1:]
    elif how == "no table":
        lines = [line for line in lines if "Description" not in line]
    elif how == "ends at a pin":
        del lines[arrival - 1]
    elif how == "edge mismatch":
        k = next(k for k, line in enumerate(lines) if "parity (out)" in line)
        lines[k] = lines[k].replace("^ parity", "v parity")
    elif how == "empty":
        lines = []
    return "\n".join(lines)


@pytest.mark.parametrize("how", ["unparsed line", "no arrival", "arrival off", "two tables", "no table", "ends at a pin",
                                 "edge mismatch", "empty"])
def test_a_garbled_report_fails(how):
    with pytest.raises(PathError):
        timedpath.parse_report(garbled(how))


# The gate

@pytest.mark.parametrize("ratio, passed", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_the_bound_is_ten_percent_either_way(ratio, passed):
    spice = 800e-12
    assert timedpath.passes(timedpath.error_share(ratio * spice, spice)) is passed


def test_a_spice_arrival_that_is_not_positive_fails():
    with pytest.raises(PathError):
        timedpath.error_share(800e-12, 0.0)


@pytest.mark.parametrize("errors", [(0.05, -0.08), (-0.08, 0.05)])
def test_worst_takes_the_larger_error_in_either_order(errors):
    records = [{"corner": str(k), "error": error} for k, error in enumerate(errors)]
    assert timedpath.worst(records)["error"] == -0.08
    with pytest.raises(PathError):
        timedpath.worst([])


# Side states

def flat(value):
    slews, loads = [1e-12, 1e-9], [1e-16, 1e-13]
    table = (slews, loads, [[value, value], [value, value]])
    return {"cell_rise": table, "cell_fall": table, "rise_transition": table, "fall_transition": table}


def mux_stage(edge_in="rise", edge_out="rise"):
    return Stage("u1", "mux", "A0", "X", edge_in, edge_out, SLEW, 0.0, LOAD, 0.0, 0.0)


@pytest.mark.parametrize("order", ["slow first", "fast first"])
def test_the_slowest_side_state_comes_first(order):
    slow = TimingArc("A0", "X", "!S&A1", "positive_unate", flat(30e-12))
    fast = TimingArc("A0", "X", "!S&!A1", "positive_unate", flat(20e-12))
    arcs = [slow, fast] if order == "slow first" else [fast, slow]
    states = timedpath.side_states(mux_stage(), arcs, "(!S&A0)|(S&A1)", ("A0", "A1", "S"), {})
    assert [side for _, side, _ in states] == [{"A1": 1, "S": 0}, {"A1": 0, "S": 0}]
    assert states[0][0] == pytest.approx(30e-12)


def test_a_tied_pin_leaves_out_the_states_that_it_forbids():
    slow = TimingArc("A0", "X", "!S&A1", "positive_unate", flat(30e-12))
    fast = TimingArc("A0", "X", "!S&!A1", "positive_unate", flat(20e-12))
    states = timedpath.side_states(mux_stage(), [slow, fast], "(!S&A0)|(S&A1)", ("A0", "A1", "S"), {"A1": 0})
    assert [side for _, side, _ in states] == [{"A1": 0, "S": 0}]


def test_edges_that_no_state_gives_fail():
    arc = TimingArc("A0", "X", "!S&A1", "positive_unate", flat(30e-12))
    with pytest.raises(PathError, match="no side state"):
        timedpath.side_states(mux_stage("rise", "fall"), [arc], "(!S&A0)|(S&A1)", ("A0", "A1", "S"), {})


# The mapped netlist as logic

def chain_logic(extra=()):
    bits = {"a": 2, "b": 3, "c": 4, "d": 5, "y": 6}
    ports = {name: {"direction": "output" if name == "y" else "input", "bits": [bit]} for name, bit in bits.items()}
    cells = {
        "u1": {"type": "xor", "connections": {"A": [2], "B": [3], "X": [10]}},
        "u2": {"type": "nand", "connections": {"A": [10], "B": [4], "Y": [11]}},
        "u3": {"type": "xor", "connections": {"A": [11], "B": [5], "X": [6]}},
    }
    cells.update(extra)
    functions = {"xor": {"X": "A^B"}, "nand": {"Y": "!(A&B)"}}
    inputs = {"xor": ("A", "B"), "nand": ("A", "B")}
    return timedpath.Logic({"ports": ports, "cells": cells}, functions, inputs)


def test_the_search_holds_every_side_input():
    logic = chain_logic()
    needs = {2: (0, 1), 3: (1, 1), 10: (1, 0), 4: (1, 1), 11: (0, 1), 5: (0, 0), 6: (0, 1)}
    assert timedpath.sensitise(logic, "a", True, needs) == {"b": 1, "c": 1, "d": 0}


def test_the_search_finds_no_levels_for_a_contradiction():
    logic = chain_logic({"u4": {"type": "nand", "connections": {"A": [4], "B": [4], "Y": [12]}}})
    assert timedpath.sensitise(logic, "a", True, {4: (1, 1), 12: (1, 1)}) is None


def test_a_loop_fails():
    loop = {"u4": {"type": "nand", "connections": {"A": [12], "B": [13], "Y": [13]}}}
    with pytest.raises(PathError, match="loop"):
        chain_logic(loop)


# Hand check against OpenSTA

@pytest.fixture
def timed_chain(tmp_path):
    library = tmp_path / "example.lib"
    write(load_example(), library)
    text = timedpath.run_sta(library, CASES / "chain.v", "chain", SLEW, LOAD, tmp_path / "sta.log")
    path = timedpath.parse_report(text)
    arcs, functions = timedpath.read_timing(library)
    inputs = {"example_xor2": ("A", "B"), "example_nand2": ("A", "B")}
    chosen = [timedpath.side_states(stage, arcs[stage.cell], functions[stage.cell][stage.output], inputs[stage.cell], {})[0][2]
              for stage in path.stages]
    return path, chosen


def test_the_table_sum_is_openstas_arrival(timed_chain):
    path, chosen = timed_chain
    rows = timedpath.hand_sum(path, chosen)
    assert timedpath.hand_misses(rows) == []
    assert sum(row[2] for row in rows) == pytest.approx(path.arrival, rel=1e-4)


def test_the_hand_check_catches_a_swapped_edge(timed_chain):
    path, chosen = timed_chain
    flip = {"rise": "fall", "fall": "rise"}
    swapped = dataclasses.replace(path, stages=tuple(dataclasses.replace(s, output_edge=flip[s.output_edge]) for s in path.stages))
    rows = timedpath.hand_sum(swapped, chosen)
    assert len(timedpath.hand_misses(rows)) == len(path.stages) + 1


def test_the_hand_check_catches_a_factor_of_two(timed_chain):
    path, chosen = timed_chain
    halved = dataclasses.replace(path, stages=tuple(dataclasses.replace(s, delay=s.delay / 2) for s in path.stages))
    assert timedpath.hand_misses(timedpath.hand_sum(halved, chosen))


@pytest.mark.parametrize("what", ["library", "netlist"])
def test_opensta_without_its_inputs_fails(tmp_path, what):
    library = tmp_path / "example.lib"
    write(load_example(), library)
    netlist = CASES / "chain.v"
    if what == "library":
        library = tmp_path / "none.lib"
    else:
        netlist = tmp_path / "none.v"
    with pytest.raises(PathError):
        timedpath.run_sta(library, netlist, "chain", SLEW, LOAD, tmp_path / "sta.log")


def test_a_missing_library_has_no_timing(tmp_path):
    with pytest.raises(PathError, match="no library"):
        timedpath.read_timing(tmp_path / "none.lib")


# Records

def record(**changes):
    path = {"name": "longest", "start": "a[6] fall", "end": "parity rise", "depth": 5,
            "stages": [{"sta_delay_s": 160e-12, "spice_delay_s": 158e-12, "outside": []}] * 5,
            "sta_arrival_s": 800e-12, "spice_arrival_s": 790e-12, "error": 0.0127}
    errors = changes.pop("errors", (0.0127, 0.0080))
    paths = [dict(path, error=errors[0]), dict(path, name="a[6] rise", start="a[6] rise", error=errors[1])]
    base = {"kit": "sky130", "corner": "tt_025C_1v80", "design": "parity_compare", "library": "x.lib",
            "library_cells": ["a", "b"], "cells_mapped": 47, "paths": paths, "error": max(errors, key=abs),
            "worst_path": "a[6] fall", "every_group_arrival_s": 900e-12, "every_group_error": 0.139, "hand_misses": [],
            "passed": True}
    return {**base, **changes}


def save(folder, name, entry):
    path = folder / "sky130" / entry["corner"] / f"{name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(entry))


def test_the_report_tables_every_record(tmp_path):
    save(tmp_path, "one", record())
    save(tmp_path, "two", record(corner="ss_n40C_1v60", errors=(0.03, -0.12), passed=False))
    records = paths_report.load(tmp_path)
    out = tmp_path / "paths.rst"
    paths_report.write(records, "make ci-paths", out)
    text = out.read_text()
    assert "+1.3%" in text and "missed: -12.0%" in text and "Largest error: -12.0%" in text


@pytest.mark.parametrize("how", ["none", "garbled", "lacks a field", "passes a miss", "no path"])
def test_a_missing_or_garbled_record_fails(tmp_path, how):
    if how == "garbled":
        (tmp_path / "sky130" / "tt").mkdir(parents=True)
        (tmp_path / "sky130" / "tt" / "one.json").write_text("{")
    elif how == "lacks a field":
        entry = record()
        del entry["paths"][1]["spice_arrival_s"]
        save(tmp_path, "one", entry)
    elif how == "no path":
        save(tmp_path, "one", record(paths=[]))
    elif how == "passes a miss":
        save(tmp_path, "one", record(errors=(0.02, 0.11), error=0.02))
    with pytest.raises(PathError):
        paths_report.load(tmp_path)


@pytest.mark.parametrize("share, missed", [(0.0099, False), (0.0101, True), (-0.0099, False), (-0.0101, True)])
def test_the_hand_check_allows_one_percent(share, missed):
    stage = Stage("u1", "xor", "A", "X", "rise", "rise", SLEW, 0.0, LOAD, 200e-12, 200e-12)
    rows = [(stage, 200e-12, 200e-12 * (1 + share))]
    assert bool(timedpath.hand_misses(rows)) is missed


def test_the_search_stops_at_its_limit(monkeypatch):
    monkeypatch.setattr(timedpath, "SEARCH_NODES", 2)
    logic = chain_logic()
    needs = {2: (0, 1), 3: (1, 1), 10: (1, 0), 4: (1, 1), 11: (0, 1), 5: (0, 0), 6: (0, 1)}
    with pytest.raises(PathError, match="passed 2 decisions"):
        timedpath.sensitise(logic, "a", True, needs)


def indexed(first_slew):
    slews, loads = [first_slew, 1e-9], [1e-16, 1e-13]
    table = (slews, loads, [[1e-11, 2e-11], [3e-11, 4e-11]])
    return TimingArc("A", "X", None, "positive_unate", {"cell_rise": table, "cell_fall": table,
                                                        "rise_transition": table, "fall_transition": table})


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_the_input_slew_is_ten_times_the_smallest_index_point(order):
    arcs = [indexed(2e-12), indexed(5e-12)]
    if order == "large first":
        arcs.reverse()
    assert timedpath.input_slew({"one": arcs[:1], "two": arcs[1:]}) == pytest.approx(20e-12)
    with pytest.raises(PathError):
        timedpath.input_slew({"none": []})


class Ran:
    def __init__(self, **values):
        self.ok, self.values, self.failure = True, values, ""


def prepared_pair():
    entry = {"name": "longest", "start": "a fall", "end": "y rise", "depth": 1, "held": {},
             "stages": [{"sta_delay_s": 100e-12}], "sta_arrival_s": 100e-12, "held_sta_arrival_s": 100e-12,
             "hand_sum_s": 100e-12, "hand_misses": []}
    record = {"every_group_arrival_s": 120e-12, "paths": [entry, dict(entry, name="a rise", start="a rise")]}
    return timedpath.Prepared(record, [None, None])


@pytest.mark.parametrize("spice, worst, passed", [((95e-12, 88e-12), "a rise", False), ((88e-12, 95e-12), "a fall", False),
                                                   ((95e-12, 92e-12), "a rise", True), ((92e-12, 95e-12), "a fall", True)])
def test_the_verdict_takes_the_worse_of_both_edges_in_either_order(spice, worst, passed):
    results = [Ran(t_launch=0.0, t_stage0=value, near_stage0=value - 10e-12, far_stage0=value + 10e-12) for value in spice]
    record = timedpath.finish(prepared_pair(), results)
    assert record["worst_path"] == worst
    assert record["passed"] is passed


def test_a_failed_ngspice_run_fails_the_path():
    failed = Ran()
    failed.ok, failed.failure = False, "measure t_stage0 failed"
    with pytest.raises(PathError, match="failed"):
        timedpath.finish(prepared_pair(), [Ran(t_launch=0.0, t_stage0=95e-12, near_stage0=90e-12, far_stage0=100e-12), failed])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_opensta_times_the_path_from_either_edge(tmp_path, edge):
    library = tmp_path / "example.lib"
    write(load_example(), library)
    text = timedpath.run_sta(library, CASES / "chain.v", "chain", SLEW, LOAD, tmp_path / "sta.log", start=("a", edge),
                             end=("y", "any"))
    path = timedpath.parse_report(text)
    assert (path.start, path.start_edge, path.end) == ("a", edge, "y")


def test_the_report_gives_the_path_monte_carlo_with_its_intervals(tmp_path):
    sampled = record(montecarlo={"samples": 200, "path": "a[6] fall", "mean_s": 801e-12, "mean_interval_s": (799e-12, 803e-12),
                                 "sigma_over_mean": 0.0126, "sigma_over_mean_interval": (0.0112, 0.0141), "fit": "lognormal",
                                 "late_s": 832e-12, "late_interval_s": (826e-12, 838e-12), "late_source": "lognormal"})
    save(tmp_path, "one", sampled)
    save(tmp_path, "two", record(corner="ss_n40C_1v60", montecarlo={"samples": 200, "failure": "3 of 200 samples did not cross"}))
    out = tmp_path / "paths.rst"
    paths_report.write(paths_report.load(tmp_path), "make all-paths", out)
    text = out.read_text()
    assert "801.0 [799.0, 803.0]" in text and "0.0126 [0.0112, 0.0141]" in text and "832.0 [826.0, 838.0]" in text
    assert "failed: 3 of 200 samples did not cross" in text


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_the_largest_stage_difference_is_taken_in_either_order(order):
    stages = [{"sta_delay_s": 110e-12, "spice_delay_s": 100e-12, "output_slew_s": 50e-12, "spice_slew_s": 100e-12},
              {"sta_delay_s": 95e-12, "spice_delay_s": 100e-12, "output_slew_s": 105e-12, "spice_slew_s": 100e-12}]
    if order == "large first":
        stages.reverse()
    entry = {"stages": stages}
    assert paths_report.largest_stage(entry) == pytest.approx(0.10)
    assert paths_report.largest_stage(entry, "slew") == pytest.approx(-0.50)


# Monte Carlo of a path against a second simulation

def xor_chain():
    bits = {"a": 2, "b": 3, "c": 4, "y": 5}
    ports = {name: {"direction": "output" if name == "y" else "input", "bits": [bit]} for name, bit in bits.items()}
    xor = "sky130_fd_sc_hd__xor2_1"
    cells = {"u1": {"type": xor, "connections": {"A": [2], "B": [3], "X": [10]}},
             "u2": {"type": xor, "connections": {"A": [10], "B": [4], "X": [5]}}}
    return timedpath.Logic({"ports": ports, "cells": cells}, {xor: {"X": "A^B"}}, {xor: ("A", "B")})


def test_a_path_sample_against_a_second_simulation(tmp_path):
    from asnear import corners, engine
    from second import run_deck

    corner = corners.parse("sky130", "tt_025C_1v80")
    logic = xor_chain()
    stage = lambda name: Stage(name, "sky130_fd_sc_hd__xor2_1", "A", "X", "rise", "rise", SLEW, SLEW, LOAD, 100e-12, 0.0)
    path = timedpath.Path_("a", "rise", "y", "rise", (stage("u1"), stage("u2")), 200e-12)
    held = {"b": 0, "c": 0}
    make = lambda stretch: timedpath.bench("sky130", corner, "chain", "example", logic, path, held, SLEW, LOAD,
                                           timedpath.kit("sky130").header(), stretch)
    circuit, deck = make(1)
    record = {"kit": "sky130", "design": "chain", "worst_path": "a rise", "paths": [{"start": "a rise", "depth": 2}]}
    prepared = timedpath.Prepared(record, [(circuit, deck)], [make], logic)
    found = timedpath.montecarlo(prepared, record, corner, 10, 2, tmp_path / "run", None)
    (nominal,), = engine.run([(circuit, [deck])], 1, tmp_path / "run", None)
    nominal_arrival = nominal.values["t_stage1"] - nominal.values["t_launch"]
    assert len(set(found["arrivals_s"])) == 10
    assert min(found["arrivals_s"]) < nominal_arrival < max(found["arrivals_s"])

    # the sample furthest from nominal, its shifts written by plain alter commands into a batch deck of the same circuit
    far = max(range(10), key=lambda sample: abs(found["arrivals_s"][sample] - nominal_arrival))
    assert abs(found["arrivals_s"][far] - nominal_arrival) > 0.01 * nominal_arrival
    alters = timedpath.shift_alters("sky130", "chain", logic, circuit, corner, 1, tmp_path / "run", None)(far)
    assert len({value for _, _, value in alters}) == len(alters)
    lines = [circuit.title, *circuit.lines, ".control", *(f"alter @{device}[{name}]={value!r}" for device, name, value in alters),
             *deck.commands, ".endc", ".end"]
    second = run_deck(tmp_path, "\n".join(lines).replace("{", "{{").replace("}", "}}"))
    assert second["t_stage1"] - second["t_launch"] == pytest.approx(found["arrivals_s"][far], rel=1e-3)
