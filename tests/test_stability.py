"""Ring measurement and runs of the stability bench"""

import math

import numpy as np
import pytest

from kelbal.bench import stability
from kelbal.bench.stability import KICK, LATE, STEP, STOP, figures, kick_body, peaks, ring_db, termination_ring
from kelbal.trim import Code


def kick_response(tau, offset=0.0, frequency=1.3e9, amplitude=0.1, step=2e-12):
    """A decaying tone that starts at the kick, on a settled offset."""
    t = np.arange(0.0, STOP + step / 2, step)
    after = np.clip(t - KICK, 0.0, None)
    wave = amplitude * np.exp(-after / tau) * np.sin(2 * np.pi * frequency * after)
    return t, offset + np.where(t >= KICK, wave, 0.0)


def expected_db(tau):
    """The late window opens 50 ns after the kick, where the envelope is highest."""
    return 20 * math.log10(math.exp(-50e-9 / tau))


def write_table(path, t, output, supply=8e-3):
    """A table as the deck's wrdata writes it."""
    rows = ["time outd i(vsupply)"]
    rows += [f"{time:.9e} {value:.9e} {-supply:.9e}" for time, value in zip(t, output)]
    path.write_text("\n".join(rows) + "\n")


def write_run(folder, taus):
    for name, tau in zip(stability.TERMINATIONS, taus):
        write_table(folder / stability.table_name(name), *kick_response(tau))


# Known answers
def test_decaying_tone_reads_its_envelope():
    print("ring: 10 ns decay on a 0.4 V offset reads -21.7 dB")
    t, output = kick_response(10e-9, offset=0.4)
    assert ring_db(t, output) == pytest.approx(expected_db(10e-9), abs=0.15)


def test_early_and_late_peaks():
    print("ring: 0.1 V tone decaying with 10 ns has its first crest near 0.1 V and 0.67 mV at 50 ns")
    t, output = kick_response(10e-9, offset=-0.2)
    early, late = peaks(t, output)
    assert early == pytest.approx(0.1 * math.exp(-1 / (4 * 1.3e9 * 10e-9)), rel=2e-3)
    assert late == pytest.approx(0.1 * math.exp(-5), rel=0.02)


def test_growing_ring_reads_positive():
    print("ring: a tone that grows reads above 0 dB")
    t, output = kick_response(-40e-9)
    assert ring_db(t, output) == pytest.approx(expected_db(-40e-9), abs=0.6)
    assert ring_db(t, output) > 0


def test_late_window_is_50_to_60_ns():
    print("ring: a late burst counts only inside 50 to 60 ns after the kick")
    t, output = kick_response(2e-9)
    burst = 0.01 * np.exp(-((t - KICK - 55e-9) / 1e-9) ** 2)
    early = np.abs(output).max()
    assert ring_db(t, output + burst) == pytest.approx(20 * math.log10(0.01 / early), abs=0.05)
    outside = 0.01 * np.exp(-((t - KICK - 70e-9) / 1e-9) ** 2)
    assert ring_db(t, output + outside) < -150


# Worst termination
@pytest.mark.parametrize("taus, worst", [((5e-9, 10e-9, 20e-9), "short"), ((20e-9, 10e-9, 5e-9), "50ohm"),
                                         ((5e-9, 20e-9, 10e-9), "open")])
def test_worst_termination_is_the_largest(tmp_path, taus, worst):
    print(f"ring: decays {taus} pick the {worst} antenna")
    write_run(tmp_path, taus)
    rings, early, picked = figures(tmp_path)
    assert picked == worst
    for name, tau in zip(stability.TERMINATIONS, taus):
        assert rings[name] == pytest.approx(expected_db(tau), abs=0.15)
        assert early[name] == pytest.approx(0.1, rel=0.1)


# Runs that cannot be judged
def test_missing_table_fails(tmp_path):
    print("ring: a missing table fails")
    write_run(tmp_path, (5e-9, 10e-9, 20e-9))
    (tmp_path / stability.table_name("open")).unlink()
    with pytest.raises(ValueError):
        figures(tmp_path)


def test_garbled_table_fails(tmp_path):
    print("ring: a garbled or short table fails")
    path = tmp_path / "garbled.txt"
    t, output = kick_response(10e-9)
    write_table(path, t, output)
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(ValueError):
        termination_ring(path)
    short = t < KICK + LATE[1] - 1e-9
    write_table(path, t[short], output[short])
    with pytest.raises(ValueError):
        termination_ring(path)
    path.write_text("time i(vsupply)\n0 -8e-3\n1e-9 -8e-3\n")
    with pytest.raises(ValueError):
        termination_ring(path)


