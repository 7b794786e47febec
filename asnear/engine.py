"""Runs ngspice decks in libngspice, classifies their failures, caches good results and spreads jobs over processes."""

from __future__ import annotations

import _ctypes
import atexit
import collections
import ctypes
import dataclasses
import hashlib
import itertools
import json
import math
import multiprocessing
import multiprocessing.connection
import os
import re
import shutil
import sys
import tomllib
import traceback
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path
from typing import Sequence

import numpy as np

LIBRARY_VARIABLE = "NGSPICE_LIBRARY"
LIBRARY_PLACES = (Path("/usr/local/lib/libngspice.so"), Path("/usr/lib/x86_64-linux-gnu/libngspice.so"),
                  Path("/usr/lib/libngspice.so"))
ALLOW_FILE = Path(__file__).with_name("allow.toml")
CLASSIFIER_VERSION = 3  # 3: cache records carry their deck key and a digest of their content
READBACK_TOLERANCE = 1e-9

# progress report
PROGRESS_ABOVE = 4
PROGRESS_LARGEST_STEP = 30
PROGRESS_SHARE = 10

# Commands that leave the loaded circuit as it was, so no reset is needed after them.
CLEAN_COMMANDS = frozenset({"tran", "op", "meas", "measure", "let", "print", "echo"})

# Front-end variables outlive `reset`, so a deck may not set them.
REFUSED_COMMANDS = frozenset({"set", "unset"})
COMMAND_CHARACTERS = 1023  # ngspice mangles a longer command: the alter of a PWL kept a cut number that still parsed

FILE_CARD = re.compile(r"\s*\.(?:lib|include|inc)\s+(\"[^\"]*\"|'[^']*'|\S+)(\s+\S+)?", re.IGNORECASE)
INCLUDE_CARD = re.compile(r"\s*\.(?:include|inc)\b", re.IGNORECASE)
OSDI_COMMAND = re.compile(r"\s*osdi\s+(\"[^\"]*\"|'[^']*'|\S+)", re.IGNORECASE)
BANNER = re.compile(r"\*\* (ngspice-\S+)")
PROGRESS = re.compile(r" Reference value : +\S+\r?")
SEVERITY = re.compile(r"\s*(fatal error|error|warning)\b[\s:,]*(.*)", re.IGNORECASE)
MEAS_FAILED = re.compile(r"\s*meas(?:ure)?\s+\S+\s+(\S+)\s.*failed!\s*", re.IGNORECASE)
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
SCALE = {None: 1, "t": Decimal("1e12"), "g": Decimal("1e9"), "meg": Decimal("1e6"), "k": Decimal("1e3"),
         "m": Decimal("1e-3"), "mil": Decimal("25.4e-6"), "u": Decimal("1e-6"), "n": Decimal("1e-9"),
         "p": Decimal("1e-12"), "f": Decimal("1e-15"), "a": Decimal("1e-18")}
NAME = re.compile(r"[^\s\[\]@=]+")

# The meas forms that the engine evaluates itself from the transient's vectors, at about a hundredth of what
# ngspice's own meas costs (170 of them took 44% of a sky130 xor2_1 table deck). Any other meas goes to ngspice.
SIGNAL = r"(?P<kind>[vi])\((?P<node>[^()\s]+)\)"
OWN_MEASURES = {
    "find": re.compile(rf"meas tran (?P<name>\S+) find {SIGNAL} at=(?P<at>\S+)"),
    "when": re.compile(rf"meas tran (?P<name>\S+) when {SIGNAL}=(?P<level>\S+) (?P<edge>rise|fall)=(?P<which>LAST|1) "
                       r"from=(?P<start>\S+) to=(?P<end>\S+)"),
    "integ": re.compile(rf"meas tran (?P<name>\S+) integ {SIGNAL} from=(?P<start>\S+) to=(?P<end>\S+)"),
}


class EngineError(RuntimeError):
    """ngspice cannot be found, started or kept running."""


class GarbledRecord(ValueError):
    """A cache record that fails its checks."""


def library_path() -> Path:
    places = ", ".join(str(place) for place in LIBRARY_PLACES)
    named = os.environ.get(LIBRARY_VARIABLE)
    if named:
        if not Path(named).is_file():
            raise EngineError(f"{LIBRARY_VARIABLE} names {named}, which is not a file; set it to the path of "
                              f"libngspice.so, or unset it to take the first found of {places}")
        return Path(named)
    for place in LIBRARY_PLACES:
        if place.is_file():
            return place
    raise EngineError(f"libngspice.so is in none of {places}; set {LIBRARY_VARIABLE} to its path")


# counts
_COUNTS = dict.fromkeys(("run", "cached", "rerun", "retried"), 0)


