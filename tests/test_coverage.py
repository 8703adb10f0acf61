"""Tests of the composed front end on small linear networks, the antenna set and the check's limits."""

import math

import numpy as np
import pytest

from kelbal.coverage import (ARRAY_CODES, ARRAY_NODES, CAPACITORS, CHECK_DB, CHECK_DEG, OMEGA, PORTS, TABULATED,
                             ArrayTable, Composition, CompositionError, FrontEndPorts, antenna_set, check_agreement,
                             check_codes, circle, fraction_reaching, gain_differences, map_grid, reflection)
from kelbal.trim import SIZES, Code

# Front end nodes; board ground is left out as the reference
NODES = ("tx", "ant", "bal", "vdd", "vss", "antw", "outp", "outn", "lna")
BITS = {"rbal": 11, "cbal": 5, "cbal_range": 2, "cant": 5, "cant_range": 3}
UNIT_F = {"cbal": 8e-15, "cbal_range": 160e-15, "cant": 20e-15, "cant_range": 240e-15}


class Network:
    """Nodal admittance matrix with Norton sources, ground as the reference."""

    def __init__(self, nodes):
        self.index = {node: position for position, node in enumerate(nodes)}
        self.matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)
        self.current = np.zeros(len(nodes), dtype=complex)

    def branch(self, first, second, admittance):
        for node, sign in ((first, 1), (second, -1)):
            if node is None:
                continue
            row = self.index[node]
            self.matrix[row, row] += admittance
            other = second if sign == 1 else first
            if other is not None:
                self.matrix[row, self.index[other]] -= admittance

    def transconductance(self, out_plus, out_minus, in_plus, in_minus, gm):
        """Current gm (v(in_plus) - v(in_minus)) flowing from out_plus to out_minus inside the source."""
        for out, sign in ((out_plus, 1), (out_minus, -1)):
            for node, polarity in ((in_plus, 1), (in_minus, -1)):
                if out is not None and node is not None:
                    self.matrix[self.index[out], self.index[node]] += sign * polarity * gm

    def inject(self, node, current):
        self.current[self.index[node]] += current

    def solve(self):
        return dict(zip(self.index, np.linalg.solve(self.matrix, self.current)))


def rl(resistance, inductance):
    return 1 / (resistance + 1j * OMEGA * inductance)


def capacitor(capacitance):
    return 1j * OMEGA * capacitance


def front_end(network, tx_drive):
    """A lumped bridge with a non-reciprocal amplifier, its supply and chip vss on downbonds."""
    network.branch("tx", None, 1 / 50)
    network.inject("tx", tx_drive / 50)
    network.branch("tx", "vss", capacitor(100e-15))
    network.branch("tx", "ant", rl(2.4, 1.9e-9))
    network.branch("tx", "bal", rl(4.7, 3.8e-9))
    network.branch("ant", "bal", capacitor(40e-15))
    network.branch("ant", "vss", capacitor(300e-15))
    network.branch("bal", "vss", capacitor(150e-15))
    network.branch("antw", "ant", rl(0.0, 1e-9))
    network.branch("vss", None, rl(0.033, 0.33e-9))
    network.branch("vdd", None, rl(0.1, 1e-9))
    network.branch("vdd", "vss", capacitor(20e-12) + 1 / 4.3)
    # Amplifier from the coil ends to the outputs, with a supply path
    network.branch("ant", "lna", capacitor(1e-12))
    network.branch("lna", "vss", 1 / 200 + capacitor(0.2e-12))
    network.transconductance("outp", "outn", "lna", "bal", 0.05)
    network.transconductance("outp", "vss", "vdd", "vss", 0.002)
    network.transconductance("vdd", "vss", "lna", "vss", 0.01)
    network.branch("outp", "vdd", 1 / 900 + capacitor(0.28e-12))
    network.branch("outn", "vdd", 1 / 900 + capacitor(0.28e-12))
    network.branch("outp", "outn", 1 / 1870)


