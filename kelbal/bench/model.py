"""Model bench: the behavioural model against the transistors at the trimmed code."""

import math
import os
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from kelbal import measure, records
from kelbal.bench.frontend import FREQUENCY, ROOT, FrontEnd, environment, log, print_code
from kelbal.bench.trim import START, code_pins, front_end_levels, isolation_db, trim
from kelbal.coverage import ARRAY_NODES
from kelbal.model import (EXCITATIONS, FLICKER_HZ, FREQUENCIES, LNA_PINS, MODEL_LEVELS, SOURCE_OHM, ModelError,
                          array_tables, lna_tables, model_cards, noise_terms, osdi_lines)
from kelbal.ngspice import SimulationError, read_values, run_batch
from kelbal.netlist import NetlistError
from kelbal.register import BUFFER, REGISTER
from kelbal.trim import FIELDS, SearchError

SWEEP = "ac lin 3 {:.6e} {:.6e}".format(FREQUENCIES[0], FREQUENCIES[-1])

# Mixer input and output wiring on each LNA output, as in the top level and fixture
OUTPUT_LOAD = "170f"


def echo_complex(name, expression, count=len(FREQUENCIES)):
    """Control lines that print the real and imaginary parts of a vector, point by point."""
    lines = [f"let {name}_re = real({expression})", f"let {name}_im = imag({expression})"]
    for index in range(count):
        for part in ("re", "im"):
            # A one-point vector is a scalar, which ngspice refuses to index
            element = f"{name}_{part}[{index}]" if count > 1 else f"{name}_{part}"
            lines.append(f"let {name}_{part}_{index} = {element}")
            lines.append(f"echo {name}_{part}_{index} = $&{name}_{part}_{index}")
    return lines


def read_complex(text, name, count=len(FREQUENCIES)):
    keys = [f"{name}_{part}_{index}" for index in range(count) for part in ("re", "im")]
    values = read_values(text, keys)
    return np.array([complex(values[f"{name}_re_{index}"], values[f"{name}_im_{index}"]) for index in range(count)])


def code_levels(code, vdd):
    """Code sources; each array copy reaches them through its own 1 kohm resistors and buffers."""
    return [f"V{pin} s{pin} 0 dc {vdd * level}" for pin, level in code.bits().items()]


def lna_copy(label, excitation, vdd):
    """One LNA with its bias and its own supply, driven at some pins and shorted at the rest."""
    drive = {pin: f"ac {magnitude} {phase}" for pin, (magnitude, phase) in EXCITATIONS[excitation].items()}
    lines = [f"* LNA driven {excitation}",
             f"Xlna_{label} inp_{label} inn_{label} outp_{label} outn_{label} vdd_{label} 0 en_{label} iref_{label} lna",
             f"Xbias_{label} vdd_{label} 0 en_{label} iref_{label} bias",
             f"Ren_{label} en ben_{label} 1k",
             f"Xreg_en_{label} ben_{label} 0 0 vdd_{label} vdd_{label} en_{label} {BUFFER}",
             f"Cw_{label} iref_{label} 0 30f",
             f"Vvdd_{label} vdd_{label} 0 dc {vdd} {drive.get('vdd', 'ac 0')}"]
    for pin in ("inp", "inn"):
        lines.append(f"V{pin}_{label} {pin}_{label} 0 dc 0 {drive.get(pin, 'ac 0')}")
    # Outputs sit near vdd, so their sources reach them through a DC block
    for pin in ("outp", "outn"):
        lines.append(f"C{pin}_{label} {pin}_{label} b{pin}_{label} 1m")
        lines.append(f"V{pin}_{label} b{pin}_{label} 0 dc 0 {drive.get(pin, 'ac 0')}")
    return lines