def counts() -> dict[str, int]:
    """Decks run by ngspice, served from the cache, rerun for a garbled record and retried after a lost
    worker, since the process started or since reset_counts."""
    return dict(_COUNTS)


def reset_counts():
    for name in _COUNTS:
        _COUNTS[name] = 0


@dataclass(frozen=True)
class Circuit:
    title: str
    lines: tuple[str, ...]
    setup: tuple[str, ...] = ()

    def __post_init__(self):
        object.__setattr__(self, "lines", tuple(self.lines))
        object.__setattr__(self, "setup", tuple(self.setup))

    def named_files(self) -> list[str]:
        paths = []
        for command in self.setup:
            match = OSDI_COMMAND.match(command)
            if match:
                paths.append(match.group(1).strip("\"'"))
        for line in self.lines:
            match = FILE_CARD.match(line)
            if match and (match.group(2) or INCLUDE_CARD.match(line)):
                paths.append(match.group(1).strip("\"'"))
        return paths

    def key(self) -> str:
        files = []
        for path in self.named_files():
            try:
                status = os.stat(path)
                files.append([path, status.st_size, status.st_mtime_ns])
            except OSError:
                files.append([path, None, None])
        payload = {"setup": list(self.setup), "lines": list(self.lines), "files": files}
        return hashlib.sha256(json.dumps(payload).encode()).hexdigest()


@dataclass(frozen=True)
class Deck:
    commands: tuple[str, ...]
    values: tuple[str, ...] = ()
    alters: tuple[tuple[str, str, float], ...] = ()

    def __post_init__(self):
        object.__setattr__(self, "commands", tuple(self.commands))
        object.__setattr__(self, "values", tuple(self.values))
        object.__setattr__(self, "alters", tuple((str(d), str(p), float(v)) for d, p, v in self.alters))

    def text(self) -> str:
        lines = [f"alter @{device}[{parameter}]={value!r}" for device, parameter, value in self.alters]
        lines += self.commands
        lines.append("values " + " ".join(self.values))
        return "\n".join(lines)


@dataclass(frozen=True)
class Result:
    ok: bool
    values: dict[str, float]
    failed_measures: tuple[str, ...]
    failure: str
    messages: tuple[str, ...]
    cached: bool = False


@dataclass(frozen=True)
class Caps:
    points: int = 200_000
    restarts: int = 1
    decks: int = 20_000

    def __post_init__(self):
        for name, least in (("points", 1), ("restarts", 0), ("decks", 1)):
            value = getattr(self, name)
            if type(value) is not int or value < least:
                raise ValueError(f"caps.{name} must be an integer of at least {least}, not {value!r}")


@dataclass(frozen=True)
class Allow:
    pattern: re.Pattern
    reason: str
    followed_by: re.Pattern | None = None  # a later line of the same command that must match, or the line fails


def load_allow(path: Path = ALLOW_FILE) -> tuple[Allow, ...]:
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    if set(data) != {"allow"} or not isinstance(data["allow"], list):
        raise ValueError(f"{path}: expected only [[allow]] tables")
    entries = []
    for number, entry in enumerate(data["allow"], 1):
        if not isinstance(entry, dict) or not {"pattern", "reason"} <= set(entry) <= {"pattern", "reason", "followed_by"}:
            raise ValueError(f"{path}: entry {number} needs a pattern and a reason, and may have followed_by")
        if not isinstance(entry["reason"], str) or not entry["reason"].strip():
            raise ValueError(f"{path}: entry {number} has no reason")
        patterns = {}
        for key in ("pattern", "followed_by"):
            if key not in entry:
                continue
            if not isinstance(entry[key], str) or not entry[key]:
                raise ValueError(f"{path}: entry {number} has no {key}")
            try:
                patterns[key] = re.compile(entry[key])
            except re.error as error:
                raise ValueError(f"{path}: entry {number} {key} does not compile: {error}") from error
        entries.append(Allow(patterns["pattern"], entry["reason"], patterns.get("followed_by")))
    return tuple(entries)


def allow_digest(path: Path = ALLOW_FILE) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def cache_folder() -> Path:
    if os.environ.get("ASNEAR_CACHE"):
        return Path(os.environ["ASNEAR_CACHE"])
    return Path(os.environ.get("ASNEAR_BUILD") or "build") / "cache"


def readback_differs(written: float, read: float) -> bool:
    return not abs(read - written) <= READBACK_TOLERANCE * abs(written)


def spice_number(text: str) -> Decimal:
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    try:
        return Decimal(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]
    except InvalidOperation as error:
        raise ValueError(f"not a number: {text!r}") from error


def own_measure(command: str):
    """(form, fields) of a meas line that the engine evaluates itself, else None."""
    for form, pattern in OWN_MEASURES.items():
        match = pattern.fullmatch(command.strip())
        if match:
            fields = match.groupdict()
            try:
                for key in ("at", "level", "start", "end"):
                    if fields.get(key) is not None:
                        fields[key] = float(spice_number(fields[key]))
            except ValueError:
                return None
            return form, fields
    return None