def array_elements(network, name, value, node, vdd, vss):
    """An array's branches at a code: a base, and bit branches through inner nodes to vss and vdd.

    Each inner node draws supply current as a switch buffer does, so the two-port is not
    reciprocal. The capacitor arrays' inner nodes couple to their neighbours as the
    extracted drains do, so their closed bits do not add.
    """
    inner = [f"{name}{bit}" for bit in range(BITS[name])]
    if name == "rbal":
        network.branch(node, vss, 1 / 110)
    for bit, point in enumerate(inner):
        closed = (value >> bit) & 1
        # Switches scale with the bit's capacitance against a fine C_BAL unit
        width = 2 ** bit * (UNIT_F[name] / UNIT_F["cbal"] if name in UNIT_F else 1)
        if name == "rbal":
            network.branch(node, point, 2 ** bit / 64e3)
        else:
            network.branch(node, point, capacitor(2 ** bit * UNIT_F[name]))
        switch = 1 / (2300 / width) if closed else capacitor(width * 1.3e-15)
        network.branch(point, vss, switch)
        network.branch(point, vdd, capacitor(0.5e-15 * (1 + closed)))
        network.transconductance(vdd, vss, point, vss, 1e-4 * (1 + closed))
        if name != "rbal" and bit:
            network.branch(point, inner[bit - 1], capacitor(3e-15 * bit))
    network.branch(vdd, vss, capacitor(2e-15))
    return inner


def direct_gains(code, z_antenna):
    """TX and ANT gains of the whole network in one nodal solve each."""
    gains = []
    for tx_drive, source in ((1, 0), (0, 1)):
        nodes = list(NODES)
        network = Network(nodes + [f"{name}{bit}" for name in BITS for bit in range(BITS[name])])
        front_end(network, tx_drive)
        for name, node in ARRAY_NODES.items():
            array_elements(network, name, getattr(code, ARRAY_CODES[name]), node, "vdd", "vss")
        network.branch("antw", None, 1 / z_antenna)
        network.inject("antw", source / z_antenna)
        voltages = network.solve()
        gains.append(voltages["outp"] - voltages["outn"])
    return tuple(gains)


def port_runs():
    """The five solves of the front end with ports in place of the arrays."""
    references = {"ant": ("ant", "vss"), "bal": ("bal", "vss"), "vdd": ("vdd", "vss"), "antenna": ("antw", None)}

    def run(tx_drive, port=None):
        network = Network(list(NODES))
        front_end(network, tx_drive)
        if port:
            plus, minus = references[port]
            network.inject(plus, 1.0)
            if minus:
                network.inject(minus, -1.0)
        voltages = network.solve()
        ports = [voltages[plus] - (voltages[minus] if minus else 0) for plus, minus in map(references.get, PORTS)]
        return np.array(ports), voltages["outp"] - voltages["outn"]

    return run(1), [run(0, port) for port in PORTS]


def two_port(name, value):
    """Admittance of one array at a code between its node and vdd, vss grounded."""
    inner = [f"{name}{bit}" for bit in range(BITS[name])]
    table = np.zeros((2, 2), dtype=complex)
    for column, driven in enumerate(("node", "vdd")):
        network = Network(["node", "vdd"] + inner)
        array_elements(network, name, value, "node", "vdd", None)
        # Drive one pin at 1 V and hold the other at 0 V by elimination
        matrix = network.matrix
        voltages = np.zeros(matrix.shape[0], dtype=complex)
        voltages[column] = 1.0
        inside = slice(2, None)
        voltages[inside] = np.linalg.solve(matrix[inside, inside], -matrix[inside, :2] @ voltages[:2])
        table[:, column] = (matrix @ voltages)[:2]
    return table


def composition(tabulated=TABULATED):
    print("composing the synthetic network from its ports and arrays")
    ports = FrontEndPorts.from_runs(*port_runs())
    arrays = {}
    for name, bits in BITS.items():
        if name in tabulated:
            codes = [two_port(name, value) for value in range(2 ** bits)]
            arrays[name] = ArrayTable(name, codes[0], codes=codes)
        else:
            arrays[name] = ArrayTable(name, two_port(name, 0), closed=[two_port(name, 1 << bit) for bit in range(bits)])
    return Composition(ports, arrays, "synthetic")


CODES = [Code(0, 0, 0), Code(256, 8, 16), Code(2047, 31, 31, 3, 7), Code(137, 3, 29, 2, 5), Code(1500, 20, 4, 1, 2)]
ANTENNAS = [50.0, 25.7 + 7.4j, 89.8 + 25.8j, 32.5 - 22.5j, 20.0 - 60.0j]


