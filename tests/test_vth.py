import dataclasses
import importlib.util
import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from asnear import cells, engine, montecarlo, vth
from asnear import deck as decks
from asnear.engine import Deck
from asnear.kits import KitError, kit

from second import batch, ihp_batch

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests/faults/vth-sigma-threefold.patch"
XOR = {"sky130": "sky130_fd_sc_hd__xor2_1", "ihp-sg13g2": "sg13g2_xor2_1"}
SHIFT = 0.05
TEMPERATURES = (25, 125)


def transistor(name, instance):
    return next(device for device in cells.cell(name).transistors if device.name == instance)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("vth")


@pytest.fixture(scope="module")
def nominals(folder):
    """Nominal Vth and gains at tt of every geometry used here, extracted into the test folder rather than the build
    cache."""
    names = (*XOR.values(), "sg13g2_buf_8")
    shapes = [vth.geometry(cells.cell(name).kit, device) for name in names for device in cells.cell(name).transistors]
    vth.extract(shapes, [("tt", temp) for temp in TEMPERATURES], 2, folder)


# device paths and loaded delvto
@pytest.fixture(scope="module")
def benches(folder):
    found = {}
    for name in XOR.values():
        cell = cells.cell(name)
        circuit = decks.table_circuit(cell, "tt")
        found[name] = (cell, circuit, vth.loaded(cell, circuit, 1, folder))
    return found


@pytest.mark.parametrize("name, instance, path, loaded", [
    ("sky130_fd_sc_hd__xor2_1", "X0", "m.xdut.x0.msky130_fd_pr__nfet_01v8", 0.0),
    ("sky130_fd_sc_hd__xor2_1", "X3", "m.xdut.x3.msky130_fd_pr__pfet_01v8_hvt", -0.014),
    ("sg13g2_xor2_1", "XN0", "n.xdut.xn0.nsg13_lv_nmos", 0.0),
    ("sg13g2_xor2_1", "XP0", "n.xdut.xp0.nsg13_lv_pmos", 0.0),
])
def test_paths_and_loaded_delvto(benches, name, instance, path, loaded):
    cell, _, devices = benches[name]
    assert set(devices) == {device.name for device in cell.transistors}
    assert devices[instance][0] == path
    assert devices[instance][1] == pytest.approx(loaded, abs=1e-12)


@pytest.mark.parametrize("name", XOR.values())
def test_wrong_path_fails(benches, folder, name):
    cell, circuit, devices = benches[name]
    path, loaded = next(iter(devices.values()))
    wrong = path.replace(".xdut.", ".xdud.")
    (result,), = engine.run([(circuit, [Deck(("op",), (), ((wrong, "delvto", loaded + SHIFT),))])], 1, folder, None)
    assert not result.ok
    assert "no such device" in result.failure
    with pytest.raises(vth.VthError, match="no such device"):
        vth.read_delvto(circuit, {"X0": wrong}, 1, folder)


@pytest.mark.parametrize("name, instance", [("sky130_fd_sc_hd__xor2_1", "X0"), ("sg13g2_xor2_1", "XN0")])
def test_shift_moves_the_device_threshold_in_the_bench(benches, folder, name, instance):
    cell, circuit, devices = benches[name]
    path, loaded = devices[instance]
    commands = ("op", f"let threshold = @{path}[vth]")
    plain = Deck(commands, ("threshold",))
    shifted = Deck(commands, ("threshold",), ((path, "delvto", loaded + SHIFT),))
    (before, after), = engine.run([(circuit, [plain, shifted])], 1, folder, None)
    assert before.ok and after.ok, (before.failure, after.failure)
    assert after.values["threshold"] - before.values["threshold"] == pytest.approx(SHIFT, abs=0.002)


DEVICES = [("sky130_fd_sc_hd__xor2_1", "X0"), ("sky130_fd_sc_hd__xor2_1", "X3"),
           ("sg13g2_xor2_1", "XN0"), ("sg13g2_xor2_1", "XP0")]


