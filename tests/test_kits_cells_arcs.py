from pathlib import Path

import pytest

from asnear import cells, corners, kits, logicexpr
from asnear.arcs import arcs
from asnear.deck import histories, sequence

CASES = Path(__file__).parent / "cases" / "cells"

# arcs and transistors of the request's cells
PLAN = {
    "sky130_fd_sc_hd__xor2_1": (10, 4),
    "sky130_fd_sc_hd__xnor2_1": (10, 4),
    "sky130_fd_sc_hd__fa_1": (28, 18),
    "sky130_fd_sc_hd__mux2i_1": (10, 6),
    "sky130_fd_sc_hd__a21oi_2": (12, 5),
    "sky130_fd_sc_hd__inv_8": (16, 1),
    "sg13g2_xor2_1": (10, 4),
    "sg13g2_xnor2_1": (10, 4),
    "sg13g2_mux2_1": (12, 6),
    "sg13g2_a21oi_1": (6, 5),
    "sg13g2_nand2_2": (4, 2),
    "sg13g2_buf_8": (4, 1),
}


@pytest.mark.parametrize("name", PLAN)
def test_arc_counts_match_the_plan(name):
    cell = cells.cell(name)
    assert (len(cell.transistors), len(arcs(cell))) == PLAN[name]


def test_full_adder_arcs_by_output():
    found = arcs(cells.cell("sky130_fd_sc_hd__fa_1"))
    assert sum(arc.output == "SUM" for arc in found) == 12
    assert sum(arc.output == "COUT" for arc in found) == 6


def test_xor_senses_and_when():
    found = {(arc.related, arc.when): arc.sense for arc in arcs(cells.cell("sky130_fd_sc_hd__xor2_1"))}
    assert found == {("A", "!B"): "positive_unate", ("A", "B"): "negative_unate",
                     ("B", "!A"): "positive_unate", ("B", "A"): "negative_unate"}


def test_a21oi_side_states():
    found = [arc for arc in arcs(cells.cell("sky130_fd_sc_hd__a21oi_2")) if arc.related == "B1"]
    assert sorted(arc.when for arc in found) == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    assert {arc.sense for arc in found} == {"negative_unate"}


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__a21oi_2", "sg13g2_mux2_1", "sg13g2_nand2_2"])
def test_sequence_times_every_arc_edge_after_every_history(name):
    cell = cells.cell(name)
    steps = sequence(cell, arcs(cell))
    assert all(len(step.moved) == 1 for step in steps[1:])
    timed = set()
    for previous, start, after in zip(steps, steps[1:], steps[2:]):
        if after.arc is not None:
            assert after.moved == (after.arc.related,)
            assert all(start.vector[pin] == level for pin, level in after.arc.side)
            level = lambda step: tuple(step.vector[pin] for pin in cell.inputs)
            timed.add((level(previous), level(start), after.arc.related, after.arc))
    assert steps[1].arc is None
    assert timed == set(histories(cell, arcs(cell)))


def test_xor_walk_is_one_step_per_history():
    cell = cells.cell("sky130_fd_sc_hd__xor2_1")
    # 4 arcs, 2 edges each, 2 histories of each edge; the walk is an Euler circuit of these 16 plus its first step
    assert len(histories(cell, arcs(cell))) == 16
    assert len(sequence(cell, arcs(cell))) == 1 + 17


def test_ihp_fingers():
    cell = cells.cell("sg13g2_buf_8")
    fingers = {device.name: device.fingers for device in cell.transistors}
    assert fingers["XN1"] == 8 and fingers["XN0"] == 3


def test_sky130_geometry_in_metres():
    device = cells.cell("sky130_fd_sc_hd__xor2_1").transistors[0]
    assert device.width == pytest.approx(0.65e-6) and device.length == pytest.approx(0.15e-6)


def test_nokit_is_refused():
    with pytest.raises(kits.KitError, match="nokit"):
        kits.kit("nokit")
    with pytest.raises(cells.CellError):
        cells.cell("nokit_xor2_1")


def test_missing_subcircuit_fails():
    with pytest.raises(cells.CellError, match="no .subckt"):
        cells.read_cell("sky130_fd_sc_hd__nokit_9", kits.kit("sky130"))


def test_garbled_device_card_fails():
    with pytest.raises(cells.CellError, match="device card"):
        cells.read_cell("garbled_xor", kits.kit("sky130"), spice=CASES / "garbled.spice")


def test_unclosed_liberty_cell_fails():
    with pytest.raises(cells.CellError, match="not closed"):
        cells.read_cell("sky130_fd_sc_hd__xor2_1", kits.kit("sky130"), liberty=CASES / "unclosed.lib")


def test_header_without_slew_thresholds_fails():
    with pytest.raises(kits.KitError, match="slew_lower_threshold_pct_rise"):
        kits.read_header(CASES / "no_thresholds.lib")


def test_missing_liberty_file_fails():
    with pytest.raises((kits.KitError, OSError)):
        kits.read_header(CASES / "absent.lib")


def test_header_figures():
    header = kits.kit("ihp-sg13g2").header()
    assert header.time_unit == 1e-9 and header.capacitive_load_unit == 1e-12 and header.leakage_power_unit == 1e-12
    assert header.slew_lower_threshold_pct_rise == 20 and header.slew_upper_threshold_pct_fall == 80


def test_shipped_corners():
    assert len(kits.kit("sky130").shipped) == 16 and len(kits.kit("ihp-sg13g2").shipped) == 6
    corner = kits.kit("ihp-sg13g2").shipped["slow_1p08V_125C"].corner
    assert (corner.process, corner.vdd, corner.temp) == ("ss", 1.08, 125)


def test_expressions():
    tree = logicexpr.parse("!((A1*A2)+B1)")
    assert logicexpr.evaluate(tree, {"A1": 1, "A2": 1, "B1": 0}) == 0
    assert logicexpr.evaluate(tree, {"A1": 1, "A2": 0, "B1": 0}) == 1
    assert logicexpr.evaluate(logicexpr.parse("A B'"), {"A": 1, "B": 0}) == 1
    assert logicexpr.evaluate(logicexpr.parse("A^B"), {"A": 1, "B": 1}) == 0
    for garbled in ("(A&B", "A&", "A $ B", ""):
        with pytest.raises(logicexpr.ExpressionError):
            logicexpr.parse(garbled)


def test_corner_names():
    assert corners.name_of("sky130", "tt", 1.80, 25) == "tt_025C_1v80"
    assert corners.name_of("sky130", "ss", 1.60, -40) == "ss_n40C_1v60"
    assert corners.name_of("ihp-sg13g2", "tt", 0.45, 125) == "typ_0p45V_125C"
    assert corners.parse("sky130", "tt_125C_0v60").vdd == 0.60
    assert corners.parse("ihp-sg13g2", "typ_0p45V_25C").temp == 25
    with pytest.raises(kits.KitError):
        corners.parse("sky130", "typ_0p45V_25C")
