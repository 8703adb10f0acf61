"""Tests of the wakeup bench's settling figures on synthetic records."""

import re
from pathlib import Path

import numpy as np
import pytest

from kelbal.bench import wakeup

VDD = 1.8

# Timeline of the bench: pd falls, bias_en, lna_en and ready follow, and the run ends
# 17 tone windows after the tone starts
RELEASE = 46e-9
BIAS_AT = 160e-9
LNA_AT = 468e-9
READY_AT = 0.930e-6
STOP = wakeup.TONE_START + 17 * wakeup.WINDOW_PERIODS / wakeup.TONE_HZ + 1e-10


def write_record(path, iref_tau=40e-9, tail_tau=60e-9, output_tau=30e-9, lna_at=LNA_AT, gain_ready=None):
    """A wake-up record: currents settling exponentially and a tone growing after lna_en."""
    t = np.arange(0, STOP, 50e-12)
    pd = np.where(t < RELEASE, VDD, 0.0)
    bias_en = np.where(t > BIAS_AT, VDD, 0.0)
    lna_en = np.where(t > lna_at, VDD, 0.0)
    ready = np.where(t > READY_AT, VDD, 0.0)
    iref = np.where(t > BIAS_AT, 50e-6 * (1 - np.exp(-(t - BIAS_AT) / iref_tau)), 1e-12)
    tail = np.where(t > lna_at, 8e-3 * (1 - np.exp(-(t - lna_at) / tail_tau)), 1e-11)
    amplitude = 1e-3 + np.where(t > lna_at, 25e-3 * (1 - np.exp(-(t - lna_at) / output_tau)), 0)
    if gain_ready is not None:
        amplitude = amplitude * np.where(t > READY_AT, gain_ready, 1.0)
    output = amplitude * np.sin(2 * np.pi * wakeup.TONE_HZ * t)
    columns = {"v(pd)": pd, "v(bias_en)": bias_en, "v(lna_en)": lna_en, "v(ready)": ready,
               "v(outp)": VDD + output / 2, "v(outn)": VDD - output / 2,
               wakeup.IREF: iref, wakeup.TAIL: tail}
    rows = ["time " + " ".join(columns)]
    rows += [" ".join(f"{value:.9e}" for value in values) for values in zip(t, *columns.values())]
    path.write_text("\n".join(rows) + "\n")


def expected_ns(start, tau):
    """Time from release until a first-order rise is within 1% of its final value."""
    return (start + tau * np.log(100) - RELEASE) * 1e9


def test_latest_signal_sets_the_figure(tmp_path):
    print("tail slowest")
    path = tmp_path / "wakeup.txt"
    write_record(path)
    times = wakeup.figures(path)
    print(times)
    assert times["iref"] == pytest.approx(expected_ns(BIAS_AT, 40e-9), abs=1)
    assert times["tail"] == pytest.approx(expected_ns(LNA_AT, 60e-9), abs=1)
    assert times["settle"] == times["tail"]


def test_slow_output_envelope_sets_the_figure(tmp_path):
    print("output slowest")
    path = tmp_path / "wakeup.txt"
    write_record(path, output_tau=90e-9)
    times = wakeup.figures(path)
    print(times)
    # The envelope is read per clock period, so allow one window
    assert times["output"] == pytest.approx(expected_ns(LNA_AT, 90e-9), abs=40)
    assert times["output"] > times["tail"]
    assert times["settle"] == times["output"]


def test_gain_step_after_ready_is_seen(tmp_path):
    print("output gain steps by 5% at ready")
    path = tmp_path / "wakeup.txt"
    write_record(path, gain_ready=1.05)
    times = wakeup.figures(path)
    assert times["output"] > (READY_AT - RELEASE) * 1e9


def test_tone_before_lna_en_fails(tmp_path):
    path = tmp_path / "wakeup.txt"
    write_record(path, lna_at=wakeup.TONE_START - 20e-9)
    with pytest.raises(ValueError, match="before the tone starts"):
        wakeup.figures(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "wakeup.txt"
    path.write_text("time v(pd)\n0 1.8\n1e-9 1.8\n2e-9 0\n")
    with pytest.raises(ValueError, match="no column"):
        wakeup.figures(path)


def test_deck_matches_the_post_script():
    print("deck: tone start, whole windows and register buffers")
    text = (Path(__file__).resolve().parents[1] / "benches" / "wakeup.sp").read_text()
    delay = re.search(r"^Vant .*sin\(0 \S+ \S+ (\S+)n\)", text, re.M)
    stop = re.search(r"^\.tran \S+ (\S+)n", text, re.M)
    assert delay and stop
    assert float(delay.group(1)) * 1e-9 == pytest.approx(wakeup.TONE_START, abs=1e-12)
    windows = (float(stop.group(1)) * 1e-9 - wakeup.TONE_START) * wakeup.TONE_HZ / wakeup.WINDOW_PERIODS
    assert windows >= 17
    for pin in ["rb0", "rb10", "cb0", "cb4", "cbr1", "ca0", "ca4", "car2"]:
        assert re.search(rf"^Xreg_{pin} b{pin} vss vss vdd vdd {pin} sky130_fd_sc_hd__buf_2$", text, re.M)
    assert "register.spice" in text
