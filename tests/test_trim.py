import dataclasses
import math

import numpy as np
import pytest

from hush import trim

CODES = np.arange(16)
TRUE = trim.Constants(target=7.4, gamma=0.65, a0=5.0, s0=0.67, divider=0.045, k3=0.98, other_ma=2.2, beta=0.97,
                      exponent=0.68, kappa=0.03)
# Supply steps a little unequal, as a DAC's are
STEPS = 0.163 + 0.002 * np.sin(CODES[1:])
SUPPLIES = 5.1 + np.concatenate([[0.0], np.cumsum(STEPS)])
GY = TRUE.gamma * TRUE.a0


def currents(constants=TRUE):
    return SUPPLIES[0] - constants.other_ma + constants.beta * (SUPPLIES - SUPPLIES[0])


def current_at(code, constants=TRUE):
    """I2 at a fractional code, linear between codes and along the end steps beyond them."""
    i2 = currents(constants)
    index = min(max(int(math.floor(code)), 0), 14)
    return i2[index] + (code - index) * (i2[index + 1] - i2[index])


def ratio0_for(null, constants=TRUE):
    return constants.target / (current_at(null, constants) / current_at(0, constants)) ** constants.exponent


def s_of(a, constants=TRUE):
    return constants.s0 - (a - constants.a0) * constants.divider


def rho_of(a, constants=TRUE):
    return s_of(a, constants) / (constants.k3 * a)


def record(null, constants=TRUE, a=None, scale=1.0, level=1.0):
    """Tester rows made from G = af (Gy + Gy rho r(code)) with Gy = gamma A, rho = s(A)/(k3 A) and the null at
    the given code. a is the die's matching-stage gain, scale multiplies gm2/gm3 at every code (the slope
    alone), and level multiplies Gy in the first term (the gain level alone)."""
    a = constants.a0 if a is None else a
    gy = constants.gamma * a
    i2 = currents(constants)
    ratios = scale * ratio0_for(null, constants) * (i2 / i2[0]) ** constants.exponent
    af = 1 - constants.kappa * (i2 - i2[0])
    gains = 20 * np.log10(af * (level * gy + gy * rho_of(a, constants) * ratios))
    return [(int(code), float(gain), float(supply)) for code, gain, supply in zip(CODES, gains, SUPPLIES)]


def null_of(ratio0, constants=TRUE):
    """Fractional code where ratio0 (I2/I2(0))^n meets the target, by interpolation of the supply current."""
    code0 = current_at(0, constants)
    wanted = code0 * (constants.target / ratio0) ** (1 / constants.exponent)
    supply = SUPPLIES[0] + (wanted - code0) / constants.beta
    assert SUPPLIES[0] <= supply <= SUPPLIES[-1]
    return float(np.interp(supply, SUPPLIES, CODES))


# KNOWN ANSWERS

@pytest.mark.parametrize("null, code", [(0.0, 0), (15.0, 15), (7.3, 7), (3.0, 3), (11.8, 12)])
def test_null_inside_the_range(null, code):
    result = trim.pick(record(null), TRUE)
    assert result.code == code
    assert result.fraction == pytest.approx(null, abs=1e-6)
    assert result.gy == pytest.approx(GY, rel=1e-9)
    assert result.a == pytest.approx(TRUE.a0, rel=1e-9)
    assert result.rho == pytest.approx(rho_of(TRUE.a0), rel=1e-9)
    assert result.ratio0 == pytest.approx(ratio0_for(null), rel=1e-9)
    assert result.residual_db < 1e-9


@pytest.mark.parametrize("null, code", [(-3.0, 0), (19.0, 15)])
def test_null_outside_the_range_keeps_its_fraction(null, code):
    result = trim.pick(record(null), TRUE)
    assert result.code == code
    assert result.fraction == pytest.approx(null, abs=1e-6)


