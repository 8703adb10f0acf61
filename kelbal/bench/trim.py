"""Trim bench: balance code search, then isolation, insertion loss and noise figure."""

import math
import sys
import time
from pathlib import Path

import numpy as np

from kelbal import measure
from kelbal.bench.frontend import BAND, FREQUENCY, ROOT, FrontEnd, environment, log, print_code
from kelbal.coverage import (ARRAY_CODES, ARRAY_NODES, CAPACITORS, SPLIT, TABULATED, ArrayTable, CompositionError,
                             banks_from_tables, bits)
from kelbal.netlist import NetlistError, net_capacitance, read_subcircuits
from kelbal.ngspice import SimulationError
from kelbal.trim import BANKS, SIZES, START, SearchError, search

# An open bit's gate within this share of vdd of vss, a closed one's of vdd
GATE_TOLERANCE = 0.1

# Curves for the datasheet, written beside the figures
CURVE = np.linspace(1.80e9, 2.20e9, 41)

# Wiring inside balance_core that the top level once estimated, now from extraction
CORE_WIRING = {"bal": (("rbal", "cbal"), 20e-15), "ant": (("cant",), 20e-15)}


def insertion_loss_db(antenna_voltage):
    """Available TX power over the power in the antenna's 50 ohm, for a 1 V source."""
    available = 1.0 / (8 * 50.0)
    delivered = abs(antenna_voltage) ** 2 / (2 * 50.0)
    return 10 * math.log10(available / delivered)


def isolation_db(ant_gain, tx_gain):
    return 20 * np.log10(np.abs(ant_gain) / np.abs(tx_gain))


def core_wiring(netlist):
    """Extracted wiring capacitance on BAL and ANT inside the drawn core, in farads."""
    try:
        text = open(netlist).read()
    except OSError as error:
        raise NetlistError(f"cannot read {netlist} ({error.strerror})") from error
    subcircuits = read_subcircuits(text, "cells")
    wiring = {}
    for net, (cells, _) in CORE_WIRING.items():
        missing = [cell for cell in cells if cell not in subcircuits]
        if missing:
            raise NetlistError(f"no subcircuit {', '.join(missing)} in {netlist}")
        wiring[net] = sum(net_capacitance(subcircuits[cell], net) for cell in cells)
    return wiring


def write_curves(path, frequencies, isolation, noise_figure):
    with open(path, "w") as handle:
        handle.write("frequency_hz,isolation_db,nf_db\n")
        for row in zip(frequencies, isolation, noise_figure):
            handle.write(f"{row[0]:.6e},{row[1]:.3f},{row[2]:.3f}\n")


def check_frequency(spice):
    frequency = spice.vector("frequency").real
    if len(frequency) != 1 or abs(frequency[0] - FREQUENCY) > 1:
        raise SimulationError(f"AC ran at {frequency}, not at {FREQUENCY}")


def ac(spice):
    spice.command("destroy all")
    spice.command(f"ac lin 1 {FREQUENCY} {FREQUENCY}")
    check_frequency(spice)


# Arrays as two-ports
def code_pins(name):
    return [f"{ARRAY_CODES[name]}{bit}" for bit in range(bits(name))]


def array_deck(header, netlist, levels, names=tuple(ARRAY_NODES)):
    """Each array on its own port and supply at the chip's levels, its code pins following that supply or vss."""
    lines = ["kelbal balance arrays as two-ports", f".include {header}", f".include {netlist}"]
    for name in names:
        pins = code_pins(name)
        lines += [f"* {name}",
                  f"Vport_{name} port_{name} 0 dc {levels[ARRAY_NODES[name]]:.9g} ac 0",
                  f"Vvdd_{name} vdd_{name} 0 dc {levels['vdd']:.9g} ac 0",
                  f"X{name} port_{name} 0 vdd_{name} {' '.join(pins)} {name}"]
        # A code pin is its supply times a gain of 0 (open) or 1 (closed)
        lines += [f"E{pin} {pin} 0 vdd_{name} 0 0" for pin in pins]
    return "\n".join(lines) + "\n"


