"""Duplex bench: the whole front end woken by its sequencer, then TX and antenna tones."""

import math
import sys
import time
from pathlib import Path

import numpy as np

from kelbal import measure
from kelbal.bench.frontend import ROOT, TRANSIENT_SOLVER, FrontEnd, deck, environment, log, print_code
from kelbal.bench.trim import START, trim
from kelbal.ngspice import SimulationError, run_batch
from kelbal.trim import SearchError

# Routed sequencer, with its clock tree and wires
SEQUENCER = ROOT / "build" / "seqflow" / "wake_seq_routed.spice"
CLOCK = 26e6
TX_FREQUENCY = 2.000e9
ANT_FREQUENCY = 2.050e9
# 0 dBm and -30 dBm available from 50 ohm, as peak source voltages
TX_PEAK = math.sqrt(8 * 50 * 1e-3)
ANT_PEAK = math.sqrt(8 * 50 * 1e-6)
RESET_RELEASE = 40e-9
PD_FALL = 100e-9
# Tones start once ready is up, about 0.87 us after pd falls, settle for 10 ns and are
# read over 40 ns
TONES_START = 1.0e-6
SETTLE = 10e-9
WINDOW = 40e-9
# Breakpoint spacing while the tones run, which holds the steps at 4 to 16 ps; the
# wake-up before them runs at up to 1 ns. Twice the spacing reads the isolation 5 dB
# low at tt, so the spacing stays at 40 ps.
STEP = 40e-12
COARSE = 1e-9
TAIL = "v(xdut.xlna.tail)"


def grid(start, stop):
    """PWL corners every STEP from start to stop, alternating in level."""
    count = int(round((stop - start) / STEP))
    points = [f"{start + index * STEP:.5e} {index % 2}m" for index in range(count + 1)]
    return "\n+ ".join(" ".join(points[first:first + 16]) for first in range(0, len(points), 16))


def transient_body(vdd):
    period = 1 / CLOCK
    high = period / 2 - 200e-12
    stop = TONES_START + SETTLE + WINDOW
    return [
        f".include {SEQUENCER}",
        "* Sequencer, clock through 50 ohm with 200 ps edges",
        "Xseq clk rst_n pd bias_en lna_en ready vdd vss wake_seq",
        f"Vclock sclk 0 pulse(0 {vdd} {period / 4:.4e} 200p 200p {high:.4e} {period:.6e})",
        "Rclock sclk clk 50",
        f"Vreset srst 0 pwl(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 200e-12:.4e} {vdd})",
        "Rreset srst rst_n 1k",
        f"Vpd spd 0 pwl(0 {vdd} {PD_FALL:.3e} {vdd} {PD_FALL + 200e-12:.4e} 0)",
        "Rpd spd pd 1k",
        "Cready ready vss 10f",
        "* Tones after ready",
        f"Vtx txs 0 dc 0 sin(0 {TX_PEAK:.5f} {TX_FREQUENCY:.4e} {TONES_START:.4e})",
        f"Vant ants 0 dc 0 sin(0 {ANT_PEAK:.5f} {ANT_FREQUENCY:.4e} {TONES_START:.4e})",
        "* Breakpoints from the tones on hold the step short, so the wake-up before",
        "* them can run at a long step",
        f"Vgrid grid 0 pwl(\n+ {grid(TONES_START, stop)})",
        "Rgrid grid 0 1k",
        ".option method=gear",
        TRANSIENT_SOLVER,
        ".control",
        "save outp outn ready xdut.xlna.tail",
        f"tran {COARSE:.1e} {stop:.4e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata duplex.txt v(outp) v(outn) v(ready) {TAIL}",
        ".endc",
    ]


def figures(path, vdd):
    """Isolation, antenna gain, tail swing and ready time from the duplex record."""
    table = measure.read_table(path, ["v(outp)", "v(outn)", "v(ready)", TAIL])
    time_points, ready = table["time"], table["v(ready)"]
    output = table["v(outp)"] - table["v(outn)"]

    # Check that the sequencer finished before the tones
    ready_at_tones = float(np.interp(TONES_START, time_points, ready))
    if ready_at_tones < vdd / 2:
        raise ValueError(f"ready is {ready_at_tones:.2f} V when the tones start")
    rising = time_points[np.argmax(ready > vdd / 2)]

    start = TONES_START + SETTLE
    tx_tone = measure.tone_phasor(time_points, output, TX_FREQUENCY, start, start + WINDOW)
    ant_tone = measure.tone_phasor(time_points, output, ANT_FREQUENCY, start, start + WINDOW)

    # Read the tail sink's swing over the same window
    window = (time_points >= start) & (time_points <= start + WINDOW)
    if np.count_nonzero(window) < 2:
        raise ValueError("no tail samples in the tone window")
    tail = table[TAIL][window]

    tx_gain = abs(tx_tone) / TX_PEAK
    ant_gain = abs(ant_tone) / ANT_PEAK
    return {
        "isolation_db": 20 * math.log10(ant_gain / tx_gain),
        "ant_gain_db": 20 * math.log10(ant_gain),
        "tail_min_v": float(tail.min()),
        "tail_max_v": float(tail.max()),
        "ready_ns": (rising - PD_FALL) * 1e9,
    }


def main():
    started = time.process_time()
    settings = environment()
    vdd = float(settings["SIGNOFF_VDD"])
    folder = Path(settings["SIGNOFF_DIR"])
    if not SEQUENCER.exists():
        log(f"duplex failed: no sequencer netlist {SEQUENCER} (run make seqflow)")
        return 1
    try:
        front_end = FrontEnd(settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], folder / "trim", vdd, START)
        code = trim(front_end).code
        log(f"code {code}")
        text = deck(
            settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], code, vdd, transient_body(vdd), "kelbal duplex"
        )
        run_batch(text, folder / "duplex", name="duplex")
        values = figures(folder / "duplex" / "duplex.txt", vdd)
    except (SimulationError, SearchError, ValueError) as exc:
        log(f"duplex failed: {exc}")
        return 1

    print(f"isolation_db = {values['isolation_db']:.3f}")
    print(f"ant_gain_db = {values['ant_gain_db']:.3f}")
    print(f"tail_min_v = {values['tail_min_v']:.4f}")
    print(f"tail_max_v = {values['tail_max_v']:.4f}")
    print(f"ready_ns = {values['ready_ns']:.1f}")
    print_code(code)
    log(f"duplex bench took {time.process_time() - started:.1f} s of CPU in this process")
    return 0


if __name__ == "__main__":
    sys.exit(main())
