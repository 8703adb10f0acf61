"""Tests of the balance code search on a synthetic bridge."""

import math

import numpy as np
import pytest

from kelbal.trim import FINE_MARGIN, NOMINAL_STEP_F, SIZES, Banks, Code, SearchError, search

OMEGA = 2 * math.pi * 2.0e9
G_BASE = 1 / 110.0
G_LSB = 1 / 64e3
CB_LSB = 8e-15
CA_LSB = 20e-15
SKEW = 1.5

# Coarse steps that are not whole fine LSB, as drawn banks give
UNEVEN = {"cbr": [0.0, 151e-15, 317e-15, 472e-15],
          "car": [0.0, 236e-15, 489e-15, 722e-15, 958e-15, 1215e-15, 1447e-15, 1690e-15]}


def nominal_steps():
    return {name: NOMINAL_STEP_F[name] * np.arange(SIZES[name]) for name in ("cbr", "car")}


class Bridge:
    """Bridge error of an ideal balance network with its null at the given (real) codes.

    cb_null and ca_null count fine LSB of the whole C_BAL and C_ANT, coarse banks
    included, whose capacitance by code is coarse (nominal steps by default). The error is
    bilinear in the admittances, as a bridge is, and C_ANT also moves the real part a
    little, so the model is not exactly linear in any code.
    """

    def __init__(self, rb_null, cb_null, ca_null, coupling=0.02, coarse=None):
        self.coupling = coupling
        self.coarse = {name: np.asarray(values) for name, values in (coarse or nominal_steps()).items()}
        self.target = self.admittance(rb_null, cb_null * CB_LSB, ca_null * CA_LSB)

    def admittance(self, rb, bal, ant):
        conductance = G_BASE + rb * G_LSB + self.coupling * G_LSB * ant / CA_LSB
        return conductance + 1j * OMEGA * (bal - ant / SKEW)

    def bal(self, cb, cbr):
        return cb * CB_LSB + self.coarse["cbr"][cbr]

    def ant(self, ca, car):
        return ca * CA_LSB + self.coarse["car"][car]

    def error(self, rb, cb, ca, cbr, car):
        value = self.admittance(rb, self.bal(cb, cbr), self.ant(ca, car))
        return (value - self.target) / (value + self.target)

    def __call__(self, code):
        return self.error(code.rb, code.cb, code.ca, code.cbr, code.car)

    def banks(self):
        return Banks.from_capacitance({"cb": CB_LSB * np.arange(32), "ca": CA_LSB * np.arange(32), **self.coarse})

    def every_code(self, rb_values):
        """Isolation (dB), capacitance at BAL and at ANT of every code at the given R_BAL codes."""
        rb, cb, ca, cbr, car = np.meshgrid(np.asarray(rb_values), np.arange(32), np.arange(32), np.arange(4),
                                           np.arange(8), indexing="ij")
        isolation = -20 * np.log10(np.abs(self.error(rb, cb, ca, cbr, car)) + 1e-12)
        return isolation, self.bal(cb, cbr), self.ant(ca, car)


def bridge(rb_null, cb_null, ca_null, coupling=0.02, coarse=None):
    return Bridge(rb_null, cb_null, ca_null, coupling, coarse)


def isolation_db(evaluate, code):
    return -20 * math.log10(abs(evaluate(code)) + 1e-12)


def best_isolation_db(evaluate, rb_values):
    """Best isolation over every C code, coarse and fine, and the given R_BAL codes, by brute force."""
    return float(np.max(evaluate.every_code(rb_values)[0]))


def least_bal(evaluate, rb_values, margin=2):
    """Least capacitance at BAL of a code that reaches 55 dB with C_ANT margin LSB inside its whole
    range, by brute force. The search may go lower, where it reaches with C_ANT nearer an end."""
    isolation, bal, ant = evaluate.every_code(rb_values)
    ant_top = evaluate.ant(31, 7)
    reaching = (isolation >= 55) & (ant >= margin * CA_LSB - 1e-18) & (ant <= ant_top - margin * CA_LSB + 1e-18)
    return float(np.min(bal[reaching]))


