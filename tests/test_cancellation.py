import math

import numpy as np
import pytest

from hush import cancellation

CODES = np.arange(16)


def crossing(zero, slope=0.05):
    ratios = 1.0 + slope * (CODES - zero)
    return CODES, ratios, np.ones(16)


# CAPACITIVE DIVIDER AND GAIN

def test_k3():
    assert cancellation.k3(1e-9, 1e-13) == pytest.approx(1.0, abs=1e-3)
    assert cancellation.k3(1e-12, 0.25e-12) == pytest.approx(0.8)
    assert cancellation.k3(0.25e-12, 1e-12) == pytest.approx(0.2)


def test_avc():
    # (50 + 450)(2 pF) / (50 * 2 pF + 450 * 1 pF) = 1 / 0.55
    assert cancellation.avc(50, 450, 1e-12, 1e-12, 0) == pytest.approx(1.818182, rel=1e-6)
    assert cancellation.avc(50, 450, 1e-12, 1e-12, 1e-12) == pytest.approx(3 / 1.1, rel=1e-6)


def test_avc_tells_cf1_from_cf2():
    # (50 + 450)(0.25 + 1 + 0.5 pF) / (50 * 1.25 pF + 450 * 0.25 pF) = 875 / 175
    assert cancellation.avc(50, 450, 0.25e-12, 1e-12, 0.5e-12) == pytest.approx(5.0, rel=1e-9)
    # Cf1 and Cf2 exchanged: 875 / (62.5 + 450)
    assert cancellation.avc(50, 450, 1e-12, 0.25e-12, 0.5e-12) == pytest.approx(875 / 512.5, rel=1e-9)


def test_bad_component_values_fail():
    for args in ((None, 1e-12), (math.nan, 1e-12), (-1e-12, 1e-12), (0, 0), ("x", 1e-12)):
        with pytest.raises(ValueError):
            cancellation.k3(*args)
    with pytest.raises(ValueError):
        cancellation.avc(50, 450, 0, 0, 0)
    with pytest.raises(ValueError):
        cancellation.avc(50, math.inf, 1e-12, 1e-12, 0)


# PREDICTED CODE

@pytest.mark.parametrize("zero", [7.25, 17.5, -2.0, 0.0, 15.0])
def test_linear_crossing(zero):
    assert cancellation.predicted_code(*crossing(zero)) == pytest.approx(zero, abs=1e-9)


def test_swapped_sign_and_mirror():
    codes, ratios, targets = crossing(7.25)
    assert cancellation.predicted_code(codes, targets, ratios) == pytest.approx(7.25)
    assert cancellation.predicted_code(codes, ratios[::-1], targets) == pytest.approx(15 - 7.25)
    for zero in (17.5, -2.0):
        codes, ratios, targets = crossing(zero)
        assert cancellation.predicted_code(codes, targets, ratios) == pytest.approx(zero)
        assert cancellation.predicted_code(codes, ratios[::-1], targets) == pytest.approx(15 - zero)


def test_extrapolation_uses_end_segment():
    difference = (CODES + 1.0) ** 2
    assert cancellation.predicted_code(CODES, difference, np.zeros(16)) == pytest.approx(-1 / 3)
    difference = -np.exp(-CODES / 4.0)
    slope = difference[15] - difference[14]
    expected = 15 - difference[15] / slope
    assert cancellation.predicted_code(CODES, difference, np.zeros(16)) == pytest.approx(expected)


def test_bad_sweep_fails():
    codes, ratios, targets = crossing(7.25)
    bumpy = ratios.copy()
    bumpy[9] = bumpy[7]
    broken = ratios.copy()
    broken[3] = math.nan
    for args in ((codes, bumpy, targets), (codes, broken, targets), (codes, ratios[:-1], targets),
                 (codes[::-1], ratios, targets), (codes, None, targets), ([], [], [])):
        with pytest.raises(ValueError):
            cancellation.predicted_code(*args)


# CODE ERROR

