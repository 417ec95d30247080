import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from hush import twotone

CASES = Path(__file__).parent / "cases"
F1, F2 = twotone.TONES_HZ
IM3 = (2 * F1 - F2, 2 * F2 - F1)
STEP = 20e-12


def cubic(a1, a3, emf=twotone.TONE_EMF_VOLTS, stop=60e-9):
    time = np.arange(round(stop / STEP) + 1) * STEP
    tones = emf * (np.sin(2 * np.pi * F1 * time) + np.sin(2 * np.pi * F2 * time + 0.3))
    return time, a1 * tones + a3 * tones ** 3


def closed_form_dbm(a1, a3):
    # A_IIP3 = sqrt(4/3 |a1/a3|) as a source EMF amplitude, P = Vs^2 / (8 * 50)
    amplitude = math.sqrt(4 / 3 * abs(a1 / a3))
    return 10 * math.log10(amplitude ** 2 / (8 * 50) / 1e-3)


def write(path, time, values):
    np.savetxt(path, np.column_stack([time, values]), fmt="%.8e")
    return str(path)


# AMPLITUDES

def test_source_convention():
    assert twotone.TONE_EMF_VOLTS == pytest.approx(0.02, rel=1e-12)


def test_cubic_amplitudes():
    a1, a3, emf = 10.0, -10.0, twotone.TONE_EMF_VOLTS
    levels = twotone.amplitudes(*cubic(a1, a3), (F1, F2) + IM3)
    fundamental = a1 * emf + 9 / 4 * a3 * emf ** 3
    assert levels[:2] == pytest.approx([fundamental] * 2, rel=1e-9)
    assert levels[2:] == pytest.approx([3 / 4 * abs(a3) * emf ** 3] * 2, rel=1e-6)


def test_unequal_tones_and_window_at_the_end():
    time = np.arange(4001) * STEP
    values = 0.3 * np.cos(2 * np.pi * F1 * time + 1.0) + 0.1 * np.sin(2 * np.pi * F2 * time)
    values[:1000] += 5.0 * np.sin(2 * np.pi * 0.37e9 * time[:1000])
    levels = twotone.amplitudes(time, values, (F1, F2, IM3[0]))
    assert levels == pytest.approx([0.3, 0.1, 0.0], abs=1e-9)


@pytest.mark.parametrize("case", ["nonuniform", "short", "nan", "ragged", "negative frequency"])
def test_bad_record_fails(case):
    time, values = cubic(10.0, -10.0)
    freqs = (F1, F2)
    if case == "nonuniform":
        time = time + np.random.default_rng(1).uniform(0, 0.3 * STEP, time.size)
    elif case == "short":
        time, values = time[:2400], values[:2400]
    elif case == "nan":
        values[-10] = np.nan
    elif case == "ragged":
        values = values[:-1]
    else:
        freqs = (F1, -F2)
    with pytest.raises(ValueError):
        twotone.amplitudes(time, values, freqs)


# IIP3

def test_iip3_against_closed_form():
    for a3 in (-10.0, 40.0):
        levels = twotone.amplitudes(*cubic(10.0, a3), (F1, F2) + IM3)
        iip3 = twotone.iip3_dbm(twotone.TONE_DBM, levels[:2], levels[2:])
        assert iip3 == pytest.approx(closed_form_dbm(10.0, a3), abs=0.02)


def test_iip3_uses_mean_fundamental_and_worse_im3():
    assert twotone.iip3_dbm(-30.0, [0.1, 0.3], [1e-4, 2e-4]) == pytest.approx(-30 + 10 * math.log10(0.2 / 2e-4))
    assert twotone.iip3_dbm(-30.0, [0.3, 0.1], [2e-4, 1e-4]) == pytest.approx(-30 + 10 * math.log10(0.2 / 2e-4))
    assert twotone.iip3_dbm(-30.0, 0.2, 2e-4) == pytest.approx(0.0)
    for fundamental, im3 in (([], [1e-4]), ([0.1], [0.0]), ([math.nan], [1e-4]), ([0.1], None)):
        with pytest.raises(ValueError):
            twotone.iip3_dbm(-30.0, fundamental, im3)
    for p_in in (None, math.inf, "abc"):
        with pytest.raises(ValueError, match="input power"):
            twotone.iip3_dbm(p_in, 0.2, 2e-4)


# COMMAND LINE

def test_ngspice_case(tmp_path, capsys):
    file = tmp_path / "twotone_code5.txt"
    shutil.copy(CASES / "twotone_cubic.txt", file)
    assert twotone.main([str(file)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("iip3_code5_dbm = ")
    assert float(lines[1].split("=")[1]) == pytest.approx(closed_form_dbm(10.0, -10.0), abs=0.02)


def test_worst_code_in_both_orders(tmp_path, capsys):
    good = write(tmp_path / "twotone_code3.txt", *cubic(10.0, -10.0))
    bad = write(tmp_path / "twotone_code12.txt", *cubic(10.0, -40.0))
    for files in ([good, bad], [bad, good]):
        assert twotone.main(files) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["iip3_code3_dbm"]) == pytest.approx(closed_form_dbm(10.0, -10.0), abs=0.02)
        assert float(printed["iip3_code12_dbm"]) == pytest.approx(closed_form_dbm(10.0, -40.0), abs=0.02)
        assert float(printed["iip3_dbm"]) == float(printed["iip3_code12_dbm"])


@pytest.mark.parametrize("lower, upper", [(4e-4, 1e-4), (1e-4, 4e-4)])
def test_worse_im3_tone_in_both_orders(tmp_path, capsys, lower, upper):
    time = np.arange(3001) * STEP
    values = (0.2 * np.sin(2 * np.pi * F1 * time) + 0.2 * np.sin(2 * np.pi * F2 * time + 0.7) +
              lower * np.sin(2 * np.pi * IM3[0] * time + 0.2) + upper * np.sin(2 * np.pi * IM3[1] * time - 1.1))
    path = write(tmp_path / "twotone_code6.txt", time, values)
    assert twotone.main([path]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["iip3_dbm"]) == pytest.approx(twotone.TONE_DBM + 10 * math.log10(0.2 / 4e-4), abs=2e-3)


def test_wr_vecnames_header(tmp_path, capsys):
    path = tmp_path / "twotone_code1.txt"
    time, values = cubic(10.0, -10.0)
    np.savetxt(path, np.column_stack([time, values]), fmt="%.8e", header="time v(out)", comments=" ")
    assert twotone.main([str(path)]) == 0
    assert "iip3_dbm = " in capsys.readouterr().out


@pytest.mark.parametrize("case", ["missing", "garbled", "empty", "three columns", "name", "nan"])
def test_bad_file_fails(tmp_path, capsys, case):
    good = write(tmp_path / "twotone_code0.txt", *cubic(10.0, -10.0))
    path = tmp_path / "twotone_code7.txt"
    time, values = cubic(10.0, -10.0)
    if case == "garbled":
        path.write_text(" 0.0 1.0\n 2e-11 abc\n")
    elif case == "empty":
        path.write_text("")
    elif case == "three columns":
        np.savetxt(path, np.column_stack([time, values, values]))
    elif case == "name":
        path = Path(write(tmp_path / "twotone_7.txt", time, values))
    elif case == "nan":
        values[100] = np.nan
        write(path, time, values)
    assert twotone.main([good, str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert str(path) in captured.err
