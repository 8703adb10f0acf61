"""R_BAL, C_BAL and C_ANT figures on synthetic code sweeps"""

import math

import numpy as np
import pytest

from kelbal.bench import arrays
from kelbal.bench.arrays import capacitor_figures, cbal_figures, cant_figures, largest_step, rbal_figures

CODES = np.arange(arrays.RBAL_CODES)
STEP = 0.025
OMEGA = 2 * math.pi * 2.0e9


def rbal_sweep(ohms, femtofarads=None):
    """Conductance and susceptance of a sweep with the given resistance and capacitance."""
    ohms = np.asarray(ohms, dtype=float)
    femtofarads = np.linspace(95.0, 30.0, ohms.size) if femtofarads is None else np.asarray(femtofarads, float)
    return 1 / ohms, OMEGA * femtofarads * 1e-15


def capacitor_sweep(femtofarads, quality=(40.0, 25.0)):
    """Conductance and susceptance of a sweep with the given capacitance, Q falling linearly over the codes."""
    susceptance = OMEGA * np.asarray(femtofarads, dtype=float) * 1e-15
    return susceptance / np.linspace(*quality, susceptance.size), susceptance


def write_sweep(path, conductance, susceptance, codes=None):
    codes = np.arange(len(conductance)) if codes is None else codes
    rows = ["code conductance susceptance"]
    rows += [f"{code:.10e} {g:.10e} {b:.10e}" for code, g, b in zip(codes, conductance, susceptance)]
    path.write_text("\n".join(rows) + "\n")


# R_BAL
def test_rbal_known_answer():
    print("rbal: 110 ohm falling 0.025 ohm a code, 95 to 30 fF")
    figures = rbal_figures(*rbal_sweep(110 - STEP * CODES))
    print(figures)
    assert figures["r_min_ohm"] == pytest.approx(58.825, rel=1e-9)
    assert figures["r_max_ohm"] == pytest.approx(110.0, rel=1e-9)
    assert figures["step_max_ohm"] == pytest.approx(STEP, rel=1e-6)
    assert figures["c_bal_fF_code0"] == pytest.approx(95.0, rel=1e-9)
    assert figures["c_bal_fF_code_top"] == pytest.approx(30.0, rel=1e-9)


def test_rbal_span_in_both_orders():
    print("rbal: a rising sweep gives the same span, and the end capacitances follow their codes")
    figures = rbal_figures(*rbal_sweep(58.825 + STEP * CODES, np.linspace(30.0, 95.0, CODES.size)))
    assert figures["r_min_ohm"] == pytest.approx(58.825, rel=1e-9)
    assert figures["r_max_ohm"] == pytest.approx(110.0, rel=1e-9)
    assert figures["c_bal_fF_code0"] == pytest.approx(30.0, rel=1e-9)
    assert figures["c_bal_fF_code_top"] == pytest.approx(95.0, rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.2, 0.3), (0.3, 0.2)])
def test_rbal_largest_step_in_both_orders(first, second):
    print(f"rbal: extra steps of {first} ohm near 90 ohm and {second} ohm near 70 ohm, largest is 0.325 ohm")
    ohms = 110 - STEP * CODES
    ohms[800:] -= first
    ohms[1600:] -= second
    assert rbal_figures(*rbal_sweep(ohms))["step_max_ohm"] == pytest.approx(STEP + max(first, second), rel=1e-6)


def test_rbal_step_outside_the_range_is_ignored():
    print("rbal: a 1 ohm step between 104 and 103 ohm is not judged")
    ohms = 110 - STEP * CODES
    ohms[240:] -= 0.975
    assert ohms[239] > 100 and ohms[240] > 100 and ohms[-1] > 20
    assert rbal_figures(*rbal_sweep(ohms))["step_max_ohm"] == pytest.approx(STEP, rel=1e-6)


@pytest.mark.parametrize("upper, lower", [(100.4, 99.9), (99.9, 100.4), (60.3, 59.8), (59.8, 60.3)])
def test_step_that_touches_the_range_counts(upper, lower):
    print(f"step: {upper} to {lower} ohm touches 60 to 100 ohm and counts")
    step, counted = largest_step([upper, lower])
    assert counted == 1
    assert step == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("ohms", [[101.0, 100.5], [100.5, 101.0], [59.5, 59.0], [59.0, 59.5]])
