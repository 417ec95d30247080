import json
import math
from dataclasses import replace

import numpy as np
import pytest

from hush import model

GRID = np.linspace(0.3e9, 2.5e9, 23)
CHOSEN = dict(i2_0=2.5e-3, step0=0.16e-3, step1=0.33e-3, step2=0.67e-3, step3=1.34e-3, cpad=0.24e-12, cin=44e-12,
              cx=0.2e-12, rf=470.0, cfb=0.08e-12, gmi=27e-3, rl=480.0, cy=0.21e-12, cf1=0.12e-12, cf2=3.6e-12,
              ca_0=0.75e-12, ca_slope=0.02e-9, rbias=model.RBIAS, gm2_0=35e-3, n=0.68, tau2=16e-12, k3=0.95,
              kout=0.03, gm3_0=5.8e-3, gm3_slope=0.16, go_0=7.5e-3, go_slope=0.6, co=0.46e-12, target=8.7,
              noise_mi=5e-24, noise_mi_floor=2e-24, noise_rf_0=9e-23, noise_rf_slope=7e-21, noise_m2_0=3.4e-22,
              noise_m2_slope=8e-20, noise_inj_0=3.6e-22, noise_inj_slope=8e-20, noise_m3_0=7e-23,
              noise_m3_slope=1e-21)
OTHER = 2.67e-3


def chosen_model(**changes):
    parameters = dict(CHOSEN, **changes)
    made = model.Model(parameters, ())
    return model.Model(parameters, tuple(OTHER + made.i2(code) for code in model.CODES))


def synthetic_blocks(truth):
    """Block data made by the model's own equations, as the core's simulations would give them."""
    p = truth.parameters
    blocks = []
    for code in model.CODES:
        gm2, gm3 = model.gains(truth, code)[:2]
        source = {node: [] for node in model.NODES}
        probe = {node: [] for node in model.NODES}
        for frequency in GRID:
            for run, drive in ((source, dict(source=1.0)), (probe, dict(source=0.0, drawn=1.0))):
                solved = model.node_voltages(truth, code, frequency, **drive)
                for node in model.NODES:
                    run[node].append(solved[node])
        powers = model.noise_powers(truth, code)
        blocks.append(model.Block(
            code=code, frequencies=GRID.copy(), source={node: np.array(values) for node, values in source.items()},
            probe={node: np.array(values) for node, values in probe.items()},
            gm2=-gm2 / (1 + 2j * math.pi * GRID * p["tau2"]), gm3=np.full(GRID.shape, gm3, dtype=complex),
            i2=truth.i2(code), supply=truth.supply[code], gm2_dc=gm2,
            noise={term: powers[term] for term in model.TERMS}))
    return blocks


@pytest.fixture(scope="module")
def truth():
    # The fit reads the target as the null ratio, so the chosen network gets its own
    return chosen_model(target=null_ratio(chosen_model()))


@pytest.fixture(scope="module")
def blocks(truth):
    return synthetic_blocks(truth)


def fitted(blocks):
    return model.fit(blocks, CHOSEN["rf"], CHOSEN["cf1"], CHOSEN["cf2"])


def null_ratio(truth):
    """v(g3)/v(a) at 1 GHz under the test current at y, which the fit takes as the target."""
    ratios = []
    for code in model.CODES:
        solved = model.node_voltages(truth, code, model.SPOT, source=0.0, drawn=1.0)
        ratios.append(abs(solved["g3"] / solved["a"]))
    return float(np.mean(ratios))


# KNOWN NETWORK

def test_parameters_come_back(blocks, truth):
    result = fitted(blocks).parameters
    for name in model.PARAMETERS:
        assert result[name] == pytest.approx(truth.parameters[name], rel=1e-4, abs=1e-30), name


def test_target_is_the_null_ratio_under_the_probe(blocks, truth):
    assert fitted(blocks).parameters["target"] == pytest.approx(null_ratio(truth), rel=1e-9)


def test_noise_terms_give_back_each_power(blocks, truth):
    result = fitted(blocks)
    for code in (0, 7, 15):
        for term, power in model.noise_powers(result, code).items():
            assert power == pytest.approx(model.noise_powers(truth, code)[term], rel=1e-6), (code, term)


