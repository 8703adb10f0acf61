"""Ring measurement of the stability bench"""

import math

import numpy as np
import pytest

from kelbal.bench import stability
from kelbal.bench.stability import KICK, figures, ring_db, termination_ring

STOP = 85e-9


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
    for (name, file), tau in zip(stability.TERMINATIONS.items(), taus):
        write_table(folder / file, *kick_response(tau))


# Known answers
def test_decaying_tone_reads_its_envelope():
    print("ring: 10 ns decay on a 0.4 V offset reads -21.7 dB")
    t, output = kick_response(10e-9, offset=0.4)
    assert ring_db(t, output) == pytest.approx(expected_db(10e-9), abs=0.15)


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
    rings, picked = figures(tmp_path)
    assert picked == worst
    for name, tau in zip(stability.TERMINATIONS, taus):
        assert rings[name] == pytest.approx(expected_db(tau), abs=0.15)


# Runs that cannot be judged
def test_missing_table_fails(tmp_path):
    print("ring: a missing table fails")
    write_run(tmp_path, (5e-9, 10e-9, 20e-9))
    (tmp_path / stability.TERMINATIONS["open"]).unlink()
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
    write_table(path, t[t < 70e-9], output[t < 70e-9])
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
