"""Process kits: where their models, netlists and Liberty headers lie."""

import dataclasses
import functools
import os
import re
from pathlib import Path

from liberty.parser import parse_liberty

from . import models
from .liberty import Header


class KitError(Exception):
    pass


HEADER_KEYS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
UNIT_KEYS = ("time_unit", "voltage_unit", "leakage_power_unit", "current_unit", "pulling_resistance_unit")
PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "k": 1e3}
PROCESS_WORDS = {"tt": "tt", "ss": "ss", "ff": "ff", "typ": "tt", "slow": "ss", "fast": "ff"}


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str  # tt, ss or ff
    vdd: float
    temp: float


@dataclasses.dataclass(frozen=True)
class Shipped:
    corner: Corner
    liberty: Path


@dataclasses.dataclass(frozen=True)
class KitInfo:
    name: str
    signoff_kit: str
    library: str  # the cell library's own name
    prefix: str  # prepended to a short cell name
    root: Path
    nominal_vdd: float
    devices: dict  # {"nmos": model name, "pmos": model name} of the core logic devices
    power_pins: tuple  # ports tied to the supply
    ground_pins: tuple  # ports tied to ground
    pg_types: dict  # {port: (pg_type, voltage_name)}
    driver: str  # short name of the bench's driving inverter
    fanout: str  # short name of the fanout-4 load inverter
    spice: Path  # the kit's cell netlists
    liberty_folder: Path
    lef: Path
    verilog: Path
    setup: tuple  # ngspice commands before a circuit is loaded

    def model_lines(self, process):
        if process not in ("tt", "ss", "ff"):
            raise KitError(f"{self.name}: process {process!r} is not one of tt, ss, ff")
        if self.name == "sky130":
            # The full section loads every device of the kit, several seconds per ngspice instance, and the cells use a handful.
            path = models.reduced(self.model_files()[0], process, (self.netlist_text,), self.name)
            return (f".include {path}",)
        path = self.root / "libs.tech/ngspice/models/cornerMOSlv.lib"
        return (f".lib {path} mos_{process}",)

    @functools.cached_property
    def netlist_text(self):
        return self.spice.read_text(errors="replace")

    def model_files(self):
        if self.name == "sky130":
            return [self.root / "libs.tech/combined/sky130.lib.spice"]
        return [self.root / "libs.tech/ngspice/models/cornerMOSlv.lib"]

    def cell_name(self, short):
        return short if short.startswith(self.prefix) else self.prefix + short

    def short_name(self, name):
        return name.removeprefix(self.prefix)

    def supply_of(self, port, vdd):
        if port in self.power_pins:
            return vdd
        if port in self.ground_pins:
            return 0.0
        raise KitError(f"{self.name}: port {port} is neither a supply nor a ground of this kit")

    @functools.cached_property
    def shipped(self):
        """{corner name: Shipped}, from the file names and headers of the kit's Liberty files."""
        found = {}
        for path in sorted(self.liberty_folder.glob("*.lib")):
            if "ccsnoise" in path.name:
                continue
            name = path.stem.removeprefix(self.library + "_").removeprefix("_")
            words = re.findall("[a-z]+", name.lower())
            process = next((PROCESS_WORDS[word] for word in words if word in PROCESS_WORDS), None)
            if process is None:
                raise KitError(f"{path}: no process in the corner name {name}")
            attributes = header_attributes(path)
            for key in ("nom_voltage", "nom_temperature"):
                if key not in attributes:
                    raise KitError(f"{path}: the header has no {key}")
            found[name] = Shipped(Corner(name, process, float(attributes["nom_voltage"]), float(attributes["nom_temperature"])), path)
        if not found:
            raise KitError(f"{self.name}: no Liberty file in {self.liberty_folder}")
        return found

    @functools.cached_property
    def nominal_corner(self):
        for shipped in self.shipped.values():
            corner = shipped.corner
            if corner.process == "tt" and abs(corner.vdd - self.nominal_vdd) < 1e-6 and corner.temp == 25:
                return corner
        raise KitError(f"{self.name}: the kit ships no typical corner at {self.nominal_vdd} V and 25 C")

    def header(self, corner_name=None):
        """Units, thresholds and slew derate of a shipped corner's header (default: the nominal one)."""
        path = self.shipped[corner_name or self.nominal_corner.name].liberty
        return read_header(path)

    def area(self, cell):
        """Width times height of the cell's LEF macro, in square micrometres."""
        text = self.lef.read_text(errors="replace")
        found = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
        size = found and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", found[1], re.M)
        if not size:
            raise KitError(f"{self.lef}: no MACRO {cell} with a SIZE")
        return float(size[1]) * float(size[2])


def pdk_root():
    text = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not text:
        raise KitError(f"PDK_ROOT is set but empty; {PDK_ROOT_ACCEPTED}")
    root = Path(text)
    if not root.is_dir():
        raise KitError(f"PDK_ROOT {root} is not a folder; {PDK_ROOT_ACCEPTED}")
    return root


