"""Coverage bench: trims on the composed front end against the VSWR circles."""

import argparse
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from kelbal.bench.frontend import CODE_PINS, ROOT, FrontEnd, cpu_seconds, deck, enable_sources, environment, log
from kelbal.bench.trim import START, ac, array_tables, trim
from kelbal.coverage import (BONDWIRE_H, FILE_NAME, FREQUENCY, OMEGA, PORTS, Composition, CompositionError,
                             FrontEndPorts, antenna_set, check_agreement, check_codes, fraction_reaching)
from kelbal.ngspice import Shared, SimulationError
from kelbal.trim import FIELDS, Code, SearchError

CHECK_CORNERS = ("tt", "ff_hot")

# Levels above the arrays, without balance_core, whose place the port stub takes
LEVELS = ["spice/hybrid_coil.spice", "spice/kelbal_pads.spice", "spice/kelbal.spice"]

# Rant is set this high so that the antenna port alone terminates the bondwire
OPEN_OHM = 1e12

# Port sources: stub sources inside the core, and the antenna's at the bondwire
PORT_SOURCES = {"ant": "@i.xdut.xcore.iant[acmag]", "bal": "@i.xdut.xcore.ibal[acmag]",
                "vdd": "@i.xdut.xcore.ivdd[acmag]", "antenna": "@iantenna[acmag]"}
PORT_NODES = {"ant": ("ant", "vss"), "bal": ("xdut.bal", "vss"), "vdd": ("vdd", "vss"), "antenna": ("antw", None)}

# Operating point of the front end: the chip supply near vdd, and the LNA on
SUPPLY_TOLERANCE = 0.02
ACTIVE_CURRENT = 1e-3


# Front end with ports in place of the arrays
def stub():
    return [".subckt balance_core ant bal vss vdd " + " ".join(CODE_PINS),
            "Iant vss ant dc 0 ac 0",
            "Ibal vss bal dc 0 ac 0",
            "Ivdd vss vdd dc 0 ac 0",
            ".ends balance_core"]


def port_deck(header, netlist, vdd):
    body = ["* Port stub in place of the arrays", *stub(),
            "* TX source, antenna held at zero, antenna port at the board end of the bondwire",
            "Vtx txs 0 dc 0 ac 1",
            "Vant ants 0 dc 0 ac 0",
            "Iantenna 0 antw dc 0 ac 0",
            *enable_sources(vdd),
            ".save v(ant) v(vss) v(xdut.bal) v(vdd) v(antw) v(outp) v(outn) i(vsupply)"]
    return deck(header, netlist, START, vdd, body, "kelbal front end with ports in place of the arrays", LEVELS)


def operating_point(spice, vdd):
    """DC levels of the array ports and the supply against chip vss, with the LNA on."""
    spice.command("destroy all")
    spice.command("op")
    levels = {port: spice.vector(node).real[0] - spice.vector(reference).real[0]
              for port, (node, reference) in PORT_NODES.items() if reference}
    current = -spice.vector("vsupply#branch").real[0]
    if abs(levels["vdd"] - vdd) > SUPPLY_TOLERANCE * vdd:
        raise SimulationError(f"chip supply at {levels['vdd']:.3f} V for {vdd} V")
    if current < ACTIVE_CURRENT:
        raise SimulationError(f"front end draws {current * 1e3:.3f} mA, so the LNA is off")
    log(f"front end: {levels['vdd'] * 1e3:.2f} mV on chip, {current * 1e3:.2f} mA, ANT at {levels['ant'] * 1e3:.3f} mV "
        f"and BAL at {levels['bal'] * 1e3:.3f} mV")
    return levels


def port_run(spice):
    """Port voltages and differential output of one AC solve."""
    ac(spice)
    voltages = []
    for port in PORTS:
        node, reference = PORT_NODES[port]
        voltage = spice.vector(node)[0]
        if reference:
            voltage -= spice.vector(reference)[0]
        voltages.append(voltage)
    return np.array(voltages), complex(spice.vector("outp")[0] - spice.vector("outn")[0])