@pytest.mark.parametrize("code", CODES)
@pytest.mark.parametrize("z_antenna", ANTENNAS)
def test_composition_matches_direct_solve(code, z_antenna):
    composed = composition().gains(code, z_antenna)
    direct = direct_gains(code, z_antenna)
    print(f"{code} at {z_antenna} ohm: composed {composed}, direct {direct}")
    assert np.allclose(composed, direct, rtol=1e-9, atol=0)


def test_bit_sum_misses_coupled_bits():
    # Coupled inner nodes make the sum of single-bit changes wrong, which is why the
    # capacitor arrays are tabulated at every code
    code = Code(300, 31, 31, 3, 7)
    summed = composition(tabulated=()).gains(code, 50.0)
    direct = direct_gains(code, 50.0)
    print(f"bit sum {summed[0]:.4g}, direct {direct[0]:.4g}")
    assert not np.allclose(summed[0], direct[0], rtol=1e-3)


def test_bit_sum_exact_for_uncoupled_bits():
    table = ArrayTable("rbal", two_port("rbal", 0), closed=[two_port("rbal", 1 << bit) for bit in range(11)])
    for value in (1, 170, 333, 511, 1365, 2047):
        assert np.allclose(table.admittance(value), two_port("rbal", value), rtol=1e-12)


def test_null_admittance_zeroes_tx_gain():
    composed = composition()
    code = Code(256, 8, 16)
    shunt = composed.null_admittance(code, 50.0)
    table = composed.arrays["rbal"]
    extra = np.array([[shunt, 0], [0, 0]])
    nulled = Composition(composed.ports, {**composed.arrays, "rbal": ArrayTable(
        "rbal", table.open + extra, closed=[bit + extra for bit in table.closed])}, "synthetic")
    tx_gain, ant_gain = nulled.gains(code, 50.0)
    print(f"shunt {shunt:.4g} S leaves TX over ANT at {abs(tx_gain / ant_gain):.2e}")
    assert abs(tx_gain / ant_gain) < 1e-9
    resistance, capacitance = composed.needed_balance(code, 50.0)
    assert resistance > 0 and math.isfinite(capacitance)


def test_trim_reaches_a_null_on_the_composition():
    composed = composition()
    target = composed.bridge_error(Code(200, 12, 15), 50.0)
    print(f"bridge error at Code(200, 12, 15): {abs(target):.3g}")
    result = composed.trim(50.0)
    print(f"trimmed {result.code} at {result.isolation_db():.1f} dB in {result.evaluations} evaluations")
    assert result.isolation_db() == pytest.approx(composed.isolation_db(result.code, 50.0))
    assert result.evaluations <= 80


def test_banks_from_the_tables():
    composed = composition()
    banks = composed.banks()
    for name in CAPACITORS:
        code = ARRAY_CODES[name]
        values = [banks.capacitance(code, value) for value in range(SIZES[code])]
        print(f"{name} table from {values[0] * 1e15:.1f} to {values[-1] * 1e15:.1f} fF")
        assert values[-1] > values[0]
        for value in range(SIZES[code]):
            assert banks.admittance[code][value] == composed.arrays[name].admittance(value)[0, 0]
    assert banks.bal_capacitance(Code(0, 5, 0, 2, 0)) == pytest.approx(
        (composed.arrays["cbal"].admittance(5)[0, 0] + composed.arrays["cbal_range"].admittance(2)[0, 0]).imag / OMEGA)


def test_check_antennas_hold_fifty_ohm():
    from kelbal.bench.coverage import check_antennas

    composed = composition()
    trims = {"circle": [(complex(z), composed.trim(z)) for z in ANTENNAS[1:]]}
    center = composed.trim(50.0)
    chosen = check_antennas(composed, trims, center)
    labels = [need["label"] for need in chosen]
    print(f"check antennas {labels}")
    assert len(chosen) == 4 and len(set(labels)) == 4
    assert chosen[-1]["z"] == 50.0 and chosen[-1]["code"] == center.code


