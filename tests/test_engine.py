import json
import math
import os
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from asnear import engine
from asnear.engine import Caps, Circuit, Deck, Worker

CASES = Path(__file__).parent / "cases" / "engine"
DECKS = tomllib.loads((CASES / "decks.toml").read_text())
LINES = tomllib.loads((CASES / "lines.toml").read_text())["case"]


def circuit(name: str) -> Circuit:
    title, *cards = (CASES / name).read_text().splitlines()
    return Circuit(title, tuple(card for card in cards if card.strip().lower() != ".end"))


def deck(name: str) -> Deck:
    entry = DECKS[name]
    alters = tuple(tuple(alter) for alter in entry.get("alters", ()))
    return Deck(tuple(entry["commands"]), tuple(entry.get("values", ())), alters)


@pytest.fixture(scope="module")
def worker(tmp_path_factory):
    worker = Worker(tmp_path_factory.mktemp("worker"))
    yield worker
    worker.close()


def test_good_deck(worker):
    result, = worker.run(circuit("rc.cir"), [deck("good")])
    assert result.ok and result.failure == ""
    assert result.values["delay"] == pytest.approx(math.log(2) * 1e-9, rel=1e-3)
    assert worker.version.startswith("ngspice-")


# failure records
@pytest.mark.parametrize("circuit_name, deck_name, kind", [
    ("garbled.cir", "good", "warning: can't find model 'junk'"),
    ("rc.cir", "no_device", "error: no such device or model name r9"),
    ("missing_lib.cir", "good", "exit: status 1"),
    ("rc.cir", "exit", "exit: status 1"),
    ("rc.cir", "no_parameter", "error: no such parameter nosuch"),
    ("rc.cir", "bad_let", "warning: from checkvalid"),
    ("relative_include.cir", "good", "input: relative file path 'divider.inc'"),
])
def test_failure_then_good(worker, circuit_name, deck_name, kind):
    failed, = worker.run(circuit(circuit_name), [deck(deck_name)])
    assert not failed.ok and failed.values == {}
    assert failed.failure.startswith(kind), failed.failure
    good, = worker.run(circuit("rc.cir"), [deck("good")])
    assert good.ok, good.failure


def test_restarts_used_up(tmp_path):
    worker = Worker(tmp_path, Caps(restarts=1))
    decks = [deck("exit"), deck("good"), deck("exit"), deck("good")]
    results = worker.run(circuit("rc.cir"), decks)
    assert [r.ok for r in results] == [False, True, False, False]
    assert results[0].failure.startswith("exit: status 1")
    assert results[3].failure == "exit: restarts used up"
    assert worker.run(circuit("rc.cir"), [deck("good")])[0].ok
    worker.close()


def test_measure_failure(worker):
    result, = worker.run(circuit("rc.cir"), [deck("meas_fails")])
    assert not result.ok
    assert result.failed_measures == ("delay",)
    assert result.failure == "measure: delay failed"
    assert "stderr out of interval" in result.messages


def test_value_not_produced_or_not_finite(worker):
    missing, infinite = worker.run(circuit("rc.cir"), [deck("not_produced"), deck("not_finite")])
    assert missing.failed_measures == ("delay",) and not missing.ok
    assert infinite.failure == "value: logzero is -inf" and infinite.values == {}


# read-back
def test_alter_reads_back(worker):
    good, doubled = worker.run(circuit("rc.cir"), [deck("good"), deck("double_resistance")])
    assert doubled.ok, doubled.failure
    assert doubled.values["delay"] == pytest.approx(2 * good.values["delay"], rel=1e-3)


def test_alter_that_does_not_stick_fails(worker):
    result, = worker.run(circuit("rc.cir"), [deck("readback")])
    assert result.failure == "readback: @r1[noisy] is 1.0 after alter to 0.5"


