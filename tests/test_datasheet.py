import math
import shutil
from pathlib import Path

import numpy as np
import pytest
import skrf

from hush import datasheet, stability

CASES = Path(__file__).parent / "cases"


def divider(frequency):
    # 50 ohm source into 100 ohm parallel 1 pF, as in curves_divider.cir
    load = 100 / (1 + 2j * np.pi * frequency * 100 * 1e-12)
    s21 = 20 * np.log10(np.abs(2 * load / (50 + load)))
    s11 = 20 * np.log10(np.abs((load - 50) / (load + 50)))
    return s21, s11


def write(path, text):
    path.write_text(text)
    return path


def log_lines(*lines):
    return "\n".join(["ngspice run", *lines, ""])


# PRINTED FIGURES

def test_printed_reads_names_and_numbers(tmp_path):
    path = write(tmp_path / "command.log", log_lines("picked_code = 14", "nf_code3_db = 3.8277",
                                                     "Note: code = text", "NF_BEST_DB = 3.5"))
    found = datasheet.printed(path)
    assert found == {"picked_code": 14.0, "nf_code3_db": 3.8277, "nf_best_db": 3.5}


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_printed_refuses_non_finite(tmp_path, word):
    with pytest.raises(ValueError, match="not a finite"):
        datasheet.printed(write(tmp_path / "command.log", log_lines(f"nf_code3_db = {word}")))


def test_printed_refuses_a_name_with_two_values(tmp_path):
    with pytest.raises(ValueError, match="printed as"):
        datasheet.printed(write(tmp_path / "command.log", log_lines("picked_code = 14", "picked_code = 13")))


def test_printed_refuses_a_missing_log(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        datasheet.printed(tmp_path / "command.log")


@pytest.mark.parametrize("code, fails", [(14, False), (0, False), (15, False), (14.5, True), (16, True), (-1, True)])
def test_picked_code(code, fails):
    if fails:
        with pytest.raises(ValueError, match="not a trim code"):
            datasheet.picked_code({"picked_code": code})
    else:
        assert datasheet.picked_code({"picked_code": float(code)}) == code


def test_picked_code_missing():
    with pytest.raises(ValueError, match="no picked_code"):
        datasheet.picked_code({"best_code": 15.0})


# RF_OUT'S LEVEL IN THE TOUCHSTONE RUN

def test_port_level_from_a_run_log(tmp_path):
    path = write(tmp_path / "run.log", log_lines("rf_out_level = 6.8057000000e-01", "port2_dc_na = 9.65e+00",
                                                 "s21_50ohm_1g_db     =  8.068222e+00"))
    assert datasheet.port_level(datasheet.printed(path)) == pytest.approx(0.68057)


@pytest.mark.parametrize("current", [150.0, -150.0, 2e5])
def test_port_level_refuses_a_port_carrying_current(current):
    with pytest.raises(ValueError, match="not held"):
        datasheet.port_level({"rf_out_level": 0.68, "port2_dc_na": current})


@pytest.mark.parametrize("found", [{"rf_out_level": 0.68}, {"port2_dc_na": 1.0}, {}])
def test_port_level_refuses_a_run_without_its_figures(found):
    with pytest.raises(ValueError, match="printed no"):
        datasheet.port_level(found)


def test_by_code_and_a_missing_code():
    found = {f"nf_code{code}_db": 4.0 - code / 10 for code in range(16)}
    assert datasheet.by_code(found, "nf_code{}_db")[12] == pytest.approx(2.8)
    del found["nf_code7_db"]
    with pytest.raises(ValueError, match="nf_code7_db"):
        datasheet.by_code(found, "nf_code{}_db")


# WORST CODE

def test_least_code_both_orders():
    rising = {code: 4.0 + code for code in range(16)}
    falling = {code: 4.0 + 15 - code for code in range(16)}
    assert datasheet.least_code(rising) == 0
    assert datasheet.least_code(falling) == 15


def test_least_code_inside_and_on_a_tie():
    figures = {code: 5.0 for code in range(16)}
    figures[9] = 4.2
    assert datasheet.least_code(figures) == 9
    figures[3] = 4.2
    assert datasheet.least_code(figures) == 3


def test_least_code_refuses_nan_and_gaps():
    figures = {code: 5.0 for code in range(16)}
    figures[4] = math.nan
    with pytest.raises(ValueError, match="finite"):
        datasheet.least_code(figures)
    with pytest.raises(ValueError, match="codes 0 to 15"):
        datasheet.least_code({code: 5.0 for code in range(15)})


# TABLES

def test_columns_of_the_divider_case():
    ac = datasheet.columns(CASES / "curves_divider_ac.txt", ["s21_db", "s11_db"])
    s21, s11 = divider(ac["frequency"])
    assert ac["frequency"][0] == pytest.approx(1e8)
    assert ac["frequency"][-1] == pytest.approx(1e10)
    assert ac["s21_db"] == pytest.approx(s21, abs=2e-3)
    assert ac["s11_db"] == pytest.approx(s11, abs=2e-3)


def test_noise_figure_of_the_divider_case():
    # Both resistors at one temperature: F = 1 + 50 / 100 at every frequency
    noise = datasheet.columns(CASES / "curves_divider_noise.txt", ["onoise_spectrum", "onoise_rsource"])
    nf = datasheet.noise_figure_curve(noise["onoise_spectrum"], noise["onoise_rsource"])
    assert nf == pytest.approx(np.full(nf.size, 10 * math.log10(1.5)), abs=1e-4)


def test_noise_figure_curve_known_and_refused():
    nf = datasheet.noise_figure_curve([2e-9, 4e-9], [1e-9, 1e-9])
    assert nf == pytest.approx([6.0206, 12.0412], abs=1e-4)
    with pytest.raises(ValueError, match="one length"):
        datasheet.noise_figure_curve([2e-9, 4e-9], [1e-9])
    with pytest.raises(ValueError, match="positive"):
        datasheet.noise_figure_curve([2e-9, 4e-9], [1e-9, 0.0])


def table(rows):
    return "\n".join([" frequency       s21_db          s11_db", *rows, ""])


@pytest.mark.parametrize("rows, says", [
    ([" 1e8 2.5 -9.5", " 1e9 nan -8.3"], "non-finite"),
    ([" 1e8 2.5 -9.5", " 1e9 2.3"], "has 2 values"),
    ([" 1e8 2.5 -9.5", " 1e9 2.3 x"], "not numbers"),
    ([" 1e9 2.5 -9.5", " 1e8 2.3 -8.3"], "do not rise"),
    ([" 1e8 2.5 -9.5"], "fewer than two"),
])
def test_columns_refuse_garbled_tables(tmp_path, rows, says):
    with pytest.raises(ValueError, match=says):
        datasheet.columns(write(tmp_path / "ac.txt", table(rows)), ["s21_db", "s11_db"])


def test_columns_refuse_a_missing_column_or_file(tmp_path):
    path = write(tmp_path / "ac.txt", table([" 1e8 2.5 -9.5", " 1e9 2.3 -8.3"]))
    with pytest.raises(ValueError, match="no column nf_db"):
        datasheet.columns(path, ["nf_db"])
    with pytest.raises(ValueError, match="missing"):
        datasheet.columns(tmp_path / "other.txt", ["s21_db"])


def test_at_takes_a_frequency_not_an_index():
    ac = datasheet.columns(CASES / "curves_divider_ac.txt", ["s21_db"])
    assert datasheet.at(ac["frequency"], ac["s21_db"], 1e9) == pytest.approx(divider(np.array([1e9]))[0][0], abs=2e-3)
    assert datasheet.at(ac["frequency"], ac["s21_db"], 1e9) != pytest.approx(ac["s21_db"][7])
    with pytest.raises(ValueError, match="no point at"):
        datasheet.at(ac["frequency"], ac["s21_db"], 1.2e9)


# TOUCHSTONE

def wide_network(frequencies):
    s = np.broadcast_to(np.array([[0.3, 0.01], [2.0, 0.4]], dtype=complex), (len(frequencies), 2, 2)).copy()
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="Hz"), s=s, z0=50)


