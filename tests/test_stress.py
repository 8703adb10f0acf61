"""Tests of the device stress measurement and its netlist reading"""

import math

import numpy as np
import pytest

from kelbal.bench import stress
from kelbal.bench.frontend import ROOT, instance
from kelbal.bench.stress import (FREQUENCY, MAX_DRIFT, SETTLE, STOP, WINDOW, Device, NetlistError, Reading,
                                 check_settled, device_stress, find_devices, forward_bias, read_hierarchy,
                                 read_subcircuits, readings_over, transient_body, worst)
from kelbal.measure import extremes, extremes_at
from kelbal.trim import Code

UPPER = """
.subckt kelbal tx ant outp outn vdd vss bias_en lna_en rb0 cb0 ca0
Xcore ant bal vss vdd rb0 cb0 ca0 balance_core
Xlna ant bal outp outn vdd vss lna_en iref lna
XCport ant vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cw_bal bal vss 50f
.ends kelbal
.subckt balance_core ant bal vss vdd rb0 cb0 ca0
Xrbal bal vss vdd rb0 rbal
Xcbal bal vss vdd cb0 cbal
Xcbal_range bal vss vdd cb0 cbal_range
Xcant ant vss vdd ca0 cant
Xcant_range ant vss vdd ca0 cant_range
.ends balance_core
"""
TOP = "Xdut tx ant outp outn vdd vss bias_en lna_en rb0 cb0 ca0 kelbal"
CELLS = """
* Schematic style
.subckt rbal bal vss vdd rb0
XR0 bal drain0 vss sky130_fd_pr__res_high_po w=0.35 l=41.965 $ a comment
XS0 drain0 gate0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDp0 deselect0 rb0 vdd vdd sky130_fd_pr__pfet_01v8 w = 2 l = 0.35
.ends rbal
* Extracted style, flat and renumbered
.SUBCKT cbal bal vss vdd cb0
X0 x1_drain bal vss 0 sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.8 ps=6 w=2.8 l=0.15
C0 x1_drain vss 1.2f
.ENDS
.subckt cant ant vss vdd ca0
Xinv ca0 sel vdd vss inverter
.ends cant
.subckt cbal_range bal vss vdd cbr0
XS0 drain0 gate0 vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15
.ends cbal_range
.subckt cant_range ant vss vdd car0
XS0 drain0 gate0 vss vss sky130_fd_pr__nfet_01v8 w=116 l=0.15
.ends cant_range
.subckt inverter a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XP y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w={2 * 1} l=0.15
.ends inverter
.subckt lna inp inn outp outn vdd vss en iref
XM1 outp gp inp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=44
XLd outp outn vdd vss sky130_fd_pr__ind_05_220
.ends lna
"""


def hierarchy(cells=CELLS):
    subcircuits = read_subcircuits(UPPER, "upper")
    subcircuits.update(read_subcircuits(cells, "cells"))
    return subcircuits


def by_name(devices):
    return {device.name: device for device in devices}


# Netlist reading
def test_devices_and_their_nets_through_the_hierarchy():
    print("netlist: ports map to the parent's nets, inner nets take the instance path")
    devices = by_name(find_devices(hierarchy(), TOP))
    assert sorted(devices) == [
        "xdut.xcore.xcant.xinv.xn", "xdut.xcore.xcant.xinv.xp", "xdut.xcore.xcant_range.xs0", "xdut.xcore.xcbal.x0",
        "xdut.xcore.xcbal_range.xs0", "xdut.xcore.xrbal.xdp0", "xdut.xcore.xrbal.xs0", "xdut.xlna.xm1"]
    assert devices["xdut.xcore.xrbal.xs0"] == Device(
        "xdut.xcore.xrbal.xs0", "rbal", 1, "xdut.xcore.xrbal.drain0", "xdut.xcore.xrbal.gate0", "vss", "vss")
    assert devices["xdut.xcore.xrbal.xdp0"] == Device(
        "xdut.xcore.xrbal.xdp0", "rbal", -1, "xdut.xcore.xrbal.deselect0", "rb0", "vdd", "vdd")
    assert devices["xdut.xcore.xcbal.x0"] == Device(
        "xdut.xcore.xcbal.x0", "cbal", 1, "xdut.xcore.xcbal.x1_drain", "xdut.bal", "vss", "0")
    assert devices["xdut.xcore.xcant.xinv.xp"] == Device(
        "xdut.xcore.xcant.xinv.xp", "cant", -1, "xdut.xcore.xcant.sel", "ca0", "vdd", "vdd")
    assert devices["xdut.xcore.xcant.xinv.xn"].polarity == 1
    assert devices["xdut.xlna.xm1"] == Device("xdut.xlna.xm1", "lna", 1, "outp", "xdut.xlna.gp", "ant", "vss")


