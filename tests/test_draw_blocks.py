import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "draw_blocks.py"
spec = importlib.util.spec_from_file_location("draw_blocks", SCRIPT)
draw_blocks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(draw_blocks)


def record(delays, settled=None):
    return {"cell": "c", "corner": "tt_025C_0v60", "samples": len(delays), "settled": len(delays) if settled is None else settled,
            "arcs": [{"arc": "A->X", "edge": "fall", "delays_ps": list(delays)}]}


# reading the record
def test_delays_come_back_in_sample_order():
    assert list(draw_blocks.delays_of(record([3.0, 1.0, 2.0]), "A->X", "fall")) == [3.0, 1.0, 2.0]


@pytest.mark.parametrize("found, arc, words", [
    (record([1.0] * 20, settled=19), "A->X", "19 of 20 samples settled"),
    (record([1.0] * 20), "B->X", "0 entries for B->X fall"),
    ({**record([1.0] * 20), "arcs": [{"arc": "A->X", "edge": "fall", "delays_ps": [1.0] * 19}]}, "A->X", "no list of 20"),
    ({**record([1.0] * 20), "arcs": [{"arc": "A->X", "edge": "fall"}]}, "A->X", "no list of 20"),
])
def test_refused_records(found, arc, words):
    with pytest.raises(draw_blocks.BlockError, match=words):
        draw_blocks.delays_of(found, arc, "fall")


# blocks
def test_block_means_by_hand():
    delays = np.concatenate([np.linspace(90, 110, 10), np.linspace(190, 210, 10)])
    (first, mean, interval, ratio, _), (second, mean_two, _, _, _) = draw_blocks.blocks(delays, 10, seed=2)
    assert (first, second) == (0, 10)
    assert mean == pytest.approx(100.0) and mean_two == pytest.approx(200.0)
    assert interval[0] < 100 < interval[1]
    assert ratio == pytest.approx(np.std(np.linspace(90, 110, 10), ddof=1) / 100)


@pytest.mark.parametrize("size", [9, 21])
def test_block_sizes_past_the_limits_are_refused(size):
    with pytest.raises(draw_blocks.BlockError, match="does not fit 10 to 20"):
        draw_blocks.blocks(np.linspace(90, 110, 20), size, seed=2)


# shares of single devices
@pytest.mark.parametrize("names", [("XN0", "XP0"), ("XP0", "XN0")])
def test_shares_by_hand_in_both_orders(names):
    generator = np.random.default_rng(3)
    draws = {names[0]: generator.standard_normal(400), names[1]: generator.standard_normal(400)}
    # 5 ps per sigma on the first device, -2 ps on the second
    delays = 100 + 5 * draws[names[0]] - 2 * draws[names[1]]
    found = draw_blocks.shares(delays, draws, 100)
    slopes = {name: slope for name, slope, _, _ in found}
    assert slopes[names[0]] == pytest.approx(5.0) and slopes[names[1]] == pytest.approx(-2.0)
    for name, slope, draw, share in found:
        assert draw == pytest.approx(draws[name][:100].mean()) and share == pytest.approx(slope * draw)
    assert abs(found[0][3]) >= abs(found[1][3])
