import errno
import json
import os
import subprocess
import sys
import types
from pathlib import Path

import pytest

from asnear import cells, cli, corners, direct, engine, kits, logic

CASES = Path(__file__).parent / "cases"
XOR = "sky130_fd_sc_hd__xor2_1"
ZERO_COUNTS = {"run": 0, "cached": 0, "rerun": 0, "retried": 0}


@pytest.fixture(autouse=True)
def private_build(tmp_path, monkeypatch):
    """Every test writes under its own folder and runs no ngspice."""
    for name in ("BUILD", "LIB", "RESULTS", "RUN_FOLDER"):
        monkeypatch.setattr(cli, name, tmp_path / "build" / name.lower())
    monkeypatch.setenv("ASNEAR_CACHE", str(tmp_path / "cache"))

    def no_simulation(*arguments, **options):
        raise AssertionError("a CLI test reached ngspice")

    monkeypatch.setattr(engine, "run", no_simulation)
    monkeypatch.setattr(engine, "counts", lambda: dict(ZERO_COUNTS))
    monkeypatch.setattr(engine, "reset_counts", lambda: None)


def call(capsys, *argv):
    try:
        code = cli.main(list(argv))
    except SystemExit as stop:
        code = stop.code
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def assert_one_line(code, err, *words, exit_code=1):
    assert code == exit_code
    assert "Traceback" not in err
    assert err.count("\n") == 1 and err.endswith("\n")
    assert err.startswith("asnear: ") and "; " in err
    for word in words:
        assert word in err


def shell(*argv, **environment):
    return subprocess.run([sys.executable, "-m", "asnear.cli", *argv], capture_output=True, text=True, timeout=120,
                          env={**os.environ, **environment})


# stored result
def stored_result():
    """A characterise() result of sky130 xor2_1 from the writer's example tables, so that no deck runs."""
    example = json.loads((CASES / "liberty" / "example_cells.json").read_text())
    xor = next(cell for cell in example["cells"] if cell["name"] == "example_xor2")
    capacitance = {f"{pin['name']}/{edge}": pin[f"{edge}_capacitance"]
                   for pin in xor["pins"] if pin["direction"] == "input" for edge in ("rise", "fall")}
    return {"cell": XOR, "kit": "sky130", "process": "tt", "vdd": 1.8, "temp": 25.0,
            "slews": example["slews"], "loads": example["loads"], "arcs": xor["arcs"], "capacitance": capacitance,
            "leakage": xor["leakage"], "refinement": [], "decks": 0, "reruns": 0, "non_monotonic": 0,
            "history_splits": 0, "history_worst": 0.0}


@pytest.fixture
def stages(monkeypatch):
    """The logic check passes and the characterisation returns the stored result."""
    events = []

    def check(*arguments, **options):
        events.append("logic")
        return types.SimpleNamespace(passed=True, text=lambda: "pass")

    def characterise(*arguments, **options):
        events.append("direct")
        return stored_result()

    monkeypatch.setattr(logic, "check", check)
    monkeypatch.setattr(direct, "characterise", characterise)
    return events


def outputs():
    info = kits.kit("sky130")
    corner = info.nominal_corner.name
    return cli.cell_lib_path(info, "direct", corner, XOR), cli.RESULTS / "direct" / "sky130" / corner / f"{XOR}.json"


def refuse_writes(monkeypatch, matches, error):
    original = Path.write_text

    def write_text(self, *arguments, **options):
        if matches(self):
            raise error
        return original(self, *arguments, **options)

    monkeypatch.setattr(Path, "write_text", write_text)


# probes that must fail cleanly
def test_unknown_kit(capsys):
    code, _, err = call(capsys, "kit", "nokit")
    assert_one_line(code, err, "nokit", "sky130, ihp-sg13g2")


def test_cell_of_no_kit(capsys):
    code, _, err = call(capsys, "cell", "nokit_xor2_1")
    assert_one_line(code, err, "nokit_xor2_1", "sky130_fd_sc_hd__", "sg13g2_")


