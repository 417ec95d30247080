import sys
from pathlib import Path

import numpy as np
import pytest

from hush import model

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import trim_yield  # noqa: E402
from test_model import chosen_model  # noqa: E402

TYPICAL = dict(term_a=5.2, term_s=0.668, term_k3=0.98, term_k3_null=0.95, term_avc=9.2, term_n=0.6,
               term_i2_code0_ma=2.5, term_beta=1.0, term_kappa=0.033, ratio_ac_code0=6.0, nf_excess_db=0.0)


def printed(**changes):
    nominal = chosen_model()
    found = dict(TYPICAL, **changes)
    supply = [nominal.supply[code] * 1e3 for code in model.CODES]
    found.update({f"supply_code{code}_ma": value for code, value in enumerate(supply)})
    return found


def write(folder, found):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in found.items()))


def test_typical_sample_gives_the_typical_die():
    nominal = chosen_model()
    die = trim_yield.die_from_sample(nominal, printed(), printed())
    for name in ("gmi", "ca_0", "gm2_0", "n", "k3", "target", "go_slope", "i2_0", "step3"):
        assert die.parameters[name] == pytest.approx(nominal.parameters[name], rel=1e-9), name


def test_sample_moves_its_terms():
    nominal = chosen_model()
    p = nominal.parameters
    die = trim_yield.die_from_sample(nominal, printed(), printed(term_a=5.2 * 1.1, term_n=0.66, ratio_ac_code0=5.4))
    gain = lambda q: (q["gmi"] - 1 / q["rf"]) * q["rf"] * q["rl"] / (q["rf"] + q["rl"])  # noqa: E731
    assert gain(die.parameters) == pytest.approx(1.1 * gain(p))
    assert die.parameters["n"] == pytest.approx(1.1 * p["n"])
    assert die.parameters["gm2_0"] == pytest.approx(0.9 * p["gm2_0"])

    # s held while A rises: Cf1 takes more of x's signal, so the capacitance at a must fall
    assert die.parameters["ca_0"] < p["ca_0"]


def test_dac_steps_follow_the_supply():
    nominal = chosen_model()
    sample = printed()
    for code in range(8, 16):
        sample[f"supply_code{code}_ma"] -= 0.5 * nominal.parameters["step3"] * 1e3
    die = trim_yield.die_from_sample(nominal, printed(), sample)
    assert die.parameters["step3"] == pytest.approx(0.5 * nominal.parameters["step3"], rel=1e-6)
    assert die.parameters["step2"] == pytest.approx(nominal.parameters["step2"], rel=1e-6)


def test_missing_or_garbled_printout_fails(tmp_path):
    found = printed()
    del found["term_kappa"]
    write(tmp_path / "one", found)
    with pytest.raises(SystemExit, match="term_kappa"):
        trim_yield.printed(tmp_path / "one")
    write(tmp_path / "two", printed(term_n="nan"))
    with pytest.raises(SystemExit):
        trim_yield.printed(tmp_path / "two")
    with pytest.raises(SystemExit, match="missing"):
        trim_yield.printed(tmp_path / "three")


@pytest.fixture
def runs(tmp_path):
    model.save(chosen_model(), tmp_path / "model.json")
    write(tmp_path / "runs" / "tt", printed())
    for index, scale in enumerate((0.98, 1.02, 1.0), start=1):
        write(tmp_path / "runs" / f"tt_sample_{index}", printed(term_a=5.2 * scale, nf_excess_db=0.01 * index))
    return tmp_path


def run_script(runs, capsys, monkeypatch, *options):
    monkeypatch.setattr(sys, "argv", ["trim_yield", str(runs / "model.json"), str(runs / "runs"), *options])
    trim_yield.main()
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_whole_script_on_written_samples(runs, capsys, monkeypatch):
    found = run_script(runs, capsys, monkeypatch, "--dies", "50")
    assert found["dies"] == "50" and found["samples"] == "3" and found["refused"] == "0"
    assert float(found["circuit_samples_excess_max_db"]) == pytest.approx(0.03)
    assert np.isfinite(float(found["excess_max_db"]))

    # The chosen network picks code 10, 0.09 dB above its best, so every die is within 0.3 dB and none within -1 dB
    assert float(found["within_pct"]) == pytest.approx(100)
    assert float(run_script(runs, capsys, monkeypatch, "--dies", "50", "--bound", "-1")["within_pct"]) == 0
