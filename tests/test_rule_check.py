import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "rule_check.py"

spec = importlib.util.spec_from_file_location("rule_check", SCRIPT)
rule_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rule_check)


# DRAWING
KIT_LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0),
}


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("top")

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*KIT_LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, size=1.0):
        self.box("Activ", left, bottom, left + size, bottom + size)
        self.box("pSD", left - 0.1, bottom - 0.1, left + size + 0.1, bottom + size + 0.1)
        self.box("Cont", left + 0.3, bottom + 0.3, left + 0.46, bottom + 0.46)

    def n_plus(self, left, bottom, size=1.0):
        self.box("Activ", left, bottom, left + size, bottom + size)

    def write(self, path):
        self.layout.write(str(path))
        return path


def run(drawing, tmp_path, rules, capsys):
    path = drawing.write(tmp_path / "case.gds")
    status = rule_check.main([str(path), "top", "--rules", rules])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = (part.strip() for part in line.split("="))
        figures[name] = None if value == "none" else float(value)
    return status, figures


# LU.b
@pytest.mark.parametrize("gap, worst, status", [(18.9, 19.9, 0), (21.0, 22.0, 1)])
def test_lu_b_limit(tmp_path, capsys, gap, worst, status):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.n_plus(1 + gap, 0)
    result, figures = run(drawing, tmp_path, "lu_b", capsys)
    assert result == status
    assert figures["lu_b_violations"] == status
    assert figures["lu_b_worst_um"] == pytest.approx(worst, abs=0.02)


@pytest.mark.parametrize("offset, status", [(13.9, 0), (15.0, 1)])
def test_lu_b_is_euclidean(tmp_path, capsys, offset, status):
    # Diagonal gaps of 19.7 and 21.2 um, whose Manhattan sums both pass 20
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.n_plus(1 + offset - 0.5, 1 + offset - 0.5, size=0.5)
    result, figures = run(drawing, tmp_path, "lu_b", capsys)
    assert result == status
    assert figures["lu_b_worst_um"] == pytest.approx(offset * math.sqrt(2), abs=0.02)


@pytest.mark.parametrize("near_left", [True, False])
def test_lu_b_nearest_tie_counts(tmp_path, capsys, near_left):
    drawing = Drawing()
    drawing.n_plus(30, 0)
    drawing.tie(24 if near_left else 5, 0)
    drawing.tie(55 if near_left else 35, 0)
    result, figures = run(drawing, tmp_path, "lu_b", capsys)
    assert result == 0
    assert figures["lu_b_worst_um"] == pytest.approx(6.0 if near_left else 5.0, abs=0.02)


@pytest.mark.parametrize("far_left", [True, False])
def test_lu_b_worst_area(tmp_path, capsys, far_left):
    drawing = Drawing()
    drawing.tie(40, 0)
    drawing.n_plus(40 - 22 if far_left else 40 - 11, 0)
    drawing.n_plus(41 + 10 if far_left else 41 + 21, 0)
    result, figures = run(drawing, tmp_path, "lu_b", capsys)
    assert result == 1
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(22.0, abs=0.02)


def test_lu_b_well_and_uncontacted_tie(tmp_path, capsys):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.box("NWell", 30, -5, 45, 5)
    drawing.n_plus(35, 0)
    drawing.box("Activ", 12, 0, 13, 1)
    drawing.box("pSD", 11.9, -0.1, 13.1, 1.1)
    drawing.n_plus(1 + 19.5, 0)
    result, figures = run(drawing, tmp_path, "lu_b", capsys)
    assert result == 1
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(20.5, abs=0.02)


def test_lu_b_without_tie(tmp_path, capsys):
    drawing = Drawing()
    drawing.n_plus(0, 0)
    drawing.box("pSD", 5, 5, 6, 6)
    drawing.box("Cont", 0.3, 0.3, 0.46, 0.46)
    result, figures = run(drawing, tmp_path, "lu_b", capsys)
    assert result == 1
    assert figures["lu_b_worst_um"] == math.inf


# WIDE-METAL SPACING
def pair(drawing, layer, width, space, length, overlap=None, second_width=None):
    shift = 0.0 if overlap is None else length - overlap
    drawing.box(layer, 0, 0, length, width)
    drawing.box(layer, shift, width + space, shift + length, width + space + (second_width or width))


@pytest.mark.parametrize("rule, layer, width, space, length, status", [
    ("m1_e", "Metal1", 0.4, 0.23, 2.0, 0),
    ("m1_e", "Metal1", 0.4, 0.21, 2.0, 1),
    ("m1_f", "Metal1", 12.0, 0.61, 12.0, 0),
    ("m1_f", "Metal1", 12.0, 0.58, 12.0, 1),
    ("m2_e", "Metal2", 0.5, 0.25, 2.0, 0),
    ("m2_e", "Metal2", 0.5, 0.23, 2.0, 1),
    ("m4_e", "Metal4", 0.5, 0.23, 2.0, 1),
    ("m3_f", "Metal3", 12.0, 0.61, 12.0, 0),
    ("m3_f", "Metal3", 12.0, 0.5, 12.0, 1),
    ("m5_f", "Metal5", 12.0, 0.5, 12.0, 1),
    ("tm2_br", "TopMetal2", 6.0, 5.1, 60.0, 0),
    ("tm2_br", "TopMetal2", 6.0, 4.9, 60.0, 1),
])
def test_wide_space_limit(tmp_path, capsys, rule, layer, width, space, length, status):
    drawing = Drawing()
    pair(drawing, layer, width, space, length)
    result, figures = run(drawing, tmp_path, rule, capsys)
    assert result == status
    assert figures[f"{rule}_violations"] == status
    assert figures[f"{rule}_worst_um"] == pytest.approx(space, abs=0.0015)