def test_project_netlists(tmp_path):
    print("netlist: the project's own schematics and upper levels")
    text = "".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in ("rbal", "cbal", "cbal_range", "cant", "cant_range", "lna", "bias"))
    path = tmp_path / "cells.spice"
    path.write_text(text)
    devices = find_devices(read_hierarchy(path), instance())
    print(f"{len(devices)} devices")
    named = by_name(devices)
    assert named["xdut.xcore.xrbal.xs0"].nets() == ("xdut.xcore.xrbal.drain0", "xdut.xcore.xrbal.gate0", "vss", "vss")
    assert {device.cell for device in devices} == {"rbal", "cbal", "cbal_range", "cant", "cant_range", "lna"}
    assert any(device.drain == "outp" for device in devices if device.cell == "lna")
    assert not any(device.name.startswith("xdut.xbias") for device in devices)


@pytest.mark.parametrize("cells, reason", [
    (CELLS.replace(".subckt cant ant vss vdd ca0", ".subckt cantx ant vss vdd ca0"), "no subcircuit"),
    (CELLS.replace("XS0 drain0 gate0 vss vss", "XS0 drain0 gate0 vss"), "three nodes"),
    (CELLS.replace("X0 x1_drain", "M0 x1_drain"), "bare MOS line"),
    (CELLS.replace("Xinv ca0 sel vdd vss inverter", "Xinv ca0 sel vdd vss sky130_fd_sc_hd__inv_1"), "unknown cell"),
    (CELLS.replace("XM1 outp gp inp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=44", "XM1"), "no nodes"),
    (CELLS.replace("Xinv ca0 sel vdd vss inverter", "Xinv ca0 sel vdd inverter"), "port count"),
    (CELLS.replace("XM1 outp gp inp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=44", ""), "no MOS"),
    (CELLS.replace(".ends lna", ""), "no .ends"),
    (CELLS.replace(".ends inverter", ".subckt extra a\n.ends extra\n.ends inverter"), "nested"),
    ("+ w=1\n" + CELLS, "continuation first"),
])
def test_garbled_netlists_fail(cells, reason):
    print(f"netlist: {reason}")
    with pytest.raises(NetlistError):
        find_devices(hierarchy(cells), TOP)


def test_missing_netlist_and_cell_fail(tmp_path):
    print("netlist: a missing file and a netlist without one of the cells")
    with pytest.raises(NetlistError):
        read_hierarchy(tmp_path / "absent.spice")
    path = tmp_path / "cells.spice"
    path.write_text(CELLS.replace(".subckt cant ant", ".subckt other ant").replace(".ends cant", ".ends other"))
    with pytest.raises(NetlistError):
        read_hierarchy(path)


# Window extremes
def test_extremes_of_a_sine_and_its_window():
    print("extremes: 0.3 V offset, 0.7 V peak, a spike outside the window ignored")
    t = np.linspace(0, 10e-9, 20001)
    y = 0.3 + 0.7 * np.sin(2 * math.pi * FREQUENCY * t)
    y[t > 9e-9] = 5.0
    low, high = extremes(t, y, 1e-9, 8e-9)
    assert low == pytest.approx(-0.4, abs=1e-4)
    assert high == pytest.approx(1.0, abs=1e-4)
    ramp = 2 * t / 10e-9
    assert extremes(t, ramp, 2.00001e-9, 3.00003e-9) == pytest.approx((0.400002, 0.600006), abs=1e-9)


def test_extremes_give_their_times():
    print("extremes: a sine's trough and crest times, and a window end that holds the highest value")
    t = np.linspace(0, 10e-9, 20001)
    y = 0.3 + 0.7 * np.sin(2 * math.pi * FREQUENCY * t)
    (low, low_time), (high, high_time) = extremes_at(t, y, 1e-9, 1.5e-9)
    assert (low, high) == pytest.approx(extremes(t, y, 1e-9, 1.5e-9))
    assert low_time == pytest.approx(1.375e-9, abs=1e-12)
    assert high_time == pytest.approx(1.125e-9, abs=1e-12)
    ramp = 2 * t / 10e-9
    (_, low_time), (high, high_time) = extremes_at(t, ramp, 2.00001e-9, 3.00003e-9)
    assert (low_time, high_time) == (2.00001e-9, 3.00003e-9)
    assert high == pytest.approx(0.600006, abs=1e-9)
    with pytest.raises(ValueError):
        extremes_at(t, y, 5e-9, 11e-9)


