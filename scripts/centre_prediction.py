"""How well the predicted share of a cell centre foretells its simulated miss, over one cell's refinement.

Runs direct.characterise with its centre check recording the predicted share beside each simulated miss,
and prints, per band of predicted share, the simulated centres in it and the largest simulated miss, both
as shares of the arc bound. Uses the cache under ASNEAR_BUILD, so a cell already built costs seconds.

    .venv/bin/python scripts/centre_prediction.py sky130_fd_sc_hd__xor2_1 [--cores 2]
"""

import argparse
from pathlib import Path

from asnear import cells, direct, engine
from asnear import deck as decks
from asnear.direct import cell_shares
from asnear.kits import kit
import numpy as np

BANDS = (0.05, 0.1, 0.2, 0.3, 0.5, 1.0, np.inf)

ROWS = []
SIMULATED_MISS = direct.centre_miss


def recorded_miss(tables, slews, loads, centre, point, arcs):
    """direct.centre_miss, recording the predicted total share of the centre's cell beside the simulated miss."""
    miss = SIMULATED_MISS(tables, slews, loads, centre, point, arcs)
    i = next(i for i in range(len(slews) - 1) if (slews[i] + slews[i + 1]) / 2 == centre[0])
    j = next(j for j in range(len(loads) - 1) if (loads[j] + loads[j + 1]) / 2 == centre[1])
    _, _, total = cell_shares(tables, slews, loads)
    ROWS.append({"total": float(total[i, j]), "miss": float(miss)})
    return miss


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("--cores", type=int, default=2)
    arguments = parser.parse_args()
    cell = cells.cell(arguments.cell)
    info = kit(cell.kit)
    corner = info.nominal_corner
    direct.centre_miss = recorded_miss
    direct.characterise(cell, corner.process, decks.Condition(corner.vdd, corner.temp), arguments.cores,
                        Path("build/run/centre-prediction"), engine.cache_folder())
    print(f"{cell.name} {corner.name}: {len(ROWS)} simulated centres")
    print("predicted share (both axes, signed sum)   centres   largest simulated miss")
    low = 0.0
    for high in BANDS:
        inside = [row for row in ROWS if low <= row["total"] < high]
        worst = max((row["miss"] for row in inside), default=float("nan"))
        print(f"{low:.2f} to {high:.2f}   {len(inside)}   {worst:.3f}")
        low = high


if __name__ == "__main__":
    main()
