"""Measurements on simulated waveforms."""

import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23

# Uniform points per period for the tone DFT
POINTS_PER_PERIOD = 64


def _record(t, y, name="signal", minimum=2):
    """Return t and y as checked float arrays."""
    try:
        t = np.asarray(t, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: unreadable samples ({error})") from error
    if t.ndim != 1 or y.ndim != 1:
        raise ValueError(f"{name}: time and value must be one-dimensional")
    if t.size != y.size:
        raise ValueError(f"{name}: {t.size} time points but {y.size} values")
    if t.size < minimum:
        raise ValueError(f"{name}: {t.size} samples, at least {minimum} needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError(f"{name}: non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{name}: time is not strictly increasing")
    return t, y


def _finite(value, name):
    """Return a finite float or raise."""
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a number ({value!r})") from error
    if not math.isfinite(number):
        raise ValueError(f"{name}: not finite ({value!r})")
    return number


def _covered(t, start, stop, name):
    """Raise unless the record spans [start, stop], give or take rounding."""
    slack = 1e-9 * abs(stop - start)
    if start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(f"{name}: window {start:.6g} to {stop:.6g} s lies outside the record "
                         f"({t[0]:.6g} to {t[-1]:.6g} s)")


def _integral(t, y, start, stop):
    """Exact integral of the piecewise-linear record from start to stop."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, y)
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))


def tone_phasor(t, v, freq, start, stop):
    """Complex amplitude A of one tone, v ~ Re(A exp(j 2 pi freq t)), over the whole periods in [start, stop]."""
    t, v = _record(t, v, "tone")
    freq = _finite(freq, "tone frequency")
    start = _finite(start, "tone start")
    stop = _finite(stop, "tone stop")
    if freq <= 0:
        raise ValueError(f"tone: frequency must be positive, not {freq}")
    periods = math.floor((stop - start) * freq * (1 + 1e-12))
    if periods < 1:
        raise ValueError(f"tone: no whole period of {freq:.6g} Hz fits in {start:.6g} to {stop:.6g} s")
    end = start + periods / freq
    _covered(t, start, end, "tone")

    # Resample finely enough for the densest part of the record
    inside = np.count_nonzero((t >= start) & (t <= end))
    per_period = max(POINTS_PER_PERIOD, 2 * math.ceil(inside / periods))
    count = periods * per_period
    grid = start + np.arange(count) / (per_period * freq)
    values = np.interp(grid, t, v)
    return complex(2.0 / count * np.sum(values * np.exp(-2j * np.pi * freq * grid)))


def tone_envelope(t, v, freq, start, stop, periods):
    """Amplitude of one tone over consecutive windows of whole periods from start to stop.

    Returns the window centres and the amplitudes |A| of tone_phasor in each window.
    """
    freq = _finite(freq, "envelope frequency")
    start = _finite(start, "envelope start")
    stop = _finite(stop, "envelope stop")
    if freq <= 0:
        raise ValueError(f"envelope: frequency must be positive, not {freq}")
    if isinstance(periods, bool) or int(periods) != periods or periods < 1:
        raise ValueError(f"envelope: periods must be a whole number, not {periods!r}")
    length = int(periods) / freq
    count = math.floor((stop - start) / length * (1 + 1e-12))
    if count < 2:
        raise ValueError(f"envelope: fewer than two windows of {length:.6g} s fit in {start:.6g} to {stop:.6g} s")
    edges = start + np.arange(count) * length
    amplitudes = [abs(tone_phasor(t, v, freq, edge, edge + length)) for edge in edges]
    return edges + length / 2, np.array(amplitudes)


def noise_figure_db(inoise_spectrum, source_ohm=50.0, t0=290.0):
    """Noise figure in dB from a one-point input-referred noise density in V/sqrt(Hz)."""
    try:
        values = np.atleast_1d(np.asarray(inoise_spectrum, dtype=float))
    except (TypeError, ValueError) as error:
        raise ValueError(f"noise: unreadable spectrum ({error})") from error
    if values.size != 1:
        raise ValueError(f"noise: expected one spectral point, got {values.size}")
    density = _finite(values[0], "input noise density")
    source_ohm = _finite(source_ohm, "source resistance")
    t0 = _finite(t0, "reference temperature")
    if density <= 0 or source_ohm <= 0 or t0 <= 0:
        raise ValueError(f"noise: density, source resistance and temperature must be positive "
                         f"({density}, {source_ohm}, {t0})")
    return 10 * math.log10(density**2 / (4 * BOLTZMANN * t0 * source_ohm))


def settling_time(t, y, start, tolerance=0.01, final=None, tail=None):
    """Time from start until y last leaves final +/- tolerance*|final|, 0 if it never does.

    The record must stay settled for tail seconds before it ends, by default a tenth of
    the time from start to the end of the record.
    """
    t, y = _record(t, y, "settling")
    start = _finite(start, "settling start")
    tolerance = _finite(tolerance, "settling tolerance")
    if not t[0] <= start < t[-1]:
        raise ValueError(f"settling: start {start:.6g} s lies outside the record")
    if tolerance <= 0:
        raise ValueError(f"settling: tolerance must be positive, not {tolerance}")
    final = float(y[-1]) if final is None else _finite(final, "settling final value")
    band = tolerance * abs(final)
    if band == 0:
        raise ValueError("settling: final value is zero, so a relative band has no width")
    tail = (t[-1] - start) / 10 if tail is None else _finite(tail, "settling tail")

    after = t >= start
    outside = after & (np.abs(y - final) > band)
    if not np.any(outside):
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    if last == t.size - 1:
        raise ValueError("settling: the record ends outside the band")

    # Interpolate the moment of entering the band
    error_out = abs(y[last] - final) - band
    error_in = abs(y[last + 1] - final) - band
    fraction = error_out / (error_out - error_in) if error_out != error_in else 1.0
    moment = t[last] + fraction * (t[last + 1] - t[last])
    if t[-1] - moment < tail:
        raise ValueError(f"settling: settled at {moment:.6g} s, only {t[-1] - moment:.3g} s before the "
                         f"record ends ({tail:.3g} s needed)")
    return float(moment - start)


def average_current(t, i, start, period, count):
    """Mean of i over count whole periods from start."""
    t, i = _record(t, i, "average")
    start = _finite(start, "average start")
    period = _finite(period, "average period")
    if period <= 0:
        raise ValueError(f"average: period must be positive, not {period}")
    if isinstance(count, bool) or int(count) != count or count < 1:
        raise ValueError(f"average: count must be a whole number of periods, not {count!r}")
    stop = start + int(count) * period
    _covered(t, start, stop, "average")
    return _integral(t, i, start, stop) / (stop - start)


def ring_amplitude(t, i, start, stop):
    """Half the peak-to-peak of i in [start, stop] about its mean."""
    t, i = _record(t, i, "ring")
    start = _finite(start, "ring start")
    stop = _finite(stop, "ring stop")
    if stop <= start:
        raise ValueError(f"ring: window {start:.6g} to {stop:.6g} s is empty")
    _covered(t, start, stop, "ring")
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 2:
        raise ValueError("ring: fewer than two samples in the window")
    values = i[window] - np.mean(i[window])
    return float((values.max() - values.min()) / 2)


def extremes(t, y, start, stop):
    """Lowest and highest value of y in [start, stop], the window's ends interpolated."""
    (low, _), (high, _) = extremes_at(t, y, start, stop)
    return low, high


def extremes_at(t, y, start, stop):
    """Lowest and highest value of y in [start, stop] with their times, the window's ends interpolated.

    Returns ((low, time of low), (high, time of high)), the earliest time on a tie.
    """
    t, y = _record(t, y, "extremes")
    start = _finite(start, "extremes start")
    stop = _finite(stop, "extremes stop")
    if stop <= start:
        raise ValueError(f"extremes: window {start:.6g} to {stop:.6g} s is empty")
    _covered(t, start, stop, "extremes")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, y)
    low = int(np.argmin(values))
    high = int(np.argmax(values))
    return (float(values[low]), float(times[low])), (float(values[high]), float(times[high]))


def read_wrdata(path, scale):
    """Header and rows of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The first column must be the scale. Every row must hold a finite number in every column.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path.name}: cannot read {path} ({error.strerror})") from error
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) < 3:
        raise ValueError(f"{path.name}: {path} holds {max(len(rows) - 1, 0)} rows, at least 2 needed")
    header = [word.lower() for word in rows[0]]
    if header[0] != scale.lower():
        raise ValueError(f"{path.name}: {path} begins with {header[0]}, not {scale}")

    if any(len(row) != len(header) for row in rows[1:]):
        raise ValueError(f"{path.name}: {path} has rows of unequal length or other than its {len(header)} columns")
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError as error:
        raise ValueError(f"{path.name}: {path} holds a value that is not a number ({error})") from error
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path.name}: {path} holds a non-finite value")
    return header, data


def read_table(path, names):
    """Read a transient's wrdata file: {name: array} for time and each of names.

    Names are matched without regard to case. A repeated time point keeps its last row,
    since ngspice writes some breakpoints twice.
    """
    header, data = read_wrdata(path, "time")

    # Drop repeated time points
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"table: time runs backwards in {path}")
    keep = np.append(np.diff(time) > 0, True)
    data = data[keep]

    table = {"time": data[:, 0]}
    for name in names:
        if name.lower() not in header:
            raise ValueError(f"table: no column {name} in {path}")
        table[name] = data[:, header.index(name.lower())]
    return table


def crossing(t, y, level, rising, after=None):
    """First time after a given moment that y crosses level in one direction."""
    t, y = _record(t, y, "crossing")
    level = _finite(level, "crossing level")
    start = t[0] if after is None else _finite(after, "crossing start")
    above = y > level
    edges = np.flatnonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))
    for index in edges:
        moment = t[index] + (level - y[index]) * (t[index + 1] - t[index]) / (y[index + 1] - y[index])
        if moment >= start:
            return float(moment)
    direction = "rising" if rising else "falling"
    raise ValueError(f"crossing: no {direction} crossing of {level:.6g} after {start:.6g} s")