def test_unknown_cell_of_a_kit(capsys):
    code, _, err = call(capsys, "arcs", "sky130_fd_sc_hd__xor2_7")
    assert_one_line(code, err, "no .subckt sky130_fd_sc_hd__xor2_7", "sky130_fd_sc_hd.spice", XOR)


@pytest.mark.parametrize("cell, shipped, pattern", [
    (XOR, "tt_025C_1v80", "tt_025C_0v90"),
    ("sg13g2_xor2_1", "typ_1p50V_25C", "typ_0p90V_25C"),
])
def test_unknown_corner_lists_the_names(capsys, cell, shipped, pattern):
    code, _, err = call(capsys, "logic", cell, "--corner", "nocorner")
    assert_one_line(code, err, "'nocorner'", shipped, pattern)


def test_supply_far_above_the_kit(capsys):
    code, _, err = call(capsys, "logic", XOR, "--corner", "tt_025C_9v99")
    assert_one_line(code, err, "9.99 V", "1.98 V")


@pytest.mark.parametrize("value", ["0", "-1", "x", str((os.cpu_count() or 1) + 1)])
def test_cores_out_of_range(capsys, value):
    code, _, err = call(capsys, "--cores", value, "kit", "sky130")
    assert_one_line(code, err, "--cores", f"from 1 to {os.cpu_count()}")


def test_missing_subcommand(capsys):
    code, _, err = call(capsys)
    assert_one_line(code, err, "--help")


def test_merge_without_cell_libraries(capsys):
    code, _, err = call(capsys, "merge", "sky130", "tt_025C_1v80", "xor2_1")
    assert_one_line(code, err, f"{XOR}.lib", "asnear direct")


def test_merge_leaves_out_a_built_cell(capsys, stages):
    assert call(capsys, "direct", XOR)[0] == 0
    info = kits.kit("sky130")
    corner = info.nominal_corner.name
    xnor = "sky130_fd_sc_hd__xnor2_1"
    own = cli.cell_lib_path(info, "direct", corner, XOR)
    other = own.with_name(f"{xnor}.lib")
    other.write_text(own.read_text().replace(XOR, xnor))
    code, out, err = call(capsys, "merge", "sky130", corner, "--leave-out", xnor)
    assert code == 0, err
    assert f"(1 cells), leaving out {xnor}" in out
    merged = cli.merged_path(info, "direct", corner).read_text()
    assert XOR in merged and xnor not in merged
    code, _, err = call(capsys, "merge", "sky130", corner, "--leave-out", "fa_1")
    assert_one_line(code, err, "sky130_fd_sc_hd__fa_1", "to leave out")
    code, _, err = call(capsys, "merge", "sky130", corner, "--leave-out", XOR, xnor)
    assert_one_line(code, err, "no cell library")


def test_report_without_results(capsys):
    code, _, err = call(capsys, "report")
    assert_one_line(code, err, "no results", str(cli.RESULTS))


@pytest.mark.parametrize("root, words", [
    ("", ("PDK_ROOT is set but empty", "/opt/pdk")),
    ("/nonexistent/pdk", ("/nonexistent/pdk is not a folder", "sky130A")),
])
def test_bad_pdk_root(root, words):
    done = shell("kit", "sky130", PDK_ROOT=root)
    assert_one_line(done.returncode, done.stderr, *words)


def test_pdk_root_without_the_kit(tmp_path):
    done = shell("cell", XOR, PDK_ROOT=str(tmp_path))
    assert_one_line(done.returncode, done.stderr, f"{tmp_path}/sky130A", "is missing")


def test_missing_libngspice(tmp_path):
    done = shell("--cores", "1", "logic", XOR, NGSPICE_LIBRARY=str(tmp_path / "libngspice.so"),
                 ASNEAR_BUILD=str(tmp_path / "build"), ASNEAR_CACHE=str(tmp_path / "cache"))
    assert_one_line(done.returncode, done.stderr, "NGSPICE_LIBRARY", str(tmp_path / "libngspice.so"))


