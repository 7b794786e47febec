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

from asnear import cells, engine, vth
from asnear import deck as decks
from asnear.engine import Deck
from asnear.kits import KitError, kit

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests/faults/vth-sigma-tenfold.patch"
XOR = {"sky130": "sky130_fd_sc_hd__xor2_1", "ihp-sg13g2": "sg13g2_xor2_1"}
SHIFT = 0.05


def transistor(name, instance):
    return next(device for device in cells.cell(name).transistors if device.name == instance)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("vth")


@pytest.fixture(scope="module")
def nominals(folder):
    """Nominal Vth of every geometry used here, extracted into the test folder rather than the build cache."""
    names = (*XOR.values(), "sg13g2_buf_8")
    shapes = [vth.geometry(cells.cell(name).kit, device) for name in names for device in cells.cell(name).transistors]
    vth.extract_nominals(shapes, 2, folder)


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


SKY130_PFET_GAIN = pytest.mark.xfail(strict=True, reason="delvto moves the constant-current Vth of sky130 pfet_01v8_hvt "
                                                         "by about 0.91 of itself (45 to 46 mV for 50 mV)")


@pytest.mark.parametrize("name, instance", [
    ("sky130_fd_sc_hd__xor2_1", "X0"),
    ("sg13g2_xor2_1", "XN0"),
    ("sg13g2_xor2_1", "XP0"),
    pytest.param("sky130_fd_sc_hd__xor2_1", "X3", marks=SKY130_PFET_GAIN),
])
def test_shift_moves_the_extracted_vth(folder, name, instance):
    device = transistor(name, instance)
    shape = vth.geometry(cells.cell(name).kit, device)
    circuit = vth.probe_circuit(shape, 1)
    path = vth.probe_paths(shape, 1)[0]
    loaded = vth.read_delvto(circuit, {0: path}, 1, folder)[0]
    top = kit(shape.kit).nominal_vdd
    plain = vth.extraction_deck(shape, 1, 0.0, top, vth.NOMINAL_STEP)
    shifted = vth.extraction_deck(shape, 1, 0.0, top, vth.NOMINAL_STEP, ((path, "delvto", loaded + SHIFT),))
    (before, after), = engine.run([(circuit, [plain, shifted])], 1, folder, None)
    assert before.ok and after.ok, (before.failure, after.failure)
    moved = vth.thresholds(shape, after, 1)[0] - vth.thresholds(shape, before, 1)[0]

    # nmos moves up; a pmos moves by the same magnitude in the direction of its model's convention
    if device.kind == "nmos":
        assert moved == pytest.approx(SHIFT, abs=0.002)
    else:
        assert abs(moved) == pytest.approx(SHIFT, abs=0.002)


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
    written = vth.alters(devices, vth.shifts(cell, 3))
    assert len(written) == len(cell.transistors)
    assert all(".xdut." in path and "xdrive" not in path and "xload" not in path for path, _, _ in written)
    (result,), = engine.run([(circuit, [Deck(("op",), (), written)])], 1, folder, None)
    assert result.ok, result.failure


def test_alters_add_the_shift_to_the_loaded_value(nominals):
    cell = cells.cell(XOR["sky130"])
    devices = {device.name: (f"m.xdut.{device.name.lower()}.m{device.model}", 0.25) for device in cell.transistors}
    drawn = vth.shifts(cell, 11)
    for path, parameter, value in vth.alters(devices, drawn):
        name = next(name for name, (known, _) in devices.items() if known == path)
        assert parameter == "delvto"
        assert value == 0.25 + drawn[name]


def test_alters_without_a_device_path_fail(nominals):
    cell = cells.cell(XOR["sky130"])
    devices = {device.name: ("m.xdut.x", 0.0) for device in cell.transistors[1:]}
    with pytest.raises(vth.VthError, match="X0"):
        vth.alters(devices, vth.shifts(cell, 0))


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
def spread(nominal, ratio, count=1000):
    """count values whose sample sigma is exactly ratio times a thirtieth of nominal."""
    z = np.random.default_rng(1).standard_normal(count)
    z = (z - z.mean()) / z.std(ddof=1)
    return [float(value) for value in nominal + ratio * nominal / 30 * z]