def shifted_vth(folder, shape, temp, written):
    """|Vth| of one device of shape at tt and temp C, loaded and then with each delvto that written(loaded) gives."""
    circuit = vth.probe_circuit(shape, 1, "tt")
    path = vth.probe_paths(shape, 1)[0]
    loaded = vth.read_delvto(circuit, {0: path}, 1, folder)[0]
    top = kit(shape.kit).nominal_vdd
    sweeps = [vth.extraction_deck(shape, 1, 0.0, top, vth.NOMINAL_STEP, temp)]
    sweeps += [vth.extraction_deck(shape, 1, 0.0, top, vth.NOMINAL_STEP, temp, ((path, "delvto", value),))
               for value in written(loaded)]
    results = engine.run([(circuit, sweeps)], 1, folder, None)[0]
    assert all(result.ok for result in results), [result.failure for result in results]
    return [vth.thresholds(shape, result, 1)[0] for result in results]


@pytest.mark.parametrize("temp", TEMPERATURES)
@pytest.mark.parametrize("name, instance", DEVICES)
def test_sampler_shift_raises_the_extracted_vth(folder, nominals, name, instance, temp):
    shape = vth.geometry(cells.cell(name).kit, transistor(name, instance))
    before, after_raw, after = shifted_vth(folder, shape, temp,
                                           lambda loaded: (loaded + SHIFT, vth.delvto(shape, loaded, SHIFT, "tt", temp)))

    # a plain delvto step moves |Vth| by the gain times the step, and the sampler's shift raises it by the shift itself
    assert after_raw - before == pytest.approx(vth.gain(shape, "tt", temp) * SHIFT, abs=0.0005)
    assert after - before == pytest.approx(SHIFT, abs=0.0005)

    # the proof's window is centred here
    assert vth._CENTRES[shape, "tt", temp] == pytest.approx(before, abs=0.0005)


def test_the_gain_at_25_c_falls_short_at_125_c(folder, nominals):
    # sky130's pfet at 125 C, written with its own gain and with the one at 25 C
    shape = vth.geometry("sky130", transistor(XOR["sky130"], "X3"))
    own, cold = vth.gain(shape, "tt", 125), vth.gain(shape, "tt", 25)
    before, right, short = shifted_vth(folder, shape, 125, lambda loaded: (loaded + SHIFT / own, loaded + SHIFT / cold))
    assert right - before == pytest.approx(SHIFT, abs=0.0005)
    assert short - before == pytest.approx(SHIFT * own / cold, abs=0.0005)
    assert SHIFT - (short - before) > 0.0015


GAIN_DECK = """* {label}: |Vth| at constant current, delvto {step} V either side of the loaded value
{header}
vg g 0 0
vd d 0 {drain}
xd d g 0 0 {model} {size}
.control
let loaded = @{path}[delvto]
let low = loaded - {step}
let high = loaded + {step}
alter @{path}[delvto] = $&low
dc vg 0 {top} {sweep}
meas dc below when i(vd)={current}
alter @{path}[delvto] = $&high
dc vg 0 {top} {sweep}
meas dc above when i(vd)={current}
.endc
.end
"""


@pytest.mark.parametrize("temp", TEMPERATURES)
@pytest.mark.parametrize("name, instance", DEVICES)
def test_gain_against_a_second_simulation(tmp_path, nominals, name, instance, temp):
    device = transistor(name, instance)
    kit_name = cells.cell(name).kit
    shape = vth.geometry(kit_name, device)
    polarity = 1 if device.kind == "nmos" else -1
    width, length = device.width / device.fingers, device.length
    if kit_name == "sky130":
        size, path, run = f"w={width * 1e6:.6g} l={length * 1e6:.6g}", f"m.xd.m{device.model}", batch
    else:
        size, path, run = f"w={width:.6g} l={length:.6g} ng=1", f"n.xd.n{device.model}", ihp_batch

    # the drain source takes the device's current the other way
    current = -polarity * 100e-9 * width / length
    found = run(tmp_path, GAIN_DECK, temp=temp, label=shape.label, step=0.02, drain=polarity * 0.05, model=device.model,
                size=size, path=path, top=polarity * kit(kit_name).nominal_vdd, sweep=polarity * 0.001, current=f"{current:.6g}")
    second = (abs(found["above"]) - abs(found["below"])) / 0.04
    assert vth.gain(shape, "tt", temp) == pytest.approx(second, abs=0.002)


