"""Balance core figures at code 0"""

import sys
from pathlib import Path

import numpy as np

from kelbal.bench import post
from kelbal.bench.arrays import OMEGA, capacitance
from kelbal.bench.columns import read_columns

# Rows of the deck's table
PORTS = ("bal", "ant")

# Widest capacitance at either port that a working core gives at code 0
C_RANGE = (0.05e-12, 2e-12)


def core_figures(conductance, susceptance):
    """Capacitance and parallel resistance at BAL and at ANT, in pF and ohm."""
    conductance = np.asarray(conductance, dtype=float)
    susceptance = np.asarray(susceptance, dtype=float)
    if conductance.shape != (len(PORTS),) or susceptance.shape != (len(PORTS),):
        raise ValueError(f"expected one admittance at each of {', '.join(PORTS)}")
    if not (np.all(np.isfinite(conductance)) and np.all(np.isfinite(susceptance))):
        raise ValueError("an admittance is not finite")

    # Reject values no working core gives
    farads = capacitance(susceptance)
    values = {}
    for port, value, parallel in zip(PORTS, farads, conductance):
        if not C_RANGE[0] <= value <= C_RANGE[1]:
            raise ValueError(f"{port} reads {value * 1e12:.4g} pF, outside {C_RANGE[0] * 1e12:g} to "
                             f"{C_RANGE[1] * 1e12:g} pF")
        if parallel <= 0:
            raise ValueError(f"{port} has a conductance of {parallel:.4g} S, not positive")
        values[f"c_{port}_pf"] = float(value * 1e12)
        values[f"r_{port}_ohm"] = float(1 / parallel)
    return values


def figures(folder):
    table = read_columns(Path(folder) / "balance_core.txt", "port", real=["conductance", "susceptance"],
                         rows=len(PORTS))
    if not np.array_equal(table["port"], np.arange(len(PORTS))):
        raise ValueError("balance_core.txt does not list BAL and then ANT")
    return core_figures(table["conductance"], table["susceptance"])


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments:
        print("core: takes no arguments", file=sys.stderr)
        return 2
    return post.run("core", "balance_core.txt", figures)


if __name__ == "__main__":
    sys.exit(main())
