"""Composed small-signal front end for antenna coverage."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kelbal.coil import SKEW
from kelbal.trim import ARRAYS, BANKS, SIZES, START, Banks, search

FREQUENCY = 2.0e9
OMEGA = 2 * math.pi * FREQUENCY
REFERENCE_OHM = 50.0
BONDWIRE_H = 1e-9

# Ports of the front end with the arrays taken out. The first three are referred to
# chip vss, the antenna port to board ground at the board end of the bondwire.
PORTS = ("ant", "bal", "vdd", "antenna")

# Each array is a two-port (its node and its vdd) against chip vss
ARRAY_NODES = {"rbal": "bal", "cbal": "bal", "cbal_range": "bal", "cant": "ant", "cant_range": "ant"}
ARRAY_CODES = {"rbal": "rb", "cbal": "cb", "cbal_range": "cbr", "cant": "ca", "cant_range": "car"}

# Capacitor arrays, whose tables the trim search reads
CAPACITORS = tuple(name for name in ARRAY_NODES if ARRAY_CODES[name] in BANKS)

# Tabulate the capacitor arrays at every code. Their extracted drains couple to one
# another (up to 12 fF between neighbours), so closed bits do not add: the sum of
# single-bit changes reads 5 to 7% high at code 31.
TABULATED = CAPACITORS

# R_BAL is tabulated as two groups of bits, each at every code of its own, and the two
# groups' changes add. Its eleven bits added one by one were 7e-5 off at ff_hot (a
# -84 dB residual at a deep null), and the two groups are within 5e-6.
SPLIT = {"rbal": 6}

# Antenna circles: VSWR, phases
CIRCLES = {"vswr15": 1.5, "vswr20": 2.0}
PHASES = 16

ISOLATION_LIMIT_DB = 40.0

# Composition against transistors
CHECK_DB = 1.0
CHECK_DEG = 5.0
CHECK_STEP = 2

# Smith chart map out to VSWR 3
MAP_VSWR = 3.0
MAP_RADII = 14
MAP_ANGLES = 32

FILE_NAME = "coverage.json"


class CompositionError(ValueError):
    """A composition that cannot be built or solved."""


def bits(array):
    return int(math.log2(SIZES[ARRAY_CODES[array]]))


def reflection(vswr):
    return (vswr - 1) / (vswr + 1)


def impedance(gamma, reference=REFERENCE_OHM):
    gamma = np.asarray(gamma, dtype=complex)
    return reference * (1 + gamma) / (1 - gamma)


def circle(vswr, phases=PHASES):
    """Antenna impedances on one VSWR circle, phases evenly from 0 degrees."""
    angles = 2 * np.pi * np.arange(phases) / phases
    return impedance(reflection(vswr) * np.exp(1j * angles))


def antenna_set():
    """The coverage antennas by circle name, each an array of impedances at the board end."""
    return {name: circle(vswr) for name, vswr in CIRCLES.items()}


def map_grid(vswr=MAP_VSWR, radii=MAP_RADII, angles=MAP_ANGLES):
    """Reflection coefficients on a polar grid out to the given VSWR, centre first."""
    magnitudes = reflection(vswr) * np.arange(1, radii + 1) / radii
    phases = 2 * np.pi * np.arange(angles) / angles
    grid = (magnitudes[:, None] * np.exp(1j * phases[None, :])).ravel()
    return np.concatenate([[0j], grid])


def banks_from_tables(tables, frequency=FREQUENCY):
    """The search's bank tables: each capacitor array's admittance from its node to vss, its supply held."""
    missing = [name for name in CAPACITORS if name not in tables]
    if missing:
        raise CompositionError(f"no table for {', '.join(missing)}")
    return Banks({ARRAY_CODES[name]: [tables[name].admittance(value)[0, 0] for value in range(2 ** bits(name))]
                  for name in CAPACITORS}, frequency)


def fraction_reaching(isolations, limit=ISOLATION_LIMIT_DB):
    """Share of antennas whose trimmed isolation reaches the limit."""
    isolations = np.asarray(isolations, dtype=float)
    if isolations.size == 0 or not np.all(np.isfinite(isolations)):
        raise CompositionError("no isolation, or a non-finite one, to count")
    return float(np.count_nonzero(isolations >= limit)) / isolations.size


def gain_differences(composed, transistor):
    """Magnitude (dB) and phase (degrees) of each composed gain against the transistors' own."""
    composed = np.asarray(composed, dtype=complex)
    transistor = np.asarray(transistor, dtype=complex)
    if composed.shape != transistor.shape or composed.size == 0:
        raise CompositionError("composed and transistor gains do not pair up")
    if np.any(composed == 0) or np.any(transistor == 0):
        raise CompositionError("a gain of exactly zero has no ratio")
    ratio = composed / transistor
    return np.abs(20 * np.log10(np.abs(ratio))), np.abs(np.degrees(np.angle(ratio)))


