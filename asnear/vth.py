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
# The nominal Vth, and so sigma, is taken at PROCESS and TEMPERATURE alone. The gain is measured at every process and
# temperature where a shift is written.
PROCESS = "tt"
TEMPERATURE = 25
DRAIN_VOLTS = 0.05
CURRENT_PER_SQUARE = 100e-9  # amperes times L over W of one finger
NOMINAL_STEP = 0.001
PROOF_STEP = 0.004
PROOF_WINDOW = 0.5  # either side of the |Vth| at the proof's temperature, as a share of it

# gain of |Vth| per volt of delvto
# A central difference of two sweeps at the nominal step. On every xor2_1 geometry, at tt and 25 C and at each process
# at 125 C, the gain changed by less than 1e-4 of itself for shifts from 5 to 30 mV and for sweep steps from 1 to
# 0.1 mV, so these settings hold it well inside 0.2%.
GAIN_SHIFT = 0.02  # either side of the loaded delvto, about one sigma per finger
GAIN_LIMITS = (0.5, 2.0)  # in magnitude, beyond which delvto is not acting as a threshold shift

# proof, from the specification and kept apart from the sampler's constant
SPECIFIED_SIGMA_SHARE = 1 / 30
SIGMA_BOUND = 0.10  # on the sigma ratio and on the slope, both against 1
PROOF_DEVICES = 1000
PROOF_CELL = "xor2_1"
PROOF_TEMPERATURES = (25, 125)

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
    "sky130": "instance delvto on the inner BSIM4 M device of each sky130_fd_pr subcircuit, the loaded value plus the "
              "|Vth| shift divided by the measured gain of |Vth| per volt of delvto, read back",
    "ihp-sg13g2": "instance delvto on the inner PSP N device of each sg13_lv subcircuit, the loaded value plus the "
                  "|Vth| shift divided by the measured gain of |Vth| per volt of delvto, read back",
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


def probe_circuit(shape, count, process):
    """count devices of one geometry at the kit's process, with a common gate and a drain source each at DRAIN_VOLTS."""
    info = kit(shape.kit)
    polarity = sign(shape.kind)
    if shape.kit == "sky130":
        size = f"w={shape.width * 1e6:.6g} l={shape.length * 1e6:.6g}"
    else:
        size = f"w={shape.width:.6g} l={shape.length:.6g} ng=1"
    lines = [*info.model_lines(process), "vg g 0 0"]
    for index in range(count):
        lines.append(f"xd{index} d{index} g 0 0 {shape.model} {size}")
        lines.append(f"vd{index} d{index} 0 {polarity * DRAIN_VOLTS:g}")
    title = f"* asnear Vth probe: {count} {shape.label} at the {info.name} {process} corner"
    return Circuit(title, tuple(lines), info.setup)


def probe_paths(shape, count):
    return [device_path(shape.kit, f"xd{index}", shape.model) for index in range(count)]


def extraction_deck(shape, count, low, high, step, temp, alters=()):
    """A gate sweep from low to high volts of |Vgs| at temp C, and the gate voltage at which each drain current reaches
    its level."""
    polarity = sign(shape.kind)
    commands = [f"option temp={temperature(temp):g}", f"dc vg {polarity * low:.6g} {polarity * high:.6g} {polarity * step:.6g}"]

    # A drain source delivers the drain current, so its own current has the opposite sign.
    commands += [f"meas dc vth_{index} when i(vd{index})={-polarity * level(shape):.6g}" for index in range(count)]
    names = tuple(f"vth_{index}" for index in range(count))
    return Deck(tuple(commands), names, tuple(alters))


def thresholds(shape, result, count):
    """|Vth| of each device that crossed its level, by device index."""
    polarity = sign(shape.kind)
    return {index: polarity * result.values[f"vth_{index}"] for index in range(count) if f"vth_{index}" in result.values}


def finite(value):
    return isinstance(value, float) and math.isfinite(value)


