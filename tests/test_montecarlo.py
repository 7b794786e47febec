import numpy as np
import pytest

from asnear import cells, montecarlo
from asnear import deck as decks
from asnear.arcs import arcs
from asnear.kits import kit

from test_measure import fake_run


@pytest.fixture
def bench(monkeypatch):
    """The xor2_1 paper bench with its nominal run, loaded delvto and engine stood in; sample 1 needs a long step."""
    cell = cells.cell("sky130_fd_sc_hd__xor2_1")
    header = kit("sky130").header()
    steps = decks.sequence(cell, arcs(cell))
    monkeypatch.setattr(montecarlo.paper, "nominal", lambda *args: montecarlo.paper.Nominal([], 1e-9, 0, 10e-12, (0.0,)))
    monkeypatch.setattr(montecarlo.vth, "loaded", lambda *args: {"X0": ("m.xdut.x0.m", 0.01)})
    monkeypatch.setattr(montecarlo.vth, "extract_gains", lambda *args: None)
    monkeypatch.setattr(montecarlo.vth, "alters", lambda loaded, shifts, cell, process, temp: (("m.xdut.x0.m", "delvto", 0.01 + shifts["X0"]),))
    seen = []

    def run(jobs, cores, folder, cache):
        (circuit, batch), = jobs
        results = []
        for deck in batch:
            shift = dict((device, value) for device, _, value in deck.alters)["m.xdut.x0.m"] - 0.01
            stop = float(next(command for command in deck.commands if command.startswith("tran")).split()[2])
            timing = decks.Timing(stop / len(steps), {index: decks.ramp(header, 10e-12, True) for index in range(1, len(steps))})
            seen.append((round(shift, 6), timing.period))
            late = {}
            if timing.period < needed.get(round(shift, 6), 0) * (1 - 1e-9):
                late = {f"lvl_{index}_x": 0.9 for index, step in enumerate(steps) if step.arc is not None}
            results.append(fake_run(cell, steps, timing, header, 1.8, 5e-15, change=late))
        return [results]

    needed = {}
    monkeypatch.setattr(montecarlo.engine, "run", run)
    return cell, needed, seen


def test_slow_sample_reruns_with_doubled_steps(bench):
    cell, needed, seen = bench
    # the sample of shift 0.1 V settles only at four times the nominal step
    needed[0.1] = 4e-9
    outcome = montecarlo.run(cell, "tt", decks.Condition(1.8, 25), 3, shifts=lambda index: {"X0": 0.05 * index})
    assert sorted(outcome.rows) == [0, 1, 2]
    assert outcome.reruns == {0: 0, 1: 0, 2: 2}
    assert [period for shift, period in seen if shift == 0.1] == pytest.approx([1e-9, 2e-9, 4e-9])
    assert outcome.failed == {} and outcome.unsettled == {}


def test_wrong_level_after_three_reruns_is_a_functional_failure(bench):
    cell, needed, seen = bench
    needed[0.05] = 16e-9
    outcome = montecarlo.run(cell, "tt", decks.Condition(1.8, 25), 2, shifts=lambda index: {"X0": 0.05 * index})
    assert sorted(outcome.rows) == [0] and list(outcome.failed) == [1]
    assert [period for shift, period in seen if shift == 0.05] == pytest.approx([1e-9, 2e-9, 4e-9, 8e-9])


def test_table_refuses_no_settled_sample():
    cell = cells.cell("sky130_fd_sc_hd__xor2_1")
    with pytest.raises(montecarlo.DirectError, match="no sample settled"):
        montecarlo.table(cell, "tt_025C_1v80", montecarlo.Outcome({}, {}, {1: "X not at its level"}, {}, 1e-9, 1e-11))


def test_seeds_differ_by_arc_and_repeat():
    assert montecarlo.seed_of("sky130", "c", "A->X", "rise") == montecarlo.seed_of("sky130", "c", "A->X", "rise")
    assert montecarlo.seed_of("sky130", "c", "A->X", "rise") != montecarlo.seed_of("sky130", "c", "A->X", "fall")


@pytest.mark.xfail(strict=True, reason="now that the shift is divided by the pfet's gain, 4 sigma of larger |Vth| on all five "
                                       "pull-ups needs four doublings of the step period at 0.60 V, and montecarlo.RERUNS "
                                       "allows three")
def test_slowest_pull_up_settles_with_a_rerun(tmp_path):
    # every pull-up PFET of sky130 xor2_1 at 4 sigma of larger |Vth| at 0.60 V and 25 C
    cell = cells.cell("sky130_fd_sc_hd__xor2_1")
    pull_up = {device.name: 4 * montecarlo.vth.sigma("sky130", device) for device in cell.transistors if device.kind == "pmos"}
    assert len(pull_up) == 5
    slow = montecarlo.run(cell, "tt", decks.Condition(0.6, 25), 1, 1, tmp_path, None, shifts=lambda index: pull_up)
    nominal = montecarlo.run(cell, "tt", decks.Condition(0.6, 25), 1, 1, tmp_path, None, shifts=lambda index: {})
    assert slow.failed == {} and slow.unsettled == {}
    assert slow.reruns[0] >= 1
    rises = {row.arc: row.delay for row in slow.rows[0] if row.edge == "rise"}
    assert all(rises[arc] > 1.5 * delay for arc, delay in ((row.arc, row.delay) for row in nominal.rows[0] if row.edge == "rise"))


def test_sigma_over_mean_against_two_device_sensitivities(tmp_path):
    # only X4 (pull-up, gate A) and X8 (output pull-up) vary, so the spread of A to X rise with B low follows
    # from their two sensitivities: sigma = sqrt((d+ - d-)^2 / 4 summed over both), each from one sigma either way
    cell = cells.cell("sky130_fd_sc_hd__xor2_1")
    condition = decks.Condition(1.8, 25)
    chosen = {device.name: montecarlo.vth.sigma("sky130", device) for device in cell.transistors if device.name in ("X4", "X8")}

    def delay(outcome, index=0):
        return next(row.delay for row in outcome.rows[index] if row.arc == "A->X when !B" and row.edge == "rise")

    nominal = delay(montecarlo.run(cell, "tt", condition, 1, 2, tmp_path, tmp_path / "cache", shifts=lambda index: {}))
    squares = 0.0
    for name, sigma in chosen.items():
        plus, minus = (delay(montecarlo.run(cell, "tt", condition, 1, 2, tmp_path, tmp_path / "cache", shifts=lambda index: {name: sign * sigma}))
                       for sign in (1, -1))
        squares += ((plus - minus) / 2) ** 2
    hand = squares ** 0.5 / nominal

    samples = montecarlo.run(cell, "tt", condition, 60, 2, tmp_path, tmp_path / "cache",
                             shifts=lambda index: {name: montecarlo.vth.shifts(cell, index)[name] for name in chosen})
    delays = np.array([delay(samples, index) for index in range(60)])
    drawn = np.std(delays, ddof=1) / np.mean(delays)
    assert hand > 0.005
    assert 0.7 < drawn / hand < 1.4, (drawn, hand)
