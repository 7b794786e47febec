"""Corner names in each kit's own style, shipped and study."""

import re

from .kits import KIT_NAMES, Corner, KitError, kit

STUDY = {
    "sky130": {"supplies": (1.98, 1.80, 1.62, 1.40, 1.20, 1.00, 0.90, 0.80, 0.70, 0.60), "temps": (25, 125)},
    "ihp-sg13g2": {"supplies": (1.32, 1.20, 1.08, 0.90, 0.80, 0.70, 0.60, 0.50, 0.45, 0.40), "temps": (25, 125)},
}
IHP_PROCESS = {"tt": "typ", "ss": "slow", "ff": "fast"}


def name_of(kit_name, process, vdd, temp):
    """sky130 tt_025C_0v90, ihp-sg13g2 typ_0p90V_25C."""
    volts = f"{vdd:.2f}"
    if kit_name == "sky130":
        degrees = f"n{-temp:02.0f}" if temp < 0 else f"{temp:03.0f}"
        return f"{process}_{degrees}C_{volts.replace('.', 'v')}"
    if kit_name == "ihp-sg13g2":
        degrees = f"m{-temp:.0f}" if temp < 0 else f"{temp:.0f}"
        return f"{IHP_PROCESS[process]}_{volts.replace('.', 'p')}V_{degrees}C"
    raise KitError(f"unknown kit {kit_name!r}; asnear knows {', '.join(KIT_NAMES)}")


STUDY_PATTERN = {
    "sky130": "tt_025C_0v90 (tt, ss or ff, the temperature in C with n for minus, the supply in volts)",
    "ihp-sg13g2": "typ_0p90V_25C (typ, slow or fast, the supply in volts, the temperature in C with m for minus)",
}

# Supplies are written to 10 mV, so this only absorbs the rounding of 1.1 times the nominal.
SUPPLY_TOLERANCE = 1e-6


def parse(kit_name, name):
    """A Corner from a shipped name (with the kit's header conditions) or a study name in the kit's style."""
    info = kit(kit_name)
    if name in info.shipped:
        return info.shipped[name].corner
    corner = None
    if kit_name == "sky130":
        match = re.fullmatch(r"(tt|ss|ff)_(n?)(\d+)C_(\d)v(\d\d)", name)
        if match:
            temp = -int(match[3]) if match[2] else int(match[3])
            corner = Corner(name, match[1], float(f"{match[4]}.{match[5]}"), float(temp))
    else:
        match = re.fullmatch(r"(typ|slow|fast)_(\d)p(\d\d)V_(m?)(\d+)C", name)
        if match:
            process = {value: key for key, value in IHP_PROCESS.items()}[match[1]]
            temp = -int(match[5]) if match[4] else int(match[5])
            corner = Corner(name, process, float(f"{match[2]}.{match[3]}"), float(temp))
    if corner is None:
        raise KitError(f"{kit_name}: {name!r} is no corner name of this kit; {accepted(info)}")
    highest = 1.1 * info.nominal_vdd
    if corner.vdd <= 0 or corner.vdd > highest + SUPPLY_TOLERANCE:
        limit = "not above 0 V" if corner.vdd <= 0 else f"above 1.1 times the nominal {info.nominal_vdd:.2f} V"
        raise KitError(f"{kit_name}: {name} asks for {corner.vdd:.2f} V, {limit}; a corner the kit does not ship takes a supply "
                       f"above 0 V and up to {highest:.2f} V")
    return corner


def accepted(info):
    return (f"the kit ships {', '.join(sorted(info.shipped))}, and study names follow {STUDY_PATTERN[info.name]} "
            f"with a supply above 0 V and up to {1.1 * info.nominal_vdd:.2f} V")


def study(kit_name):
    table = STUDY[kit_name]
    return [Corner(name_of(kit_name, "tt", vdd, temp), "tt", vdd, float(temp)) for temp in table["temps"] for vdd in table["supplies"]]