def test_entry_point_prints_one_line():
    done = shell("kit", "nokit")
    assert_one_line(done.returncode, done.stderr, "nokit")


def test_debug_keeps_the_traceback(capsys):
    with pytest.raises(kits.KitError, match="nokit"):
        cli.main(["--debug", "kit", "nokit"])
    done = shell("--debug", "kit", "nokit")
    assert done.returncode == 1
    assert "Traceback" in done.stderr
    assert done.stderr.strip().splitlines()[-1].startswith("asnear.kits.KitError: unknown kit 'nokit'")


def interrupt(*arguments, **options):
    raise KeyboardInterrupt


def test_interrupt_stops_the_workers(capsys, monkeypatch, stages):
    closed = []
    monkeypatch.setattr(logic, "check", interrupt)
    monkeypatch.setattr(engine, "close_pools", lambda: closed.append(True))
    code, _, err = call(capsys, "direct", XOR)
    assert_one_line(code, err, str(engine.cache_folder()), "rerun", exit_code=130)
    assert closed == [True]
    assert not any(path.exists() for path in outputs())


@pytest.mark.parametrize("outcome, words", [
    ("raise", "the logic check did not run (ngspice: unknown: a message)"),
    ("wrong", "is not functional at"),
])
def test_logic_check_that_did_not_run_is_no_functional_failure(capsys, monkeypatch, stages, outcome, words):
    def check(*arguments, **options):
        if outcome == "raise":
            raise logic.LogicError(f"{XOR} at tt 1.8 V 25 C: the logic check did not run (ngspice: unknown: a message)")
        return logic.Verdict(XOR, "tt", logic.decks.Condition(1.8, 25.0), False, 2e-9,
                             (({"A": 0, "B": 0}, {"X": (0, 1.1)}),), "wrong static level: X at vector 0")

    monkeypatch.setattr(logic, "check", check)
    code, _, err = call(capsys, "direct", XOR)
    assert code == 1
    assert words in err
    assert not any(path.exists() for path in outputs())


def test_interrupt_with_debug_raises(monkeypatch, stages):
    monkeypatch.setattr(logic, "check", interrupt)
    monkeypatch.setattr(engine, "close_pools", lambda: None)
    with pytest.raises(KeyboardInterrupt):
        cli.main(["--debug", "direct", XOR])


# supply range of corners the kit does not ship
@pytest.mark.parametrize("kit, name", [
    ("sky130", "tt_025C_1v99"), ("sky130", "tt_025C_0v00"),
    ("ihp-sg13g2", "typ_1p33V_25C"), ("ihp-sg13g2", "typ_0p00V_25C"),
])
def test_supply_just_past_each_end_fails(kit, name):
    with pytest.raises(kits.KitError, match=name):
        corners.parse(kit, name)


@pytest.mark.parametrize("kit, name, vdd", [
    ("sky130", "tt_025C_1v98", 1.98), ("sky130", "tt_025C_0v01", 0.01),
    ("ihp-sg13g2", "typ_1p32V_25C", 1.32), ("ihp-sg13g2", "typ_0p01V_25C", 0.01),
])
def test_supply_at_each_end_passes(kit, name, vdd):
    assert corners.parse(kit, name).vdd == vdd


@pytest.mark.parametrize("name, vdd", [("typ_1p50V_25C", 1.50), ("fast_1p65V_m40C", 1.65)])
def test_shipped_corners_keep_their_supply(name, vdd):
    assert corners.parse("ihp-sg13g2", name).vdd == vdd


def test_study_names_above_nominal_that_the_kit_does_not_ship_fail():
    with pytest.raises(kits.KitError, match="1.32 V"):
        corners.parse("ihp-sg13g2", "typ_1p50V_125C")


