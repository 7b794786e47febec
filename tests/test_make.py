import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def dry_run(*words):
    return subprocess.run(["make", "-n", "-C", str(ROOT), *words], capture_output=True, text=True)


def planned(*words):
    done = dry_run(*words, "VENV=/nonexistent-venv")
    assert done.returncode == 0, done.stderr
    return {tuple(line.split()[-3::2]) for line in done.stdout.splitlines() if " direct " in line}


def test_ci_libraries_are_planned():
    found = planned("ci-libs")
    assert found == {(cell, corner) for cell in ("sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__a21oi_2")
                     for corner in ("tt_025C_1v80", "ss_n40C_1v60")} | {
                     (cell, corner) for cell in ("sg13g2_xor2_1", "sg13g2_mux2_1") for corner in ("typ_1p20V_25C", "slow_1p08V_125C")}


def test_ci_study_libraries_are_planned():
    found = planned("ci-libs", "SET=ci-study")
    assert len(found) == 12
    assert ("sky130_fd_sc_hd__a21oi_2", "tt_125C_0v60") in found and ("sg13g2_mux2_1", "typ_0p45V_125C") in found
    assert not any(corner in ("tt_025C_1v80", "typ_1p20V_25C") for _, corner in found)


def test_every_cell_at_every_shipped_corner_is_planned():
    found = planned("cell-libs", "SET=all")
    assert len(found) == 6 * 16 + 6 * 6
    assert ("sky130_fd_sc_hd__fa_1", "ff_100C_1v95") in found and ("sg13g2_buf_8", "fast_1p65V_m40C") in found


def test_two_rules_for_one_file_fail():
    done = dry_run("ci-libs", "VENV=/nonexistent-venv", "CI_CELLS_sky130=sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__xor2_1")
    assert done.returncode != 0
    assert "two rules write one file" in done.stderr


def test_all_direct_leaves_out_the_listed_cells():
    done = dry_run("all-direct", "VENV=/nonexistent-venv")
    assert done.returncode == 0, done.stderr
    merges = [part.strip() for part in done.stdout.replace("&&", "\n").splitlines() if " merge " in part]
    assert len(merges) == 16 + 6
    left_out = sorted(merge.split()[-3] for merge in merges if "--leave-out" in merge)
    assert left_out == ["ss_100C_1v40", "ss_n40C_1v28", "ss_n40C_1v35"]
    assert all(merge.endswith("--leave-out sky130_fd_sc_hd__fa_1") for merge in merges if "--leave-out" in merge)


def studied(*words):
    done = dry_run(*words, "VENV=/nonexistent-venv")
    assert done.returncode == 0, done.stderr
    return [line.split() for line in done.stdout.splitlines() if " study " in line]


def test_ci_study_is_planned():
    found = studied("ci-study")
    assert len(found) == 4 * 4
    assert all(words[-1] == "50" for words in found)
    conditions = {(words[-5], words[-3]) for words in found}
    assert ("sky130_fd_sc_hd__a21oi_2", "tt_125C_0v60") in conditions and ("sg13g2_mux2_1", "typ_1p20V_25C") in conditions
    assert ("sky130_fd_sc_hd__xor2_1", "ss_n40C_1v60") not in conditions
    # the same cells as the CI libraries
    cells = {words[-5] for words in found}
    assert cells == {"sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__a21oi_2", "sg13g2_xor2_1", "sg13g2_mux2_1"}


def test_ci_landing_study_is_both_xor2_1_at_the_lowest_25C_supply():
    found = studied("ci-study", "CI_STUDY_SET=lowest")
    assert sorted((words[-5], words[-3], words[-1]) for words in found) == [
        ("sg13g2_xor2_1", "typ_0p45V_25C", "50"), ("sky130_fd_sc_hd__xor2_1", "tt_025C_0v60", "50")]
    # the report names the command that was run
    report = dry_run("ci-study", "CI_STUDY_SET=lowest", "VENV=/nonexistent-venv").stdout
    assert '--command "make ci-study CI_STUDY_SET=lowest"' in report
    assert '--command "make ci-study"' in dry_run("ci-study", "VENV=/nonexistent-venv").stdout


def test_every_cell_at_every_study_condition_is_planned():
    found = studied("all-study")
    assert len(found) == 12 * 20
    assert all(words[-1] == "200" for words in found)
    conditions = {(words[-5], words[-3]) for words in found}
    assert ("sky130_fd_sc_hd__fa_1", "tt_125C_0v60") in conditions and ("sg13g2_buf_8", "typ_0p40V_125C") in conditions
    assert ("sky130_fd_sc_hd__inv_8", "tt_025C_1v98") in conditions and ("sg13g2_nand2_2", "typ_1p32V_25C") in conditions
