import math

import numpy as np

DAC_CODES = 16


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
    """The code of least Mi share, to a fraction of a code: the vertex of the parabola through the least
    integer code and its neighbours, or the end code where the least share sits at an end."""
    try:
        codes = np.asarray(codes, dtype=float)
        shares = np.asarray(shares, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("codes or shares are missing or not numeric") from None
    if codes.ndim != 1 or codes.size < 3 or codes.shape != shares.shape:
        raise ValueError("codes and shares must be lists of equal length, three or more")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(shares))) or np.any(shares < 0):
        raise ValueError("codes and shares must be finite, and shares not negative")
    if np.any(np.diff(codes) != 1):
        raise ValueError("codes must be consecutive integers in increasing order")
    index = int(np.argmin(shares))
    if index in (0, codes.size - 1):
        return float(codes[index])
    below, here, above = shares[index - 1:index + 2]
    curvature = below - 2 * here + above
    if curvature <= 0:
        return float(codes[index])
    return float(codes[index] + 0.5 * (below - above) / curvature)


def code_error(least_share_code, predicted):
    least = _real("least_share_code", least_share_code)
    predicted = _real("predicted", predicted)
    if not 0 <= least <= DAC_CODES - 1:
        raise ValueError(f"least-share code {least} is outside the DAC range")
    error = abs(least - predicted)

    # A null off the trim range is a range failure, so it costs a full DAC span
    if not 0 <= predicted <= DAC_CODES - 1:
        error += DAC_CODES
    return error
