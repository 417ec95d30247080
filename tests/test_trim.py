import dataclasses
import math

import numpy as np
import pytest

from hush import trim

CODES = np.arange(16)
TRUE = trim.Constants(target=7.4, rho=0.18, i2_code0_ma=2.9, beta=0.97, exponent=0.68, kappa=0.03)
# Supply steps a little unequal, as a DAC's are
STEPS = 0.163 + 0.002 * np.sin(CODES[1:])
SUPPLIES = 5.1 + np.concatenate([[0.0], np.cumsum(STEPS)])
GY = 4.0


def currents(constants=TRUE):
    return constants.i2_code0_ma + constants.beta * (SUPPLIES - SUPPLIES[0])


def current_at(code, constants=TRUE):
    """I2 at a fractional code, linear between codes and along the end steps beyond them."""
    i2 = currents(constants)
    index = min(max(int(math.floor(code)), 0), 14)
    return i2[index] + (code - index) * (i2[index + 1] - i2[index])


def ratio0_for(null, constants=TRUE):
    return constants.target / (current_at(null, constants) / constants.i2_code0_ma) ** constants.exponent


def record(null, constants=TRUE, scale=1.0):
    """Tester rows made from G = Gy (1 - kappa (I2 - I2(0))) (1 + rho r(code)) with the null at the given
    code; scale multiplies gm2/gm3 at every code, which changes the gain slope alone."""
    i2 = currents(constants)
    ratios = scale * ratio0_for(null, constants) * (i2 / i2[0]) ** constants.exponent
    af = 1 - constants.kappa * (i2 - i2[0])
    gains = 20 * np.log10(GY * af * (1 + constants.rho * ratios))
    return [(int(code), float(gain), float(supply)) for code, gain, supply in zip(CODES, gains, SUPPLIES)]


def null_of(ratio0, constants=TRUE):
    """Fractional code where ratio0 (I2/I2(0))^n meets the target, by interpolation of the supply current."""
    wanted = constants.i2_code0_ma * (constants.target / ratio0) ** (1 / constants.exponent)
    supply = SUPPLIES[0] + (wanted - constants.i2_code0_ma) / constants.beta
    assert SUPPLIES[0] <= supply <= SUPPLIES[-1]
    return float(np.interp(supply, SUPPLIES, CODES))


# KNOWN ANSWERS

@pytest.mark.parametrize("null, code", [(0.0, 0), (15.0, 15), (7.3, 7), (3.0, 3), (11.8, 12)])
def test_null_inside_the_range(null, code):
    result = trim.pick(record(null), TRUE)
    assert result.code == code
    assert result.fraction == pytest.approx(null, abs=1e-6)
    assert result.gy == pytest.approx(GY, rel=1e-9)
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


# AF TERM

@pytest.mark.parametrize("null, code, unaware", [(3.0, 3, 15), (7.3, 7, 15), (11.8, 12, 15)])
def test_pick_lands_only_with_kappa(null, code, unaware):
    # af falls 6 % over the codes here, which a fit without the af term reads as a small gm2/gm3
    assert trim.pick(record(null), TRUE).code == code
    ignored = trim.pick(record(null), dataclasses.replace(TRUE, kappa=0.0))
    assert ignored.code == unaware
    assert ignored.fraction > 40
    assert ignored.ratio0 < 0.55 * ratio0_for(null)


@pytest.mark.parametrize("kappa, code, low, high", [(0.06, 0, -13.5, -11.0), (0.015, 15, 25.0, 27.5),
                                                     (0.033, 4, 4.0, 5.0), (0.027, 10, 10.0, 11.0)])
def test_kappa_error_moves_the_pick(kappa, code, low, high):
    # With the null at 7.3, kappa 10 % off moves the pick by about 3 codes, and a factor of 2 runs it off the range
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

# With the null at 7.3, one code is about 2.6 % of gm2/gm3. The fit takes gm2/gm3 at code 0 from the gain
# slope over the intercept, so an error in the span of the gm law moves the pick far: these bands state how far.
@pytest.mark.parametrize("change, code, low, high", [
    (dict(i2_code0_ma=1.2 * TRUE.i2_code0_ma), 0, -5.5, -3.5),
    (dict(i2_code0_ma=0.8 * TRUE.i2_code0_ma), 15, 20.0, 22.0),
    (dict(exponent=TRUE.exponent + 0.1), 15, 18.0, 20.0),
    (dict(exponent=TRUE.exponent - 0.1), 0, -7.0, -4.5),
    (dict(i2_code0_ma=1.01 * TRUE.i2_code0_ma), 7, 6.3, 7.3),
    (dict(i2_code0_ma=0.99 * TRUE.i2_code0_ma), 8, 7.3, 8.3),
    (dict(exponent=TRUE.exponent + 0.005), 8, 7.3, 8.3),
    (dict(exponent=TRUE.exponent - 0.005), 7, 6.3, 7.3),
])
def test_sensitivity_to_the_gm_law(change, code, low, high):
    result = trim.pick(record(7.3), dataclasses.replace(TRUE, **change))
    assert result.code == code
    assert low < result.fraction < high


@pytest.mark.parametrize("factor, code", [(1.2, 15), (0.8, 0), (1.02, 8), (0.97, 6)])
def test_rho_error_scales_the_fitted_ratio(factor, code):
    # rho enters only as Ga = rho Gy, so gm2/gm3 at code 0 comes out divided by the factor
    result = trim.pick(record(7.3), dataclasses.replace(TRUE, rho=factor * TRUE.rho))
    assert result.ratio0 == pytest.approx(ratio0_for(7.3) / factor, rel=1e-9)
    assert result.gy == pytest.approx(GY, rel=1e-9)
    assert result.code == code
    if factor in (1.02, 0.97):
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

@pytest.mark.parametrize("change", [dict(rho=0.0), dict(target=-7.0), dict(exponent=math.nan),
                                    dict(i2_code0_ma=math.inf), dict(beta=1.2), dict(beta=None)])
def test_bad_constants_fail(change):
    with pytest.raises(ValueError):
        dataclasses.replace(TRUE, **change)


def test_constants_from_terms():
    constants = trim.constants_from_terms(s=0.2, a=4.0, k3=0.9, k3_null=0.85, avc=8.0, i2_code0_ma=2.9, beta=0.97,
                                          exponent=0.7, kappa=0.03)
    assert constants.target == pytest.approx(6.8)
    assert constants.rho == pytest.approx(0.2 / 3.6)
    assert constants.kappa == 0.03
    for change in (dict(a=-4.0), dict(k3_null=0.0), dict(kappa=-0.03), dict(beta=1.2)):
        arguments = dict(s=0.2, a=4.0, k3=0.9, k3_null=0.85, avc=8.0, i2_code0_ma=2.9, beta=0.97, exponent=0.7,
                         kappa=0.03)
        with pytest.raises(ValueError):
            trim.constants_from_terms(**{**arguments, **change})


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
