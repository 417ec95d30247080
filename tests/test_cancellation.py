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
    for args in ((7, math.nan), (None, 7.0), (16, 7.0), (-1, 7.0)):
        with pytest.raises(ValueError):
            cancellation.code_error(*args)


# LEAST SHARE BETWEEN CODES

def test_least_code_finds_a_parabola_vertex():
    shares = 0.05 + 0.01 * (CODES - 7.3) ** 2
    assert cancellation.least_code(CODES, shares) == pytest.approx(7.3, abs=1e-9)
    # mirrored shares put the vertex at 15 - 7.3
    assert cancellation.least_code(CODES, shares[::-1]) == pytest.approx(7.7, abs=1e-9)


def test_least_code_keeps_an_end_code():
    assert cancellation.least_code(CODES, 0.1 + 0.01 * CODES) == 0.0
    assert cancellation.least_code(CODES, 0.1 - 0.001 * CODES) == 15.0


def test_least_code_between_two_equal_codes():
    shares = np.full(16, 1.0)
    shares[8] = shares[9] = 0.5
    assert cancellation.least_code(CODES, shares) == pytest.approx(8.5)


@pytest.mark.parametrize("codes, shares", [
    (CODES, np.append(np.ones(15), np.nan)),
    (CODES, -np.ones(16)),
    (CODES[:2], np.ones(2)),
    (CODES, np.ones(15)),
    (CODES[::-1], np.ones(16)),
    (None, np.ones(16)),
])
def test_least_code_rejects_bad_input(codes, shares):
    with pytest.raises(ValueError):
        cancellation.least_code(codes, shares)
