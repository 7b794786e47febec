import dataclasses
import itertools
import json
from pathlib import Path

import pytest

from asnear import mapping
from asnear.liberty import write
from asnear.mapping import LibraryCell, MappingError

from test_liberty import load_example, only

CASES = Path(__file__).parent / "cases"


def example_library(tmp_path, *names):
    library = load_example()
    if names:
        library = dataclasses.replace(library, cells=tuple(c for c in library.cells if c.name in names))
    path = tmp_path / "example.lib"
    write(library, path)
    return path


def test_reads_cells_and_functions(tmp_path):
    cells = mapping.read_library(example_library(tmp_path))
    assert set(cells) == {"example_xor2", "example_nand2"}
    assert cells["example_nand2"].inputs == ("A", "B")
    assert cells["example_nand2"].outputs == {"Y": "!(A&B)"}


@pytest.mark.parametrize("how", ["missing", "garbled", "no function"])
def test_a_missing_or_garbled_library_fails(tmp_path, how):
    path = example_library(tmp_path)
    if how == "missing":
        path = tmp_path / "none.lib"
    elif how == "garbled":
        path.write_text(path.read_text()[:-200])
    else:
        path.write_text(path.read_text().replace('function : "!(A&B)";', ""))
    with pytest.raises(MappingError):
        mapping.read_library(path)


def test_an_inverter_from_a_nand_ties_a_pin_rather_than_sharing_one():
    nand = LibraryCell("nand", 2.0, ("A", "B"), {"Y": "!(A&B)"})
    found = mapping.realise("NOT", {"nand": nand})
    assert found.cell == "nand"
    sources = [source for _, source in found.pins]
    assert sorted(sources) == ["1", "A"]


def test_a_nand_from_an_a21oi_ties_b1_low():
    a21oi = LibraryCell("a21oi", 5.0, ("A1", "A2", "B1"), {"Y": "!((A1&A2)|B1)"})
    found = mapping.realise("NAND", {"a21oi": a21oi})
    assert dict(found.pins)["B1"] == "0"
    assert sorted(source for pin, source in found.pins if pin != "B1") == ["A", "B"]


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_the_smaller_of_two_cells_is_taken(order):
    small = LibraryCell("nand_small", 2.0, ("A", "B"), {"Y": "!(A&B)"})
    large = LibraryCell("nand_large", 3.0, ("A", "B"), {"Y": "!(A&B)"})
    cells = [small, large] if order == "small first" else [large, small]
    assert mapping.realise("NAND", {c.name: c for c in cells}).cell == "nand_small"


def test_a_gate_no_cell_realises_is_none():
    buffer = LibraryCell("buf", 2.0, ("A",), {"X": "A"})
    assert mapping.realise("NOT", {"buf": buffer}) is None
    with pytest.raises(MappingError, match="inverter"):
        mapping.realisations({"buf": buffer})


def test_every_realisation_has_the_gate_function(tmp_path):
    cells = mapping.read_library(example_library(tmp_path))
    for gate, found in mapping.realisations(cells).items():
        ports, function = mapping.GATES[gate]
        cell = cells[found.cell]
        for values in itertools.product((0, 1), repeat=len(ports)):
            levels = dict(zip(ports, values))
            pins = {pin: levels[s] if s in levels else int(s) for pin, s in found.pins}
            assert bool(cell.evaluate(pins)[found.output]) == bool(function(*values)), gate


def test_the_design_follows_the_library(tmp_path):
    assert mapping.design_for(mapping.read_library(example_library(tmp_path))) == "parity_compare"
    inverter = {"inv": LibraryCell("inv", 1.0, ("A",), {"Y": "!A"})}
    assert mapping.design_for(inverter) == "inv_chain"
    assert mapping.design_for(mapping.read_library(example_library(tmp_path, "example_nand2"))) == "nand_parity"
    buffer = {"buf": LibraryCell("buf", 2.0, ("A",), {"X": "A"})}
    with pytest.raises(MappingError, match="no small design"):
        mapping.design_for(buffer)