def split_states(name):
    """Codes of a split array's runs: its low group at every code, then its high group at every code but 0."""
    split = SPLIT[name]
    return list(range(2 ** split)) + [high << split for high in range(1, 2 ** (bits(name) - split))]


def array_states(names=tuple(ARRAY_NODES)):
    """Codes of the array runs: tabulated arrays at every code, split arrays at every code of each group of bits,
    the others open and with each bit closed alone."""
    counts = [2 ** bits(name) if name in TABULATED else len(split_states(name)) if name in SPLIT else 1 + bits(name)
              for name in names]
    states = []
    for index in range(max(counts)):
        state = {}
        for name in names:
            if name in TABULATED:
                state[name] = index if index < 2 ** bits(name) else 0
            elif name in SPLIT:
                codes = split_states(name)
                state[name] = codes[index] if index < len(codes) else 0
            else:
                state[name] = 1 << (index - 1) if 1 <= index <= bits(name) else 0
        states.append(state)
    return states


def set_codes(spice, old, new):
    for name in new:
        for bit, pin in enumerate(code_pins(name)):
            level = (new[name] >> bit) & 1
            if old is None or level != (old[name] >> bit) & 1:
                spice.command(f"alter e{pin} gain={level}")


def check_gates(spice, vdd, state):
    """Every switch gate at vdd where its bit is closed and at vss where it is open."""
    for name, value in state.items():
        for bit in range(bits(name)):
            level = spice.vector(f"x{name}.gate{bit}").real[0]
            expected = vdd * ((value >> bit) & 1)
            if abs(level - expected) > GATE_TOLERANCE * vdd:
                raise SimulationError(f"{name} gate {bit} at {level:.3f} V at code {value}")


def array_tables(spice, header, netlist, levels, names=tuple(ARRAY_NODES)):
    """Admittance tables of the arrays from one deck, its codes altered between runs."""
    spice.load(array_deck(header, netlist, levels, names))
    states = array_states(names)
    readings = []
    previous = None
    for state in states:
        set_codes(spice, previous, state)
        previous = state

        # Operating point at this code
        spice.command("destroy all")
        spice.command("op")
        check_gates(spice, levels["vdd"], state)

        # Port drive, then supply drive, on every array at once
        columns = {}
        for drive, other in (("port", "vdd"), ("vdd", "port")):
            for name in names:
                spice.command(f"alter v{drive}_{name} acmag=1")
                spice.command(f"alter v{other}_{name} acmag=0")
            ac(spice)
            for name in names:
                columns.setdefault(name, []).append(
                    [-spice.vector(f"v{reading}_{name}#branch")[0] for reading in ("port", "vdd")])
        readings.append({name: np.array(pair).T for name, pair in columns.items()})
    log(f"arrays at {len(states)} codes")

    tables = {}
    for name in names:
        if name in TABULATED:
            tables[name] = ArrayTable(name, readings[0][name],
                                      codes=[reading[name] for reading in readings[:2 ** bits(name)]])
        elif name in SPLIT:
            low = 2 ** SPLIT[name]
            groups = [reading[name] for reading in readings[:len(split_states(name))]]
            tables[name] = ArrayTable(name, readings[0][name], low=groups[:low], high=groups[:1] + groups[low:])
        else:
            tables[name] = ArrayTable(name, readings[0][name],
                                      closed=[readings[1 + bit][name] for bit in range(bits(name))])
    return tables


def front_end_levels(front_end):
    """DC levels of ANT, BAL and the supply against chip vss in the front end at its code."""
    spice = front_end.spice
    spice.command("destroy all")
    spice.command("op")
    vss = spice.vector("vss").real[0]
    nodes = {"ant": "ant", "bal": "xdut.bal", "vdd": "vdd"}
    return {port: spice.vector(node).real[0] - vss for port, node in nodes.items()}


