import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import trim

CODES = range(16)
NODES = ("rf_in", "x", "y", "a", "g3", "rf_out")
TERMS = ("mi", "rf", "m2", "injector", "m3")
RS = 50.0
CMIXER = 300e-15
SPOT = 1e9
BOLTZMANN = 1.380649e-23
NOISE_KELVIN = 290.0

# Order of the Verilog-A model's parameters, as the model card lists them
PARAMETERS = ("i2_0", "step0", "step1", "step2", "step3", "cpad", "cin", "cx", "rf", "cfb", "gmi", "rl", "cy",
              "cf1", "cf2", "ca_0", "ca_slope", "rbias", "gm2_0", "n", "tau2", "k3", "kout", "gm3_0", "gm3_slope",
              "go_0", "go_slope", "co", "target", "noise_mi", "noise_mi_floor", "noise_rf_0", "noise_rf_slope",
              "noise_m2_0", "noise_m2_slope", "noise_inj_0", "noise_inj_slope", "noise_m3_0", "noise_m3_slope")
RBIAS = 100e3


@dataclass(frozen=True)
class Block:
    """The core's block simulations at one code. source and probe hold the complex node voltages under the 1 V
    source behind 50 ohm and under 1 A drawn from y; gm2 and gm3 are the currents into a shorted rf_out over
    v(a) and v(g3); noise holds each term's output noise power at 1 GHz (V^2/Hz)."""

    code: int
    frequencies: np.ndarray
    source: dict
    probe: dict
    gm2: np.ndarray
    gm3: np.ndarray
    i2: float
    supply: float
    gm2_dc: float
    noise: dict


@dataclass(frozen=True)
class Model:
    parameters: dict
    supply: tuple

    def i2(self, code):
        p = self.parameters
        bits = [(code >> bit) & 1 for bit in range(4)]
        return p["i2_0"] + sum(bit * p[f"step{index}"] for index, bit in enumerate(bits))


# CHECKS

def _finite(name, value):
    try:
        array = np.asarray(value, dtype=complex)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric: {value!r}") from None
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} is missing or not finite")
    return array


def _positive(name, value):
    if isinstance(value, bool) or value is None:
        raise ValueError(f"{name} is missing: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be finite and positive, got {value!r}")
    return number


def check_blocks(blocks):
    """The blocks in code order, each complete and finite, on one frequency grid that holds 1 GHz."""
    try:
        found = {block.code: block for block in blocks}
    except (TypeError, AttributeError):
        raise ValueError("the block simulations are missing or not a list of blocks") from None
    if sorted(found) != list(CODES) or len(found) != len(list(blocks)):
        raise ValueError(f"the block simulations must hold codes 0 to 15 once each, got {sorted(found)}")
    ordered = [found[code] for code in CODES]
    grid = np.asarray(ordered[0].frequencies, dtype=float)
    if grid.ndim != 1 or grid.size < 3 or not np.all(np.isfinite(grid)) or np.any(np.diff(grid) <= 0):
        raise ValueError("the frequency grid must be at least three rising, finite frequencies")
    if np.min(np.abs(grid - SPOT)) > 1e-6 * SPOT:
        raise ValueError("the frequency grid does not hold 1 GHz")
    for block in ordered:
        label = f"code {block.code}"
        if not np.array_equal(np.asarray(block.frequencies, dtype=float), grid):
            raise ValueError(f"{label}: frequency grid differs from code 0")
        for run_name in ("source", "probe"):
            run = getattr(block, run_name)
            for node in NODES:
                if not isinstance(run, dict) or node not in run:
                    raise ValueError(f"{label}: the {run_name} run has no v({node})")
                if _finite(f"{label} {run_name} v({node})", run[node]).shape != grid.shape:
                    raise ValueError(f"{label}: the {run_name} run's v({node}) does not cover the grid")
        for name in ("gm2", "gm3"):
            if _finite(f"{label} {name}", getattr(block, name)).shape != grid.shape:
                raise ValueError(f"{label}: {name} does not cover the grid")
        for name in ("i2", "supply", "gm2_dc"):
            _positive(f"{label} {name}", getattr(block, name))
        for term in TERMS:
            if not isinstance(block.noise, dict) or term not in block.noise:
                raise ValueError(f"{label}: no noise for {term}")
            value = _finite(f"{label} noise of {term}", block.noise[term]).ravel()
            if value.size != 1 or value.real[0] < 0 or value.imag[0] != 0:
                raise ValueError(f"{label}: noise of {term} is not one non-negative power")
    return ordered, grid


def spot_index(frequencies):
    return int(np.argmin(np.abs(np.asarray(frequencies) - SPOT)))