def front_end_ports(spice, header, netlist, vdd):
    """The TX run and one unit-current run at each port, and the DC levels at the ports."""
    spice.load(port_deck(header, netlist, vdd))
    spice.command(f"alter rant = {OPEN_OHM:g}")
    levels = operating_point(spice, vdd)
    tx_run = port_run(spice)
    log("front end: TX drive")
    spice.command("alter vtx acmag=0")
    unit_runs = []
    for port in PORTS:
        for other in PORTS:
            spice.command(f"alter {PORT_SOURCES[other]}={1 if other == port else 0}")
        unit_runs.append(port_run(spice))
        log(f"front end: unit current at {port}")
    spice.command("remcirc")
    return FrontEndPorts.from_runs(tx_run, unit_runs), levels


def compose(header, netlist, folder, vdd, corner):
    spice = Shared(folder, "composition.log")
    ports, levels = front_end_ports(spice, header, netlist, vdd)
    # Bias the arrays as the front end does, since 1 mV less supply moves a closed
    # switch by about 1e-4, which shows in a null deeper than 60 dB
    arrays = array_tables(spice, header, netlist, levels)
    return Composition(ports, arrays, corner)


# Trims on the composition
def trim_circles(composition):
    """Trim at every antenna of each circle, keeping the results in antenna order."""
    trims = {}
    for name, antennas in antenna_set().items():
        trims[name] = [(complex(z), composition.trim(z, START)) for z in antennas]
        worst = min(result.isolation_db() for _, result in trims[name])
        log(f"{name}: worst {worst:.1f} dB over {len(antennas)} antennas")
    return trims


def check_antennas(composition, trims, center):
    """The antennas needing the highest R_BAL and the two extremes of C_ANT - k C_BAL, and 50 ohm.

    The 50 ohm antenna nulls deeply at every corner, where a small error in either gain
    shows most, while the circles' extremes end at an array end.
    """
    needs = []
    for name, results in trims.items():
        for index, (z, result) in enumerate(results):
            resistance, capacitance = composition.needed_balance(result.code, z)
            needs.append({"label": f"{name}_{index}", "z": z, "code": result.code,
                          "r_bal": resistance, "c_eff": capacitance})
    chosen = [max(needs, key=lambda need: need["r_bal"])]
    for pick in (max, min):
        rest = [need for need in needs if need not in chosen]
        chosen.append(pick(rest, key=lambda need: need["c_eff"]))
    resistance, capacitance = composition.needed_balance(center.code, 50.0)
    chosen.append({"label": "ohm50", "z": complex(50.0), "code": center.code,
                   "r_bal": resistance, "c_eff": capacitance})
    for need in chosen:
        log(f"check antenna {need['label']}: {need['z']:.1f} ohm, needs R_BAL {need['r_bal']:.1f} ohm "
            f"and C_ANT - k C_BAL {need['c_eff'] * 1e12:.3f} pF, composed code {need['code']}")
    return chosen


def fields(code):
    return [getattr(code, name) for name in FIELDS]


def transistor_check(composition, composition_path, chosen, folder):
    """Transistor trims in a child process on the composition's bank tables, then the gains composed at their codes."""
    request = {"composition": str(composition_path),
               "antennas": [{"label": need["label"], "z": [need["z"].real, need["z"].imag],
                             "start": fields(need["code"])} for need in chosen]}
    folder.mkdir(parents=True, exist_ok=True)
    request_path, result_path = folder / "request.json", folder / "result.json"
    request_path.write_text(json.dumps(request, indent=1) + "\n")
    result_path.unlink(missing_ok=True)
    child = subprocess.run([sys.executable, "-m", "kelbal.bench.coverage", "--transistors", str(request_path),
                            str(result_path)], cwd=ROOT)
    if child.returncode != 0 or not result_path.exists():
        raise SimulationError(f"transistor runs failed (exit code {child.returncode})")
    measured = json.loads(result_path.read_text())
    if len(measured) != len(chosen):
        raise SimulationError(f"transistor results for {len(measured)} antennas, {len(chosen)} asked")

    composed, transistor = [], []
    for need, entry in zip(chosen, measured):
        if entry["label"] != need["label"]:
            raise SimulationError(f"transistor result for {entry['label']} where {need['label']} was asked")
        for point in entry["points"]:
            code = Code(*point["code"])
            composed += list(composition.gains(code, need["z"]))
            transistor += [complex(*point["tx"]), complex(*point["ant"])]
        trimmed = Code(*entry["code"])
        log(f"{need['label']}: transistor trim {trimmed} at {entry['isolation_db']:.1f} dB "
            f"({entry['evaluations']} evaluations), composed {composition.isolation_db(trimmed, need['z']):.1f} dB "
            f"there and {composition.isolation_db(need['code'], need['z']):.1f} dB at {need['code']}")
    return check_agreement(composed, transistor)


