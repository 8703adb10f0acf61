"""R_BAL, C_BAL and C_ANT figures from the code sweeps"""

import math
import sys
from pathlib import Path

import numpy as np

from kelbal.bench import post
from kelbal.bench.columns import read_columns
from kelbal.measure import _record

# Frequency of the decks' one-point AC analysis
FREQUENCY = 2e9
OMEGA = 2 * math.pi * FREQUENCY

# Codes of each array
RBAL_CODES = 2048
CAPACITOR_CODES = 32
CBAL_RANGE_CODES = 4
CANT_RANGE_CODES = 8

# Range of R_BAL over which the step is judged, and the fewest steps that must touch it
STEP_RANGE = (60.0, 100.0)
MIN_STEPS = 100


def _vector(values, length, name):
    """Return values as a checked float array of the given length."""
    values = _record(np.arange(np.size(values)), values, name)[1]
    if values.size != length:
        raise ValueError(f"{name}: {values.size} codes, not {length}")
    return values


def resistance(conductance):
    """1/Re(Y) of every code, which must have a positive conductance."""
    conductance = np.asarray(conductance, dtype=float)
    if np.any(conductance <= 0):
        code = int(np.flatnonzero(conductance <= 0)[0])
        raise ValueError(f"conductance {conductance[code]:.4g} S at code {code} is not positive")
    return 1 / conductance


def capacitance(susceptance):
    """Im(Y)/omega of every code."""
    return np.asarray(susceptance, dtype=float) / OMEGA


def largest_step(resistance, low=STEP_RANGE[0], high=STEP_RANGE[1]):
    """Largest step between adjacent codes that touches low to high, and how many steps do."""
    resistance = np.asarray(resistance, dtype=float)
    upper, lower = resistance[:-1], resistance[1:]
    inside = ((upper >= low) | (lower >= low)) & ((upper <= high) | (lower <= high))
    counted = int(np.count_nonzero(inside))
    if counted == 0:
        return 0.0, 0
    return float(np.max(np.abs(upper - lower)[inside])), counted


def rbal_figures(conductance, susceptance):
    """R_BAL span and step in ohm, and the capacitance at the end codes in fF."""
    conductance = _vector(conductance, RBAL_CODES, "R_BAL conductance")
    susceptance = _vector(susceptance, RBAL_CODES, "R_BAL susceptance")
    ohms = resistance(conductance)
    farads = capacitance(susceptance)

    # Reject values no working array gives
    if ohms.min() < 20 or ohms.max() > 1000:
        raise ValueError(f"R_BAL spans {ohms.min():.4g} to {ohms.max():.4g} ohm, outside 20 to 1000 ohm")
    if farads.min() < 0:
        raise ValueError(f"negative capacitance at BAL, {farads.min() * 1e15:.4g} fF at code {int(farads.argmin())}")

    step, counted = largest_step(ohms)
    if counted < MIN_STEPS:
        raise ValueError(f"only {counted} steps fall in {STEP_RANGE[0]:g} to {STEP_RANGE[1]:g} ohm, "
                         f"at least {MIN_STEPS} needed")
    return {
        "r_min_ohm": float(ohms.min()),
        "r_max_ohm": float(ohms.max()),
        "step_max_ohm": step,
        "c_bal_fF_code0": float(farads[0] * 1e15),
        "c_bal_fF_code_top": float(farads[-1] * 1e15),
    }


def capacitor_sweep(conductance, susceptance, name, codes, low, high):
    """Checked conductance and susceptance of a capacitor sweep, and its capacitance, which must lie in low to high."""
    conductance = _vector(conductance, codes, f"{name} conductance")
    susceptance = _vector(susceptance, codes, f"{name} susceptance")
    farads = capacitance(susceptance)

    # Reject values no working array gives
    if farads.min() < low or farads.max() > high:
        raise ValueError(f"{name} spans {farads.min() * 1e12:.4g} to {farads.max() * 1e12:.4g} pF, "
                         f"outside {low * 1e12:g} to {high * 1e12:g} pF")
    return conductance, susceptance, farads


def capacitor_figures(conductance, susceptance, name, low, high):
    """Capacitance at the end codes in pF, smallest and largest step in fF, and Q at the end codes."""
    conductance, susceptance, farads = capacitor_sweep(conductance, susceptance, name, CAPACITOR_CODES, low, high)
    if conductance.min() < 0:
        raise ValueError(f"negative conductance of {name}, {conductance.min():.4g} S at code {int(conductance.argmin())}")
    for code in (0, CAPACITOR_CODES - 1):
        if conductance[code] == 0:
            raise ValueError(f"{name} has no conductance at code {code}, so its Q is unbounded")

    steps = np.diff(farads)
    return {
        "c_min_pf": float(farads[0] * 1e12),
        "c_max_pf": float(farads[-1] * 1e12),
        "c_step_min_ff": float(steps.min() * 1e15),
        "c_step_max_ff": float(steps.max() * 1e15),
        "q_code0": float(susceptance[0] / conductance[0]),
        "q_code31": float(susceptance[-1] / conductance[-1]),
    }


