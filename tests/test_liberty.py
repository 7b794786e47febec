import dataclasses
import json
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from asnear.liberty import (
    Arc,
    Cell,
    Header,
    Library,
    LibertyError,
    Pin,
    PowerPin,
    Table,
    merge,
    write,
)

CASES = Path(__file__).parent / "cases" / "liberty"
DELAY_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_KINDS = ("rise_power", "fall_power")


# Example data

def load_example() -> Library:
    data = json.loads((CASES / "example_cells.json").read_text())
    slews = tuple(data["slews"])
    loads = tuple(data["loads"])

    def table(rows):
        return Table(slews, loads, tuple(tuple(row) for row in rows))

    def arc(entry):
        tables = {kind: table(entry[kind]) for kind in DELAY_KINDS + POWER_KINDS}
        return Arc(entry["output"], entry["related"], entry["when"], entry["sense"], **tables)

    def cell(entry):
        return Cell(
            name=entry["name"],
            area=entry["area"],
            pins=tuple(Pin(**pin) for pin in entry["pins"]),
            power_pins=tuple(PowerPin(*pg_pin) for pg_pin in entry["power_pins"]),
            arcs=tuple(arc(a) for a in entry["arcs"]),
            leakage=tuple((when, watts) for when, watts in entry["leakage"]),
        )

    return Library(
        name=data["name"],
        corner=data["corner"],
        process=data["process"],
        voltage=data["voltage"],
        temperature=data["temperature"],
        header=Header(**data["header"]),
        voltage_map=tuple((supply, volts) for supply, volts in data["voltage_map"]),
        cells=tuple(cell(c) for c in data["cells"]),
        comment=data["comment"],
    )


def only(library: Library, name: str) -> Library:
    return dataclasses.replace(library, cells=tuple(c for c in library.cells if c.name == name))


def written(library: Library, path: Path):
    write(library, path)
    return parse_liberty(path.read_text())


def replace_arc(library: Library, index: int, **changes) -> Library:
    cell = library.cells[0]
    arcs = list(cell.arcs)
    arcs[index] = dataclasses.replace(arcs[index], **changes)
    return dataclasses.replace(library, cells=(dataclasses.replace(cell, arcs=tuple(arcs)),))


def replace_cell(library: Library, **changes) -> Library:
    return dataclasses.replace(library, cells=(dataclasses.replace(library.cells[0], **changes),))


def replace_pin(library: Library, name: str, **changes) -> Library:
    cell = library.cells[0]
    pins = tuple(dataclasses.replace(p, **changes) if p.name == name else p for p in cell.pins)
    return replace_cell(library, pins=pins)


def replace_header(library: Library, **changes) -> Library:
    return dataclasses.replace(library, header=dataclasses.replace(library.header, **changes))


def with_values(table: Table, values) -> Table:
    return Table(table.slews, table.loads, tuple(tuple(row) for row in values))


def refined(table: Table, slews: int, loads: int) -> Table:
    new_slews = np.linspace(table.slews[0], table.slews[-1], slews)
    new_loads = np.linspace(table.loads[0], table.loads[-1], loads)
    across = np.array([np.interp(new_loads, table.loads, row) for row in table.values])
    values = np.array([np.interp(new_slews, table.slews, column) for column in across.T]).T
    return Table(tuple(new_slews.tolist()), tuple(new_loads.tolist()), tuple(tuple(row) for row in values.tolist()))


def resized(library: Library, name: str, slews: int, loads: int) -> Library:
    cell = only(library, name).cells[0]
    arcs = []
    for arc in cell.arcs:
        tables = {kind: refined(getattr(arc, kind), slews, loads) for kind in DELAY_KINDS + POWER_KINDS}
        arcs.append(dataclasses.replace(arc, **tables))
    return dataclasses.replace(library, cells=(dataclasses.replace(cell, arcs=tuple(arcs)),))


# Reading back

def plain(value):
    return value.value if hasattr(value, "value") else value


def cell_group(parsed, name: str):
    found = [g for g in parsed.get_groups("cell") if plain(g.args[0]) == name]
    assert len(found) == 1
    return found[0]


def read_table(group) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    return group.get_array("index_1")[0], group.get_array("index_2")[0], group.get_array("values")


def groups_of(pin, kind: str, related: str) -> dict[str, object]:
    found = {}
    for group in pin.get_groups(kind):
        if plain(group["related_pin"]) != related:
            continue
        when = plain(group["when"]) if "when" in group else ""
        assert when not in found
        found[when] = group
    return found