def test_unbiased_lna_fails(tmp_path):
    print("ring: an LNA drawing no current fails")
    path = tmp_path / "off.txt"
    write_table(path, *kick_response(10e-9), supply=0.2e-3)
    with pytest.raises(ValueError):
        termination_ring(path)


def test_quiet_or_flat_output_fails():
    print("ring: no kick at the output, or an exactly flat late window, fails")
    t, output = kick_response(10e-9, amplitude=1e-4)
    with pytest.raises(ValueError):
        ring_db(t, output)
    t, output = kick_response(10e-9)
    output[t >= KICK + 40e-9] = 0.0
    with pytest.raises(ValueError):
        ring_db(t, output)
    output[5] = np.nan
    with pytest.raises(ValueError):
        ring_db(t, output)


# Deck
def test_kick_deck_runs_each_termination_from_a_reset():
    print("deck: enables through their buffers, a kick across the coil ends, three reset runs")
    body = kick_body(1.62)
    for pin in ("bias_en", "lna_en"):
        assert f"V{pin} s{pin} 0 dc 1.62" in body
        assert f"Xreg_{pin} b{pin} vss vss vdd vdd {pin} sky130_fd_sc_hd__buf_2" in body
    kicks = [line.split() for line in body if line.lower().startswith("ikick")]
    assert len(kicks) == 1 and kicks[0][1:3] == ["xdut.bal", "ant"]
    assert kicks[0][3].startswith("pulse(0")
    assert float(kicks[0][5]) == pytest.approx(KICK)
    assert ".option method=trap" in body

    # One reset, termination, save, tran and table for each antenna, in that order
    control = body[body.index(".control") + 1:body.index(".endc")]
    runs = [line for line in control if not line.startswith("set ")]
    assert len(runs) == 6 * len(stability.TERMINATIONS)
    for index, (name, ohms) in enumerate(stability.TERMINATIONS.items()):
        reset, alter, save, tran, let, write = runs[6 * index:6 * index + 6]
        assert reset == "reset"
        assert alter.startswith("alter rant = ") and float(alter.split()[-1]) == pytest.approx(ohms)
        assert save == "save outp outn i(vsupply)"
        words = tran.split()
        assert words[0] == "tran" and float(words[2]) == pytest.approx(STOP)
        assert float(words[1]) == float(words[4]) == pytest.approx(STEP)
        assert let == "let outd = v(outp) - v(outn)"
        assert write == f"wrdata {stability.table_name(name)} outd i(vsupply)"
    assert {ohms for ohms in stability.TERMINATIONS.values()} == {50.0, 1e12, 1e-3}


def test_run_spans_the_windows():
    print("deck: the run ends just after the late window")
    assert KICK + LATE[1] < STOP <= KICK + LATE[1] + 1e-9
    assert KICK + stability.BASELINE[0] >= 0


# Command
def fake_bench(monkeypatch, tmp_path, taus, supply=8e-3):
    """The command with its trim and transients replaced by written tables."""
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    calls = []
    monkeypatch.setattr(stability, "FrontEnd", lambda *args: calls.append(("trim", args[2])))
    result = type("Result", (), {"code": Code(147, 8, 18), "out_of_range": ()})
    monkeypatch.setattr(stability, "trim", lambda front_end: result)

    def run_kicks(settings, code, vdd, folder, *args):
        calls.append(("kick", code))
        folder.mkdir(parents=True)
        for name, tau in zip(stability.TERMINATIONS, taus):
            write_table(folder / stability.table_name(name), *kick_response(tau), supply=supply)
    monkeypatch.setattr(stability, "run_kicks", run_kicks)
    return calls


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_command_kicks_at_the_trimmed_code(monkeypatch, tmp_path, capsys):
    print("command: trim first, kick at that code, print the worst ring and the code")
    calls = fake_bench(monkeypatch, tmp_path, (5e-9, 20e-9, 10e-9))
    assert stability.main() == 0
    assert calls == [("trim", tmp_path / "trim"), ("kick", Code(147, 8, 18))]
    figures = printed(capsys)
    assert float(figures["ring_db"]) == pytest.approx(expected_db(20e-9), abs=0.15)
    assert float(figures["ring_open_db"]) == float(figures["ring_db"])
    assert (figures["code_rb"], figures["code_cb"], figures["code_ca"]) == ("147", "8", "18")


def test_command_fails_on_an_unbiased_lna(monkeypatch, tmp_path, capsys):
    print("command: an LNA drawing no current fails the run and prints no ring")
    fake_bench(monkeypatch, tmp_path, (5e-9, 20e-9, 10e-9), supply=0.2e-3)
    assert stability.main() == 1
    assert "ring_db" not in printed(capsys)


def test_command_fails_without_signoff(monkeypatch):
    print("command: unset variables exit non-zero")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert stability.main() == 1