# netlist without .ends
def test_subcircuit_without_ends_names_file_cell_and_card():
    path = CASES / "cells" / "no_ends.spice"
    with pytest.raises(cells.CellError) as raised:
        cells.subcircuit_text(path, "open_xor")
    assert all(word in str(raised.value) for word in (str(path), "open_xor", ".ends", "next .subckt at line 6"))
    with pytest.raises(cells.CellError, match="last_xor .*no .ends card before the end of the file"):
        cells.subcircuit_text(path, "last_xor")


def test_closed_subcircuit_after_an_open_one_reads():
    lines = cells.subcircuit_text(CASES / "cells" / "no_ends.spice", "closed_xor")
    assert lines[0] == "closed_xor A B VGND VNB VPB VPWR X" and len(lines) == 3


def test_subcircuit_without_ends_fails_the_cell():
    with pytest.raises(cells.CellError, match="open_xor .*no .ends card"):
        cells.read_cell("open_xor", kits.kit("sky130"), spice=CASES / "cells" / "no_ends.spice")


# order of outputs
def test_liberty_is_written_before_its_json(capsys, monkeypatch, stages):
    order = []
    original = Path.write_text

    def write_text(self, *arguments, **options):
        order.append(self.suffix)
        return original(self, *arguments, **options)

    monkeypatch.setattr(Path, "write_text", write_text)
    code, out, _ = call(capsys, "direct", XOR)
    library, saved = outputs()
    assert code == 0 and order == [".lib", ".json"] and library.is_file()
    assert json.loads(saved.read_text())["liberty"] == str(library)
    assert f"wrote {library}" in out


def test_read_only_liberty_folder_leaves_no_json(capsys, monkeypatch, stages):
    library, saved = outputs()
    saved.parent.mkdir(parents=True)
    saved.write_text("{}")
    refuse_writes(monkeypatch, lambda path: path.suffix == ".lib", PermissionError(errno.EACCES, "Permission denied", str(library)))
    code, _, err = call(capsys, "direct", XOR)
    assert_one_line(code, err, str(library), "Permission denied", "writable")
    assert not saved.exists() and not library.exists()


def test_full_disk_leaves_neither_file(capsys, monkeypatch, stages):
    library, saved = outputs()
    # as from a full disk, where open() succeeds and write() fails with no file name
    refuse_writes(monkeypatch, lambda path: path.suffix == ".json", OSError(errno.ENOSPC, "No space left on device"))
    code, _, err = call(capsys, "direct", XOR)
    assert_one_line(code, err, str(saved), "No space left on device")
    assert not saved.exists() and not library.exists()


# step log
def test_step_line_shows_every_count(capsys, monkeypatch):
    monkeypatch.setattr(engine, "counts", lambda: {"run": 3, "cached": 12, "rerun": 1, "retried": 2})
    cli.log_step("direct x", 0.0)
    assert "decks 3 run, 12 from the cache, 1 rerun, 2 retried" in capsys.readouterr().out


def test_counts_are_reset_at_the_start_of_each_step(capsys, monkeypatch, stages):
    monkeypatch.setattr(engine, "reset_counts", lambda: stages.append("reset"))
    monkeypatch.setattr(engine, "counts", lambda: stages.append("counts") or dict(ZERO_COUNTS))
    code, _, _ = call(capsys, "direct", XOR)
    assert code == 0
    assert stages == ["reset", "logic", "counts", "reset", "direct", "counts"]


# study records and their tables
def test_study_writes_one_record_per_cell_and_condition(capsys, monkeypatch):
    from test_study import record
    made = record(0.6, 25, status=cli.study.NOT_FUNCTIONAL)
    monkeypatch.setattr(cli.study, "record", lambda cell, corner, samples, *rest: made | {"samples": samples})
    code, out, err = call(capsys, "study", XOR, "--corner", "tt_025C_0v60", "--samples", "10")
    assert code == 0, err
    path = cli.RESULTS / "study" / "n10" / "sky130" / "tt_025C_0v60" / f"{XOR}.json"
    assert json.loads(path.read_text())["status"] == "not functional"
    assert not list(path.parent.glob("*.partial"))
    assert f"{XOR} at tt_025C_0v60: not functional" in out


