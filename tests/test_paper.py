import pytest

from asnear import cells, paper
from asnear.deck import Condition

from second import batch

# a second simulation of one arc as a plain batch deck, outside the engine and the sequence
SECOND = """* A to X rise with B low: xor2_1 in the paper bench
{header}
vsa sa 0 pwl(0 1.8 2n 1.8 {end:.6g} 0)
vsb sb 0 1.8
xia sa 0 0 vdd vdd a sky130_fd_sc_hd__inv_1
xib sb 0 0 vdd vdd b sky130_fd_sc_hd__inv_1
xdut a b 0 0 vdd vdd x sky130_fd_sc_hd__xor2_1
xload x 0 0 vdd vdd far sky130_fd_sc_hd__inv_4
.option method=gear reltol=1e-4
.tran 1p 6n
.meas tran delay trig v(a) val=0.9 rise=1 targ v(x) val=0.9 rise=1
.meas tran inslew trig v(a) val=0.36 rise=1 targ v(a) val=1.44 rise=1
.end
"""


def test_paper_delay_against_a_second_simulation(tmp_path):
    cell = cells.cell("sky130_fd_sc_hd__xor2_1")
    rows, _, _, source_slew, _ = paper.nominal(cell, "tt", Condition(1.8, 25), 1, tmp_path / "run", None)
    found = [row for row in rows if row.arc == "A->X when !B" and row.edge == "rise"]
    assert len(found) == 1

    # the paper bench's source ramp: 10 ps of 20-80 slew, so 16.7 ps rail to rail
    assert source_slew == pytest.approx(10e-12)
    second = batch(tmp_path, SECOND, end=2e-9 + 10e-12 / 0.6)
    assert found[0].delay == pytest.approx(second["delay"], rel=0.02)

    # The pin's slew depends on the history by up to 4% (45.7 and 47.4 ps after the walk's two histories), and the
    # second deck starts from the operating point, between them.
    assert found[0].input_slew == pytest.approx(second["inslew"], rel=0.03)

    # the other edge of the same arc is far from it, so a swapped edge would show
    other = next(row for row in rows if row.arc == "A->X when !B" and row.edge == "fall")
    assert abs(other.delay - second["delay"]) > 0.2 * second["delay"]
    assert abs(other.input_slew - second["inslew"]) > 0.2 * second["inslew"]
