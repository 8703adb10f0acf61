"""LNA stability bench at the trimmed code."""

import math
import sys
from pathlib import Path

import numpy as np

from kelbal.bench.frontend import (TRANSIENT_SOLVER, FrontEnd, cpu_seconds, deck, enable_sources, environment, log,
                                   print_code)
from kelbal.bench.trim import START, trim
from kelbal.measure import _record, read_table
from kelbal.ngspice import SimulationError, run_batch
from kelbal.trim import SearchError

# Fixture antenna resistor for each termination
# The short sits at the board end of the bondwire, where Vant holds ants at 0 V.
TERMINATIONS = {"50ohm": 50.0, "open": 1e12, "short": 1e-3}
COLUMNS = ["outd", "i(vsupply)"]

# Kick time and the windows after it
# The run starts from its DC operating point, so 5 ns before the kick is enough for the baseline.
KICK = 5e-9
BASELINE = (-5e-9, 0.0)
EARLY = (0.0, 10e-9)
LATE = (50e-9, 60e-9)
STOP = KICK + LATE[1] + 0.5e-9

# Kick of 2 mA for 100 ps with 20 ps edges, which moves 0.2 pC from BAL to ANT
KICK_CURRENT = 2e-3
KICK_EDGE = 20e-12
KICK_WIDTH = 100e-12

# Integration method and largest time step, 40 points a period at 2 GHz
# The trapezoidal rule adds no damping of its own, so a slowly dying or growing ring reads
# as it is. Gear at this step would take 5 dB off a lossless 2 GHz ring over the 50 ns to
# the late window. The kick's edges are breakpoints, where ngspice shortens the step and
# restarts at first order, so they leave no trapezoidal ringing.
METHOD = "trap"
STEP = 12.5e-12

# Below this supply current the LNA is off, and a quiet output would read as stable
MIN_SUPPLY_A = 4e-3
# Smallest early peak that shows the kick reached the output
MIN_PEAK_V = 1e-3


def table_name(termination):
    return f"stability_{termination}.txt"


def _window(t, start, stop, name):
    """Mask of the samples in [start, stop], which the record must span."""
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"{name}: window {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside the record "
                         f"({t[0] * 1e9:.2f} to {t[-1] * 1e9:.2f} ns)")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"{name}: fewer than two samples from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return inside


def peaks(t, output, kick=KICK):
    """Peak deviation of output from its level before the kick, early and late, in volts."""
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
    return early, late


def ring_db(t, output, kick=KICK):
    """Late peak over early peak after the kick, in dB."""
    early, late = peaks(t, output, kick)
    return 20 * math.log10(late / early)


def termination_ring(path, kick=KICK):
    """Ring in dB and early peak in volts of one run, after checking that the LNA was biased."""
    table = read_table(path, COLUMNS)
    t = table["time"]

    # Check that the LNA draws its current before the kick
    supply = -table["i(vsupply)"][_window(t, kick + BASELINE[0], kick + BASELINE[1], "supply")]
    if supply.mean() < MIN_SUPPLY_A:
        raise ValueError(f"{Path(path).name}: supply current {supply.mean() * 1e3:.3g} mA before the kick, "
                         "so the LNA is not biased")
    early, late = peaks(t, table["outd"], kick)
    return 20 * math.log10(late / early), early


def figures(folder, kick=KICK):
    """Ring and early peak of each termination, and the termination with the worst ring."""
    results = {name: termination_ring(Path(folder) / table_name(name), kick) for name in TERMINATIONS}
    rings = {name: ring for name, (ring, _) in results.items()}
    early = {name: peak for name, (_, peak) in results.items()}
    worst = max(rings, key=rings.get)
    return rings, early, worst


# Transient runs
def kick_body(vdd, step=STEP, stop=STOP):
    """Sources, kick and one reset transient for each termination."""
    lines = [
        "* RF sources quiet",
        "Vtx txs 0 dc 0",
        "Vant ants 0 dc 0",
        "* Enables high through their register buffers",
        *enable_sources(vdd),
        "* Kick the coil ends apart",
        "* An ideal current source, so the kick adds no load to either end",
        f"Ikick xdut.bal ant pulse(0 {KICK_CURRENT:g} {KICK:.4e} {KICK_EDGE:.4e} {KICK_EDGE:.4e} "
        f"{KICK_WIDTH:.4e} 1)",
        f".option method={METHOD}",
        TRANSIENT_SOLVER,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]

    # Reset before each run, since a second tran starts from the state that the first left
    for name, ohms in TERMINATIONS.items():
        lines += [
            "reset",
            f"alter rant = {ohms:g}",
            "save outp outn i(vsupply)",
            f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
            "let outd = v(outp) - v(outn)",
            f"wrdata {table_name(name)} outd i(vsupply)",
        ]
    lines.append(".endc")
    return lines


def run_kicks(settings, code, vdd, folder, step=STEP, stop=STOP):
    """The three kicked transients in one ngspice run."""
    text = deck(settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], code, vdd, kick_body(vdd, step, stop),
                "kelbal stability")
    output = run_batch(text, folder, name="stability")
    if "transient op" in output.lower():
        raise SimulationError(f"no DC operating point in {folder}, only a transient one")
    return output


def main():
    started = cpu_seconds()
    try:
        settings = environment()
        settings = {**settings, **{name: str(Path(settings[name]).resolve())
                                   for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}}
        vdd = float(settings["SIGNOFF_VDD"])
        folder = Path(settings["SIGNOFF_DIR"])

        # Trim at this corner with the 50 ohm antenna
        front_end = FrontEnd(settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], folder / "trim", vdd, START)
        result = trim(front_end)
        code = result.code
        log(f"code {code}")
        if result.out_of_range:
            log(f"the null lies beyond the end of {', '.join(result.out_of_range)}; the best code is kept")

        # Kick at that code
        log(f"kick: {len(TERMINATIONS)} runs of {STOP * 1e9:.1f} ns at steps of {STEP * 1e12:.1f} ps or less")
        run_kicks(settings, code, vdd, folder / "kick")
        rings, early, worst = figures(folder / "kick")
    except (SimulationError, SearchError, ValueError) as exc:
        log(f"stability failed: {exc}")
        return 1

    # Report each termination and the worst
    for name in TERMINATIONS:
        print(f"ring_{name}_db = {rings[name]:.2f}")
        print(f"peak_{name}_mv = {early[name] * 1e3:.3f}")
    log(f"worst ring with the {worst} antenna")
    print(f"ring_db = {rings[worst]:.2f}")
    print_code(code)
    log(f"stability bench took {cpu_seconds() - started:.1f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