def test_study_report_needs_the_pending_rows(capsys, monkeypatch, tmp_path):
    from test_study import record, stored
    stored(cli.RESULTS / "study" / "n10", record(1.8, 25), record(0.6, 25, status=cli.study.NOT_FUNCTIONAL))
    pending = tmp_path / "pending"
    pending.write_text("# rows\n")
    code, out, err = call(capsys, "study-report", "--samples", "10", "--pending", str(pending))
    assert_one_line(code, err, f"asnear:study:n10:{XOR}/tt_025C_0v60 is not functional and has no row")
    assert (cli.BUILD / "study-n10.rst").is_file() and f"pending row: asnear:study:n10:{XOR}/tt_025C_0v60" in out
    pending.write_text(f"asnear:study:n10:{XOR}/tt_025C_0v60     not functional\n")
    assert call(capsys, "study-report", "--samples", "10", "--pending", str(pending))[0] == 0
    code, _, err = call(capsys, "study-report", "--samples", "10", "--every-condition", XOR)
    assert_one_line(code, err, "18 study conditions have no record", f"{XOR} at tt_025C_1v98")


def test_study_report_without_records(capsys):
    code, _, err = call(capsys, "study-report")
    assert_one_line(code, err, "no study records", "asnear study")


# the default job
IHP_XOR = "sg13g2_xor2_1"


def test_run_hands_each_stage_its_parsed_arguments(capsys, monkeypatch):
    handed = []
    for name in ("direct", "merge", "paper", "report"):
        monkeypatch.setattr(cli, f"command_{name}", lambda arguments, name=name: handed.append((name, vars(arguments))))
    code, out, err = call(capsys, "--cores", "1", "run")
    assert code == 0, err
    assert [name for name, _ in handed] == ["direct", "direct", "merge", "merge", "paper", "report"]
    assert all(arguments["cores"] == 1 and not arguments["debug"] for _, arguments in handed)
    direct_stages = [arguments for name, arguments in handed if name == "direct"]
    assert [(arguments["cells"], arguments["corner"]) for arguments in direct_stages] == [([XOR], None), ([IHP_XOR], None)]
    merges = [arguments for name, arguments in handed if name == "merge"]
    assert [(arguments["kit"], arguments["corner"]) for arguments in merges] == [("sky130", "tt_025C_1v80"),
                                                                                 ("ihp-sg13g2", "typ_1p20V_25C")]
    # every option of the merge, the ones added since included, takes its parser default
    assert all(arguments["cells"] == [] and arguments["leave_out"] == [] and arguments["source"] == "direct"
               for arguments in merges)
    assert handed[4][1]["cells"] == [XOR, IHP_XOR] and handed[4][1]["corner"] is None
    assert "step run: decks 0 run" in out


def test_run_merges_every_cell_library_of_the_corner(capsys, monkeypatch):
    merged = {}
    for name in ("direct", "paper", "report"):
        monkeypatch.setattr(cli, f"command_{name}", lambda arguments: None)
    monkeypatch.setattr(cli.liberty, "merge", lambda paths, out, name: merged.setdefault(name, [path.stem for path in paths]))
    built = {"sky130": [XOR, "sky130_fd_sc_hd__a21oi_2"], "ihp-sg13g2": [IHP_XOR, "sg13g2_mux2_1"]}
    for kit_name, names in built.items():
        info = kits.kit(kit_name)
        for name in names:
            path = cli.cell_lib_path(info, "direct", info.nominal_corner.name, name)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(f"library ({name}) {{ }}\n")
    code, out, err = call(capsys, "--cores", "1", "run")
    assert code == 0, err
    assert merged == {"asnear_direct_sky130_fd_sc_hd__tt_025C_1v80": sorted(built["sky130"]),
                      "asnear_direct_sg13g2_stdcell__typ_1p20V_25C": sorted(built["ihp-sg13g2"])}
    assert out.count("(2 cells)") == 2