def test_gm2_low_moves_the_pick_up():
    # gm2 15 % low: the slope falls to 0.85 of its value, the intercept stays
    low = trim.pick(record(7.3, scale=0.85), TRUE)
    expected = null_of(0.85 * ratio0_for(7.3))
    assert low.gy == pytest.approx(GY, rel=1e-9)
    assert low.ratio0 == pytest.approx(0.85 * ratio0_for(7.3), rel=1e-9)
    assert low.fraction == pytest.approx(expected, abs=1e-6)
    assert expected == pytest.approx(14.22, abs=0.01)
    assert low.code - trim.pick(record(7.3), TRUE).code == 7


def test_typical_constants_are_usable():
    assert trim.pick(record(7.3, trim.TYPICAL), trim.TYPICAL).code == 7


# GAIN LEVEL AND A

@pytest.mark.parametrize("factor", [0.85, 1.15])
def test_die_with_another_a_lands_on_its_null(factor):
    # A die whose A is 15 % off has its gain level and s moved with it; reading A from Gy keeps the pick
    a = factor * TRUE.a0
    result = trim.pick(record(7.3, a=a), TRUE)
    assert result.a == pytest.approx(a, rel=1e-9)
    assert result.rho == pytest.approx(rho_of(a), rel=1e-9)
    assert result.fraction == pytest.approx(7.3, abs=1e-6)
    assert result.code == 7


@pytest.mark.parametrize("level, code, fraction", [(1.15, 5, 5.43), (0.85, 9, 9.21)])
def test_gain_level_alone_moves_the_pick(level, code, fraction):
    # Gy 15 % high with the slope unchanged reads as A 15 % high. s then falls by 0.15 A0 Cf1/Csum, and
    # gm2/gm3 at code 0 comes out s0/s(A) times its value: 5.3 % here, about 1.9 codes down
    a = level * TRUE.a0
    expected = ratio0_for(7.3) * TRUE.s0 / s_of(a)
    result = trim.pick(record(7.3, level=level), TRUE)
    assert result.a == pytest.approx(a, rel=1e-9)
    assert result.ratio0 == pytest.approx(expected, rel=1e-9)
    assert result.fraction == pytest.approx(null_of(expected), abs=1e-6)
    assert result.fraction == pytest.approx(fraction, abs=0.01)
    assert result.code == code


def test_divider_s_known_answer():
    assert trim.divider_s(5.0, TRUE) == pytest.approx(0.67)
    assert trim.divider_s(6.0, TRUE) == pytest.approx(0.67 - 0.045)
    assert trim.divider_s(4.0, TRUE) == pytest.approx(0.67 + 0.045)


def test_gain_level_that_leaves_no_signal_at_a_fails():
    # A five times A0 would take s below zero
    with pytest.raises(ValueError, match="no signal at a"):
        trim.pick(record(7.3, level=5.0), TRUE)


def test_supply_below_the_rest_of_the_macro_fails():
    with pytest.raises(ValueError, match="no current for M2"):
        trim.pick(record(7.3), dataclasses.replace(TRUE, other_ma=5.2))


# AF TERM

@pytest.mark.parametrize("null, code, unaware", [(3.0, 3, 15), (7.3, 7, 15), (11.8, 12, 15)])
def test_pick_lands_only_with_kappa(null, code, unaware):
    # af falls 6 % over the codes here, which a fit without the af term reads as a small gm2/gm3
    assert trim.pick(record(null), TRUE).code == code
    ignored = trim.pick(record(null), dataclasses.replace(TRUE, kappa=0.0))
    assert ignored.code == unaware
    assert ignored.fraction > null + 13
    assert ignored.ratio0 < 0.82 * ratio0_for(null)


@pytest.mark.parametrize("kappa, code, low, high", [(0.06, 0, -1.2, -0.2), (0.015, 14, 14.0, 15.0),
                                                     (0.033, 6, 5.7, 6.7), (0.027, 8, 8.0, 9.0)])