def assert_table(group, table: Table, units: dict[str, float], unit: float) -> None:
    index_1, index_2, values = read_table(group)
    np.testing.assert_allclose(index_1 * units["time"], table.slews, rtol=1e-6, atol=0)
    np.testing.assert_allclose(index_2 * units["capacitance"], table.loads, rtol=1e-6, atol=0)
    np.testing.assert_allclose(values * unit, np.array(table.values), rtol=1e-6, atol=0)


def units_of(library: Library) -> dict[str, float]:
    header = library.header
    return {
        "time": header.time_unit,
        "capacitance": header.capacitive_load_unit,
        "energy": header.voltage_unit**2 * header.capacitive_load_unit,
    }


def entry_max(tables: list[Table]) -> Table:
    worst = np.max(np.array([t.values for t in tables]), axis=0)
    return with_values(tables[0], worst.tolist())


def assert_pin_pair(pin, related: str, arcs: list[Arc], units: dict[str, float]) -> None:
    timing = groups_of(pin, "timing", related)
    power = groups_of(pin, "internal_power", related)
    if len(arcs) > 1:
        assert set(timing) == {arc.when for arc in arcs} | {""}
        assert set(power) == {arc.when for arc in arcs} | {""}
        for arc in arcs:
            for kind in DELAY_KINDS:
                assert_table(timing[arc.when].get_group(kind), getattr(arc, kind), units, units["time"])
            for kind in POWER_KINDS:
                assert_table(power[arc.when].get_group(kind), getattr(arc, kind), units, units["energy"])
            assert timing[arc.when]["timing_sense"] == arc.sense
    else:
        assert set(timing) == {""}
        assert set(power) == {""}
    for kind in DELAY_KINDS:
        expected = entry_max([getattr(arc, kind) for arc in arcs])
        assert_table(timing[""].get_group(kind), expected, units, units["time"])
    for kind in POWER_KINDS:
        expected = entry_max([getattr(arc, kind) for arc in arcs])
        assert_table(power[""].get_group(kind), expected, units, units["energy"])


def pin_pairs(cell: Cell) -> dict[tuple[str, str], list[Arc]]:
    pairs: dict[tuple[str, str], list[Arc]] = {}
    for arc in cell.arcs:
        pairs.setdefault((arc.output, arc.related), []).append(arc)
    return pairs


# Round trip

def test_example_tables_read_back(tmp_path):
    library = load_example()
    parsed = written(library, tmp_path / "example.lib")
    units = units_of(library)

    for cell in library.cells:
        group = cell_group(parsed, cell.name)
        for (output, related), arcs in pin_pairs(cell).items():
            assert_pin_pair(group.get_group("pin", output), related, arcs, units)


def test_example_side_states_and_senses(tmp_path):
    parsed = written(load_example(), tmp_path / "example.lib")

    xor2 = cell_group(parsed, "example_xor2").get_group("pin", "X")
    timing = groups_of(xor2, "timing", "A")
    assert plain(timing["!B"]["sdf_cond"]) == "(B == 1'b0)"
    assert plain(timing["B"]["sdf_cond"]) == "(B == 1'b1)"
    assert timing[""]["timing_sense"] == "non_unate"
    assert "sdf_cond" not in timing[""]

    nand2 = cell_group(parsed, "example_nand2").get_group("pin", "Y")
    timing = groups_of(nand2, "timing", "B")
    assert list(timing) == [""]
    assert timing[""]["timing_sense"] == "negative_unate"