def test_model_figures_follow_the_data(blocks, truth):
    result = fitted(blocks)
    for code in (0, 8, 15):
        s21, s11, nf = model.figures(result, code, GRID)
        assert model.largest_difference(model.db(s21), model.db(2 * blocks[code].source["rf_out"])) < 1e-3
        expected = model.figures(truth, code, GRID)
        assert model.largest_difference(model.db(s11), model.db(expected[1])) < 1e-3
        assert nf == pytest.approx(expected[2], abs=1e-4)


def test_gain_of_a_plain_network():
    # Without capacitors and with M2 off the gain at low frequency is -gm3 k3 A over the output conductance
    plain = chosen_model(cpad=0, cin=1, cx=0, cfb=0, cy=0, cf1=1e-30, cf2=1e-30, ca_0=0, ca_slope=0, co=0,
                         gm2_0=1e-12, kout=0, gm3_slope=0, go_slope=0)
    p = plain.parameters
    load = p["rf"] * p["rl"] / (p["rf"] + p["rl"])
    gain = (p["gmi"] - 1 / p["rf"]) * load
    inward = (1 + p["gmi"] * p["rl"]) / (p["rf"] + p["rl"])
    divider = 1 / (1 + model.RS * inward)
    expected = divider * gain * p["k3"] * p["gm3_0"] / p["go_0"]
    solved = model.transfer(plain, 0, 1e3)
    assert abs(solved["rf_out"]) == pytest.approx(expected, rel=1e-4)
    assert solved["rf_out"].real < 0


# ERRORS IN THE DATA

def test_doubled_dac_current_doubles_its_terms(blocks):
    doubled = [replace(block, i2=2 * block.i2) for block in blocks]
    base, twice = fitted(blocks).parameters, fitted(doubled).parameters
    assert twice["i2_0"] == pytest.approx(2 * base["i2_0"], rel=1e-6)
    assert twice["step3"] == pytest.approx(2 * base["step3"], rel=1e-6)


def test_doubled_output_moves_the_output_conductance(blocks):
    doubled = [replace(block, source=dict(block.source, rf_out=2 * block.source["rf_out"])) for block in blocks]
    assert fitted(doubled).parameters["go_0"] == pytest.approx(fitted(blocks).parameters["go_0"] / 2, rel=0.05)


def test_m2_with_the_wrong_sign_fails(blocks):
    flipped = [replace(block, gm2=-block.gm2) for block in blocks]
    with pytest.raises(ValueError, match="wrong way"):
        fitted(flipped)


def test_matching_stage_with_the_wrong_sign_fails(blocks):
    flipped = [replace(block, source=dict(block.source, y=-block.source["y"])) for block in blocks]
    with pytest.raises(ValueError):
        fitted(flipped)


# WORST VALUES

@pytest.mark.parametrize("first, second", [([0.1, -0.4, 0.2], [0, 0, 0]), ([0, 0, 0], [0.1, -0.4, 0.2])])
def test_largest_difference_either_order(first, second):
    assert model.largest_difference(first, second) == pytest.approx(0.4)


@pytest.mark.parametrize("steps, least", [([1.0] * 7 + [0.2] + [1.0] * 7, 0.2), ([0.2] + [1.0] * 14, 0.2),
                                          ([1.0] * 14 + [0.2], 0.2), ([1.2] * 7 + [0.6] + [1.2] * 7, 0.6)])
def test_least_step(steps, least):
    values = np.concatenate([[10.0], 10.0 + np.cumsum(steps)])
    assert model.least_step(values) == pytest.approx(least / np.mean(steps))


def test_least_step_of_a_missing_msb_unit_is_zero():
    units = [code - 1 if code >= 8 else code for code in model.CODES]
    assert model.least_step([30.0 + 1.5 * unit for unit in units]) == pytest.approx(0.0)


# MISSING, GARBLED AND NON-FINITE DATA