def check_agreement(composed, transistor, limit_db=CHECK_DB, limit_deg=CHECK_DEG):
    """Worst magnitude and phase difference, and whether both are within their limits."""
    decibels, degrees = gain_differences(composed, transistor)
    worst_db, worst_deg = float(np.max(decibels)), float(np.max(degrees))
    return worst_db, worst_deg, worst_db <= limit_db and worst_deg <= limit_deg


def check_codes(code, step=CHECK_STEP):
    """The code and its neighbours step LSB away on each array, clamped, each once."""
    codes = [code]
    for array in ARRAYS:
        for sign in (-1, 1):
            moved = code.moved(array, sign * step)
            if moved not in codes:
                codes.append(moved)
    return codes


def _matrix(value, shape, name):
    array = np.asarray(value, dtype=complex)
    if array.shape != shape:
        raise CompositionError(f"{name} has shape {array.shape}, not {shape}")
    if not np.all(np.isfinite(array)):
        raise CompositionError(f"{name} holds a non-finite value")
    return array


@dataclass
class FrontEndPorts:
    """The front end with its arrays replaced by ports, at one frequency.

    impedance[i, j] is the voltage at port i for a unit current into port j, with the TX
    source held at zero behind its 50 ohm. tx_open holds the port voltages for the TX
    drive with every port open, tx_output the differential output for that drive, and
    transfer[j] the output for a unit current into port j.
    """

    impedance: np.ndarray
    tx_open: np.ndarray
    tx_output: complex
    transfer: np.ndarray

    def __post_init__(self):
        count = len(PORTS)
        self.impedance = _matrix(self.impedance, (count, count), "port impedance")
        self.tx_open = _matrix(self.tx_open, (count,), "TX open-circuit voltages")
        self.transfer = _matrix(self.transfer, (count,), "port transfers")
        self.tx_output = complex(_matrix(self.tx_output, (), "TX output"))

    @classmethod
    def from_runs(cls, tx_run, unit_runs):
        """Build from the TX run and one unit-current run per port, each (port voltages, output)."""
        if len(unit_runs) != len(PORTS):
            raise CompositionError(f"{len(unit_runs)} unit-current runs for {len(PORTS)} ports")
        columns = [np.asarray(voltages, dtype=complex) for voltages, _ in unit_runs]
        return cls(np.column_stack(columns), tx_run[0], tx_run[1], [output for _, output in unit_runs])


