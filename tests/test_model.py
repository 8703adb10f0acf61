"""Behavioural model: table fits, mode currents, noise terms and the compiled modules"""

import subprocess

import numpy as np
import pytest

from kelbal import records
from kelbal.model import (ARRAY_TABLES, EXCITATIONS, FREQUENCIES, LNA_TABLES, OSDI, ModelError, array_tables, card,
                          lna_tables, mode_currents, noise_terms, thermal_noise)
from kelbal.trim import Code

OMEGA = 2 * np.pi * FREQUENCIES


def rc(conductance, capacitance, frequencies=FREQUENCIES):
    return conductance + 1j * 2 * np.pi * np.asarray(frequencies) * capacitance


def lna_currents(admittances):
    """Pin currents of a symmetric network whose mode admittances are given per excitation."""
    currents = {}
    for excitation, drive in EXCITATIONS.items():
        pins = {pin: np.zeros(3, complex) for pin in ("inp", "inn", "outp", "outn", "vdd")}
        for reading, value in admittances[excitation].items():
            if reading == "id":
                pins["inp"] += value
                pins["inn"] -= value
            elif reading == "od":
                pins["outp"] += value
                pins["outn"] -= value
            elif reading == "ic":
                pins["inp"] += value / 2
                pins["inn"] += value / 2
            elif reading == "oc":
                pins["outp"] += value / 2
                pins["outn"] += value / 2
            else:
                pins["vdd"] += value
        currents[excitation] = pins
    return currents


def distinct(seed):
    return rc(1e-3 * seed, 1e-13 * seed)


def full_admittances():
    own = {"in_dm": "id", "in_cm": "ic", "out_dm": "od", "out_cm": "oc", "sup": "sp"}
    admittances = {excitation: {} for excitation in EXCITATIONS}
    for index, (name, (excitation, reading)) in enumerate(LNA_TABLES.items(), start=1):
        admittances[excitation][reading] = distinct(index)
    return admittances, own


def test_mode_currents():
    print("model: differential current is half the difference, common mode the sum")
    dm, cm = mode_currents(np.array([3.0 + 1j]), np.array([1.0 - 1j]))
    assert dm[0] == pytest.approx(1.0 + 1j)
    assert cm[0] == pytest.approx(4.0)


def test_lna_tables_pick_each_reading():
    print("model: every LNA table comes from its own excitation and reading")
    admittances, _ = full_admittances()
    tables, conversion = lna_tables(lna_currents(admittances))
    for index, name in enumerate(LNA_TABLES, start=1):
        assert np.allclose(tables[name], distinct(index)), name
    assert conversion < 1e-12


def test_lna_conversion_reported():
    print("model: a common-mode current under a differential drive shows as conversion")
    admittances, _ = full_admittances()
    admittances["in_dm"]["ic"] = 0.01 * admittances["in_dm"]["id"]
    _, conversion = lna_tables(lna_currents(admittances))
    assert conversion == pytest.approx(0.01, rel=1e-6)


def test_lna_tables_missing_or_garbled():
    print("model: a missing excitation, pin or a non-finite current fails")
    admittances, _ = full_admittances()
    currents = lna_currents(admittances)
    broken = dict(currents)
    del broken["sup"]
    with pytest.raises(ModelError):
        lna_tables(broken)
    broken = {key: dict(value) for key, value in currents.items()}
    del broken["in_dm"]["outn"]
    with pytest.raises(ModelError):
        lna_tables(broken)
    broken = {key: dict(value) for key, value in currents.items()}
    broken["out_cm"]["vdd"] = np.array([1, np.nan, 1])
    with pytest.raises(ModelError):
        lna_tables(broken)
    broken = {key: dict(value) for key, value in currents.items()}
    broken["in_cm"]["inp"] = np.zeros(2)
    with pytest.raises(ModelError):
        lna_tables(broken)


def test_array_tables():
    print("model: array tables from the port and supply drives")
    currents = {"port": {"port": distinct(1), "supply": distinct(2)},
                "supply": {"port": distinct(3), "supply": distinct(4)}}
    tables = array_tables(currents)
    assert np.allclose(tables["pp"], distinct(1))
    assert np.allclose(tables["dp"], distinct(2))
    assert np.allclose(tables["pd"], distinct(3))
    assert np.allclose(tables["dd"], distinct(4))
    currents["port"]["port"] = -distinct(1)
    with pytest.raises(ModelError):
        array_tables(currents)
    del currents["supply"]
    with pytest.raises(ModelError):
        array_tables(currents)


def test_noise_terms():
    print("model: white level and 1/f coefficient through known densities")
    white, flicker = 2e-23, 3e-14
    density = lambda f: white + flicker / f
    found = noise_terms(density(2e9), density(1e3), density(1e4))
    assert found[0] == pytest.approx(white, rel=1e-9)
    assert found[1] == pytest.approx(flicker, rel=1e-9)
    # A flat floor added at low frequency leaves the 1/f coefficient alone
    found = noise_terms(density(2e9), density(1e3) + 1e-19, density(1e4) + 1e-19)
    assert found[1] == pytest.approx(flicker, rel=1e-9)
    # Falling low-frequency noise gives no 1/f term, in either order of the two points
    assert noise_terms(3e-23, 1e-20, 2e-20)[1] == 0.0
    assert noise_terms(3e-23, 2e-20, 1e-20)[1] > 0.0
    with pytest.raises(ModelError):
        noise_terms(1e-23, 1e-10, 1e-20)
    with pytest.raises(ModelError):
        noise_terms(float("nan"), 1e-20, 1e-21)
    with pytest.raises(ModelError):
        noise_terms(0.0, 1e-20, 1e-21)


