import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import results_table  # noqa: E402

CORNERS = results_table.CORNERS


def run(**rows):
    """A run's figures, {row: {corner: [figure]}}, with every row met unless given."""
    found = {name: {corner: [good] for corner in CORNERS} for name, good in (
        ("s21_band", 11.0), ("s11_band", -8.0), ("nf_trimmed", 3.0), ("trim_excess", 0.01), ("iip3", -4.0),
        ("stability_k", 4.0), ("cancel_corners", 0.1), ("model_s21", 0.3), ("nf_band", 3.8), ("headroom", 20.0),
        ("trim_span", 1.6), ("i3_flat", 1.0), ("cancel_in_range", 1.0), ("dac_step", 0.8), ("power_down", 0.5),
        ("servo_stable", 0.01), ("servo_wake", 0.8), ("nf_trimmed_stretch", 3.0), ("iip3_stretch", -4.0))}
    found["cancel_typical"] = {"tt": [0.1]}
    found["power_max_code"] = {"tt": [9.3]}
    found["trim_excess_mismatch"] = {"tt": [0.02] * results_table.MISMATCH_SAMPLES}
    found["power_mismatch"] = {"tt": [9.3] * results_table.MISMATCH_SAMPLES}
    for name, by_corner in rows.items():
        found[name].update(by_corner)
    return found


CORE = {"stability_extracted": {corner: [4.1] for corner in CORNERS}}


@pytest.mark.parametrize("value, bound, met", [(10.0, ">= 10", True), (9.99, ">= 10", False), (-7.0, "<= -7", True),
                                               (-6.6, "<= -7", False), (-7.1, "<= -7", True), (4.1, "<= 4.0", False)])
def test_meets(value, bound, met):
    assert results_table.meets(value, bound) is met


@pytest.mark.parametrize("bound", ["< 10", "10", ">= ten", ""])
def test_meets_refuses_a_garbled_bound(bound):
    with pytest.raises(SystemExit):
        results_table.meets(1.0, bound)


def test_every_miss_is_listed_tt_included():
    found = run(s21_band={"tt": [9.639], "slow": [9.056]}, s11_band={"tt": [-6.602], "slow_cold": [-6.625]})
    block = results_table.misses_block(found, CORE)
    assert "- S21, 0.3 to 2.5 GHz, dB, limit >= 10 (s21_band): 9.639 at tt, 9.056 at slow; met at fast, slow_cold, " \
           "slow_lowr." in block
    assert "limit <= -7 (s11_band): -6.602 at tt, -6.625 at slow_cold; met at slow, fast, slow_lowr." in block
    assert block.count("\n- ") == 2


def test_the_worst_over_the_codes_decides():
    # two codes at tt, in both orders: the worse one misses
    for values in ([10.5, 9.8], [9.8, 10.5]):
        block = results_table.misses_block(run(s21_band={"tt": values}), CORE)
        assert "9.8 at tt" in block
    block = results_table.misses_block(run(s11_band={"tt": [-6.9, -7.5]}), CORE)
    assert "-6.9 at tt" in block


def test_a_run_without_misses_says_so():
    block = results_table.misses_block(run(), CORE)
    assert "- none." in block and "Stretch" not in block


def test_stretch_core_and_mismatch_misses():
    found = run(nf_trimmed_stretch={"tt": [3.51]})
    found["trim_excess_mismatch"]["tt"][7] = 0.35
    block = results_table.misses_block(found, {"stability_extracted": {"tt": [0.9]}})
    binding, stretch = block.split("Stretch rows")
    assert "limit >= 1 (stability_extracted): 0.9 at tt; met at no corner." in binding
    assert "(trim_excess_mismatch, <= 0.3): 0.35." in binding
    assert "3.51 at tt" in stretch and "3.51" not in binding


def test_a_run_without_a_row_fails():
    found = run()
    del found["servo_wake"]
    with pytest.raises(SystemExit):
        results_table.misses_block(found, CORE)


def test_power_samples_over_the_limit_are_listed_worst_first():
    for first, second in ((10.02, 10.4), (10.4, 10.02)):
        found = run()
        found["power_mismatch"]["tt"][3] = first
        found["power_mismatch"]["tt"][11] = second
        block = results_table.misses_block(found, CORE)
        assert "(power_mismatch, <= 10): 2 over the limit, 10.4, 10.02." in block
    found = run()
    found["power_mismatch"]["tt"][0] = 10.0
    assert "power_mismatch" not in results_table.misses_block(found, CORE)


def test_a_run_without_all_power_samples_fails():
    found = run()
    found["power_mismatch"]["tt"].pop()
    with pytest.raises(SystemExit):
        results_table.misses_block(found, CORE)
