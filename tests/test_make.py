import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def dry_run(*words):
    return subprocess.run(["make", "-n", "-C", str(ROOT), *words], capture_output=True, text=True)


def test_ci_libraries_are_planned():
    done = dry_run("ci-libs", "VENV=/nonexistent-venv")
    assert done.returncode == 0, done.stderr
    assert "direct sky130_fd_sc_hd__xor2_1 --corner tt_025C_1v80" in done.stdout
    assert "direct sg13g2_xor2_1 --corner typ_1p20V_25C" in done.stdout


def test_two_rules_for_one_file_fail():
    done = dry_run("ci-libs", "VENV=/nonexistent-venv", "CI_CELLS_sky130=sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__xor2_1")
    assert done.returncode != 0
    assert "two rules write one file" in done.stderr