def test_pfet_gain_moves_with_temperature(nominals):
    # well beyond the 0.002 of the second simulation, so that one gain at both temperatures fails it
    shape = vth.geometry("sky130", transistor(XOR["sky130"], "X3"))
    assert vth.gain(shape, "tt", 125) - vth.gain(shape, "tt", 25) > 0.03


# sampling
def test_draws_repeat_and_differ(nominals):
    cell = cells.cell(XOR["sky130"])
    assert vth.shifts(cell, 5) == vth.shifts(cell, 5)
    assert vth.shifts(cell, 5) != vth.shifts(cell, 6)
    base = ("sky130", cell.name, "X0", 5)
    seeds = {vth.seed(*base), vth.seed("ihp-sg13g2", *base[1:]), vth.seed(base[0], "other", *base[2:]),
             vth.seed(*base[:2], "X1", base[3]), vth.seed(*base[:3], 6)}
    assert len(seeds) == 5


def test_seed_ignores_python_hash():
    script = "from asnear import vth; print(vth.seed('sky130', 'cell', 'X0', 3), vth.draw('sky130', 'cell', 'X0', 3))"
    printed = set()
    for hash_seed in ("0", "1"):
        done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, cwd=ROOT,
                              env={**os.environ, "PYTHONHASHSEED": hash_seed})
        assert done.returncode == 0, done.stderr
        printed.add(done.stdout)
    assert printed == {f"{vth.seed('sky130', 'cell', 'X0', 3)} {vth.draw('sky130', 'cell', 'X0', 3)}\n"}


def test_spread_and_independence(nominals):
    cell = cells.cell(XOR["sky130"])
    count = 3000
    nmos = np.array([vth.draw(cell.kit, cell.name, "X0", index) for index in range(count)])
    pmos = np.array([vth.draw(cell.kit, cell.name, "X3", index) for index in range(count)])
    for draws in (nmos, pmos):
        assert abs(draws.mean()) < 4 / math.sqrt(count)
        assert draws.std(ddof=1) == pytest.approx(1, abs=0.05)
    assert abs(np.corrcoef(nmos, pmos)[0, 1]) < 0.08

    # the shift is the draw times the transistor's sigma
    sample = vth.shifts(cell, 7)
    device = transistor(cell.name, "X3")
    assert sample["X3"] == pytest.approx(vth.sigma(cell.kit, device) * vth.draw(cell.kit, cell.name, "X3", 7), rel=1e-12)


def test_sigma_is_a_thirtieth_of_nominal(nominals):
    for name in XOR.values():
        cell = cells.cell(name)
        for device in cell.transistors:
            assert device.fingers == 1
            assert vth.sigma(cell.kit, device) == pytest.approx(vth.nominal(vth.geometry(cell.kit, device)) / 30, rel=1e-12)


@pytest.mark.parametrize("name", XOR.values())
def test_only_the_cell_under_test_varies(folder, nominals, name):
    cell = cells.cell(name)
    circuit = decks.paper_circuit(cell, "tt")
    assert any(line.startswith("xdrive_") for line in circuit.lines)
    assert any(line.startswith("xload_") for line in circuit.lines)
    devices = vth.loaded(cell, circuit, 1, folder)
    written = vth.alters(devices, vth.shifts(cell, 3), cell, "tt", 25)
    assert len(written) == len(cell.transistors)
    assert all(".xdut." in path and "xdrive" not in path and "xload" not in path for path, _, _ in written)
    (result,), = engine.run([(circuit, [Deck(("op",), (), written)])], 1, folder, None)
    assert result.ok, result.failure