KIT_NAMES = ("sky130", "ihp-sg13g2")
PDK_ROOT_ACCEPTED = "PDK_ROOT names the folder that holds sky130A and ihp-sg13g2, or is unset for /opt/pdk"


@functools.cache
def kit(name):
    root = pdk_root()
    if name == "sky130":
        base = root / "sky130A"
        cells = base / "libs.ref/sky130_fd_sc_hd"
        found = KitInfo(
            name="sky130", signoff_kit="sky130hd", library="sky130_fd_sc_hd", prefix="sky130_fd_sc_hd__",
            root=base, nominal_vdd=1.80,
            devices={"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8_hvt"},
            power_pins=("VPWR", "VPB"), ground_pins=("VGND", "VNB"),
            pg_types={"VPWR": ("primary_power", "VPWR"), "VGND": ("primary_ground", "VGND"),
                      "VPB": ("nwell", "VPB"), "VNB": ("pwell", "VNB")},
            driver="inv_1", fanout="inv_4",
            spice=cells / "spice/sky130_fd_sc_hd.spice", liberty_folder=cells / "lib",
            lef=cells / "lef/sky130_fd_sc_hd.lef", verilog=cells / "verilog/sky130_fd_sc_hd.v",
            setup=("set ngbehavior=hsa",),
        )
    elif name == "ihp-sg13g2":
        base = root / "ihp-sg13g2"
        cells = base / "libs.ref/sg13g2_stdcell"
        osdi = base / "libs.tech/ngspice/osdi"
        found = KitInfo(
            name="ihp-sg13g2", signoff_kit="ihp-sg13g2", library="sg13g2_stdcell", prefix="sg13g2_",
            root=base, nominal_vdd=1.20,
            devices={"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"},
            power_pins=("VDD",), ground_pins=("VSS",),
            pg_types={"VDD": ("primary_power", "VDD"), "VSS": ("primary_ground", "VSS")},
            driver="inv_1", fanout="inv_4",
            spice=cells / "spice/sg13g2_stdcell.spice", liberty_folder=cells / "lib",
            lef=cells / "lef/sg13g2_stdcell.lef", verilog=cells / "verilog/sg13g2_stdcell.v",
            setup=tuple(f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")),
        )
    else:
        raise KitError(f"unknown kit {name!r}; asnear knows {', '.join(KIT_NAMES)}")
    for path in (found.spice, found.liberty_folder, found.lef, *found.model_files()):
        if not path.exists():
            raise KitError(f"{name}: {path} is missing; PDK_ROOT {root} must hold {found.root.name} with its "
                           f"{found.library} cells and device models")
    return found


def kit_of_cell(cell):
    for name in KIT_NAMES:
        if cell.startswith(kit(name).prefix):
            return kit(name)
    prefixes = " or ".join(kit(name).prefix for name in KIT_NAMES)
    raise KitError(f"no kit on this machine has a cell named {cell}; a cell name begins with {prefixes}")


def header_text(path):
    """The library group up to its first cell, closed, so that a 10 MB file need not be parsed whole."""
    text = Path(path).read_text(errors="replace")
    start = re.search(r"^\s*cell\s*\(", text, re.M)
    if not re.search(r"^\s*library\s*\(", text, re.M):
        raise KitError(f"{path}: no library group")
    return (text[:start.start()] if start else text.rstrip().removesuffix("}")) + "\n}\n"


@functools.cache
def header_attributes(path):
    try:
        library = parse_liberty(header_text(path))
    except Exception as error:
        raise KitError(f"{path}: the header cannot be parsed ({error})") from None
    return {attribute.name: attribute.value for attribute in library.attributes}


def unit_value(text, what, path):
    match = re.fullmatch(r"\s*(\d+\.?\d*)\s*([munpfk]?)(s|v|w|a|ohm)\s*", str(text).strip("\"").lower())
    if not match:
        raise KitError(f"{path}: {what} {text!r} is not a unit")
    return float(match[1]) * PREFIXES[match[2]]


@functools.cache
def read_header(path):
    attributes = header_attributes(path)
    missing = [key for key in (*HEADER_KEYS, *UNIT_KEYS) if key not in attributes]
    if missing:
        raise KitError(f"{path}: the header lacks {', '.join(missing)}")
    units = {key: unit_value(attributes[key], key, path) for key in UNIT_KEYS}
    load = re.search(r"capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*\"?(\w+)\"?\s*\)", header_text(path))
    if not load:
        raise KitError(f"{path}: the header lacks capacitive_load_unit")
    farads = float(load[1]) * PREFIXES[load[2].lower().removesuffix("f")]
    return Header(capacitive_load_unit=farads, **units, **{key: float(attributes[key]) for key in HEADER_KEYS})
