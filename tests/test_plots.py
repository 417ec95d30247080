import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import plots  # noqa: E402

FREQUENCIES = 10e6 * 10 ** (np.arange(67) / 20)


def attenuator(gains):
    # Matched, with S12 = 0.5: K = (1 + 0.25 g^2) / g at each point, least where the gain is greatest
    s = np.zeros((len(FREQUENCIES), 2, 2), dtype=complex)
    s[:, 0, 1] = 0.5
    s[:, 1, 0] = gains
    return skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCIES, unit="Hz"), s=s, z0=50)


def stability_runs(folder, gains_by_code):
    corner = folder / "stability/spec/stability/tt"
    corner.mkdir(parents=True)
    for code, gains in gains_by_code.items():
        attenuator(gains).write_touchstone(str(corner / f"stability_code{code}"))


def test_worst_stability_takes_the_least_k_over_frequency(tmp_path, monkeypatch):
    # Code 6 peaks at one frequency only, code 11 is high everywhere else: the least K is code 6's peak
    monkeypatch.setattr(plots, "RUNS", tmp_path)
    gains = {code: np.full(len(FREQUENCIES), 0.5) for code in range(16)}
    gains[6][30] = 1.6
    gains[11][:] = 1.2
    stability_runs(tmp_path, gains)
    found = plots.worst_stability("tt")
    assert found["code"] == 6
    assert found["k"].min() == pytest.approx((1 + 0.25 * 1.6 ** 2) / 1.6)
    assert found["frequency"][np.argmin(found["k"])] == pytest.approx(FREQUENCIES[30])


def test_worst_stability_in_the_other_order(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "RUNS", tmp_path)
    gains = {code: np.full(len(FREQUENCIES), 0.5) for code in range(16)}
    gains[6][:] = 1.2
    gains[11][30] = 1.6
    stability_runs(tmp_path, gains)
    assert plots.worst_stability("tt")["code"] == 11


def test_worst_stability_refuses_a_missing_code(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "RUNS", tmp_path)
    stability_runs(tmp_path, {code: np.full(len(FREQUENCIES), 0.5) for code in range(15)})
    with pytest.raises(FileNotFoundError):
        plots.worst_stability("tt")


def write_trim_log(folder, corner, picked, nf):
    place = folder / f"trim/spec/trim/{corner}"
    place.mkdir(parents=True)
    lines = [f"nf_code{code}_db = {value}" for code, value in nf.items()] + [f"picked_code = {picked}"]
    (place / "command.log").write_text("\n".join(lines) + "\n")


def test_trim_reads_picked_code_and_nf(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "RUNS", tmp_path)
    write_trim_log(tmp_path, "tt", 14, {code: 4.0 - 0.03 * code for code in range(16)})
    found = plots.trim("tt")
    assert found["picked"] == 14
    assert found["nf"][14] == pytest.approx(3.58)


def test_trim_refuses_a_missing_code_or_run(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "RUNS", tmp_path)
    write_trim_log(tmp_path, "tt", 14, {code: 4.0 for code in range(15)})
    with pytest.raises(ValueError, match="nf_code15_db"):
        plots.trim("tt")
    with pytest.raises(ValueError, match="missing"):
        plots.trim("fast")