@pytest.mark.parametrize("temp", TEMPERATURES)
def test_alters_divide_the_shift_by_the_gain(nominals, temp):
    cell = cells.cell(XOR["sky130"])
    devices = {device.name: (f"m.xdut.{device.name.lower()}.m{device.model}", 0.25) for device in cell.transistors}
    drawn = {device.name: 0.03 for device in cell.transistors}
    written = {path: value for path, _, value in vth.alters(devices, drawn, cell, "tt", temp)}
    assert len(written) == len(cell.transistors)
    for device in cell.transistors:
        gain = vth.gain(vth.geometry(cell.kit, device), "tt", temp)
        assert written[devices[device.name][0]] == 0.25 + 0.03 / gain

    # a larger |Vth| is a larger delvto on the nfet and a smaller one on sky130's pfet
    assert written["m.xdut.x0.msky130_fd_pr__nfet_01v8"] > 0.25
    assert written["m.xdut.x3.msky130_fd_pr__pfet_01v8_hvt"] < 0.25


def test_alters_without_a_device_path_fail(nominals):
    cell = cells.cell(XOR["sky130"])
    devices = {device.name: ("m.xdut.x", 0.0) for device in cell.transistors[1:]}
    with pytest.raises(vth.VthError, match="X0"):
        vth.alters(devices, vth.shifts(cell, 0), cell, "tt", 25)


def test_alters_for_a_transistor_the_cell_lacks_fail(nominals):
    cell = cells.cell(XOR["sky130"])
    devices = {"X99": ("m.xdut.x99.m", 0.0)}
    with pytest.raises(vth.VthError, match="X99"):
        vth.alters(devices, {"X99": 0.01}, cell, "tt", 25)


# gain
@pytest.mark.parametrize("gain, passed", [(0.499, False), (0.501, True), (1.999, True), (2.001, False),
                                          (-0.499, False), (-0.501, True), (-1.999, True), (-2.001, False)])
def test_gain_limits(gain, passed):
    shape = vth.Geometry("sky130", "pmos", "model", 1e-6, 1.5e-7)
    below = 0.9
    above = below + gain * 2 * vth.GAIN_SHIFT
    if passed:
        assert vth.gain_of(shape, below, above) == pytest.approx(gain, rel=1e-9)
    else:
        with pytest.raises(vth.VthError, match="outside 0.5 to 2"):
            vth.gain_of(shape, below, above)


@pytest.mark.parametrize("below, above", [(float("nan"), 0.9), (0.9, float("inf")), (None, 0.9), (0.9, "0.9")])
def test_gain_of_garbled_values_fails(below, above):
    shape = vth.Geometry("sky130", "pmos", "model", 1e-6, 1.5e-7)
    with pytest.raises(vth.VthError, match="not a number"):
        vth.gain_of(shape, below, above)


def test_gains_come_from_the_cache(tmp_path, monkeypatch):
    shape = vth.geometry("sky130", transistor(XOR["sky130"], "X3"))
    monkeypatch.setattr(vth, "_NOMINALS", {})
    monkeypatch.setattr(vth, "_GAINS", {})
    monkeypatch.setattr(vth, "_CENTRES", {})
    conditions = [("tt", temp) for temp in TEMPERATURES]
    engine.reset_counts()
    vth.extract([shape], conditions, 1, tmp_path / "run", tmp_path / "cache")
    first, centres = dict(vth._GAINS), dict(vth._CENTRES)
    assert sorted(first) == sorted(centres) == [(shape, "tt", 25.0), (shape, "tt", 125.0)]
    assert engine.counts()["run"] == 6

    # the nominal sweep, the delvto read and two sweeps at each temperature
    for found in (vth._NOMINALS, vth._GAINS, vth._CENTRES):
        found.clear()
    engine.reset_counts()
    vth.extract([shape], conditions, 1, tmp_path / "run", tmp_path / "cache")
    assert engine.counts()["cached"] == 6 and engine.counts()["run"] == 0
    assert vth._GAINS == first and vth._CENTRES == centres


