"""Supply current, active and powered down, from the supply bench."""

import os
import sys
from pathlib import Path

import numpy as np

from kelbal.measure import average_current, crossing, read_table, ring_amplitude

PERIOD = 1 / 26e6
PERIODS = 26
POWER_DOWN_S = 2e-6
RING_LIMIT_A = 0.1e-6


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


def figures(folder):
    """Return both currents and both rings from the two runs of the supply bench."""
    values = active_figures(Path(folder) / "supply_active.txt")
    values.update(powerdown_figures(Path(folder) / "supply_pd.txt"))
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("supply: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    print(f"supply: reading supply_active.txt and supply_pd.txt in {folder}")
    try:
        values = figures(folder)
    except ValueError as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1

    # Hold back an average whose supply ring has not died
    unsettled = [name for name in ("ring_active_ua", "ring_ua") if values[name] >= RING_LIMIT_A * 1e6]
    for name in ("ring_active_ua", "ring_ua"):
        print(f"{name} = {values[name]:.4g}")
    if unsettled:
        print(f"supply: the ring in {', '.join(unsettled)} is at or above {RING_LIMIT_A * 1e6:g} uA, "
              "so the averages are not taken", file=sys.stderr)
        return 1
    for name in ("idd_active_ma", "idd_pd_ua"):
        print(f"{name} = {values[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