def test_kappa_error_moves_the_pick(kappa, code, low, high):
    # With the null at 7.3, kappa 10 % off moves the pick by about 1 code, and a factor of 2 by 7 to 8 codes
    result = trim.pick(record(7.3), dataclasses.replace(TRUE, kappa=kappa))
    assert result.code == code
    assert low < result.fraction < high


def test_af_term_known_answer():
    i2 = np.array([2.0, 2.5, 4.0] + [4.0 + 0.1 * code for code in range(1, 14)])
    term = trim.af_term(i2, TRUE)
    assert term[0] == 1.0
    assert term[1] == pytest.approx(1 - 0.03 * 0.5)
    assert term[2] == pytest.approx(1 - 0.03 * 2.0)
    assert trim.af_term(i2, dataclasses.replace(TRUE, kappa=0.0)).tolist() == [1.0] * 16


def test_af_term_that_reaches_zero_fails():
    with pytest.raises(ValueError, match="af to zero"):
        trim.af_term(np.linspace(2.9, 6.0, 16), dataclasses.replace(TRUE, kappa=0.4))


@pytest.mark.parametrize("kappa", [-0.03, -1e-6, "0.03x", math.nan, None])
def test_kappa_of_the_wrong_sign_or_garbled_fails(kappa):
    with pytest.raises(ValueError, match="kappa"):
        dataclasses.replace(TRUE, kappa=kappa)


def test_kappa_zero_is_allowed():
    assert trim.pick(record(7.3, dataclasses.replace(TRUE, kappa=0.0)), dataclasses.replace(TRUE, kappa=0.0)).code == 7


# NEAREST CODE, BOTH ORDERS

def test_nearest_code_from_below_and_above():
    ratios = 1.0 + 0.25 * CODES
    assert trim.nearest_code(ratios, 2.85) == 7
    assert trim.nearest_code(ratios, 2.90) == 8
    assert trim.nearest_code(ratios[::-1], 2.85) == 8
    assert trim.nearest_code(ratios[::-1], 2.90) == 7


def test_nearest_code_tie_goes_to_the_higher_code():
    ratios = 1.0 + 0.25 * CODES
    assert trim.nearest_code(ratios, 2.875) == 8
    assert trim.nearest_code(ratios[::-1], 2.875) == 8


def test_nearest_code_at_the_ends():
    ratios = 1.0 + 0.25 * CODES
    assert trim.nearest_code(ratios, 0.5) == 0
    assert trim.nearest_code(ratios, 9.0) == 15


@pytest.mark.parametrize("null, code", [(7.35, 7), (7.65, 8), (0.4, 0), (0.6, 1), (14.4, 14), (14.6, 15)])
def test_pick_rounds_each_way(null, code):
    assert trim.pick(record(null), TRUE).code == code


# PERTURBED CONSTANTS

# With the null at 7.3, one code is about 2.6 % of gm2/gm3. The slope of the fit, over gamma s/k3, gives gm2/gm3
# at code 0, so an error in the span of the gm law moves the pick: these bands state how far.
I2_FIFTH = 0.2 * 2.9


@pytest.mark.parametrize("change, code, low, high", [
    (dict(other_ma=TRUE.other_ma - I2_FIFTH), 4, 3.3, 4.3),
    (dict(other_ma=TRUE.other_ma + I2_FIFTH), 11, 10.5, 11.5),
    (dict(exponent=TRUE.exponent + 0.1), 11, 10.0, 11.0),
    (dict(exponent=TRUE.exponent - 0.1), 3, 2.7, 3.7),
    (dict(other_ma=TRUE.other_ma - 0.01 * 2.9), 7, 7.0, 7.3),
    (dict(other_ma=TRUE.other_ma + 0.01 * 2.9), 7, 7.3, 7.6),
    (dict(exponent=TRUE.exponent + 0.005), 7, 7.3, 7.6),
    (dict(exponent=TRUE.exponent - 0.005), 7, 7.0, 7.3),
])
def test_sensitivity_to_the_gm_law(change, code, low, high):
    result = trim.pick(record(7.3), dataclasses.replace(TRUE, **change))
    assert result.code == code
    assert low < result.fraction < high