def test_code_error():
    assert cancellation.code_error(7, 7.25) == pytest.approx(0.25)
    assert cancellation.code_error(9, 7.25) == pytest.approx(1.75)
    assert cancellation.code_error(15, 17.5) == pytest.approx(2.5 + 16)
    assert cancellation.code_error(0, -2.0) == pytest.approx(2.0 + 16)
    assert cancellation.code_error(15, 15.0) == 0.0


def test_code_error_from_a_least_share_off_the_range():
    assert cancellation.code_error(17.2, 14.95) == pytest.approx(2.25)
    assert cancellation.code_error(-1.5, 0.5) == pytest.approx(2.0)
    assert cancellation.code_error(17.2, 17.5) == pytest.approx(0.3 + 16)


@pytest.mark.parametrize("args", [(7, math.nan), (None, 7.0), (math.inf, 7.0), ("x", 7.0), (7, None)])
def test_code_error_rejects_bad_input(args):
    with pytest.raises(ValueError):
        cancellation.code_error(*args)


# LEAST SHARE BETWEEN CODES

def bowl(vertex, floor=0.03, scale=0.002):
    return floor + scale * (CODES - vertex) ** 2


def test_least_code_finds_a_parabola_vertex():
    assert cancellation.least_code(CODES, bowl(7.3)) == pytest.approx(7.3, abs=1e-9)
    # mirrored shares put the vertex at 15 - 7.3
    assert cancellation.least_code(CODES, bowl(7.3)[::-1]) == pytest.approx(7.7, abs=1e-9)


@pytest.mark.parametrize("vertex", [17.2, 15.4, -2.6, -0.3])
def test_least_code_beyond_an_end(vertex):
    found = cancellation.least_code(CODES, bowl(vertex))
    assert found == pytest.approx(vertex, abs=1e-9)
    assert not 0 <= found <= 15


def test_least_code_beyond_an_end_codes_reversed():
    assert cancellation.least_code(CODES[::-1], bowl(17.2)[::-1]) == pytest.approx(17.2, abs=1e-9)
    order = np.random.default_rng(5).permutation(16)
    assert cancellation.least_code(CODES[order], bowl(-2.6)[order]) == pytest.approx(-2.6, abs=1e-9)


def test_least_code_beyond_an_end_from_a_square_law_ratio():
    # gm2 grows as the square root of a current that steps with the code, so the share is no parabola
    ratio = lambda code: np.sqrt(1 + 0.1 * code)  # noqa: E731
    shares = 0.03 + 2 * (ratio(CODES) - ratio(16.5)) ** 2
    assert cancellation.least_code(CODES, shares) == pytest.approx(16.5, abs=0.25)


def test_least_code_refuses_an_end_without_a_vertex():
    for shares in (0.1 + 0.01 * CODES, 0.1 - 0.001 * CODES, 0.5 - 0.002 * CODES ** 1.5):
        with pytest.raises(cancellation.NoVertex):
            cancellation.least_code(CODES, shares)


def test_least_code_refuses_flat_shares():
    with pytest.raises(cancellation.NoVertex):
        cancellation.least_code(CODES, np.full(16, 0.04))


def test_least_code_between_two_equal_codes():
    shares = np.full(16, 1.0)
    shares[8] = shares[9] = 0.5
    assert cancellation.least_code(CODES, shares) == pytest.approx(8.5)
    shares = np.full(16, 1.0)
    shares[14] = shares[15] = 0.5
    assert cancellation.least_code(CODES, shares) == pytest.approx(14.5)


def test_least_code_takes_codes_in_any_order():
    order = np.random.default_rng(3).permutation(16)
    assert cancellation.least_code(CODES[order], bowl(7.3)[order]) == pytest.approx(7.3, abs=1e-9)
    assert cancellation.least_code(CODES[::-1], bowl(7.3)[::-1]) == pytest.approx(7.3, abs=1e-9)


@pytest.mark.parametrize("codes, shares", [
    (CODES, np.append(np.ones(15), np.nan)),
    (CODES, np.append(np.ones(15), np.inf)),
    (CODES, -np.ones(16)),
    (CODES[:2], np.ones(2)),
    (CODES, np.ones(15)),
    (np.append(CODES[:15], 3), np.ones(16)),
    (CODES * 2, bowl(7.3)),
    (None, np.ones(16)),
    (CODES, None),
    (CODES, ["0.1x"] * 16),
    (CODES, [[0.1, 0.2]] * 16),
])
def test_least_code_rejects_bad_input(codes, shares):
    with pytest.raises(ValueError):
        cancellation.least_code(codes, shares)


