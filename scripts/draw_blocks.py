"""Draw error of one Monte Carlo arc edge: its mean and sigma/mean in blocks of samples, and how much of each block's
mean the shifts of single transistors carry.

Reads the record of asnear montecarlo, whose delays are stored by sample index, and the same standard draws that
asnear.vth gives each transistor. The delay is fitted over all samples as a straight line in every transistor's draw,
and a block's share of a device is its slope times the block's mean draw.

    .venv/bin/python scripts/draw_blocks.py build/results/montecarlo/ihp-sg13g2/typ_0p45V_25C/sg13g2_xor2_1.json \
        "A->X when !B" fall --block 200
"""

import argparse
import json
from pathlib import Path

import numpy as np

from asnear import stats, vth
from asnear.cells import cell as kit_cell
from asnear.montecarlo import seed_of
from asnear.report import ps_text


class BlockError(Exception):
    pass


def delays_of(record, arc, edge):
    """The sample delays of one arc edge in ps, by sample index; a record with a lost sample cannot give them."""
    if record.get("settled") != record.get("samples"):
        raise BlockError(f"{record.get('settled')} of {record.get('samples')} samples settled; the delays cannot be "
                         "put back on their sample indices")
    found = [entry for entry in record.get("arcs", []) if entry.get("arc") == arc and entry.get("edge") == edge]
    if len(found) != 1:
        raise BlockError(f"the record has {len(found)} entries for {arc} {edge}")
    delays = found[0].get("delays_ps")
    if not isinstance(delays, list) or len(delays) != record["samples"]:
        raise BlockError(f"{arc} {edge} has no list of {record['samples']} sample delays; asnear montecarlo writes it")
    return np.asarray(delays, dtype=float)


def blocks(delays, size, seed):
    """[(first index, mean, mean interval, sigma/mean, its interval)] of each whole block of size samples."""
    if size < stats.LEAST_SAMPLES or size > delays.size:
        raise BlockError(f"a block of {size} samples does not fit {stats.LEAST_SAMPLES} to {delays.size}")
    rows = []
    for start in range(0, delays.size - size + 1, size):
        part = delays[start:start + size]
        means, ratios = stats.bootstrap(part, (stats.mean_of, stats.sigma_over_mean_of), seed + start)
        rows.append((start, float(part.mean()), means, float(part.std(ddof=1) / part.mean()), ratios))
    return rows


def shares(delays, draws, size):
    """Per device, from a least-squares line of delay in every device's draw: (slope in ps per sigma, the first
    block's mean draw, the ps of the first block's mean that it carries), largest share first."""
    names = sorted(draws)
    matrix = np.column_stack([np.ones(delays.size)] + [draws[name] for name in names])
    slopes = np.linalg.lstsq(matrix, delays, rcond=None)[0][1:]
    found = [(name, float(slope), float(draws[name][:size].mean()), float(slope * draws[name][:size].mean()))
             for name, slope in zip(names, slopes)]
    return sorted(found, key=lambda row: -abs(row[3]))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("record", type=Path)
    parser.add_argument("arc")
    parser.add_argument("edge", choices=("rise", "fall"))
    parser.add_argument("--block", type=int, default=200)
    arguments = parser.parse_args()

    record = json.loads(arguments.record.read_text())
    cell = kit_cell(record["cell"])
    delays = delays_of(record, arguments.arc, arguments.edge)
    seed = seed_of(cell.kit, cell.name, record["corner"], arguments.arc, arguments.edge, "blocks")

    print(f"{cell.name} {record['corner']} {arguments.arc} {arguments.edge}, {delays.size} samples")
    print("| samples | mean | sigma/mean |")
    print("|---|---|---|")
    for start, mean, (low, high), ratio, (ratio_low, ratio_high) in blocks(delays, arguments.block, seed):
        print(f"| {start} to {start + arguments.block - 1} | {ps_text(mean)} [{ps_text(low)}, {ps_text(high)}] | "
              f"{ratio:.4f} [{ratio_low:.4f}, {ratio_high:.4f}] |")
    (low, high), (ratio_low, ratio_high) = stats.bootstrap(delays, (stats.mean_of, stats.sigma_over_mean_of), seed)
    print(f"| all | {ps_text(delays.mean())} [{ps_text(low)}, {ps_text(high)}] | "
          f"{delays.std(ddof=1) / delays.mean():.4f} [{ratio_low:.4f}, {ratio_high:.4f}] |")

    draws = {device.name: np.array([vth.draw(cell.kit, cell.name, device.name, index) for index in range(delays.size)])
             for device in cell.transistors}
    error = delays[:arguments.block].mean() - delays.mean()
    print(f"\nfirst block's mean less the mean of all: {ps_text(error)}; standard error of a {arguments.block}-sample "
          f"mean: {ps_text(delays.std(ddof=1) / np.sqrt(arguments.block))}")
    print("| device | slope per sigma | first block's mean draw | its share of the first block's mean |")
    print("|---|---|---|---|")
    for name, slope, draw, share in shares(delays, draws, arguments.block):
        print(f"| {name} | {ps_text(slope)} | {draw:+.3f} | {ps_text(share)} |")


if __name__ == "__main__":
    try:
        main()
    except BlockError as error:
        raise SystemExit(f"draw_blocks: {error}") from None
