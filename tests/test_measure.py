"""Measurement functions"""

import math

import numpy as np
import pytest

from kelbal.measure import (BOLTZMANN, average_current, crossing, noise_figure_db, read_table, tone_envelope,
                            ring_amplitude, settling_time, tone_phasor)


def uneven_time(stop, count, seed=7):
    """Strictly increasing, irregular time points from 0 to stop."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    t = np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()
    t[-1] = stop
    return t


# Tone phasor
def test_tone_phasor_amplitude_and_phase():
    print("tone: 3 V at 0.5 rad on 2 GHz, irregular steps, offset and a second tone")
    freq = 2.0e9
    t = uneven_time(20e-9, 12000)
    v = 0.4 + 3.0 * np.cos(2 * np.pi * freq * t + 0.5) + 1.0 * np.cos(2 * np.pi * 2.5e9 * t)
    phasor = tone_phasor(t, v, freq, 1e-9, 19e-9)
    assert abs(phasor) == pytest.approx(3.0, rel=0.02)
    assert np.angle(phasor) == pytest.approx(0.5, abs=0.01)


def test_tone_phasor_sign_and_delay():
    print("tone: inverted and delayed copies keep their sign and lag")
    freq = 1.0e9
    t = uneven_time(10e-9, 8000)
    reference = tone_phasor(t, np.sin(2 * np.pi * freq * t), freq, 0.0, 10e-9)
    inverted = tone_phasor(t, -np.sin(2 * np.pi * freq * t), freq, 0.0, 10e-9)
    delayed = tone_phasor(t, np.sin(2 * np.pi * freq * (t - 0.125e-9)), freq, 0.0, 10e-9)
    assert inverted / reference == pytest.approx(-1.0, abs=1e-3)
    assert np.angle(delayed / reference) == pytest.approx(-math.pi / 4, abs=1e-3)


def test_tone_phasor_rejects_bad_input():
    print("tone: missing, garbled and short records")
    t = np.linspace(0, 10e-9, 500)
    v = np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(ValueError):
        tone_phasor([], [], 1e9, 0, 1e-9)
    with pytest.raises(ValueError):
        tone_phasor(t, np.where(t > 5e-9, np.nan, v), 1e9, 0, 10e-9)
    with pytest.raises(ValueError):
        tone_phasor(t[::-1], v, 1e9, 0, 10e-9)
    with pytest.raises(ValueError):
        tone_phasor(t, v, 1e9, 0, 0.5e-9)
    with pytest.raises(ValueError):
        tone_phasor(t, v, 1e9, 0, 20e-9)
    with pytest.raises(ValueError):
        tone_phasor(t, v[:-1], 1e9, 0, 10e-9)


# Noise figure
def divider_input_noise(source_ohm, series_ohm, load_ohm, temperature=290.0):
    """Input-referred noise density of a source, series resistor and load, all at one temperature."""
    gain = load_ohm / (source_ohm + series_ohm + load_ohm)
    output = 4 * BOLTZMANN * temperature * (
        (source_ohm + series_ohm) * gain**2 + load_ohm * ((source_ohm + series_ohm) / (source_ohm + series_ohm + load_ohm))**2)
    return math.sqrt(output) / gain


def test_tone_envelope_follows_a_rising_amplitude():
    # A 2 GHz tone whose amplitude steps from 1 mV to 3 mV at 20 ns
    t = np.arange(0, 40e-9, 5e-12)
    amplitude = np.where(t < 20e-9, 1e-3, 3e-3)
    v = amplitude * np.cos(2 * math.pi * 2e9 * t + 0.3)
    centres, values = tone_envelope(t, v, 2e9, 0, 40e-9, 4)
    print(f"{values.size} windows, first {values[0]:.4g} V, last {values[-1]:.4g} V")
    assert values.size == 20
    assert centres[0] == pytest.approx(1e-9)
    assert values[0] == pytest.approx(1e-3, rel=1e-3)
    assert values[-1] == pytest.approx(3e-3, rel=1e-3)
    assert np.all(values[centres < 19e-9] < 1.01e-3)
    assert np.all(values[centres > 21e-9] > 2.97e-3)


def test_tone_envelope_rejects_bad_input():
    t = np.arange(0, 10e-9, 5e-12)
    v = np.cos(2 * math.pi * 2e9 * t)
    with pytest.raises(ValueError, match="two windows"):
        tone_envelope(t, v, 2e9, 0, 3e-9, 4)
    with pytest.raises(ValueError, match="whole number"):
        tone_envelope(t, v, 2e9, 0, 10e-9, 1.5)
    with pytest.raises(ValueError, match="outside the record"):
        tone_envelope(t, v, 2e9, 0, 20e-9, 4)
    with pytest.raises(ValueError, match="positive"):
        tone_envelope(t, v, -2e9, 0, 10e-9, 4)


def test_noise_figure_of_resistive_divider():
    print("noise: 50 ohm source, 50 ohm series, 100 ohm load gives F = 1 + 1 + 100^2/(50*100) = 4")
    density = divider_input_noise(50.0, 50.0, 100.0)
    assert noise_figure_db(density) == pytest.approx(10 * math.log10(4.0), abs=1e-6)
    assert noise_figure_db([density]) == pytest.approx(6.0206, abs=1e-3)


def test_noise_figure_uses_source_resistance():
    print("noise: 100 ohm source, 50 ohm series, 100 ohm load gives F = 1 + 0.5 + 150^2/(100*100) = 3.75")
    density = divider_input_noise(100.0, 50.0, 100.0)
    assert noise_figure_db(density, source_ohm=100.0) == pytest.approx(10 * math.log10(3.75), abs=1e-6)


def test_noise_figure_of_source_alone_is_zero():
    print("noise: a noiseless stage reads 0 dB")
    assert noise_figure_db(math.sqrt(4 * BOLTZMANN * 290 * 50)) == pytest.approx(0.0, abs=1e-9)


def test_noise_figure_rejects_bad_input():
    print("noise: empty, several points, nan, negative, text")
    for value in ([], [1e-9, 2e-9], float("nan"), -1e-9, 0.0, "abc", None):
        with pytest.raises(ValueError):
            noise_figure_db(value)


# Settling time
def step_response(t, start, tau, final=2.0, initial=0.0):
    """First-order step from initial to final at start."""
    return np.where(t < start, initial, final + (initial - final) * np.exp(-(t - start) / tau))


def test_settling_time_of_first_order_step():
    print("settling: 1% of a 50 ns time constant is 4.605 time constants")
    t = uneven_time(3e-6, 20000)
    y = step_response(t, 100e-9, 50e-9)
    assert settling_time(t, y, 100e-9) == pytest.approx(50e-9 * math.log(100), rel=0.01)


def test_settling_time_of_falling_and_negative_steps():
    print("settling: falling and negative steps")
    t = uneven_time(3e-6, 20000)
    falling = step_response(t, 0.0, 100e-9, final=1.0, initial=3.0)
    assert settling_time(t, falling, 0.0) == pytest.approx(100e-9 * math.log(200), rel=0.01)
    negative = step_response(t, 0.0, 100e-9, final=-1.0, initial=0.0)
    assert settling_time(t, negative, 0.0) == pytest.approx(100e-9 * math.log(100), rel=0.01)


def test_settling_time_picks_the_later_signal_in_both_orders():
    print("settling: the slower of two signals sets the time, whichever comes first")
    t = uneven_time(5e-6, 20000)
    fast = step_response(t, 0.0, 20e-9)
    slow = step_response(t, 0.0, 200e-9)
    times = [settling_time(t, y, 0.0) for y in (fast, slow)]
    assert max(times) == pytest.approx(200e-9 * math.log(100), rel=0.01)
    assert times[0] < times[1]
    times = [settling_time(t, y, 0.0) for y in (slow, fast)]
    assert max(times) == pytest.approx(200e-9 * math.log(100), rel=0.01)


def test_settling_time_counts_overshoot_and_start():
    print("settling: a late excursion counts, and time runs from start")
    t = np.linspace(0, 2e-6, 20001)
    y = np.ones_like(t)
    y[(t > 400e-9) & (t < 500e-9)] = 1.05
    assert settling_time(t, y, 100e-9) == pytest.approx(400e-9, rel=0.001)
    assert settling_time(t, y, 0.0) == pytest.approx(500e-9, rel=0.001)
    assert settling_time(t, np.ones_like(t), 0.0) == 0.0


def test_settling_time_with_given_final():
    print("settling: an explicit final value")
    t = np.linspace(0, 2e-6, 20001)
    y = step_response(t, 0.0, 50e-9, final=1.0)
    assert settling_time(t, y, 0.0, final=1.0, tolerance=0.05) == pytest.approx(50e-9 * math.log(20), rel=0.01)


def test_settling_time_rejects_unsettled_and_bad_input():
    print("settling: a record that ends unsettled, or too soon after settling, fails")
    t = np.linspace(0, 1e-6, 10001)
    ramp = t / 1e-6 + 1.0
    with pytest.raises(ValueError):
        settling_time(t, ramp, 0.0)
    late = step_response(t, 0.0, 300e-9)
    with pytest.raises(ValueError):
        settling_time(t, late, 0.0)
    with pytest.raises(ValueError):
        settling_time(t, step_response(t, 0.0, 200e-9), 0.0, final=2.0)
    with pytest.raises(ValueError):
        settling_time(t, np.zeros_like(t), 0.0)
    with pytest.raises(ValueError):
        settling_time(t, np.where(t > 5e-7, np.inf, 1.0), 0.0)
    with pytest.raises(ValueError):
        settling_time(t, ramp, 2e-6)
    with pytest.raises(ValueError):
        settling_time([0.0], [1.0], 0.0)


# Average current and ring
def test_average_current_over_whole_periods():
    print("average: 2 mA plus a pulse train of 1 mA for a quarter period")
    period = 38.4615e-9
    t = uneven_time(20 * period, 40000)
    phase = np.mod(t, period) / period
    i = 2e-3 + np.where(phase < 0.25, 1e-3, 0.0) + 0.5e-3 * np.sin(2 * np.pi * t / period)
    assert average_current(t, i, 3 * period, period, 10) == pytest.approx(2.25e-3, rel=0.002)


def test_average_current_sign_and_window():
    print("average: a negative current and a window that starts late")
    t = np.linspace(0, 10e-6, 100001)
    i = np.where(t < 5e-6, -1e-6, -3e-6)
    assert average_current(t, i, 5e-6, 1e-6, 4) == pytest.approx(-3e-6, rel=1e-6)
    assert average_current(t, i, 4e-6, 1e-6, 2) == pytest.approx(-2e-6, rel=1e-3)
    period = 1 / 26e6
    assert average_current(t, i, t[-1] - 26 * period, period, 26) == pytest.approx(-3e-6, rel=1e-6)


def test_average_current_rejects_bad_input():
    print("average: windows past the record and garbled counts")
    t = np.linspace(0, 1e-6, 1001)
    i = np.ones_like(t)
    with pytest.raises(ValueError):
        average_current(t, i, 0.5e-6, 0.1e-6, 6)
    with pytest.raises(ValueError):
        average_current(t, i, 0.0, 0.1e-6, 0)
    with pytest.raises(ValueError):
        average_current(t, i, 0.0, 0.1e-6, 2.5)
    with pytest.raises(ValueError):
        average_current(t, i, 0.0, -0.1e-6, 2)
    with pytest.raises(ValueError):
        average_current(t, i[:-3], 0.0, 0.1e-6, 2)
    with pytest.raises(ValueError):
        average_current(t, np.where(t > 0.5e-6, np.nan, 1.0), 0.0, 0.1e-6, 2)


def test_ring_amplitude():
    print("ring: a 0.3 uA ring on 5 uA, and a quiet window after it")
    t = np.linspace(0, 100e-9, 100001)
    i = 5e-6 + 0.3e-6 * np.exp(-t / 10e-9) * np.sin(2 * np.pi * 600e6 * t + 0.1)
    assert ring_amplitude(t, i, 0.0, 3e-9) == pytest.approx(0.277e-6, rel=0.02)
    assert ring_amplitude(t, i, 80e-9, 100e-9) < 1e-9
    asymmetric = np.where((t > 10e-9) & (t < 11e-9), 1e-6, 0.0) - 5e-6
    assert ring_amplitude(t, asymmetric, 0.0, 20e-9) == pytest.approx(0.5e-6, rel=1e-6)


def test_ring_amplitude_rejects_bad_input():
    print("ring: empty and outside windows, garbled samples")
    t = np.linspace(0, 1e-6, 1001)
    i = np.ones_like(t)
    with pytest.raises(ValueError):
        ring_amplitude(t, i, 0.5e-6, 0.5e-6)
    with pytest.raises(ValueError):
        ring_amplitude(t, i, 0.5e-6, 2e-6)
    with pytest.raises(ValueError):
        ring_amplitude(t, np.full_like(t, np.nan), 0.0, 1e-6)
    with pytest.raises(ValueError):
        ring_amplitude([], [], 0.0, 1e-6)


# Crossings and wrdata tables
def test_crossing_direction_and_start():
    print("crossing: rising and falling edges of a pulse, after a given moment")
    t = np.linspace(0, 10e-9, 1001)
    y = np.where((t > 2e-9) & (t < 6e-9), 1.0, 0.0)
    assert crossing(t, y, 0.5, rising=True) == pytest.approx(2.005e-9, abs=1e-12)
    assert crossing(t, y, 0.5, rising=False) == pytest.approx(5.995e-9, abs=1e-12)
    with pytest.raises(ValueError):
        crossing(t, y, 0.5, rising=True, after=3e-9)
    with pytest.raises(ValueError):
        crossing(t, y, 2.0, rising=True)


def test_read_table(tmp_path):
    print("table: columns by name, a repeated breakpoint dropped")
    path = tmp_path / "run.txt"
    path.write_text(" time v(a) i(vsupply)\n 0 1 -2e-3\n 1e-9 2 -3e-3\n 1e-9 2.5 -3e-3\n 2e-9 3 -4e-3\n")
    table = read_table(path, ["v(a)", "I(Vsupply)"])
    assert list(table["time"]) == [0.0, 1e-9, 2e-9]
    assert list(table["v(a)"]) == [1.0, 2.5, 3.0]
    assert list(table["I(Vsupply)"]) == [-2e-3, -3e-3, -4e-3]


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 1\n",
    " time v(a)\n 0 1\n 1e-9 x\n",
    " time v(a)\n 0 1\n 1e-9\n",
    " time v(a)\n 0 1\n 1e-9 nan\n",
    " time v(a)\n 1e-9 1\n 0 2\n",
    " v(a) time\n 0 1\n 1 2\n",
    " time v(b)\n 0 1\n 1e-9 2\n",
])
def test_read_table_rejects_garbled_files(tmp_path, text):
    print(f"table: garbled file {text[:20]!r}")
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_table(path, ["v(a)"])


def test_read_table_rejects_missing_file(tmp_path):
    print("table: missing file")
    with pytest.raises(ValueError):
        read_table(tmp_path / "absent.txt", ["v(a)"])
