"""Wake-up settling time from the wakeup bench."""

import sys

from kelbal.bench import post
from kelbal.measure import crossing, read_table, settling_time, tone_envelope

IREF = "@m.xdut.xbias.xpo.msky130_fd_pr__pfet_01v8[id]"
TAIL = "@m.xdut.xlna.xmt.msky130_fd_pr__nfet_01v8[id]"
CURRENTS = {"iref": IREF, "tail": TAIL}
ENABLES = ("v(bias_en)", "v(lna_en)", "v(ready)")
OUTPUTS = ("v(outp)", "v(outn)")

# Antenna tone of the bench, 77 times the 26 MHz clock, and its envelope over each
# clock period, so that every window holds one rising and one falling clock edge
TONE_HZ = 77 * 26e6
TONE_START = 396.154e-9
WINDOW_PERIODS = 77

# Smallest rise over the power-down value that counts as switched on
SWITCH_RATIO = 100


def figures(path):
    """Return the settling times in ns: each current's, the output envelope's and the latest."""
    table = read_table(path, ["v(pd)", *ENABLES, *OUTPUTS, *CURRENTS.values()])
    t, pd = table["time"], table["v(pd)"]
    high = pd[0]
    if high <= 0:
        raise ValueError(f"pd starts at {high:.3g} V, not high")
    release = crossing(t, pd, high / 2, rising=False)

    # Check that the sequence ran to its end
    for name in ENABLES:
        rise = crossing(t, table[name], high / 2, rising=True, after=release)
        if table[name][-1] < high / 2:
            raise ValueError(f"{name} rose at {rise * 1e9:.1f} ns but is low at the end")
    for name, column in CURRENTS.items():
        current = table[column]
        before = abs(current[t <= release][-1])
        if abs(current[-1]) < SWITCH_RATIO * before:
            raise ValueError(f"the {name} current ends at {current[-1]:.3g} A, hardly above {before:.3g} A "
                             "in power-down, so it never switched on")
    times = {name: settling_time(t, table[column], release) * 1e9 for name, column in CURRENTS.items()}

    # Envelope of the antenna tone at the differential output
    if TONE_START <= release:
        raise ValueError(f"the tone starts at {TONE_START * 1e9:.0f} ns, before pd falls at {release * 1e9:.1f} ns")
    lna_on = crossing(t, table["v(lna_en)"], high / 2, rising=True, after=release)
    if lna_on <= TONE_START:
        raise ValueError(f"lna_en rose at {lna_on * 1e9:.1f} ns, before the tone starts")
    output = table["v(outp)"] - table["v(outn)"]
    centres, envelope = tone_envelope(t, output, TONE_HZ, TONE_START, t[-1], WINDOW_PERIODS)
    if envelope[0] > 0.5 * envelope[-1]:
        raise ValueError(f"the output tone is already {envelope[0] / envelope[-1]:.2f} of its final amplitude "
                         "before lna_en, so its settling cannot be told")
    # Time from the first window, which lies outside the band, and add its delay after release
    times["output"] = (settling_time(centres, envelope, centres[0]) + centres[0] - release) * 1e9
    times["settle"] = max(times.values())
    return times


def main():
    def compute(folder):
        return {f"{name}_ns": value for name, value in figures(folder / "wakeup.txt").items()}

    return post.run("wakeup", "wakeup.txt", compute, form=".4g")


if __name__ == "__main__":
    sys.exit(main())
