import shutil
from pathlib import Path

import numpy as np
import pytest
import skrf

from hush import stability

CASES = Path(__file__).parent / "cases"


def network(s, frequencies):
    s = np.broadcast_to(np.asarray(s, dtype=complex), (len(frequencies), 2, 2)).copy()
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="Hz"), s=s, z0=50)


def from_admittance(y, frequencies):
    return network(skrf.network.y2s(y, z0=50), frequencies)


def rc_tee(frequencies):
    # r1 = 20, r2 = 30, r3 = 100 ohm tee with 1 pF at port 1 and 300 fF at port 2
    omega = 2j * np.pi * np.asarray(frequencies)
    z = np.array([[120.0, 100.0], [100.0, 130.0]])
    y = np.broadcast_to(np.linalg.inv(z), (omega.size, 2, 2)).astype(complex).copy()
    y[:, 0, 0] += omega * 1e-12
    y[:, 1, 1] += omega * 300e-15
    return from_admittance(y, frequencies)


def gm_stage(frequencies):
    # 50 mS into 200 ohm, 2 kohm parallel 50 fF feedback, 200 fF at the input
    omega = 2j * np.pi * np.asarray(frequencies)
    feedback = 1 / 2000 + omega * 50e-15
    y = np.empty((omega.size, 2, 2), dtype=complex)
    y[:, 0, 0] = omega * 200e-15 + feedback
    y[:, 0, 1] = -feedback
    y[:, 1, 0] = 50e-3 - feedback
    y[:, 1, 1] = 1 / 200 + feedback
    return from_admittance(y, frequencies)


# KNOWN NETWORKS

def test_matched_attenuator():
    values = stability.figures(network([[0, 0.5], [0.5, 0]], [0.5e9, 0.99e9, 2e9]))
    assert values["k_min"] == pytest.approx(2.125)
    assert values["mu_min"] == pytest.approx(4.0)
    assert values["delta_max"] == pytest.approx(0.25)
    assert values["s21_50ohm_db"] == pytest.approx(-6.0206, abs=1e-4)


def test_large_delta():
    values = stability.figures(network([[1.2, 0.1], [0.2, 1.2]], [1e9]))
    assert values["k_min"] == pytest.approx(3.41)
    assert values["delta_max"] == pytest.approx(1.42)
    assert values["mu_min"] == pytest.approx(-0.44 / (abs(1.2 - 1.42 * 1.2) + 0.02))
    assert values["s21_50ohm_db"] == pytest.approx(-13.9794, abs=1e-4)


def rollett(s11, s12, s21, s22):
    # Textbook forms: delta = S11 S22 - S12 S21, K = (1 - |S11|^2 - |S22|^2 + |delta|^2) / (2 |S12 S21|),
    # and the source-side mu = (1 - |S11|^2) / (|S22 - delta conj(S11)| + |S12 S21|)
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conjugate()) + abs(s12 * s21))
    return k, mu, abs(delta)


def test_asymmetric_complex_network_by_hand():
    # K is least at the middle point, mu at the last and |delta| greatest at the middle; mu without the
    # conjugate, or from port 2, would be least elsewhere or larger
    points = {
        0.4e9: ((0.3 + 0.4j, 0.05 - 0.02j), (2.0 + 1.0j, 0.5 - 0.2j)),
        1.0e9: ((0.2 - 0.5j, 0.08 + 0.03j), (1.5 - 1.2j, -0.3 + 0.4j)),
        2.2e9: ((-0.4 + 0.1j, 0.12 + 0.05j), (0.9 + 0.6j, 0.1 - 0.6j)),
    }
    by_hand = [rollett(row1[0], row1[1], row2[0], row2[1]) for row1, row2 in points.values()]
    values = stability.figures(network(list(points.values()), list(points)))
    assert values["k_min"] == pytest.approx(min(k for k, _, _ in by_hand), rel=1e-12)
    assert values["mu_min"] == pytest.approx(min(mu for _, mu, _ in by_hand), rel=1e-12)
    assert values["delta_max"] == pytest.approx(max(delta for _, _, delta in by_hand), rel=1e-12)
    assert values["s21_50ohm_db"] == pytest.approx(20 * np.log10(abs(1.5 - 1.2j)), rel=1e-12)

    # pinned figures, in case the hand forms and the code share a slip
    assert values["k_min"] == pytest.approx(1.642703, rel=1e-6)
    assert values["mu_min"] == pytest.approx(1.191069, rel=1e-6)
    assert values["delta_max"] == pytest.approx(0.281455, rel=1e-6)