def temperature(value):
    """value in C as a float, or VthError."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise VthError(f"temperature {value!r} is not a number of degrees C")
    return float(value)


def gain_of(shape, below, above, process=PROCESS, temp=TEMPERATURE):
    """Signed gain of |Vth| per volt of delvto from the |Vth| at GAIN_SHIFT below and above the loaded delvto."""
    where = f"delvto gain of {shape.kit} {shape.label} at {process} and {temp:g} C"
    for value in (below, above):
        if not finite(value):
            raise VthError(f"{where}: an extracted Vth is not a number ({value!r})")
    found = (above - below) / (2 * GAIN_SHIFT)
    least, most = GAIN_LIMITS
    if not least <= abs(found) <= most:
        raise VthError(f"{where}: {found:.4f}, outside {least:g} to {most:g} in magnitude")
    return found


_NOMINALS = {}  # {geometry: |Vth|} at PROCESS and TEMPERATURE
_GAINS = {}  # {(geometry, process, temperature): gain}
_CENTRES = {}  # {(geometry, process, temperature): |Vth| halfway between the gain's two sweeps}


def extract(shapes, conditions=(), cores=1, folder=RUN_FOLDER, cache=None):
    """Fills the nominal |Vth| of each geometry, and its gain of |Vth| per volt of delvto at each (process, temperature)
    of conditions, where this process has not found them yet. Nothing is kept unless every run succeeds."""
    shapes = sorted(set(shapes), key=order)
    conditions = list(dict.fromkeys((process, temperature(temp)) for process, temp in conditions))
    nominals = [shape for shape in shapes if shape not in _NOMINALS]
    gains = [(shape, process, temp) for shape in shapes for process, temp in conditions if (shape, process, temp) not in _GAINS]
    probes = list(dict.fromkeys([(shape, PROCESS) for shape in nominals] + [(shape, process) for shape, process, _ in gains]))
    if not probes:
        return
    circuits = {(shape, process): probe_circuit(shape, 1, process) for shape, process in probes}

    # nominal Vth and loaded delvto
    jobs = []
    for shape, process in probes:
        decks = [read_deck(probe_paths(shape, 1))]
        if process == PROCESS and shape in nominals:
            decks.append(extraction_deck(shape, 1, 0.0, kit(shape.kit).nominal_vdd, NOMINAL_STEP, TEMPERATURE))
        jobs.append((circuits[shape, process], decks))
    found, present = {}, {}
    for (shape, process), (read, *sweep) in zip(probes, engine.run(jobs, cores, folder, cache)):
        present[shape, process] = read_result(read, [0], f"{shape.kit} {shape.label} at {process}")[0]
        for result in sweep:
            if not result.ok:
                raise VthError(f"nominal Vth of {shape.kit} {shape.label}: {result.failure}")
            found[shape] = thresholds(shape, result, 1)[0]

    # gain
    jobs, keys = [], []
    for shape, process in probes:
        path = probe_paths(shape, 1)[0]
        decks = []
        for temp in [temp for key, at, temp in gains if (key, at) == (shape, process)]:
            for side in (-1, 1):
                written = ((path, "delvto", present[shape, process] + side * GAIN_SHIFT),)
                decks.append(extraction_deck(shape, 1, 0.0, kit(shape.kit).nominal_vdd, NOMINAL_STEP, temp, written))
            keys.append((shape, process, temp))
        if decks:
            jobs.append((circuits[shape, process], decks))
    results = [result for batch in engine.run(jobs, cores, folder, cache) for result in batch]
    measured, centres = {}, {}
    for key, below, above in zip(keys, results[0::2], results[1::2], strict=True):
        shape, process, temp = key
        for result in (below, above):
            if not result.ok:
                raise VthError(f"delvto gain of {shape.kit} {shape.label} at {process} and {temp:g} C: {result.failure}")
        low, high = thresholds(shape, below, 1)[0], thresholds(shape, above, 1)[0]
        measured[key] = gain_of(shape, low, high, process, temp)
        centres[key] = (low + high) / 2
    _NOMINALS.update(found)
    _GAINS.update(measured)
    _CENTRES.update(centres)


def extract_nominals(shapes, cores=1, folder=RUN_FOLDER, cache=None):
    """Fills the nominal |Vth| of each geometry at PROCESS and TEMPERATURE where it is missing."""
    extract(shapes, (), cores, folder, cache)


def extract_gains(shapes, process, temp, cores=1, folder=RUN_FOLDER, cache=None):
    """Fills the gain of each geometry at process and temp C, and its nominal |Vth| too, where they are missing."""
    extract(shapes, [(process, temp)], cores, folder, cache)


def nominal(shape):
    if shape not in _NOMINALS:
        extract_nominals([shape], cache=engine.cache_folder())
    return _NOMINALS[shape]


def gain(shape, process, temp):
    """Signed gain of |Vth| per volt of delvto at process and temp C, around the delvto that the kit loads at process.
    It is negative where a larger delvto gives a smaller |Vth|."""
    key = (shape, process, temperature(temp))
    if key not in _GAINS:
        extract_gains([shape], process, temp, cache=engine.cache_folder())
    return _GAINS[key]


# sampling
def sigma(kit_name, transistor):
    """Sigma of the transistor's |Vth| shift. Each finger draws on its own, so an instance of F fingers takes sigma/sqrt(F)."""
    return nominal(geometry(kit_name, transistor)) * THREE_SIGMA_SHARE / 3 / math.sqrt(transistor.fingers)


