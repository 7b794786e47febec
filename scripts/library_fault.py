"""Times a library's small design with a fault put into a copy of the library, to show the timed-path gate catch it.

    .venv/bin/python scripts/library_fault.py swap KIT CORNER LIBRARY          rise and fall tables exchanged
    .venv/bin/python scripts/library_fault.py capacitance=F KIT CORNER LIBRARY every pin capacitance times F
"""

import re
import sys
from pathlib import Path

from asnear import corners, engine, timedpath
from asnear.paths import BUILD, RUN_FOLDER

SWAPS = {"cell_rise": "cell_fall", "cell_fall": "cell_rise", "rise_transition": "fall_transition",
         "fall_transition": "rise_transition"}
CAPACITANCE = re.compile(r"^(\s*(?:capacitance|rise_capacitance|fall_capacitance) : )([-0-9.eE+]+);$", re.M)


def swapped(text):
    """The library text with every delay and slew table's rise and fall exchanged."""
    changed = re.sub(r"\b(cell_rise|cell_fall|rise_transition|fall_transition) \(", lambda m: SWAPS[m[1]] + " (", text)
    if changed == text:
        raise SystemExit("no delay table found to swap")
    return changed


def scaled(text, factor):
    """The library text with every input pin capacitance multiplied by factor."""
    changed, count = CAPACITANCE.subn(lambda m: f"{m[1]}{float(m[2]) * factor:.10g};", text)
    if not count:
        raise SystemExit("no pin capacitance found to scale")
    return changed


def main():
    if len(sys.argv) != 5:
        raise SystemExit(__doc__)
    fault, kit_name, corner_name, source = sys.argv[1:]
    text = Path(source).read_text()
    if fault == "swap":
        text = swapped(text)
    elif fault.startswith("capacitance="):
        text = scaled(text, float(fault.split("=", 1)[1]))
    else:
        raise SystemExit(__doc__)
    corner = corners.parse(kit_name, corner_name)
    folder = BUILD / "faults" / fault / kit_name / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / Path(source).name
    copy.write_text(text)
    prepared = timedpath.prepare(kit_name, corner, copy, folder)
    results = engine.run([(circuit, [deck]) for circuit, deck in prepared.jobs], 2, RUN_FOLDER, engine.cache_folder())
    record = timedpath.finish(prepared, [result for (result,) in results])
    for entry in record["paths"]:
        print(f"{entry['start']} to {entry['end']}: OpenSTA {entry['sta_arrival_s'] * 1e12:.1f} ps, "
              f"ngspice {entry['spice_arrival_s'] * 1e12:.1f} ps, {entry['error'] * 100:+.1f}%")
    print("passed" if record["passed"] else f"failed: {record['error'] * 100:+.1f}% on the path from {record['worst_path']}")


if __name__ == "__main__":
    main()