def array_copy(port, drive, vdd, level=0.0):
    """One array on its own supply and code resistors, driven at its port or its supply.

    The port sits at the front end's own DC level of its node, because a closed R_BAL switch
    at exactly 0 V from drain to source takes its gate charge split from the sign of the
    solver's rounding.
    """
    label = f"{port}_{drive}"
    lines = [f"* {port} arrays driven at their {drive}"]
    for cell in (name for name, node in ARRAY_NODES.items() if node == port):
        names = []
        for pin in code_pins(cell):
            lines.append(f"R{pin}_{label} s{pin} b{pin}_{label} 1k")
            lines.append(f"Xreg_{pin}_{label} b{pin}_{label} 0 0 vdd_{label} vdd_{label} {pin}_{label} {BUFFER}")
            names.append(f"{pin}_{label}")
        lines.append(f"X{cell}_{label} {label} 0 vdd_{label} {' '.join(names)} {cell}")
    lines.append(f"Vport_{label} {label} 0 dc {level:.9g} {'ac 1' if drive == 'port' else 'ac 0'}")
    lines.append(f"Vvdd_{label} vdd_{label} 0 dc {vdd} {'ac 1' if drive == 'supply' else 'ac 0'}")
    return lines


def block_deck(header, netlist, code, vdd, levels):
    """AC of the arrays and of five LNA copies at the code, then the LNA's output noise."""
    lines = ["kelbal blocks at the code in use", f".include {header}", f".include {netlist}", f".include {REGISTER}",
             f"Vdd vdd 0 dc {vdd}",
             f"Ven en 0 dc {vdd}"]
    lines += code_levels(code, vdd)
    for port in ("bal", "ant"):
        for drive in ("port", "supply"):
            lines += array_copy(port, drive, vdd, levels[port])
    for label, excitation in enumerate(EXCITATIONS):
        lines += lna_copy(label, excitation, vdd)
    lines += ["* LNA for noise, inputs in the hybrid's source resistance and outputs in the mixer",
              "Xlna_nz inzp inzn onzp onzn vdd 0 en_nz iref_nz lna",
              "Xbias_nz vdd 0 en_nz iref_nz bias",
              "Ren_nz en ben_nz 1k",
              f"Xreg_en_nz ben_nz 0 0 vdd vdd en_nz {BUFFER}",
              "Cw_nz iref_nz 0 30f",
              "Vnz snz 0 dc 0 ac 0",
              f"Rnzp snz inzp {SOURCE_OHM} noisy=0",
              f"Rnzn inzn 0 {SOURCE_OHM} noisy=0",
              f"Clnzp onzp 0 {OUTPUT_LOAD}",
              f"Clnzn onzn 0 {OUTPUT_LOAD}",
              "Inz onzp onzn dc 0 ac 1"]

    control = [".control", SWEEP]
    for port in ("bal", "ant"):
        for drive in ("port", "supply"):
            label = f"{port}_{drive}"
            control += echo_complex(f"{label}_port", f"-i(vport_{label})")
            control += echo_complex(f"{label}_supply", f"-i(vvdd_{label})")
    for label, excitation in enumerate(EXCITATIONS):
        for pin in LNA_PINS:
            control += echo_complex(f"{excitation}_{pin}", f"-i(v{pin}_{label})")
    points = {"high": FREQUENCY, "low_a": FLICKER_HZ[0], "low_b": FLICKER_HZ[1]}
    control += echo_complex("z_high", "v(onzp) - v(onzn)")
    for name, frequency in points.items():
        if name != "high":
            control += [f"ac lin 1 {frequency:.6e} {frequency:.6e}"]
            control += echo_complex(f"z_{name}", "v(onzp) - v(onzn)", 1)
    for name, frequency in points.items():
        control += ["destroy all", f"noise v(onzp, onzn) vnz lin 1 {frequency:.6e} {frequency:.6e}",
                    "setplot noise1",
                    f"let density_{name} = onoise_spectrum",
                    f"echo noise_{name} = $&density_{name}"]
    control += [".endc"]
    return "\n".join(lines + control) + "\n"


def read_blocks(text):
    """Array tables, LNA tables and the noise terms from the block run's output."""
    arrays = {}
    for port in ("bal", "ant"):
        currents = {drive: {reading: read_complex(text, f"{port}_{drive}_{reading}") for reading in ("port", "supply")}
                    for drive in ("port", "supply")}
        arrays[port] = array_tables(currents)
    currents = {excitation: {pin: read_complex(text, f"{excitation}_{pin}") for pin in LNA_PINS}
                for excitation in EXCITATIONS}
    tables, conversion = lna_tables(currents)

    # Output noise current: output noise voltage over the transimpedance between the outputs
    values = read_values(text, ["noise_high", "noise_low_a", "noise_low_b"])
    densities = {}
    for name in ("high", "low_a", "low_b"):
        impedance = read_complex(text, f"z_{name}", 3 if name == "high" else 1)
        impedance = abs(impedance[1] if name == "high" else impedance[0])
        if impedance <= 0:
            raise ModelError(f"zero transimpedance between the LNA outputs ({name})")
        densities[name] = (values[f"noise_{name}"] / impedance) ** 2
    noise = noise_terms(densities["high"], densities["low_a"], densities["low_b"])
    return arrays["bal"], arrays["ant"], tables, conversion, noise


