import math

from . import cancellation

CODES = range(16)


def by_code(name, values):
    """A figure at every code, as a dict {code: finite number}; anything else fails."""
    if not isinstance(values, dict):
        raise ValueError(f"{name} must be a mapping of code to value")
    if sorted(values) != list(CODES):
        raise ValueError(f"{name} must hold codes 0 to 15 once each, got {sorted(values)}")
    found = {}
    for code in CODES:
        value = values[code]
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"{name} at code {code} is not a number: {value!r}") from None
        if isinstance(value, bool) or not math.isfinite(number):
            raise ValueError(f"{name} at code {code} is not a finite number: {value!r}")
        found[code] = number
    return found


def _code(code):
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise ValueError(f"{code!r} is not a trim code")
    return code


def best_code(noise_figures):
    """The code of least NF; on a tie the lower code."""
    found = by_code("NF", noise_figures)
    return min(CODES, key=lambda code: (found[code], code))


def excess_db(noise_figures, picked):
    found = by_code("NF", noise_figures)
    return found[_code(picked)] - found[best_code(found)]


def least_share_code(shares):
    found = by_code("Mi share", shares)
    return cancellation.least_code(list(CODES), [found[code] for code in CODES])


def pick_distance(picked, shares):
    """Picked code less the code of least Mi share, which is taken between codes."""
    return _code(picked) - least_share_code(shares)


def band_at(band_maxima, code):
    return by_code("band NF", band_maxima)[_code(code)]


def band_worst(band_maxima):
    return max(by_code("band NF", band_maxima).values())
