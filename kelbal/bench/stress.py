"""Device stress bench under the 0 dBm TX tone."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kelbal import measure
from kelbal.bench.frontend import (FREQUENCY, ROOT, TRANSIENT_SOLVER, UPPER_LEVELS, FrontEnd, cpu_seconds, deck,
                                   enable_sources, environment, instance, log, print_code)
from kelbal.bench.trim import START, trim
from kelbal.coverage import ARRAY_NODES
from kelbal.netlist import NetlistError, Subcircuit, tokens, read_subcircuits
from kelbal.ngspice import SimulationError, run_batch
from kelbal.trim import SearchError

# Blocks whose junctions are reported when forward biased, and every 1.8 V MOS held to the limit
SWITCHES = tuple(ARRAY_NODES)
CELLS = SWITCHES + ("lna",)
MOS = re.compile(r"sky130_fd_pr__([np])fet_01v8(?:_lvt|_hvt)?")
KIT = "sky130_fd_pr__"
GROUND = {"0", "gnd"}

TX_PEAK = math.sqrt(8 * 50 * 1e-3)
STEP = 5e-12
# The tone runs from the operating point, settles for 20 ns and is read over 20 periods
# The operating point already holds each open drain at its bias level, so only the small
# shift that the tone itself causes settles through the 50 kohm bias resistors. A run in
# which any net's mean level or any device figure still moves more than 5 mV from the
# window before fails, since its figures would not be the settled ones.
SETTLE = 20e-9
PERIODS = 20
WINDOW = PERIODS / FREQUENCY
STOP = SETTLE + WINDOW
MAX_DRIFT = 5e-3
MODES = {"active": True, "pd": False}
PAIRS = {"vgd": ("gate", "drain"), "vgs": ("gate", "source"), "vds": ("drain", "source")}
FIGURES = ("vgd", "vgs", "vds", "vjunction")


@dataclass(frozen=True)
class Device:
    name: str
    cell: str
    polarity: int
    drain: str
    gate: str
    source: str
    bulk: str

    def nets(self):
        return (self.drain, self.gate, self.source, self.bulk)


@dataclass(frozen=True)
class Reading:
    figure: str
    value: float
    device: str
    terminals: str
    time: float = math.nan


def _instance(words, where):
    """Name, nodes and model of an X line."""
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        raise NetlistError(f"{where}: instance line without nodes and model: {' '.join(words)}")
    return words[0], positional[:-1], positional[-1]


def _net(local, path, scope, subcircuit):
    if local in GROUND:
        return "0"
    if local in subcircuit.ports:
        return scope[local]
    return f"{path}.{local}" if path else local


def _descend(subcircuits, subcircuit, path, scope, cell, devices, found, depth):
    """Collect the MOS below one subcircuit instance.

    The cell is empty above the checked blocks and names the block once the walk is inside one.
    """
    if depth > 20:
        raise NetlistError(f"{path}: hierarchy deeper than 20 levels")
    for where, words in subcircuit.elements:
        letter = words[0][0]
        mentions_mos = any(MOS.fullmatch(word) for word in words)
        if letter != "x":
            if cell and (mentions_mos or letter == "m"):
                raise NetlistError(f"{where}: MOS line that is not a kit instance: {' '.join(words)}")
            continue
        name, nodes, model = _instance(words, where)
        nets = [_net(node, path, scope, subcircuit) for node in nodes]
        child_path = f"{path}.{name}" if path else name
        match = MOS.fullmatch(model)
        if match:
            if not cell:
                continue
            if len(nets) != 4:
                raise NetlistError(f"{where}: {model} with {len(nets)} nodes, not 4: {' '.join(words)}")
            polarity = 1 if match.group(1) == "n" else -1
            devices.append(Device(child_path, cell, polarity, *nets))
        elif model in subcircuits:
            child = subcircuits[model]
            if len(child.ports) != len(nets):
                raise NetlistError(f"{where}: {len(nets)} nodes on {model}, which has {len(child.ports)} ports")
            inner = cell or (model if model in CELLS else "")
            if model in CELLS:
                found.append(model)
            _descend(subcircuits, child, child_path, dict(zip(child.ports, nets)), inner, devices, found, depth + 1)
        elif cell and not model.startswith(KIT):
            raise NetlistError(f"{where}: instance of {model}, which no file defines: {' '.join(words)}")
        elif cell and mentions_mos:
            raise NetlistError(f"{where}: unreadable MOS line: {' '.join(words)}")


def find_devices(subcircuits, top_line):
    """Every 1.8 V MOS inside the checked blocks below the testbench's top instance line."""
    top = Subcircuit("top", (), (("testbench", tokens(top_line.lower())),))
    devices, found = [], []
    _descend(subcircuits, top, "", {}, "", devices, found, 0)
    for cell in CELLS:
        if cell not in found:
            raise NetlistError(f"no instance of {cell} below the top level")
        if not any(device.cell == cell for device in devices):
            raise NetlistError(f"no 1.8 V MOS found in {cell}")
    return devices