def rbal_reach_figures(conductance, susceptance):
    """R_BAL at code 0 and at the top code, which bound every code of the binary array."""
    conductance = _vector(conductance, 2, "R_BAL conductance at the end codes")
    ohms = resistance(conductance)
    if not 20 < ohms[1] < ohms[0] < 1000:
        raise ValueError(f"R_BAL reads {ohms[0]:.4g} ohm at code 0 and {ohms[1]:.4g} ohm at the top code")
    return {"r_min_ohm": float(ohms[1]), "r_max_ohm": float(ohms[0])}


def bank_figures(conductance, susceptance, name, codes, low, high):
    """Open residue, smallest and largest step (on less off), span in pF, and Q at the top code."""
    conductance, susceptance, farads = capacitor_sweep(conductance, susceptance, name, codes, low, high)
    if conductance[-1] <= 0:
        raise ValueError(f"{name} has no conductance at code {codes - 1}, so its Q is unbounded")

    steps = np.diff(farads)
    values = {
        "c_off_pf": float(farads[0] * 1e12),
        "step_min_pf": float(steps.min() * 1e12),
        "step_max_pf": float(steps.max() * 1e12),
        "span_pf": float((farads[-1] - farads[0]) * 1e12),
        "q_top": float(susceptance[-1] / conductance[-1]),
    }
    values.update({f"c_code{code}_pf": float(value * 1e12) for code, value in enumerate(farads)})
    return values


def cbal_range_figures(conductance, susceptance):
    return bank_figures(conductance, susceptance, "coarse C_BAL", CBAL_RANGE_CODES, 5e-15, 2e-12)


def cant_range_figures(conductance, susceptance):
    return bank_figures(conductance, susceptance, "coarse C_ANT", CANT_RANGE_CODES, 20e-15, 4e-12)


def cbal_figures(conductance, susceptance):
    return capacitor_figures(conductance, susceptance, "C_BAL", 5e-15, 1e-12)


def cant_figures(conductance, susceptance):
    return capacitor_figures(conductance, susceptance, "C_ANT", 20e-15, 2e-12)


# Codes and figures of each array
ARRAYS = {"rbal": (RBAL_CODES, rbal_figures), "cbal": (CAPACITOR_CODES, cbal_figures),
          "cant": (CAPACITOR_CODES, cant_figures), "cbal_range": (CBAL_RANGE_CODES, cbal_range_figures),
          "cant_range": (CANT_RANGE_CODES, cant_range_figures),
          "rbal_reach": (2, rbal_reach_figures)}

# Codes that a sweep lists, where they are not 0 to its count less one
SWEPT = {"rbal_reach": np.array([0, RBAL_CODES - 1])}


def pad_by_code(pad_susceptance):
    """The whole ANT pad at each coarse C_ANT code, with C_ANT at code 0, in pF."""
    farads = capacitance(_vector(pad_susceptance, CANT_RANGE_CODES, "pad susceptance"))
    if farads.min() < 0.05e-12 or farads.max() > 5e-12:
        raise ValueError(f"the ANT pad reads {farads.min() * 1e12:.4g} to {farads.max() * 1e12:.4g} pF, "
                         "outside 0.05 to 5 pF")
    return {f"pad_code{code}_pf": float(value * 1e12) for code, value in enumerate(farads)}


def pad_figures(pad_susceptance, c_min_pf):
    """The fixed pad shunt, read beside every code, and the pad's total with C_ANT at code 0, in pF."""
    farads = capacitance(_vector(pad_susceptance, CAPACITOR_CODES, "pad susceptance"))
    fixed = float(np.median(farads) * 1e12)
    if not 0.05 < fixed < 2.0:
        raise ValueError(f"the pad shunt reads {fixed:.4g} pF, outside 0.05 to 2 pF")
    if np.ptp(farads) > 1e-3 * abs(np.median(farads)):
        raise ValueError(f"the pad shunt moves by {np.ptp(farads) * 1e15:.3g} fF with the C_ANT code")
    return {"pad_fixed_pf": fixed, "pad_code0_pf": fixed + c_min_pf}


def figures(array, folder):
    """Read one array's sweep from its deck's folder and return its figures."""
    codes, compute = ARRAYS[array]
    columns = ["conductance", "susceptance"] + (["pad_susceptance"] if array in ("cant", "cant_range") else [])
    table = read_columns(Path(folder) / f"{array}.txt", "code", real=columns, rows=codes)
    expected = SWEPT.get(array, np.arange(codes))
    if not np.array_equal(table["code"], expected):
        raise ValueError(f"{array}.txt does not list the codes {', '.join(map(str, expected))} in order"
                         if array in SWEPT else f"{array}.txt does not list the codes 0 to {codes - 1} in order")
    values = compute(table["conductance"], table["susceptance"])
    if array == "cant":
        values.update(pad_figures(table["pad_susceptance"], values["c_min_pf"]))
    if array == "cant_range":
        values.update(pad_by_code(table["pad_susceptance"]))
    return values


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    array = post.choice(arguments, ARRAYS, "arrays")
    if array is None:
        return 2
    return post.run(array, f"{array}.txt", lambda folder: figures(array, folder))


if __name__ == "__main__":
    sys.exit(main())