def test_example_header_and_cell_attributes(tmp_path):
    library = load_example()
    parsed = written(library, tmp_path / "example.lib")

    assert plain(parsed.args[0]) == library.name
    assert plain(parsed["comment"]) == library.comment
    assert plain(parsed["time_unit"]) == "1ns"
    assert plain(parsed["voltage_unit"]) == "1V"
    assert plain(parsed["current_unit"]) == "1mA"
    assert plain(parsed["pulling_resistance_unit"]) == "1kohm"
    assert plain(parsed["leakage_power_unit"]) == "1nW"
    assert parsed["capacitive_load_unit"] == [1, "pf"]
    assert parsed["delay_model"] == "table_lookup"
    assert parsed["slew_lower_threshold_pct_rise"] == 20
    assert parsed["slew_upper_threshold_pct_fall"] == 80
    assert parsed["nom_voltage"] == pytest.approx(0.4)
    assert parsed["default_operating_conditions"] == library.corner
    (conditions,) = parsed.get_groups("operating_conditions")
    assert plain(conditions.args[0]) == library.corner
    assert conditions["voltage"] == pytest.approx(0.4)
    assert parsed.get_attributes("voltage_map") == [["VPWR", 0.4], ["VGND", 0], ["VPB", 0.4], ["VNB", 0]]
    (template,) = parsed.get_groups("lu_table_template")
    assert plain(template.args[0]).startswith("delay_template_3x4_")
    assert template["variable_1"] == "input_net_transition"
    assert template["variable_2"] == "total_output_net_capacitance"
    (power,) = parsed.get_groups("power_lut_template")
    assert plain(power.args[0]).startswith("power_template_3x4_")
    assert power["variable_1"] == "input_transition_time"

    for cell in library.cells:
        group = cell_group(parsed, cell.name)
        assert group["area"] == pytest.approx(cell.area, rel=1e-9)
        mean = sum(watts for _, watts in cell.leakage) / len(cell.leakage)
        assert group["cell_leakage_power"] * 1e-9 == pytest.approx(mean, rel=1e-6)
        states = {plain(g["when"]): g["value"] * 1e-9 for g in group.get_groups("leakage_power")}
        assert states == pytest.approx(dict(cell.leakage), rel=1e-6)
        assert {g.args[0]: g["pg_type"] for g in group.get_groups("pg_pin")} == {
            "VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
        for pin in cell.pins:
            pin_group = group.get_group("pin", pin.name)
            assert pin_group["related_power_pin"] == "VPWR"
            assert pin_group["related_ground_pin"] == "VGND"
            if pin.direction == "input":
                larger = max(pin.rise_capacitance, pin.fall_capacitance)
                assert pin_group["capacitance"] * 1e-12 == pytest.approx(larger, rel=1e-6)
                assert pin_group["rise_capacitance"] * 1e-12 == pytest.approx(pin.rise_capacitance, rel=1e-6)
                assert pin_group["fall_capacitance"] * 1e-12 == pytest.approx(pin.fall_capacitance, rel=1e-6)
            else:
                assert plain(pin_group["function"]) == pin.function
                assert pin_group["max_capacitance"] * 1e-12 == pytest.approx(pin.max_capacitance, rel=1e-6)


def test_capacitance_takes_larger_in_either_order(tmp_path):
    library = only(load_example(), "example_xor2")
    for rise, fall in ((5e-15, 3e-15), (3e-15, 5e-15)):
        changed = replace_pin(library, "A", rise_capacitance=rise, fall_capacitance=fall)
        pin = cell_group(written(changed, tmp_path / "cap.lib"), "example_xor2").get_group("pin", "A")
        assert pin["capacitance"] == pytest.approx(0.005, rel=1e-9)


def test_picowatt_leakage_unit(tmp_path):
    library = replace_header(only(load_example(), "example_nand2"), leakage_power_unit=1e-12)
    parsed = written(library, tmp_path / "pw.lib")
    assert plain(parsed["leakage_power_unit"]) == "1pW"
    cell = library.cells[0]
    mean = sum(watts for _, watts in cell.leakage) / len(cell.leakage)
    assert cell_group(parsed, cell.name)["cell_leakage_power"] * 1e-12 == pytest.approx(mean, rel=1e-6)


def test_other_units_read_back(tmp_path):
    library = replace_header(
        load_example(),
        time_unit=1e-12, capacitive_load_unit=1e-15, voltage_unit=1e-3,
        leakage_power_unit=1e-12, current_unit=1e-6, pulling_resistance_unit=1.0,
    )
    parsed = written(library, tmp_path / "units.lib")
    assert [plain(parsed[key]) for key in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit")] == [
        "1ps", "1mV", "1uA", "1ohm"]
    assert parsed["capacitive_load_unit"] == [1, "ff"]
    assert parsed["nom_voltage"] == pytest.approx(400)
    assert parsed.get_attributes("voltage_map")[0] == ["VPWR", 400]
    units = units_of(library)
    assert units["energy"] == pytest.approx(1e-21)
    for cell in library.cells:
        group = cell_group(parsed, cell.name)
        for (output, related), arcs in pin_pairs(cell).items():
            assert_pin_pair(group.get_group("pin", output), related, arcs, units)


def test_small_values_keep_their_digits(tmp_path):
    library = only(load_example(), "example_nand2")
    arc = library.cells[0].arcs[0]
    values = [[1.234567891e-12 * (1 + i + 3 * j) for j in range(4)] for i in range(3)]
    changed = replace_arc(library, 0, cell_rise=with_values(arc.cell_rise, values))
    pin = cell_group(written(changed, tmp_path / "small.lib"), "example_nand2").get_group("pin", "Y")
    group = groups_of(pin, "timing", "A")[""].get_group("cell_rise")
    np.testing.assert_allclose(read_table(group)[2] * 1e-9, values, rtol=1e-9, atol=0)


# Default arc

def two_states(first: list[list[float]], second: list[list[float]], senses=("negative_unate", "negative_unate")):
    library = only(load_example(), "example_xor2")
    cell = library.cells[0]
    arcs = [arc for arc in cell.arcs if arc.related == "A"]
    changed = []
    for arc, values, sense in zip(arcs, (first, second), senses):
        tables = {kind: with_values(getattr(arc, kind), values) for kind in DELAY_KINDS + POWER_KINDS}
        changed.append(dataclasses.replace(arc, sense=sense, **tables))
    return replace_cell(library, arcs=tuple(changed))


CROSSING_LOW = [[1e-9, 5e-9, 2e-9, 8e-9], [3e-9, 1e-9, 9e-9, 2e-9], [4e-9, 6e-9, 1e-9, 7e-9]]
CROSSING_HIGH = [[2e-9, 4e-9, 3e-9, 6e-9], [1e-9, 2e-9, 8e-9, 5e-9], [5e-9, 2e-9, 3e-9, 9e-9]]


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_default_arc_takes_entry_maximum(tmp_path, order):
    first, second = (CROSSING_LOW, CROSSING_HIGH) if order == "low first" else (CROSSING_HIGH, CROSSING_LOW)
    expected = np.maximum(np.array(CROSSING_LOW), np.array(CROSSING_HIGH))
    assert (np.array(CROSSING_LOW) > np.array(CROSSING_HIGH)).any()
    assert (np.array(CROSSING_LOW) < np.array(CROSSING_HIGH)).any()

    pin = cell_group(written(two_states(first, second), tmp_path / "max.lib"), "example_xor2").get_group("pin", "X")
    default = groups_of(pin, "timing", "A")[""]
    for kind in DELAY_KINDS:
        np.testing.assert_allclose(read_table(default.get_group(kind))[2] * 1e-9, expected, rtol=1e-9, atol=0)
    power = groups_of(pin, "internal_power", "A")[""]
    for kind in POWER_KINDS:
        np.testing.assert_allclose(read_table(power.get_group(kind))[2] * 1e-12, expected, rtol=1e-9, atol=0)
    assert default["timing_sense"] == "negative_unate"


def test_default_arc_keeps_negative_delays_and_energies(tmp_path):
    low = [[-v for v in row] for row in CROSSING_LOW]
    high = [[-v for v in row] for row in CROSSING_HIGH]
    library = two_states(low, high)
    cell = library.cells[0]
    transitions = {kind: with_values(getattr(cell.arcs[0], kind), CROSSING_LOW) for kind in ("rise_transition", "fall_transition")}
    arcs = (dataclasses.replace(cell.arcs[0], **transitions), dataclasses.replace(cell.arcs[1], **transitions))
    pin = cell_group(written(replace_cell(library, arcs=arcs), tmp_path / "neg.lib"), "example_xor2").get_group("pin", "X")
    default = groups_of(pin, "timing", "A")[""]
    expected = np.maximum(np.array(low), np.array(high))
    np.testing.assert_allclose(read_table(default.get_group("cell_rise"))[2] * 1e-9, expected, rtol=1e-9, atol=0)


@pytest.mark.parametrize("senses", [("positive_unate", "negative_unate"), ("negative_unate", "positive_unate")])
def test_default_arc_of_mixed_senses_is_non_unate(tmp_path, senses):
    library = two_states(CROSSING_LOW, CROSSING_HIGH, senses)
    pin = cell_group(written(library, tmp_path / "sense.lib"), "example_xor2").get_group("pin", "X")
    assert groups_of(pin, "timing", "A")[""]["timing_sense"] == "non_unate"


def test_sdf_cond_of_two_side_inputs(tmp_path):
    library = only(load_example(), "example_xor2")
    cell = library.cells[0]
    inputs = (Pin("C", "input", 1e-15, 1e-15),)
    arcs = (
        dataclasses.replace(cell.arcs[0], when="B&!C"),
        dataclasses.replace(cell.arcs[1], when="!B&C"),
    )
    changed = replace_cell(library, pins=cell.pins[:2] + inputs + cell.pins[2:], arcs=arcs)
    pin = cell_group(written(changed, tmp_path / "sdf.lib"), "example_xor2").get_group("pin", "X")
    timing = groups_of(pin, "timing", "A")
    assert plain(timing["B&!C"]["sdf_cond"]) == "(B == 1'b1 && C == 1'b0)"
    assert plain(timing["!B&C"]["sdf_cond"]) == "(B == 1'b0 && C == 1'b1)"


# Merge

def merged_example(tmp_path: Path) -> Path:
    library = load_example()
    paths = []
    for cell in library.cells:
        path = tmp_path / f"{cell.name}.lib"
        write(dataclasses.replace(library, cells=(cell,)), path)
        paths.append(path)
    out = tmp_path / "merged.lib"
    merge(paths, out, "asnear_example_merged")
    return out


def test_merge_equals_one_write(tmp_path):
    library = load_example()
    out = merged_example(tmp_path)
    whole = tmp_path / "whole.lib"
    write(library, whole)
    merged_lines = out.read_text().splitlines()
    whole_lines = whole.read_text().splitlines()
    assert merged_lines[0] == 'library ("asnear_example_merged") {'
    assert merged_lines[1:] == whole_lines[1:]


def test_merge_refuses_a_cell_twice(tmp_path):
    path = tmp_path / "xor2.lib"
    write(only(load_example(), "example_xor2"), path)
    with pytest.raises(LibertyError, match="already read"):
        merge([path, path], tmp_path / "out.lib", "merged")


@pytest.mark.parametrize("sizes", ["same sizes", "different sizes"])
@pytest.mark.parametrize("change", [
    {"corner": "nt_025C_0v45"},
    {"voltage": 0.45},
    {"comment": "another run"},
    {"voltage_map": (("VPWR", 0.4), ("VGND", 0.0), ("VPB", 0.4))},
])
def test_merge_refuses_differing_headers(tmp_path, change, sizes):
    library = load_example()
    first = tmp_path / "xor2.lib"
    second = tmp_path / "nand2.lib"
    write(only(library, "example_xor2"), first)
    other = only(dataclasses.replace(library, **change), "example_nand2")
    if sizes == "different sizes":
        other = resized(other, "example_nand2", 4, 5)
    if "voltage_map" in change:
        cell = other.cells[0]
        other = replace_cell(other, power_pins=tuple(p for p in cell.power_pins if p.name != "VNB"))
    write(other, second)
    with pytest.raises(LibertyError, match="header differs"):
        merge([first, second], tmp_path / "out.lib", "merged")
    with pytest.raises(LibertyError, match="header differs"):
        merge([second, first], tmp_path / "out.lib", "merged")


def template_names(parsed, kind: str) -> list[str]:
    return [plain(group.args[0]) for group in parsed.get_groups(kind)]


def template_head(path: Path, kind: str, size: str) -> str:
    """The line that opens the one template of a kind and size in a written file."""
    (line,) = [line for line in path.read_text().splitlines() if line.startswith(f"  {kind} ({size}_")]
    return line


def test_every_table_names_a_template_that_holds_its_index(tmp_path):
    library = load_example()
    library = dataclasses.replace(library, cells=resized(library, "example_xor2", 11, 5).cells + only(library, "example_nand2").cells)
    path = tmp_path / "both.lib"
    write(library, path)
    parsed = parse_liberty(path.read_text())
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in parsed.get_groups(kind):
            templates[plain(group.args[0])] = (list(group.get_array("index_1")[0]), list(group.get_array("index_2")[0]))
    assert len(templates) == 4
    tables = 0
    for cell in parsed.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for group in pin.get_groups("timing") + pin.get_groups("internal_power"):
                for table in group.groups:
                    name = plain(table.args[0])
                    assert (list(table.get_array("index_1")[0]), list(table.get_array("index_2")[0])) == templates[name]
                    tables += 1
    assert tables > 0


def test_abc_reads_a_written_library(tmp_path):
    path = tmp_path / "both.lib"
    write(load_example(), path)
    done = subprocess.run(["yosys-abc", "-c", f"read_lib -w {path}"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "has 2 cells (0 skipped" in done.stdout


@pytest.mark.parametrize("order", ["large first", "small first"])
def test_merge_unites_templates_of_different_sizes(tmp_path, order):
    library = load_example()
    large = resized(library, "example_xor2", 11, 5)
    small = only(library, "example_nand2")
    first, second = (large, small) if order == "large first" else (small, large)
    paths = []
    for part in (first, second):
        path = tmp_path / f"{part.cells[0].name}.lib"
        write(part, path)
        paths.append(path)
    out = tmp_path / "merged.lib"
    merge(paths, out, "merged")

    # Same text as one write of both cells
    whole = tmp_path / "whole.lib"
    write(dataclasses.replace(library, cells=first.cells + second.cells), whole)
    assert out.read_text().splitlines()[1:] == whole.read_text().splitlines()[1:]

    parsed = parse_liberty(out.read_text())
    assert [name.rsplit("_", 1)[0] for name in template_names(parsed, "lu_table_template")] == [
        "delay_template_3x4", "delay_template_11x5"]
    assert [name.rsplit("_", 1)[0] for name in template_names(parsed, "power_lut_template")] == [
        "power_template_3x4", "power_template_11x5"]
    units = units_of(library)
    for part in (large, small):
        cell = part.cells[0]
        group = cell_group(parsed, cell.name)
        for (output, related), arcs in pin_pairs(cell).items():
            assert_pin_pair(group.get_group("pin", output), related, arcs, units)
    assert len(large.cells[0].arcs[0].cell_rise.slews) == 11


def swap_template_variables(path: Path, head: str) -> None:
    lines = path.read_text().splitlines()
    k = lines.index(head)
    first = lines[k + 1].split(" : ")[1]
    second = lines[k + 2].split(" : ")[1]
    lines[k + 1] = f"    variable_1 : {second}"
    lines[k + 2] = f"    variable_2 : {first}"
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("kind, size", [
    ("lu_table_template", "delay_template_3x4"),
    ("power_lut_template", "power_template_3x4"),
])
def test_merge_refuses_a_differing_template(tmp_path, kind, size):
    library = load_example()
    first = tmp_path / "xor2.lib"
    second = tmp_path / "nand2.lib"
    write(only(library, "example_xor2"), first)
    write(only(library, "example_nand2"), second)
    head = template_head(second, kind, size)
    name = head.split("(")[1].split(")")[0]
    swap_template_variables(second, head)
    with pytest.raises(LibertyError, match=f"template {name} differs"):
        merge([first, second], tmp_path / "out.lib", "merged")
    with pytest.raises(LibertyError, match=f"template {name} differs"):
        merge([second, first], tmp_path / "out.lib", "merged")


@pytest.mark.parametrize("how", [
    "template not named after its size",
    "template of zero rows",
    "template of the other kind",
    "template twice",
    "template without parentheses",
])
def test_merge_refuses_garbled_templates(tmp_path, how):
    good = tmp_path / "nand2.lib"
    write(only(load_example(), "example_nand2"), good)
    bad = tmp_path / "xor2.lib"
    write(only(load_example(), "example_xor2"), bad)
    text = bad.read_text()
    head = template_head(bad, "lu_table_template", "delay_template_3x4").strip()
    if how == "template not named after its size":
        text = text.replace(head, "lu_table_template (delay_table) {")
    elif how == "template of zero rows":
        text = text.replace(head, "lu_table_template (delay_template_0x4) {")
    elif how == "template of the other kind":
        text = text.replace(head, "lu_table_template (power_template_5x5) {")
    elif how == "template twice":
        lines = text.splitlines()
        k = lines.index("  " + head)
        text = "\n".join(lines[:k + 6] + lines[k:]) + "\n"
    elif how == "template without parentheses":
        text = text.replace(head, head.replace("(", "").replace(")", ""))
    assert text != bad.read_text()
    bad.write_text(text)
    with pytest.raises(LibertyError, match="template"):
        merge([good, bad], tmp_path / "out.lib", "merged")
    with pytest.raises(LibertyError, match="template"):
        merge([bad, good], tmp_path / "out.lib", "merged")


def test_merge_ignores_library_names(tmp_path):
    library = load_example()
    first = tmp_path / "xor2.lib"
    second = tmp_path / "nand2.lib"
    write(only(library, "example_xor2"), first)
    write(only(dataclasses.replace(library, name="other_name"), "example_nand2"), second)
    merge([first, second], tmp_path / "out.lib", "merged")
    assert len(parse_liberty((tmp_path / "out.lib").read_text()).get_groups("cell")) == 2


def garble(text: str, how: str) -> str:
    lines = text.splitlines()
    if how == "stray line":
        lines.insert(lines.index("    pin (A) {"), "    bogus")
    elif how == "unclosed cell":
        lines = lines[:-2] + lines[-1:]
    elif how == "lost library close":
        lines = lines[:-1]
    elif how == "wrong indent":
        k = lines.index("    pin (A) {")
        lines[k + 1] = lines[k + 1].strip()
    elif how == "not liberty":
        lines = ["some other text"]
    elif how == "stray header line":
        lines.insert(3, "  bogus")
    elif how == "attribute after the cells":
        lines.insert(len(lines) - 1, '  comment : "late";')
    elif how == "no cell":
        k = next(k for k, line in enumerate(lines) if line.startswith("  cell ("))
        lines = lines[:k] + lines[-1:]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how", [
    "stray line", "unclosed cell", "lost library close", "wrong indent", "not liberty",
    "stray header line", "attribute after the cells", "no cell",
])
def test_merge_refuses_garbled_files(tmp_path, how):
    good = tmp_path / "nand2.lib"
    write(only(load_example(), "example_nand2"), good)
    source = tmp_path / "xor2.lib"
    write(only(load_example(), "example_xor2"), source)
    bad = tmp_path / "bad.lib"
    bad.write_text(garble(source.read_text(), how))
    with pytest.raises(LibertyError):
        merge([good, bad], tmp_path / "out.lib", "merged")


def test_merge_refuses_missing_inputs(tmp_path):
    with pytest.raises(LibertyError):
        merge([], tmp_path / "out.lib", "merged")
    with pytest.raises(FileNotFoundError):
        merge([tmp_path / "absent.lib"], tmp_path / "out.lib", "merged")
    good = tmp_path / "xor2.lib"
    write(only(load_example(), "example_xor2"), good)
    with pytest.raises(LibertyError):
        merge([good], tmp_path / "out.lib", "not a name")


# Garbled input

def xor2() -> Library:
    return only(load_example(), "example_xor2")


def table_of(library: Library, index: int = 0, kind: str = "cell_rise") -> Table:
    return getattr(library.cells[0].arcs[index], kind)


def set_entry(table: Table, value: float) -> Table:
    values = [list(row) for row in table.values]
    values[1][2] = value
    return with_values(table, values)


def garbled_cases():
    base = xor2()
    rise = table_of(base)
    cell = base.cells[0]
    return {
        "short row": replace_arc(base, 0, cell_rise=with_values(rise, [row[:3] for row in rise.values])),
        "missing row": replace_arc(base, 0, cell_rise=with_values(rise, rise.values[:2])),
        "falling slews": replace_arc(base, 0, cell_rise=Table(rise.slews[::-1], rise.loads, rise.values)),
        "repeated load": replace_arc(base, 0, cell_rise=Table(rise.slews, (rise.loads[0],) * 2 + rise.loads[2:], rise.values)),
        "negative load": replace_arc(base, 0, cell_rise=Table(rise.slews, (-rise.loads[0],) + rise.loads[1:], rise.values)),
        "nan slew": replace_arc(base, 0, cell_rise=Table((math.nan,) + rise.slews[1:], rise.loads, rise.values)),
        "nan delay": replace_arc(base, 0, cell_rise=set_entry(rise, math.nan)),
        "infinite delay": replace_arc(base, 1, cell_fall=set_entry(table_of(base, 1, "cell_fall"), math.inf)),
        "negative transition": replace_arc(base, 0, rise_transition=set_entry(table_of(base, 0, "rise_transition"), -1e-10)),
        "zero transition": replace_arc(base, 1, fall_transition=set_entry(table_of(base, 1, "fall_transition"), 0.0)),
        "infinite energy": replace_arc(base, 0, rise_power=set_entry(table_of(base, 0, "rise_power"), math.inf)),
        "one slew": replace_arc(base, 0, cell_rise=Table(rise.slews[:1], rise.loads, rise.values[:1])),
        "index differs between states": replace_arc(
            base, 1, cell_rise=Table(tuple(2 * s for s in rise.slews), rise.loads, table_of(base, 1).values)),
        "index differs between tables": replace_arc(
            base, 0, fall_transition=Table(rise.slews, tuple(2 * c for c in rise.loads), table_of(base, 0, "fall_transition").values)),
        "missing fall power": replace_arc(base, 1, fall_power=None),
        "power on one state only": replace_arc(replace_arc(base, 1, rise_power=None, fall_power=None), 3, rise_power=None, fall_power=None),
        "side state twice": replace_arc(base, 1, when="!B"),
        "empty side state among two": replace_arc(base, 1, when=""),
        "side state names related pin": replace_arc(base, 1, when="A"),
        "side state names unknown pin": replace_arc(base, 1, when="C"),
        "side state not a conjunction": replace_arc(base, 1, when="B|!B"),
        "unknown sense": replace_arc(base, 1, sense="non_unate"),
        "arc from output": replace_arc(base, 0, related="X"),
        "arc to unknown output": replace_arc(base, 0, output="Z"),
        "negative capacitance": replace_pin(base, "A", rise_capacitance=-1e-15),
        "nan capacitance": replace_pin(base, "B", fall_capacitance=math.nan),
        "function names unknown pin": replace_pin(base, "X", function="(A^C)"),
        "output without function": replace_pin(base, "X", function=""),
        "unknown direction": replace_pin(base, "A", direction="inout"),
        "no primary power": replace_cell(base, power_pins=cell.power_pins[1:]),
        "two primary grounds": replace_cell(base, power_pins=cell.power_pins + (PowerPin("VSS", "primary_ground", "VGND"),)),
        "voltage name outside map": replace_cell(base, power_pins=(PowerPin("VPWR", "primary_power", "VDD"),) + cell.power_pins[1:]),
        "no leakage": replace_cell(base, leakage=()),
        "negative leakage": replace_cell(base, leakage=(("!A&!B", -1e-12),) + cell.leakage[1:]),
        "nan leakage": replace_cell(base, leakage=(("!A&!B", math.nan),) + cell.leakage[1:]),
        "leakage state twice": replace_cell(base, leakage=cell.leakage + (cell.leakage[0],)),
        "zero area": replace_cell(base, area=0.0),
        "bad cell name": replace_cell(base, name="example xor2"),
        "no cells": dataclasses.replace(base, cells=()),
        "cell twice": dataclasses.replace(base, cells=base.cells * 2),
        "quote in comment": dataclasses.replace(base, comment='a "quoted" word'),
        "unspelled time unit": replace_header(base, time_unit=2e-9),
        "unspelled leakage unit": replace_header(base, leakage_power_unit=1e-15),
        "threshold above 100": replace_header(base, input_threshold_pct_rise=100.5),
        "slew thresholds swapped": replace_header(base, slew_lower_threshold_pct_fall=80.0, slew_upper_threshold_pct_fall=20.0),
        "nan derate": replace_header(base, slew_derate_from_library=math.nan),
        "nan voltage": dataclasses.replace(base, voltage=math.nan),
    }


@pytest.mark.parametrize("case", list(garbled_cases()))
def test_garbled_input_raises(tmp_path, case):
    path = tmp_path / "garbled.lib"
    with pytest.raises(LibertyError):
        write(garbled_cases()[case], path)
    assert not path.exists()


# Limits

def test_index_of_two_points_passes_and_one_fails(tmp_path):
    base = only(load_example(), "example_nand2")
    arcs = []
    for arc in base.cells[0].arcs:
        tables = {}
        for kind in DELAY_KINDS + POWER_KINDS:
            table = getattr(arc, kind)
            tables[kind] = Table(table.slews[:2], table.loads[:2], tuple(row[:2] for row in table.values[:2]))
        arcs.append(dataclasses.replace(arc, **tables))
    two = replace_cell(base, arcs=tuple(arcs))
    two = replace_pin(two, "Y", max_capacitance=two.cells[0].arcs[0].cell_rise.loads[-1])
    write(two, tmp_path / "two.lib")
    assert "delay_template_2x2" in (tmp_path / "two.lib").read_text()

    single = [dataclasses.replace(arc, cell_rise=Table(arc.cell_rise.slews, arc.cell_rise.loads[:1],
                                                     tuple(row[:1] for row in arc.cell_rise.values))) for arc in arcs]
    with pytest.raises(LibertyError, match="at least two"):
        write(replace_cell(two, arcs=tuple(single)), tmp_path / "one.lib")


def test_max_capacitance_up_to_largest_load(tmp_path):
    base = only(load_example(), "example_nand2")
    largest = base.cells[0].arcs[0].cell_rise.loads[-1]
    write(replace_pin(base, "Y", max_capacitance=largest), tmp_path / "at.lib")
    with pytest.raises(LibertyError, match="max_capacitance"):
        write(replace_pin(base, "Y", max_capacitance=largest * (1 + 1e-6)), tmp_path / "past.lib")
    with pytest.raises(LibertyError, match="max_capacitance"):
        write(replace_pin(base, "Y", max_capacitance=0.0), tmp_path / "zero.lib")


def test_threshold_limits(tmp_path):
    base = only(load_example(), "example_nand2")
    write(replace_header(base, output_threshold_pct_fall=100.0, input_threshold_pct_rise=0.0), tmp_path / "at.lib")
    with pytest.raises(LibertyError):
        write(replace_header(base, output_threshold_pct_fall=100.001), tmp_path / "above.lib")
    with pytest.raises(LibertyError):
        write(replace_header(base, input_threshold_pct_rise=-0.001), tmp_path / "below.lib")
    write(replace_header(base, slew_lower_threshold_pct_rise=79.999), tmp_path / "close.lib")
    with pytest.raises(LibertyError, match="do not rise"):
        write(replace_header(base, slew_lower_threshold_pct_rise=80.0), tmp_path / "equal.lib")


def test_slew_derate_limits(tmp_path):
    base = only(load_example(), "example_nand2")
    write(replace_header(base, slew_derate_from_library=1.0), tmp_path / "one.lib")
    write(replace_header(base, slew_derate_from_library=0.6), tmp_path / "part.lib")
    for derate in (1.000001, 0.0, -0.5):
        with pytest.raises(LibertyError, match="slew_derate"):
            write(replace_header(base, slew_derate_from_library=derate), tmp_path / "bad.lib")


def test_unit_spelling_tolerance(tmp_path):
    base = only(load_example(), "example_nand2")
    write(replace_header(base, time_unit=1e-9 * (1 + 1e-10)), tmp_path / "near.lib")
    with pytest.raises(LibertyError, match="time_unit"):
        write(replace_header(base, time_unit=1e-9 * (1 + 1e-8)), tmp_path / "past.lib")


def test_smallest_positive_transition_passes(tmp_path):
    base = xor2()
    tiny = set_entry(table_of(base, 0, "rise_transition"), 1e-18)
    write(replace_arc(base, 0, rise_transition=tiny), tmp_path / "tiny.lib")
