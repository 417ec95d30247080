import math

import pytest

from hush import admittance

F = 2.5e9
W = 2 * math.pi * F


def node(**changes):
    plain = dict(gate=0.0, miller=0.0, rf=500.0, divider=0.0, wire=0.0, cin=1.0, pad=0.0, gain=0.0,
                 suppression=0.0)
    plain.update(changes)
    return admittance.InputNode(**plain)


def test_rf_alone_is_lifted_by_the_inverted_gain():
    # Rf of 500 ohm under A = -4 looks like 100 ohm
    found = admittance.terms(node(gain=-4.0), F)
    assert found["rf"] == pytest.approx(0.01)
    assert admittance.terms(node(gain=4.0), F)["rf"] == pytest.approx(-0.006)


def test_gain_lagging_makes_rf_inductive_and_cgd_lossy():
    found = admittance.terms(node(miller=100e-15, gain=-1.5 + 3.0j), F)
    assert found["rf"].imag == pytest.approx(-3.0 / 500)
    assert found["miller"].real == pytest.approx(W * 100e-15 * 3.0)
    assert found["miller"].imag == pytest.approx(W * 100e-15 * 2.5)


def test_divider_seen_through_cf2():
    found = admittance.terms(node(divider=3e-12, suppression=0.75), F)
    assert found["divider"].imag == pytest.approx(W * 0.75e-12)
    assert found["divider"].real == pytest.approx(0.0)


def test_matched_input_reflects_nothing_and_capacitance_costs_match():
    # 100 ohm of Rf under A = -1 gives 50 ohm; a huge Cin is a short
    matched = node(rf=100.0, gain=-1.0, cin=1.0)
    assert admittance.input_admittance(matched, F) == pytest.approx(0.02, rel=1e-6)
    assert admittance.reflection_db(0.02) == -math.inf
    assert admittance.reflection_db(0.022) == pytest.approx(20 * math.log10(0.1 / 2.1))
    loaded = admittance.input_admittance(matched._replace(pad=300e-15), F)
    assert loaded.imag == pytest.approx(W * 300e-15, rel=1e-6)
    assert admittance.reflection_db(loaded) == pytest.approx(
        20 * math.log10(abs(1 / (1 + 2 / (1j * W * 300e-15 * 50)))), abs=1e-9)


def test_open_circuit_reflects_fully():
    assert admittance.reflection_db(0.0) == pytest.approx(0.0)
    assert admittance.reflection_db(0.01) == pytest.approx(20 * math.log10(1 / 3))


@pytest.mark.parametrize("change", [dict(rf=float("nan")), dict(gain=complex("inf")), dict(gate=-1e-15),
                                    dict(rf=0.0), dict(cin=0.0)])
def test_garbled_inputs_are_refused(change):
    with pytest.raises(ValueError):
        admittance.terms(node(**change), F)


def test_zero_frequency_is_refused():
    with pytest.raises(ValueError):
        admittance.terms(node(), 0.0)