def measure_banks(front_end, header, netlist):
    """The capacitor banks' tables at this corner, each bank alone at the front end's levels."""
    levels = front_end_levels(front_end)
    try:
        tables = array_tables(front_end.spice, header, netlist, levels, CAPACITORS)
        banks = banks_from_tables(tables)
    except (CompositionError, SearchError) as error:
        raise SimulationError(f"unusable bank tables ({error})") from error
    # Dropping the banks' circuit makes the front end the current circuit again
    front_end.spice.command("remcirc")
    log("bank spans at this corner: " + ", ".join(
        f"{name} {(banks.capacitance(name, SIZES[name] - 1) - banks.capacitance(name, 0)) * 1e15:.1f} fF"
        for name in BANKS))
    return banks


def trim(front_end, start=START, banks=None):
    """Find the balance code at 2.0 GHz from start and return it with the search's record.

    banks holds the capacitor banks' tables at the corner. Without them, the banks are
    run alone at every code first, from the corner's header and netlist.
    """
    front_end.set_code(start)
    if banks is None:
        # The front end has moved into its own folder, so the paths are taken from the project's root
        settings = environment()
        header, netlist = (Path(settings[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        banks = measure_banks(front_end, ROOT / header, ROOT / netlist)
    ant_gain, _ = front_end.ac("vant", [FREQUENCY])
    ant_gain = complex(ant_gain[0])
    log(f"ANT gain at the start code {front_end.code}: {20 * math.log10(abs(ant_gain)):.2f} dB")

    def evaluate(code):
        error = front_end.bridge_error(code, ant_gain)
        log(f"  {code}: isolation {-20 * math.log10(abs(error) + 1e-30):.2f} dB")
        return error

    return search(evaluate, start=start, banks=banks)


def main():
    started = time.process_time()
    settings = environment()
    vdd = float(settings["SIGNOFF_VDD"])
    try:
        wiring = core_wiring(settings["SIGNOFF_NETLIST"])
        front_end = FrontEnd(settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], settings["SIGNOFF_DIR"], vdd, START)
        result = trim(front_end)
    except (SimulationError, SearchError, NetlistError) as exc:
        log(f"trim failed: {exc}")
        return 1
    code = result.code
    log(f"code {code} after {result.evaluations} evaluations")
    if result.out_of_range:
        log(f"the null lies beyond the end of {', '.join(result.out_of_range)}; the best code is kept")
    front_end.set_code(code)

    # Measure at the chosen code
    ant_null, _ = front_end.ac("vant", [FREQUENCY])
    tx_null, antenna = front_end.ac("vtx", [FREQUENCY])
    ant_band, _ = front_end.ac("vant", BAND)
    tx_band, _ = front_end.ac("vtx", BAND)
    band = isolation_db(ant_band, tx_band)
    worst = int(np.argmin(band))
    spectrum = front_end.noise_spectrum()

    # Curves over 1.8 to 2.2 GHz at the chosen code
    ant_curve, _ = front_end.ac("vant", CURVE)
    tx_curve, _ = front_end.ac("vtx", CURVE)
    noise_curve = front_end.noise_sweep(CURVE)
    write_curves(Path(settings["SIGNOFF_DIR"]) / "curves.csv", CURVE, isolation_db(ant_curve, tx_curve),
                 [measure.noise_figure_db(value) for value in noise_curve])

    print(f"iso_null_db = {isolation_db(ant_null, tx_null)[0]:.3f}")
    print(f"iso_band_db = {band[worst]:.3f}")
    print(f"iso_band_worst_ghz = {BAND[worst] / 1e9:.3f}")
    print(f"il_db = {insertion_loss_db(antenna[0]):.3f}")
    print(f"nf_db = {measure.noise_figure_db(spectrum):.3f}")
    print(f"ant_gain_db = {20 * math.log10(abs(ant_null[0])):.3f}")
    print_code(code)
    print(f"evaluations = {result.evaluations}")
    print(f"out_of_range = {len(result.out_of_range)}")
    for net, (_, estimate) in CORE_WIRING.items():
        print(f"wire_{net}_ff = {wiring[net] * 1e15:.2f}")
        print(f"wire_{net}_estimate_ff = {estimate * 1e15:.2f}")
    log(f"trim bench took {time.process_time() - started:.1f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