@pytest.mark.parametrize("factor, code", [(1.2, 15), (0.8, 0), (1.02, 8), (0.97, 6)])
def test_gamma_error_scales_the_fitted_ratio(factor, code):
    # gamma f times too large reads A as A0/f, and gm2/gm3 at code 0 comes out s0/(f s(A0/f)) times its value
    result = trim.pick(record(7.3), dataclasses.replace(TRUE, gamma=factor * TRUE.gamma))
    expected = ratio0_for(7.3) * TRUE.s0 / (factor * s_of(TRUE.a0 / factor))
    assert result.a == pytest.approx(TRUE.a0 / factor, rel=1e-9)
    assert result.ratio0 == pytest.approx(expected, rel=1e-9)
    assert result.gy == pytest.approx(GY, rel=1e-9)
    assert result.code == code
    if factor in (1.02, 0.97):
        assert result.fraction == pytest.approx(null_of(expected), abs=1e-6)


@pytest.mark.parametrize("factor, code", [(1.2, 15), (0.8, 0), (1.02, 8), (0.98, 7)])
def test_s0_error_scales_the_fitted_ratio(factor, code):
    result = trim.pick(record(7.3), dataclasses.replace(TRUE, s0=factor * TRUE.s0))
    assert result.ratio0 == pytest.approx(ratio0_for(7.3) / factor, rel=1e-9)
    assert result.code == code
    if factor in (1.02, 0.98):
        assert result.fraction == pytest.approx(null_of(ratio0_for(7.3) / factor), abs=1e-6)


# FIT

def test_fit_known_line_and_residual():
    laws = np.linspace(1.0, 1.5, 16)
    gains = 20 * np.log10(3.0 + 2.0 * laws)
    intercept, slope, residual = trim.fit(laws, gains)
    assert (intercept, slope) == (pytest.approx(3.0), pytest.approx(2.0))
    assert residual < 1e-9
    gains[5] += 0.04
    assert 0.005 < trim.fit(laws, gains)[2] < 0.02


def test_gain_that_falls_with_code_fails():
    rows = [(code, 16.0 - 0.05 * code, supply) for code, _, supply in record(7.3)]
    with pytest.raises(ValueError, match="falls"):
        trim.pick(rows, TRUE)


def test_negative_intercept_fails():
    laws = (currents() / currents()[0]) ** TRUE.exponent
    gains = 20 * np.log10(-1.0 + 5.0 * laws)
    rows = [(int(code), float(gain), float(supply)) for code, gain, supply in zip(CODES, gains, SUPPLIES)]
    with pytest.raises(ValueError, match="not positive"):
        trim.pick(rows, TRUE)


# BAD RECORDS

def replaced(index, row):
    rows = record(7.3)
    rows[index] = row
    return rows


@pytest.mark.parametrize("rows, message", [
    (record(7.3)[:15], "missing \\[15\\]"),
    (record(7.3)[1:], "missing \\[0\\]"),
    (record(7.3) + [record(7.3)[4]], "code 4 appears twice"),
    (replaced(9, (4, 15.9, 6.6)), "code 4 appears twice"),
    (replaced(6, (16, 15.9, 6.1)), "outside \\[16\\]"),
    (replaced(6, (6, "15.9x", 6.1)), "gain at code 6 is not a number"),
    (replaced(6, ("six", 15.9, 6.1)), "code is not a number"),
    (replaced(6, (6.5, 15.9, 6.1)), "not an integer"),
    (replaced(6, (True, 15.9, 6.1)), "not an integer"),
    (replaced(6, (6, None, 6.1)), "gain at code 6 is missing"),
    (replaced(6, (6, math.nan, 6.1)), "gain at code 6 is not finite"),
    (replaced(6, (6, "nan", 6.1)), "not finite"),
    (replaced(3, (3, 15.5, math.inf)), "supply current at code 3 is not finite"),
    (replaced(3, (3, 15.5, "-inf")), "not finite"),
    (replaced(3, (3, 15.5)), "not \\(code, gain_db, supply_ma\\)"),
    (replaced(8, (8, 15.9, record(7.3)[7][2])), "does not rise from code 7 to code 8"),
    (replaced(12, (12, 16.1, record(7.3)[10][2])), "does not rise from code 11 to code 12"),
    (None, "missing"),
    ([], "missing \\[0, 1"),
])
def test_bad_record_fails(rows, message):
    with pytest.raises(ValueError, match=message):
        trim.pick(rows, TRUE)


