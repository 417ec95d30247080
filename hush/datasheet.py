import math
import re
from pathlib import Path

import numpy as np

from . import figures, noise, stability

CODES = range(16)
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def printed(path):
    """Every 'name = number' line of a run's log, by name; a name printed twice must keep its value."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, word = match.group(1).lower(), match.group(2)
        try:
            value = float(word)
        except ValueError:
            continue
        if not math.isfinite(value):
            raise ValueError(f"{path}: {name} = {word} is not a finite number")
        if name in found and found[name] != value:
            raise ValueError(f"{path}: {name} printed as {found[name]:g} and {value:g}")
        found[name] = value
    return found


def value(found, name):
    if name not in found:
        raise ValueError(f"the run printed no {name}")
    return found[name]


def picked_code(found):
    """The code that the trim procedure picked, as the trim bench prints it."""
    code = value(found, "picked_code")
    if code != int(code) or int(code) not in CODES:
        raise ValueError(f"picked_code = {code:g} is not a trim code")
    return int(code)


def port_level(found, most_na=100.0):
    """rf_out's DC level from a touchstone run, whose port 2 must carry at most most_na of DC current."""
    level = value(found, "rf_out_level")
    current = value(found, "port2_dc_na")
    if abs(current) > most_na:
        raise ValueError(f"port 2 carries {current:g} nA at DC, so rf_out was not held at its own level")
    return level


def by_code(found, pattern):
    """{code: figure} of the names that pattern gives for codes 0 to 15, such as 'nf_code{}_db'."""
    return figures.by_code(pattern, {code: value(found, pattern.format(code)) for code in CODES})


def least_code(figure_by_code):
    """The code where a figure is least (the worst code for K); on a tie the lower code."""
    found = figures.by_code("figure", figure_by_code)
    return min(CODES, key=lambda code: (found[code], code))


def columns(path, names):
    """Columns of an ngspice wrdata table written with wr_singlescale and wr_vecnames, frequency first."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path} holds fewer than two points")
    header = [name.lower() for name in lines[0]]
    if header[0] != "frequency":
        raise ValueError(f"{path} does not begin with a frequency column")
    wanted = ["frequency", *[name.lower() for name in names]]
    if missing := [name for name in wanted if name not in header]:
        raise ValueError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise ValueError(f"{path} line {number} has {len(words)} values, not {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path} line {number} is not numbers: {' '.join(words)}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds non-finite values")
    found = {name: table[:, header.index(name)] for name in wanted}
    if np.any(found["frequency"] <= 0) or np.any(np.diff(found["frequency"]) <= 0):
        raise ValueError(f"{path}: the frequencies do not rise")
    return found


def at(frequency, values, hertz, tolerance=1e-6):
    """A curve's value at a point of its own frequency grid; between points it fails rather than guess."""
    place = np.flatnonzero(np.abs(np.asarray(frequency) / hertz - 1) <= tolerance)
    if place.size != 1:
        raise ValueError(f"the sweep has no point at {hertz:g} Hz")
    return float(np.asarray(values)[place[0]])


def noise_figure_curve(total, source):
    """NF in dB at each frequency from the output noise density and the source resistor's share of it."""
    total, source = np.asarray(total, dtype=float), np.asarray(source, dtype=float)
    if total.shape != source.shape or total.ndim != 1 or total.size == 0:
        raise ValueError("the noise densities are not two curves of one length")
    return np.array([noise.noise_figure_db(one, other) for one, other in zip(total, source)])


def touchstone(path, start_hz, stop_hz):
    """A two-port Touchstone file on 50 ohm that spans start_hz to stop_hz within half a point of a decade grid."""
    network = stability.load(path)

    # two ports, finite, on 50 ohm
    stability.curves(network)
    low, high = network.f[0], network.f[-1]
    if not (math.isclose(low, start_hz, rel_tol=1e-3) and stop_hz / 1.06 <= high <= stop_hz * 1.001):
        raise ValueError(f"{path} spans {low:g} to {high:g} Hz, not {start_hz:g} to {stop_hz:g} Hz")
    return network