def test_parity_compare_maps_onto_the_example_cells(tmp_path):
    mapped = mapping.map_design(example_library(tmp_path), tmp_path / "map")
    assert mapped.design == "parity_compare"
    assert set(mapped.counts) <= {"example_xor2", "example_nand2"}
    assert mapped.counts["example_xor2"] >= 31
    assert "SUCCESS" in (tmp_path / "map" / "parity_compare.equiv.log").read_text()


def test_nand_parity_maps_onto_one_nand(tmp_path):
    mapped = mapping.map_design(example_library(tmp_path, "example_nand2"), tmp_path / "map")
    assert mapped.design == "nand_parity"
    assert set(mapped.counts) == {"example_nand2"}


def test_a_library_that_cannot_express_the_design_fails(tmp_path):
    # XOR and an inverter cannot make the equality output
    with pytest.raises(MappingError, match="yosys"):
        mapping.map_design(example_library(tmp_path, "example_xor2"), tmp_path / "map")


def test_a_wrong_techmap_fails_the_proof(tmp_path, monkeypatch):
    right = mapping.techmap_text

    def swapped(found):
        # the NAND realised as the XOR cell: the mapped netlist is no longer the design
        return right({**found, "NAND": dataclasses.replace(found["XOR"], gate="NAND")})

    monkeypatch.setattr(mapping, "techmap_text", swapped)
    with pytest.raises(MappingError, match="equiv.tcl"):
        mapping.map_design(example_library(tmp_path), tmp_path / "map")


def test_a_cell_outside_the_library_fails():
    netlist = {"ports": {}, "cells": {"u0": {"type": "example_xor2", "connections": {}},
                                      "u1": {"type": "nokit_inv", "connections": {}}}}
    cells = {"example_xor2": LibraryCell("example_xor2", 1.0, ("A", "B"), {"X": "A^B"})}
    with pytest.raises(MappingError, match="nokit_inv"):
        mapping.library_cells(netlist, cells, "example.lib")
    with pytest.raises(MappingError, match="no cell"):
        mapping.library_cells({"ports": {}, "cells": {}}, cells, "example.lib")


@pytest.mark.parametrize("how", ["missing", "garbled", "no top"])
def test_a_missing_or_garbled_netlist_fails(tmp_path, how):
    path = tmp_path / "mapped.json"
    if how == "garbled":
        path.write_text("{ not json")
    elif how == "no top":
        path.write_text(json.dumps({"modules": {"other": {"ports": {}, "cells": {}}}}))
    with pytest.raises(MappingError):
        mapping.read_netlist(path, "parity_compare")


def chain_netlist(loads_per_stage=3):
    cells, bit = {}, 10
    stage = [2] + list(range(3, 8))
    for k in range(5):
        cells[f"drive{k}"] = {"type": "inv", "connections": {"A": [stage[k]], "Y": [stage[k + 1]]}}
        for j in range(loads_per_stage):
            cells[f"load{k}_{j}"] = {"type": "inv", "connections": {"A": [stage[k + 1]], "Y": [bit]}}
            bit += 1
    return {"ports": {}, "cells": cells, "netnames": {"stage": {"bits": stage}}}


def test_the_chain_keeps_four_loads_on_every_stage():
    cells = {"inv": LibraryCell("inv", 1.0, ("A",), {"Y": "!A"})}
    mapping.check_chain(chain_netlist(), cells)
    with pytest.raises(MappingError, match="drives 1 inverters, not 4"):
        mapping.check_chain(chain_netlist(loads_per_stage=0), cells)
    with pytest.raises(MappingError, match="no net named stage"):
        mapping.check_chain({"ports": {}, "cells": {}, "netnames": {}}, cells)


@pytest.mark.parametrize("line, fails", [
    ('ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").', False),
    ("ABC: Warning: The library does not have an inverter.", True),
    ("Warning: Replacing memory with list of registers.", True),
    ("ERROR: something went wrong", True),
])
def test_yosys_warnings_fail_but_the_quiet_line(tmp_path, line, fails):
    script = tmp_path / "say.tcl"
    script.write_text("puts {" + line + "}\n")
    if fails:
        with pytest.raises(MappingError):
            mapping.run_yosys(script, {}, tmp_path / "say.log")
    else:
        mapping.run_yosys(script, {}, tmp_path / "say.log")