def test_step_beside_the_range_does_not_count(ohms):
    print(f"step: {ohms[0]} to {ohms[1]} ohm misses 60 to 100 ohm")
    assert largest_step(ohms) == (0.0, 0)


def test_step_that_spans_the_range_counts():
    print("step: a jump from 101 to 59 ohm spans the range and counts")
    assert largest_step([101.0, 59.0]) == (pytest.approx(42.0), 1)


def test_rbal_needs_100_steps_in_range():
    print("rbal: 100 steps touching 60 to 100 ohm pass, 99 fail")
    for inside, passes in ((100, True), (99, False)):
        ohms = np.concatenate((np.linspace(150, 100.01, CODES.size - inside), np.linspace(99.9, 95.0, inside)))
        step, counted = largest_step(ohms)
        assert counted == inside
        if passes:
            rbal_figures(*rbal_sweep(ohms))
        else:
            with pytest.raises(ValueError, match="only 99 steps"):
                rbal_figures(*rbal_sweep(ohms))


@pytest.mark.parametrize("code, value, message", [
    (0, 1001.0, "outside 20 to 1000 ohm"),
    (2047, 19.0, "outside 20 to 1000 ohm"),
    (300, -80.0, "not positive"),
])
def test_rbal_implausible_resistance_fails(code, value, message):
    print(f"rbal: {value} ohm at code {code} fails")
    ohms = 110 - STEP * CODES
    ohms[code] = value
    with pytest.raises(ValueError, match=message):
        rbal_figures(*rbal_sweep(ohms))


def test_rbal_negative_capacitance_fails():
    print("rbal: -1 fF at code 7 fails")
    femtofarads = np.linspace(95.0, 30.0, CODES.size)
    femtofarads[7] = -1.0
    with pytest.raises(ValueError, match="negative capacitance"):
        rbal_figures(*rbal_sweep(110 - STEP * CODES, femtofarads))


def test_rbal_wrong_length_or_nan_fails():
    print("rbal: 2047 codes or a nan fail")
    conductance, susceptance = rbal_sweep(110 - STEP * CODES)
    with pytest.raises(ValueError, match="2047 codes, not 2048"):
        rbal_figures(conductance[:-1], susceptance[:-1])
    conductance[3] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        rbal_figures(conductance, susceptance)


# C_BAL and C_ANT
def alternating(start, odd, even):
    """Capacitance in fF over 32 codes whose steps alternate between odd and even."""
    steps = np.where(np.arange(1, 32) % 2 == 1, odd, even)
    return np.concatenate(([start], start + np.cumsum(steps)))


def test_cant_known_answer():
    print("cant: 175 fF at code 0, steps of 18 and 14 fF, Q of 40 and 25")
    femtofarads = alternating(175.0, 18.0, 14.0)
    figures = cant_figures(*capacitor_sweep(femtofarads))
    print(figures)
    assert figures["c_min_pf"] == pytest.approx(0.175, rel=1e-9)
    assert figures["c_max_pf"] == pytest.approx((175 + 16 * 18 + 15 * 14) * 1e-3, rel=1e-9)
    assert figures["c_step_min_ff"] == pytest.approx(14.0, rel=1e-9)
    assert figures["c_step_max_ff"] == pytest.approx(18.0, rel=1e-9)
    assert figures["q_code0"] == pytest.approx(40.0, rel=1e-9)
    assert figures["q_code31"] == pytest.approx(25.0, rel=1e-9)


def test_capacitor_steps_and_q_in_both_orders():
    print("cbal: the smaller step first or last, and Q rising or falling, give the same extremes")
    first = cbal_figures(*capacitor_sweep(alternating(95.0, 4.0, 11.0), quality=(35.0, 30.0)))
    second = cbal_figures(*capacitor_sweep(alternating(95.0, 11.0, 4.0), quality=(30.0, 35.0)))
    for figures in (first, second):
        assert figures["c_step_min_ff"] == pytest.approx(4.0, rel=1e-9)
        assert figures["c_step_max_ff"] == pytest.approx(11.0, rel=1e-9)
    assert (first["q_code0"], first["q_code31"]) == (pytest.approx(35.0), pytest.approx(30.0))
    assert (second["q_code0"], second["q_code31"]) == (pytest.approx(30.0), pytest.approx(35.0))