@pytest.mark.parametrize("first, then", [(25, 125), (125, 25)])
def test_gains_keep_their_temperature(tmp_path, monkeypatch, nominals, first, then):
    # gains extracted one temperature at a time, in either order, against the fixture's extracted together
    shape = vth.geometry("sky130", transistor(XOR["sky130"], "X3"))
    expected = {temp: vth.gain(shape, "tt", temp) for temp in TEMPERATURES}
    monkeypatch.setattr(vth, "_GAINS", {})
    monkeypatch.setattr(vth, "_CENTRES", {})
    for temp in (first, then):
        vth.extract_gains([shape], "tt", temp, 1, tmp_path / "run", tmp_path / "cache")
    assert {temp: vth.gain(shape, "tt", temp) for temp in TEMPERATURES} == expected
    assert vth.gain(shape, "tt", 125.0) == expected[125]


@pytest.mark.parametrize("order", [0, 1])
def test_delvto_takes_the_gain_of_its_own_condition(monkeypatch, order):
    shape = vth.Geometry("sky130", "pmos", "model", 1e-6, 1.5e-7)
    gains = [((shape, "tt", 25.0), -0.9), ((shape, "tt", 125.0), -0.8), ((shape, "ff", 125.0), -0.75)]
    monkeypatch.setattr(vth, "_GAINS", dict(gains if order == 0 else gains[::-1]))
    assert vth.delvto(shape, 0.01, 0.018, "tt", 25) == pytest.approx(0.01 - 0.02, rel=1e-12)
    assert vth.delvto(shape, 0.01, 0.018, "tt", 125) == pytest.approx(0.01 - 0.0225, rel=1e-12)
    assert vth.delvto(shape, 0.01, 0.018, "ff", 125.0) == pytest.approx(0.01 - 0.024, rel=1e-12)


@pytest.mark.parametrize("temp", [float("nan"), float("inf"), None, "125", True])
def test_garbled_temperature_fails(monkeypatch, temp):
    shape = vth.geometry("sky130", transistor(XOR["sky130"], "X3"))
    monkeypatch.setattr(vth, "_GAINS", {})
    with pytest.raises(vth.VthError, match="not a number of degrees C"):
        vth.gain(shape, "tt", temp)
    with pytest.raises(vth.VthError, match="not a number of degrees C"):
        vth.extraction_deck(shape, 1, 0.0, 1.8, vth.NOMINAL_STEP, temp)


@pytest.mark.parametrize("process", ["xx", None, "TT"])
def test_unknown_process_fails(monkeypatch, process):
    shape = vth.geometry("sky130", transistor(XOR["sky130"], "X3"))
    monkeypatch.setattr(vth, "_GAINS", {})
    with pytest.raises(KitError, match="is not one of tt, ss, ff"):
        vth.gain(shape, process, 125)
    assert vth._GAINS == {}


def test_a_condition_must_be_given():
    shape = vth.geometry("sky130", transistor(XOR["sky130"], "X3"))
    with pytest.raises(TypeError):
        vth.delvto(shape, 0.0, 0.01)
    with pytest.raises(TypeError):
        vth.gain(shape)


def test_failed_gain_run_fails(tmp_path, monkeypatch):
    shape = vth.geometry("sky130", transistor(XOR["sky130"], "X0"))
    monkeypatch.setattr(vth, "_NOMINALS", {})
    monkeypatch.setattr(vth, "_GAINS", {})
    monkeypatch.setattr(vth, "_CENTRES", {})
    monkeypatch.setattr(vth, "GAIN_SHIFT", 5.0)
    with pytest.raises(vth.VthError, match="delvto gain of sky130 .* at tt and 125 C"):
        vth.extract_gains([shape], "tt", 125, 1, tmp_path, None)
    assert vth._GAINS == {} and vth._NOMINALS == {} and vth._CENTRES == {}


