import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import typical  # noqa: E402

FOOT = "Not a sign-off. Schematic of matching_stage; runs in build/signoff/rajah_hush.sim.cancel/spec\n"
MET = "row i3_flat, met on the schematic: 4.63315 % (at most 20) at tt\n"
MISSED = "row trim_span, missed on the schematic: 1.46925 (at least 1.5) at tt\n"
UNMEASURED = ("row nf_trimmed, not measured: 1 of 1 runs gave no value: at tt, no line 'nf_trimmed_db = number' "
              "was printed\n")


def test_a_row_not_measured_is_named():
    missed, reason = typical.judge(MISSED + "row nf_band, not measured: the bench was left out\n" + FOOT, 1)
    assert missed == ["trim_span"]
    assert "nf_band" in reason


def test_missed_rows_are_listed_and_the_bench_ran():
    assert typical.judge(MET + MISSED + FOOT, 1) == (["trim_span"], None)
    assert typical.judge(MET + FOOT, 0) == ([], None)


@pytest.mark.parametrize("printed, status", [
    (MISSED + UNMEASURED + FOOT, 1),
    (UNMEASURED + MISSED + FOOT, 1),
    ("cancel tt: the command of bench cancel exited with 1; 1 of 1 runs gave no value\n" + MET + FOOT, 1),
    (FOOT, 0),
    ("", 1),
    (MET + FOOT, 1),
    (MET + MISSED + FOOT, 2),
])
def test_a_bench_that_could_not_run_fails(printed, status):
    missed, reason = typical.judge(printed, status)
    assert reason
    assert missed == (["trim_span"] if MISSED in printed else [])


def test_every_figure_from_the_logs(tmp_path, monkeypatch):
    folder = tmp_path / "build/run/sparam/tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Doing analysis at TEMP = 27.0\ncode = 0\ns21_1g_db           =  1.523e+01\n"
                                    "s11_max_db = -6.87\nnoise = garbled\ncode = 1\ns21_1g_db = 15.34\n")
    monkeypatch.setattr(typical, "ROOT", tmp_path)
    lines = typical.figures("sparam tt: ...\nruns in build/run\n", "sparam")
    assert lines == ["code=0 s21_1g_db=15.23 s11_max_db=-6.87", "code=1 s21_1g_db=15.34"]


@pytest.mark.parametrize("arguments", [[], ["--samples"], ["--samples", "many", "trim"], ["--samples", "20"],
                                       ["trim", "--corner"]])
def test_a_call_without_benches_or_with_a_garbled_count_fails(arguments):
    with pytest.raises(SystemExit):
        typical.main(arguments)


def test_the_benches_run_with_the_count_of_samples_given(monkeypatch, capsys):
    calls = []

    def simulate(bench, samples):
        calls.append((bench, samples))
        return MET + FOOT, 0

    monkeypatch.setattr(typical, "simulate", simulate)
    monkeypatch.setattr(typical, "figures", lambda printed, bench: [])
    assert typical.main(["sparam", "trim"]) == 0
    assert typical.main(["--samples", "20", "trim"]) == 0
    assert calls == [("sparam", 0), ("trim", 0), ("trim", 20)]
    printed = capsys.readouterr().out
    assert printed.index("# SPARAM AT TT") < printed.index("# TRIM AT TT")


def test_signoff_is_asked_for_the_corner_and_the_samples(monkeypatch, tmp_path):
    fake = tmp_path / "signoff"
    fake.write_text('#!/bin/sh\necho "$@"\nexit 1\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{typical.os.environ['PATH']}")
    printed, status = typical.simulate("trim", 20)
    assert printed.split() == ["sim", typical.CONFIG, "trim", "--corner", "tt", "--samples", "20"]
    assert status == 1
