"""Trim bench: balance code search, then isolation, insertion loss and noise figure."""

import math
import sys
import time
from pathlib import Path

import numpy as np

from kelbal import measure
from kelbal.bench.frontend import BAND, FREQUENCY, FrontEnd, environment, log, print_code
from kelbal.netlist import NetlistError, net_capacitance, read_subcircuits
from kelbal.ngspice import SimulationError
from kelbal.trim import Code, SearchError, search

START = Code(256, 8, 16)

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


def trim(front_end, start=START):
    """Find the balance code at 2.0 GHz from start and return it with the search's record."""
    front_end.set_code(start)
    ant_gain, _ = front_end.ac("vant", [FREQUENCY])
    ant_gain = complex(ant_gain[0])
    log(f"ANT gain at the start code {front_end.code}: {20 * math.log10(abs(ant_gain)):.2f} dB")

    def evaluate(code):
        error = front_end.bridge_error(code, ant_gain)
        log(f"  {code}: isolation {-20 * math.log10(abs(error) + 1e-30):.2f} dB")
        return error

    return search(evaluate, start=start)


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
