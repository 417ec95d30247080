import math
import re
import sys
from fractions import Fraction

import numpy as np

TONES_HZ = (1.00e9, 1.02e9)
TONE_DBM = -30.0  # available power per tone
SOURCE_OHMS = 50.0
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?|[+-]?(nan|inf)", re.IGNORECASE)
FILE_NAME = re.compile(r"twotone_code(\d+)\.txt")

# Powers are available powers from a 50 ohm source, P = Vs^2 / (8 * 50) with Vs the
# EMF amplitude, so -30 dBm per tone is a 20 mV EMF amplitude.
TONE_EMF_VOLTS = math.sqrt(8.0 * SOURCE_OHMS * 1e-3 * 10.0 ** (TONE_DBM / 10.0))


def _common_period(freqs):
    fractions = [Fraction(f).limit_denominator(1000) for f in freqs]
    denominator = math.lcm(*(f.denominator for f in fractions))
    numerator = math.gcd(*(int(f * denominator) for f in fractions))
    return denominator / numerator


def amplitudes(time, values, freqs):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if time.ndim != 1 or values.shape != time.shape or time.size < 2:
        raise ValueError("time and values must be 1-D records of equal length, at least 2 samples")
    if freqs.ndim != 1 or freqs.size == 0:
        raise ValueError("no frequencies given")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values)) and np.all(np.isfinite(freqs))):
        raise ValueError("record or frequencies hold non-finite values")

    # Uniform grid
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (time.size - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise ValueError("time steps are not uniform (run linearize before wrdata)")
    if np.any(freqs <= 0) or np.any(freqs >= 0.5 / step):
        raise ValueError(f"frequencies must lie between 0 and the Nyquist frequency {0.5 / step:g} Hz")

    # Longest whole number of common periods at the end of the record
    period = _common_period(freqs)
    for count in range(int(time.size * step / period + 1e-6), 0, -1):
        samples = count * period / step
        if abs(samples - round(samples)) < 1e-3 and round(samples) <= time.size:
            break
    else:
        raise ValueError(f"record of {time.size * step:g} s holds no whole common period of {period:g} s "
                         "on the sample grid")
    samples = round(samples)

    window = values[-samples:]
    phase = np.exp(-2j * np.pi * np.outer(freqs, time[-samples:] - time[-samples]))
    return 2.0 * np.abs(phase @ window) / samples


def iip3_dbm(p_in_dbm, fundamental, im3):
    # Mean of the fundamentals against the larger (worse) IM3 tone
    fundamental = np.atleast_1d(np.asarray(fundamental, dtype=float))
    im3 = np.atleast_1d(np.asarray(im3, dtype=float))
    if fundamental.size == 0 or im3.size == 0:
        raise ValueError("fundamental or IM3 amplitudes are missing")
    for name, levels in (("fundamental", fundamental), ("IM3", im3)):
        if not np.all(np.isfinite(levels)) or np.any(levels <= 0):
            raise ValueError(f"{name} amplitudes must be finite and positive, got {levels}")
    try:
        p_in = float(p_in_dbm)
    except (TypeError, ValueError):
        p_in = math.nan
    if not math.isfinite(p_in):
        raise ValueError(f"input power is missing or not finite: {p_in_dbm!r}")
    return p_in + 10.0 * math.log10(np.mean(fundamental) / np.max(im3))


def _read(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if lines and not NUMBER.fullmatch(lines[0][0]):
        lines = lines[1:]  # header from set wr_vecnames
    if not lines:
        raise ValueError("no samples")
    try:
        table = np.array(lines, dtype=float)
    except ValueError:
        raise ValueError("garbled or ragged columns") from None
    if table.ndim != 2 or table.shape[1] != 2:
        raise ValueError("expected two columns (time and one vector)")
    return table[:, 0], table[:, 1]


def main(argv=None):
    files = sys.argv[1:] if argv is None else list(argv)
    if not files:
        print("usage: python3 -m hush.twotone twotone_code<N>.txt ...", file=sys.stderr)
        return 2
    f1, f2 = TONES_HZ
    results = {}
    for path in files:
        try:
            match = FILE_NAME.fullmatch(path.replace("\\", "/").rpartition("/")[2])
            if not match:
                raise ValueError("name does not follow twotone_code<N>.txt")
            code = int(match.group(1))
            if code in results:
                raise ValueError(f"code {code} given twice")
            levels = amplitudes(*_read(path), (f1, f2, 2 * f1 - f2, 2 * f2 - f1))
            results[code] = iip3_dbm(TONE_DBM, levels[:2], levels[2:])
        except (OSError, ValueError) as error:
            print(f"{path}: {error}", file=sys.stderr)
            return 1
    for code, value in results.items():
        print(f"iip3_code{code}_dbm = {value:.3f}")
    print(f"iip3_dbm = {min(results.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
