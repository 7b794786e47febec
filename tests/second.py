"""Second simulations: plain batch decks run by ngspice itself, outside the engine."""

import re
import subprocess

from asnear.kits import kit


HEADER = """.lib {root}/libs.tech/combined/sky130.lib.spice tt
.include {spice}
.temp {temp}
vdd vdd 0 1.8"""
IHP_HEADER = """.lib {root}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp {temp}"""


def batch(folder, text, temp=25, **fields):
    """{printed name in lower case: value} of a sky130 batch deck at 1.8 V and temp C, its header filled in."""
    info = kit("sky130")
    return run_deck(folder, text, header=HEADER.format(root=info.root, spice=info.spice, temp=temp), **fields)


def ihp_batch(folder, text, temp=25, **fields):
    """{printed name in lower case: value} of an IHP batch deck at mos_tt and temp C, its header filled in."""
    info = kit("ihp-sg13g2")
    return run_deck(folder, text, "ihp-sg13g2", header=IHP_HEADER.format(root=info.root, temp=temp), **fields)


def run_deck(folder, text, kit_name="sky130", **fields):
    """{printed name in lower case: value} of a batch deck, its kit paths filled in.

    The kit's setup commands go into .spiceinit, because IHP's OSDI models must be loaded before the netlist is read."""
    info = kit(kit_name)
    deck = folder / "second.sp"
    deck.write_text(text.format(**{"root": info.root, "spice": info.spice} | fields))
    (folder / ".spiceinit").write_text("\n".join((*info.setup, "set num_threads=1")) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    found = {name.lower(): float(value) for name, value in re.findall(r"^\s*([\w()*+\-. ]+?)\s*=\s*([-0-9.eE+]+)", done.stdout, re.M)}
    if not found:
        raise AssertionError(f"the second simulation printed no value:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return found
