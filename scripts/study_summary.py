"""Study records per cell as Markdown: conditions reached, decks run, reruns and wall time.

Reads build/results/study/nSAMPLES/*/*/*.json and the 'step study' lines that asnear printed into the given logs
(make's output). A record without a step line in the logs counts no wall time, and the table says how many such.

    .venv/bin/python scripts/study_summary.py 200 LOG [LOG ...]
"""

import collections
import json
import re
import sys
from pathlib import Path

from asnear.cli import kit_cell
from asnear.corners import study

STEP = re.compile(r"^step study (\S+) (\S+): decks (\d+) run, (\d+) from the cache, .* ([0-9.]+) s wall$")


def main():
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    folder = Path("build/results/study") / f"n{sys.argv[1]}"
    records = {(path.stem, path.parent.name): json.loads(path.read_text()) for path in sorted(folder.glob("*/*/*.json"))}
    if not records:
        raise SystemExit(f"no records under {folder}")
    walls = {}
    for log in sys.argv[2:]:
        for line in Path(log).read_text().splitlines():
            match = STEP.match(line)
            if match:
                walls[(match[1], match[2])] = float(match[5])

    cells = collections.defaultdict(list)
    for (cell, corner), found in records.items():
        cells[cell].append((corner, found))
    print("| cell | conditions | summarised | decks run | reruns (samples) | wall (s) | records without a step line |")
    print("|---|---|---|---|---|---|---|")
    for cell in sorted(cells, key=lambda name: (kit_cell(name).kit, name)):
        wanted = len(study(kit_cell(cell).kit))
        entries = cells[cell]
        summarised = sum(found["status"] == "summarised" for _, found in entries)
        decks = sum(found["decks"]["run"] for _, found in entries if "decks" in found)
        reruns = sum(found.get("reruns", 0) for _, found in entries)
        samples = sum(found.get("rerun_samples", 0) for _, found in entries)
        timed = [walls[(cell, corner)] for corner, _ in entries if (cell, corner) in walls]
        print(f"| {cell} | {len(entries)} of {wanted} | {summarised} | {decks} | {reruns} ({samples}) | {sum(timed):.0f} | "
              f"{len(entries) - len(timed)} |")


if __name__ == "__main__":
    main()