def vector_name(kind: str, node: str) -> str:
    return node if kind == "v" else f"{node}#branch"


def value_at(time: np.ndarray, signal: np.ndarray, at: float) -> float | None:
    if not time[0] <= at <= time[-1]:
        return None
    return float(np.interp(at, time, signal))


def crossings(time: np.ndarray, signal: np.ndarray, level: float, rising: bool, start: float, end: float) -> list[float]:
    """Times at which signal passes level in the given sense between start and end, interpolated linearly
    between time points, as ngspice's meas does: a crossing lies between a point on one side and the next
    point on or past the level."""
    inside = np.nonzero((time >= start) & (time <= end))[0]
    if len(inside) < 2:
        return []
    before, after = signal[inside[:-1]], signal[inside[1:]]
    if rising:
        found = np.nonzero((before < level) & (after >= level))[0]
    else:
        found = np.nonzero((before > level) & (after <= level))[0]
    first, second = inside[found], inside[found + 1]
    share = (level - signal[first]) / (signal[second] - signal[first])
    return [float(value) for value in time[first] + share * (time[second] - time[first])]


def integral(time: np.ndarray, signal: np.ndarray, start: float, end: float) -> float | None:
    """Trapezoidal integral of the piecewise-linear signal from start to end."""
    if not time[0] <= start < end <= time[-1]:
        return None
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(end, time, signal)]))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


def evaluate_measure(form: str, fields: dict, vectors) -> float | None:
    """The value of one own meas line from vectors(name) -> array, or None where ngspice's meas would fail."""
    time = vectors("time")
    signal = vectors(vector_name(fields["kind"], fields["node"]))
    if form == "find":
        return value_at(time, signal, fields["at"])
    if form == "integ":
        return integral(time, signal, fields["start"], fields["end"])
    found = crossings(time, signal, fields["level"], fields["edge"] == "rise", fields["start"], fields["end"])
    if not found:
        return None
    return found[-1] if fields["which"] == "LAST" else found[0]


def deck_points(deck: Deck) -> Decimal:
    """Largest tstop/tstep over the deck's tran commands, 0 without any."""
    largest = Decimal(0)
    for command in deck.commands:
        words = command.split()
        if not words or words[0].lower() != "tran":
            continue
        if len(words) < 3:
            raise ValueError(f"tran needs a step and a stop time: {command!r}")
        step, stop = spice_number(words[1]), spice_number(words[2])
        if step <= 0 or stop <= 0:
            raise ValueError(f"tran step and stop must be positive: {command!r}")
        largest = max(largest, stop / step)
    return largest


def deck_problem(deck: Deck, caps: Caps) -> str:
    """Failure text for a deck that must not be run, else ''."""
    for command in deck.commands:
        if "\n" in command or "\r" in command:
            return f"input: command with a line break: {command!r}"
        if len(command) > COMMAND_CHARACTERS:
            return f"input: a command of {len(command)} characters; ngspice keeps {COMMAND_CHARACTERS}"
        words = command.split()
        if not words:
            return "input: empty command"
        if words[0].lower() in REFUSED_COMMANDS:
            return f"input: '{words[0]}' is refused in a deck because its variables outlive reset"
    for device, parameter, value in deck.alters:
        if not NAME.fullmatch(device) or not NAME.fullmatch(parameter):
            return f"input: bad alter target @{device}[{parameter}]"
        if not math.isfinite(value):
            return f"input: alter @{device}[{parameter}] to {value}"
    for name in deck.values:
        if not NAME.fullmatch(name):
            return f"input: bad value name {name!r}"
    try:
        points = deck_points(deck)
    except ValueError as error:
        return f"input: {error}"
    if points > caps.points:
        return f"caps: tran asks for {points:f} points, above {caps.points}"
    return ""


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


@dataclass
class Step:
    """Outcome of the lines ngspice sent during one or more commands."""

    messages: list[str] = field(default_factory=list)
    failure: str = ""
    failed_measures: list[str] = field(default_factory=list)


def line_text(line: str) -> str:
    for stream in ("stdout ", "stderr "):
        if line.startswith(stream):
            return line[len(stream):].rstrip()
    return line.rstrip()


def allowed(entry: Allow, texts: Sequence[str], index: int) -> bool:
    """Whether texts[index] is allowed by entry, with its followed_by among the lines after it."""
    if not entry.pattern.fullmatch(texts[index]):
        return False
    return entry.followed_by is None or any(entry.followed_by.fullmatch(after) for after in texts[index + 1:])


