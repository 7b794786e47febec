"""Direct tables of one kit, cell by corner, as Markdown: index size and the last simulated worst centre miss.

Reads build/results/direct/KIT/*/*.json. A cell and corner with no result is shown as 'none'.

    .venv/bin/python scripts/direct_summary.py sky130
"""

import json
import sys
from pathlib import Path


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    folder = Path("build/results/direct") / sys.argv[1]
    found = {(path.stem, path.parent.name): json.loads(path.read_text()) for path in sorted(folder.glob("*/*.json"))}
    if not found:
        raise SystemExit(f"no results under {folder}")
    cells = sorted({cell for cell, _ in found})
    corners = sorted({corner for _, corner in found})
    print("| cell | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for cell in cells:
        entries = []
        for corner in corners:
            result = found.get((cell, corner))
            if result is None:
                entries.append("none")
                continue
            measured = [entry for entry in result["refinement"] if entry["kind"] == "measured"]
            entries.append(f"{len(result['slews'])}x{len(result['loads'])}, {measured[-1]['worst']:.2f}")
        print(f"| {cell} | " + " | ".join(entries) + " |")


if __name__ == "__main__":
    main()