def around(value):
    return [max(0, min(SIZES["rb"] - 1, math.floor(value) + step)) for step in (-1, 0, 1, 2)]


@pytest.mark.parametrize("rb_null", [127, 128, 255, 256, 511, 512, 1023, 1024])
def test_null_at_msb_transitions(rb_null):
    print(f"null at R_BAL code {rb_null}")
    evaluate = bridge(rb_null + 0.2, 9.3, 14)
    result = search(evaluate)
    assert result.code.rb == rb_null
    assert result.evaluations <= 80
    found = isolation_db(evaluate, result.code)
    best = best_isolation_db(evaluate, [rb_null - 1, rb_null, rb_null + 1])
    print(f"found {result.code} at {found:.1f} dB, best {best:.1f} dB, {result.evaluations} evaluations")
    assert found > 60
    assert found > best - 6


@pytest.mark.parametrize("start", [Code(500, 2, 3), Code(1900, 2, 3), Code(1900, 30, 28, 3, 7)])
def test_null_reached_from_far_start(start):
    evaluate = bridge(40.4, 20.1, 25)
    result = search(evaluate, start=start)
    print(f"from {start}: found {result.code} at {result.isolation_db():.1f} dB after {result.evaluations} evaluations")
    assert abs(result.code.rb - 40) <= 1
    assert result.evaluations <= 80
    assert isolation_db(evaluate, result.code) > 60


@pytest.mark.parametrize("null", [(200.0, 17.0, 19), (300.4, 22.0, 25), (150.3, 16.0, 18)])
def test_line_of_nulls_returns_least_c_bal(null):
    # Without the coupling term every code with C_ANT - k C_BAL fixed nulls equally deep:
    # C_BAL up 5 and C_ANT up 3 together move nothing
    rb_null, cb_null, ca_null = null
    evaluate = bridge(rb_null, cb_null, ca_null, coupling=0.0)
    lowest = int(cb_null) % 5
    while ca_null - 3 * (cb_null - lowest) / 5 < 0:
        lowest += 5
    result = search(evaluate)
    found = isolation_db(evaluate, result.code)
    print(f"nulls along C_BAL {lowest}, {lowest + 5}, ...: found {result.code} at {found:.1f} dB "
          f"after {result.evaluations} evaluations")
    assert evaluate.bal(result.code.cb, result.code.cbr) <= (lowest + 2) * CB_LSB + 1e-18
    assert found > 65
    assert result.evaluations <= 80
    assert result.in_range


@pytest.mark.parametrize("cb_null", [6.2, 6.3, 7.1, 7.3])
def test_least_c_bal_reaching_is_refined(cb_null):
    # Off the lattice no code nulls exactly, so the least C_BAL that reaches 55 dB and the
    # deepest code up to 2 LSB above it come from brute force over C_ANT at the R_BAL null
    evaluate = bridge(240.3, cb_null, 12, coupling=0.0)
    isolation = evaluate.every_code([240])[0][0, :, :, 0, :]
    deepest = {cb: float(np.max(isolation[cb])) for cb in range(32)}
    least = min(cb for cb, value in deepest.items() if value >= 55)
    best = max(deepest[cb] for cb in range(least, least + 3))
    result = search(evaluate)
    found = isolation_db(evaluate, result.code)
    print(f"C_BAL null at {cb_null}: least C_BAL reaching 55 dB is {least}, best {best:.1f} dB up to 2 LSB "
          f"above; found {result.code} at {found:.1f} dB after {result.evaluations} evaluations")
    assert result.code.cbr == 0
    assert least <= result.code.cb <= least + 2
    assert found > best - 1