def test_monte_carlo_asks_for_its_condition(monkeypatch):
    # every vth call of the sampler stood in, down to the first sample's alters
    cell = cells.cell(XOR["sky130"])
    seen = []

    class Stop(Exception):
        pass

    def alters(loaded, drawn, cell, process, temp):
        seen.append(("alters", process, temp))
        raise Stop

    monkeypatch.setattr(montecarlo.paper, "nominal", lambda *args: montecarlo.paper.Nominal([], 1e-9, 0, 10e-12, (0.0,)))
    monkeypatch.setattr(montecarlo.vth, "loaded", lambda *args: {})
    monkeypatch.setattr(montecarlo.vth, "extract_gains", lambda shapes, process, temp, *args: seen.append(("gains", process, temp)))
    monkeypatch.setattr(montecarlo.vth, "alters", alters)
    with pytest.raises(Stop):
        montecarlo.run(cell, "ff", decks.Condition(1.95, 125), 1, shifts=lambda index: {})
    assert seen == [("gains", "ff", 125), ("alters", "ff", 125)]


def test_unknown_kit_fails():
    device = transistor(XOR["sky130"], "X0")
    with pytest.raises(KitError, match="nokit"):
        vth.device_path("nokit", "xdut.x0", device.model)
    with pytest.raises(KitError, match="nokit"):
        vth.sigma("nokit", device)


# finger rule
def test_eight_fingers_take_a_root_eight_smaller_sigma(nominals):
    wide = transistor("sg13g2_buf_8", "XN1")
    single = transistor("sg13g2_xor2_1", "XN2")
    assert wide.fingers == 8 and single.fingers == 1
    assert vth.geometry("ihp-sg13g2", wide) == vth.geometry("ihp-sg13g2", single)
    per_finger = vth.sigma("ihp-sg13g2", single)
    assert vth.sigma("ihp-sg13g2", wide) == pytest.approx(per_finger / math.sqrt(8), rel=1e-12)

    cell = cells.cell("sg13g2_buf_8")
    drawn = [vth.shifts(cell, index)["XN1"] for index in range(3000)]
    assert np.std(drawn, ddof=1) == pytest.approx(per_finger / math.sqrt(8), rel=0.05)


# judging
def sample(nominal, ratio=1.0, slope=1.0, count=1000):
    """(drawn, found) of count devices: the extracted |Vth| have a sample sigma of exactly ratio times a thirtieth of
    nominal, and their shifts are exactly slope times the drawn ones."""
    z = np.random.default_rng(1).standard_normal(count)
    z = (z - z.mean()) / z.std(ddof=1)
    moved = ratio * nominal / 30 * z
    return [float(value) for value in moved / slope], {index: float(nominal + value) for index, value in enumerate(moved)}


@pytest.mark.parametrize("ratio, passed", [(0.899, False), (0.901, True), (1.099, True), (1.101, False), (3.0, False)])
def test_judge_sigma_bound(ratio, passed):
    verdict = vth.judge(0.7, *sample(0.7, ratio=ratio))
    assert verdict.passed is passed
    assert verdict.ratio == pytest.approx(ratio, rel=1e-9)
    assert verdict.slope == pytest.approx(1, rel=1e-9)
    assert verdict.target == pytest.approx(0.7 / 30, rel=1e-12)
    assert ("sigma miss" in verdict.note) is not passed
    assert "slope miss" not in verdict.note


@pytest.mark.parametrize("slope, passed", [(0.899, False), (0.901, True), (1.099, True), (1.101, False), (-1.0, False)])
def test_judge_slope_bound(slope, passed):
    verdict = vth.judge(0.7, *sample(0.7, slope=slope))
    assert verdict.passed is passed
    assert verdict.slope == pytest.approx(slope, rel=1e-9)
    assert verdict.ratio == pytest.approx(1, rel=1e-9)
    assert ("slope miss" in verdict.note) is not passed
    assert "sigma miss" not in verdict.note


def test_judge_names_both_misses():
    verdict = vth.judge(0.7, *sample(0.7, ratio=3.0, slope=-1.0))
    assert not verdict.passed
    assert "sigma miss" in verdict.note and "slope miss" in verdict.note


def test_judge_uses_its_own_constant(monkeypatch):
    monkeypatch.setattr(vth, "THREE_SIGMA_SHARE", 0.30)
    assert vth.judge(0.7, *sample(0.7)).passed
    assert not vth.judge(0.7, *sample(0.7, ratio=3.0)).passed


