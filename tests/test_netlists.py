import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ROOT / "leaves"
CELLS = ("matching_stage", "suppression_divider", "cancelling_stage", "trim_dac", "bias_generator")
COMPARED = ("w", "l", "ng", "b", "m")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?")


def value(text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def subcircuits(text):
    statements = []
    for raw in text.splitlines():
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)

    cells, devices = {}, None
    for statement in statements:
        tokens = statement.split()
        if tokens[0] == ".subckt":
            devices = {}
            cells[tokens[1]] = (tuple(tokens[2:]), devices)
        elif tokens[0] == ".ends":
            devices = None
        elif tokens[0].startswith(".") or devices is None or len(tokens) < 3:
            raise ValueError(f"unexpected line {statement!r}")
        else:
            positional = [token for token in tokens if "=" not in token]
            params = dict(token.split("=", 1) for token in tokens if "=" in token)
            name = positional[0].removeprefix("x")
            devices[name] = {
                "nodes": tuple(positional[1:-1]),
                "model": positional[-1],
                "params": {key: value(params[key]) for key in COMPARED if key in params},
            }
    if devices is not None:
        raise ValueError("subcircuit is not closed with .ends")
    return cells


def differences(expected, actual):
    found = []
    if expected[0] != actual[0]:
        found.append(f"ports {actual[0]} instead of {expected[0]}")
    names = expected[1].keys() | actual[1].keys()
    for name in sorted(names):
        want, got = expected[1].get(name), actual[1].get(name)
        if want is None or got is None:
            found.append(f"{name} {'extra' if want is None else 'missing'}")
            continue
        for field in ("nodes", "model"):
            if want[field] != got[field]:
                found.append(f"{name} {field} {got[field]} instead of {want[field]}")
        for key in COMPARED:
            wanted, gotten = want["params"].get(key), got["params"].get(key)
            if wanted is None and gotten is None:
                continue
            if wanted is None or gotten is None or gotten != pytest.approx(wanted, rel=1e-9):
                found.append(f"{name} {key}={gotten} instead of {wanted}")
    return found


@pytest.fixture(scope="module")
def reference():
    return subcircuits("\n".join(path.read_text() for path in sorted(SOURCES.glob("*.spice"))))


@pytest.fixture(scope="module")
def built():
    run = subprocess.run(["make", "netlists"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return {cell: (ROOT / "build" / "xschem" / f"{cell}.spice").read_text() for cell in CELLS}


# DRAWN CELLS AGAINST THEIR SOURCES

@pytest.mark.parametrize("cell", CELLS)
def test_cell_matches_reference(cell, reference, built):
    cells = subcircuits(built[cell])
    assert list(cells) == [cell]
    assert differences(reference[cell], cells[cell]) == []


@pytest.mark.parametrize("cell", CELLS)
def test_cell_loads_no_models(cell, built):
    for line in built[cell].lower().splitlines():
        assert not line.startswith((".lib", ".inc", ".end ")) and line.strip() != ".end"


def test_unit_devices_stay_single(built):
    for cell in CELLS:
        for name, device in subcircuits(built[cell])[cell][1].items():
            # The kit's isolbox symbol writes no multiplier at all
            if device["model"] == "isolbox" and "m" not in device["params"]:
                continue
            assert device["params"]["m"] == 1, f"{cell}.{name}"


# COMPARISON ITSELF

def test_value_reads_suffixes():
    assert value("8.9u") == pytest.approx(8.9e-6)
    assert value("8.9e-6") == pytest.approx(8.9e-6)
    assert value("2meg") == pytest.approx(2e6)
    assert value("16.6k") == pytest.approx(16.6e3)


@pytest.mark.parametrize("text", ["", "u", "abc", "1.2.3"])
def test_value_rejects_garbage(text):
    with pytest.raises(ValueError):
        value(text)


def test_comparison_catches_changes(reference):
    cell = reference["cancelling_stage"]
    assert differences(cell, cell) == []

    swapped = dict(cell[1])
    swapped["m2c"] = {**cell[1]["m2c"], "nodes": ("d2", "vbc", "out", "vss")}
    assert differences(cell, (cell[0], swapped)) == ["m2c nodes ('d2', 'vbc', 'out', 'vss') instead of ('out', 'vbc', 'd2', 'vss')"]

    halved = dict(cell[1])
    width = cell[1]["m3"]["params"]["w"]
    halved["m3"] = {**cell[1]["m3"], "params": {**cell[1]["m3"]["params"], "w": width / 2}}
    assert differences(cell, (cell[0], halved)) == [f"m3 w={width / 2} instead of {width}"]

    reordered = (("y", "a") + cell[0][2:], cell[1])
    assert len(differences(cell, reordered)) == 1

    fewer = {name: device for name, device in cell[1].items() if name != "inj"}
    assert differences(cell, (cell[0], fewer)) == ["inj missing"]


@pytest.mark.parametrize("text", [
    "xm1 d g s b sg13_lv_nmos w=1u\n",
    ".subckt cell a b\nxm1 a b a a sg13_lv_nmos w=1u\n",
    ".subckt cell a b\n.include models.lib\n.ends\n",
    ".subckt cell a b\nxm1 a b a a sg13_lv_nmos w=oneu\n.ends\n",
])
def test_parser_rejects_garbled_netlists(text):
    with pytest.raises(ValueError):
        subcircuits(text)


def test_schematics_are_as_drawn_from_their_sources(tmp_path):
    run = subprocess.run(["python3", "scripts/draw_schematics.py", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    for cell in CELLS:
        for ending in (".sch", ".sym"):
            drawn = (tmp_path / f"{cell}{ending}").read_text()
            assert drawn == (ROOT / "xschem" / f"{cell}{ending}").read_text(), f"{cell}{ending} is stale: run make schematics"