# LINEAR FITS

def _solve(rows, targets):
    """Real least squares over complex equations, each row scaled to unit size and each column to unit norm."""
    rows = np.asarray(rows, dtype=complex)
    targets = np.asarray(targets, dtype=complex)
    scale = np.maximum(np.max(np.abs(rows), axis=1), np.abs(targets))
    if np.any(scale == 0):
        raise ValueError("an equation of the fit is empty")
    rows, targets = rows / scale[:, None], targets / scale
    design = np.vstack([rows.real, rows.imag])
    wanted = np.concatenate([targets.real, targets.imag])
    norms = np.linalg.norm(design, axis=0)
    if np.any(norms == 0):
        raise ValueError("a term of the fit has no data")
    solution, _, rank, _ = np.linalg.lstsq(design / norms, wanted, rcond=None)
    if rank < design.shape[1]:
        raise ValueError("the fit cannot separate its terms")
    return solution / norms


def fit_dac(codes, currents):
    """I2 at code 0 and the step of each bit, least squares through I2 at every code."""
    bits = np.array([[1.0] + [float((code >> bit) & 1) for bit in range(4)] for code in codes])
    solution, *_ = np.linalg.lstsq(bits, np.asarray(currents, dtype=float), rcond=None)
    return solution


def fit_network(blocks, grid, rf, cf1, cf2):
    """cpad, cin, cx, cfb, gmi, rl and cy from Kirchhoff's law at rf_in, x and y, under the source and under the
    test current at y. The source alone drives y nearly as -A v(x) and cannot tell gmi from 1/RL."""
    rows, targets = [], []
    omega = 2j * math.pi * grid
    for block in blocks:
        for run, drive, drawn in ((block.source, 1.0, 0.0), (block.probe, 0.0, 1.0)):
            nodes = (np.asarray(run[node], dtype=complex) for node in ("rf_in", "x", "y", "a"))
            for w, vin, vx, vy, va in zip(omega, *nodes):
                # unknowns: cpad, cin, cx, cfb, gmi, 1/rl, cy
                rows.append([w * vin, w * (vin - vx), 0, 0, 0, 0, 0])
                targets.append((drive - vin) / RS)
                rows.append([0, w * (vx - vin), w * vx, w * (vx - vy), 0, 0, 0])
                targets.append(-(vx - vy) / rf - w * cf2 * (vx - va))
                rows.append([0, 0, 0, w * (vy - vx), vx, vy, w * vy])
                targets.append(-(vy - vx) / rf - w * cf1 * (vy - va) - drawn)
    cpad, cin, cx, cfb, gmi, gl, cy = _solve(rows, targets)
    if gl <= 0 or gmi <= 0 or cin <= 0:
        raise ValueError(f"the matching stage fits to gmi {gmi:.4g} S, 1/RL {gl:.4g} S, Cin {cin:.4g} F")
    return dict(cpad=max(cpad, 0.0), cin=cin, cx=max(cx, 0.0), cfb=cfb, gmi=gmi, rl=1 / gl, cy=max(cy, 0.0))


def divider_load(block, spot, cf1, cf2):
    """Ca from s = (Cf2 - A Cf1)/(Cf1 + Cf2 + Ca) at 1 GHz under the source, with A and s as complex ratios."""
    vx, vy, va = (complex(block.source[node][spot]) for node in ("x", "y", "a"))
    ca = abs(cf2 + cf1 * vy / vx) / abs(va / vx) - cf1 - cf2
    if ca < 0:
        raise ValueError(f"code {block.code}: s = {abs(va / vx):.4g} asks for a negative Ca")
    return ca


def fit_follower(blocks):
    """k3 and kout in v(g3) = k3 v(y) + kout v(rf_out) under the source."""
    rows, targets = [], []
    for block in blocks:
        rows.extend(np.column_stack([block.source["y"], block.source["rf_out"]]))
        targets.extend(block.source["g3"])
    k3, kout = _solve(rows, targets)
    if k3 <= 0:
        raise ValueError(f"k3 fits to {k3:.4g}")
    return k3, kout


def fit_m2(block, grid):
    """gm2 and its pole from -1/gm2_eff = 1/gm2 + j w tau2/gm2."""
    inverse = -1 / np.asarray(block.gm2, dtype=complex)
    omega = 2j * math.pi * grid
    conductance, lag = _solve(np.column_stack([np.ones_like(omega), omega]), inverse)
    if conductance <= 0:
        raise ValueError(f"code {block.code}: M2 drives rf_out the wrong way (gm2_eff {block.gm2[0]:.4g})")
    return 1 / conductance, lag / conductance