def test_run_stops_at_a_stage_that_fails(capsys, monkeypatch):
    monkeypatch.setattr(cli, "command_direct", lambda arguments: None)
    monkeypatch.setattr(cli, "command_paper", lambda arguments: pytest.fail("ran the paper bench after a failed merge"))
    code, _, err = call(capsys, "--cores", "1", "run")
    assert_one_line(code, err, "no cell library", "asnear direct")


@pytest.mark.parametrize("text, accepted", [("9", False), ("10", True), ("1000", True), ("1001", False), ("ten", False)])
def test_sample_count_at_its_limits(text, accepted):
    if accepted:
        assert cli.samples_count(text) == int(text)
        return
    with pytest.raises(cli.argparse.ArgumentTypeError, match="10 to 1000|not a whole number"):
        cli.samples_count(text)


# help text
def test_help_shows_every_default_and_range():
    top = cli.parser()
    parsers = {"asnear": top}
    for action in top._actions:
        if isinstance(action, cli.argparse._SubParsersAction):
            parsers.update(action.choices)
    assert len(parsers) == 15
    for name, parser in parsers.items():
        for action in parser._actions:
            if isinstance(action, (cli.argparse._HelpAction, cli.argparse._SubParsersAction)):
                continue
            assert action.help, f"{name} {action.dest} has no help"
            if action.option_strings or action.nargs == "*":
                assert "(default: " in action.help, f"{name} {action.dest}: {action.help}"
    most = os.cpu_count()
    assert f"1 to {most} (default: all {most})" in top.format_help()
    for name in ("montecarlo", "study", "study-report"):
        assert "10 to 1000 (default: 200)" in " ".join(parsers[name].format_help().split())
    assert "(default: the kit's nominal corner)" in " ".join(parsers["paper"].format_help().split())


# times on the console
def test_paper_lines_scale_their_times(capsys, monkeypatch):
    rows = [cli.paper.Row("A->X when !B", "rise", 229.65348e-9, 9.999e-9, 31.25e-12),
            cli.paper.Row("A->X when !B", "fall", 12.345e-12, 10.001e-9, 12.5e-9)]
    monkeypatch.setattr(cli.paper, "nominal", lambda *arguments: (rows, 2e-9, 0, 10e-12, ()))
    code, out, err = call(capsys, "paper", XOR, "--corner", "tt_025C_0v60")
    assert code == 0, err
    lines = [" ".join(line.split()) for line in out.splitlines() if line.startswith(XOR)]
    assert lines[0].endswith("rise delay 229.7 ns slew 9999 ps input slew 31.25 ps")
    assert lines[1].endswith("fall delay 12.35 ps slew 10.00 ns input slew 12.50 ns")
    saved = json.loads((cli.RESULTS / "paper" / "sky130" / "tt_025C_0v60" / f"{XOR}.json").read_text())
    assert saved[0]["delay_ps"] == pytest.approx(229653.48) and saved[1]["input_slew_ps"] == pytest.approx(12500.0)


def test_montecarlo_lines_scale_their_times(capsys, monkeypatch):
    outcome = cli.montecarlo.Outcome({0: []}, {0: 0}, {}, {}, 2e-9, 10e-12)
    entry = {"arc": "A->X when !B", "edge": "rise", "mean_ps": 229653.48, "mean_interval_ps": [2.1e5, 2.5e5], "max_ps": 1.2e7,
             "sigma_over_mean": 0.3, "sigma_over_mean_interval": [0.25, 0.36]}
    monkeypatch.setattr(cli.montecarlo, "run", lambda *arguments: outcome)
    monkeypatch.setattr(cli.study, "arc_records", lambda *arguments: [entry])
    code, out, err = call(capsys, "montecarlo", XOR, "--corner", "tt_025C_0v60", "--samples", "10")
    assert code == 0, err
    assert "rise mean 229.7 ns [210.0 ns, 250.0 ns] max 12.00 us sigma/mean 0.3000 [0.2500, 0.3600]" in " ".join(out.split())
