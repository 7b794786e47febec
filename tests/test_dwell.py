import math

import pytest

from asnear import cells, direct, paper
from asnear.deck import Condition
from asnear.kits import kit

from second import ihp_batch

# IHP xor2_1 at 0.45 V and 25 C in the paper bench: A falls with B low. While A is high, net6 between the series
# pull-ups XP0 and XP1 discharges through XP1 towards net1, ever more slowly, and the falling A must charge it again.
XOR_DECK = """* IHP xor2_1: A falls with B low after a hold of its start vector
{header}
.include {spice}
vdd vdd 0 0.45
vsa sa 0 pwl({source})
vsb sb 0 0.45
xia a sa vdd 0 sg13g2_inv_1
xib b sb vdd 0 sg13g2_inv_1
xdut x a b vdd 0 sg13g2_xor2_1
xload far x vdd 0 sg13g2_inv_4
.option method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17
.tran {step} {stop}
.meas tran delay trig v(a) val=0.225 fall=1 td={edge} targ v(x) val=0.225 fall=1 td={edge}
.meas tran node find v(xdut.net6) at={edge}
.end
"""

# IHP mux2_1 at 0.45 V and 25 C in the table bench, 2.61 ns slew into 10.8 fF: A0 rises with A1 high and S low. While
# A1 is high, net3 between XN3 and XN4 follows net6 up through XN3 in subthreshold, and the falling net6 must discharge it.
MUX_DECK = """* IHP mux2_1: A0 rises with A1 high and S low after a hold of its start vector
{header}
.include {spice}
vdd vdd 0 0.45
va0 a0 0 pwl(0 0 {edge} 0 {edge_end} 0.45)
va1 a1 0 pwl({a1})
vs s 0 0
xdut x a0 a1 s vdd 0 sg13g2_mux2_1
cload x 0 10.8f
.option method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17
.tran {step} {stop}
.meas tran slew trig v(x) val=0.09 rise=1 td={edge} targ v(x) val=0.36 rise=1 td={edge}
.meas tran node find v(xdut.net3) at={edge}
.end
"""

SOURCE_RAMP = 16.716e-12 / 0.6
OLD_STEP = 64e-9  # the paper bench's step at typ_0p45V_25C before the dwell rule
MUX_SLEW, MUX_LOAD = 2.61e-9, 10.8e-15
MUX_HOLDS = (182e-9, 730e-9, 2.9e-6)


def xor_second(folder, hold):
    """(delay, net6 at the edge): the A fall after A rose from the operating point of A and B low, held for hold; None
    holds from the operating point of the start vector."""
    if hold is None:
        edge, source = 10e-9, f"0 0 10n 0 {10e-9 + SOURCE_RAMP:.9g} 0.45"
    else:
        rose = 10e-9
        edge = rose + hold
        source = f"0 0.45 {rose:.9g} 0.45 {rose + SOURCE_RAMP:.9g} 0 {edge:.9g} 0 {edge + SOURCE_RAMP:.9g} 0.45"
    stop = edge + 100e-9
    found = ihp_batch(folder, XOR_DECK, source=source, edge=f"{edge:.9g}", step=f"{stop / 4000:.4g}", stop=f"{stop:.9g}")
    return found["delay"], found["node"]


def mux_second(folder, hold):
    """(rise slew, net3 at the edge): the A0 rise after A1 rose with A0 and S low, held for hold; None holds from the
    operating point of the start vector."""
    ramp = MUX_SLEW / 0.6
    if hold is None:
        edge, a1 = 10e-9, "0 0.45"
    else:
        edge, a1 = 10e-9 + ramp + hold, f"0 0 10n 0 {10e-9 + ramp:.9g} 0.45"
    stop = edge + 400e-9
    found = ihp_batch(folder, MUX_DECK, edge=f"{edge:.9g}", edge_end=f"{edge + ramp:.9g}", a1=a1, step=f"{stop / 2000:.4g}",
                      stop=f"{stop:.9g}")
    return found["slew"], found["node"]


@pytest.fixture(scope="module")
def xor_holds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("xor")
    return {factor: xor_second(folder, None if factor is None else factor * OLD_STEP) for factor in (1, 2, 4, 8, None)}


@pytest.fixture(scope="module")
def mux_holds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mux")
    return {hold: mux_second(folder, hold) for hold in (*MUX_HOLDS, None)}


# the cases, by second simulation
def test_ihp_xor2_fall_slows_as_its_start_vector_holds(xor_holds):
    delays = [xor_holds[factor][0] for factor in (1, 2, 4, 8, None)]
    nodes = [xor_holds[factor][1] for factor in (1, 2, 4, 8, None)]
    assert all(later > earlier for earlier, later in zip(delays, delays[1:]))
    assert all(later < earlier for earlier, later in zip(nodes, nodes[1:]))

    # 8577 ps after 64 ns and 8784 ps from the operating point, 0.48 of the bound apart, with net6 from 0.20 to 0.08 V
    assert delays[0] == pytest.approx(8577e-12, rel=0.01) and delays[-1] == pytest.approx(8784e-12, rel=0.01)
    assert (delays[-1] - delays[0]) / direct.bound(delays[-1]) > 0.4
    assert nodes[0] == pytest.approx(0.200, abs=0.01) and nodes[-1] == pytest.approx(0.083, abs=0.01)