def test_round_trip(tmp_path):
    composed = composition()
    composed.save(tmp_path / "coverage.json")
    again = Composition.read(tmp_path / "coverage.json")
    assert again.corner == "synthetic"
    for code in CODES:
        assert np.allclose(again.gains(code, 40 + 10j), composed.gains(code, 40 + 10j), rtol=1e-12)


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "coverage.json"
    path.write_text('{"corner": "tt"}\n')
    with pytest.raises(CompositionError):
        Composition.read(path)
    with pytest.raises(CompositionError):
        Composition.read(tmp_path / "missing.json")


def test_tables_checked():
    with pytest.raises(CompositionError):
        ArrayTable("cant", np.eye(2), closed=[np.eye(2)] * 4)
    with pytest.raises(CompositionError):
        ArrayTable("cant", np.eye(2), codes=[np.eye(2)] * 31)
    with pytest.raises(CompositionError):
        ArrayTable("cant", np.eye(2))
    with pytest.raises(CompositionError):
        ArrayTable("cant", np.eye(2), codes=[np.eye(2) * 2] * 32)
    with pytest.raises(CompositionError):
        ArrayTable("cbal_range", np.eye(2), codes=[np.eye(2)] * 3)
    with pytest.raises(CompositionError):
        FrontEndPorts(np.eye(3), np.ones(4), 1.0, np.ones(4))
    with pytest.raises(CompositionError):
        FrontEndPorts(np.eye(4), np.array([1, 1, 1, np.nan]), 1.0, np.ones(4))


def test_antenna_set():
    antennas = antenna_set()
    assert sorted(antennas) == ["vswr15", "vswr20"]
    for name, vswr in (("vswr15", 1.5), ("vswr20", 2.0)):
        impedances = antennas[name]
        gamma = (impedances - 50) / (impedances + 50)
        print(f"{name}: {len(impedances)} antennas, first {impedances[0]:.2f} ohm")
        assert len(impedances) == 16
        assert np.allclose(np.abs(gamma), reflection(vswr))
        assert np.allclose(np.angle(gamma * np.exp(-2j * np.pi * np.arange(16) / 16)), 0, atol=1e-12)
    assert antennas["vswr15"][0] == pytest.approx(75.0)
    assert antennas["vswr20"][8] == pytest.approx(25.0)
    assert np.allclose(circle(2.0, 4), [100, 40 + 30j, 25, 40 - 30j])


def test_map_grid_reaches_vswr_3():
    grid = map_grid()
    assert grid[0] == 0
    assert np.max(np.abs(grid)) == pytest.approx(0.5)
    assert 200 <= len(grid) <= 1000


def test_fraction_counting():
    assert fraction_reaching([39.99, 40.0, 41.0, 55.0]) == 0.75
    assert fraction_reaching([30.0, 20.0]) == 0.0
    assert fraction_reaching([40.0] * 16) == 1.0
    with pytest.raises(CompositionError):
        fraction_reaching([])
    with pytest.raises(CompositionError):
        fraction_reaching([45.0, math.nan])


def test_check_limits():
    reference = np.array([0.01 + 0.002j, 3.0 - 1.0j])
    within = reference * 10 ** (0.99 / 20) * np.exp(1j * np.radians(4.9))
    worst_db, worst_deg, passed = check_agreement(within, reference)
    print(f"within: {worst_db:.3f} dB, {worst_deg:.3f} deg")
    assert passed and worst_db == pytest.approx(0.99) and worst_deg == pytest.approx(4.9)
    assert not check_agreement(reference * 10 ** (1.01 / 20), reference)[2]
    assert not check_agreement(reference * 10 ** (-1.01 / 20), reference)[2]
    assert not check_agreement(reference * np.exp(-1j * np.radians(5.1)), reference)[2]
    assert (CHECK_DB, CHECK_DEG) == (1.0, 5.0)


def test_check_phase_wraps():
    decibels, degrees = gain_differences([np.exp(1j * np.radians(179))], [np.exp(-1j * np.radians(179))])
    assert degrees[0] == pytest.approx(2.0)
    assert decibels[0] == pytest.approx(0.0, abs=1e-12)


def test_check_one_bad_gain_fails():
    reference = np.ones(12, dtype=complex)
    composed = reference.copy()
    composed[7] *= 1.2
    worst_db, _, passed = check_agreement(composed, reference)
    assert worst_db == pytest.approx(20 * math.log10(1.2))
    assert not passed
    with pytest.raises(CompositionError):
        check_agreement(reference[:3], reference)
    with pytest.raises(CompositionError):
        check_agreement([0j], [1.0])