def test_s21_at_nearest_point():
    s = np.zeros((3, 2, 2), dtype=complex)
    s[:, 0, 1] = 0.1
    s[:, 1, 0] = [1.0, 4.0, 0.5]
    net = skrf.Network(frequency=skrf.Frequency.from_f([0.2e9, 1.1e9, 3e9], unit="Hz"), s=s, z0=50)
    assert stability.figures(net)["s21_50ohm_db"] == pytest.approx(20 * np.log10(4.0))


# NGSPICE TOUCHSTONE FILES

@pytest.mark.parametrize("name, model", [("sparam_rc_tee", rc_tee), ("sparam_gm_stage", gm_stage)])
def test_ngspice_file_matches_circuit(name, model):
    read = skrf.Network(str(CASES / f"{name}.s2p"))
    expected = model(read.f)
    assert np.allclose(read.z0, 50)
    assert np.max(np.abs(read.s - expected.s)) < 1e-5
    measured, hand = stability.figures(read), stability.figures(expected)
    for key in hand:
        assert measured[key] == pytest.approx(hand[key], rel=1e-4, abs=1e-4)


def test_gm_stage_order_of_columns():
    read = skrf.Network(str(CASES / "sparam_gm_stage.s2p"))
    assert abs(read.s[0, 1, 0]) > 3 > 0.1 > abs(read.s[0, 0, 1])
    assert stability.figures(read)["k_min"] < 1


# COMMAND LINE

def test_worst_in_both_orders(tmp_path, capsys):
    attenuator = tmp_path / "stability_code2"
    network([[0, 0.5], [0.5, 0]], [0.5e9, 1e9, 2e9]).write_touchstone(str(attenuator))
    amplifier = tmp_path / "stability_code9.s2p"
    shutil.copy(CASES / "sparam_gm_stage.s2p", amplifier)
    gm = stability.figures(skrf.Network(str(amplifier)))
    files = [str(attenuator) + ".s2p", str(amplifier)]
    for order in (files, files[::-1]):
        assert stability.main(order) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["k_min_code2"]) == pytest.approx(2.125)
        assert float(printed["k_min_code9"]) == pytest.approx(gm["k_min"], abs=1e-4)
        assert float(printed["k_min"]) == pytest.approx(gm["k_min"], abs=1e-4)
        assert float(printed["mu_min"]) == pytest.approx(gm["mu_min"], abs=1e-4)
        assert float(printed["delta_max"]) == pytest.approx(gm["delta_max"], abs=1e-4)
        assert float(printed["s21_50ohm_db"]) == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("case", ["missing", "garbled", "empty", "name"])
def test_bad_file_fails(tmp_path, capsys, case):
    good = tmp_path / "stability_code1.s2p"
    shutil.copy(CASES / "sparam_rc_tee.s2p", good)
    path = tmp_path / "stability_code4.s2p"
    if case == "garbled":
        path.write_text("# Hz S RI R 50\n1e9 0.1 0.2 0.3\n2e9 abc\n")
    elif case == "empty":
        path.write_text("")
    elif case == "name":
        path = tmp_path / "rc_tee.s2p"
        shutil.copy(CASES / "sparam_rc_tee.s2p", path)
    assert stability.main([str(good), str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert str(path) in captured.err


def test_bad_network_fails():
    with pytest.raises(ValueError, match="two-port"):
        stability.figures(skrf.Network(frequency=skrf.Frequency.from_f([1e9], unit="Hz"), s=[[[0.1]]], z0=50))
    with pytest.raises(ValueError, match="non-finite"):
        stability.figures(network([[0, np.nan], [0.5, 0]], [1e9]))
    with pytest.raises(ValueError, match="vanishes"):
        stability.figures(network([[0.1, 0], [2.0, 0.1]], [1e9]))
    with pytest.raises(ValueError, match="50 ohm"):
        stability.figures(skrf.Network(frequency=skrf.Frequency.from_f([1e9], unit="Hz"),
                                       s=[[[0, 0.5], [0.5, 0]]], z0=75))
    with pytest.raises(ValueError):
        stability.figures(None)