def test_capacitor_end_codes_are_reported_even_when_not_extreme():
    print("cbal: c_min_pf is code 0 and c_max_pf is code 31, and a falling step reads negative")
    femtofarads = 100.0 + 8.0 * np.arange(32)
    femtofarads[10] = 50.0
    femtofarads[20] = 900.0
    figures = cbal_figures(*capacitor_sweep(femtofarads))
    assert figures["c_min_pf"] == pytest.approx(0.1, rel=1e-9)
    assert figures["c_max_pf"] == pytest.approx(0.348, rel=1e-9)
    assert figures["c_step_min_ff"] == pytest.approx(268.0 - 900.0, rel=1e-9)
    assert figures["c_step_max_ff"] == pytest.approx(900.0 - 252.0, rel=1e-9)


@pytest.mark.parametrize("compute, femtofarads, passes", [
    (cbal_figures, 4.0, False), (cbal_figures, 6.0, True), (cbal_figures, 1500.0, False),
    (cant_figures, 19.0, False), (cant_figures, 1500.0, True), (cant_figures, 2100.0, False),
])
def test_capacitor_plausible_range(compute, femtofarads, passes):
    print(f"{compute.__name__}: {femtofarads} fF at code 12 {'passes' if passes else 'fails'}")
    values = 100.0 + 8.0 * np.arange(32)
    values[12] = femtofarads
    if passes:
        compute(*capacitor_sweep(values))
    else:
        with pytest.raises(ValueError, match="outside"):
            compute(*capacitor_sweep(values))


def test_capacitor_bad_conductance_fails():
    print("cant: negative conductance anywhere, or none at code 31, fails")
    conductance, susceptance = capacitor_sweep(alternating(175.0, 18.0, 14.0))
    negative = conductance.copy()
    negative[5] = -1e-6
    with pytest.raises(ValueError, match="negative conductance"):
        cant_figures(negative, susceptance)
    zero = conductance.copy()
    zero[31] = 0.0
    with pytest.raises(ValueError, match="no conductance at code 31"):
        cant_figures(zero, susceptance)


def test_capacitor_wrong_length_fails():
    print("cbal: 33 codes fail")
    conductance, susceptance = capacitor_sweep(100.0 + 8.0 * np.arange(33))
    with pytest.raises(ValueError, match="33 codes, not 32"):
        capacitor_figures(conductance, susceptance, "C_BAL", 5e-15, 1e-12)


# Files and the script
def write_cant(path, pad_picofarads):
    conductance, susceptance = capacitor_sweep(alternating(175.0, 18.0, 14.0))
    pad = np.full(32, 2 * math.pi * 2e9 * pad_picofarads * 1e-12)
    rows = ["code conductance susceptance pad_susceptance"]
    rows += [f"{code:.10e} {g:.10e} {b:.10e} {p:.10e}" for code, g, b, p in zip(range(32), conductance, susceptance, pad)]
    path.write_text("\n".join(rows) + "\n")


def test_figures_from_file(tmp_path):
    print("cant: figures read back from a written sweep, with the pad's total at code 0")
    write_cant(tmp_path / "cant.txt", 0.370)
    figures = arrays.figures("cant", tmp_path)
    assert figures["c_step_max_ff"] == pytest.approx(18.0, rel=1e-8)
    assert figures["pad_fixed_pf"] == pytest.approx(0.370, rel=1e-8)
    assert figures["pad_code0_pf"] == pytest.approx(0.370 + figures["c_min_pf"], rel=1e-8)


def test_pad_column_missing_or_wrong_fails(tmp_path):
    print("cant: no pad column, or an implausible pad, fails")
    write_sweep(tmp_path / "cant.txt", *capacitor_sweep(alternating(175.0, 18.0, 14.0)))
    with pytest.raises(ValueError, match="no column pad_susceptance"):
        arrays.figures("cant", tmp_path)
    write_cant(tmp_path / "cant.txt", 5.0)
    with pytest.raises(ValueError, match="outside 0.05 to 2 pF"):
        arrays.figures("cant", tmp_path)


def test_pad_that_moves_with_code_fails():
    print("cant: a pad shunt that changes with the C_ANT code fails")
    pad = np.full(32, 2 * math.pi * 2e9 * 0.37e-12)
    pad[7] *= 1.01
    with pytest.raises(ValueError, match="moves by"):
        arrays.pad_figures(pad, 0.17)