def read_hierarchy(netlist):
    """Subcircuits of the cells' netlist and of the levels above them."""
    subcircuits = {}
    for path in [Path(netlist)] + [ROOT / level for level in UPPER_LEVELS]:
        try:
            text = path.read_text()
        except OSError as error:
            raise NetlistError(f"cannot read {path} ({error.strerror})") from error
        for name, subcircuit in read_subcircuits(text, path.name).items():
            if name in subcircuits:
                raise NetlistError(f"subcircuit {name} defined in {path} and before it")
            subcircuits[name] = subcircuit
    for cell in CELLS:
        if cell not in subcircuits:
            raise NetlistError(f"no subcircuit {cell} in {netlist}")
    return subcircuits


# Measurement
def device_stress(device, t, voltages, start, stop):
    """Largest terminal-pair magnitudes, reverse junction voltage and forward junction voltage."""
    def node(net):
        if net == "0":
            return np.zeros_like(t)
        if net not in voltages:
            raise ValueError(f"no voltage of {net}, which {device.name} needs")
        return np.asarray(voltages[net], dtype=float)

    terminal = {"drain": node(device.drain), "gate": node(device.gate), "source": node(device.source),
                "bulk": node(device.bulk)}
    readings = []
    for figure, (first, second) in PAIRS.items():
        (low, low_time), (high, high_time) = measure.extremes_at(t, terminal[first] - terminal[second], start, stop)
        if high >= -low:
            readings.append(Reading(figure, high, device.name, f"{first}-{second}", high_time))
        else:
            readings.append(Reading(figure, -low, device.name, f"{first}-{second}", low_time))

    # Reverse junction voltage is positive, for NMOS and PMOS alike
    reverse, forward = [], []
    for side in ("drain", "source"):
        junction = device.polarity * (terminal[side] - terminal["bulk"])
        (low, low_time), (high, high_time) = measure.extremes_at(t, junction, start, stop)
        reverse.append(Reading("vjunction", high, device.name, f"{side}-bulk", high_time))
        forward.append(Reading("vforward", -low, device.name, f"{side}-bulk", low_time))
    readings.append(max(reverse, key=lambda reading: reading.value))
    readings.append(max(forward, key=lambda reading: reading.value))
    return readings


def worst(readings):
    """The largest reading of each figure, the first one on a tie."""
    chosen = {}
    for reading in readings:
        if reading.figure not in chosen or reading.value > chosen[reading.figure].value:
            chosen[reading.figure] = reading
    return chosen


def forward_bias(readings, devices):
    """The largest forward junction voltage of any balance switch."""
    switches = {device.name for device in devices if device.cell in SWITCHES}
    candidates = [reading for reading in readings if reading.figure == "vforward" and reading.device in switches]
    if not candidates:
        raise ValueError("no forward junction reading of a balance switch")
    return max(candidates, key=lambda reading: reading.value)


def drift(table, nets, readings, earlier):
    """Largest change from the window before, of a net's mean level or of one device's figure.

    Returns the change in volts and what moved. The means are over whole tone periods, so the
    tone itself cancels.
    """
    t = table["time"]
    largest = (0.0, "nothing")
    for net in nets:
        before = measure.average_current(t, table[net], SETTLE - WINDOW, 1 / FREQUENCY, PERIODS)
        after = measure.average_current(t, table[net], SETTLE, 1 / FREQUENCY, PERIODS)
        if abs(after - before) > largest[0]:
            largest = (abs(after - before), f"mean of {net}")
    if len(readings) != len(earlier):
        raise ValueError(f"{len(readings)} readings in the window but {len(earlier)} before it")
    for now, before in zip(readings, earlier):
        if (now.figure, now.device) != (before.figure, before.device):
            raise ValueError(f"readings out of step: {now.device} {now.figure} against {before.device} {before.figure}")
        if abs(now.value - before.value) > largest[0]:
            largest = (abs(now.value - before.value), f"{now.figure} of {now.device}")
    return largest


def check_settled(table, devices, readings, mode):
    """Drift from the window before, which must stay within MAX_DRIFT."""
    nets = sorted({net for device in devices for net in device.nets()} - {"0"})
    moved, what = drift(table, nets, readings, readings_over(table, devices, SETTLE - WINDOW, SETTLE))
    log(f"{mode}: {moved * 1e3:.2f} mV of drift from the window before ({what})")
    if moved > MAX_DRIFT:
        raise ValueError(f"{mode}: {what} moved {moved * 1e3:.2f} mV from the window before, "
                         f"more than {MAX_DRIFT * 1e3:.0f} mV, so the tone has not settled")
    return moved