def test_missing_code_fails(blocks):
    with pytest.raises(ValueError, match="codes 0 to 15"):
        fitted(blocks[:15])


def test_repeated_code_fails(blocks):
    with pytest.raises(ValueError, match="codes 0 to 15"):
        fitted(blocks[:15] + [blocks[3]])


def test_missing_node_fails(blocks):
    source = {node: values for node, values in blocks[4].source.items() if node != "a"}
    with pytest.raises(ValueError, match=r"v\(a\)"):
        fitted(blocks[:4] + [replace(blocks[4], source=source)] + blocks[5:])


def test_non_finite_voltage_fails(blocks):
    broken = blocks[6].probe["g3"].copy()
    broken[3] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        fitted(blocks[:6] + [replace(blocks[6], probe=dict(blocks[6].probe, g3=broken))] + blocks[7:])


def test_garbled_current_fails(blocks):
    with pytest.raises(ValueError, match="i2"):
        fitted(blocks[:2] + [replace(blocks[2], i2="2.5m")] + blocks[3:])


def test_negative_or_missing_noise_fails(blocks):
    with pytest.raises(ValueError, match="m3"):
        fitted(blocks[:9] + [replace(blocks[9], noise=dict(blocks[9].noise, m3=-1e-18))] + blocks[10:])
    noise = {term: power for term, power in blocks[9].noise.items() if term != "rf"}
    with pytest.raises(ValueError, match="rf"):
        fitted(blocks[:9] + [replace(blocks[9], noise=noise)] + blocks[10:])


def test_grid_without_1ghz_fails(blocks):
    shifted = [replace(block, frequencies=block.frequencies + 0.05e9) for block in blocks]
    with pytest.raises(ValueError, match="1 GHz"):
        fitted(shifted)


def test_comparison_refuses_nan():
    with pytest.raises(ValueError):
        model.largest_difference([0.1, math.nan], [0.0, 0.0])
    with pytest.raises(ValueError):
        model.largest_difference([0.1], [0.0, 0.0])
    with pytest.raises(ValueError):
        model.least_step([1.0] * 15 + [math.inf])


# PARAMETER FILE

def test_parameter_file_round_trip(tmp_path, truth):
    path = tmp_path / "model.json"
    model.save(truth, path, corner="tt")
    assert model.load(path) == truth
    assert "code={code}" in model.model_card(truth)


def test_garbled_parameter_file_fails(tmp_path, truth):
    path = tmp_path / "model.json"
    path.write_text("{not json")
    with pytest.raises(ValueError):
        model.load(path)
    record = dict(parameters=dict(truth.parameters, gmi="nan"), supply=list(truth.supply))
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError, match="gmi"):
        model.load(path)
    record = dict(parameters={key: value for key, value in truth.parameters.items() if key != "k3"},
                  supply=list(truth.supply))
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError, match="k3"):
        model.load(path)


# MODEL DIES

def test_dies_spread_as_the_samples():
    samples = [chosen_model(gmi=27e-3 * (1 + 0.02 * sign)) for sign in (-1, 1, -1, 1)]
    made = model.dies(samples, 4000, seed=3)
    values = np.array([die.parameters["gmi"] for die in made])
    assert values.mean() == pytest.approx(27e-3, rel=2e-3)
    assert values.std() == pytest.approx(np.std([s.parameters["gmi"] for s in samples], ddof=1), rel=0.05)
    assert all(die.parameters["rf"] == pytest.approx(470.0) for die in made[:10])
    again = model.dies(samples, 4000, seed=3)
    assert again[17] == made[17]


def test_dies_need_two_finite_samples():
    with pytest.raises(ValueError):
        model.dies([chosen_model()], 10, seed=1)
    with pytest.raises(ValueError):
        model.dies([chosen_model(), chosen_model(gmi=math.nan)], 10, seed=1)


def test_trim_of_a_die_reports_its_excess(truth):
    picked, best, excess = model.trim_die(truth)
    noise = [model.figures(truth, code)[2] for code in model.CODES]
    assert best == int(np.argmin(noise))
    assert excess == pytest.approx(noise[picked] - noise[best])
    assert excess >= 0