def seed(kit_name, cell_name, instance, index):
    text = "\n".join((kit_name, cell_name, instance, str(index)))
    return int.from_bytes(hashlib.sha256(text.encode()).digest(), "big")


def draw(kit_name, cell_name, instance, index):
    """One standard normal draw, the same for this transistor and sample at every condition."""
    return float(np.random.Generator(np.random.PCG64(seed(kit_name, cell_name, instance, index))).standard_normal())


def shifts(cell, index):
    """{transistor name: |Vth| shift in volts} of sample index. A positive shift is a larger |Vth|, a slower device."""
    return {device.name: sigma(cell.kit, device) * draw(cell.kit, cell.name, device.name, index) for device in cell.transistors}


def delvto(shape, present, shift, process, temp):
    """The delvto that moves |Vth| of a device of this geometry by shift volts at process and temp C, away from its
    loaded delvto, present.

    The shift is divided by the signed gain. A larger delvto gives a smaller |Vth| on sky130's pfet_01v8_hvt, by 0.91
    of the step at 25 C and 0.88 at 125 C, and a larger one on IHP's pmos, so a plain sum would differ in size and sense
    between the kits."""
    return present + shift / gain(shape, process, temp)


def alters(devices, drawn, cell, process, temp):
    """Deck alters that move |Vth| of each transistor of cell by its shift in drawn, {transistor name: volts}, at process
    and temp C, from the delvto that loaded() found."""
    transistors = {device.name: device for device in cell.transistors}
    missing = sorted(set(drawn) - set(devices))
    if missing:
        raise VthError(f"no device path for {', '.join(missing)}")
    strangers = sorted(set(drawn) - set(transistors))
    if strangers:
        raise VthError(f"{cell.name} has no transistor {', '.join(strangers)}")
    return tuple((devices[name][0], "delvto",
                  delvto(geometry(cell.kit, transistors[name]), devices[name][1], shift, process, temp))
                 for name, shift in drawn.items())


# proof
@dataclasses.dataclass(frozen=True)
class Verdict:
    target: float
    sample: float
    ratio: float
    slope: float  # least-squares slope of extracted |Vth| on the drawn shift
    passed: bool
    note: str


def judge(nominal_vth, drawn, found):
    """The sample sigma of the extracted |Vth| against the specified share of the nominal, and the slope of extracted
    |Vth| on the drawn shift against 1. drawn holds the shift of each device, found {device index: extracted |Vth|}."""
    nan = float("nan")
    if not (finite(nominal_vth) and nominal_vth > 0):
        return Verdict(nan, nan, nan, nan, False, f"no nominal Vth ({nominal_vth!r})")
    target = nominal_vth * SPECIFIED_SIGMA_SHARE
    drawn = list(drawn)
    expected = len(drawn)
    if expected < 2:
        return Verdict(target, nan, nan, nan, False, f"{expected} devices give no sigma")
    if not all(finite(shift) for shift in drawn):
        return Verdict(target, nan, nan, nan, False, "a drawn shift is not a number")
    strangers = set(found) - set(range(expected))
    if strangers:
        return Verdict(target, nan, nan, nan, False,
                       f"{len(found)} values for {expected} devices, {len(strangers)} of them for no drawn device")
    if len(found) < expected:
        return Verdict(target, nan, nan, nan, False, f"no crossing for {expected - len(found)} of {expected} devices")
    values = [found[index] for index in range(expected)]
    if not all(finite(value) for value in values):
        return Verdict(target, nan, nan, nan, False, "an extracted Vth is not a number")
    shifts = np.array(drawn) - np.mean(drawn)
    spread = float(np.sum(shifts ** 2))
    if spread == 0:
        return Verdict(target, nan, nan, nan, False, "the drawn shifts do not vary, so they give no slope")

    sample = float(np.std(values, ddof=1))
    ratio = sample / target
    slope = float(np.sum(shifts * (np.array(values) - np.mean(values)))) / spread
    misses = []
    if abs(ratio - 1) > SIGMA_BOUND:
        misses.append(f"sigma miss, outside {SIGMA_BOUND:.0%} of the target")
    if abs(slope - 1) > SIGMA_BOUND:
        misses.append(f"slope miss, outside {SIGMA_BOUND:.0%} of 1")
    return Verdict(target, sample, ratio, slope, not misses, " and ".join(misses) or "pass")


