import math

import numpy as np

DAC_CODES = 16


class NoVertex(ValueError):
    """The share over the codes is flat or falling where it is least, so no code of least share can be found."""


def _real(name, value, minimum=None):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is missing or not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    if minimum is not None and number < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {number}")
    return number


def k3(c3, cg3):
    c3 = _real("c3", c3, 0.0)
    cg3 = _real("cg3", cg3, 0.0)
    if c3 + cg3 <= 0:
        raise ValueError("c3 + cg3 must be positive")
    return c3 / (c3 + cg3)


def avc(rs, rf, cf1, cf2, ca):
    rs = _real("rs", rs, 0.0)
    rf = _real("rf", rf, 0.0)
    cf1 = _real("cf1", cf1, 0.0)
    cf2 = _real("cf2", cf2, 0.0)
    ca = _real("ca", ca, 0.0)
    denominator = rs * (cf1 + cf2) + rf * cf1
    if rs + rf <= 0 or denominator <= 0:
        raise ValueError("avc is undefined for these resistors and capacitors")
    return (rs + rf) * (cf1 + cf2 + ca) / denominator


def predicted_code(codes, ratios, targets):
    arrays = []
    for name, values in (("codes", codes), ("ratios", ratios), ("targets", targets)):
        try:
            array = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise ValueError(f"{name} is missing or not numeric") from None
        if array.ndim != 1 or array.size < 2:
            raise ValueError(f"{name} must be a list of at least two values")
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{name} holds non-finite values")
        arrays.append(array)
    codes, ratios, targets = arrays
    if not codes.size == ratios.size == targets.size:
        raise ValueError("codes, ratios and targets differ in length")
    if np.any(np.diff(codes) <= 0):
        raise ValueError("codes are not in increasing order")
    difference = ratios - targets
    steps = np.diff(difference)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("ratio - target is not monotonic over the codes")

    # Bracketing segment, else the end segment on the side of the zero
    inside = np.nonzero(difference[:-1] * difference[1:] <= 0)[0]
    if inside.size:
        index = inside[0]
    elif (difference[-1] > 0) == (steps[0] > 0):
        index = 0
    else:
        index = codes.size - 2
    slope = steps[index] / (codes[index + 1] - codes[index])
    return float(codes[index] - difference[index] / slope)


def least_code(codes, shares):
    """The code of least Mi share, to a fraction of a code, at the vertex of the parabola through three
    consecutive codes: the least code and its neighbours, or the three end codes where the least share sits
    at an end. The vertex may lie outside the codes given. Codes may come in any order."""
    try:
        codes = np.asarray(codes, dtype=float)
        shares = np.asarray(shares, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("codes or shares are missing or not numeric") from None
    if codes.ndim != 1 or codes.size < 3 or codes.shape != shares.shape:
        raise ValueError("codes and shares must be lists of equal length, three or more")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(shares))) or np.any(shares < 0):
        raise ValueError("codes and shares must be finite, and shares not negative")
    order = np.argsort(codes, kind="stable")
    codes, shares = codes[order], shares[order]
    if np.any(np.diff(codes) != 1):
        raise ValueError("codes must be consecutive integers, each once")

    index = int(np.clip(np.argmin(shares), 1, codes.size - 2))
    below, here, above = shares[index - 1:index + 2]
    curvature = below - 2 * here + above

    # A flat or falling end has no vertex, and the end code would only be a clamp
    if curvature <= 1e-9 * max(below, here, above):
        raise NoVertex(f"the least share has no vertex near codes {codes[index - 1]:g} to {codes[index + 1]:g}")
    return float(codes[index] + 0.5 * (below - above) / curvature)


def code_error(least_share_code, predicted):
    least = _real("least_share_code", least_share_code)
    predicted = _real("predicted", predicted)
    error = abs(least - predicted)

    # A null off the trim range is a range failure, so it costs a full DAC span
    if not 0 <= predicted <= DAC_CODES - 1:
        error += DAC_CODES
    return error


# FIGURES OVER THE CODES

def _by_code(name, codes, values, minimum=None):
    """{code: value} from codes in any order, each a whole number given once."""
    try:
        pairs = list(zip(codes, values, strict=True))
    except (TypeError, ValueError):
        raise ValueError(f"{name}: codes and values are missing or differ in length") from None
    if len(pairs) < 2:
        raise ValueError(f"{name}: at least two codes are needed")
    table = {}
    for code, value in pairs:
        code = _real(f"{name} code", code)
        if code != round(code):
            raise ValueError(f"{name}: code {code} is not a whole number")
        if round(code) in table:
            raise ValueError(f"{name}: code {round(code)} is given twice")
        table[round(code)] = _real(f"{name} at code {round(code)}", value, minimum)
    return table


def ratio_span(codes, ratios):
    """gm2/gm3 at the top code over gm2/gm3 at code 0."""
    table = _by_code("ratio", codes, ratios, 0.0)
    top = DAC_CODES - 1
    if 0 not in table or top not in table:
        raise ValueError(f"ratio: codes 0 and {top} are both needed")
    if table[0] == 0:
        raise ValueError("ratio at code 0 is zero")
    return table[top] / table[0]


def spread_pct(codes, values):
    """Greatest less least value over the codes, in percent of their mean."""
    table = _by_code("spread", codes, values, 0.0)
    mean = sum(table.values()) / len(table)
    if mean == 0:
        raise ValueError("spread: the values average to zero")
    return 100 * (max(table.values()) - min(table.values())) / mean


def predicted_margin(predicted):
    """Codes from the unclamped predicted code to the nearer end of the DAC range, negative outside it."""
    predicted = _real("predicted", predicted)
    return min(predicted, DAC_CODES - 1 - predicted)


def least_share(codes, shares):
    """(code, share) of the least Mi share; the lower code where two are equal."""
    table = _by_code("share", codes, shares, 0.0)
    code = min(sorted(table), key=table.get)
    return code, table[code]