@pytest.mark.parametrize("null, code", [
    ((311.7, 7.6, 12), Code(312, 1, 8)),
    ((447.3, 9.4, 14), Code(447, 1, 9)),
    ((520.6, 2.2, 9), Code(521, 2, 9)),
    ((689.1, 12.8, 21), Code(689, 1, 14)),
    ((402.5, 0.3, 4.6), Code(402, 1, 5)),
    ((980.2, 17.7, 26.1), Code(980, 1, 16)),
])
def test_fine_null_keeps_coarse_codes_open(null, code):
    # Nulls that the fine arrays reach give the code that the search gave before the
    # coarse banks, with both coarse banks at code 0
    result = search(bridge(*null))
    print(f"null at {null}: found {result.code} at {result.isolation_db():.1f} dB after "
          f"{result.evaluations} evaluations")
    assert result.code == code


@pytest.mark.parametrize("cb_null", [18.6, 20.4, 29.3, 31.7, 40.2, 58.9, 61.3, 75.5])
@pytest.mark.parametrize("coarse", ["nominal", "uneven"])
def test_null_across_coarse_c_bal_step(cb_null, coarse):
    # C_ANT held near its bottom makes the null need C_BAL at and past each coarse step
    evaluate = bridge(700.3, cb_null, 2.4, coarse=UNEVEN if coarse == "uneven" else None)
    result = search(evaluate, banks=evaluate.banks())
    found = isolation_db(evaluate, result.code)
    least = least_bal(evaluate, around(700.3))
    bal = evaluate.bal(result.code.cb, result.code.cbr)
    print(f"C_BAL null at {cb_null} LSB, {coarse} steps: least C_BAL {least * 1e15:.1f} fF; found {result.code}, "
          f"{bal * 1e15:.1f} fF at {found:.1f} dB after {result.evaluations} evaluations")
    assert found > 60
    assert bal <= least + 2 * CB_LSB + 1e-18
    assert result.evaluations <= 80
    assert result.in_range


@pytest.mark.parametrize("ca_null", [27.5, 30.2, 33.8, 41.6, 57.9, 84.4, 100.3, 112.6])
@pytest.mark.parametrize("coarse", ["nominal", "uneven"])
def test_null_across_coarse_c_ant_step(ca_null, coarse):
    # C_BAL near its bottom makes the null need C_ANT at and past each coarse step
    evaluate = bridge(450.6, 0.7, ca_null, coarse=UNEVEN if coarse == "uneven" else None)
    result = search(evaluate, banks=evaluate.banks())
    found = isolation_db(evaluate, result.code)
    least = least_bal(evaluate, around(450.6))
    bal = evaluate.bal(result.code.cb, result.code.cbr)
    ant = evaluate.ant(result.code.ca, result.code.car)
    print(f"C_ANT null at {ca_null} LSB, {coarse} steps: least C_BAL {least * 1e15:.1f} fF; found {result.code}, "
          f"C_BAL {bal * 1e15:.1f} fF, C_ANT {ant * 1e15:.1f} fF at {found:.1f} dB after {result.evaluations} "
          f"evaluations")
    assert found > 60
    assert bal <= least + 2 * CB_LSB + 1e-18
    assert result.evaluations <= 80
    assert result.in_range


@pytest.mark.parametrize("null", [(560.5, 0.9, 33.1), (1182.3, 29.7, 49.9), (727.3, 6.6, 48.5),
                                  (1255.3, 8.0, 108.8)])
def test_fine_end_moves_to_next_coarse_code(null):
    # Coarse C_ANT tables that read 30% low leave the fine C_ANT at its top, and only the
    # neighbouring coarse code reaches
    evaluate = bridge(*null)
    low = {**nominal_steps(), "car": 0.7 * nominal_steps()["car"]}
    banks = Banks.from_capacitance({"cb": CB_LSB * np.arange(32), "ca": CA_LSB * np.arange(32), **low})
    result = search(evaluate, banks=banks)
    found = isolation_db(evaluate, result.code)
    print(f"null at {null}: found {result.code} at {found:.1f} dB after {result.evaluations} evaluations")
    assert found > 55
    assert FINE_MARGIN <= result.code.ca <= SIZES["ca"] - 1 - FINE_MARGIN or result.code.car == SIZES["car"] - 1
    assert result.evaluations <= 80
    assert result.in_range


