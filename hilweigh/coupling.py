# =============================================================================
# coupling.py -- coupling capacitance between nets of an extracted netlist
# =============================================================================

import re
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")


def spice_value(text):
    """Value of a SPICE number such as 1.5e-15, 2.3f or 4meg."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuit(path, cell):
    """Nets and capacitors of one subcircuit, following .include lines.

    Returns (nets, capacitors), where capacitors maps a frozenset of two net
    names to the summed capacitance in F.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"netlist {path} is missing")
    lines = []
    for line in logical_lines(path.read_text()):
        words = line.split()
        if words[0].lower() == ".include":
            included = Path(words[1].strip("'\""))
            if not included.is_absolute():
                included = path.parent / included
            if not included.is_file():
                raise ValueError(f"included netlist {included} is missing")
            lines += logical_lines(included.read_text())
        else:
            lines.append(line)

    nets = set()
    capacitors = {}
    inside = False
    found = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
            nets.update(word for word in words[2:] if "=" not in word)
            continue
        if not inside:
            continue
        if keyword == ".ends":
            inside = False
            continue
        if keyword.startswith("."):
            continue
        if keyword.startswith("c"):
            if len(words) < 4:
                raise ValueError(f"capacitor line too short: {line!r}")
            first, second = words[1], words[2]
            value = spice_value(words[3])
            nets.update((first, second))
            if first != second:
                pair = frozenset((first, second))
                capacitors[pair] = capacitors.get(pair, 0.0) + value
        elif keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            if not nodes:
                raise ValueError(f"instance line without nodes: {line!r}")
            nets.update(nodes)
        elif keyword[0] in "mrdlvi":
            nets.update(word for word in words[1:3])
        else:
            raise ValueError(f"unknown element line: {line!r}")
    if not found:
        raise ValueError(f"no subcircuit {cell} in {path}")
    if inside:
        raise ValueError(f"subcircuit {cell} has no .ends")
    return nets, capacitors


def couplings(nets, capacitors, victims, aggressors):
    """Coupling of every victim to every aggressor, in F, in that order.

    A pair with no capacitor couples zero only when both nets exist.
    """
    missing = [net for net in list(victims) + list(aggressors) if net not in nets]
    if missing:
        raise ValueError("nets missing from the netlist: " + ", ".join(missing))
    return [(victim, aggressor, capacitors.get(frozenset((victim, aggressor)), 0.0))
            for victim in victims for aggressor in aggressors]


def require_wiring(capacitors, nets):
    """Refuse a netlist in which a net carries no extracted wiring capacitor, because every coupling would read zero."""
    bare = [net for net in nets if not any(net in pair for pair in capacitors)]
    if bare:
        raise ValueError("no extracted wiring capacitance on " + ", ".join(bare) + ": the extraction holds no coupling")


def worst(pairs):
    """The pair with the largest coupling."""
    if not pairs:
        raise ValueError("no pairs to judge")
    return max(pairs, key=lambda pair: pair[2])