def test_file_with_wrong_codes_fails(tmp_path):
    print("rbal: a file with codes out of order, too few rows or no file fails")
    conductance, susceptance = rbal_sweep(110 - STEP * CODES)
    codes = CODES.astype(float)
    codes[-1] = 5000
    write_sweep(tmp_path / "rbal.txt", conductance, susceptance, codes)
    with pytest.raises(ValueError, match="codes 0 to 2047"):
        arrays.figures("rbal", tmp_path)
    write_sweep(tmp_path / "rbal.txt", conductance[:300], susceptance[:300])
    with pytest.raises(ValueError, match="300 rows, not 2048"):
        arrays.figures("rbal", tmp_path)
    with pytest.raises(ValueError, match="cannot read"):
        arrays.figures("cbal", tmp_path)


def test_script_prints_figures(tmp_path, monkeypatch, capsys):
    print("rbal: the script prints every figure as name = value")
    write_sweep(tmp_path / "rbal.txt", *rbal_sweep(110 - STEP * CODES))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert arrays.main(["rbal"]) == 0
    printed = capsys.readouterr().out
    for line in ("r_min_ohm = 58.825", "r_max_ohm = 110", "step_max_ohm = 0.025", "c_bal_fF_code0 = 95",
                 "c_bal_fF_code_top = 30"):
        assert f"\n{line}\n" in printed


def test_script_fails_without_data(tmp_path, monkeypatch):
    print("arrays: no folder, no file or an unknown array exits non-zero")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert arrays.main(["rbal"]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert arrays.main(["cant"]) == 1
    assert arrays.main(["lna"]) == 2
    assert arrays.main([]) == 2


# Coarse banks and the ends of R_BAL
def test_bank_steps_span_and_residue():
    print("banks: 40 fF open, steps of 150 and 140 fF, span on less off")
    femtofarads = np.array([40.0, 190.0, 330.0, 480.0])
    figures = arrays.cbal_range_figures(*capacitor_sweep(femtofarads, (20.0, 15.0)))
    print(figures)
    assert figures["c_off_pf"] == pytest.approx(0.040, rel=1e-9)
    assert figures["step_min_pf"] == pytest.approx(0.140, rel=1e-9)
    assert figures["step_max_pf"] == pytest.approx(0.150, rel=1e-9)
    assert figures["span_pf"] == pytest.approx(0.440, rel=1e-9)
    assert figures["q_top"] == pytest.approx(15.0, rel=1e-9)
    assert figures["c_code3_pf"] == pytest.approx(0.480, rel=1e-9)


def test_bank_of_the_wrong_size_or_range_fails():
    print("banks: seven codes of C_ANT's bank, or 5 pF, fail")
    with pytest.raises(ValueError, match="7 codes, not 8"):
        arrays.cant_range_figures(*capacitor_sweep(np.linspace(300.0, 2000.0, 7)))
    with pytest.raises(ValueError, match="outside"):
        arrays.cant_range_figures(*capacitor_sweep(np.linspace(300.0, 5000.0, 8)))


def test_rbal_reach_takes_both_ends():
    print("rbal reach: 560 ohm at code 0 and 30 ohm at the top code")
    figures = arrays.rbal_reach_figures(1 / np.array([560.0, 30.0]), np.zeros(2))
    assert figures == {"r_min_ohm": pytest.approx(30.0), "r_max_ohm": pytest.approx(560.0)}
    with pytest.raises(ValueError, match="at code 0"):
        arrays.rbal_reach_figures(1 / np.array([30.0, 560.0]), np.zeros(2))


def test_rbal_reach_file_lists_the_end_codes(tmp_path):
    print("rbal reach: the file must list codes 0 and 2047")
    conductance = 1 / np.array([560.0, 30.0])
    write_sweep(tmp_path / "rbal_reach.txt", conductance, np.zeros(2), [0.0, 2047.0])
    assert arrays.figures("rbal_reach", tmp_path)["r_max_ohm"] == pytest.approx(560.0)
    write_sweep(tmp_path / "rbal_reach.txt", conductance, np.zeros(2), [0.0, 511.0])
    with pytest.raises(ValueError, match="codes 0, 2047"):
        arrays.figures("rbal_reach", tmp_path)


def test_pad_at_each_coarse_code():
    print("pad: the whole ANT pad at each coarse C_ANT code")
    femtofarads = np.linspace(500.0, 2260.0, 8)
    figures = arrays.pad_by_code(OMEGA * femtofarads * 1e-15)
    assert figures["pad_code0_pf"] == pytest.approx(0.5, rel=1e-9)
    assert figures["pad_code7_pf"] == pytest.approx(2.26, rel=1e-9)