def classify(lines: Sequence[str], allow: Sequence[Allow], step: Step):
    """Sorts SendChar lines into the step's messages, failed measures and first failure."""
    texts = [line_text(line) for line in lines]
    for index, line in enumerate(lines):
        if line.startswith("stdout "):
            text = line[7:]
            match = MEAS_FAILED.fullmatch(text)
            if match:
                step.messages.append(line)
                step.failed_measures.append(match.group(1))
                continue
            if not SEVERITY.match(text):
                continue
        elif line.startswith("stderr "):
            text = line[7:]
        elif PROGRESS.fullmatch(line):
            # Transient progress arrives without a stream prefix and is no message.
            continue
        else:
            text = line
        step.messages.append(line)
        text = text.rstrip()
        if any(allowed(entry, texts, index) for entry in allow):
            continue
        if not step.failure:
            severity = SEVERITY.match(text)
            if severity:
                kind = "error" if "error" in severity.group(1).lower() else "warning"
                step.failure = f"{kind}: {severity.group(2)}"
            else:
                step.failure = f"unknown: {text}"


class Worker:
    """One libngspice in this process, with its own run folder."""

    def __init__(self, folder: Path, caps: Caps = Caps(), library: Path | None = None):
        self.library = Path(library) if library is not None else library_path()
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("set num_threads=1\n")
        self.caps = caps
        self.allow = load_allow()
        self.version = ""
        self._library = None
        self._copies = 0
        self._lines: list[str] = []
        self._exit_status: int | None = None
        self._loaded = ""
        self._fresh = False
        self._dirty = False
        self._constants: set[str] = set()
        self._callbacks = (
            SEND_CHAR(self._on_char),
            SEND_STAT(lambda text, ident, data: 0),
            CONTROLLED_EXIT(self._on_exit),
            BG_RUNNING(lambda running, ident, data: 0),
        )
        self._open()

    # callbacks
    def _on_char(self, text, ident, data):
        self._lines.append(text.decode(errors="replace"))
        return 0

    def _on_exit(self, status, immediate, quit_upon_exit, ident, data):
        self._exit_status = status
        return 0

    # library
    def _open(self):
        # Each instance is a private copy of the library file, because a second dlopen of the same
        # file returns the old instance, and a fresh one is the only restart that works after an exit.
        self._close()
        self._copies += 1
        copy = self.folder / f"libngspice-{os.getpid()}-{self._copies}.so"
        shutil.copyfile(self.library, copy)

        # ngspice reads .spiceinit from the working folder before the home folder, so Init runs
        # inside the run folder to get num_threads=1 and to keep any user's own .spiceinit out.
        previous = os.getcwd()
        try:
            library = ctypes.CDLL(str(copy))
            library.ngSpice_Init.argtypes = [SEND_CHAR, SEND_STAT, CONTROLLED_EXIT, ctypes.c_void_p,
                                             ctypes.c_void_p, BG_RUNNING, ctypes.c_void_p]
            library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
            library.ngSpice_Command.argtypes = [ctypes.c_char_p]
            library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
            library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
            library.ngSpice_CurPlot.restype = ctypes.c_char_p
            library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
            library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
            self._lines = []
            self._exit_status = None
            os.chdir(self.folder)
            library.ngSpice_Init(*self._callbacks[:3], None, None, self._callbacks[3], None)
        finally:
            os.chdir(previous)
            copy.unlink(missing_ok=True)
        self._library = library

        banner = next((m.group(1) for m in map(BANNER.search, self._lines) if m), "")
        if not banner:
            raise EngineError(f"no ngspice banner from {self.library}: {self._lines!r}")
        if self.version and banner != self.version:
            raise EngineError(f"ngspice changed from {self.version} to {banner}")
        self.version = banner
        self._lines = []
        if self._command("set num_threads=1") != 0 or self._exit_status is not None:
            raise EngineError(f"ngspice refused 'set num_threads=1': {self._lines!r}")
        self._lines = []
        self._loaded = ""
        self._fresh = True
        self._dirty = False

    def _close(self):
        if self._library is None:
            return

        # Free the circuit and plots while the library still works. After an exit callback the
        # library gets no further calls, since ngSpice_Reset in that state crashed the process.
        if self._exit_status is None:
            self._command("remcirc")
            self._command("destroy all")
        _ctypes.dlclose(self._library._handle)
        self._library = None
        self._loaded = ""

    def _command(self, text: str) -> int:
        return self._library.ngSpice_Command(text.encode())

    def _vector_names(self, plot: bytes) -> set[str]:
        names = set()
        array = self._library.ngSpice_AllVecs(plot)
        index = 0
        while array and array[index]:
            names.add(array[index].decode(errors="replace").lower())
            index += 1
        return names

    def _vector(self, name: str) -> list[float] | None:
        pointer = self._library.ngGet_Vec_Info(name.encode())
        if not pointer or not pointer.contents.v_realdata:
            return None
        info = pointer.contents
        return [info.v_realdata[index] for index in range(info.v_length)]

    def _classify(self, step: Step):
        classify(self._lines, self.allow, step)
        self._lines = []

    def _issue(self, step: Step, text: str) -> bool:
        """Run one command into step; False once the step has failed."""
        code = self._command(text)
        self._settle(step, code, text)
        return not step.failure

    def _settle(self, step: Step, code: int, what: str):
        self._classify(step)
        if self._exit_status is not None:
            cause = f", after {step.failure}" if step.failure else ""
            step.failure = f"exit: status {self._exit_status} in '{what}'{cause}"
        elif code != 0 and not step.failure:
            step.failure = f"return: {code} from '{what}'"

    # circuit
    def _load(self, circuit: Circuit) -> Step:
        step = Step()
        relative = [path for path in circuit.named_files() if not os.path.isabs(path)]
        if relative:
            step.failure = f"input: relative file path {relative[0]!r} in a circuit"
            return step
        # Every circuit gets a fresh instance. Setup commands such as `set ngbehavior` would carry
        # over otherwise, and a second sky130 circuit in one instance loaded about three times slower.
        if not self._fresh or self._exit_status is not None:
            self._open()
        self._fresh = False
        for command in circuit.setup:
            if not self._issue(step, command):
                return step
        cards = [circuit.title.encode()] + [line.encode() for line in circuit.lines] + [b".end"]
        array = (ctypes.c_char_p * (len(cards) + 1))(*cards, None)
        code = self._library.ngSpice_Circ(array)
        self._settle(step, code, "load circuit")
        if not step.failure:
            self._loaded = circuit.key()
            self._constants = self._vector_names(b"const")
        return step

    def load(self, circuit: Circuit) -> str:
        """Loads the circuit unless it is already loaded, and returns the failure text, empty once loaded."""
        if self._loaded == circuit.key() and not self._lost():
            return ""
        return self._load(circuit).failure

    def _lost(self) -> bool:
        return self._exit_status is not None

    # decks
    def run(self, circuit: Circuit, decks: Sequence[Deck]) -> list[Result]:
        if len(decks) > self.caps.decks:
            raise ValueError(f"{len(decks)} decks in one call, above caps.decks={self.caps.decks}")
        results = []
        key = circuit.key()
        restarts = 0
        if self._lost():
            self._loaded = ""
        loading: Step | None = None
        for deck in decks:
            problem = deck_problem(deck, self.caps)
            if problem:
                results.append(Result(False, {}, (), problem, ()))
                continue
            if loading is not None and loading.failure:
                results.append(Result(False, {}, (), f"{loading.failure} (loading the circuit)", tuple(loading.messages)))
                continue
            if self._lost() and self._loaded == key:
                if restarts >= self.caps.restarts:
                    results.append(Result(False, {}, (), "exit: restarts used up", ()))
                    continue
                restarts += 1
                self._loaded = ""
            if self._loaded != key:
                loading = self._load(circuit)
                if loading.failure:
                    results.append(Result(False, {}, (), f"{loading.failure} (loading the circuit)", tuple(loading.messages)))
                    continue
            results.append(self._run_deck(deck))
        return results

    def _run_deck(self, deck: Deck) -> Result:
        step = Step()
        self._lines = []
        if self._dirty:
            self._issue(step, "reset")
        self._dirty = bool(deck.alters) or any(c.split()[0].lower() not in CLEAN_COMMANDS for c in deck.commands)

        # alters and read-back
        for device, parameter, value in deck.alters if not step.failure else ():
            target = f"@{device}[{parameter}]"
            if not self._issue(step, f"alter {target}={value!r}"):
                break
            readback = self._vector(target)
            self._settle(step, 0, f"read {target}")
            if step.failure:
                break
            if readback is None or len(readback) != 1:
                step.failure = f"readback: {target} cannot be read"
                break
            if readback_differs(value, readback[0]):
                step.failure = f"readback: {target} is {readback[0]!r} after alter to {value!r}"
                break

        own = {}
        for command in deck.commands if not step.failure else ():
            measure = own_measure(command)
            if measure is not None:
                own[measure[1]["name"].lower()] = measure
                continue
            if not self._issue(step, command):
                break

        values, problems = {}, []
        if not self._lost():
            if not step.failure:
                values = self._measure(own, step)
            found, problems = self._collect(deck, step, values)
            values = found
            self._cleanup(step)
        if not self._lost() and step.failure:
            self._dirty = True

        failed = list(dict.fromkeys(step.failed_measures))
        failure = step.failure or (problems[0] if problems else "")
        if not failure and failed:
            failure = "measure: " + ", ".join(failed) + " failed"
        return Result(not failure, values, tuple(failed), failure, tuple(step.messages))

    def _measure(self, own: dict, step: Step) -> dict[str, float]:
        """{name: value} of the deck's own meas lines; a line whose crossing or time is missing is a failed measure."""
        fetched = {}

        def vectors(name):
            if name not in fetched:
                pointer = self._library.ngGet_Vec_Info(name.encode())
                self._classify(step)
                if not pointer or not pointer.contents.v_realdata or pointer.contents.v_length < 2:
                    raise KeyError(name)
                info = pointer.contents
                fetched[name] = np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()
            return fetched[name]

        values = {}
        for name, (form, fields) in own.items():
            try:
                value = evaluate_measure(form, fields, vectors)
            except KeyError as missing:
                step.failure = step.failure or f"measure: no vector {missing.args[0]} for {name}"
                continue
            if value is None:
                step.messages.append(f"engine: meas {name} found no value")
                step.failed_measures.append(name)
            else:
                values[name] = value
        return values

    def _collect(self, deck: Deck, step: Step, own: dict[str, float]) -> tuple[dict[str, float], list[str]]:
        values, problems = {}, []
        plot = self._library.ngSpice_CurPlot()
        present = self._vector_names(plot) if plot else set()

        # Without an analysis the current plot is const, whose built-in constants are no results.
        if plot == b"const":
            present -= self._constants
        for name in deck.values:
            if name.lower() in own:
                if math.isfinite(own[name.lower()]):
                    values[name] = own[name.lower()]
                else:
                    problems.append(f"value: {name} is {own[name.lower()]}")
                continue
            if name.lower() in step.failed_measures:
                continue
            if name.lower() not in present:
                step.failed_measures.append(name)
                continue
            data = self._vector(name)
            self._classify(step)
            if data is None or len(data) != 1:
                problems.append(f"value: {name} is not one real number")
            elif not math.isfinite(data[0]):
                problems.append(f"value: {name} is {data[0]}")
            else:
                values[name] = data[0]
        return values, problems

    def _cleanup(self, step: Step):
        self._issue(step, "destroy all")
        for name in sorted(self._vector_names(b"const") - self._constants):
            self._issue(step, f"unlet {name}")

    def close(self):
        self._close()