DRAWN, FOUND = sample(0.7)


@pytest.mark.parametrize("nominal, drawn, found, note", [
    (0.7, DRAWN, {index: FOUND[index] for index in range(999)}, "no crossing for 1 of 1000"),
    (0.7, DRAWN, {}, "no crossing for 1000 of 1000"),
    (0.7, DRAWN, FOUND | {1000: 0.7}, "1001 values for 1000"),
    (0.7, DRAWN, {index + 1: value for index, value in FOUND.items()}, "1000 values for 1000"),
    (0.7, DRAWN, FOUND | {999: float("nan")}, "not a number"),
    (0.7, DRAWN, FOUND | {999: "0.7"}, "not a number"),
    (0.7, DRAWN[:-1] + [float("nan")], FOUND, "drawn shift is not a number"),
    (0.7, DRAWN[:-1] + [None], FOUND, "drawn shift is not a number"),
    (0.7, [0.0] * 1000, FOUND, "do not vary"),
    (float("nan"), DRAWN, FOUND, "no nominal"),
    (None, DRAWN, FOUND, "no nominal"),
    (-0.7, DRAWN, FOUND, "no nominal"),
    (0.7, [0.01], {0: 0.7}, "give no sigma"),
])
def test_judge_missing_or_garbled(nominal, drawn, found, note):
    verdict = vth.judge(nominal, drawn, found)
    assert not verdict.passed
    assert note in verdict.note


def row(passed):
    shape = vth.Geometry("sky130", "nmos", "model", 1e-6, 1e-7)
    note = "pass" if passed else "sigma miss, outside 10% of the target"
    verdict = vth.Verdict(0.7 / 30, 0.7 / 30, 1.0 if passed else 3.0, 1.0, passed, note)
    return vth.Row(shape, 125.0, 0.7, 1.011, 0.7 / 30, 1000, verdict)


@pytest.mark.parametrize("outcomes, code", [((True, True), 0), ((True, False), 1), ((False, True), 1)])
def test_main_exit_code(monkeypatch, capsys, outcomes, code):
    rows = iter([[row(outcomes[0])], [row(outcomes[1])]])
    monkeypatch.setattr(vth, "proof", lambda kit_name, cores: next(rows))
    assert vth.main(["sky130", "ihp-sg13g2"]) == code
    printed = capsys.readouterr().out
    assert printed.count("\nsky130 ") == 2
    assert " temp C " in printed.splitlines()[0]
    assert " gain " in printed.splitlines()[0] and " slope " in printed.splitlines()[0]
    assert "    125   0.7000   1.0110 " in printed
    assert ("sigma miss" in printed) is (code != 0)


def test_main_that_cannot_run_fails(capsys):
    assert vth.main(["nokit"]) != 0
    assert "cannot run" in capsys.readouterr().err


# proof runs
def test_proof_on_sky130(folder):
    rows = vth.proof("sky130", 2, folder)
    labels = ["sky130_fd_pr__nfet_01v8 0.65/0.15", "sky130_fd_pr__pfet_01v8_hvt 1/0.15"]
    assert [(row.temp, row.shape.label) for row in rows] == [(temp, label) for temp in TEMPERATURES for label in labels]
    for row in rows:
        assert row.devices == 1000
        assert row.verdict.passed, row.text()
        assert row.nominal == vth.nominal(row.shape)
        assert row.verdict.target == pytest.approx(row.nominal / 30, rel=1e-12)
        assert row.verdict.slope == pytest.approx(1, abs=0.01), row.text()
        assert row.gain == vth.gain(row.shape, "tt", row.temp)
    assert [row.gain > 0 for row in rows] == [True, False, True, False]
    assert rows[3].gain - rows[1].gain > 0.03