def test_touchstone_span(tmp_path):
    frequencies = 10e6 * 10 ** (np.arange(67) / 20)
    wide_network(frequencies).write_touchstone(str(tmp_path / "wide"))
    network = datasheet.touchstone(tmp_path / "wide.s2p", 10e6, 20e9)
    assert network.f[-1] == pytest.approx(19.95e9, rel=1e-3)
    with pytest.raises(ValueError, match="spans"):
        datasheet.touchstone(tmp_path / "wide.s2p", 10e6, 40e9)
    with pytest.raises(ValueError, match="spans"):
        datasheet.touchstone(tmp_path / "wide.s2p", 100e6, 20e9)


def test_touchstone_refuses_garbled_non_finite_and_missing(tmp_path):
    garbled = tmp_path / "garbled.s2p"
    garbled.write_text("# Hz S RI R 50\n1e7 0.5 0.1 oops\n")
    with pytest.raises(ValueError):
        datasheet.touchstone(garbled, 10e6, 20e9)
    broken = tmp_path / "broken.s2p"
    shutil.copy(CASES / "sparam_rc_tee.s2p", broken)
    lines = broken.read_text().splitlines()
    data = [index for index, line in enumerate(lines) if line.strip() and line.lstrip()[0] not in "!#"]
    words = lines[data[3]].split()
    words[3] = "nan"
    lines[data[3]] = " ".join(words)
    broken.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="non-finite"):
        datasheet.touchstone(broken, 10e6, 20e9)
    with pytest.raises(FileNotFoundError):
        datasheet.touchstone(tmp_path / "absent.s2p", 10e6, 20e9)


def test_stability_curves_at_each_frequency():
    # A matched 6 dB attenuator: K = 2.125 and mu = 4 everywhere; twice the gain in the middle gives K = 1.25 and mu = 2
    s = np.array([[[0, 0.5], [0.5, 0]], [[0, 0.5], [1.0, 0]], [[0, 0.5], [0.5, 0]]], dtype=complex)
    network = skrf.Network(frequency=skrf.Frequency.from_f([1e8, 1e9, 1e10], unit="Hz"), s=s, z0=50)
    k, mu, delta = stability.curves(network)
    assert k == pytest.approx([2.125, 1.25, 2.125])
    assert mu == pytest.approx([4.0, 2.0, 4.0])
    assert delta == pytest.approx([0.25, 0.5, 0.25])
