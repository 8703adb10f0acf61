"""Merged-finger netlists"""

import math
import re
import sys
from pathlib import Path

from kelbal.netlist import SUFFIXES

# Kit MOS models, with or without the special_ prefix
MOS_MODEL = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_\w+$")

# Element letters that Magic writes, kept as they are unless a MOS
KEPT_ELEMENTS = "CDLMQRX"
DIRECTIVES = (".subckt", ".ends")

JUNCTION = ("ad", "as", "pd", "ps")
DRAIN_SOURCE_PAIRS = (("ad", "as"), ("pd", "ps"), ("nrd", "nrs"))



class MergeError(ValueError):
    """An extracted netlist that cannot be merged."""


def spice_number(text, where):
    """Value of a SPICE number such as 4.6e-16, 12f or 0.3pF."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(f|h|ohm)?", text.lower())
    if not match:
        raise MergeError(f"{where}: '{text}' is not a number")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise MergeError(f"{where}: '{text}' is not finite")
    return value


def format_number(value):
    return f"{value:.10g}"


class Mos:
    """One MOS instance line, with its parameters by name."""

    def __init__(self, words, where):
        self.where = where
        self.name = words[0]
        split = next((index for index, word in enumerate(words) if "=" in word), len(words))
        positional, named = words[1:split], words[split:]
        if len(positional) != 5:
            raise MergeError(f"{where}: a MOS needs four nets and a model, found '{' '.join(positional)}'")
        self.drain, self.gate, self.source, self.bulk, self.model = positional
        self.texts = {}
        self.parameters = {}
        for word in named:
            key, _, text = word.partition("=")
            key = key.lower()
            if "=" not in word or not key or not text:
                raise MergeError(f"{where}: '{word}' is not a parameter")
            if key in self.parameters:
                raise MergeError(f"{where}: {key} is given twice")
            self.texts[key] = text
            self.parameters[key] = spice_number(text, where)
        for key in ("w", "l"):
            if key not in self.parameters:
                raise MergeError(f"{where}: no {key}")
        self.line = " ".join(words)
        self.count = self.copies()

    def copies(self):
        """Fingers that this instance stands for."""
        m = self.parameters.get("m", 1.0)
        mult = self.parameters.get("mult", 1.0)

        # Refuse m without an equal mult, because its copies share one mismatch draw and a merge would
        # give them the spread of independent fingers
        if m != mult:
            raise MergeError(f"{self.where}: {self.name} has m={format_number(m)} and mult={format_number(mult)}, "
                             "which a merge cannot keep")
        if m < 1 or m != int(m):
            raise MergeError(f"{self.where}: {self.name} has m={format_number(m)}, not a whole number of fingers")
        return int(m)

    def flipped(self):
        """The same device with drain and source exchanged, junction values following their nets."""
        parameters = dict(self.parameters)
        for drain_key, source_key in DRAIN_SOURCE_PAIRS:
            parameters.pop(drain_key, None)
            parameters.pop(source_key, None)
            if source_key in self.parameters:
                parameters[drain_key] = self.parameters[source_key]
            if drain_key in self.parameters:
                parameters[source_key] = self.parameters[drain_key]
        return parameters

    def oriented(self, drain):
        """Parameters with the drain on the given net."""
        return dict(self.parameters) if drain == self.drain else self.flipped()

    def linear_junctions(self, parameters):
        """True where every perimeter reaches past the gate edge."""
        edge = self.parameters["w"] * self.parameters.get("nf", 1.0)
        return all(parameters.get(key, 0.0) >= edge for key in ("pd", "ps"))


def group_key(mos):
    """Fingers with equal keys are parallel copies of one device."""

    # Key a finger drawn source first as its neighbours, since the kit's MOS is symmetric and Magic
    # writes alternate fingers of one device each way round
    drain, source = sorted((mos.drain, mos.source))
    parameters = mos.oriented(drain)
    shape = tuple(sorted((key, value) for key, value in parameters.items() if key not in JUNCTION + ("m", "mult")))
    junctions = tuple(parameters.get(key) for key in JUNCTION)

    # Average the junction values of the fingers, since the kit's junction charge and current are linear
    # in area and in perimeter beyond the gate edge (permod = 1), so N fingers of the mean keep every net's
    # total. A finger whose perimeter is shorter than the gate edge is clipped in the model, so it merges
    # only with fingers of exactly its own values.
    if mos.linear_junctions(parameters):
        junctions = None
    return (drain, source, mos.gate, mos.bulk, mos.model.lower(), shape, junctions)


def is_mos(words):
    return any(MOS_MODEL.match(word) for word in words[1:])


def logical_lines(text):
    """(line number, text) of each line, continuation lines joined to the one above."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines or lines[-1][1].startswith("*") or not lines[-1][1]:
                raise MergeError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        else:
            lines.append((number, stripped))
    return lines


def merge(text, source="netlist"):
    """Return the merged netlist text and (MOS instances before, after, capacitance in farads)."""
    items = []
    groups = {}
    capacitance = 0.0
    before = 0

    # Sort every line into kept text and MOS groups
    for number, line in logical_lines(text):
        where = f"{source}:{number}"
        words = line.split()
        if not words or line.startswith("*"):
            items.append(line)
            continue
        head = words[0]
        if head.startswith("."):
            if head.lower() not in DIRECTIVES:
                raise MergeError(f"{where}: '{head}' is not expected in an extracted netlist")
            items.append(line)
            continue
        if head[0].upper() not in KEPT_ELEMENTS or len(words) < 3:
            raise MergeError(f"{where}: cannot read '{line}'")
        if head[0].upper() == "C":
            if len(words) != 4:
                raise MergeError(f"{where}: a capacitor needs two nets and a value, found '{line}'")
            capacitance += spice_number(words[3], where)
        if head[0].upper() == "X" and is_mos(words):
            mos = Mos(words, where)
            before += 1
            key = group_key(mos)
            if key not in groups:
                groups[key] = []
                items.append(key)
            groups[key].append(mos)
            continue
        items.append(line)

    # Write each group where its first finger stood
    lines = [f"* Generated by kelbal.merge from {Path(source).name}, parallel MOS fingers merged"]
    for item in items:
        lines.append(item if isinstance(item, str) else merged_line(groups[item]))
    return "\n".join(lines) + "\n", (before, len(groups), capacitance)


def merged_line(fingers):
    """One instance for a group of parallel fingers, m and mult both set to their count."""
    first = fingers[0]
    if len(fingers) == 1:
        return first.line
    count = sum(finger.count for finger in fingers)
    texts = {key: text for key, text in first.texts.items() if key not in ("m", "mult")}

    # Weight each finger's junction values by its copies
    for key in JUNCTION:
        values = [finger.oriented(first.drain).get(key) for finger in fingers]
        if all(value is None for value in values):
            continue
        if any(value is None for value in values):
            raise MergeError(f"{first.where}: {key} is given on some fingers of {first.name} only")
        texts[key] = format_number(sum(value * finger.count for value, finger in zip(values, fingers)) / count)
    texts["m"] = texts["mult"] = str(count)
    return " ".join([first.name, first.drain, first.gate, first.source, first.bulk, first.model] +
                    [f"{key}={text}" for key, text in texts.items()])


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        print("usage: python3 -m kelbal.merge IN OUT", file=sys.stderr)
        return 2
    source, target = (Path(argument) for argument in arguments)
    try:
        text, (before, after, capacitance) = merge(source.read_text(), str(source))
    except (OSError, MergeError) as error:
        print(f"kelbal.merge: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"wrote {target}: {before} MOS into {after} instances, {capacitance * 1e15:.6g} fF of capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