@pytest.mark.parametrize("temp", TEMPERATURES)
@pytest.mark.parametrize("written, slope", [(lambda gain: -gain, lambda gain: -1.0), (lambda gain: 1.0, lambda gain: gain)])
def test_proof_with_a_wrong_gain_fails(folder, monkeypatch, temp, written, slope):
    # the pfet's gain with its sign swapped, and the shift added to delvto as it stands
    shape = vth.geometry("sky130", transistor(XOR["sky130"], "X3"))
    vth.extract_gains([shape], "tt", temp, 1, folder)
    gain = vth.gain(shape, "tt", temp)
    monkeypatch.setitem(vth._GAINS, (shape, "tt", float(temp)), written(gain))
    (row,) = vth.proof("sky130", 1, folder, kinds=("pmos",), count=200, temps=(temp,))
    assert not row.verdict.passed
    assert "slope miss" in row.verdict.note
    assert row.verdict.slope == pytest.approx(slope(gain), abs=0.01)


def test_proof_at_125_c_shows_the_25_c_gain_in_its_slope(folder, nominals, monkeypatch):
    # 4% short, so inside the 10% bound, and the proof's slope shows it
    shape = vth.geometry("sky130", transistor(XOR["sky130"], "X3"))
    cold, own = vth.gain(shape, "tt", 25), vth.gain(shape, "tt", 125)
    monkeypatch.setitem(vth._GAINS, (shape, "tt", 125.0), cold)
    (row,) = vth.proof("sky130", 1, folder, kinds=("pmos",), count=200, temps=(125,))
    assert row.verdict.slope == pytest.approx(own / cold, abs=0.005)
    assert abs(row.verdict.slope - 1) > 0.03


def test_proof_without_crossings_fails(folder, monkeypatch):
    monkeypatch.setattr(vth, "PROOF_WINDOW", 0.01)
    rows = vth.proof("sky130", 1, folder, kinds=("nmos",), count=50)
    assert [row.temp for row in rows] == list(TEMPERATURES)
    for row in rows:
        assert not row.verdict.passed
        assert "no crossing" in row.verdict.note
        assert row.devices < 50


# planted fault and wiring
def test_fault_patch_triples_sigma(tmp_path, monkeypatch):
    assert "deliberate test bug" in PATCH.read_text().splitlines()[0].lower()
    (tmp_path / "asnear").mkdir()
    shutil.copy(ROOT / "asnear/vth.py", tmp_path / "asnear/vth.py")
    done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    spec = importlib.util.spec_from_file_location("asnear.vth_fault", tmp_path / "asnear/vth.py")
    faulty = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(faulty)
    device = transistor(XOR["sky130"], "X0")
    faulty._NOMINALS[faulty.geometry("sky130", device)] = 0.6
    monkeypatch.setitem(vth._NOMINALS, vth.geometry("sky130", device), 0.6)
    assert vth.sigma("sky130", device) == pytest.approx(0.02, rel=1e-12)
    assert faulty.sigma("sky130", device) == pytest.approx(0.06, rel=1e-12)


@pytest.mark.parametrize("config", ["signoff/ci-sky130.toml", "signoff/ci-ihp.toml"])
def test_fault_entry_names_the_proof(config):
    faults = tomllib.loads((ROOT / config).read_text())["fault"]
    (entry,) = [fault for fault in faults if fault["name"] == "vth-sigma-threefold"]
    assert entry["command"] == "make check-vth"
    assert (ROOT / entry["patch"]).resolve() == PATCH and PATCH.is_file()
    assert entry["says"] in vth.judge(0.7, *sample(0.7, ratio=3.0)).note


def test_make_target_runs_both_kits():
    done = subprocess.run(["make", "-n", "-C", str(ROOT), "-o", ".venv/.installed", "check-vth"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "-m asnear.vth --cores 2 sky130 ihp-sg13g2" in done.stdout


def test_mechanism_is_stated_per_kit():
    assert "BSIM4 M device" in vth.mechanism(kit("sky130"))
    assert "PSP N device" in vth.mechanism(kit("ihp-sg13g2"))
    assert all("divided by the measured gain" in vth.mechanism(kit(name)) for name in XOR)
    with pytest.raises(KitError, match="nokit"):
        vth.mechanism(dataclasses.replace(kit("sky130"), name="nokit"))