def test_no_code_reaching_returns_deepest():
    # Scaling every error by 40 (32 dB) leaves no code at 55 dB, so the deepest is kept
    ideal = bridge(200.3, 9.6, 14)

    def evaluate(code):
        return 40 * ideal(code)

    result = search(evaluate)
    best = best_isolation_db(ideal, [199, 200, 201]) - 20 * math.log10(40)
    print(f"found {result.code} at {result.isolation_db():.1f} dB, best {best:.1f} dB, "
          f"{result.evaluations} evaluations")
    assert best < 55
    assert abs(result.error) == min(abs(value) for _, value in result.history)
    assert result.isolation_db() > best - 6


def test_null_beyond_rbal_top_is_flagged():
    evaluate = bridge(2070.0, 9.0, 14)
    result = search(evaluate)
    print(f"found {result.code} at {result.isolation_db():.1f} dB, out of range {result.out_of_range}")
    assert result.code.rb == 2047
    assert result.out_of_range == ("rb",)
    assert not result.in_range


def test_null_below_rbal_bottom_is_flagged():
    evaluate = bridge(-12.0, 9.0, 14)
    result = search(evaluate)
    assert result.code.rb == 0
    assert result.out_of_range == ("rb",)


@pytest.mark.parametrize("rb_null, end", [(2048.0, 2047), (-1.0, 0)])
def test_null_one_lsb_past_rbal_end_returns_end_code(rb_null, end):
    # The end code is one LSB from the null, about 61 dB, and the search must return it
    # with its own error rather than refuse it
    evaluate = bridge(rb_null, 9.0, 14)
    result = search(evaluate)
    print(f"found {result.code} at {result.isolation_db():.1f} dB, out of range {result.out_of_range}")
    assert result.code.rb == end
    assert result.error == evaluate(result.code)
    assert result.isolation_db() > 50


def test_null_at_c_ant_top_passes():
    # C_BAL near its bottom leaves C_ANT at the top of its whole range as the only null
    evaluate = bridge(200.3, 1.0, 115)
    result = search(evaluate)
    found = isolation_db(evaluate, result.code)
    print(f"found {result.code} at {found:.1f} dB after {result.evaluations} evaluations")
    assert (result.code.ca, result.code.car) == (31, 7)
    assert 1 <= result.code.cb <= 2 and result.code.cbr == 0
    assert found > 70


def test_null_at_c_ant_bottom_passes():
    # C_BAL near the top of its whole range leaves C_ANT at its bottom as the only null
    evaluate = bridge(150.4, 89.0, 0)
    result = search(evaluate)
    found = isolation_db(evaluate, result.code)
    print(f"found {result.code} at {found:.1f} dB after {result.evaluations} evaluations")
    assert (result.code.ca, result.code.car) == (0, 0)
    assert found > 70


def test_null_just_past_c_ant_top_is_flagged():
    # Two C_ANT LSB past the top of its whole range with C_BAL already at its bottom
    evaluate = bridge(200.3, 0.0, 117)
    result = search(evaluate)
    print(f"found {result.code} at {result.isolation_db():.1f} dB, out of range {result.out_of_range}")
    assert (result.code.ca, result.code.car) == (31, 7)
    assert "ca" in result.out_of_range
    assert result.error == evaluate(result.code)
    assert abs(result.error) == min(abs(value) for _, value in result.history)


@pytest.mark.parametrize("coarse", ["nominal", "uneven"])
def test_null_just_past_c_bal_top_is_flagged(coarse):
    # C_ANT at its bottom and the null two C_BAL LSB past the top of its whole range
    steps = UNEVEN if coarse == "uneven" else nominal_steps()
    top = 31 + steps["cbr"][-1] / CB_LSB
    evaluate = bridge(300.3, top + 2, 0.0, coarse=steps)
    result = search(evaluate, banks=evaluate.banks())
    print(f"C_BAL top at {top:.1f} LSB: found {result.code} at {result.isolation_db():.1f} dB, "
          f"out of range {result.out_of_range}")
    assert (result.code.cb, result.code.cbr) == (31, 3)
    assert "cb" in result.out_of_range
    assert result.error == evaluate(result.code)
    assert abs(result.error) == min(abs(value) for _, value in result.history)
    assert result.isolation_db() > 40