def test_extremes_rejects_bad_input():
    print("extremes: empty and outside windows, garbled samples")
    t = np.linspace(0, 1e-9, 101)
    y = np.ones_like(t)
    for start, stop in ((0.5e-9, 0.5e-9), (0.5e-9, 2e-9), (-1e-9, 0.5e-9)):
        with pytest.raises(ValueError):
            extremes(t, y, start, stop)
    with pytest.raises(ValueError):
        extremes(t, np.where(t > 0.5e-9, np.nan, 1.0), 0.0, 1e-9)
    with pytest.raises(ValueError):
        extremes(t, y[:-1], 0.0, 1e-9)
    with pytest.raises(ValueError):
        extremes([], [], 0.0, 1e-9)


# Device stress
def waveforms():
    """Known terminal voltages; each pair and junction has its own answer."""
    t = np.linspace(0, 10e-9, 40001)
    phase = 2 * math.pi * FREQUENCY * t
    voltages = {
        "d": 1.0 + 0.6 * np.sin(phase),
        "g": np.full_like(t, 1.5),
        "s": 0.2 * np.sin(phase),
        "b": np.full_like(t, -0.15),
    }
    return t, voltages


def values(readings):
    return {reading.figure: (round(reading.value, 4), reading.terminals) for reading in readings}


def test_nmos_stress_has_known_answers():
    print("stress: NMOS with drain 1.0 + 0.6 sin, gate 1.5, source 0.2 sin, bulk -0.15")
    t, voltages = waveforms()
    readings = device_stress(Device("m", "rbal", 1, "d", "g", "s", "b"), t, voltages, 2e-9, 8e-9)
    assert values(readings) == {
        "vgd": (1.1, "gate-drain"),
        "vgs": (1.7, "gate-source"),
        "vds": (1.4, "drain-source"),
        "vjunction": (1.75, "drain-bulk"),
        "vforward": (0.05, "source-bulk"),
    }

    # Troughs of the source fall on 2.375 + n 0.5 ns and crests of the drain on 2.125 + n 0.5 ns
    times = {reading.figure: reading.time for reading in readings}
    assert times["vforward"] == pytest.approx(2.375e-9, abs=1e-12)
    assert times["vjunction"] == pytest.approx(2.125e-9, abs=1e-12)
    assert times["vgs"] == pytest.approx(2.375e-9, abs=1e-12)


def test_pmos_junction_is_reversed_with_bulk_above():
    print("stress: the same waveforms on a PMOS swap reverse and forward junctions")
    t, voltages = waveforms()
    readings = device_stress(Device("m", "rbal", -1, "d", "g", "s", "b"), t, voltages, 2e-9, 8e-9)
    assert values(readings)["vjunction"] == (0.05, "source-bulk")
    assert values(readings)["vforward"] == (1.75, "drain-bulk")
    assert values(readings)["vgd"] == (1.1, "gate-drain")


def test_stress_reads_the_window_and_ground():
    print("stress: a spike after the window is ignored, one inside counts, net 0 reads 0 V")
    t, voltages = waveforms()
    device = Device("m", "rbal", 1, "d", "g", "0", "b")
    voltages["d"] = np.where((t > 9e-9) & (t < 9.1e-9), 4.0, voltages["d"])
    assert values(device_stress(device, t, voltages, 2e-9, 8e-9))["vds"] == (1.6, "drain-source")
    voltages["d"] = np.where((t > 5e-9) & (t < 5.1e-9), 2.5, voltages["d"])
    assert values(device_stress(device, t, voltages, 2e-9, 8e-9))["vds"] == (2.5, "drain-source")


def test_stress_fails_on_a_missing_vector():
    print("stress: a net without a voltage fails")
    t, voltages = waveforms()
    del voltages["b"]
    with pytest.raises(ValueError):
        device_stress(Device("m", "rbal", 1, "d", "g", "s", "b"), t, voltages, 2e-9, 8e-9)


# Forward junctions
def test_forward_bias_is_the_largest_of_the_balance_switches():
    print("forward: an LNA junction further forward is left out, the switch with the larger one is picked")
    t, voltages = waveforms()
    voltages["s2"] = voltages["s"] - 0.1
    voltages["s3"] = voltages["s"] - 0.3
    devices = [Device("xa", "cbal", 1, "d", "g", "s", "b"), Device("xb", "cant", 1, "d", "g", "s2", "b"),
               Device("xl", "lna", 1, "d", "g", "s3", "b")]
    for order in (devices, devices[::-1]):
        readings = [reading for device in order for reading in device_stress(device, t, voltages, 2e-9, 8e-9)]
        chosen = forward_bias(readings, order)
        assert (chosen.device, chosen.terminals, round(chosen.value, 4)) == ("xb", "source-bulk", 0.15)
        assert chosen.time == pytest.approx(2.375e-9, abs=1e-12)
        assert worst(readings)["vforward"].device == "xl"