@pytest.mark.parametrize("written, read, differs", [
    (1.0, 1.0 + 0.9e-9, False), (1.0 + 0.9e-9, 1.0, False),
    (1.0, 1.0 + 1.1e-9, True), (1.0 + 1.1e-9, 1.0, True),
    (0.0, 0.0, False), (0.0, 1e-30, True), (1.0, math.nan, True),
])
def test_readback_limit(written, read, differs):
    assert engine.readback_differs(written, read) is differs


# caps and refused input
def test_points_cap(tmp_path):
    worker = Worker(tmp_path, Caps(points=1000))
    names = ["at_points", "past_points", "past_points_first", "past_points_last", "garbled_tran"]
    results = worker.run(circuit("rc.cir"), [deck(name) for name in names])
    assert results[0].ok, results[0].failure
    for result in results[1:4]:
        assert result.failure == "caps: tran asks for 1001 points, above 1000"
        assert result.messages == ()
    assert results[4].failure.startswith("input: not a number: 'fivens'")
    worker.close()


def test_decks_cap(tmp_path):
    worker = Worker(tmp_path, Caps(decks=2))
    assert len(worker.run(circuit("rc.cir"), [deck("garbled_tran")] * 2)) == 2
    with pytest.raises(ValueError):
        worker.run(circuit("rc.cir"), [deck("garbled_tran")] * 3)
    with pytest.raises(ValueError):
        engine.run([(circuit("rc.cir"), [deck("garbled_tran")] * 3)], 1, tmp_path, None, Caps(decks=2))
    worker.close()


@pytest.mark.parametrize("caps", [{"points": 0}, {"restarts": -1}, {"decks": 0}, {"points": 1.5}])
def test_bad_caps_fail(caps):
    with pytest.raises(ValueError):
        Caps(**caps)


def test_set_is_refused(worker):
    result, = worker.run(circuit("rc.cir"), [deck("sets_variable")])
    assert result.failure.startswith("input: 'set' is refused")


# classification
@pytest.mark.parametrize("case", LINES, ids=lambda case: case["line"][:30])
def test_line_classes(case):
    step = engine.Step()
    engine.classify([case["line"]], engine.load_allow(), step)
    assert step.failure == case["failure"]
    assert len(step.messages) == case["kept"]
    assert step.failed_measures == case.get("failed", [])


def test_first_failing_line_wins():
    error, warning = "stderr Error: first", "stdout Warning: second"
    for lines, failure in (([error, warning], "error: first"), ([warning, error], "warning: second")):
        step = engine.Step()
        engine.classify(lines, engine.load_allow(), step)
        assert step.failure == failure and len(step.messages) == 2


# allow-list
def test_allow_list_has_reasons():
    entries = engine.load_allow()
    assert entries and all(len(entry.reason.split()) >= 5 for entry in entries)


@pytest.mark.parametrize("name", ["allow_garbled.toml", "allow_no_reason.toml", "allow_extra_key.toml",
                                  "allow_bad_pattern.toml", "allow_missing.toml"])
def test_bad_allow_list_fails(name):
    with pytest.raises((ValueError, OSError)):
        engine.load_allow(CASES / name)


# cache
def test_circuit_key_follows_text_and_files(tmp_path):
    included = tmp_path / "divider.inc"
    shutil.copyfile(CASES / "divider.inc", included)
    base = circuit("rc.cir")
    with_file = Circuit(base.title, base.lines + (f".include {included}",))
    assert with_file.named_files() == [str(included)]
    key = with_file.key()
    assert key == Circuit(base.title, with_file.lines).key()
    assert key != base.key()
    assert Circuit(base.title, with_file.lines[:-1] + (f".include '{included}'",)).key() != key

    status = included.stat()
    os.utime(included, ns=(status.st_atime_ns, status.st_mtime_ns + 1_000_000_000))
    moved = with_file.key()
    assert moved != key
    with open(included, "a") as handle:
        handle.write("* one more line\n")
    os.utime(included, ns=(status.st_atime_ns, status.st_mtime_ns + 1_000_000_000))
    assert with_file.key() not in (key, moved)