# cache
def classifier_identity() -> str:
    return f"{CLASSIFIER_VERSION}:{allow_digest()}"


def deck_key(circuit_key: str, deck: Deck, version: str, caps: Caps, classifier: str) -> str:
    payload = [circuit_key, deck.text(), version, dataclasses.asdict(caps), classifier]
    return hashlib.sha256(json.dumps(payload, sort_keys=True).encode()).hexdigest()


def cache_path(cache: Path, key: str) -> Path:
    return Path(cache) / key[:2] / f"{key}.json"


def record_digest(key: str, values: dict, messages: Sequence[str]) -> str:
    content = {"key": key, "values": values, "messages": list(messages)}
    return hashlib.sha256(json.dumps(content, sort_keys=True, separators=(",", ":"), allow_nan=False).encode()).hexdigest()


def cache_read(path: Path, key: str, names: Sequence[str]) -> Result | None:
    """The cached result at path, None without a record, GarbledRecord for a record that fails its checks."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        return None
    except UnicodeDecodeError as error:
        raise GarbledRecord(f"{path} is not text") from error
    try:
        record = json.loads(text)
    except ValueError as error:
        raise GarbledRecord(f"{path} does not parse: {error}") from error
    if not isinstance(record, dict) or set(record) != {"key", "values", "messages", "digest"}:
        raise GarbledRecord(f"{path} lacks the fields key, values, messages and digest")

    values, messages = record["values"], record["messages"]
    if not (isinstance(values, dict) and isinstance(messages, list)
            and all(isinstance(name, str) and type(value) is float and math.isfinite(value) for name, value in values.items())
            and all(isinstance(message, str) for message in messages)):
        raise GarbledRecord(f"{path} holds values or messages of the wrong type")
    if record["digest"] != record_digest(record["key"], values, messages):
        raise GarbledRecord(f"{path} does not match its digest")
    if record["key"] != key:
        raise GarbledRecord(f"{path} is the record of another deck")
    if set(values) != set(names):
        raise GarbledRecord(f"{path} holds {sorted(values)} instead of {sorted(names)}")
    return Result(True, values, (), "", tuple(messages), cached=True)


def cache_write(path: Path, key: str, result: Result):
    if not result.ok:
        raise ValueError("a failed result is never cached")
    path.parent.mkdir(parents=True, exist_ok=True)
    record = {"key": key, "values": result.values, "messages": list(result.messages),
              "digest": record_digest(key, result.values, result.messages)}
    temporary = path.with_suffix(f".{os.getpid()}.tmp")
    temporary.write_text(json.dumps(record, sort_keys=True, allow_nan=False))
    os.replace(temporary, path)


def cache_set_aside(cache: Path, path: Path) -> Path | None:
    """Moves a garbled record into the cache's garbled folder under its name and the first free number.
    None when the record has gone meanwhile."""
    folder = Path(cache) / "garbled"
    folder.mkdir(parents=True, exist_ok=True)
    for number in itertools.count(1):
        target = folder / f"{path.name}.{number}"

        # Claim the name before the move, since os.replace would overwrite a record that another run
        # sharing the cache has just set aside under the same number.
        try:
            target.open("x").close()
        except FileExistsError:
            continue
        try:
            os.replace(path, target)
        except FileNotFoundError:
            target.unlink()
            return None
        return target


# pool
def _serve(connection, folder: Path, caps: Caps, library: Path):
    try:
        folder.mkdir(parents=True, exist_ok=True)
        os.chdir(folder)
        worker = Worker(folder, caps, library)
        connection.send(("ready", worker.version))
        while True:
            task = connection.recv()
            if task is None:
                break
            circuit, decks = task
            connection.send(("done", worker.run(circuit, decks)))
        worker.close()
    except Exception:
        connection.send(("fail", traceback.format_exc()))


class _Process:
    def __init__(self, context, index: int, folder: Path, caps: Caps, library: Path):
        self.index = index
        self.connection, child = context.Pipe()
        # the parent's pid keeps two asnear processes on one build folder out of each other's run folders
        self.folder = folder / f"worker-{os.getpid()}-{index}"
        self.process = context.Process(target=_serve, args=(child, self.folder, caps, library), daemon=True)
        self.process.start()
        child.close()
        self.loaded = ""
        self.task = None

    def send(self, task, keys: dict):
        self.task = task
        self.loaded = keys[task[1]]
        self.connection.send((task[1], [deck for _, deck in task[2]]))


# Worker processes outlive a call of run(), so that a circuit loaded by one stage serves the next.
_POOLS: dict = {}
_VERSION = ""


def ngspice_version() -> str:
    """The ngspice version that the workers of the last run() reported, empty before any run."""
    return _VERSION


def _pool(cores: int, folder: Path, caps: Caps, library: Path) -> tuple[list[_Process], str]:
    key = (cores, str(folder), caps, str(library))
    context = multiprocessing.get_context("spawn")
    entry = _POOLS.setdefault(key, {"processes": [], "version": ""})
    processes = entry["processes"]
    # every worker starts at once, so that later workers load while the first call runs
    fresh = [_Process(context, index, folder, caps, library) for index in range(len(processes), cores)]
    if fresh:
        version = _wait_ready(fresh)
        if entry["version"] and version != entry["version"]:
            raise EngineError(f"workers report {entry['version']} and {version}")
        entry["version"] = version
        processes.extend(fresh)
    return processes, entry["version"]


def _drop(key):
    entry = _POOLS.pop(key, None)
    for process in entry["processes"] if entry else []:
        if process.process.is_alive():
            process.process.terminate()
        process.process.join()
        shutil.rmtree(process.folder, ignore_errors=True)


def close_pools():
    for key in list(_POOLS):
        try:
            _stop(_POOLS[key]["processes"])
        finally:
            _drop(key)


atexit.register(close_pools)


def progress_due(done: int, total: int, to_run: int) -> bool:
    """Whether a call that runs to_run of its total decks reports done of them: every tenth of the call (at most
    PROGRESS_LARGEST_STEP decks apart) and the last, once more than PROGRESS_ABOVE decks run."""
    if to_run <= PROGRESS_ABOVE:
        return False
    step = min(PROGRESS_LARGEST_STEP, -(-total // PROGRESS_SHARE))
    return done == total or done % step == 0


def run(jobs: Sequence[tuple[Circuit, Sequence[Deck]]], cores: int, folder: Path, cache: Path | None,
        caps: Caps = Caps()) -> list[list[Result]]:
    global _VERSION
    total = sum(len(decks) for _, decks in jobs)
    if total > caps.decks:
        raise ValueError(f"{total} decks in one call, above caps.decks={caps.decks}")
    if cores < 1:
        raise ValueError(f"cores must be at least 1, not {cores}")
    results: list[list[Result | None]] = [[None] * len(decks) for _, decks in jobs]
    if total == 0:
        return results
    library = library_path()
    folder = Path(folder).resolve()
    context = multiprocessing.get_context("spawn")
    key = (cores, str(folder), caps, str(library))
    try:
        processes, version = _pool(cores, folder, caps, library)
        _VERSION = version
        keys = {circuit: circuit.key() for circuit, _ in jobs}
        identity = classifier_identity()

        # cache look-up
        records: dict[tuple[int, int], tuple[Path, str]] = {}
        pending = []
        for job, (circuit, decks) in enumerate(jobs):
            misses = []
            for index, deck in enumerate(decks):
                if cache is not None:
                    record_key = deck_key(keys[circuit], deck, version, caps, identity)
                    path = cache_path(cache, record_key)
                    records[job, index] = path, record_key
                    try:
                        results[job][index] = cache_read(path, record_key, deck.values)
                    except GarbledRecord as garbled:
                        target = cache_set_aside(cache, path)
                        _COUNTS["rerun"] += 1
                        where = f"It was moved to {target}" if target else "It was gone before it could be moved"
                        print(f"asnear: cache record {garbled}. {where} and its deck runs again.",
                              file=sys.stderr, flush=True)
                if results[job][index] is None:
                    misses.append((index, deck))
            if misses:
                pending.append((job, circuit, misses))
        cached = total - sum(len(misses) for _, _, misses in pending)
        _COUNTS["cached"] += cached

        # One deck a task, so that no worker waits at the end of a batch for another's long chunk.
        tasks = [(job, circuit, [miss]) for job, circuit, misses in pending for miss in misses]
        done = cached
        for job, index, result in _dispatch(processes, tasks, keys, context, folder, caps, library):
            results[job][index] = result
            _COUNTS["run"] += 1
            if cache is not None and result.ok:
                cache_write(*records[job, index], result)
            done += 1
            if progress_due(done, total, len(tasks)):
                print(f"asnear: {done} of {total} decks ({cached} from the cache)", file=sys.stderr, flush=True)
    except BaseException:
        _drop(key)
        raise
    return results


def _wait_ready(processes: list[_Process]) -> str:
    version = ""
    for entry in processes:
        message = _receive(entry)
        if message[0] != "ready":
            raise EngineError(f"worker {entry.index} did not start: {message[1]}")
        if version and message[1] != version:
            raise EngineError(f"workers report {version} and {message[1]}")
        version = message[1]
    return version


def _receive(entry: _Process):
    try:
        return entry.connection.recv()
    except EOFError:
        entry.process.join()
        return ("crash", f"worker {entry.index} exited with code {entry.process.exitcode}")


def _choose(entry: _Process, pending: list, processes: list[_Process], keys: dict):
    """Next task for an idle worker, or None to leave the rest to the workers holding their circuits."""
    own = next((task for task in pending if keys[task[1]] == entry.loaded), None)
    if own is not None:
        return own
    holders = collections.Counter(other.loaded for other in processes)
    waiting = collections.Counter(keys[task[1]] for task in pending)
    for task in pending:
        key = keys[task[1]]
        if holders[key] == 0 or waiting[key] > holders[key]:
            return task
    return None


def _dispatch(processes, tasks, keys, context, folder, caps, library):
    pending = list(tasks)
    retried: set[tuple[int, int]] = set()
    while pending or any(entry.task for entry in processes):
        for entry in processes:
            if entry.task or not pending:
                continue
            choice = _choose(entry, pending, processes, keys)
            if choice is None:
                continue
            pending.remove(choice)
            entry.send(choice, keys)

        waiting = {entry.connection: entry for entry in processes if entry.task}
        waiting.update({entry.process.sentinel: entry for entry in processes if entry.task})
        for ready in multiprocessing.connection.wait(list(waiting)):
            entry = waiting[ready]
            if entry.task is None:
                continue
            job, circuit, items = entry.task
            message = _receive(entry) if entry.connection.poll() else ("crash", "")
            if message[0] == "done":
                for (index, _), result in zip(items, message[1], strict=True):
                    yield job, index, result
                entry.task = None
                continue
            if message[0] == "fail":
                raise EngineError(f"worker {entry.index} failed:\n{message[1]}")

            # A lost worker is replaced by a fresh one, which retries the decks of the task once.
            # A deck lost a second time fails.
            entry.process.join()
            failure = f"crash: worker {entry.index} exited with code {entry.process.exitcode}"
            entry.task = None
            replacement = _Process(context, entry.index, folder, caps, library)
            _wait_ready([replacement])
            processes[processes.index(entry)] = replacement
            again = [item for item in items if (job, item[0]) not in retried]
            for index, _ in items:
                if (job, index) in retried:
                    yield job, index, Result(False, {}, (), f"{failure} on its retry", ())
            if again:
                retried.update((job, index) for index, _ in again)
                _COUNTS["retried"] += len(again)
                replacement.send((job, circuit, again), keys)


def _stop(processes: list[_Process]):
    for entry in processes:
        # a worker killed from outside has closed its end already
        if entry.process.is_alive():
            try:
                entry.connection.send(None)
            except (BrokenPipeError, ConnectionResetError):
                entry.process.terminate()
    for entry in processes:
        entry.process.join()
