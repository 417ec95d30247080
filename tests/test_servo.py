import math
from pathlib import Path

import numpy as np
import pytest

from hush import servo

CASES = Path(__file__).parent / "cases"
TIME = np.arange(0, 10e-6 + 1e-13, 1e-9)


def settling(amplitude, tau=0.2e-6, start=0.5e-6, level=0.68):
    after = np.clip(TIME - start, 0, None)
    return np.where(TIME < start, level + amplitude, level + amplitude * np.exp(-after / tau))


# WAKE-UP

def test_settling_time_of_an_exponential():
    # 0.1 V decaying with 0.2 us reaches 5 mV after 0.2 us ln(20)
    expected = 0.2e-6 * math.log(20)
    assert servo.settling_time(TIME, settling(0.1), 0.5e-6, (4e-6, 5e-6), 5e-3) == pytest.approx(expected, rel=2e-3)
    assert servo.settling_time(TIME, settling(0.1, tau=0.4e-6), 0.5e-6, (4e-6, 5e-6), 5e-3) == pytest.approx(
        2 * expected, rel=2e-3)


def test_settling_time_from_below():
    expected = 0.2e-6 * math.log(20)
    assert servo.settling_time(TIME, settling(-0.1), 0.5e-6, (4e-6, 5e-6), 5e-3) == pytest.approx(expected, rel=2e-3)


def test_settling_time_inside_the_band_from_the_start():
    assert servo.settling_time(TIME, settling(2e-3), 0.5e-6, (4e-6, 5e-6), 5e-3) == 0.0


def test_settling_time_refuses_a_wave_still_moving():
    with pytest.raises(ValueError, match="moves"):
        servo.settling_time(TIME, settling(0.5, tau=3e-6), 0.5e-6, (4e-6, 5e-6), 5e-3)


@pytest.mark.parametrize("band, window", [(0, (4e-6, 5e-6)), (-5e-3, (4e-6, 5e-6)), (math.nan, (4e-6, 5e-6)),
                                          (5e-3, (0.2e-6, 5e-6)), (5e-3, (5e-6, 4e-6)), (5e-3, (20e-6, 21e-6))])
def test_settling_time_rejects_bad_settings(band, window):
    with pytest.raises(ValueError):
        servo.settling_time(TIME, settling(0.1), 0.5e-6, window, band)


def test_drift():
    assert servo.drift(TIME, settling(0.1), 0, 0.5e-6) == 0.0
    assert servo.drift(TIME, settling(0.1), 0, 0.7e-6) == pytest.approx(0.1 * (1 - math.exp(-1)), rel=1e-2)


# STEP RESPONSE

def test_step_figures_from_the_case():
    time, volts = servo.read_wave(CASES / "servo_step.txt")
    jump, swing, residue = servo.step_figures(time, volts, 5e-6, (4e-6, 5e-6), (7.5e-6, 9e-6), 2e-6)
    assert jump == pytest.approx(6e-3, rel=1e-6)
    assert swing == pytest.approx(20.0, rel=1e-6)
    assert residue == pytest.approx(5.0, rel=1e-6)


def test_step_figures_of_a_falling_step():
    time, volts = servo.read_wave(CASES / "servo_step.txt")
    jump, swing, residue = servo.step_figures(time, 1.36 - volts, 5e-6, (4e-6, 5e-6), (7.5e-6, 9e-6), 2e-6)
    assert jump == pytest.approx(-6e-3, rel=1e-6)
    assert swing == pytest.approx(20.0, rel=1e-6)
    assert residue == pytest.approx(5.0, rel=1e-6)


def test_step_figures_without_a_swing_past():
    level = np.where(TIME < 5e-6, 0.68, 0.68 + 6e-3 * np.exp(-np.clip(TIME - 5e-6, 0, None) / 0.3e-6))
    jump, swing, residue = servo.step_figures(TIME, level, 5e-6, (4e-6, 4.99e-6), (9e-6, 10e-6), 2e-6)
    assert jump == pytest.approx(6e-3, rel=1e-3)
    assert swing == pytest.approx(0.0, abs=1e-3)
    assert residue == pytest.approx(0.0, abs=1e-3)


def test_step_figures_refuse_a_flat_wave():
    with pytest.raises(ValueError):
        servo.step_figures(TIME, np.full(TIME.size, 0.68), 5e-6, (4e-6, 5e-6), (9e-6, 10e-6), 2e-6)


# WORST OVER THE CODES

def test_worst_both_orders():
    assert servo.worst([0.57, 0.74]) == 0.74
    assert servo.worst([0.74, 0.57]) == 0.74


@pytest.mark.parametrize("values", [[], [0.5, math.nan], [math.nan, 0.5], [0.5, math.inf], [None, 0.5]])
def test_worst_rejects_bad_figures(values):
    with pytest.raises((ValueError, TypeError)):
        servo.worst(values)


# READING THE WAVE

def test_read_wave():
    time, volts = servo.read_wave(CASES / "servo_step.txt")
    assert time[0] == 0.0 and time[-1] == pytest.approx(9e-6)
    assert volts[0] == pytest.approx(0.68)


def garbled(text):
    lines = (CASES / "servo_step.txt").read_text().split("\n")
    return {
        "header": "\n".join([" time  v(rf_out)  v(xdut.g3)"] + lines[1:]),
        "word": "\n".join(lines[:5] + [" 2.5e-06  x"] + lines[6:]),
        "nan": "\n".join(lines[:5] + [" 2.5e-06  nan"] + lines[6:]),
        "order": "\n".join(lines[:1] + lines[1:6][::-1] + lines[6:]),
        "short": "\n".join(lines[:5]),
        "column": "\n".join(lines[:5] + [" 2.5e-06"] + lines[6:]),
        "empty": "",
    }[text]


@pytest.mark.parametrize("text", ["header", "word", "nan", "order", "short", "column", "empty"])
def test_read_wave_rejects_a_garbled_file(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(garbled(text))
    with pytest.raises(ValueError):
        servo.read_wave(path)


def test_read_wave_rejects_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        servo.read_wave(tmp_path / "wave.txt")