@dataclasses.dataclass(frozen=True)
class Row:
    shape: Geometry
    temp: float
    nominal: float  # at PROCESS and TEMPERATURE, whatever temp is
    gain: float  # at PROCESS and temp
    drawn: float  # sample sigma of the shifts as drawn, before any simulation
    devices: int
    verdict: Verdict

    def text(self):
        verdict = self.verdict
        return (f"{self.shape.kit:<11} {self.shape.label:<36} {self.temp:>6g} {self.nominal:>8.4f} {self.gain:>8.4f} "
                f"{verdict.target * 1e3:>10.2f} {self.drawn * 1e3:>9.2f} {verdict.sample * 1e3:>10.2f} "
                f"{verdict.ratio:>6.3f} {verdict.slope:>6.3f} {self.devices:>7}  {verdict.note}")


HEADING = (f"{'kit':<11} {'device W/L um':<36} {'temp C':>6} {'Vth V':>8} {'gain':>8} {'target mV':>10} {'drawn mV':>9} "
           f"{'sample mV':>10} {'ratio':>6} {'slope':>6} {'devices':>7}  result")


def proof_draws(cell, shape, count):
    """count shifts of the sampler for the cell's transistors of one geometry, sample by sample."""
    members = [device.name for device in cell.transistors if geometry(cell.kit, device) == shape]
    drawn, index = [], 0
    while len(drawn) < count:
        sample = shifts(cell, index)
        drawn += [sample[name] for name in members][:count - len(drawn)]
        index += 1
    return drawn


def proof(kit_name, cores=1, folder=RUN_FOLDER, kinds=("nmos", "pmos"), count=PROOF_DEVICES, temps=PROOF_TEMPERATURES):
    """One row per device type and geometry of the kit's xor2_1 and per temperature, at PROCESS: count sampled devices,
    each extracted in DC, against a thirtieth of the nominal Vth at TEMPERATURE."""
    cell = kit_cell(kit(kit_name).cell_name(PROOF_CELL))
    shapes = sorted({geometry(kit_name, device) for device in cell.transistors if device.kind in kinds}, key=order)
    if not shapes:
        raise VthError(f"{cell.name} has no transistor of kind {', '.join(kinds)}")
    temps = [temperature(temp) for temp in temps]
    extract(shapes, [(PROCESS, temp) for temp in temps], cores, folder)
    circuits = {shape: probe_circuit(shape, count, PROCESS) for shape in shapes}

    # loaded delvto
    reads = [(circuits[shape], [read_deck(probe_paths(shape, count))]) for shape in shapes]
    present = {}
    for shape, (result,) in zip(shapes, engine.run(reads, cores, folder, None)):
        present[shape] = read_result(result, range(count), f"{kit_name} {shape.label}")

    # sampled sweeps, every temperature on its geometry's circuit
    # Each window is centred on the |Vth| at its own temperature, because at 125 C that lies up to 22% below the
    # nominal and a threefold sigma would leave some devices under a window centred on the nominal.
    jobs, drawn = [], {}
    for shape in shapes:
        paths = probe_paths(shape, count)
        drawn[shape] = proof_draws(cell, shape, count)
        sweeps = []
        for temp in temps:
            written = [(paths[index], "delvto", delvto(shape, present[shape][index], drawn[shape][index], PROCESS, temp))
                       for index in range(count)]
            middle = _CENTRES[shape, PROCESS, temp]
            sweeps.append(extraction_deck(shape, count, middle * (1 - PROOF_WINDOW), middle * (1 + PROOF_WINDOW), PROOF_STEP,
                                          temp, written))
        jobs.append((circuits[shape], sweeps))
    rows = []
    for shape, results in zip(shapes, engine.run(jobs, cores, folder, None)):
        for temp, result in zip(temps, results, strict=True):
            found = thresholds(shape, result, count)
            verdict = judge(_NOMINALS[shape], drawn[shape], found)
            if not result.ok and not decks.measures_only(result):
                verdict = dataclasses.replace(verdict, passed=False, note=f"run failed: {result.failure}")
            rows.append(Row(shape, temp, _NOMINALS[shape], _GAINS[shape, PROCESS, temp], float(np.std(drawn[shape], ddof=1)),
                            len(found), verdict))
    return sorted(rows, key=lambda row: (row.temp, order(row.shape)))


def main(argv=None):
    about = ("DC proof of the Vth sampler at 25 and 125 C: the sigma of sampled devices against 1/30 of nominal at 25 C, "
             "and the slope of extracted on drawn |Vth| shift against 1")
    parser = argparse.ArgumentParser(prog="python -m asnear.vth", description=about)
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
    print(f"vth proof: {len(rows) - len(misses)} of {len(rows)} rows within {SIGMA_BOUND:.0%} of nominal/30 in sigma "
          f"and of 1 in slope, {time.monotonic() - started:.1f} s wall")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
