"""Threshold-voltage shifts of each transistor of the cell under test, and their DC proof."""

import argparse
import dataclasses
import hashlib
import math
import sys
import time

import numpy as np

from . import deck as decks
from . import engine
from .cells import CellError
from .cells import cell as kit_cell
from .engine import Circuit, Deck
from .kits import KitError, kit
from .models import ModelError
from .paths import RUN_FOLDER

# sampler
THREE_SIGMA_SHARE = 0.10  # of the nominal Vth of one finger

# constant-current extraction
PROCESS = "tt"
TEMPERATURE = 25
DRAIN_VOLTS = 0.05
CURRENT_PER_SQUARE = 100e-9  # amperes times L over W of one finger
NOMINAL_STEP = 0.001
PROOF_STEP = 0.004
PROOF_WINDOW = 0.5  # either side of the nominal Vth, as a share of it

# proof, from the specification and kept apart from the sampler's constant
SPECIFIED_SIGMA_SHARE = 1 / 30
SIGMA_BOUND = 0.10
PROOF_DEVICES = 1000
PROOF_CELL = "xor2_1"

# The kit's device subcircuits hold the transistor as one inner instance, named by its letter and the model.
INNER_LETTER = {"sky130": "m", "ihp-sg13g2": "n"}


class VthError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Geometry:
    kit: str
    kind: str
    model: str
    width: float  # metres, one finger
    length: float

    @property
    def label(self):
        return f"{self.model} {self.width * 1e6:.4g}/{self.length * 1e6:.4g}"


def geometry(kit_name, transistor):
    width = transistor.width / transistor.fingers
    return Geometry(kit_name, transistor.kind, transistor.model, float(f"{width:.6g}"), float(f"{transistor.length:.6g}"))


def order(shape):
    return shape.kit, shape.kind, shape.model, shape.width, shape.length


def sign(kind):
    if kind not in ("nmos", "pmos"):
        raise VthError(f"device kind {kind!r} is neither nmos nor pmos")
    return 1 if kind == "nmos" else -1


MECHANISMS = {
    "sky130": "instance delvto on the inner BSIM4 M device of each sky130_fd_pr subcircuit, the loaded value plus the shift, read back",
    "ihp-sg13g2": "instance delvto on the inner PSP N device of each sg13_lv subcircuit, the loaded value plus the shift, read back",
}


def mechanism(info):
    """How the kit's devices take a Vth shift, as the report states it."""
    if info.name not in MECHANISMS:
        raise KitError(f"unknown kit {info.name!r}; asnear knows {', '.join(MECHANISMS)}")
    return MECHANISMS[info.name]


# device paths
def device_path(kit_name, outer, model):
    """The inner device of a kit subcircuit instance, as alter and @ name it. outer is the instance path, e.g. xdut.x0."""
    if kit_name not in INNER_LETTER:
        raise KitError(f"unknown kit {kit_name!r}; asnear knows {', '.join(INNER_LETTER)}")
    letter = INNER_LETTER[kit_name]
    return f"{letter}.{outer}.{letter}{model}".lower()


def cell_paths(cell, instance="xdut"):
    """{transistor name: device path} of the cell instance in a bench."""
    return {device.name: device_path(cell.kit, f"{instance}.{device.name}", device.model) for device in cell.transistors}


def read_deck(paths):
    """A deck that reads the delvto of each path in turn, as delvto_0, delvto_1 and so on."""
    commands = [f"let delvto_{index} = @{path}[delvto]" for index, path in enumerate(paths)]
    return Deck(tuple(commands), tuple(f"delvto_{index}" for index in range(len(paths))))


def read_result(result, keys, where):
    if not result.ok:
        raise VthError(f"{where}: delvto cannot be read: {result.failure}")
    return {key: result.values[f"delvto_{index}"] for index, key in enumerate(keys)}


def read_delvto(circuit, paths, cores=1, folder=RUN_FOLDER, cache=None):
    """{key: delvto} of each device path as the loaded circuit holds it."""
    (result,), = engine.run([(circuit, [read_deck(list(paths.values()))])], cores, folder, cache)
    return read_result(result, list(paths), circuit.title)


def loaded(cell, circuit, cores=1, folder=RUN_FOLDER, cache=None):
    """{transistor name: (device path, loaded delvto)} of the cell under test in a bench circuit."""
    paths = cell_paths(cell)
    values = read_delvto(circuit, paths, cores, folder, cache)
    return {name: (paths[name], values[name]) for name in paths}


# extraction
def level(shape):
    return CURRENT_PER_SQUARE * shape.width / shape.length


