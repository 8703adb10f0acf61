"""Tests of the netlist reader's values and net capacitance."""

import pytest

from kelbal.bench.trim import core_wiring
from kelbal.netlist import NetlistError, net_capacitance, read_subcircuits, spice_number

EXTRACTED = """* extracted cells
.subckt rbal bal vss vdd rb0
X0 drain0 gate0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 bal vss 12.5f
C1 gate0 bal 0.5f
C2 drain0 vss 3f
.ends
.subckt cbal bal vss vdd cb0
C0 vss bal 2e-15
C1 bal bal 9f
.ends
.subckt cant ant vss vdd ca0
C0 ant vss 1.25F
.ends
"""


def test_spice_numbers():
    assert spice_number("1.5f") == pytest.approx(1.5e-15)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("3e-15") == pytest.approx(3e-15)
    assert spice_number("4.7pF") == pytest.approx(4.7e-12)
    assert spice_number("10") == 10
    with pytest.raises(NetlistError):
        spice_number("oops")


def test_net_capacitance_counts_each_capacitor_on_the_net_once():
    cells = read_subcircuits(EXTRACTED)
    print({name: net_capacitance(cells[name], "bal") for name in ("rbal", "cbal")})
    assert net_capacitance(cells["rbal"], "bal") == pytest.approx(13e-15)
    assert net_capacitance(cells["rbal"], "drain0") == pytest.approx(3e-15)
    assert net_capacitance(cells["cbal"], "bal") == pytest.approx(2e-15)


def test_core_wiring_sums_the_cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    wiring = core_wiring(path)
    assert wiring["bal"] == pytest.approx(15e-15)
    assert wiring["ant"] == pytest.approx(1.25e-15)


def test_core_wiring_needs_every_cell(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED.replace(".subckt cant", ".subckt other"))
    with pytest.raises(NetlistError, match="cant"):
        core_wiring(path)
    with pytest.raises(NetlistError, match="cannot read"):
        core_wiring(tmp_path / "missing.spice")


def test_garbled_capacitor_fails():
    cells = read_subcircuits(".subckt cbal bal vss\nC0 bal 1f\n.ends\n")
    with pytest.raises(NetlistError):
        net_capacitance(cells["cbal"], "bal")
