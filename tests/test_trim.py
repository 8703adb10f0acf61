"""Tests of the balance code search on a synthetic bridge."""

import math

import pytest

from kelbal.trim import Code, SearchError, search

OMEGA = 2 * math.pi * 2.0e9
G_BASE = 1 / 110.0
G_LSB = 1 / 64e3
CB_LSB = 8e-15
CA_LSB = 20e-15
SKEW = 1.5


def bridge(rb_null, cb_null, ca_null, coupling=0.02):
    """Bridge error of an ideal balance network with its null at the given (real) codes.

    The error is bilinear in the admittances, as a bridge is, and C_ANT also moves the
    real part a little, so the model is not exactly linear in any code.
    """
    def admittance(code_rb, code_cb, code_ca):
        conductance = G_BASE + code_rb * G_LSB + coupling * G_LSB * code_ca
        capacitance = code_cb * CB_LSB - code_ca * CA_LSB / SKEW
        return conductance + 1j * OMEGA * capacitance

    target = admittance(rb_null, cb_null, ca_null)

    def evaluate(code):
        value = admittance(code.rb, code.cb, code.ca)
        return (value - target) / (value + target)

    return evaluate


def isolation_db(evaluate, code):
    return -20 * math.log10(abs(evaluate(code)) + 1e-12)


def best_isolation_db(evaluate, rb_values):
    """Best isolation over every C code and the given R_BAL codes, by brute force."""
    return max(
        isolation_db(evaluate, Code(rb, cb, ca))
        for rb in rb_values
        for cb in range(32)
        for ca in range(32)
    )


@pytest.mark.parametrize("rb_null", [127, 128, 255, 256])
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


def test_null_reached_from_far_start():
    evaluate = bridge(40.4, 20.1, 25)
    result = search(evaluate, start=Code(500, 2, 3))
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
    assert result.code.cb <= lowest + 2
    assert found > 65
    assert result.evaluations <= 80
    assert result.in_range


@pytest.mark.parametrize("cb_null", [6.2, 6.3, 7.1, 7.3])
def test_least_c_bal_reaching_is_refined(cb_null):
    # Off the lattice no code nulls exactly, so the least C_BAL that reaches 55 dB and the
    # deepest code up to 2 LSB above it come from brute force over C_ANT at the R_BAL null
    evaluate = bridge(240.3, cb_null, 12, coupling=0.0)
    deepest = {cb: max(isolation_db(evaluate, Code(240, cb, ca)) for ca in range(32)) for cb in range(32)}
    least = min(cb for cb, value in deepest.items() if value >= 55)
    best = max(deepest[cb] for cb in range(least, least + 3))
    result = search(evaluate)
    found = isolation_db(evaluate, result.code)
    print(f"C_BAL null at {cb_null}: least C_BAL reaching 55 dB is {least}, best {best:.1f} dB up to 2 LSB "
          f"above; found {result.code} at {found:.1f} dB after {result.evaluations} evaluations")
    assert least <= result.code.cb <= least + 2
    assert found > best - 1


def test_no_code_reaching_returns_deepest():
    # Scaling every error by 40 (32 dB) leaves no code at 55 dB, so the deepest is kept
    ideal = bridge(200.3, 9.6, 14)

    def evaluate(code):
        return 40 * ideal(code)

    result = search(evaluate)
    best = best_isolation_db(evaluate, [199, 200, 201])
    print(f"found {result.code} at {result.isolation_db():.1f} dB, best {best:.1f} dB, "
          f"{result.evaluations} evaluations")
    assert best < 55
    assert abs(result.error) == min(abs(value) for _, value in result.history)
    assert result.isolation_db() > best - 6


def test_null_beyond_rbal_top_is_flagged():
    evaluate = bridge(530.0, 9.0, 14)
    result = search(evaluate)
    print(f"found {result.code} at {result.isolation_db():.1f} dB, out of range {result.out_of_range}")
    assert result.code.rb == 511
    assert result.out_of_range == ("rb",)
    assert not result.in_range


def test_null_below_rbal_bottom_is_flagged():
    evaluate = bridge(-12.0, 9.0, 14)
    result = search(evaluate)
    assert result.code.rb == 0
    assert result.out_of_range == ("rb",)


@pytest.mark.parametrize("rb_null, end", [(512.0, 511), (-1.0, 0)])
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
    # C_BAL near its bottom leaves C_ANT at its top as the only null inside the arrays
    evaluate = bridge(200.3, 1.0, 31)
    result = search(evaluate)
    found = isolation_db(evaluate, result.code)
    print(f"found {result.code} at {found:.1f} dB after {result.evaluations} evaluations")
    assert result.code.ca == 31
    assert 1 <= result.code.cb <= 2
    assert found > 70


def test_null_at_c_ant_bottom_passes():
    evaluate = bridge(150.4, 29.0, 0)
    result = search(evaluate)
    found = isolation_db(evaluate, result.code)
    print(f"found {result.code} at {found:.1f} dB after {result.evaluations} evaluations")
    assert result.code.ca == 0
    assert found > 70


def test_null_just_past_c_ant_top_is_flagged():
    # Two C_ANT LSB past the top with C_BAL already at its bottom
    evaluate = bridge(200.3, 0.0, 33)
    result = search(evaluate)
    assert result.code.ca == 31
    assert "ca" in result.out_of_range


def test_null_beyond_c_ant_is_flagged():
    evaluate = bridge(200.0, 0.0, 60)
    result = search(evaluate)
    assert result.code.ca == 31
    assert result.out_of_range


def test_null_inside_is_not_flagged():
    result = search(bridge(311.7, 7.6, 12))
    assert result.in_range
    assert result.out_of_range == ()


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

    def evaluate(code):
        calls.append(code)
        return bridge(300.3, 9.0, 14)(code)

    search(evaluate, max_evaluations=20)
    assert len(set(calls)) == len(calls) <= 20


def test_same_bridge_gives_same_code():
    first = search(bridge(311.7, 7.6, 12))
    second = search(bridge(311.7, 7.6, 12))
    assert first.code == second.code


def test_code_bits():
    pins = Code(rb=0b100000001, cb=0b00010, ca=0b10000).bits()
    assert pins["rb0"] == 1 and pins["rb8"] == 1 and pins["rb4"] == 0
    assert pins["cb1"] == 1 and pins["cb0"] == 0
    assert pins["ca4"] == 1 and pins["ca3"] == 0
    assert len(pins) == 19