def test_cache_hits_and_failures(tmp_path):
    cache = tmp_path / "cache"
    jobs = [(circuit("rc.cir"), [deck("good"), deck("meas_fails")])]
    first, = engine.run(jobs, 1, tmp_path / "runs", cache)
    assert first[0].ok and not first[0].cached
    assert not first[1].ok
    records = list(cache.rglob("*.json"))
    assert len(records) == 1

    second, = engine.run(jobs, 1, tmp_path / "runs", cache)
    assert second[0].cached and second[0].values == first[0].values
    assert not second[1].cached and not second[1].ok

    names = deck("good").values
    assert engine.cache_read(records[0], names) == second[0]
    assert engine.cache_read(records[0], names + ("other",)).failure.startswith("cache: garbled record")
    records[0].write_text(json.dumps({"values": {"delay": "fast"}, "messages": []}))
    assert engine.cache_read(records[0], names).failure.startswith("cache: garbled record")
    records[0].write_text("{")
    assert engine.cache_read(records[0], names).failure.startswith("cache: garbled record")
    with pytest.raises(ValueError):
        engine.cache_write(tmp_path / "never.json", second[1])


def test_pool_survives_a_crash(tmp_path):
    jobs = [(circuit("rc.cir"), [deck("crash")]), (circuit("rc.cir"), [deck("good"), deck("good")])]
    crashed, good = engine.run(jobs, 2, tmp_path, None)
    assert crashed[0].failure.startswith("crash: worker")
    assert all(result.ok for result in good)
    assert good[0].values == good[1].values


# xor2_1 on both kits
def sky130_xor(vdd: float, extra: tuple[str, ...] = ()) -> Circuit:
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = pdk / "sky130A/libs.tech/combined/sky130.lib.spice"
    cells = pdk / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    assert models.is_file() and cells.is_file(), f"sky130A not found under {pdk}"
    return Circuit("sky130 xor2_1 a to x", (
        f".lib {models} tt",
        f".include {cells}",
        f"vdd vdd 0 {vdd}",
        "vr r 0 pwl(0 0 1n 0 1.05n 1)",
        "ba a 0 v=v(vdd)*v(r)",
        "vb b 0 0",
        "x1 a b 0 0 vdd vdd x sky130_fd_sc_hd__xor2_1",
        "c1 x 0 5f",
    ) + extra, ("set ngbehavior=hsa",))


