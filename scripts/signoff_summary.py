"""Per corner of one signoff run: the kit median figure and the arcs items passed, as a Markdown table.

Reads build/signoff/NAME/report.json as signoff wrote it and judges nothing itself.

    .venv/bin/python scripts/signoff_summary.py sky130-direct
"""

import collections
import json
import re
import sys
from pathlib import Path


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    name = sys.argv[1]
    path = Path("build/signoff") / name / "report.json"
    if not path.is_file():
        raise SystemExit(f"no {path}; run signoff run signoff/{name}.toml first")
    report = json.loads(path.read_text())
    medians = {}
    for key, value in report["figures"].items():
        match = re.fullmatch(r"kit_median_error_(.+)_plain_pct", key)
        if match:
            medians[match[1]] = value
    passed, total, cells = collections.Counter(), collections.Counter(), collections.defaultdict(set)
    for item in report["checks"]["arcs"]["items"]:
        parts = item["name"].split("/")
        if len(parts) < 3:
            continue
        cell, corner = parts[0], parts[1]
        total[corner] += 1
        passed[corner] += item["status"] == "pass"
        cells[corner].add(cell)
    print(f"{name}: verdict {report['verdict']}")
    print()
    print("| corner | cells judged | arcs items passed | kit median error (plain) |")
    print("|---|---|---|---|")
    for corner in sorted(set(total) | set(medians)):
        median = f"{medians[corner]:.1f}%" if corner in medians else "none"
        print(f"| {corner} | {len(cells[corner])} | {passed[corner]} of {total[corner]} | {median} |")


if __name__ == "__main__":
    main()