def fit_output(block, grid):
    """go and co from rf_out's admittance: the short-circuit currents of both paths over v(rf_out), less the
    mixer."""
    run = block.source
    current = np.asarray(block.gm2) * run["a"] + np.asarray(block.gm3) * run["g3"]
    omega = 2j * math.pi * grid
    admittance = current / run["rf_out"] - omega * CMIXER
    go, co = _solve(np.column_stack([np.ones_like(omega), omega]), admittance)
    if go <= 0:
        raise ValueError(f"code {block.code}: the conductance at rf_out fits to {go:.4g} S")
    return go, co


def fit_line(x, y):
    slope, intercept = np.polyfit(np.asarray(x, dtype=float), np.asarray(y, dtype=float), 1)
    return float(intercept), float(slope)


def fit_law(currents, values):
    """value(0) and n of value = value(0) (I/I(0))^n, a straight line in logarithms through every code."""
    currents, values = np.asarray(currents, dtype=float), np.asarray(values, dtype=float)
    if np.any(values <= 0) or np.any(currents <= 0):
        raise ValueError("a power law needs positive currents and values")
    intercept, slope = fit_line(np.log(currents / currents[0]), np.log(values))
    return math.exp(intercept), slope


def fit_noise_mi(ratios, powers, target):
    """noise_mi and its floor in noise_mi (r - target)^2 + floor; a negative floor is dropped."""
    distance = (np.asarray(ratios, dtype=float) - target) ** 2
    powers = np.asarray(powers, dtype=float)
    (slope, floor), *_ = np.linalg.lstsq(np.column_stack([distance, np.ones_like(distance)]), powers, rcond=None)
    if floor < 0:
        slope, floor = float(distance @ powers / (distance @ distance)), 0.0
    if slope < 0:
        raise ValueError("Mi's output noise falls away from the null")
    return float(slope), float(floor)


# FIT

def fit(blocks, rf, cf1, cf2):
    """The model's parameters from the block simulations and the divider's and Rf's drawn values."""
    rf, cf1, cf2 = (_positive(name, value) for name, value in (("Rf", rf), ("Cf1", cf1), ("Cf2", cf2)))
    blocks, grid = check_blocks(blocks)
    spot = spot_index(grid)
    p = dict(rf=rf, cf1=cf1, cf2=cf2, rbias=RBIAS)

    # DAC
    codes = [block.code for block in blocks]
    p["i2_0"], p["step0"], p["step1"], p["step2"], p["step3"] = fit_dac(codes, [block.i2 for block in blocks])
    if p["i2_0"] <= 0:
        raise ValueError(f"I2 at code 0 fits to {p['i2_0']:.4g} A")

    # MATCHING STAGE AND DIVIDER
    p.update(fit_network(blocks, grid, rf, cf1, cf2))
    model = Model(p, ())
    rise = np.array([model.i2(code) - p["i2_0"] for code in codes])
    p["ca_0"], p["ca_slope"] = fit_line(rise, [divider_load(block, spot, cf1, cf2) for block in blocks])
    p["k3"], p["kout"] = fit_follower(blocks)

    # CANCELLING STAGE
    m2 = [fit_m2(block, grid) for block in blocks]
    p["gm2_0"], p["n"] = fit_law(rise + p["i2_0"], [gm for gm, _ in m2])
    p["tau2"] = max(float(np.mean([lag for _, lag in m2])), 0.0)
    gm3 = [float(np.mean(np.asarray(block.gm3).real)) for block in blocks]
    p["gm3_0"], p["gm3_slope"] = fit_line(rise, gm3)
    output = [fit_output(block, grid) for block in blocks]
    p["go_0"], p["go_slope"] = fit_line(rise, [go for go, _ in output])
    p["co"] = max(float(np.mean([co for _, co in output])), 0.0)

    # The null ratio k3 Avc* is v(g3)/v(a) under the test current at y
    p["target"] = float(np.mean([abs(block.probe["g3"][spot] / block.probe["a"][spot]) for block in blocks]))

    # OUTPUT NOISE
    # Each term's output power at 1 GHz becomes a current into rf_out through the model's own impedance there
    for name in ("noise_mi", "noise_mi_floor", "noise_rf_0", "noise_rf_slope", "noise_m2_0", "noise_m2_slope",
                 "noise_inj_0", "noise_inj_slope", "noise_m3_0", "noise_m3_slope"):
        p[name] = 0.0
    model = Model(p, ())
    impedance = np.array([abs(transfer(model, code, SPOT)["out_out"]) ** 2 for code in codes])
    currents = {term: np.array([block.noise[term] for block in blocks]) / impedance for term in TERMS}
    p["noise_mi"], p["noise_mi_floor"] = fit_noise_mi([ratio(model, code) for code in codes], currents["mi"],
                                                      p["target"])
    for term, name in (("rf", "noise_rf"), ("m2", "noise_m2"), ("injector", "noise_inj"), ("m3", "noise_m3")):
        p[f"{name}_0"], p[f"{name}_slope"] = fit_line(rise, currents[term])
    missing = [name for name in PARAMETERS if name not in p or not math.isfinite(p[name])]
    if missing:
        raise ValueError(f"the fit left {', '.join(missing)} without a finite value")
    return Model({name: float(p[name]) for name in PARAMETERS}, tuple(block.supply for block in blocks))


