import os
import sys

import pytest

from hush import bench, netlist


def printout(codes):
    return "\n".join(f"@@code {code}\nsupply_ma = {5 + 0.1 * code}\nnoise = garbled" for code in codes)


def test_blocks_split_by_code():
    found = bench.blocks("ngspice banner\n" + printout(range(16)))
    assert sorted(found) == list(range(16))
    assert bench.values(found[3])["supply_ma"] == pytest.approx(5.3)
    assert bench.values(found[15])["supply_ma"] == pytest.approx(6.5)


@pytest.mark.parametrize("codes", [range(15), [*range(16), 3], range(1, 17)])
def test_blocks_need_every_code_once(codes):
    with pytest.raises(SystemExit):
        bench.blocks(printout(codes))


def test_values_skip_words_and_probe_fails_on_missing():
    found = bench.values("gain_db = 16.4\nnoise = garbled\n@n.xdut.xm2.nsg13_lv_nmos[gm] = 5.5e-02\n")
    assert found == {"gain_db": 16.4, "@n.xdut.xm2.nsg13_lv_nmos[gm]": 0.055}
    assert bench.probe(found, "GAIN_DB") == 16.4
    with pytest.raises(SystemExit):
        bench.probe(found, "supply_ma")


@pytest.mark.parametrize("number", ["nan", "NaN", "inf", "-inf", "Infinity"])
@pytest.mark.parametrize("position", [0, 2])
def test_values_refuse_non_finite(number, position):
    lines = ["gain_db = 16.4", "supply_ma = 5.1", "band_nf_max = 4.2"]
    name = lines[position].split(" = ")[0]
    lines[position] = f"{name} = {number}"
    with pytest.raises(SystemExit, match=name):
        bench.values("\n".join(lines))


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_emit_refuses_non_finite(value, capsys):
    with pytest.raises(SystemExit, match="nf_band_max_db"):
        bench.emit("nf_band_max_db", value)
    assert capsys.readouterr().out == ""


def test_setting_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        bench.Setting()


def test_source_resistor_held_at_290_kelvin(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert bench.Setting().source_line().endswith("dtemp=-68.1500")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert bench.Setting().source_line().endswith("dtemp=56.8500")


# RUNNER AGAINST A FAKE NGSPICE

def setting_with_fake_ngspice(monkeypatch, tmp_path, script):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!{sys.executable}\nimport sys\n{script}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return bench.Setting()


def test_runner_returns_a_clean_printout(monkeypatch, tmp_path):
    setting = setting_with_fake_ngspice(monkeypatch, tmp_path, "print('gain_db = 16.4')")
    assert setting.run("fake", "* deck\n") == "gain_db = 16.4\n"
    assert (tmp_path / "fake.sp").read_text() == "* deck\n"
    assert "gain_db" in (tmp_path / "fake.log").read_text()


def test_runner_fails_on_exit_status(monkeypatch, tmp_path):
    setting = setting_with_fake_ngspice(monkeypatch, tmp_path, "print('gain_db = 16.4')\nsys.exit(1)")
    with pytest.raises(SystemExit, match="exited 1"):
        setting.run("fake", "* deck\n")


@pytest.mark.parametrize("line", ["Error: no such vector v(xdut.q)",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21",
                                  "ac simulation(s) aborted"])
@pytest.mark.parametrize("stream", ["stdout", "stderr"])
def test_runner_fails_on_an_error_line_with_exit_zero(monkeypatch, tmp_path, line, stream):
    script = f"print('gain_db = 16.4')\nprint({line!r}, file=sys.{stream})\nsys.exit(0)"
    setting = setting_with_fake_ngspice(monkeypatch, tmp_path, script)
    with pytest.raises(SystemExit, match="ngspice failed"):
        setting.run("fake", "* deck\n")


def test_extracted_core_replaces_the_hand_written_one(monkeypatch, tmp_path):
    leaves = ".subckt matching_stage rf_in x y vbp vdd vss\nr1 x y 480\n.ends\n"
    drawn = ".subckt rajah_hush rf_in rf_out trim3 trim2 trim1 trim0 iref vdd vss\nc1 rf_in 0 1p\n.ends\n"
    for name, text in (("SIGNOFF_HEADER", "* corner\n"), ("leaves.spice", leaves), ("drawn.spice", drawn)):
        (tmp_path / name).write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "SIGNOFF_HEADER"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")

    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "leaves.spice"))
    setting = bench.Setting()
    assert not setting.core_drawn()
    assert str(bench.CORE) in setting.deck("t", "op")

    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "drawn.spice"))
    setting = bench.Setting()
    assert setting.core_drawn()
    assert str(bench.CORE) not in setting.deck("t", "op")
    assert [device.path for device in setting.devices()] == ["xdut.c1"]


# GROUPS OF FINGERS

def finger(path, model="sg13_lv_nmos", nodes=("d", "g", "s", "0")):
    return netlist.Device(path, model, nodes, {})


PAIR = netlist.Group("sg13_lv_nmos", ("d", "g", "s", "0"), (finger("xdut.x1"), finger("xdut.x2")))