@dataclass
class ArrayTable:
    """Two-port admittance of one array (node, vdd) against vss.

    Either every code is tabulated (codes), or the low and high groups of bits each at
    every code of their own (low, high), whose changes add, or the open array and each
    bit closed alone (open, closed), and a code adds the change of each closed bit.
    """

    name: str
    open: np.ndarray
    closed: list = None
    codes: list = None
    low: list = None
    high: list = None

    def __post_init__(self):
        count = bits(self.name)
        self.open = _matrix(self.open, (2, 2), f"{self.name} open admittance")
        if sum(table is not None for table in (self.closed, self.codes, self.low)) != 1 or \
                (self.low is None) != (self.high is None):
            raise CompositionError(f"{self.name} needs one of bit tables, code tables or group tables")
        if self.low is not None:
            split = SPLIT.get(self.name)
            if split is None:
                raise CompositionError(f"{self.name} has no split into groups of bits")
            for group, size in (("low", 2 ** split), ("high", 2 ** (count - split))):
                tables = getattr(self, group)
                if len(tables) != size:
                    raise CompositionError(f"{self.name} has {len(tables)} {group} group tables, not {size}")
                tables = [_matrix(table, (2, 2), f"{self.name} {group} group code {value} admittance")
                          for value, table in enumerate(tables)]
                if not np.array_equal(tables[0], self.open):
                    raise CompositionError(f"{self.name} {group} group code 0 is not the open array")
                setattr(self, group, tables)
        elif self.codes is not None:
            if len(self.codes) != 2 ** count:
                raise CompositionError(f"{self.name} has {len(self.codes)} code tables, not {2 ** count}")
            self.codes = [_matrix(table, (2, 2), f"{self.name} code {value} admittance")
                          for value, table in enumerate(self.codes)]
            if not np.array_equal(self.codes[0], self.open):
                raise CompositionError(f"{self.name} code 0 is not the open array")
        else:
            if len(self.closed) != count:
                raise CompositionError(f"{self.name} has {len(self.closed)} bit tables, not {count}")
            self.closed = [_matrix(table, (2, 2), f"{self.name} bit {bit} admittance")
                           for bit, table in enumerate(self.closed)]

    def admittance(self, value):
        if not 0 <= value < 2 ** bits(self.name):
            raise CompositionError(f"{self.name} code {value} out of range")
        if self.codes is not None:
            return self.codes[value].copy()
        if self.low is not None:
            split = SPLIT[self.name]
            return self.low[value % 2 ** split] + self.high[value >> split] - self.open
        total = self.open.copy()
        for bit, table in enumerate(self.closed):
            if (value >> bit) & 1:
                total += table - self.open
        return total

    def bit_tables(self):
        """Admittance with each bit closed alone."""
        if self.codes is not None:
            return [self.codes[1 << bit] for bit in range(bits(self.name))]
        if self.low is not None:
            return [self.admittance(1 << bit) for bit in range(bits(self.name))]
        return list(self.closed)

    def to_dict(self):
        entry = {"node": ARRAY_NODES[self.name], "open": _pairs(self.open)}
        if self.codes is not None:
            entry["codes"] = [_pairs(table) for table in self.codes]
        elif self.low is not None:
            entry["low"] = [_pairs(table) for table in self.low]
            entry["high"] = [_pairs(table) for table in self.high]
        else:
            entry["closed"] = [_pairs(table) for table in self.closed]
        return entry

    @classmethod
    def from_dict(cls, name, data):
        tables = {key: [_values(table) for table in data[key]] if data.get(key) is not None else None
                  for key in ("closed", "codes", "low", "high")}
        return cls(name, _values(data["open"]), **tables)


def _pairs(value):
    value = np.asarray(value, dtype=complex)
    return np.stack([value.real, value.imag], axis=-1).tolist()


def _values(pairs):
    array = np.asarray(pairs, dtype=float)
    if array.ndim == 0 or array.shape[-1] != 2:
        raise CompositionError("a complex value is not a [real, imaginary] pair")
    return array[..., 0] + 1j * array[..., 1]


