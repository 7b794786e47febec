"""Times a library's small design with its rise and fall tables swapped, to show the timed-path gate catch it.

    .venv/bin/python scripts/swapped_edges.py KIT CORNER LIBRARY
"""

import re
import sys
from pathlib import Path

from asnear import corners, engine, timedpath
from asnear.paths import BUILD, RUN_FOLDER

SWAPS = {"cell_rise": "cell_fall", "cell_fall": "cell_rise", "rise_transition": "fall_transition",
         "fall_transition": "rise_transition"}


def swapped(text):
    """The library text with every delay and slew table's rise and fall exchanged."""
    changed = re.sub(r"\b(cell_rise|cell_fall|rise_transition|fall_transition) \(", lambda m: SWAPS[m[1]] + " (", text)
    if changed == text:
        raise SystemExit("no delay table found to swap")
    return changed


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    kit_name, corner_name, source = sys.argv[1:]
    corner = corners.parse(kit_name, corner_name)
    folder = BUILD / "swapped" / kit_name / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / Path(source).name
    copy.write_text(swapped(Path(source).read_text()))
    prepared = timedpath.prepare(kit_name, corner, copy, folder)
    results = engine.run([(circuit, [deck]) for circuit, deck in prepared.jobs], 2, RUN_FOLDER, engine.cache_folder())
    record = timedpath.finish(prepared, [result for (result,) in results])
    for entry in record["paths"]:
        print(f"{entry['start']} to {entry['end']}: OpenSTA {entry['sta_arrival_s'] * 1e12:.1f} ps, "
              f"ngspice {entry['spice_arrival_s'] * 1e12:.1f} ps, {entry['error'] * 100:+.1f}%")
    print("passed" if record["passed"] else f"failed: {record['error'] * 100:+.1f}% on the path from {record['worst_path']}")


if __name__ == "__main__":
    main()
