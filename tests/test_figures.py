import math

import pytest

from hush import figures

CODES = range(16)


def falling(start=3.70, step=0.02):
    return {code: start - step * code for code in CODES}


def valley(least=6, floor=3.4):
    return {code: floor + 0.01 * (code - least) ** 2 for code in CODES}


# BEST CODE AND EXCESS

def test_best_code_both_orders():
    assert figures.best_code(falling()) == 15
    assert figures.best_code({code: value for code, value in zip(CODES, reversed(falling().values()))}) == 0
    assert figures.best_code(valley(6)) == 6
    assert figures.best_code(valley(11)) == 11


def test_best_code_tie_goes_to_the_lower_code():
    noise_figures = valley(6)
    noise_figures[9] = noise_figures[6]
    assert figures.best_code(noise_figures) == 6


def test_excess():
    assert figures.excess_db(falling(), 15) == 0.0
    assert figures.excess_db(falling(), 8) == pytest.approx(0.14)
    assert figures.excess_db(valley(6), 9) == pytest.approx(0.09)
    assert figures.excess_db(valley(6), 3) == pytest.approx(0.09)
    assert figures.excess_db(valley(11), 9) == pytest.approx(0.04)


# DISTANCE FROM THE LEAST MI SHARE

def test_pick_distance_both_orders():
    shares = {code: 0.05 + 0.01 * (code - 7.3) ** 2 for code in CODES}
    assert figures.least_share_code(shares) == pytest.approx(7.3)
    assert figures.pick_distance(9, shares) == pytest.approx(1.7)
    assert figures.pick_distance(5, shares) == pytest.approx(-2.3)
    mirrored = {code: shares[15 - code] for code in CODES}
    assert figures.pick_distance(9, mirrored) == pytest.approx(1.3)


def test_pick_distance_to_a_least_share_off_the_range():
    shares = {code: 0.03 + 0.002 * (code - 16.5) ** 2 for code in CODES}
    assert figures.pick_distance(15, shares) == pytest.approx(-1.5)
    assert figures.pick_distance(14, {code: shares[15 - code] for code in CODES}) == pytest.approx(15.5)


def test_pick_distance_refuses_a_falling_end():
    with pytest.raises(ValueError):
        figures.pick_distance(15, {code: 1.0 - 0.05 * code for code in CODES})


# BAND NF

def test_band_at_the_picked_code_and_worst():
    band = {code: 4.0 + 0.1 * code - 0.01 * code ** 2 for code in CODES}
    assert figures.band_at(band, 5) == pytest.approx(4.25)
    assert figures.band_at(band, 0) == pytest.approx(4.0)
    assert figures.band_worst(band) == pytest.approx(4.25)
    assert figures.band_worst({code: band[15 - code] for code in CODES}) == pytest.approx(4.25)
    band[12] = 6.0
    assert figures.band_worst(band) == 6.0


@pytest.mark.parametrize("code, value", [(0, math.nan), (7, math.nan), (15, math.inf), (3, "4.1x"), (9, None)])
def test_bad_figure_at_any_code_fails(code, value):
    band = {number: 4.0 for number in CODES}
    band[code] = value
    for measure in (figures.band_worst, lambda found: figures.band_at(found, 0), figures.best_code,
                    lambda found: figures.excess_db(found, 0), figures.least_share_code):
        with pytest.raises(ValueError, match=f"code {code}"):
            measure(band)


@pytest.mark.parametrize("values", [{code: 4.0 for code in range(15)}, {code: 4.0 for code in range(1, 17)},
                                    [4.0] * 16, None])
def test_missing_codes_fail(values):
    with pytest.raises(ValueError):
        figures.band_worst(values)
    with pytest.raises(ValueError):
        figures.best_code(values)


@pytest.mark.parametrize("code", [16, -1, 7.0, True, None])
def test_picked_code_must_be_a_trim_code(code):
    with pytest.raises(ValueError):
        figures.band_at({number: 4.0 for number in CODES}, code)
    with pytest.raises(ValueError):
        figures.excess_db(falling(), code)
