"""Supply bench: active and powered-down current of the front end woken by its sequencer."""

import math
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kelbal.bench.duplex import SEQUENCER
from kelbal.bench.frontend import ROOT, TRANSIENT_SOLVER, deck, environment, log
from kelbal.measure import average_current, crossing, read_table, ring_amplitude
from kelbal.ngspice import SimulationError, run_batch
from kelbal.trim import Code

PERIOD = 1 / 26e6
PERIODS = 26
POWER_DOWN_S = 2e-6
RING_LIMIT_A = 0.1e-6

# Mid-scale balance code
CODE = Code(600, 16, 16)
RESET_RELEASE = 40e-9
WAKE = 80e-9

# Ready rises about 0.85 us after pd falls. The active window starts 170 ns later, by
# when the period averages have settled to a few nA, and the powered-down run sleeps
# 70 ns after ready.
ACTIVE_START = 1.1e-6
SLEEP = 1.0e-6

# Time steps. At 1 ns the period averages of 8 mA wander by 0.1 uA, as large as the ring
# that they must show, so the active window holds breakpoints every 1 ns, which keep
# its steps at 0.1 to 0.4 ns. About 1 uA in power-down leaves the averages well under
# the ring limit at 1 ns, and so does the wake-up before either window.
STEP = 1e-9
ACTIVE_GRID = 1e-9
COLUMNS = "v(pd) v(bias_en) v(ready) i(vsupply)"

# Figure of each run, as the specification rows name it
LIMITS = ROOT / "signoff" / "kelbal.limits.toml"
FIGURES = {"active": "supply.idd_active_ma", "pd": "supply.idd_pd_ua"}


def period_averages(t, current, start):
    """Mean current of each clock period in the window, at the period centres."""
    centres = start + (np.arange(PERIODS) + 0.5) * PERIOD
    means = [average_current(t, current, start + index * PERIOD, PERIOD, 1) for index in range(PERIODS)]
    return centres, np.array(means)


def window(t, current, start):
    """Average and ring of the current over the window that starts at start."""
    centres, means = period_averages(t, current, start)
    average = average_current(t, current, start, PERIOD, PERIODS)
    ring = ring_amplitude(centres, means, centres[0], centres[-1])
    return average, ring


def _record(path):
    table = read_table(path, ["v(pd)", "v(bias_en)", "v(ready)", "i(vsupply)"])
    high = table["v(pd)"][0]
    if high <= 0:
        raise ValueError(f"{path.name}: pd starts at {high:.3g} V, not high")
    return table, high


def active_figures(path):
    """Return the active current in mA and its ring in uA, over the last whole periods of the run."""
    table, high = _record(path)
    t, pd = table["time"], table["v(pd)"]
    wake = crossing(t, pd, high / 2, rising=False)
    start = t[-1] - PERIODS * PERIOD
    ready = crossing(t, table["v(ready)"], high / 2, rising=True, after=wake)
    if ready > start:
        raise ValueError(f"ready rose at {ready * 1e9:.1f} ns, inside the active window")
    if np.any(pd[t >= start] > high / 2):
        raise ValueError("pd is high in the active window")
    active, ring = window(t, -table["i(vsupply)"], start)
    return {"ring_active_ua": ring * 1e6, "idd_active_ma": active * 1e3}


def powerdown_figures(path):
    """Return the power-down current and its ring in uA, over the last whole periods of the run."""
    table, high = _record(path)
    t, pd = table["time"], table["v(pd)"]
    wake = crossing(t, pd, high / 2, rising=False)
    ready = crossing(t, table["v(ready)"], high / 2, rising=True, after=wake)
    sleep = crossing(t, pd, high / 2, rising=True, after=ready)
    if t[-1] - sleep < POWER_DOWN_S * 0.999:
        raise ValueError(f"pd is high for {(t[-1] - sleep) * 1e6:.3f} us, not {POWER_DOWN_S * 1e6:g} us")
    start = t[-1] - PERIODS * PERIOD
    if np.any(table["v(bias_en)"][t >= start] > high / 2):
        raise ValueError("bias_en is still high in the power-down window")
    off, ring = window(t, -table["i(vsupply)"], start)
    return {"ring_ua": ring * 1e6, "idd_pd_ua": off * 1e6}


READERS = {"active": active_figures, "pd": powerdown_figures}


def figures(folder, modes=tuple(FIGURES)):
    """Return the currents and rings from the runs of the supply bench in folder."""
    values = {}
    for mode in modes:
        values.update(READERS[mode](Path(folder) / f"supply_{mode}.txt"))
    return values