def test_numbers_given_as_text_are_read():
    rows = [(str(code), f"{gain:.12f}", f"{supply:.12f}") for code, gain, supply in record(7.3)]
    assert trim.pick(rows, TRUE).code == 7


def test_rows_in_any_order():
    assert trim.pick(record(7.3)[::-1], TRUE).fraction == pytest.approx(7.3, abs=1e-6)


# CONSTANTS AND DESIGN TERMS

@pytest.mark.parametrize("change", [dict(gamma=0.0), dict(target=-7.0), dict(exponent=math.nan),
                                    dict(other_ma=math.inf), dict(other_ma=-0.5), dict(beta=1.2), dict(beta=None),
                                    dict(divider=1.0), dict(divider=0.0), dict(divider="0.04x"), dict(s0=-0.67),
                                    dict(a0=None), dict(k3=math.nan), dict(gamma="nan")])
def test_bad_constants_fail(change):
    with pytest.raises(ValueError):
        dataclasses.replace(TRUE, **change)


TERMS = dict(s=0.67, a=5.0, k3=0.98, k3_null=0.925, avc=8.0, divider=0.045, other_ma=2.2, beta=0.97, exponent=0.68,
             kappa=0.03)


def test_constants_from_terms():
    constants = trim.constants_from_terms(record(7.3), **TERMS)
    assert constants.target == pytest.approx(7.4)
    assert constants.gamma == pytest.approx(TRUE.gamma, rel=1e-9)
    assert (constants.a0, constants.s0, constants.divider, constants.k3) == (5.0, 0.67, 0.045, 0.98)
    assert (constants.other_ma, constants.beta, constants.exponent, constants.kappa) == (2.2, 0.97, 0.68, 0.03)

    # The same record with A read as 10 % higher gives a gamma 10 % lower
    assert trim.constants_from_terms(record(7.3), **{**TERMS, "a": 5.5}).gamma == pytest.approx(TRUE.gamma / 1.1)


@pytest.mark.parametrize("change", [dict(a=-4.0), dict(k3_null=0.0), dict(kappa=-0.03), dict(beta=1.2),
                                    dict(divider=1.5), dict(other_ma=6.0), dict(s="nan")])
def test_constants_from_bad_terms_fail(change):
    with pytest.raises(ValueError):
        trim.constants_from_terms(record(7.3), **{**TERMS, **change})


@pytest.mark.parametrize("rows", [record(7.3)[:15], None, replaced(6, (6, math.nan, 6.1))])
def test_constants_from_a_bad_record_fail(rows):
    with pytest.raises(ValueError):
        trim.constants_from_terms(rows, **TERMS)


# DIVIDER SHARE

SHARE, REST = 0.0433 - 0.0006j, 0.822 + 0.0133j


def divider_run(vx, vy):
    return (vx, vy, SHARE * vy + REST * vx)


def test_divider_share_known_answer():
    source, probe = divider_run(1.0, -3.8 + 3.2j), divider_run(0.21 + 0.08j, 1.3 - 0.5j)
    assert trim.divider_share(source, probe) == pytest.approx(abs(SHARE), rel=1e-9)
    assert trim.divider_share(probe, source) == pytest.approx(abs(SHARE), rel=1e-9)

    # x and y swapped would read Cf2's share, 19 times as large
    swapped = [(vy, vx, va) for vx, vy, va in (source, probe)]
    assert trim.divider_share(*swapped) == pytest.approx(abs(REST), rel=1e-9)


