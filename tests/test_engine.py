import json
import math
import os
import re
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


def padded_let(length):
    """A let of exactly length characters that gives 2 only where ngspice kept its last character."""
    head, tail = "let kept = 1", "+1"
    return head + " " * (length - len(head) - len(tail)) + tail


@pytest.mark.parametrize("length, refused", [(1023, False), (1024, True)])
def test_command_length_limit(worker, length, refused):
    command = padded_let(length)
    assert len(command) == length
    result, = worker.run(circuit("rc.cir"), [Deck((command,), ("kept",))])
    if refused:
        assert result.failure == f"input: a command of {length} characters; ngspice keeps 1023"
    else:
        assert result.ok, result.failure
        assert result.values["kept"] == 2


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


# a line allowed only where a later line of the same command follows it
SINGULAR = "stderr Warning: singular matrix:  check node n.xdut.xn0.nsg13_lv_nmos#GP"
STACK = "stderr Warning: singular matrix:  check node xdut.net3"
STEPPING = ["stderr Note: Starting dynamic gmin stepping", "stderr Note: Dynamic gmin stepping completed"]


@pytest.mark.parametrize("lines, failure", [
    ([SINGULAR, *STEPPING], ""),
    ([SINGULAR, STEPPING[0]], "warning: singular matrix:  check node n.xdut.xn0.nsg13_lv_nmos#GP"),
    ([*STEPPING, SINGULAR], "warning: singular matrix:  check node n.xdut.xn0.nsg13_lv_nmos#GP"),
    ([SINGULAR.replace("xdut", "xload"), *STEPPING], "warning: singular matrix:  check node n.xload.xn0.nsg13_lv_nmos#GP"),
    ([STACK, *STEPPING], ""),
    ([STACK, STEPPING[0]], "warning: singular matrix:  check node xdut.net3"),
    ([STACK.replace("xdut", "xload"), *STEPPING], "warning: singular matrix:  check node xload.net3"),
], ids=["mended", "stepping unfinished", "after the stepping", "outside the cell", "stack net mended",
        "stack net unfinished", "stack net outside the cell"])
def test_singular_matrix_only_where_gmin_stepping_mends_it(lines, failure):
    step = engine.Step()
    engine.classify(lines, engine.load_allow(), step)
    assert step.failure == failure and len(step.messages) == len(lines)


# allow-list
def test_allow_list_has_reasons():
    entries = engine.load_allow()
    assert entries and all(len(entry.reason.split()) >= 5 for entry in entries)


@pytest.mark.parametrize("name", ["allow_garbled.toml", "allow_no_reason.toml", "allow_extra_key.toml",
                                  "allow_bad_pattern.toml", "allow_missing.toml", "allow_bad_followed_by.toml",
                                  "allow_empty_followed_by.toml"])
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


def test_ngspice_version_of_the_workers(tmp_path, worker):
    engine.run([(circuit("rc.cir"), [deck("good")])], 1, tmp_path, None)
    assert engine.ngspice_version() == worker.version


def test_cache_hits_and_failures(tmp_path):
    cache = tmp_path / "cache"
    jobs = [(circuit("rc.cir"), [deck("good"), deck("meas_fails")])]
    engine.reset_counts()
    first, = engine.run(jobs, 1, tmp_path / "runs", cache)
    assert first[0].ok and not first[0].cached
    assert not first[1].ok
    records = list(cache.rglob("*.json"))
    assert len(records) == 1
    assert engine.counts() == {"run": 2, "cached": 0, "rerun": 0, "retried": 0}

    second, = engine.run(jobs, 1, tmp_path / "runs", cache)
    assert second[0].cached and second[0].values == first[0].values
    assert not second[1].cached and not second[1].ok
    assert engine.counts() == {"run": 3, "cached": 1, "rerun": 0, "retried": 0}

    names = deck("good").values
    key = records[0].stem
    assert engine.cache_read(records[0], key, names) == second[0]
    assert engine.cache_read(tmp_path / "absent.json", key, names) is None
    with pytest.raises(engine.GarbledRecord):
        engine.cache_read(records[0], key, names + ("other",))
    with pytest.raises(engine.GarbledRecord):
        engine.cache_read(records[0], "0" * 64, names)
    with pytest.raises(ValueError):
        engine.cache_write(tmp_path / "never.json", key, second[1])


