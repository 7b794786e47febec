"""Cost of the direct tables of one cell at its nominal corner: an older commit against this tree, side by side."""

import argparse
import json
import os
import resource
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("sky130_fd_sc_hd__xor2_1", "sg13g2_xor2_1")

# One table deck at the middle of the first grid, with its time points counted, in the tree on PYTHONPATH.
PROBE = """
import importlib.util, json, sys
from pathlib import Path
from asnear import cells, direct, engine
from asnear import deck as decks
from asnear.kits import kit
if len(sys.argv) > 4:
    spec = importlib.util.spec_from_file_location("asnear.older_deck", sys.argv[4])
    older = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(older)
    decks.sequence = lambda cell, arcs: [decks.Step(step.levels, step.moved, step.arc) for step in older.sequence(cell, arcs)]
cell = cells.cell(sys.argv[1])
info = kit(cell.kit)
corner = info.nominal_corner
bench = direct.Bench(cell, corner.process, decks.Condition(corner.vdd, corner.temp), info.header(), 1, Path(sys.argv[2]), None)
result = json.loads(Path(sys.argv[3]).read_text())
slew, load = result["slews"][len(result["slews"]) // 2], result["loads"][len(result["loads"]) // 2]
deck, timing = decks.table_deck(cell, bench.steps, bench.condition, slew, load, bench.period(slew, 20e-9), info.header())
deck = engine.Deck(deck.commands + ("let points = length(time)",), deck.values + ("points",), deck.alters)
(found,), = engine.run([(bench.circuit, [deck])], 1, Path(sys.argv[2]), None)
print(json.dumps({"points": found.values["points"], "steps": len(bench.steps) - 1, "slew": slew, "load": load}))
"""

# The walk of one history per arc edge, taken from the older tree, in place of this tree's.
SINGLE_HISTORY = """
import importlib.util, sys
from asnear import deck, cli
spec = importlib.util.spec_from_file_location("asnear.older_deck", sys.argv.pop(1))
older = importlib.util.module_from_spec(spec)
spec.loader.exec_module(older)
deck.sequence = lambda cell, arcs: [deck.Step(step.levels, step.moved, step.arc) for step in older.sequence(cell, arcs)]
sys.exit(cli.main(sys.argv[1:]))
"""


def run(tree, name, folder, cores, code=None, prefix=()):
    """(CPU seconds of the run and of every process it waited for, wall seconds, results path)."""
    environment = dict(os.environ, PYTHONPATH=str(tree), ASNEAR_BUILD=str(folder / "build"), ASNEAR_CACHE=str(folder / "cache"))
    command = [sys.executable, "-c", code or "import sys; from asnear import cli; sys.exit(cli.main())", *prefix,
               "--cores", str(cores), "direct", name]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    wall = time.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        raise SystemExit(f"{tree} failed on {name}:\n{done.stdout[-3000:]}{done.stderr[-3000:]}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    found = list((folder / "build" / "results" / "direct").glob(f"*/*/{name}.json"))
    if len(found) != 1:
        raise SystemExit(f"{tree}: no results of {name} under {folder}")
    return cpu, wall, found[0]


def probe(tree, name, folder, results, prefix=()):
    environment = dict(os.environ, PYTHONPATH=str(tree), ASNEAR_BUILD=str(folder / "probe"))
    done = subprocess.run([sys.executable, "-c", PROBE, name, str(folder / "probe"), str(results), *prefix], cwd=folder,
                          env=environment, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"probe in {tree} failed:\n{done.stderr[-3000:]}")
    return json.loads(done.stdout.strip().splitlines()[-1])


def measure(label, tree, name, scratch, cores=1, code=None, prefix=()):
    folder = Path(tempfile.mkdtemp(prefix=label.replace(" ", "-").replace(",", "") + "-", dir=scratch))
    cpu, wall, path = run(tree, name, folder, cores, code, prefix)
    result = json.loads(path.read_text())
    sample = probe(tree, name, folder, path, prefix)
    # older results count fresh decks as one number, newer ones by kind
    decks = result["decks"]["run"] if isinstance(result["decks"], dict) else result["decks"]
    row = {"label": label, "cell": name, "cores": cores, "cpu_s": round(cpu, 1), "wall_s": round(wall, 1),
           "decks": decks, "grid": f"{len(result['slews'])} x {len(result['loads'])}",
           "points_per_deck": int(sample["points"]), "steps": sample["steps"]}
    print(json.dumps(row), flush=True)
    return row


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--old", default="3e09ef7", help="older commit to compare with")
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--scratch", default=tempfile.gettempdir())
    parser.add_argument("--out", default=str(ROOT / "build" / "cost.json"))
    arguments = parser.parse_args()

    scratch = Path(tempfile.mkdtemp(prefix="asnear-cost-", dir=arguments.scratch))
    older = scratch / "older"
    subprocess.run(["git", "-C", str(ROOT), "worktree", "add", "--detach", str(older), arguments.old], check=True,
                   capture_output=True)
    rows = []
    try:
        for name in arguments.cells:
            rows.append(measure("old", older, name, scratch))
            rows.append(measure("new", ROOT, name, scratch))
            rows.append(measure("new, one history", ROOT, name, scratch, code=SINGLE_HISTORY,
                                prefix=(str(older / "asnear" / "deck.py"),)))
            rows.append(measure("new", ROOT, name, scratch, cores=2))
    finally:
        subprocess.run(["git", "-C", str(ROOT), "worktree", "remove", "--force", str(older)], capture_output=True)
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(json.dumps(rows, indent=1))

    print("| cell | run | cores | CPU s | wall s | decks | grid | time points per deck | steps per deck |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['cell']} | {row['label']} | {row['cores']} | {row['cpu_s']} | {row['wall_s']} | {row['decks']} | "
              f"{row['grid']} | {row['points_per_deck']} | {row['steps']} |")


if __name__ == "__main__":
    main()
