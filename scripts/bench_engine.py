"""Load, transient and per-deck wall times of one xor2_1 deck on each kit."""

import os
import re
import statistics
import sys
import tempfile
import time
from pathlib import Path

from asnear.engine import Circuit, Deck, Worker

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
DECKS = 5
STIMULUS = ("vr r 0 pwl(0 0 1n 0 1.05n 1)", "ba a 0 v=v(vdd)*v(r)", "vb b 0 0", "c1 x 0 5f")


def sky130() -> tuple[Circuit, float]:
    lines = (
        f".lib {PDK}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        f".include {PDK}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        "vdd vdd 0 1.8",
        "x1 a b 0 0 vdd vdd x sky130_fd_sc_hd__xor2_1",
    ) + STIMULUS
    return Circuit("sky130 xor2_1", lines, ("set ngbehavior=hsa",)), 1.8


def ihp() -> tuple[Circuit, float]:
    osdi = PDK / "ihp-sg13g2/libs.tech/ngspice/osdi"
    setup = tuple(f"osdi {osdi}/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"))
    lines = (
        f".lib {PDK}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        f".include {PDK}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        "vdd vdd 0 1.2",
        "x1 x a b vdd 0 sg13g2_xor2_1",
    ) + STIMULUS
    return Circuit("ihp-sg13g2 xor2_1", lines, setup), 1.2


def transient_seconds(worker: Worker) -> float:
    # ngspice reports its own analysis time only through `rusage`, which the deck API does not return.
    worker._lines = []
    worker._command("rusage trantime")
    for line in worker._lines:
        match = re.fullmatch(r"stdout Transient analysis time = (\S+)", line)
        if match:
            return float(match.group(1))
    raise RuntimeError(f"no transient time in {worker._lines!r}")


def measure(name: str, circuit: Circuit, vdd: float, folder: Path) -> dict:
    worker = Worker(folder / name)
    start = time.perf_counter()
    failure = worker.load(circuit)
    load = time.perf_counter() - start
    if failure:
        raise RuntimeError(f"{name}: {failure}")

    # The supply alter makes every deck pay for the reset and read-back, as real decks do.
    deck = Deck(("option temp=27", "tran 1p 10n",
                 f"meas tran rise trig v(a) val={vdd / 2} rise=1 targ v(x) val={vdd / 2} rise=1"),
                ("rise",), (("vdd", "dc", vdd),))
    walls, transients = [], []
    for _ in range(DECKS):
        start = time.perf_counter()
        result, = worker.run(circuit, [deck])
        walls.append(time.perf_counter() - start)
        if not result.ok:
            raise RuntimeError(f"{name}: {result.failure}")
        transients.append(transient_seconds(worker))
    worker.close()
    return {"kit": name, "version": worker.version, "load": load, "tran": statistics.median(transients),
            "deck": statistics.median(walls), "rise": result.values["rise"]}


def main() -> int:
    folder = Path(tempfile.mkdtemp(prefix="bench-engine-"))
    rows = []
    for name, (circuit, vdd) in (("sky130A", sky130()), ("ihp-sg13g2", ihp())):
        rows.append(measure(name, circuit, vdd, folder))
    print(f"{rows[0]['version']}, median of {DECKS} decks, run folder {folder}")
    print(f"{'kit':<12}{'load s':>9}{'tran s':>9}{'deck s':>9}{'deck/tran':>11}{'load/deck':>11}{'rise ps':>9}")
    for row in rows:
        print(f"{row['kit']:<12}{row['load']:>9.3f}{row['tran']:>9.3f}{row['deck']:>9.3f}"
              f"{row['deck'] / row['tran']:>11.2f}{row['load'] / row['deck']:>11.1f}{row['rise'] * 1e12:>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
