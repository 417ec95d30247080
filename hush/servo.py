import math
from pathlib import Path

import numpy as np


def read_wave(path):
    """(time, volts) from an ngspice wrdata file of one vector with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) != 2 or names[0] != "time":
        raise ValueError(f"{path}: header {lines[0]!r} is not time and one vector")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise ValueError(f"{path} holds a field that is not a number") from None
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 10:
        raise ValueError(f"{path} is not two columns of at least ten rows")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds non-finite values")
    time, volts = table[:, 0], table[:, 1]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not rise")
    return time, volts


def _window(time, volts, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points between {start:g} and {stop:g} s")
    return time[inside], volts[inside]


def _level(time, volts, start, stop):
    """Time average over a window, by the trapezoid rule on the simulator's own points."""
    span, values = _window(time, volts, start, stop)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(span)) / (span[-1] - span[0]))


def drift(time, volts, start, stop):
    """Greatest less least level over a window."""
    values = _window(time, volts, start, stop)[1]
    return float(values.max() - values.min())


def settling_time(time, volts, start, window, band):
    """Time from start until volts stay within band of their level over window (start, stop).

    The level must itself hold within band over the window, or the wave has not settled and the time is
    refused.
    """
    if not (math.isfinite(band) and band > 0):
        raise ValueError(f"band {band!r} must be positive")
    begin, end = window
    if not start < begin < end:
        raise ValueError("the level's window must follow the start")
    if drift(time, volts, begin, end) > band:
        raise ValueError(f"the level moves by more than {band:g} V between {begin:g} and {end:g} s")
    level = _level(time, volts, begin, end)
    error = np.abs(volts - level) - band
    after = (time >= start) & (time <= end)
    outside = np.nonzero(after & (error > 0))[0]
    if outside.size == 0:
        return 0.0

    # Crossing into the band after the last point outside it, by linear interpolation
    last = outside[-1]
    fraction = error[last] / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def step_figures(time, volts, kick, before, after, peak_within):
    """(jump, swing past, residue) of the response to a step at kick, the last two in percent of the jump.

    The jump is the peak less the level before the step, and the swing past is how far the wave goes beyond the
    level after it, on the far side from the peak, once the peak has passed.
    """
    start = _level(time, volts, *before)
    end = _level(time, volts, *after)
    reach = (time >= kick) & (time <= kick + peak_within)
    if np.count_nonzero(reach) < 2:
        raise ValueError("fewer than two points in the peak's window")
    index = np.nonzero(reach)[0]
    peak_index = index[np.argmax(np.abs(volts[index] - start))]
    jump = volts[peak_index] - start
    if abs(jump) < 1e-6:
        raise ValueError(f"the step moves the wave by {jump:g} V only")
    tail = volts[peak_index:][time[peak_index:] <= after[1]]
    beyond = (end - tail.min()) if jump > 0 else (tail.max() - end)
    return float(jump), float(100 * max(beyond, 0.0) / abs(jump)), float(100 * (end - start) / jump)


def worst(values):
    """The largest of a figure over the codes."""
    numbers = [float(value) for value in values]
    if not numbers or not all(math.isfinite(number) for number in numbers):
        raise ValueError(f"no finite figures to take the worst of: {values!r}")
    return max(numbers)