# MODEL EQUATIONS
# The same circuit as model/rajah_hush.va, solved by its nodes rf_in, x, y, a, c2 and rf_out with the source's
# 50 ohm and the 300 fF mixer

def gains(model, code):
    p = model.parameters
    rise = model.i2(code) - p["i2_0"]
    gm2 = p["gm2_0"] * (model.i2(code) / p["i2_0"]) ** p["n"]
    gm3 = p["gm3_0"] + p["gm3_slope"] * rise
    go = p["go_0"] + p["go_slope"] * rise
    ca = p["ca_0"] + p["ca_slope"] * rise
    return gm2, gm3, go, ca, rise


def ratio(model, code):
    gm2, gm3 = gains(model, code)[:2]
    return gm2 / gm3


def _matrix(model, code, frequency):
    p = model.parameters
    gm2, gm3, go, ca, _ = gains(model, code)
    w = 2j * math.pi * frequency
    feedback = 1 / p["rf"] + w * p["cfb"]
    matrix = np.zeros((6, 6), dtype=complex)
    rf_in, x, y, a, c2, out = range(6)
    matrix[rf_in, rf_in] = 1 / RS + w * (p["cpad"] + p["cin"])
    matrix[rf_in, x] = matrix[x, rf_in] = -w * p["cin"]
    matrix[x, x] = w * (p["cin"] + p["cx"] + p["cf2"]) + feedback
    matrix[x, y] = -feedback
    matrix[x, a] = matrix[a, x] = -w * p["cf2"]
    matrix[y, y] = feedback + 1 / p["rl"] + w * (p["cy"] + p["cf1"])
    matrix[y, x] = -feedback + p["gmi"]
    matrix[y, a] = matrix[a, y] = -w * p["cf1"]
    matrix[a, a] = 1 / p["rbias"] + w * (p["cf1"] + p["cf2"] + ca)
    matrix[c2, c2] = 1 + w * p["tau2"]
    matrix[c2, a] = -1
    matrix[out, out] = go + w * (p["co"] + CMIXER) - gm3 * p["kout"]
    matrix[out, c2] = gm2
    matrix[out, y] = -gm3 * p["k3"]
    return matrix


def node_voltages(model, code, frequency, source=1.0, drawn=0.0):
    """Node voltages with the source at its voltage behind 50 ohm and a current drawn from y, with v(g3)."""
    injected = np.array([source / RS, 0, -drawn, 0, 0, 0], dtype=complex)
    voltages = np.linalg.solve(_matrix(model, code, frequency), injected)
    found = dict(zip(("rf_in", "x", "y", "a", "c2", "rf_out"), voltages))
    found["g3"] = model.parameters["k3"] * found["y"] + model.parameters["kout"] * found["rf_out"]
    return found


def transfer(model, code, frequency):
    """Node voltages under 1 V behind 50 ohm, and the impedances from rf_in and rf_out to rf_out."""
    inverse = np.linalg.inv(_matrix(model, code, frequency))
    found = dict(zip(("rf_in", "x", "y", "a", "c2", "rf_out"), inverse[:, 0] / RS))
    found.update(in_out=inverse[5, 0], out_out=inverse[5, 5])
    return found


def noise_powers(model, code):
    """Output noise power at 1 GHz (V^2/Hz) of each term and of the source at 290 K."""
    p = model.parameters
    r = ratio(model, code)
    rise = gains(model, code)[-1]
    solved = transfer(model, code, SPOT)
    currents = dict(mi=p["noise_mi"] * (r - p["target"]) ** 2 + p["noise_mi_floor"],
                    rf=p["noise_rf_0"] + p["noise_rf_slope"] * rise,
                    m2=p["noise_m2_0"] + p["noise_m2_slope"] * rise,
                    injector=p["noise_inj_0"] + p["noise_inj_slope"] * rise,
                    m3=p["noise_m3_0"] + p["noise_m3_slope"] * rise)
    powers = {term: max(value, 0.0) * abs(solved["out_out"]) ** 2 for term, value in currents.items()}
    powers["source"] = 4 * BOLTZMANN * NOISE_KELVIN / RS * abs(solved["in_out"]) ** 2
    return powers