@pytest.mark.parametrize("rule, layer, width, space, length, overlap", [
    ("m2_e", "Metal2", 0.5, 0.23, 2.0, 0.9),
    ("m3_f", "Metal3", 12.0, 0.5, 12.0, 9.0),
    ("tm2_br", "TopMetal2", 6.0, 4.9, 60.0, 45.0),
])
def test_wide_space_short_run(tmp_path, capsys, rule, layer, width, space, length, overlap):
    drawing = Drawing()
    pair(drawing, layer, width, space, length, overlap=overlap)
    result, figures = run(drawing, tmp_path, rule, capsys)
    assert result == 0
    assert figures[f"{rule}_violations"] == 0


def test_wide_space_narrow_lines(tmp_path, capsys):
    drawing = Drawing()
    pair(drawing, "Metal2", 0.3, 0.23, 5.0)
    result, figures = run(drawing, tmp_path, "m2_e", capsys)
    assert result == 0
    assert figures["m2_e_worst_um"] is None


def test_wide_space_one_wide_line(tmp_path, capsys):
    drawing = Drawing()
    pair(drawing, "Metal2", 0.5, 0.23, 2.0, second_width=0.2)
    result, figures = run(drawing, tmp_path, "m2_e", capsys)
    assert result == 1


def test_wide_space_tier_apart(tmp_path, capsys):
    drawing = Drawing()
    pair(drawing, "Metal3", 12.0, 0.5, 12.0)
    result, figures = run(drawing, tmp_path, "m3_e,m3_f", capsys)
    assert result == 1
    assert figures["m3_e_violations"] == 0
    assert figures["m3_f_violations"] == 1


def test_wide_space_places(tmp_path, capsys):
    # A narrow line between two wide ones, 0.56 um from wide to wide across it
    drawing = Drawing()
    drawing.box("Metal1", 0, 0, 12, 12)
    drawing.box("Metal1", 0, 12.22, 12, 12.38)
    drawing.box("Metal1", 0, 12.56, 12, 24.56)
    result, figures = run(drawing, tmp_path, "m1_e,m1_f", capsys)
    assert result == 1
    assert figures["m1_f_violations"] == 2
    assert figures["m1_f_worst_um"] == pytest.approx(0.18, abs=0.0015)
    assert figures["m1_e_violations"] == 1
    assert figures["m1_e_worst_um"] == pytest.approx(0.18, abs=0.0015)


@pytest.mark.parametrize("spaces, worst, status", [
    ((0.3, 0.25), 0.25, 0), ((0.25, 0.3), 0.25, 0), ((0.23, 0.3), 0.23, 1), ((0.3, 0.23), 0.23, 1)])
def test_wide_space_worst(tmp_path, capsys, spaces, worst, status):
    drawing = Drawing()
    bottom = 0.0
    for space in (0.0,) + spaces:
        bottom += space
        drawing.box("Metal2", 0, bottom, 3, bottom + 0.5)
        bottom += 0.5
    result, figures = run(drawing, tmp_path, "m2_e", capsys)
    assert result == status
    assert figures["m2_e_violations"] == status
    assert figures["m2_e_worst_um"] == pytest.approx(worst, abs=0.0015)


# INPUT
def test_missing_file(tmp_path):
    assert rule_check.main([str(tmp_path / "absent.gds"), "top"]) == 2


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 8)
    assert rule_check.main([str(path), "top", "--rules", "m2_e"]) == 2


def test_truncated_file(tmp_path):
    drawing = Drawing()
    pair(drawing, "Metal2", 0.5, 0.3, 2.0)
    path = drawing.write(tmp_path / "whole.gds")
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:100])
    assert rule_check.main([str(cut), "top", "--rules", "m2_e"]) == 2


def test_missing_cell(tmp_path):
    drawing = Drawing()
    pair(drawing, "Metal2", 0.5, 0.3, 2.0)
    path = drawing.write(tmp_path / "case.gds")
    assert rule_check.main([str(path), "other", "--rules", "m2_e"]) == 2


@pytest.mark.parametrize("rules", ["lu_b", "m3_e", "tm2_br"])
def test_missing_layer(tmp_path, rules):
    drawing = Drawing()
    pair(drawing, "Metal2", 0.5, 0.3, 2.0)
    path = drawing.write(tmp_path / "case.gds")
    assert rule_check.main([str(path), "top", "--rules", rules]) == 2


def test_unknown_rule(tmp_path):
    drawing = Drawing()
    pair(drawing, "Metal2", 0.5, 0.3, 2.0)
    path = drawing.write(tmp_path / "case.gds")
    assert rule_check.main([str(path), "top", "--rules", "m2_x"]) == 2


def test_command_line(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.n_plus(22, 0)
    pair(drawing, "Metal2", 0.5, 0.25, 2.0)
    path = drawing.write(tmp_path / "case.gds")
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), "top", "--rules", "lu_b,m2_e,m2_f"],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "lu_b_violations = 1" in done.stdout
    assert "m2_e_violations = 0" in done.stdout
    assert "m2_f_worst_um = none" in done.stdout