def test_forward_bias_of_a_pmos_and_without_switches():
    print("forward: a PMOS drain above its bulk counts, and no balance switch at all fails")
    t, voltages = waveforms()
    devices = [Device("xp", "rbal", -1, "d", "g", "s", "b")]
    readings = device_stress(devices[0], t, voltages, 2e-9, 8e-9)
    assert (forward_bias(readings, devices).terminals, round(forward_bias(readings, devices).value, 4)) == \
        ("drain-bulk", 1.75)
    lna = [Device("xl", "lna", 1, "d", "g", "s", "b")]
    with pytest.raises(ValueError):
        forward_bias(device_stress(lna[0], t, voltages, 2e-9, 8e-9), lna)


# Settling
def settling_run(tau, step=0.0, amplitude=0.1):
    """An open drain under the tone whose level settles from amplitude away with time constant tau.

    A step in the tone's amplitude at the window's start tests the figures alone.
    """
    t = np.linspace(0, STOP, int(STOP / 5e-12) + 1)
    tone = (0.25 + np.where(t >= SETTLE, step, 0.0)) * np.sin(2 * math.pi * FREQUENCY * t)
    level = 1.3 - amplitude * np.exp(-t / tau)
    table = {"time": t, "drain": level + tone, "gate": np.zeros_like(t), "bias": level, "vdd": np.full_like(t, 1.8),
             "vss": np.zeros_like(t), "well": np.full_like(t, 0.1)}
    devices = [Device("xs", "cant", 1, "drain", "gate", "vss", "well"),
               Device("xf", "cant", 1, "vdd", "vdd", "bias", "vss")]
    return table, devices


def drift_of(tau, step=0.0, amplitude=0.1):
    table, devices = settling_run(tau, step, amplitude)
    readings = readings_over(table, devices, SETTLE, STOP)
    return check_settled(table, devices, readings, "test")


def expected_drift(tau, amplitude=0.1):
    """Change of the level over one window, which the figures read at the windows' starts."""
    return amplitude * (math.exp(-(SETTLE - WINDOW) / tau) - math.exp(-SETTLE / tau))


def test_settled_drain_passes_with_its_drift():
    print("settling: a level settling with 3 ns leaves 3.4 mV between the windows and passes")
    assert expected_drift(3e-9) == pytest.approx(3.4e-3, abs=0.1e-3)
    assert drift_of(3e-9) == pytest.approx(expected_drift(3e-9), rel=0.01)


def test_unsettled_drain_fails_the_run():
    print("settling: an open drain settling with 18 ns moves 24 mV over a window and fails")
    assert expected_drift(18e-9) > 4 * MAX_DRIFT
    with pytest.raises(ValueError, match="not settled"):
        drift_of(18e-9)


@pytest.mark.parametrize("drift, fails", [(4e-3, False), (6e-3, True)])
def test_drift_limit_is_5_mv(drift, fails):
    print(f"settling: {drift * 1e3:.0f} mV of drift over a window {'fails' if fails else 'passes'}")
    amplitude = drift / expected_drift(18e-9, 1.0)
    if fails:
        with pytest.raises(ValueError):
            drift_of(18e-9, amplitude=amplitude)
    else:
        assert drift_of(18e-9, amplitude=amplitude) == pytest.approx(drift, rel=0.01)


def test_moving_level_fails_without_a_figure_changing():
    print("settling: a device whose terminals all ramp 6 mV over a window keeps its figures and still fails")
    t = np.linspace(0, STOP, int(STOP / 5e-12) + 1)
    table = {"time": t, "node": 1.0 + 6e-3 * t / WINDOW + 0.2 * np.sin(2 * math.pi * FREQUENCY * t)}
    devices = [Device("xc", "cbal", 1, "node", "node", "node", "node")]
    readings = readings_over(table, devices, SETTLE, STOP)
    assert max(reading.value for reading in readings) < 1e-12
    with pytest.raises(ValueError, match="mean of node"):
        check_settled(table, devices, readings, "test")