def only_record(cache: Path) -> Path:
    path, = (path for path in cache.rglob("*.json") if "garbled" not in path.parts)
    return path


def changed_number(record: Path, other: Path):
    text = record.read_text()
    delay = json.loads(text)["values"]["delay"]
    changed = text.replace(repr(delay), repr(delay * 1000))
    assert changed != text
    record.write_text(changed)


def truncated(record: Path, other: Path):
    text = record.read_text()
    record.write_text(text[:len(text) // 2])


def from_other_deck(record: Path, other: Path):
    shutil.copyfile(other, record)


def old_format(record: Path, other: Path):
    values = json.loads(record.read_text())["values"]
    record.write_text(json.dumps({"values": values, "messages": []}))


def not_text(record: Path, other: Path):
    record.write_bytes(b"\xff\xfe{")


@pytest.mark.parametrize("fault", [changed_number, truncated, from_other_deck, old_format, not_text])
def test_garbled_record_is_set_aside_and_rerun(tmp_path, fault):
    cache, other_cache = tmp_path / "cache", tmp_path / "other"
    jobs = [(circuit("rc.cir"), [deck("good")])]
    (clean,), = engine.run(jobs, 1, tmp_path / "runs", cache)
    engine.run([(circuit("rc.cir"), [deck("double_resistance")])], 1, tmp_path / "runs", other_cache)
    record = only_record(cache)
    fault(record, only_record(other_cache))
    bad = record.read_bytes()

    engine.reset_counts()
    (fresh,), = engine.run(jobs, 1, tmp_path / "runs", cache)
    assert fresh.ok and not fresh.cached
    assert fresh.values == clean.values
    assert engine.counts() == {"run": 1, "cached": 0, "rerun": 1, "retried": 0}
    assert (cache / "garbled" / f"{record.name}.1").read_bytes() == bad
    assert engine.cache_read(record, record.stem, deck("good").values).values == clean.values

    (again,), = engine.run(jobs, 1, tmp_path / "runs", cache)
    assert again.cached and again.values == clean.values


def test_set_aside_keeps_every_garbled_record(tmp_path):
    cache = tmp_path / "cache"
    jobs = [(circuit("rc.cir"), [deck("good")])]
    engine.run(jobs, 1, tmp_path / "runs", cache)
    record = only_record(cache)
    texts = []
    for number in (1, 2):
        texts.append(f"{{garbled {number}")
        record.write_text(texts[-1])
        (result,), = engine.run(jobs, 1, tmp_path / "runs", cache)
        assert result.ok and not result.cached
    assert [(cache / "garbled" / f"{record.name}.{number}").read_text() for number in (1, 2)] == texts


def test_changed_digest_is_garbled(tmp_path):
    cache = tmp_path / "cache"
    engine.run([(circuit("rc.cir"), [deck("good")])], 1, tmp_path / "runs", cache)
    record = only_record(cache)
    content = json.loads(record.read_text())
    content["digest"] = "0" * 64
    record.write_text(json.dumps(content))
    with pytest.raises(engine.GarbledRecord, match="digest"):
        engine.cache_read(record, record.stem, deck("good").values)


# lost workers
def test_pool_survives_a_crash(tmp_path):
    jobs = [(circuit("rc.cir"), [deck("crash")]), (circuit("rc.cir"), [deck("good"), deck("good")])]
    engine.reset_counts()
    crashed, good = engine.run(jobs, 2, tmp_path, None)
    assert crashed[0].failure.startswith("crash: worker")
    assert crashed[0].failure.endswith("on its retry")
    assert all(result.ok for result in good)
    assert good[0].values == good[1].values
    assert engine.counts()["retried"] == 1


def killing(*commands: str) -> Deck:
    return Deck(commands + deck("good").commands, deck("good").values)


def test_lost_deck_passes_on_retry(tmp_path):
    # ngspice replaces $$ in a command by its own process id, which is the worker's.
    marker = tmp_path / "killed"
    script = tmp_path / "kill_once.sh"
    script.write_text(f'test -e {marker} && exit 0\ntouch {marker}\nkill -9 "$1"\n')
    engine.reset_counts()
    (clean, result), = engine.run([(circuit("rc.cir"), [deck("good"), killing(f"shell sh {script} $$")])],
                                  1, tmp_path / "runs", tmp_path / "cache")
    assert marker.exists()
    assert result.ok, result.failure
    assert result.values == clean.values
    assert engine.counts() == {"run": 2, "cached": 0, "rerun": 0, "retried": 1}


def test_deck_lost_twice_fails(tmp_path):
    engine.reset_counts()
    (lost, good), = engine.run([(circuit("rc.cir"), [killing("shell kill -9 $$"), deck("good")])],
                               1, tmp_path / "runs", tmp_path / "cache")
    assert not lost.ok and lost.values == {}
    assert lost.failure.startswith("crash: worker 0 exited with code -9") and lost.failure.endswith("on its retry")
    assert good.ok, good.failure
    assert engine.counts() == {"run": 2, "cached": 0, "rerun": 0, "retried": 1}
    assert len(list((tmp_path / "cache").rglob("*.json"))) == 1


# counts
def test_counts_start_at_zero_and_add_up(tmp_path):
    engine.reset_counts()
    assert engine.counts() == {"run": 0, "cached": 0, "rerun": 0, "retried": 0}
    jobs = [(circuit("rc.cir"), [deck("good"), deck("double_resistance")])]
    engine.run(jobs, 1, tmp_path / "runs", tmp_path / "cache")
    engine.run(jobs, 1, tmp_path / "runs", tmp_path / "cache")
    engine.run(jobs, 1, tmp_path / "runs", None)
    counted = engine.counts()
    assert counted == {"run": 4, "cached": 2, "rerun": 0, "retried": 0}
    assert all(type(value) is int for value in counted.values())
    counted["run"] = 99
    assert engine.counts()["run"] == 4
    engine.reset_counts()
    assert engine.counts() == {"run": 0, "cached": 0, "rerun": 0, "retried": 0}


# progress
PROGRESS = re.compile(r"asnear: (\d+) of (\d+) decks \((\d+) from the cache\)")


def marked(number: int) -> Deck:
    return Deck(("tran 10p 2n", f"let mark = {number}"), ("mark",))


def reports(text: str) -> list[tuple[int, int, int]]:
    lines = text.splitlines()
    matches = [PROGRESS.fullmatch(line) for line in lines]
    assert all(matches), lines
    return [tuple(int(group) for group in match.groups()) for match in matches]


def lines_due(total: int, cached: int = 0) -> list[int]:
    return [done for done in range(cached + 1, total + 1) if engine.progress_due(done, total, total - cached)]


@pytest.mark.parametrize("total, cached, expected", [
    (4, 0, []),
    (5, 0, [1, 2, 3, 4, 5]),
    (37, 0, [4, 8, 12, 16, 20, 24, 28, 32, 36, 37]),
    (40, 0, [4, 8, 12, 16, 20, 24, 28, 32, 36, 40]),
    (400, 0, [*range(30, 400, 30), 400]),
    (8, 4, []),
    (9, 4, [5, 6, 7, 8, 9]),
    (10, 4, [5, 6, 7, 8, 9, 10]),
    (100, 50, [60, 70, 80, 90, 100]),
])
def test_progress_lines_by_deck_count(total, cached, expected):
    assert lines_due(total, cached) == expected


def test_progress_lines_are_at_most_ten_and_the_last():
    for total in range(5, 301):
        due = lines_due(total)
        assert due[-1] == total and len(due) <= 11
        assert max(later - earlier for earlier, later in zip([0, *due], due)) <= -(-total // 10)


def test_progress_of_a_large_call(tmp_path, capsys):
    (results,) = engine.run([(circuit("rc.cir"), [marked(number) for number in range(35)])], 2, tmp_path, None)
    assert [result.values for result in results] == [{"mark": float(number)} for number in range(35)]
    found = reports(capsys.readouterr().err)
    assert [entry[0] for entry in found] == [4, 8, 12, 16, 20, 24, 28, 32, 35]
    assert all(entry[1:] == (35, 0) for entry in found)


def test_progress_counts_the_cache(tmp_path, capsys):
    cache = tmp_path / "cache"
    engine.run([(circuit("rc.cir"), [marked(number) for number in range(4)])], 2, tmp_path / "runs", cache)
    assert capsys.readouterr().err == ""
    engine.run([(circuit("rc.cir"), [marked(number) for number in range(4 + 31)])], 2, tmp_path / "runs", cache)
    found = reports(capsys.readouterr().err)
    assert [entry[0] for entry in found] == [8, 12, 16, 20, 24, 28, 32, 35]
    assert all(entry[1:] == (35, 4) for entry in found)


def test_progress_steps_at_most_thirty(tmp_path, capsys):
    decks = [marked(number) for number in range(400)]
    engine.run([(circuit("rc.cir"), decks)], 2, tmp_path, None)
    done = [0] + [entry[0] for entry in reports(capsys.readouterr().err)]
    assert done[-1] == 400
    assert max(later - earlier for earlier, later in zip(done, done[1:])) == 30


def test_no_progress_for_four_decks_to_run(tmp_path, capsys):
    cache = tmp_path / "cache"
    engine.run([(circuit("rc.cir"), [marked(number) for number in range(4)])], 2, tmp_path / "runs", cache)
    assert capsys.readouterr().err == ""
    engine.run([(circuit("rc.cir"), [marked(number) for number in range(8)])], 2, tmp_path / "runs", cache)
    assert capsys.readouterr().err == ""
    engine.run([(circuit("rc.cir"), [marked(number) for number in range(13)])], 2, tmp_path / "runs", cache)
    assert [entry[0] for entry in reports(capsys.readouterr().err)] == [10, 12, 13]


# library and folders
def test_library_from_the_variable(tmp_path, monkeypatch):
    named = tmp_path / "libngspice.so"
    named.write_bytes(b"")
    monkeypatch.setenv("NGSPICE_LIBRARY", str(named))
    assert engine.library_path() == named


def test_missing_library_in_the_variable_fails(tmp_path, monkeypatch):
    missing = tmp_path / "nowhere" / "libngspice.so"
    monkeypatch.setenv("NGSPICE_LIBRARY", str(missing))
    with pytest.raises(engine.EngineError, match="NGSPICE_LIBRARY") as raised:
        engine.library_path()
    assert str(missing) in str(raised.value)
    with pytest.raises(engine.EngineError):
        engine.run([(circuit("rc.cir"), [deck("good")])], 1, tmp_path / "runs", None)
    with pytest.raises(engine.EngineError):
        Worker(tmp_path / "worker")


def test_library_takes_the_first_place_found(tmp_path, monkeypatch):
    monkeypatch.delenv("NGSPICE_LIBRARY", raising=False)
    places = [tmp_path / name / "libngspice.so" for name in ("first", "second", "third")]
    monkeypatch.setattr(engine, "LIBRARY_PLACES", tuple(places))
    for place in places[1:]:
        place.parent.mkdir()
        place.write_bytes(b"")
    assert engine.library_path() == places[1]
    places[0].parent.mkdir()
    places[0].write_bytes(b"")
    assert engine.library_path() == places[0]
    places[1].unlink()
    assert engine.library_path() == places[0]


def test_no_library_anywhere_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("NGSPICE_LIBRARY", "")
    places = tuple(tmp_path / name / "libngspice.so" for name in ("first", "second", "third"))
    monkeypatch.setattr(engine, "LIBRARY_PLACES", places)
    with pytest.raises(engine.EngineError) as raised:
        engine.library_path()
    assert all(str(place) in str(raised.value) for place in places)
    assert "NGSPICE_LIBRARY" in str(raised.value)


def test_cache_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("ASNEAR_CACHE", raising=False)
    monkeypatch.delenv("ASNEAR_BUILD", raising=False)
    assert engine.cache_folder() == Path("build/cache")
    monkeypatch.setenv("ASNEAR_BUILD", str(tmp_path / "build"))
    assert engine.cache_folder() == tmp_path / "build" / "cache"
    monkeypatch.setenv("ASNEAR_CACHE", str(tmp_path / "cache"))
    assert engine.cache_folder() == tmp_path / "cache"
    monkeypatch.delenv("ASNEAR_BUILD")
    assert engine.cache_folder() == tmp_path / "cache"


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
    return engine.run(jobs, 2, tmp_path_factory.mktemp("kits"), None)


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
