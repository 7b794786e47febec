"""Model files cut down to the blocks a cell netlist reaches."""

import dataclasses
import functools
import hashlib
import os
import re
import tempfile
from pathlib import Path

from . import paths


class ModelError(Exception):
    pass


WORD = re.compile(r"[\w.]+")
BIN = re.compile(r"\.\d+$")
FILE_ARGUMENTS = re.compile(r"\.\w+\s+(?:\"([^\"]*)\"|'([^']*)'|(\S+))\s*(\S*)")


@dataclasses.dataclass
class Card:
    path: Path
    line: int
    lines: list

    @property
    def text(self):
        return "\n".join(self.lines)

    @property
    def keyword(self):
        return self.lines[0].split()[0].lower()

    def where(self):
        return f"{self.path}:{self.line}: {self.lines[0].strip()!r}"


@dataclasses.dataclass
class Block:
    name: str
    cards: list

    @functools.cached_property
    def words(self):
        return set(WORD.findall("\n".join(card.text for card in self.cards).lower()))


def read_cards(path):
    """Cards of a file, continuation lines kept with the card above, comments dropped."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ModelError(f"{path}: cannot be read ({error.strerror})") from None
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise ModelError(f"{path}:{number}: a continuation line with no card above")
            cards[-1].lines.append(line.rstrip())
        else:
            cards.append(Card(path, number, [line.rstrip()]))
    return cards


def file_arguments(card):
    """(path, section) named by an .include or .lib card, the section empty for an .include."""
    match = FILE_ARGUMENTS.match(card.lines[0].strip())
    if not match:
        raise ModelError(f"{card.where()}: names no file")
    name = next(group for group in match.groups()[:3] if group is not None)
    target = card.path.parent / name
    if not target.is_file():
        raise ModelError(f"{card.where()}: {target} does not exist")
    return target, match[4]


def section_cards(path, section):
    cards = read_cards(path)
    for start, card in enumerate(cards):
        words = card.text.lower().split()
        if words[0] == ".lib" and words[1:] == [section.lower()]:
            break
    else:
        raise ModelError(f"{path}: no section .lib {section}")
    for end in range(start + 1, len(cards)):
        if cards[end].keyword == ".endl":
            return cards[start + 1:end]
    raise ModelError(f"{cards[start].where()}: the section has no .endl")


def expand(cards, chain):
    """The cards with every .include and .lib call replaced by what it names."""
    flat = []
    for card in cards:
        keyword = card.keyword
        if keyword not in (".include", ".inc", ".lib"):
            flat.append(card)
            continue

        target, section = file_arguments(card)
        if keyword == ".lib" and not section:
            raise ModelError(f"{card.where()}: a section definition inside an expanded section")
        step = (target.resolve(), section.lower())
        if step in chain:
            raise ModelError(f"{card.where()}: includes itself")
        named = section_cards(target, section) if section else read_cards(target)
        flat += expand(named, chain | {step})
    return flat


def split_blocks(cards):
    """Top-level cards in order, each .subckt ... .ends and each .model gathered into a Block."""
    items = []
    open_block, depth = None, 0
    for card in cards:
        keyword = card.keyword
        if open_block is not None:
            open_block.cards.append(card)
            if keyword == ".subckt":
                depth += 1
            elif keyword == ".ends":
                depth -= 1
                if depth == 0:
                    open_block = None
        elif keyword == ".subckt":
            open_block, depth = Block(block_name(card), [card]), 1
            items.append(open_block)
        elif keyword == ".model":
            items.append(Block(BIN.sub("", block_name(card)), [card]))
        elif keyword == ".ends":
            raise ModelError(f"{card.where()}: .ends with no open .subckt")
        else:
            items.append(card)
    if open_block is not None:
        raise ModelError(f"{open_block.cards[0].where()}: the .subckt has no .ends")
    return items


def block_name(card):
    words = card.text.split()
    if len(words) < 2:
        raise ModelError(f"{card.where()}: no name")
    return words[1].lower()


def reachable(blocks, start):
    """Names of the blocks reached from the words start, through the words of every block reached."""
    by_name = {}
    for block in blocks:
        by_name.setdefault(block.name, []).append(block)
    reached = set()
    queue = [word for word in start if word in by_name]
    while queue:
        name = queue.pop()
        if name in reached:
            continue
        reached.add(name)
        for block in by_name[name]:
            queue += [word for word in block.words if word in by_name and word not in reached]
    return reached


def netlist_cards(text):
    cards = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and cards:
            cards[-1] += " " + stripped[1:]
        else:
            cards.append(stripped)
    return cards


def used_devices(netlists):
    """{device name: first card using it} of the X and M instances whose device the netlists do not define themselves."""
    cards = [card for text in netlists for card in netlist_cards(text)]
    defined = {BIN.sub("", card.split()[1].lower()) for card in cards if card.lower().startswith((".subckt ", ".model "))}
    used = {}
    for card in cards:
        if card[0].lower() not in "xm":
            continue
        plain = re.sub(r"\s*=\s*", "=", re.sub(r"\{[^}]*\}|'[^']*'", "0", card))
        words = plain.split()
        words = words[:next((i for i, word in enumerate(words) if word.lower() == "params:"), len(words))]
        positional = [word for word in words if "=" not in word]
        if card[0].lower() == "m":
            if len(positional) < 6:
                raise ModelError(f"netlist card {card!r}: a MOSFET needs four nodes and a model")
            device = positional[5]
        else:
            device = positional[-1]
        if device.lower() not in defined:
            used.setdefault(device.lower(), card)
    return used


@functools.cache
def reduced(library, section, netlists, kit, folder=None):
    """Path of a model file holding section of library with only the blocks that netlists (a tuple of texts) reach."""
    library = Path(library)
    items = split_blocks(expand(section_cards(library, section), frozenset({(library.resolve(), section.lower())})))
    blocks = [item for item in items if isinstance(item, Block)]
    start = set()
    for text in netlists:
        start |= set(WORD.findall(text.lower()))
    reached = reachable(blocks, start)

    # every device a cell instantiates must come from a kept block
    for device, card in used_devices(netlists).items():
        if device not in reached:
            raise ModelError(f"{library} section {section}: no block defines {device}, used by the netlist card {card!r}")

    kept = []
    for item in items:
        if isinstance(item, Block):
            if item.name in reached:
                kept += [card.text for card in item.cards]
        else:
            kept.append(item.text)
    content = f"* generated by asnear from {library} section {section}\n" + "\n".join(kept) + "\n"
    digest = hashlib.sha256(content.encode()).hexdigest()

    folder = Path(folder if folder is not None else paths.BUILD / "models").resolve()
    target = folder / f"{kit}_{section}_{digest[:16]}.spice"
    if target.exists():
        return target

    # Write beside the target and rename: a parallel process sees the whole file or none.
    folder.mkdir(parents=True, exist_ok=True)
    with tempfile.NamedTemporaryFile("w", dir=folder, prefix=f".{target.name}.", delete=False) as handle:
        handle.write(content)
    os.chmod(handle.name, 0o644)
    os.replace(handle.name, target)
    return target
