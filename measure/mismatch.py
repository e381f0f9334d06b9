# Threshold mismatch draws

import hashlib
import math
import re
from pathlib import Path

import numpy as np

SIGMA = 15e-3
NODES = 4
INCLUDE = re.compile(r"""^\s*\.inc(?:lude)?\s+(?:"([^"]+)"|'([^']+)'|(\S+))""", re.IGNORECASE)
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?$", re.IGNORECASE)


class MismatchError(ValueError):
    pass


def draw(seed, scope, name, sigma, multiplier):
    """Threshold shift of one instance, fixed by the seed and its qualified name.

    Each device gets its own generator keyed by a stable hash of its name,
    so adding or moving a device never changes the draws of the others."""
    key = hashlib.sha256(f"{scope}.{name}".lower().encode()).digest()
    generator = np.random.default_rng([int(seed), int.from_bytes(key[:8], "little")])
    return float(generator.standard_normal()) * sigma / math.sqrt(multiplier)


def multiplier(words, line):
    values = [word.split("=", 1)[1] for word in words if word.lower().startswith("m=")]
    if not values:
        return 1.0
    if len(values) > 1 or not NUMBER.match(values[0]):
        raise MismatchError(f"cannot read the multiplier of: {line}")
    value = float(values[0])
    if value < 1 or value != int(value):
        raise MismatchError(f"multiplier is not a whole number of devices: {line}")
    return value


def logical_lines(text):
    """Lines with their continuations joined, as (first, last, words)."""
    lines = text.split("\n")
    index = 0
    while index < len(lines):
        first = index
        words = lines[index].split()
        while index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
            index += 1
            words += lines[index].lstrip()[1:].split()
        yield first, index, words
        index += 1


def apply(netlist_text, seed, sigma=SIGMA):
    """The netlist with every transistor instance given its own delvtrand.

    In the kit's BSIM-CMG a positive delvtrand lowers the threshold of
    either type, so +30 mV raises a drain current; the draws are symmetric."""
    if seed is None or int(seed) != seed or seed < 0:
        raise MismatchError(f"seed must be a whole number from 0, not {seed!r}")
    if not sigma > 0:
        raise MismatchError(f"sigma must be positive, not {sigma!r}")
    lines = netlist_text.split("\n")
    scope = ""
    in_control = False
    for first, last, words in list(logical_lines(netlist_text)):
        if not words:
            continue
        head = words[0].lower()

        # Track the enclosing subcircuit and skip control blocks
        if head == ".control":
            in_control = True
        elif head == ".endc":
            in_control = False
        elif head == ".subckt":
            if len(words) < 2:
                raise MismatchError(f"a .subckt line without a name: {lines[first]}")
            scope = words[1].lower()
        elif head == ".ends":
            scope = ""
        if in_control or head[0] != "n":
            continue

        # Check the instance and add its draw
        line = " ".join(words)
        positional = [word for word in words if "=" not in word]
        if len(positional) != NODES + 2 or any("=" not in word for word in words[NODES + 2:]):
            raise MismatchError(f"cannot read the transistor instance: {line}")
        if any(word.lower().startswith("delvtrand=") for word in words):
            raise MismatchError(f"instance already carries delvtrand: {line}")
        shift = draw(seed, scope, words[0], sigma, multiplier(words, line))
        lines[last] = f"{lines[last].rstrip()} delvtrand={shift:.6e}"
    return "\n".join(lines)


def subckt_netlist_files(signoff_netlist_path):
    """The files that a netlist includes, nested includes too, in order."""
    found = []

    def follow(path, chain):
        path = Path(path)
        if not path.is_file():
            raise MismatchError(f"included file is missing: {path}")
        for line in path.read_text().splitlines():
            match = INCLUDE.match(line)
            if not match:
                continue
            name = next(group for group in match.groups() if group)
            target = Path(name) if Path(name).is_absolute() else path.parent / name
            target = target.resolve()
            if target in chain:
                raise MismatchError(f"{path} includes itself through {target}")
            if target not in found:
                found.append(target)
            follow(target, chain | {target})

    top = Path(signoff_netlist_path).resolve()
    follow(top, {top})
    if not found:
        raise MismatchError(f"{signoff_netlist_path} includes no file")
    return found


def worst_of_seeds(nominal, seeds, worse):
    """Worst of the no-mismatch figures and every seed's, figure by figure.

    nominal maps a figure to its value; seeds maps each seed to its own such
    map; worse maps a figure to "max" where a larger value is worse or to
    "min" where a smaller one is. Returns {figure: (value, seed)}, with seed
    None where the no-mismatch run is the worst. A seed without a figure, or
    with one that is not finite, fails rather than being left out."""
    if not seeds:
        raise MismatchError("no seed to choose from")
    unknown = [kind for kind in worse.values() if kind not in ("max", "min")]
    if unknown or not worse:
        raise MismatchError(f"each figure needs max or min, not {unknown or 'nothing'}")
    runs = [(None, nominal)] + list(seeds.items())
    found = {}
    for figure, kind in worse.items():
        best = None
        for seed, figures in runs:
            label = "the no-mismatch run" if seed is None else f"seed {seed}"
            if figures is None or figure not in figures:
                raise MismatchError(f"{label} has no {figure}")
            try:
                value = float(figures[figure])
            except (TypeError, ValueError):
                raise MismatchError(f"{label} gives {figure} = {figures[figure]!r}") from None
            if not math.isfinite(value):
                raise MismatchError(f"{label} gives {figure} = {value}")
            if best is None or (value > best[0] if kind == "max" else value < best[0]):
                best = (value, seed)
        found[figure] = best
    return found