def probe_circuit(shape, count):
    """count devices of one geometry, with a common gate and a drain source each at DRAIN_VOLTS."""
    info = kit(shape.kit)
    polarity = sign(shape.kind)
    if shape.kit == "sky130":
        size = f"w={shape.width * 1e6:.6g} l={shape.length * 1e6:.6g}"
    else:
        size = f"w={shape.width:.6g} l={shape.length:.6g} ng=1"
    lines = [*info.model_lines(PROCESS), "vg g 0 0"]
    for index in range(count):
        lines.append(f"xd{index} d{index} g 0 0 {shape.model} {size}")
        lines.append(f"vd{index} d{index} 0 {polarity * DRAIN_VOLTS:g}")
    title = f"* asnear Vth probe: {count} {shape.label} at the {info.name} {PROCESS} corner"
    return Circuit(title, tuple(lines), info.setup)


def probe_paths(shape, count):
    return [device_path(shape.kit, f"xd{index}", shape.model) for index in range(count)]


def extraction_deck(shape, count, low, high, step, alters=()):
    """A gate sweep from low to high volts of |Vgs|, and the gate voltage at which each drain current reaches its level."""
    polarity = sign(shape.kind)
    commands = [f"option temp={TEMPERATURE}", f"dc vg {polarity * low:.6g} {polarity * high:.6g} {polarity * step:.6g}"]

    # A drain source delivers the drain current, so its own current has the opposite sign.
    commands += [f"meas dc vth_{index} when i(vd{index})={-polarity * level(shape):.6g}" for index in range(count)]
    names = tuple(f"vth_{index}" for index in range(count))
    return Deck(tuple(commands), names, tuple(alters))


def thresholds(shape, result, count):
    """|Vth| of each device that crossed its level, by device index."""
    polarity = sign(shape.kind)
    return {index: polarity * result.values[f"vth_{index}"] for index in range(count) if f"vth_{index}" in result.values}


_NOMINALS = {}


def extract_nominals(shapes, cores=1, folder=RUN_FOLDER, cache=None):
    """Fills the nominal |Vth| of each geometry not yet extracted in this process."""
    missing = sorted({shape for shape in shapes if shape not in _NOMINALS}, key=order)
    if not missing:
        return
    jobs = []
    for shape in missing:
        top = kit(shape.kit).nominal_vdd
        jobs.append((probe_circuit(shape, 1), [extraction_deck(shape, 1, 0.0, top, NOMINAL_STEP)]))
    for shape, (result,) in zip(missing, engine.run(jobs, cores, folder, cache)):
        if not result.ok:
            raise VthError(f"nominal Vth of {shape.kit} {shape.label}: {result.failure}")
        _NOMINALS[shape] = thresholds(shape, result, 1)[0]


def nominal(shape):
    extract_nominals([shape], cache=engine.cache_folder())
    return _NOMINALS[shape]


# sampling
def sigma(kit_name, transistor):
    """Sigma of the transistor's Vth shift. Each finger draws on its own, so an instance of F fingers takes sigma/sqrt(F)."""
    return nominal(geometry(kit_name, transistor)) * THREE_SIGMA_SHARE / 3 / math.sqrt(transistor.fingers)


def seed(kit_name, cell_name, instance, index):
    text = "\n".join((kit_name, cell_name, instance, str(index)))
    return int.from_bytes(hashlib.sha256(text.encode()).digest(), "big")


def draw(kit_name, cell_name, instance, index):
    """One standard normal draw, the same for this transistor and sample at every condition."""
    return float(np.random.Generator(np.random.PCG64(seed(kit_name, cell_name, instance, index))).standard_normal())


def shifts(cell, index):
    """{transistor name: Vth shift in volts} of sample index."""
    return {device.name: sigma(cell.kit, device) * draw(cell.kit, cell.name, device.name, index) for device in cell.transistors}


def alters(devices, drawn):
    """Deck alters that add each shift of drawn, {transistor name: volts}, to the delvto that loaded() found.

    A shift goes onto delvto as it stands. On sky130's BSIM4 pfet a positive delvto lowers |Vth|, on IHP's PSP pmos
    it raises it, and the draws are symmetric, so the spread is the same either way. On sky130's pfet_01v8_hvt a
    delvto step moves the constant-current Vth by only about 0.91 of itself, which the proof shows as a sample sigma
    below the drawn one."""
    missing = sorted(set(drawn) - set(devices))
    if missing:
        raise VthError(f"no device path for {', '.join(missing)}")
    return tuple((devices[name][0], "delvto", devices[name][1] + shift) for name, shift in drawn.items())


# proof
@dataclasses.dataclass(frozen=True)
class Verdict:
    target: float
    sample: float
    ratio: float
    passed: bool
    note: str