@pytest.mark.parametrize("probe", [
    divider_run(2.0, -7.6 + 6.4j),
    (0.21 + 0.08j, 1.3 - 0.5j),
    (0.21 + 0.08j, 1.3 - 0.5j, complex(math.nan, 0.0)),
    (0.21 + 0.08j, "1.3-0.5q", 0.05),
    None,
])
def test_divider_share_bad_runs_fail(probe):
    with pytest.raises(ValueError):
        trim.divider_share(divider_run(1.0, -3.8 + 3.2j), probe)


def af_record(kappa, rho=0.14, scale=3.4):
    i2 = 2.83 + 0.155 * CODES
    ratios = 5.5 * (i2 / i2[0]) ** 0.58
    gains = 20 * np.log10(scale * (1 - kappa * (i2 - i2[0])) * (1 + rho * ratios))
    return i2, gains, ratios


@pytest.mark.parametrize("kappa", [0.03, 0.012, 0.0, -0.02])
def test_af_slope_known_answer(kappa):
    i2, gains, ratios = af_record(kappa)
    assert trim.af_slope(i2, gains, ratios, 0.14) == pytest.approx(kappa, abs=1e-9)
    assert trim.af_slope(i2, gains - 3.0, ratios, 0.14) == pytest.approx(kappa, abs=1e-9)


def test_af_slope_needs_the_right_rho():
    # A rho twice too large leaves part of the ratio's rise in af, which then seems to fall faster
    i2, gains, ratios = af_record(0.03)
    assert trim.af_slope(i2, gains, ratios, 0.28) > 0.03 + 0.02
    assert trim.af_slope(i2, gains, ratios, 0.07) < 0.03 - 0.02


def test_af_slope_of_a_rising_af_gives_no_constants():
    i2, gains, ratios = af_record(-0.02)
    kappa = trim.af_slope(i2, gains, ratios, 0.14)
    with pytest.raises(ValueError, match="kappa"):
        dataclasses.replace(TRUE, kappa=kappa)


@pytest.mark.parametrize("column, index, value", [(0, 4, math.nan), (1, 9, math.inf), (2, 0, "7.1x"),
                                                  (2, 3, -5.0), (0, 6, 2.0)])
def test_af_slope_bad_input_fails(column, index, value):
    columns = [list(values) for values in af_record(0.03)]
    columns[column][index] = value
    with pytest.raises(ValueError):
        trim.af_slope(*columns, 0.14)
    with pytest.raises(ValueError):
        trim.af_slope(*(values[:15] for values in af_record(0.03)), 0.14)
    with pytest.raises(ValueError):
        trim.af_slope(*af_record(0.03), math.nan)


def test_supply_share():
    i2 = 2.9 + 0.16 * CODES
    supply = 5.1 + 0.165 * CODES
    assert trim.supply_share(i2, supply) == pytest.approx(0.16 / 0.165)
    with pytest.raises(ValueError):
        trim.supply_share(i2[::-1], supply)
    with pytest.raises(ValueError):
        trim.supply_share(i2, np.append(supply[:-1], math.nan))
    with pytest.raises(ValueError):
        trim.supply_share(i2[:15], supply[:15])


def test_gm_exponent():
    assert trim.gm_exponent(0.05, 0.05 * 1.8 ** 0.7, 2.9e-3, 2.9e-3 * 1.8) == pytest.approx(0.7)
    assert trim.gm_exponent(0.05 * 1.8 ** 0.5, 0.05, 2.9e-3 * 1.8, 2.9e-3) == pytest.approx(0.5)
    for args in ((0.05, 0.07, 2e-3, 2e-3), (0.05, math.nan, 2e-3, 3e-3), (0.0, 0.07, 2e-3, 3e-3)):
        with pytest.raises(ValueError):
            trim.gm_exponent(*args)
