import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import setup  # noqa: E402


def test_pins_are_read_with_comments_and_blank_lines():
    text = "# tested\nnumpy==2.4.6\n\nscikit-rf==2.3.0  # S-parameters\n"
    assert setup.pins(text) == {"numpy": "2.4.6", "scikit-rf": "2.3.0"}


@pytest.mark.parametrize("text", ["numpy>=2\n", "numpy\n", "numpy==\n", "# only a comment\n", ""])
def test_a_loose_or_empty_requirement_fails(text):
    with pytest.raises(ValueError):
        setup.pins(text)


def test_the_project_pins_every_package_it_imports():
    wanted = setup.pins(setup.REQUIREMENTS.read_text())
    assert {"numpy", "scikit-rf", "pytest", "klayout", "matplotlib"} <= set(wanted)


def test_a_package_at_another_version_or_missing_differs(monkeypatch):
    have = {"numpy": "2.4.6", "pytest": "8.0.0"}

    def version(name):
        if name not in have:
            raise setup.importlib.metadata.PackageNotFoundError(name)
        return have[name]

    monkeypatch.setattr(setup.importlib.metadata, "version", version)
    wrong = setup.differing({"numpy": "2.4.6", "pytest": "9.2.0", "scikit-rf": "2.3.0"})
    assert wrong == ["pytest (wanted 9.2.0, found 8.0.0)", "scikit-rf (wanted 2.3.0, found none)"]


def test_ngspice_version_from_its_banner():
    assert setup.ngspice_version("******\n** ngspice-45 : Circuit level simulation program\n") == 45
    assert setup.ngspice_version("** ngspice-44.2 : Circuit level simulation program\n") == 44
    assert setup.ngspice_version("command not understood\n") is None


def test_a_missing_kit_or_tool_is_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    monkeypatch.setattr(setup.shutil, "which", lambda tool: None)
    problems = setup.missing_tools()
    assert any("ihp-sg13g2" in problem and "nokit" in problem for problem in problems)
    assert sum(problem.startswith("missing tool") for problem in problems) == len(setup.TOOLS)
    assert any("signoff" in problem for problem in problems)

    monkeypatch.delenv("PDK_ROOT")
    assert any(problem.startswith("PDK_ROOT is not set") for problem in setup.missing_tools())