# Transient run
def transient_body(vdd, enabled, nets):
    level = vdd if enabled else 0.0
    saved = sorted(set(nets) - {"0"})
    lines = [
        "* TX tone at 0 dBm available, antenna quiet",
        f"Vtx txs 0 dc 0 sin(0 {TX_PEAK:.5f} {FREQUENCY:.4e})",
        "Vant ants 0 dc 0",
        "* Enables through their register buffers",
        *enable_sources(level),
        ".option method=gear",
        TRANSIENT_SOLVER,
        ".control",
    ]
    lines += [f"save {' '.join(saved[first:first + 8])}" for first in range(0, len(saved), 8)]
    lines += [
        f"tran {STEP:.1e} {STOP:.4e} 0 {STEP:.1e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata stress.txt all",
        ".endc",
    ]
    return lines, saved


def run_mode(settings, code, vdd, enabled, devices, folder):
    """One transient, with the table of every saved net."""
    nets = {net for device in devices for net in device.nets()} | {"vdd", "vss"}
    body, saved = transient_body(vdd, enabled, nets)
    text = deck(settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], code, vdd, body, "kelbal stress")
    output = run_batch(text, folder, name="stress")
    if "transient op" in output.lower():
        raise SimulationError(f"no DC operating point in {folder}, only a transient one")
    return measure.read_table(folder / "stress.txt", saved)


def readings_over(table, devices, start, stop):
    readings = []
    for device in devices:
        readings += device_stress(device, table["time"], table, start, stop)
    return readings


def write_readings(path, readings, devices):
    """Every device's figures in one table, highest first."""
    cells = {device.name: device.cell for device in devices}
    lines = ["device,cell,figure,volts,terminals,time_ns"]
    for reading in sorted(readings, key=lambda reading: -reading.value):
        fields = (reading.device, cells[reading.device], reading.figure, f"{reading.value:.4f}", reading.terminals,
                  f"{reading.time * 1e9:.3f}")
        lines.append(",".join(fields))
    Path(path).write_text("\n".join(lines) + "\n")


def stress_mode(settings, code, vdd, mode, devices):
    """Worst reading of each figure in one mode, the forward junction voltage and the chip supply's peak."""
    folder = Path(settings["SIGNOFF_DIR"])
    log(f"{mode}: {STOP * 1e9:.0f} ns of TX tone")
    table = run_mode(settings, code, vdd, MODES[mode], devices, folder / mode)
    readings = readings_over(table, devices, SETTLE, STOP)
    write_readings(folder / f"stress_{mode}.csv", readings, devices)

    # Log the highest readings
    stresses = [reading for reading in readings if reading.figure in FIGURES]
    stresses.sort(key=lambda reading: -reading.value)
    for reading in stresses[:8]:
        log(f"  {reading.device} {reading.terminals} {reading.value:.4f} V")

    # Fail unless every level and figure has settled
    check_settled(table, devices, readings, mode)
    _, supply = measure.extremes(table["time"], table["vdd"] - table["vss"], SETTLE, STOP)
    return worst(readings), forward_bias(readings, devices), supply


def main():
    started = cpu_seconds()
    try:
        settings = environment()
        settings = {**settings, **{name: str(Path(settings[name]).resolve())
                                   for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}}
        vdd = float(settings["SIGNOFF_VDD"])
        devices = find_devices(read_hierarchy(settings["SIGNOFF_NETLIST"]), instance())
        counts = ", ".join(f"{cell} {sum(device.cell == cell for device in devices)}" for cell in CELLS)
        log(f"{len(devices)} MOS checked: {counts}")

        folder = Path(settings["SIGNOFF_DIR"]) / "trim"
        front_end = FrontEnd(settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], folder, vdd, START)
        code = trim(front_end).code
        log(f"code {code}")

        results, forward, supply = {}, {}, {}
        for mode in MODES:
            results[mode], forward[mode], supply[mode] = stress_mode(settings, code, vdd, mode, devices)
    except (SimulationError, SearchError, ValueError) as exc:
        log(f"stress failed: {exc}")
        return 1

    # Report the figures and the device behind each
    largest = None
    for mode in MODES:
        for figure in FIGURES:
            reading = results[mode][figure]
            print(f"{figure}_{mode}_v = {reading.value:.4f}")
            log(f"{figure}_{mode}: {reading.device} {reading.terminals} {reading.value:.4f} V")
            if largest is None or reading.value > largest[1].value:
                largest = (mode, reading)
    print(f"max_v = {largest[1].value:.4f}")
    log(f"max: {largest[1].device} {largest[1].terminals} {largest[1].value:.4f} V ({largest[0]}, "
        f"{largest[1].time * 1e9:.3f} ns)")
    for mode in MODES:
        print(f"vforward_{mode}_v = {forward[mode].value:.4f}")
    highest = max(MODES, key=lambda mode: forward[mode].value)
    reading = forward[highest]
    print(f"vforward_v = {reading.value:.4f}")
    log(f"vforward: {reading.device} {reading.terminals} {reading.value:.4f} V ({highest}, "
        f"{reading.time * 1e9:.3f} ns)")
    for mode in MODES:
        print(f"vsupply_{mode}_v = {supply[mode]:.4f}")
    print(f"devices = {len(devices)}")
    print_code(code)
    log(f"stress bench took {cpu_seconds() - started:.1f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