def ihp_xor(vdd: float) -> Circuit:
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    osdi = pdk / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = pdk / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    cells = pdk / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    assert models.is_file() and cells.is_file() and osdi.is_dir(), f"ihp-sg13g2 not found under {pdk}"
    return Circuit("ihp-sg13g2 xor2_1 a to x", (
        f".lib {models} mos_tt",
        f".include {cells}",
        f"vdd vdd 0 {vdd}",
        "vr r 0 pwl(0 0 1n 0 1.05n 1)",
        "ba a 0 v=v(vdd)*v(r)",
        "vb b 0 0",
        "x1 x a b vdd 0 sg13g2_xor2_1",
        "c1 x 0 5f",
    ), tuple(f"osdi {osdi}/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))


def rise(vdd: float, alters=(), commands=(), stop="10n") -> Deck:
    half = vdd / 2
    return Deck(tuple(commands) + (f"tran 1p {stop}", f"meas tran rise trig v(a) val={half} rise=1 targ v(x) val={half} rise=1"),
                ("rise",), alters)


@pytest.fixture(scope="module")
def kits(tmp_path_factory):
    nominal = sky130_xor(1.8)
    jobs = [
        (nominal, [rise(1.8)]),
        (nominal, [rise(0.9, (("vdd", "dc", 0.9),)), rise(1.8), rise(1.8, commands=("option temp=125",)), rise(1.8)]),
        (sky130_xor(0.9), [rise(0.9)]),
        (sky130_xor(1.8, (".temp 125",)), [rise(1.8)]),
        (ihp_xor(1.2), [rise(1.2, (("n.x1.xn0.nsg13_lv_nmos", "delvto", 0.01),), stop="3n")]),
    ]
    return engine.run(jobs, 3, tmp_path_factory.mktemp("kits"), None)


def test_kit_decks_pass_without_messages(kits):
    for job in kits:
        for result in job:
            assert result.ok and result.messages == (), (result.failure, result.messages)


def test_sky130_alter_matches_fresh_circuit(kits):
    alone, sequence, low_supply, hot, _ = kits
    assert sequence[0].values["rise"] == pytest.approx(low_supply[0].values["rise"], rel=1e-3)
    assert sequence[2].values["rise"] == pytest.approx(hot[0].values["rise"], rel=1e-3)
    assert sequence[0].values["rise"] > 2 * alone[0].values["rise"]
    assert sequence[2].values["rise"] != pytest.approx(alone[0].values["rise"], rel=1e-3)


def test_sky130_state_does_not_leak(kits):
    alone, sequence, _, _, _ = kits
    assert sequence[1].values == alone[0].values
    assert sequence[3].values == alone[0].values


# the engine's own meas lines
TIME = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
WAVE = [0.0, 1.0, 0.0, 1.0, 0.0, 0.0]


def own(command):
    form, fields = engine.own_measure(command)
    vectors = {"time": np.array(TIME), "x": np.array(WAVE), "vdd#branch": np.array(WAVE) * -1e-3}
    return engine.evaluate_measure(form, fields, vectors.__getitem__)


def test_own_when_picks_first_or_last_and_sense():
    assert own("meas tran t when v(x)=0.5 rise=1 from=0 to=5") == pytest.approx(0.5)
    assert own("meas tran t when v(x)=0.5 rise=LAST from=0 to=5") == pytest.approx(2.5)
    assert own("meas tran t when v(x)=0.5 fall=1 from=0 to=5") == pytest.approx(1.5)
    assert own("meas tran t when v(x)=0.5 fall=LAST from=0 to=5") == pytest.approx(3.5)


def test_own_when_window_just_past_a_point():
    # the rise through 0.5 between 2 and 3 needs both points inside the window
    assert own("meas tran t when v(x)=0.5 rise=LAST from=0 to=2.999") == pytest.approx(0.5)
    assert own("meas tran t when v(x)=0.5 rise=LAST from=0 to=3.0") == pytest.approx(2.5)
    assert own("meas tran t when v(x)=2 rise=1 from=0 to=5") is None


def test_own_find_and_integ():
    assert own("meas tran v find v(x) at=2.25") == pytest.approx(0.25)
    assert own("meas tran v find v(x) at=5.5") is None
    # triangles of area 0.5 each, and half of the one from 2 to 3 is 0.125 up to 2.5
    assert own("meas tran q integ i(vdd) from=0 to=2.5") == pytest.approx(-1e-3 * (1.0 + 0.125))
    assert own("meas tran q integ i(vdd) from=2 to=2") is None


def test_own_measure_refuses_other_forms():
    assert engine.own_measure("meas tran d trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1") is None
    assert engine.own_measure("meas tran t when v(x)=junk rise=1 from=0 to=5") is None
    assert engine.own_measure("meas tran t when v(x)=0.5 rise=2 from=0 to=5") is None


def test_own_measure_failure_is_a_failed_measure(worker):
    result, = worker.run(circuit("rc.cir"), [Deck(("tran 1p 5n", "meas tran late when v(out)=2 rise=LAST from=0 to=5n"), ("late",))])
    assert not result.ok and result.failed_measures == ("late",)
    assert result.failure == "measure: late failed"
    good, = worker.run(circuit("rc.cir"), [Deck(("tran 1p 5n", "meas tran late when v(out)=0.5 rise=LAST from=0 to=5n"), ("late",))])
    # the input step of 10 ps crosses its middle at 1.005 ns
    assert good.ok and good.values["late"] == pytest.approx(1.005e-9 + math.log(2) * 1e-9, rel=1e-3)
