"""Ring of the LNA after a differential kick, from the stability bench."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from kelbal.measure import _record, read_table

TERMINATIONS = {"50ohm": "stability_50ohm.txt", "open": "stability_open.txt", "short": "stability_short.txt"}
COLUMNS = ["outd", "i(vsupply)"]

# Kick time, the delay of Ikick in the deck, and the windows after it
KICK = 20e-9
BASELINE = (-5e-9, 0.0)
EARLY = (0.0, 10e-9)
LATE = (50e-9, 60e-9)

# Below this supply current the LNA is off, and a quiet output would read as stable
MIN_SUPPLY_A = 4e-3
# Smallest early peak that shows the kick reached the output
MIN_PEAK_V = 1e-3


def _window(t, start, stop, name):
    """Mask of the samples in [start, stop], which the record must span."""
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"{name}: window {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside the record "
                         f"({t[0] * 1e9:.2f} to {t[-1] * 1e9:.2f} ns)")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"{name}: fewer than two samples from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return inside


def ring_db(t, output, kick=KICK):
    """Peak deviation of output from its level before the kick, late over early, in dB."""
    t, output = _record(t, output, "ring")

    # Measure from the settled level before the kick
    level = float(np.mean(output[_window(t, kick + BASELINE[0], kick + BASELINE[1], "baseline")]))
    deviation = np.abs(output - level)
    early = float(deviation[_window(t, kick + EARLY[0], kick + EARLY[1], "early")].max())
    late = float(deviation[_window(t, kick + LATE[0], kick + LATE[1], "late")].max())
    if early < MIN_PEAK_V:
        raise ValueError(f"ring: the early peak is {early * 1e3:.3g} mV, so the kick never reached the output")
    if late <= 0:
        raise ValueError("ring: the late window is exactly flat, which no simulation gives")
    return 20 * math.log10(late / early)


def termination_ring(path):
    """Ring in dB of one run, after checking that the LNA was biased."""
    table = read_table(path, COLUMNS)
    t = table["time"]

    # Check that the LNA draws its current before the kick
    supply = -table["i(vsupply)"][_window(t, KICK + BASELINE[0], KICK + BASELINE[1], "supply")]
    if supply.mean() < MIN_SUPPLY_A:
        raise ValueError(f"{path.name}: supply current {supply.mean() * 1e3:.3g} mA before the kick, "
                         "so the LNA is not biased")
    return ring_db(t, table["outd"])


def figures(folder):
    """Ring of each termination and the worst of them, in dB."""
    rings = {name: termination_ring(Path(folder) / file) for name, file in TERMINATIONS.items()}
    worst = max(rings, key=rings.get)
    return rings, worst


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("stability: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    print(f"stability: reading the kick responses in {folder}")
    try:
        rings, worst = figures(folder)
    except ValueError as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    for name, value in rings.items():
        print(f"ring_{name}_db = {value:.2f}")
    print(f"stability: worst with the {worst} antenna")
    print(f"ring_db = {rings[worst]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