def main():
    started = cpu_seconds()
    settings = environment()
    vdd = float(settings["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    header, netlist, folder = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], Path(settings["SIGNOFF_DIR"])
    try:
        composition = compose(header, netlist, folder, vdd, corner)
        composition.save(folder / FILE_NAME)
        log(f"composition written to {folder / FILE_NAME}")

        trims = trim_circles(composition)
        center = composition.trim(50.0, START)
        figures = {"iso50_db": center.isolation_db()}
        for name, results in trims.items():
            isolations = [result.isolation_db() for _, result in results]
            figures[f"{name}_fraction"] = fraction_reaching(isolations)
            figures[f"{name}_worst_db"] = min(isolations)
            figures[f"{name}_out_of_range"] = sum(1 for _, result in results if result.out_of_range)

        agreement = None
        if corner in CHECK_CORNERS:
            agreement = transistor_check(composition, folder / FILE_NAME, check_antennas(composition, trims, center),
                                         folder / "transistors")
        else:
            log(f"no transistor check at {corner or 'this corner'}, only at {' and '.join(CHECK_CORNERS)}")
    except (SimulationError, SearchError, CompositionError, OSError, ValueError, KeyError) as exc:
        log(f"coverage failed: {exc}")
        return 1

    print(f"iso50_db = {figures['iso50_db']:.3f}")
    for name in antenna_set():
        print(f"{name}_fraction = {figures[f'{name}_fraction']:.4f}")
        print(f"{name}_worst_db = {figures[f'{name}_worst_db']:.3f}")
        print(f"{name}_out_of_range = {figures[f'{name}_out_of_range']}")
    passed = True
    if agreement:
        worst_db, worst_deg, passed = agreement
        print(f"check_db = {worst_db:.3f}")
        print(f"check_deg = {worst_deg:.3f}")
        if not passed:
            log("the composition disagrees with the transistors beyond 1 dB or 5 degrees")
    print(f"cpu_s = {cpu_seconds() - started:.1f}")
    return 0 if passed else 1


# Transistor runs, in a process of their own since libngspice is loaded once a process
def transistors(request_path, result_path):
    settings = environment()
    vdd = float(settings["SIGNOFF_VDD"])
    request = json.loads(Path(request_path).read_text())
    banks = Composition.read(request["composition"]).banks()
    antennas = request["antennas"]
    folder = Path(result_path).parent
    start = Code(*antennas[0]["start"])
    front_end = FrontEnd(settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], folder, vdd, start)
    results = []
    for entry in antennas:
        z = complex(*entry["z"])
        front_end.spice.command(f"alter rant = {z.real:.9g}")
        front_end.spice.command(f"alter lant = {BONDWIRE_H + z.imag / OMEGA:.9g}")
        log(f"transistor trim at {entry['label']} ({z:.1f} ohm)")
        result = trim(front_end, Code(*entry["start"]), banks)
        points = []
        for code in check_codes(result.code):
            front_end.set_code(code)
            tx_gain = complex(front_end.ac("vtx", [FREQUENCY])[0][0])
            ant_gain = complex(front_end.ac("vant", [FREQUENCY])[0][0])
            points.append({"code": fields(code), "tx": [tx_gain.real, tx_gain.imag],
                           "ant": [ant_gain.real, ant_gain.imag]})
        isolation = 20 * math.log10(abs(complex(*points[0]["ant"])) / abs(complex(*points[0]["tx"])))
        results.append({"label": entry["label"], "code": fields(result.code),
                        "evaluations": result.evaluations, "out_of_range": list(result.out_of_range),
                        "isolation_db": isolation, "points": points})
    Path(result_path).write_text(json.dumps(results, indent=1) + "\n")


def entry():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transistors", nargs=2, metavar=("REQUEST", "RESULT"),
                        help="transistor trims and gains for the antennas in REQUEST, written to RESULT")
    args = parser.parse_args()
    if args.transistors:
        try:
            transistors(*args.transistors)
        except (SimulationError, SearchError, CompositionError, OSError, ValueError, KeyError) as exc:
            log(f"transistor runs failed: {exc}")
            return 1
        return 0
    return main()


if __name__ == "__main__":
    sys.exit(entry())