def test_thermal_noise():
    print("model: 4kTG of 20 mS at 300 K")
    assert thermal_noise(0.02, 300) == pytest.approx(4 * 1.380649e-23 * 300 * 0.02)


def test_card_lists_every_table_point():
    print("model: a card holds G and B at each of the three frequencies")
    text = card("m", "balance_admittance", {"pp": np.array([1 + 2j, 3 + 4j, 5 + 6j])}, {"noise_white": 1e-22})
    assert text.startswith(".model m balance_admittance\n")
    for word in ("pp_g1 = 1.0", "pp_g3 = 5.0", "pp_b2 = 4.0", "f2 = 2.0", "noise_white = 1.0"):
        assert word in text
    with pytest.raises(ModelError):
        card("m", "balance_admittance", {"pp": np.array([1, 2])})


def test_records_combine_arrays():
    print("records: R_BAL and C_BAL moved one at a time add up")
    base = {name: distinct(1) for name in ARRAY_TABLES}
    rb = {10: {name: distinct(3) for name in ARRAY_TABLES}}
    cb = {5: {name: distinct(2) for name in ARRAY_TABLES}}
    combined = records.combined_tables(base, rb, cb, 10, 5)
    assert np.allclose(combined["pp"], distinct(4))


def test_records_map_codes_clip():
    print("records: map codes stay inside the arrays")
    rb, cb = records.map_codes(Code(5, 30, 16))
    assert rb[0] == 0 and rb[-1] == 25
    assert cb[0] == 26 and cb[-1] == 31
    rb, cb = records.map_codes(Code(2040, 1, 16))
    assert rb[-1] == 2047 and cb[0] == 0


def test_records_map_isolation():
    print("records: isolation of a map point from its printed parts, both orders")
    values = {"map_tx_real_0": 0.01, "map_tx_imag_0": 0.0, "map_ant_real_0": 0.0, "map_ant_imag_0": 1.0,
              "map_tx_real_1": 1.0, "map_tx_imag_1": 0.0, "map_ant_real_1": 0.01, "map_ant_imag_1": 0.0}
    assert records.map_isolation(values, 2) == pytest.approx([40.0, -40.0])
    with pytest.raises(KeyError):
        records.map_isolation(values, 3)
    values["map_tx_real_1"] = 0.0
    with pytest.raises(ValueError):
        records.map_isolation(values, 2)


def run_osdi(tmp_path, lines, sweep):
    deck = ["model check"] + lines + [".control", f"pre_osdi {OSDI[0]}", f"pre_osdi {OSDI[1]}", sweep,
                                      "print -i(vport) > out.txt", ".endc", ".end"]
    (tmp_path / "check.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = []
    for line in (tmp_path / "out.txt").read_text().splitlines():
        words = line.replace(",", " ").split()
        if words and words[0].isdigit():
            rows.append(complex(float(words[2]), float(words[3])))
    return np.array(rows)


def test_balance_module_reproduces_rc(tmp_path):
    print("model: the compiled admittance of a tabulated R || C holds at and between the table points")
    assert all(path.is_file() for path in OSDI), "run make model"
    table = rc(1 / 82.0, 0.4e-12)
    text = card("tab", "balance_admittance", {"pp": table, "pd": np.full(3, 1e-9 + 0j),
                                             "dp": np.full(3, 1e-9 + 0j), "dd": np.full(3, 1e-9 + 0j)})
    currents = run_osdi(tmp_path, [text, "Ntab port sup 0 tab", "Vport port 0 dc 0 ac 1", "Vsup sup 0 dc 0"],
                        "ac lin 5 1.8e9 2.2e9")
    expected = rc(1 / 82.0, 0.4e-12, np.linspace(1.8e9, 2.2e9, 5))
    assert np.allclose(currents, expected, rtol=1e-6)


def test_lna_module_differential_input(tmp_path):
    print("model: the compiled LNA draws the tabulated differential input admittance")
    assert all(path.is_file() for path in OSDI), "run make model"
    tables = {name: np.full(3, 1e-9 + 0j) for name in LNA_TABLES}
    tables["in_dm"] = rc(0.02, 1e-12)
    text = card("amp", "lna_model", tables, {"noise_white": 0.0, "noise_flicker": 0.0})
    currents = run_osdi(tmp_path, [text, "Namp port 0 outp outn vdd 0 amp", "Vport port 0 dc 0 ac 1",
                                   "Vdd vdd 0 dc 0", "Routp outp 0 1", "Routn outn 0 1"], "ac lin 3 1.94e9 2.06e9")
    # With inn grounded, the differential voltage is 1 V and the common mode 0.5 V, which
    # adds a quarter of the 1 nS common-mode table to inp
    expected = rc(0.02, 1e-12) + 0.25e-9
    assert np.allclose(currents, expected, rtol=1e-6, atol=1e-10)