def judge(nominal_vth, values, expected):
    """Sample sigma of the extracted Vth values against the specified share of the nominal."""
    nan = float("nan")
    if not (isinstance(nominal_vth, float) and math.isfinite(nominal_vth) and nominal_vth > 0):
        return Verdict(nan, nan, nan, False, f"no nominal Vth ({nominal_vth!r})")
    target = nominal_vth * SPECIFIED_SIGMA_SHARE
    values = list(values)
    if expected < 2:
        return Verdict(target, nan, nan, False, f"{expected} devices give no sigma")
    if len(values) < expected:
        return Verdict(target, nan, nan, False, f"no crossing for {expected - len(values)} of {expected} devices")
    if len(values) > expected:
        return Verdict(target, nan, nan, False, f"{len(values)} values for {expected} devices")
    if not all(isinstance(value, float) and math.isfinite(value) for value in values):
        return Verdict(target, nan, nan, False, "an extracted Vth is not a number")
    sample = float(np.std(values, ddof=1))
    ratio = sample / target
    if abs(ratio - 1) > SIGMA_BOUND:
        return Verdict(target, sample, ratio, False, f"sigma miss, outside {SIGMA_BOUND:.0%} of the target")
    return Verdict(target, sample, ratio, True, "pass")


@dataclasses.dataclass(frozen=True)
class Row:
    shape: Geometry
    nominal: float
    drawn: float  # sample sigma of the shifts as drawn, before any simulation
    devices: int
    verdict: Verdict

    def text(self):
        verdict = self.verdict
        return (f"{self.shape.kit:<11} {self.shape.label:<36} {self.nominal:>8.4f} {verdict.target * 1e3:>10.2f} "
                f"{self.drawn * 1e3:>9.2f} {verdict.sample * 1e3:>10.2f} {verdict.ratio:>6.3f} {self.devices:>7}  {verdict.note}")


HEADING = (f"{'kit':<11} {'device W/L um':<36} {'Vth V':>8} {'target mV':>10} {'drawn mV':>9} {'sample mV':>10} "
           f"{'ratio':>6} {'devices':>7}  result")


def proof_draws(cell, shape, count):
    """count shifts of the sampler for the cell's transistors of one geometry, sample by sample."""
    members = [device.name for device in cell.transistors if geometry(cell.kit, device) == shape]
    drawn, index = [], 0
    while len(drawn) < count:
        sample = shifts(cell, index)
        drawn += [sample[name] for name in members][:count - len(drawn)]
        index += 1
    return drawn


def proof(kit_name, cores=1, folder=RUN_FOLDER, kinds=("nmos", "pmos"), count=PROOF_DEVICES):
    """One row per device type and geometry of the kit's xor2_1: count sampled devices, each extracted in DC."""
    cell = kit_cell(kit(kit_name).cell_name(PROOF_CELL))
    shapes = sorted({geometry(kit_name, device) for device in cell.transistors if device.kind in kinds}, key=order)
    if not shapes:
        raise VthError(f"{cell.name} has no transistor of kind {', '.join(kinds)}")
    extract_nominals(shapes, cores, folder)
    circuits = {shape: probe_circuit(shape, count) for shape in shapes}

    # loaded delvto
    reads = [(circuits[shape], [read_deck(probe_paths(shape, count))]) for shape in shapes]
    present = {}
    for shape, (result,) in zip(shapes, engine.run(reads, cores, folder, None)):
        present[shape] = read_result(result, range(count), f"{kit_name} {shape.label}")

    # sampled sweeps
    jobs, spread = [], {}
    for shape in shapes:
        paths = probe_paths(shape, count)
        drawn = proof_draws(cell, shape, count)
        spread[shape] = float(np.std(drawn, ddof=1))
        written = [(paths[index], "delvto", present[shape][index] + drawn[index]) for index in range(count)]
        middle = _NOMINALS[shape]
        deck = extraction_deck(shape, count, middle * (1 - PROOF_WINDOW), middle * (1 + PROOF_WINDOW), PROOF_STEP, written)
        jobs.append((circuits[shape], [deck]))
    rows = []
    for shape, (result,) in zip(shapes, engine.run(jobs, cores, folder, None)):
        found = thresholds(shape, result, count)
        verdict = judge(_NOMINALS[shape], found.values(), count)
        if not result.ok and not decks.measures_only(result):
            verdict = dataclasses.replace(verdict, passed=False, note=f"run failed: {result.failure}")
        rows.append(Row(shape, _NOMINALS[shape], spread[shape], len(found), verdict))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m asnear.vth",
                                     description="DC proof of the Vth sampler: the sigma of sampled devices against 1/30 of nominal")
    parser.add_argument("kits", nargs="+")
    parser.add_argument("--cores", type=int, default=1)
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    rows = []
    try:
        for kit_name in arguments.kits:
            rows += proof(kit_name, arguments.cores)
    except (VthError, KitError, CellError, ModelError, engine.EngineError) as error:
        print(f"vth proof: cannot run: {error}", file=sys.stderr)
        return 2
    print(HEADING)
    for row in rows:
        print(row.text())
    misses = [row for row in rows if not row.verdict.passed]
    print(f"vth proof: {len(rows) - len(misses)} of {len(rows)} devices within {SIGMA_BOUND:.0%} of nominal/30, "
          f"{time.monotonic() - started:.1f} s wall")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
