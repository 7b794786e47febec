"""Direct tables of one kit, cell by corner, as Markdown: index size and the last simulated worst centre miss, then
the table's settle time with the number of times the dwell rule doubled it.

Reads build/results/direct/KIT/*/*.json. A cell and corner with no result is shown as 'none'.

    .venv/bin/python scripts/direct_summary.py sky130
"""

import json
import sys
from pathlib import Path

from asnear.report import ps_text


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    folder = Path("build/results/direct") / sys.argv[1]
    found = {(path.stem, path.parent.name): json.loads(path.read_text()) for path in sorted(folder.glob("*/*.json"))}
    if not found:
        raise SystemExit(f"no results under {folder}")
    cells = sorted({cell for cell, _ in found})
    corners = sorted({corner for _, corner in found})
    table(found, cells, corners, index_entry)
    print()
    table(found, cells, corners, dwell_entry)
    lengthened = sum(len(result["dwell"]) > 1 for result in found.values())
    print(f"\nThe dwell rule doubled the settle time at {lengthened} of {len(found)} cells and corners.")


def index_entry(result):
    measured = [entry for entry in result["refinement"] if entry["kind"] == "measured"]
    return f"{len(result['slews'])}x{len(result['loads'])}, {measured[-1]['worst']:.2f}"


def dwell_entry(result):
    """Settle time and its doublings: the rule compares once per doubling and once more at the settle time it keeps."""
    return f"{ps_text(result['settle_s'] * 1e12)} ({len(result['dwell']) - 1})"


def table(found, cells, corners, entry):
    print("| cell | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for cell in cells:
        result = [found.get((cell, corner)) for corner in corners]
        print(f"| {cell} | " + " | ".join("none" if one is None else entry(one) for one in result) + " |")


if __name__ == "__main__":
    main()