@pytest.mark.parametrize("ratio, passed", [(0.899, False), (0.901, True), (1.099, True), (1.101, False), (3.0, False)])
def test_judge_bound(ratio, passed):
    verdict = vth.judge(0.7, spread(0.7, ratio), 1000)
    assert verdict.passed is passed
    assert verdict.ratio == pytest.approx(ratio, rel=1e-9)
    assert verdict.target == pytest.approx(0.7 / 30, rel=1e-12)
    assert ("sigma miss" in verdict.note) is not passed


def test_judge_uses_its_own_constant(monkeypatch):
    monkeypatch.setattr(vth, "THREE_SIGMA_SHARE", 0.30)
    assert vth.judge(0.7, spread(0.7, 1.0), 1000).passed
    assert not vth.judge(0.7, spread(0.7, 3.0), 1000).passed


@pytest.mark.parametrize("values, nominal, expected, note", [
    (spread(0.7, 1.0)[:-1], 0.7, 1000, "no crossing for 1 of 1000"),
    ([], 0.7, 1000, "no crossing for 1000 of 1000"),
    (spread(0.7, 1.0) + [0.7], 0.7, 1000, "1001 values"),
    (spread(0.7, 1.0)[:-1] + [float("nan")], 0.7, 1000, "not a number"),
    (spread(0.7, 1.0)[:-1] + ["0.7"], 0.7, 1000, "not a number"),
    (spread(0.7, 1.0), float("nan"), 1000, "no nominal"),
    (spread(0.7, 1.0), None, 1000, "no nominal"),
    (spread(0.7, 1.0), -0.7, 1000, "no nominal"),
    ([0.7], 0.7, 1, "give no sigma"),
])
def test_judge_missing_or_garbled(values, nominal, expected, note):
    verdict = vth.judge(nominal, values, expected)
    assert not verdict.passed
    assert note in verdict.note


def row(passed):
    shape = vth.Geometry("sky130", "nmos", "model", 1e-6, 1e-7)
    note = "pass" if passed else "sigma miss, outside 10% of the target"
    return vth.Row(shape, 0.7, 0.7 / 30, 1000, vth.Verdict(0.7 / 30, 0.7 / 30, 1.0 if passed else 3.0, passed, note))


@pytest.mark.parametrize("outcomes, code", [((True, True), 0), ((True, False), 1), ((False, True), 1)])
def test_main_exit_code(monkeypatch, capsys, outcomes, code):
    rows = iter([[row(outcomes[0])], [row(outcomes[1])]])
    monkeypatch.setattr(vth, "proof", lambda kit_name, cores: next(rows))
    assert vth.main(["sky130", "ihp-sg13g2"]) == code
    printed = capsys.readouterr().out
    assert printed.count("\nsky130 ") == 2
    assert ("sigma miss" in printed) is (code != 0)


def test_main_that_cannot_run_fails(capsys):
    assert vth.main(["nokit"]) != 0
    assert "cannot run" in capsys.readouterr().err


# proof runs
def test_proof_on_sky130_nmos(folder):
    rows = vth.proof("sky130", 1, folder, kinds=("nmos",))
    assert [row.shape.label for row in rows] == ["sky130_fd_pr__nfet_01v8 0.65/0.15"]
    (row,) = rows
    assert row.devices == 1000
    assert row.verdict.passed, row.text()
    assert row.verdict.target == pytest.approx(row.nominal / 30, rel=1e-12)


def test_proof_without_crossings_fails(folder, monkeypatch):
    monkeypatch.setattr(vth, "PROOF_WINDOW", 0.01)
    (row,) = vth.proof("sky130", 1, folder, kinds=("nmos",), count=50)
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
    (entry,) = [fault for fault in faults if fault["name"] == "vth-sigma-tenfold"]
    assert entry["command"] == "make check-vth"
    assert (ROOT / entry["patch"]).is_file()
    assert entry["says"] in vth.judge(0.7, spread(0.7, 3.0), 1000).note


def test_make_target_runs_both_kits():
    done = subprocess.run(["make", "-n", "-C", str(ROOT), "-o", ".venv/.installed", "check-vth"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "-m asnear.vth --cores 2 sky130 ihp-sg13g2" in done.stdout


def test_mechanism_is_stated_per_kit():
    assert "BSIM4 M device" in vth.mechanism(kit("sky130"))
    assert "PSP N device" in vth.mechanism(kit("ihp-sg13g2"))
    with pytest.raises(KitError, match="nokit"):
        vth.mechanism(dataclasses.replace(kit("sky130"), name="nokit"))