def model_deck(header, cards, sweep, noise=True):
    """The model in the same fixture, AC from each source and the noise at 2.0 GHz."""
    lines = ["kelbal model", f".include {header}"]
    lines += [f".include {ROOT / path}" for path in MODEL_LEVELS]
    lines.append(f".include {ROOT / 'benches' / 'fixture.spice'}")
    lines += ["Xdut tx ant outp outn vdd vss kelbal_model", cards,
              "Vtx txs 0 dc 0 ac 1", "Vant ants 0 dc 0 ac 0"]
    lines += osdi_lines()
    count = int(sweep.split()[2])
    control = [".control", sweep] + echo_complex("model_tx", "v(outp) - v(outn)", count)
    control += ["alter vtx acmag=0", "alter vant acmag=1", sweep]
    control += echo_complex("model_ant", "v(outp) - v(outn)", count)
    if noise:
        control += ["destroy all", f"noise v(outp, outn) vant lin 1 {FREQUENCY:.6e} {FREQUENCY:.6e}",
                    "setplot noise1",
                    "let density = inoise_spectrum", "echo model_input_noise = $&density"]
    control.append(".endc")
    return "\n".join(lines + control) + "\n"


def run_model(header, cards, folder, sweep=SWEEP, noise=True, name="model"):
    text = run_batch(model_deck(header, cards, sweep, noise), folder, name)
    count = int(sweep.split()[2])
    tx = read_complex(text, "model_tx", count)
    ant = read_complex(text, "model_ant", count)
    spectrum = read_values(text, ["model_input_noise"])["model_input_noise"] if noise else None
    return isolation_db(ant, tx), spectrum


def bal_map_deck(header, netlist, code, vdd, variants, levels):
    """The BAL arrays driven at their port and their supply, run at each code in turn."""
    lines = ["kelbal BAL arrays over codes", f".include {header}", f".include {netlist}", f".include {REGISTER}"]
    lines += code_levels(code, vdd)
    lines += array_copy("bal", "port", vdd, levels["bal"]) + array_copy("bal", "supply", vdd, levels["bal"])
    control = [".control"]
    current = code
    for label, variant in variants.items():
        for pin, level in variant.bits().items():
            if current.bits()[pin] != level:
                control.append(f"alter v{pin} dc={vdd * level}")
        current = variant
        control += ["destroy all", SWEEP]
        for drive in ("port", "supply"):
            control += echo_complex(f"{label}_{drive}_port", f"-i(vport_bal_{drive})")
            control += echo_complex(f"{label}_{drive}_supply", f"-i(vvdd_bal_{drive})")
    control.append(".endc")
    return "\n".join(lines + control) + "\n"


