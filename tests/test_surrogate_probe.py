import argparse
import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "surrogate_probe.py"
spec = importlib.util.spec_from_file_location("surrogate_probe", SCRIPT)
probe = importlib.util.module_from_spec(spec)
spec.loader.exec_module(probe)

SLEWS = [1e-11, 3e-11, 1e-10, 3e-10]
LOADS = [1e-15, 4e-15, 1.6e-14, 6.4e-14]


def plane(slew, load):
    return 5e-11 + 2e-11 * np.log(slew / 1e-11) + 3e-11 * np.log(load / 1e-15)


def record(vdd, temp, scale, off):
    """A grid whose slews follow the scale, as the direct rule sets them, and whose figures over the scale are planes in
    log slew over the scale and log load, with each edge's centre values times off."""
    slews = [slew * scale for slew in SLEWS]
    grid = [[slew, load, {key: [plane(slew / scale, load) * scale, 2 * plane(slew / scale, load) * scale] for key in off}]
            for slew in slews for load in LOADS]
    centre = (2e-11, 2e-15)
    centres = [[centre[0] * scale, centre[1],
                {key: [plane(*centre) * scale * factor, 2 * plane(*centre) * scale * factor] for key, factor in off.items()}]]
    return {"vdd": vdd, "temp": temp, "scale": scale, "slews": slews, "loads": LOADS, "grid": grid, "centres": centres}


# interpolation

def test_bicubic_is_exact_on_a_plane_in_log_slew_and_log_load():
    values = np.array([[plane(slew, load) for load in LOADS] for slew in SLEWS])
    assert probe.bicubic(SLEWS, LOADS, values, 2e-10, 5e-14) == pytest.approx(plane(2e-10, 5e-14), rel=1e-9)


def test_lagrange_weights_carry_a_quadratic_in_kelvin():
    kelvins = [283.15, 343.15, 413.15]
    weights = probe.lagrange(kelvins, 313.15)
    assert sum(weights) == pytest.approx(1)
    assert sum(weight * (kelvin - 300) ** 2 for weight, kelvin in zip(weights, kelvins)) == pytest.approx(13.15 ** 2)
    assert probe.lagrange(kelvins, 343.15) == pytest.approx([0, 1, 0])


def test_share_takes_five_percent_or_the_two_ps_floor():
    # hand figures: 4 ps over a 5 ps bound, 1 ps over the 2 ps floor
    assert probe.share(104e-12, 100e-12) == pytest.approx(0.8)
    assert probe.share(11e-12, 10e-12) == pytest.approx(0.5)
    assert probe.share(10e-12 + 2.02e-12, 10e-12) > 1


def test_drive_scale_falls_with_supply_and_is_positive():
    parameters = [np.log(1e-11), 0.45, -1e-3, 1.5, 1.4]
    scales = [probe.drive_scale(parameters, vdd, 300.0) for vdd in (0.5, 0.8, 1.8)]
    assert all(scale > 0 for scale in scales)
    assert scales[0] > scales[1] > scales[2]


# worst of the edges

@pytest.mark.parametrize("off", [{"0/rise": 1.10, "1/fall": 1.05}, {"0/rise": 1.05, "1/fall": 1.10}])
def test_slew_load_reports_the_larger_miss_in_either_order(tmp_path, capsys, off):
    out = tmp_path / "probe.json"
    out.write_text(json.dumps([record(0.8, 70.0, 1.0, off)]))
    probe.command_slew_load(argparse.Namespace(out=str(out)))
    rows = [line for line in capsys.readouterr().out.splitlines() if line.startswith("| every node | delay")]
    # hand figure: the centre sits 10% above the plane, so the miss is 0.1 / 1.1 of it over a 5% bound
    worse = max(off, key=off.get)
    assert rows and f"| {0.1 / 1.1 / 0.05:.2f} |" in rows[0] and worse in rows[0]


def test_supply_fails_on_a_missing_kept_supply(tmp_path):
    out = tmp_path / "probe.json"
    out.write_text(json.dumps([record(vdd, 70.0, 1.0, {"0/rise": 1.0}) for vdd in (0.6, 0.8, 1.0)]))
    with pytest.raises(SystemExit, match="no record"):
        probe.command_supply(argparse.Namespace(out=str(out), kept=[0.6, 0.9]))


def test_supply_finds_a_middle_supply_of_a_linear_scale(tmp_path, capsys):
    out = tmp_path / "probe.json"
    out.write_text(json.dumps([record(vdd, 70.0, scale, {"0/rise": 1.0}) for vdd, scale in ((0.6, 3.0), (0.8, 2.0), (1.0, 1.0))]))
    probe.command_supply(argparse.Namespace(out=str(out), kept=[0.6, 1.0]))
    # the log of the scale is interpolated, so 0.8 V gets sqrt(3) instead of 2: a miss of 13.4% of each value
    delay = next(line for line in capsys.readouterr().out.splitlines() if "| delay |" in line)
    assert float(delay.split("|")[4]) == pytest.approx(abs(np.sqrt(3) - 2) / 2 / 0.05, rel=1e-3)


def test_a_garbled_record_fails(tmp_path):
    out = tmp_path / "probe.json"
    out.write_text("[{\"vdd\": 0.8}")
    with pytest.raises(json.JSONDecodeError):
        probe.command_slew_load(argparse.Namespace(out=str(out)))


def held_out(vdd, temp, scale, factor):
    found = record(vdd, temp, scale, {"0/rise": factor})
    found["grid"] = [[slew, load, {key: [value * factor for value in values] for key, values in figures.items()}]
                     for slew, load, figures in found["grid"]]
    return found


def test_predict_carries_a_plane_over_the_scale_exactly_and_reports_a_planted_miss(tmp_path, capsys):
    training = tmp_path / "training.json"
    held = tmp_path / "held.json"
    scales = {(0.6, 10.0): 8.0, (0.8, 10.0): 4.0, (1.0, 10.0): 2.0, (0.6, 70.0): 4.0, (0.8, 70.0): 2.0, (1.0, 70.0): 1.0}
    training.write_text(json.dumps([record(vdd, temp, scale, {"0/rise": 1.0}) for (vdd, temp), scale in scales.items()]))
    # at 0.8 V and 40 C the log of the scale is carried linearly in kelvin: 2 ** 1.5 between 4 and 2
    scale = 2 ** 1.5
    held.write_text(json.dumps([held_out(0.8, 40.0, scale, 1.0), held_out(0.8, 40.0, scale, 1.1)]))
    probe.command_predict(argparse.Namespace(training=str(training), held=str(held), temps=[10.0, 70.0], supplies=None, nodes=None))
    delay = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("| delay"))
    cells = [cell.strip() for cell in delay.split("|")]
    assert cells[2] == "34"
    assert float(cells[3]) == pytest.approx(0.1 / 1.1 / 0.05, abs=0.01)
    assert cells[4] == "17"


def test_predict_fails_on_a_supply_without_a_grid(tmp_path):
    training = tmp_path / "training.json"
    training.write_text(json.dumps([record(vdd, 10.0, 1.0, {"0/rise": 1.0}) for vdd in (0.6, 0.8)]))
    with pytest.raises(SystemExit, match="no grid"):
        probe.command_predict(argparse.Namespace(training=str(training), held=str(training), temps=[10.0], supplies=[0.6, 0.7], nodes=None))