def test_null_beyond_c_ant_is_flagged():
    evaluate = bridge(200.0, 0.0, 144)
    result = search(evaluate)
    assert (result.code.ca, result.code.car) == (31, 7)
    assert result.out_of_range


def test_null_inside_is_not_flagged():
    result = search(bridge(311.7, 7.6, 12))
    assert result.in_range
    assert result.out_of_range == ()


def test_end_of_a_fine_array_alone_is_not_an_end():
    assert Code(100, 31, 5, 1, 0).at_end() == []
    assert Code(100, 0, 31, 1, 3).at_end() == []
    assert Code(100, 31, 0, 3, 7).at_end() == ["cb"]
    assert Code(100, 0, 0).at_end() == ["cb", "ca"]
    assert Code(2047, 31, 31, 3, 7).at_end() == ["rb", "cb", "ca"]


def test_missing_result_fails():
    with pytest.raises(SearchError, match="no bridge error"):
        search(lambda code: None)


def test_garbled_result_fails():
    with pytest.raises(SearchError, match="unreadable"):
        search(lambda code: "1.2e-3+oops")


def test_non_finite_result_fails():
    with pytest.raises(SearchError, match="non-finite"):
        search(lambda code: complex(float("nan"), 0))


def test_budget_is_kept():
    calls = []
    ideal = bridge(300.3, 9.0, 14)

    def evaluate(code):
        calls.append(code)
        return ideal(code)

    search(evaluate, max_evaluations=20)
    assert len(set(calls)) == len(calls) <= 20


def test_same_bridge_gives_same_code():
    first = search(bridge(311.7, 7.6, 12))
    second = search(bridge(311.7, 7.6, 12))
    assert first.code == second.code
    uneven = bridge(733.1, 47.3, 61.9, coarse=UNEVEN)
    first = search(uneven, banks=uneven.banks())
    second = search(uneven, banks=uneven.banks())
    assert first.code == second.code and first.history == second.history


def test_banks_checked():
    tables = {name: NOMINAL_STEP_F[name] * np.arange(SIZES[name]) for name in NOMINAL_STEP_F}
    banks = Banks.from_capacitance(tables)
    assert banks.bal_capacitance(Code(0, 5, 0, 2, 0)) == pytest.approx(5 * 8e-15 + 2 * 160e-15)
    assert banks.top("ca") == pytest.approx(31 + 7 * 12)
    with pytest.raises(SearchError, match="cbr"):
        Banks.from_capacitance({**tables, "cbr": tables["cbr"][:3]})
    with pytest.raises(SearchError, match="car"):
        Banks.from_capacitance({name: values for name, values in tables.items() if name != "car"})
    with pytest.raises(SearchError, match="non-finite"):
        Banks.from_capacitance({**tables, "ca": np.full(32, np.nan)})
    with pytest.raises(SearchError, match="no capacitance"):
        Banks.from_capacitance({**tables, "cb": np.zeros(32)})


def test_code_bits():
    pins = Code(rb=0b10000000001, cb=0b00010, ca=0b10000, cbr=0b10, car=0b101).bits()
    assert pins["rb0"] == 1 and pins["rb10"] == 1 and pins["rb4"] == 0
    assert pins["cb1"] == 1 and pins["cb0"] == 0
    assert pins["ca4"] == 1 and pins["ca3"] == 0
    assert pins["cbr1"] == 1 and pins["cbr0"] == 0
    assert pins["car0"] == 1 and pins["car1"] == 0 and pins["car2"] == 1
    assert list(pins) == ([f"rb{bit}" for bit in range(11)] + [f"cb{bit}" for bit in range(5)] + ["cbr0", "cbr1"]
                          + [f"ca{bit}" for bit in range(5)] + [f"car{bit}" for bit in range(3)])
    assert len(pins) == 26