def test_check_codes():
    assert check_codes(Code(100, 10, 10)) == [Code(100, 10, 10), Code(98, 10, 10), Code(102, 10, 10),
                                              Code(100, 8, 10), Code(100, 12, 10), Code(100, 10, 8),
                                              Code(100, 10, 12)]
    assert check_codes(Code(0, 31, 1)) == [Code(0, 31, 1), Code(2, 31, 1), Code(0, 29, 1), Code(0, 31, 0),
                                           Code(0, 31, 3)]


def test_plot_coverage(tmp_path):
    from kelbal.coverage_map import plot_coverage

    composed = composition()
    folders = {}
    for corner in ("tt", "ss_cold", "ss_hot", "ff_hot"):
        folders[corner] = tmp_path / corner
        folders[corner].mkdir()
        composed.corner = corner
        composed.save(folders[corner] / "coverage.json")
    grid = map_grid(radii=3, angles=8)
    path = tmp_path / "coverage.png"
    maps = plot_coverage(folders, path, grid)
    print(f"map of {len(grid)} points, {path.stat().st_size} bytes")
    assert sorted(maps) == sorted(folders)
    assert all(len(isolation) == len(grid) for isolation in maps.values())
    assert 0 < path.stat().st_size < 150e3

    # A folder holding another corner's composition is refused
    with pytest.raises(CompositionError):
        plot_coverage({"tt": folders["ff_hot"]}, path, grid)


def subcircuit_ports(name):
    """Ports of a subcircuit in spice/, continuation lines joined."""
    from kelbal.bench.frontend import ROOT

    lines = (ROOT / "spice" / f"{name}.spice").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {name} "))
    words = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def test_array_states_cover_every_code():
    from kelbal.bench.trim import array_states

    states = array_states()
    print(f"{len(states)} states for {', '.join(ARRAY_NODES)}")
    for name in TABULATED:
        assert [state[name] for state in states[:2 ** BITS[name]]] == list(range(2 ** BITS[name]))
    rbal = [state["rbal"] for state in states]
    assert rbal == list(range(64)) + [high << 6 for high in range(1, 32)]
    banks = array_states(CAPACITORS)
    assert len(banks) == 32
    assert all(set(state) == set(CAPACITORS) for state in banks)


def test_array_deck_follows_each_subcircuit():
    from kelbal.bench.trim import array_deck

    levels = {"ant": 0.0, "bal": 0.0, "vdd": 1.8}
    text = array_deck("header.spice", "cells.spice", levels)
    for name, node in ARRAY_NODES.items():
        instance = next(line for line in text.splitlines() if line.startswith(f"X{name} "))
        pins = instance.split()[1:-1]
        print(f"{name}: {' '.join(pins)}")
        assert instance.split()[-1] == name
        ports = subcircuit_ports(name)
        assert len(pins) == len(ports)
        assert pins[3:] == ports[3:]


def test_port_stub_follows_balance_core():
    from kelbal.bench.coverage import stub

    assert stub()[0].split()[2:] == subcircuit_ports("balance_core")


def test_split_table_adds_its_two_groups():
    print("split table: each group exact at every code of its own, the two groups' changes add")
    rng = np.random.default_rng(7)
    open_table = np.eye(2) * (2e-3 + 1e-4j)
    low = [open_table] + [open_table + rng.normal(size=(2, 2)) * 1e-4 for _ in range(63)]
    high = [open_table] + [open_table + rng.normal(size=(2, 2)) * 1e-3 for _ in range(31)]
    table = ArrayTable("rbal", open_table, low=low, high=high)
    assert np.allclose(table.admittance(0), open_table)
    assert np.allclose(table.admittance(37), low[37])
    assert np.allclose(table.admittance(5 << 6), high[5])
    assert np.allclose(table.admittance((5 << 6) + 37), low[37] + high[5] - open_table)
    again = ArrayTable.from_dict("rbal", table.to_dict())
    assert np.allclose(again.admittance(2047), table.admittance(2047))
    with pytest.raises(CompositionError, match="low group tables"):
        ArrayTable("rbal", open_table, low=low[:10], high=high)
    with pytest.raises(CompositionError, match="no split"):
        ArrayTable("cbal", open_table, low=low, high=high)
