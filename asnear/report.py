"""Short report of a run: direct tables and paper-bench delays, from the results under build/results."""

import json

from .paths import RESULTS


def table(headings, rows):
    lines = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    lines += ["| " + " | ".join(str(value) for value in row) + " |" for row in rows]
    return "\n".join(lines)


def direct_rows(results):
    rows = []
    for result in results:
        misses = " then ".join(f"{entry['worst']:.2f}" for entry in result["refinement"] if entry["kind"] == "measured")
        capacitance = ", ".join(f"{name} {farads * 1e15:.3g}" for name, farads in result["capacitance"].items())
        leakage = [watts for _, watts in result["leakage"]]
        rows.append([result["cell"], f"{result['process']} {result['vdd']:g} V {result['temp']:g} C",
                     f"{len(result['slews'])} x {len(result['loads'])}",
                     f"{result['slews'][0] * 1e12:.3g} to {result['slews'][-1] * 1e12:.4g}",
                     f"{result['loads'][0] * 1e15:.3g} to {result['loads'][-1] * 1e15:.4g}",
                     misses, capacitance, f"{min(leakage) * 1e12:.3g} to {max(leakage) * 1e12:.3g}",
                     result["decks"], result["reruns"], result["non_monotonic"],
                     f"{result['history_splits']} (worst {result['history_worst']:.2f})"])
    return rows


def paper_rows(rows):
    return [[row["cell"], row["corner"], row["arc"], row["edge"], f"{row['delay_ps']:.2f}", f"{row['slew_ps']:.2f}"] for row in rows]


def write(path):
    direct = [json.loads(found.read_text()) for found in sorted((RESULTS / "direct").glob("*/*/*.json"))]
    paper = [row for found in sorted((RESULTS / "paper").glob("*/*/*.json")) for row in json.loads(found.read_text())]
    if not direct and not paper:
        raise FileNotFoundError(f"no results under {RESULTS}")
    text = ["# asnear run report", ""]
    if direct:
        text += ["## Direct NLDM tables", "",
                 "Worst centre miss is bilinear interpolation against a run at each cell centre, as a share of the arc bound, per round of added points. "
                 "History splits count the table entries whose histories differ by more than the arc bound, with the largest spread as a share of it.", "",
                 table(["cell", "corner", "grid", "slew ps", "load fF", "worst centre miss", "pin capacitance fF", "leakage pW", "decks", "reruns",
                        "non-monotonic edges", "history splits"],
                       direct_rows(direct)), ""]
    if paper:
        text += ["## Paper bench, nominal", "", table(["cell", "corner", "arc", "output edge", "delay ps", "slew ps"], paper_rows(paper)), ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text))
    return path