def judged_corners(path=LIMITS):
    """Corners at which the specification rows judge each run's figure, None for every corner."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read the specification rows in {path} ({error})") from error
    corners = {}
    for mode, figure in FIGURES.items():
        chosen = [row for row in rows if row.get("figure") == figure]
        if not chosen:
            raise ValueError(f"no row in {path} judges {figure}")
        if any("corners" not in row for row in chosen):
            corners[mode] = None
        else:
            corners[mode] = {name for row in chosen for name in row["corners"]}
    return corners


def modes_at(corner, corners):
    """The runs that a corner needs: those whose figure a row judges there, or both at any other corner."""
    needed = tuple(mode for mode in FIGURES if corners[mode] is None or corner in corners[mode])
    return needed or tuple(FIGURES)


def stop_time(mode):
    """End of a run: the last whole active period, or 2 us of power-down after the sleep edge."""
    if mode == "active":
        return ACTIVE_START + PERIODS * PERIOD
    return SLEEP + POWER_DOWN_S + 5e-9


def grid(start, stop, spacing):
    """PWL corners every spacing from start to at least stop, alternating in level."""
    count = math.ceil((stop - start) / spacing - 1e-9)
    points = [f"{start + index * spacing:.6e} {index % 2}m" for index in range(count + 1)]
    return "\n+ ".join(" ".join(points[first:first + 8]) for first in range(0, len(points), 8))


def body(vdd, mode):
    """Sources, sequencer and transient of one run; the powered-down run sleeps after ready."""
    stop = stop_time(mode)
    high = PERIOD / 2 - 200e-12
    pd = f"0 {vdd} {WAKE:.4e} {vdd} {WAKE + 200e-12:.4e} 0"
    if mode == "pd":
        pd += f" {SLEEP:.4e} 0 {SLEEP + 200e-12:.4e} {vdd}"
    lines = [
        f".include {SEQUENCER}",
        "* TX and antenna quiet",
        "Vtx txs 0 0",
        "Vant ants 0 0",
        "* Sequencer, clock at 26 MHz through 50 ohm with 200 ps edges",
        "Xseq clk rst_n pd bias_en lna_en ready vdd vss wake_seq",
        f"Vclk sclk 0 pulse(0 {vdd} 5n 200p 200p {high:.4e} {PERIOD:.6e})",
        "Rclk sclk clk 50",
        f"Vrst srst 0 pwl(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 200e-12:.4e} {vdd})",
        "Rrst srst rst_n 1k",
        f"Vpd spd 0 pwl({pd})",
        "Rpd spd pd 1k",
        "* Estimated wire from ready to the radio's logic",
        "Cw_ready ready vss 20f",
    ]
    if mode == "active":
        lines += [
            "* Breakpoints through the active window only",
            f"Vgrid grid 0 pwl(\n+ {grid(ACTIVE_START - PERIOD, stop, ACTIVE_GRID)})",
            "Rgrid grid 0 1k",
        ]
    lines += [
        TRANSIENT_SOLVER,
        f".save {COLUMNS}",
        ".control",
        f"tran {STEP:.3e} {stop:.6e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata supply_{mode}.txt {COLUMNS}",
        ".endc",
    ]
    return lines


def simulate(settings, vdd, folder, modes):
    """Run the chosen transients side by side, one thread each."""
    if not SEQUENCER.exists():
        raise SimulationError(f"no routed sequencer netlist {SEQUENCER} (run make seqflow)")

    def run(mode):
        text = deck(settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], CODE, vdd, body(vdd, mode),
                    f"kelbal supply {mode}")
        run_batch(text, folder, name=f"supply_{mode}", timeout=3600)
        return mode

    with ThreadPoolExecutor(max_workers=len(modes)) as pool:
        for mode in pool.map(run, modes):
            log(f"supply: {mode} run done")


def main():
    try:
        settings = environment()
        folder = Path(settings["SIGNOFF_DIR"])
        corner = os.environ.get("SIGNOFF_CORNER", "")
        modes = modes_at(corner, judged_corners())
        log(f"supply: runs at {corner or 'an unnamed corner'}: {', '.join(modes)}")
        simulate(settings, float(settings["SIGNOFF_VDD"]), folder, modes)
        print(f"supply: reading {', '.join(f'supply_{mode}.txt' for mode in modes)} in {folder}")
        values = figures(folder, modes)
    except (SimulationError, ValueError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1

    # Hold back an average whose supply ring has not died
    rings = [name for name in ("ring_active_ua", "ring_ua") if name in values]
    unsettled = [name for name in rings if values[name] >= RING_LIMIT_A * 1e6]
    for name in rings:
        print(f"{name} = {values[name]:.4g}")
    if unsettled:
        print(f"supply: the ring in {', '.join(unsettled)} is at or above {RING_LIMIT_A * 1e6:g} uA, "
              "so the averages are not taken", file=sys.stderr)
        return 1
    for name in ("idd_active_ma", "idd_pd_ua"):
        if name in values:
            print(f"{name} = {values[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