def printed(parameter, first, second):
    return {f"@n.xdut.x1.nsg13_lv_nmos[{parameter}]": first, f"@n.xdut.x2.nsg13_lv_nmos[{parameter}]": second}


def test_group_sums_currents_and_capacitances():
    assert bench.group_probes(PAIR, "gm") == ["@n.xdut.x1.nsg13_lv_nmos[gm]", "@n.xdut.x2.nsg13_lv_nmos[gm]"]
    assert bench.group_sum(printed("gm", 3e-3, 1e-3), PAIR, "gm") == pytest.approx(4e-3)
    assert bench.group_sum(printed("cgg", 2e-15, 5e-15), PAIR, "cgg") == pytest.approx(7e-15)
    with pytest.raises(SystemExit, match="x2"):
        bench.group_sum({"@n.xdut.x1.nsg13_lv_nmos[gm]": 3e-3}, PAIR, "gm")


@pytest.mark.parametrize("first, second", [(0.4, 0.4005), (0.4005, 0.4)])
def test_group_voltage_takes_one_finger(first, second):
    assert bench.group_voltage(printed("vds", first, second), PAIR, "vds") == pytest.approx(first)


@pytest.mark.parametrize("first, second", [(0.4, 0.2), (0.2, 0.4)])
def test_group_voltage_refuses_fingers_that_disagree(first, second):
    with pytest.raises(SystemExit, match="spreads from 0.2 to 0.4"):
        bench.group_voltage(printed("vdss", first, second), PAIR, "vdss")


@pytest.mark.parametrize("model, nodes, expected", [
    ("sg13_lv_nmos", ("y", "x", "0", "0"), ("y", "x", "0")),
    ("sg13_lv_nmos", ("0", "x", "y", "0"), ("y", "x", "0")),
    ("sg13_lv_pmos", ("y", "vbp", "vdd", "vdd"), ("y", "vbp", "vdd")),
    ("sg13_lv_pmos", ("vdd", "vbp", "y", "vdd"), ("y", "vbp", "vdd")),
    ("sg13_lv_nmos", ("y", "x", "y", "0"), ("y", "x", "y")),
])
def test_conducting_sides(model, nodes, expected):
    levels = {"0": 0.0, "y": 0.6, "x": 0.55, "vbp": 0.5, "vdd": 1.2}
    assert bench.conducting_sides(finger("xdut.x1", model, nodes), levels.__getitem__) == expected


def test_includes_are_read_through(tmp_path):
    (tmp_path / "core.spice").write_text(".subckt rajah_hush a\nc1 a 0 1p\n.ends\n")
    (tmp_path / "cells.spice").write_text(f'* cells\n.include "{tmp_path / "core.spice"}"\n.include core.spice\n')
    text = bench.expand_includes(tmp_path / "cells.spice")
    assert text.count(".subckt rajah_hush a") == 2
    assert ".include" not in text
    (tmp_path / "cells.spice").write_text(".include missing.spice\n")
    with pytest.raises(SystemExit, match="missing"):
        bench.expand_includes(tmp_path / "cells.spice")
    (tmp_path / "loop.spice").write_text(".include loop.spice\n")
    with pytest.raises(SystemExit, match="deeper"):
        bench.expand_includes(tmp_path / "loop.spice")


# SATURATION MARGINS

def test_margin_is_vds_less_vdsat_in_millivolts():
    found = {**printed("vds", 0.30, 0.30), **printed("vdss", 0.18, 0.18)}
    assert bench.saturation_margins(found, {"m2": PAIR}) == {"m2": pytest.approx(120.0)}


@pytest.mark.parametrize("first, second", [(0.18, 0.21), (0.21, 0.18)])
def test_margin_takes_the_worst_finger(first, second):
    found = {**printed("vds", 0.20, 0.20), **printed("vdss", first, second)}
    assert bench.saturation_margins(found, {"m2": PAIR})["m2"] == pytest.approx(-10.0)


def test_margin_of_a_finger_in_triode_is_negative():
    found = {**printed("vds", 0.15, 0.15), **printed("vdss", 0.20, 0.20)}
    assert bench.saturation_margins(found, {"m2": PAIR})["m2"] == pytest.approx(-50.0)


def test_margin_fails_on_a_missing_finger():
    found = {**printed("vds", 0.30, 0.30), "@n.xdut.x1.nsg13_lv_nmos[vdss]": 0.18}
    with pytest.raises(SystemExit, match="x2"):
        bench.saturation_margins(found, {"m2": PAIR})


@pytest.mark.parametrize("margins, expected", [
    ({"mirror": 28.0, "cascode": -14.0}, ("cascode", -14.0)),
    ({"cascode": -14.0, "mirror": 28.0}, ("cascode", -14.0)),
    ({"tail": 42.0, "m2": 24.0}, ("m2", 24.0)),
    ({"m2": 24.0, "tail": 42.0}, ("m2", 24.0)),
])
def test_least_margin_in_either_order(margins, expected):
    assert bench.least_margin(margins) == expected


def test_least_margin_refuses_an_empty_list():
    with pytest.raises(SystemExit):
        bench.least_margin({})