def test_ihp_mux2_slew_grows_as_its_start_vector_holds(mux_holds):
    slews = [mux_holds[hold][0] for hold in (*MUX_HOLDS, None)]
    nodes = [mux_holds[hold][1] for hold in (*MUX_HOLDS, None)]
    assert all(later > earlier for earlier, later in zip(slews, slews[1:]))
    assert all(later > earlier for earlier, later in zip(nodes, nodes[1:]))

    # 3618 ps after 182 ns, 3822 ps from the operating point; net3 from 0.27 to 0.37 V
    assert slews[0] == pytest.approx(3618e-12, rel=0.01) and slews[-1] == pytest.approx(3822e-12, rel=0.01)
    assert nodes[0] == pytest.approx(0.269, abs=0.01) and nodes[-1] == pytest.approx(0.369, abs=0.01)


@pytest.fixture(scope="module")
def ihp_xor2(tmp_path_factory):
    folder = tmp_path_factory.mktemp("walk")
    cell = cells.cell("sg13g2_xor2_1")
    return cell, paper.nominal(cell, "tt", Condition(0.45, 25), 2, folder, folder / "cache"), folder


# the rule on both cases
def test_paper_bench_step_meets_the_rule_on_the_ihp_xor2(ihp_xor2, xor_holds):
    cell, found, _ = ihp_xor2

    # the old step missed the rule, the chosen one meets it
    assert found.dwell[0] >= direct.DWELL_SHARE > found.dwell[-1]
    assert found.period >= 16 * OLD_STEP
    row = next(row for row in found.rows if (row.arc, row.edge) == ("A->X when !B", "fall"))
    limit = xor_holds[None][0]
    assert abs(row.delay - limit) < direct.DWELL_SHARE * direct.bound(limit)


def test_start_from_the_operating_point_against_a_second_simulation(ihp_xor2, xor_holds):
    cell, found, folder = ihp_xor2
    rows = paper.from_operating_point(cell, "tt", Condition(0.45, 25), found, 2, folder, folder / "cache")
    assert len(rows) == 8 and len({(row.arc, row.edge) for row in rows}) == 8
    row = next(row for row in rows if (row.arc, row.edge) == ("A->X when !B", "fall"))
    assert row.delay == pytest.approx(xor_holds[None][0], rel=0.01)

    # the other edge of the arc lies outside that tolerance, so a swap would show
    other = next(row for row in rows if (row.arc, row.edge) == ("A->X when !B", "rise"))
    assert abs(other.delay - xor_holds[None][0]) > 0.01 * xor_holds[None][0]


ENDLESS_HOLD = ("the dwell rule bounds the move per doubling, not the distance to an endless hold. At 0.45 V the walk's "
                "A to X fall with B high lies 0.11 of the bound below its start from the operating point at the rule's "
                "2.05 us step, and at 1.80 V sky130 xor2_1 has four edges 0.16 to 0.22 of the bound below theirs, where "
                "the creep lasts milliseconds (design review D1)")


@pytest.mark.xfail(strict=True, reason=ENDLESS_HOLD)
@pytest.mark.parametrize("name, vdd", [("sg13g2_xor2_1", 0.45), ("sky130_fd_sc_hd__xor2_1", 1.80)])
def test_walk_is_no_faster_than_an_endless_hold(ihp_xor2, tmp_path, name, vdd):
    cell, found, folder = ihp_xor2
    condition = Condition(vdd, 25)
    if name != cell.name:
        cell, folder = cells.cell(name), tmp_path
        found = paper.nominal(cell, "tt", condition, 2, folder, folder / "cache")
    walk = paper.edge_values(found.rows)
    for row in paper.from_operating_point(cell, "tt", condition, found, 2, folder, folder / "cache"):
        assert row.delay - walk[(row.arc, row.edge)][0] < direct.DWELL_SHARE * direct.bound(row.delay), (row.arc, row.edge)


def test_table_step_meets_the_rule_on_the_ihp_mux2(tmp_path, mux_holds):
    cell = cells.cell("sg13g2_mux2_1")
    bench = direct.Bench(cell, "tt", Condition(0.45, 25), kit(cell.kit).header(), 2, tmp_path, tmp_path / "cache")
    point = (MUX_SLEW, MUX_LOAD)
    points, settle, moves = direct.dwell(bench, [point], MUX_HOLDS[0])
    assert moves[0] >= direct.DWELL_SHARE > moves[-1]
    assert settle >= 4 * MUX_HOLDS[0]

    # the table's rise slew of A0 to X when A1&!S, against the second simulation after the same hold
    number = next(number for number, arc in enumerate(bench.arcs) if arc.name == "A0->X when A1&!S")
    slew = points[point].edges[(number, True)].slew
    held = mux_second(tmp_path, settle)[0]
    assert slew == pytest.approx(held, rel=0.01)
    assert slew < mux_holds[None][0]