def write_records(target, corner, header, netlist, vdd, code, history, cards, folder, levels):
    """Sweep of the model at the code, and at the map corner the code map and the search's path."""
    target = Path(target)
    records.write_csv(target / "code.csv", list(FIELDS), [[getattr(code, name) for name in FIELDS]])
    records.write_csv(target / "search.csv", list(FIELDS) + ["isolation_db"],
                      [[getattr(step, name) for name in FIELDS] + [f"{-20 * math.log10(abs(error) + 1e-30):.3f}"]
                       for step, error in history])

    log("records: model sweep")
    sweep = records.sweep_line()
    isolation, _ = run_model(header, cards, folder / "sweep", sweep, noise=False, name="sweep")
    start, stop, count = records.SWEEP
    frequencies = np.linspace(start, stop, count)
    records.write_csv(target / "sweep.csv", ["frequency_hz", "model_isolation_db"],
                      [[f"{frequency:.6e}", f"{value:.3f}"] for frequency, value in zip(frequencies, isolation)])
    if corner != records.MAP_CORNER:
        return

    # Tabulate R_BAL and C_BAL one at a time around the code
    rbs, cbs = records.map_codes(code)
    variants = {"base": code}
    variants.update({f"rb{rb}": replace(code, rb=rb) for rb in rbs})
    variants.update({f"cb{cb}": replace(code, cb=cb) for cb in cbs})
    log(f"records: BAL arrays at {len(variants)} codes")
    text = run_batch(bal_map_deck(header, netlist, code, vdd, variants, levels), folder / "map_blocks", "map_blocks")
    tables = {}
    for label in variants:
        currents = {drive: {reading: read_complex(text, f"{label}_{drive}_{reading}") for reading in ("port", "supply")}
                    for drive in ("port", "supply")}
        tables[label] = array_tables(currents)

    # Model at every point of the map
    points = [(rb, cb) for rb in rbs for cb in cbs]
    point_cards = [records.bal_cards(records.combined_tables(
        tables["base"], {rb: tables[f"rb{rb}"] for rb in rbs}, {cb: tables[f"cb{cb}"] for cb in cbs}, rb, cb))
        for rb, cb in points]
    log(f"records: model at {len(points)} codes")
    deck = _with_map(model_deck(header, cards, "ac lin 1 2e9 2e9", noise=False), records.map_control(point_cards))
    text = run_batch(deck, folder / "map_model", "map_model")
    isolation = records.map_isolation(read_values(text, records.map_names(len(points))), len(points))
    records.write_csv(target / "map.csv", ["rb", "cb", "model_isolation_db"],
                      [[rb, cb, f"{value:.3f}"] for (rb, cb), value in zip(points, isolation)])


def _with_map(deck, lines):
    """Append map lines to the last control section of a model deck."""
    head, _, tail = deck.rpartition(".endc")
    return head + "\n".join(lines) + "\n.endc" + tail


def main():
    started = time.process_time()
    settings = environment()
    vdd = float(settings["SIGNOFF_VDD"])
    header, netlist, folder = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], Path(settings["SIGNOFF_DIR"])
    try:
        # Trim and measure the transistors
        front_end = FrontEnd(header, netlist, folder, vdd, START)
        result = trim(front_end)
        code = result.code
        log(f"code {code} after {result.evaluations} evaluations")
        front_end.set_code(code)
        levels = front_end_levels(front_end)
        ant, _ = front_end.ac("vant", FREQUENCIES)
        tx, _ = front_end.ac("vtx", FREQUENCIES)
        transistor = isolation_db(ant, tx)
        transistor_nf = measure.noise_figure_db(front_end.noise_spectrum())

        # Tabulate the blocks at that code and fit the model
        log("block AC and noise runs")
        text = run_batch(block_deck(header, netlist, code, vdd, levels), folder / "blocks", "blocks")
        balance, antenna, tables, conversion, noise = read_blocks(text)
        cards = model_cards(balance, antenna, tables, noise)
        (folder / "model_cards.spice").write_text(cards)

        # Same fixture with the model
        log("model AC and noise run")
        model, spectrum = run_model(header, cards, folder / "model")
        model_nf = measure.noise_figure_db(spectrum)
    except (SimulationError, SearchError, NetlistError, ModelError, ValueError) as exc:
        log(f"model bench failed: {exc}")
        return 1

    errors = np.abs(model - transistor)
    print(f"transistor_iso_low_db = {transistor[0]:.3f}")
    print(f"transistor_iso_null_db = {transistor[1]:.3f}")
    print(f"transistor_iso_high_db = {transistor[2]:.3f}")
    print(f"model_iso_low_db = {model[0]:.3f}")
    print(f"model_iso_null_db = {model[1]:.3f}")
    print(f"model_iso_high_db = {model[2]:.3f}")
    print(f"iso_error_db = {max(errors[0], errors[2]):.3f}")
    print(f"transistor_nf_db = {transistor_nf:.3f}")
    print(f"model_nf_db = {model_nf:.3f}")
    print(f"lna_mode_conversion = {conversion:.3e}")
    print_code(code)

    # Long records, asked for by make records
    target = os.environ.get("KELBAL_RECORDS")
    if target:
        try:
            write_records(target, os.environ.get("SIGNOFF_CORNER", ""), header, netlist, vdd, code, result.history,
                          cards, folder, levels)
        except (SimulationError, ModelError, ValueError, OSError) as exc:
            log(f"records failed: {exc}")
            return 1
    log(f"model bench took {time.process_time() - started:.1f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
