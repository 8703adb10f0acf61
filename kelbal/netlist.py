"""SPICE netlist reading: subcircuits, their elements and values."""

import re
from dataclasses import dataclass

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}


class NetlistError(ValueError):
    """A netlist that the bench cannot read to the last device."""


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    elements: tuple


def tokens(line):
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"(?:[^\s{]|\{[^}]*\})+", line)


def _logical_lines(text, source):
    """Lines with continuations joined and comments dropped, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation without a line to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line))
    return lines


def read_subcircuits(text, source="netlist"):
    """Every .subckt in a netlist text, by lower-case name."""
    subcircuits = {}
    current = None
    for number, line in _logical_lines(text, source):
        words = tokens(line)
        keyword = words[0]
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{source}:{number}: .subckt inside {current[0]}")
            if len(words) < 2:
                raise NetlistError(f"{source}:{number}: .subckt without a name")
            ports = tuple(word for word in words[2:] if "=" not in word and word != "params:")
            current = (words[1], ports, [], number)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{source}:{number}: .ends without .subckt")
            name, ports, elements, _ = current
            if name in subcircuits:
                raise NetlistError(f"{source}:{number}: subcircuit {name} defined twice")
            subcircuits[name] = Subcircuit(name, ports, tuple(elements))
            current = None
        elif current is not None and not keyword.startswith("."):
            current[2].append((f"{source}:{number}", words))
    if current is not None:
        raise NetlistError(f"{source}:{current[3]}: subcircuit {current[0]} has no .ends")
    return subcircuits


def spice_number(word):
    """A SPICE value such as 1.5f, 2meg or 3e-15 as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", word.lower())
    if not match:
        raise NetlistError(f"not a SPICE number: {word}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def net_capacitance(subcircuit, net):
    """Sum of the plain capacitors (C lines) that touch one net of a subcircuit, in farads."""
    total = 0.0
    for where, words in subcircuit.elements:
        if words[0][0] != "c":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 3:
            raise NetlistError(f"{where}: capacitor without two nodes and a value: {' '.join(words)}")
        if net in positional[:2] and positional[0] != positional[1]:
            total += spice_number(positional[2])
    return total