# the rule's own arithmetic
def test_hold_move_takes_the_larger_move_in_either_order():
    one = direct.hold_move({"a": (1e-9, 1e-9), "b": (1e-9, 1e-9)}, {"a": (1.002e-9, 1e-9), "b": (1.004e-9, 1e-9)})
    other = direct.hold_move({"a": (1e-9, 1e-9), "b": (1e-9, 1e-9)}, {"a": (1.004e-9, 1e-9), "b": (1.002e-9, 1e-9)})
    assert one == other == pytest.approx(4e-12 / direct.bound(1.004e-9))


def test_hold_move_counts_falls_and_slews():
    assert direct.hold_move({"a": (1e-9, 2e-9)}, {"a": (1e-9, 1.99e-9)}) == pytest.approx(0.01e-9 / direct.bound(1.99e-9))
    assert direct.hold_move({"a": (1e-9, 1e-9)}, {"a": (0.995e-9, 1e-9)}) == pytest.approx(0.005e-9 / direct.bound(0.995e-9))


def test_hold_move_uses_the_two_picosecond_floor():
    assert direct.hold_move({"a": (10e-12, 5e-12)}, {"a": (10.1e-12, 5e-12)}) == pytest.approx(0.1 / 2)


@pytest.mark.parametrize("short, long", [
    ({"a": (1e-9, 1e-9)}, {"b": (1e-9, 1e-9)}),
    ({"a": (1e-9, 1e-9)}, {"a": (1e-9, 1e-9), "b": (1e-9, 1e-9)}),
    ({}, {}),
    ({"a": (1e-9, math.nan)}, {"a": (1e-9, 1e-9)}),
    ({"a": (1e-9, 1e-9)}, {"a": (math.inf, 1e-9)}),
    ({"a": (1e-9,)}, {"a": (1e-9, 1e-9)}),
])
def test_hold_move_refuses_unequal_or_garbled_edges(short, long):
    with pytest.raises((direct.DirectError, ValueError)):
        direct.hold_move(short, long)


class CreepingBench:
    """A stand-in bench whose one edge slows as the settle time doubles, by first_move of the 2 ps bound at the first
    doubling and by half as much at each one after."""

    def __init__(self, first_move, settle, creeping=None):
        self.cell = cells.cell("sky130_fd_sc_hd__xor2_1")
        self.first_move, self.settle, self.creeping = first_move, settle, creeping
        self.calls = []

    def delay(self, settle):
        doublings = round(math.log2(settle / self.settle))
        return 20e-12 + 2e-12 * 2 * self.first_move * (1 - 0.5 ** doublings)

    def run(self, points, settle):
        self.calls.append(settle)
        found = {}
        for point in points:
            creeps = self.creeping is None or point in self.creeping
            edge = direct.Edge(self.delay(settle) if creeps else 20e-12, 1e-9, 0.0)
            found[point] = direct.Point({(0, True): edge}, {}, settle, 0)
        return found


@pytest.mark.parametrize("first_move, doublings", [(0.0999, 0), (0.1001, 1), (0.39, 2), (0.41, 3)])
def test_dwell_doubles_until_the_move_is_below_a_tenth(first_move, doublings):
    bench = CreepingBench(first_move, 1e-6)
    _, settle, moves = direct.dwell(bench, [(1e-9, 1e-15)], 1e-6)
    assert settle == pytest.approx(1e-6 * 2 ** doublings)
    assert len(moves) == doublings + 1 and moves[-1] < direct.DWELL_SHARE <= max(moves[:-1], default=1)


def test_dwell_that_never_settles_fails(monkeypatch):
    bench = CreepingBench(0.5, 1e-6)
    monkeypatch.setattr(bench, "delay", lambda settle: 20e-12 + 0.3e-12 * math.log2(settle / 1e-6))
    with pytest.raises(direct.DirectError, match="still moves"):
        direct.dwell(bench, [(1e-9, 1e-15)], 1e-6)
    assert len(bench.calls) == direct.DWELL_DOUBLINGS + 1


SLEWS, LOADS = (1e-9, 2e-9, 4e-9, 8e-9, 16e-9), (1e-15, 3e-15, 9e-15, 27e-15, 81e-15)


def test_dwell_probes_take_the_middles_of_the_first_grid():
    probes = direct.dwell_probes(SLEWS, LOADS)
    assert len(probes) == len(set(probes)) == 9
    assert {(1e-9, 9e-15), (4e-9, 9e-15), (16e-9, 9e-15), (4e-9, 1e-15), (16e-9, 81e-15)} <= set(probes)


@pytest.mark.parametrize("creeping", [(4e-9, 9e-15), (1e-9, 9e-15), (16e-9, 81e-15)])
def test_dwell_finds_a_creep_at_one_probe_only(creeping):
    bench = CreepingBench(0.39, 1e-6, {creeping})
    _, settle, moves = direct.dwell(bench, direct.dwell_probes(SLEWS, LOADS), 1e-6)
    assert settle == pytest.approx(4e-6) and moves[0] == pytest.approx(0.39)

