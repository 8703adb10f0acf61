"""Tests of the duplex bench's figures on synthetic records."""

import math
import re

import numpy as np
import pytest

from kelbal.bench import duplex

VDD = 1.8
READY_AT = duplex.PD_FALL + 872e-9


def write_record(path, tx_gain, ant_gain, ready_at=READY_AT):
    """A record with both tones at the output from TONES_START, scaled by their gains."""
    t = np.arange(0, duplex.TONES_START + duplex.SETTLE + duplex.WINDOW + 1e-12, 10e-12)
    on = t >= duplex.TONES_START
    output = on * (tx_gain * duplex.TX_PEAK * np.sin(2 * np.pi * duplex.TX_FREQUENCY * t)
                   + ant_gain * duplex.ANT_PEAK * np.sin(2 * np.pi * duplex.ANT_FREQUENCY * t + 0.3))
    ready = np.where(t > ready_at, VDD, 0.0)
    tail = 0.5 + on * 0.1 * np.sin(2 * np.pi * duplex.TX_FREQUENCY * t)
    columns = [t, VDD + output / 2, VDD - output / 2, ready, tail]
    rows = [f"time v(outp) v(outn) v(ready) {duplex.TAIL}"]
    rows += [" ".join(f"{value:.12e}" for value in values) for values in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def test_isolation_is_the_ratio_of_the_tone_gains(tmp_path):
    print("tones: TX at -50 dB, antenna at +14 dB")
    path = tmp_path / "duplex.txt"
    write_record(path, 10 ** (-50 / 20), 10 ** (14 / 20))
    values = duplex.figures(path, VDD)
    print(values)
    assert values["isolation_db"] == pytest.approx(64, abs=0.05)
    assert values["ant_gain_db"] == pytest.approx(14, abs=0.05)
    assert values["tail_min_v"] == pytest.approx(0.4, abs=1e-3)
    assert values["tail_max_v"] == pytest.approx(0.6, abs=1e-3)
    assert values["ready_ns"] == pytest.approx(872, abs=0.1)


def test_ready_after_the_tones_fails(tmp_path):
    path = tmp_path / "duplex.txt"
    write_record(path, 1e-3, 5.0, ready_at=duplex.TONES_START + 1e-9)
    with pytest.raises(ValueError, match="when the tones start"):
        duplex.figures(path, VDD)


def test_window_holds_whole_periods_of_both_tones():
    print("window: whole periods at 2.000 and 2.050 GHz")
    for frequency in (duplex.TX_FREQUENCY, duplex.ANT_FREQUENCY):
        periods = duplex.WINDOW * frequency
        assert periods == pytest.approx(round(periods), abs=1e-6)


def test_breakpoints_cover_the_tones_only():
    print("deck: breakpoints from the tones to the end of the run")
    body = "\n".join(duplex.transient_body(VDD))
    corners = [float(value) for value in re.findall(r"(\S+) [01]m", body)]
    stop = duplex.TONES_START + duplex.SETTLE + duplex.WINDOW
    assert corners[0] == pytest.approx(duplex.TONES_START)
    assert corners[-1] == pytest.approx(stop)
    assert np.allclose(np.diff(corners), duplex.STEP)
    assert re.search(rf"^tran \S+ {stop:.4e}$", body, re.M)
    assert math.isclose(duplex.TONES_START, float(re.search(r"^Vtx .* (\S+)\)$", body, re.M).group(1)))
