import dataclasses
import re

import pytest

from asnear import cells, direct, engine, logic
from asnear import deck as decks
from asnear.kits import kit

EPSILON_OX = 3.9 * 8.854e-12


def oxide_thickness(model):
    """toxe of a sky130 device, read from the first model card after its subcircuit."""
    text = (kit("sky130").root / "libs.tech/combined/continuous/models_fet.spice").read_text()
    start = re.search(rf"^\.subckt\s+{model}\s", text, re.M)
    return float(re.search(r"toxe\s*=\s*([0-9.eE+-]+)", text[start.end():])[1])


def test_pin_capacitance_against_gate_geometry(tmp_path):
    cell = cells.cell("sky130_fd_sc_hd__xor2_1")
    header = kit("sky130").header()
    bench = direct.Bench(cell, "tt", decks.Condition(1.8, 25), header, 1, tmp_path, None)
    deck, timing = decks.table_deck(cell, bench.steps, bench.condition, 10e-12, 1e-15, 4e-9, header)
    (result,), = engine.run([(bench.circuit, [deck])], 1, tmp_path, None)
    point, problems = direct.read_point(cell, bench.steps, timing, result, bench.condition, 1e-15, header)
    assert problems == []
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