class Composition:
    """Front end, arrays and antenna solved together at one frequency."""

    def __init__(self, ports, arrays, corner="", frequency=FREQUENCY):
        missing = [name for name in ARRAY_NODES if name not in arrays]
        if missing:
            raise CompositionError(f"no table for {', '.join(missing)}")
        self.ports = ports
        self.arrays = arrays
        self.corner = corner
        self.frequency = frequency
        self._banks = None

    def load(self, code, z_antenna):
        """Admittance that the arrays and the antenna put across the ports."""
        load = np.zeros((len(PORTS), len(PORTS)), dtype=complex)
        vdd = PORTS.index("vdd")
        for name, node in ARRAY_NODES.items():
            index = [PORTS.index(node), vdd]
            load[np.ix_(index, index)] += self.arrays[name].admittance(getattr(code, ARRAY_CODES[name]))
        load[PORTS.index("antenna"), PORTS.index("antenna")] += 1 / complex(z_antenna)
        return load

    def gains(self, code, z_antenna):
        """TX gain and ANT gain (per volt behind the antenna impedance) at the differential output."""
        z_antenna = complex(z_antenna)
        if z_antenna == 0 or not math.isfinite(abs(z_antenna)):
            raise CompositionError(f"antenna impedance {z_antenna} cannot be solved")
        load = self.load(code, z_antenna)
        z = self.ports.impedance
        system = np.eye(len(PORTS)) + z @ load
        antenna = PORTS.index("antenna")
        drives = np.column_stack([self.ports.tx_open, z[:, antenna] / z_antenna])
        voltages = np.linalg.solve(system, drives)
        drawn = load @ voltages
        tx_gain = self.ports.tx_output - self.ports.transfer @ drawn[:, 0]
        ant_gain = self.ports.transfer[antenna] / z_antenna - self.ports.transfer @ drawn[:, 1]
        return complex(tx_gain), complex(ant_gain)

    def bridge_error(self, code, z_antenna):
        tx_gain, ant_gain = self.gains(code, z_antenna)
        return tx_gain / ant_gain

    def isolation_db(self, code, z_antenna):
        return -20 * math.log10(abs(self.bridge_error(code, z_antenna)) + 1e-30)

    def banks(self):
        """The capacitor banks' tables at the corner, as the search takes them."""
        if self._banks is None:
            self._banks = banks_from_tables(self.arrays, self.frequency)
        return self._banks

    def trim(self, z_antenna, start=START):
        """Balance code search on the composition; returns kelbal.trim's Result."""
        return search(lambda code: self.bridge_error(code, z_antenna), start=start, banks=self.banks())

    def null_admittance(self, code, z_antenna):
        """Shunt admittance at BAL, on top of the arrays at the code, that nulls the TX gain.

        A shunt y at one port makes the output a bilinear function of y whose numerator
        is linear, so two solves (at y = 0 and at a unit y) give its zero.
        """
        bal = PORTS.index("bal")
        probe = _ShuntProbe(self, code, z_antenna, bal)
        first, second = probe.numerator(0.0), probe.numerator(1.0)
        if second == first:
            raise CompositionError("a shunt at BAL does not move the TX gain")
        return -first / (second - first)

    def needed_balance(self, code, z_antenna):
        """Resistance at BAL and the capacitance C_ANT - k C_BAL that the composed null asks for."""
        node = {"bal": 0j, "ant": 0j}
        for name, port in ARRAY_NODES.items():
            node[port] += self.arrays[name].admittance(getattr(code, ARRAY_CODES[name]))[0, 0]
        needed = node["bal"] + self.null_admittance(code, z_antenna)
        ant_capacitance = node["ant"].imag / OMEGA
        conductance = needed.real
        resistance = 1 / conductance if conductance > 0 else math.inf
        return resistance, ant_capacitance - SKEW * needed.imag / OMEGA

    def to_dict(self):
        return {
            "corner": self.corner,
            "frequency_hz": self.frequency,
            "ports": list(PORTS),
            "impedance": _pairs(self.ports.impedance),
            "tx_open": _pairs(self.ports.tx_open),
            "tx_output": _pairs(self.ports.tx_output),
            "transfer": _pairs(self.ports.transfer),
            "arrays": {name: table.to_dict() for name, table in self.arrays.items()},
        }

    @classmethod
    def from_dict(cls, data):
        try:
            if tuple(data["ports"]) != PORTS:
                raise CompositionError(f"ports {data['ports']} are not {list(PORTS)}")
            ports = FrontEndPorts(_values(data["impedance"]), _values(data["tx_open"]), _values(data["tx_output"]),
                                  _values(data["transfer"]))
            arrays = {name: ArrayTable.from_dict(name, table) for name, table in data["arrays"].items()}
            return cls(ports, arrays, data["corner"], float(data["frequency_hz"]))
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise CompositionError(f"unreadable composition ({error})") from error

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict()) + "\n")

    @classmethod
    def read(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise CompositionError(f"cannot read {path} ({error})") from error
        return cls.from_dict(data)


class _ShuntProbe:
    """Output of the composition with an extra shunt admittance at one port."""

    def __init__(self, composition, code, z_antenna, port):
        self.composition = composition
        self.load = composition.load(code, z_antenna)
        self.port = port

    def output(self, shunt):
        load = self.load.copy()
        load[self.port, self.port] += shunt
        ports = self.composition.ports
        system = np.eye(len(PORTS)) + ports.impedance @ load
        voltages = np.linalg.solve(system, ports.tx_open)
        output = ports.tx_output - ports.transfer @ (load @ voltages)
        return output, voltages[self.port]

    def numerator(self, shunt):
        # The output times (1 + shunt z) is linear in the shunt, with z the loaded
        # driving-point impedance, which the ratio of port voltages gives
        output, voltage = self.output(shunt)
        _, open_voltage = self.output(0.0)
        return output * open_voltage / voltage