def figures(model, code, frequencies=(SPOT,)):
    """S21 and S11 (complex) over the frequencies, and NF at 1 GHz (dB)."""
    s21, s11 = [], []
    for frequency in frequencies:
        solved = transfer(model, code, frequency)
        current = (1 - solved["rf_in"]) / RS
        impedance = solved["rf_in"] / current
        s21.append(2 * solved["rf_out"])
        s11.append((impedance - RS) / (impedance + RS))
    powers = noise_powers(model, code)
    nf = 10 * math.log10(sum(powers.values()) / powers["source"])
    return np.array(s21), np.array(s11), nf


# COMPARISON

def db(values):
    values = _finite("a transfer", values)
    if np.any(values == 0):
        raise ValueError("a transfer is zero and has no level in dB")
    return 20 * np.log10(np.abs(values))


def largest_difference(model_values, core_values):
    """Largest |a - b| over matched values, both finite."""
    first, second = _finite("the model's figures", model_values), _finite("the core's figures", core_values)
    if first.shape != second.shape:
        raise ValueError(f"the model gives {first.shape} figures and the core {second.shape}")
    return float(np.max(np.abs(first.real - second.real)))


def least_step(values):
    """The least step between adjacent codes over the mean step, from a value at each code in code order."""
    array = np.asarray([_positive(f"value at code {index}", value) for index, value in enumerate(values)])
    if array.size != len(CODES):
        raise ValueError(f"need one value a code, got {array.size}")
    mean = (array[-1] - array[0]) / (array.size - 1)
    if mean <= 0:
        raise ValueError("the value does not rise from code 0 to code 15")
    return float(np.min(np.diff(array)) / mean)


# PARAMETER FILE

def save(model, path, **notes):
    record = dict(parameters=model.parameters, supply=list(model.supply), **notes)
    Path(path).write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")


def load(path):
    try:
        record = json.loads(Path(path).read_text())
        parameters, supply = record["parameters"], record["supply"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: not a parameter file of the model ({error})") from None
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    values = {}
    for name in PARAMETERS:
        value = _finite(f"{path}: {name}", parameters[name]).ravel()
        if value.size != 1 or value.imag[0] != 0:
            raise ValueError(f"{path}: {name} is not one real number")
        values[name] = float(value.real[0])
    currents = [_positive(f"{path}: supply at code {code}", value) for code, value in enumerate(supply)]
    if len(currents) != len(CODES):
        raise ValueError(f"{path}: need the supply current at 16 codes")
    return Model(values, tuple(currents))


def model_card(model, name="hush"):
    """An ngspice .model line for the compiled model; the code follows the deck's parameter code."""
    values = " ".join(f"{key}={model.parameters[key]:.9g}" for key in PARAMETERS)
    return f".model {name} rajah_hush code={{code}} {values}"


# MODEL DIES

def spread(models):
    """Mean parameter vector, with the supply currents, and each sample's deviation from it."""
    if len(models) < 2:
        raise ValueError("the spread needs at least two samples")
    vectors = np.array([[model.parameters[name] for name in PARAMETERS] + list(model.supply) for model in models])
    if not np.all(np.isfinite(vectors)):
        raise ValueError("a sample holds a value that is not finite")
    mean = vectors.mean(axis=0)
    return mean, vectors - mean


def dies(models, count, seed):
    """count model dies whose parameters spread with the samples' covariance: the mean plus random mixtures of
    the samples' deviations."""
    mean, deviations = spread(models)
    generator = np.random.default_rng(seed)
    weights = generator.standard_normal((count, len(deviations))) / math.sqrt(len(deviations) - 1)
    made = []
    for vector in mean + weights @ deviations:
        parameters = dict(zip(PARAMETERS, (float(value) for value in vector[:len(PARAMETERS)])))
        made.append(Model(parameters, tuple(float(value) for value in vector[len(PARAMETERS):])))
    return made


def trim_die(model):
    """(picked code, best code, NF at the pick above NF at the best, dB) for one die."""
    record, noise = [], []
    for code in CODES:
        s21, _, nf = figures(model, code)
        record.append((code, float(db(s21)[0]), model.supply[code] * 1e3))
        noise.append(nf)
    picked = trim.pick(record).code
    best = int(np.argmin(noise))
    return picked, best, noise[picked] - noise[best]