# FIGURES OVER THE CODES, CODES IN ANY ORDER

def test_ratio_span_looks_codes_up_by_number():
    # code 15 first, code 0 last, and the greatest ratio at neither end of the list
    codes = [15, 4, 9, 0]
    ratios = [9.0, 6.5, 12.0, 6.0]
    assert cancellation.ratio_span(codes, ratios) == pytest.approx(1.5)
    assert cancellation.ratio_span(codes[::-1], ratios[::-1]) == pytest.approx(1.5)
    assert cancellation.ratio_span([0, 15], [9.0, 6.0]) == pytest.approx(2 / 3)


@pytest.mark.parametrize("codes, ratios", [
    ([0, 7], [6.0, 7.0]),
    ([3, 15], [6.0, 9.0]),
    ([0, 15, 0], [6.0, 9.0, 6.0]),
    ([0, 15], [6.0, math.nan]),
    ([0, 15], [0.0, 9.0]),
    ([0, 15], [6.0, -9.0]),
    ([0, 15], [6.0]),
    ([0, 7.5, 15], [6.0, 7.0, 9.0]),
    (None, [6.0, 9.0]),
])
def test_ratio_span_bad_input_fails(codes, ratios):
    with pytest.raises(ValueError):
        cancellation.ratio_span(codes, ratios)


def test_spread_in_both_orders():
    # mean 1.0 mA, greatest 1.1, least 0.8: 30 %
    codes = [0, 1, 2, 3]
    currents = [1.1e-3, 1.0e-3, 1.1e-3, 0.8e-3]
    assert cancellation.spread_pct(codes, currents) == pytest.approx(30.0)
    assert cancellation.spread_pct(codes[::-1], currents[::-1]) == pytest.approx(30.0)
    assert cancellation.spread_pct([2, 0, 3, 1], [0.8e-3, 1.1e-3, 1.0e-3, 1.1e-3]) == pytest.approx(30.0)


@pytest.mark.parametrize("values", [[1e-3, math.nan, 1e-3], [math.nan, 1e-3, 1e-3], [1e-3, math.inf, 1e-3],
                                    [1e-3, -1e-3, 1e-3], [1e-3, "abc", 1e-3], [1e-3]])
def test_spread_bad_input_fails(values):
    with pytest.raises(ValueError):
        cancellation.spread_pct(range(len(values)), values)


def test_predicted_margin():
    assert cancellation.predicted_margin(3.25) == pytest.approx(3.25)
    assert cancellation.predicted_margin(11.5) == pytest.approx(3.5)
    assert cancellation.predicted_margin(-0.5) == pytest.approx(-0.5)
    assert cancellation.predicted_margin(17.0) == pytest.approx(-2.0)
    assert cancellation.predicted_margin(0) == 0
    for bad in (math.nan, math.inf, None, "abc"):
        with pytest.raises(ValueError):
            cancellation.predicted_margin(bad)


def test_least_share_first_and_last():
    codes = [0, 5, 9, 15]
    shares = [0.2, 0.9, 0.5, 0.7]
    assert cancellation.least_share(codes, shares) == (0, pytest.approx(0.2))
    assert cancellation.least_share(codes[::-1], shares[::-1]) == (0, pytest.approx(0.2))
    assert cancellation.least_share([9, 15, 0, 5], [0.5, 0.1, 0.2, 0.9]) == (15, pytest.approx(0.1))
    assert cancellation.least_share([15, 9, 0], [0.1, 0.3, 0.4]) == (15, pytest.approx(0.1))


@pytest.mark.parametrize("shares", [[0.2, math.nan, 0.5], [math.nan, 0.2, 0.5], [0.2, 0.5, -0.1], [0.2, None, 0.5]])
def test_least_share_bad_input_fails(shares):
    with pytest.raises(ValueError):
        cancellation.least_share([0, 1, 2], shares)