def test_growing_swing_fails_the_run():
    print("settling: a steady level whose swing grows 8 mV at the window fails through its figures")
    with pytest.raises(ValueError, match="of xs"):
        drift_of(1e-12, step=8e-3)
    assert drift_of(1e-12, step=3e-3) == pytest.approx(3e-3, abs=0.1e-3)


# Worst device
def test_worst_picks_the_larger_in_both_orders():
    print("worst: the larger reading of each figure, whichever comes first")
    small = [Reading("vgd", 1.2, "xa", "gate-drain"), Reading("vds", 1.9, "xa", "drain-source")]
    large = [Reading("vgd", 1.5, "xb", "gate-drain"), Reading("vds", 1.7, "xb", "drain-source")]
    for readings in (small + large, large + small):
        chosen = worst(readings)
        assert chosen["vgd"] == Reading("vgd", 1.5, "xb", "gate-drain")
        assert chosen["vds"] == Reading("vds", 1.9, "xa", "drain-source")
    tie = worst([Reading("vgs", 1.0, "xa", "gate-source"), Reading("vgs", 1.0, "xb", "gate-source")])
    assert tie["vgs"].device == "xa"


def test_worst_device_from_waveforms_in_both_orders():
    print("worst: a drain 0.3 V higher sets vds and the junction, the lower one sets vgd")
    t, voltages = waveforms()
    voltages["d2"] = voltages["d"] + 0.3
    first = Device("x1", "cbal", 1, "d", "g", "s", "b")
    second = Device("x2", "cbal", 1, "d2", "g", "s", "b")
    for devices in ((first, second), (second, first)):
        readings = [reading for device in devices for reading in device_stress(device, t, voltages, 2e-9, 8e-9)]
        chosen = worst(readings)
        assert (chosen["vds"].device, round(chosen["vds"].value, 4)) == ("x2", 1.7)
        assert (chosen["vjunction"].device, round(chosen["vjunction"].value, 4)) == ("x2", 2.05)
        assert (chosen["vgd"].device, round(chosen["vgd"].value, 4)) == ("x1", 1.1)


# Deck and command
def test_transient_saves_every_net_but_ground():
    print("deck: each net is saved once, the enables follow the mode through their register buffers")
    body, saved = transient_body(1.8, False, {"vdd", "0", "xdut.bal", "vdd"})
    assert saved == ["vdd", "xdut.bal"]
    assert "Vlna_en slna_en 0 dc 0.0" in body
    assert any(line.startswith("tran ") for line in body)
    body, _ = transient_body(1.62, True, {"vdd"})
    assert "Vbias_en sbias_en 0 dc 1.62" in body
    for pin in ("bias_en", "lna_en"):
        assert f"R{pin} s{pin} b{pin} 1k" in body
        assert f"Xreg_{pin} b{pin} vss vss vdd vdd {pin} sky130_fd_sc_hd__buf_2" in body
    assert not any(line.split()[1:3] == ["sbias_en", "bias_en"] for line in body if line.startswith("R"))


def fake_bench(monkeypatch, tmp_path, tau):
    """The command with its netlist, trim and transients replaced by a settling run."""
    table, devices = settling_run(tau)
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(stress, "read_hierarchy", lambda netlist: {})
    monkeypatch.setattr(stress, "find_devices", lambda subcircuits, line: devices)
    monkeypatch.setattr(stress, "FrontEnd", lambda *args: None)
    monkeypatch.setattr(stress, "trim", lambda front_end: type("Result", (), {"code": Code(147, 8, 18)}))
    monkeypatch.setattr(stress, "run_mode", lambda *args: table)


def test_command_prints_the_forward_voltage(monkeypatch, tmp_path, capsys):
    print("command: a settled run prints vforward_v with its figures")
    fake_bench(monkeypatch, tmp_path, 3e-9)
    assert stress.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    # The switch's bulk sits 0.1 V above its source
    assert float(printed["vforward_v"]) == pytest.approx(0.1, abs=1e-6)
    assert float(printed["max_v"]) == pytest.approx(1.8, abs=1e-3)
    assert (tmp_path / "stress_pd.csv").read_text().startswith("device,cell,figure,volts,terminals,time_ns")


def test_command_fails_on_drift(monkeypatch, tmp_path, capsys):
    print("command: an unsettled open drain fails the run and prints no figure")
    fake_bench(monkeypatch, tmp_path, 18e-9)
    assert stress.main() == 1
    assert "max_v" not in capsys.readouterr().out


def test_command_fails_without_signoff_or_netlist(monkeypatch, tmp_path):
    print("command: unset variables and a missing netlist exit non-zero")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert stress.main() == 1
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert stress.main() == 1
