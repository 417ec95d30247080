from pathlib import Path

import pytest

from hush import netlist, noise

CASES = Path(__file__).parent / "cases"
TOP = "xdut rf_in rf_out trim3 trim2 trim1 trim0 iref vdd 0 rajah_hush"


@pytest.fixture(scope="module")
def schematic():
    return netlist.flatten((CASES / "netlist_rajah_hush_schematic.spice").read_text(), TOP)


@pytest.fixture(scope="module")
def extracted():
    return netlist.flatten((CASES / "netlist_rajah_hush_extracted.spice").read_text(), TOP)


def by_path(devices):
    return {device.path: device for device in devices}


# HIERARCHICAL SCHEMATIC

def test_paths_and_nets(schematic):
    devices = by_path(schematic)
    assert set(devices) == {
        "xdut.xmatch.xmi", "xdut.xmatch.xrf", "xdut.xmatch.xcf1", "xdut.xm2", "xdut.xm3",
        "xdut.xtrim.xs3", "xdut.xtrim.xs2", "xdut.xtrim.xs1", "xdut.xtrim.xs0",
        "xdut.xr1", "xdut.xc3", "xdut.r9", "xdut.c5", "xdut.xbuf",
    }
    assert devices["xdut.xmatch.xmi"].nodes == ("xdut.n_gate", "rf_in", "0", "0")
    assert devices["xdut.xmatch.xrf"].nodes == ("xdut.n_gate", "xdut.xmatch.n1", "sub!")
    assert devices["xdut.xtrim.xs2"].nodes == ("xdut.net3", "trim2", "0", "0")
    assert devices["xdut.xm3"].nodes == ("rf_out", "xdut.net3", "vdd", "vdd")


def test_models_and_parameters(schematic):
    devices = by_path(schematic)
    assert devices["xdut.xm3"].model == "sg13_lv_pmos"
    assert devices["xdut.xm3"].params == {"w": "8u", "l": "0.13u", "ng": "2", "m": "1"}
    assert devices["xdut.xmatch.xcf1"].params == {"w": "5u", "l": "5u", "m": "1"}
    assert devices["xdut.xtrim.xs2"].params["w"] == "{4 * unit}"
    assert devices["xdut.r9"].model == "r"
    assert devices["xdut.r9"].params == {"value": "{rbias}"}
    assert devices["xdut.c5"].model == "c"
    assert devices["xdut.xbuf"].model == "sg13g2_buf_1"


def test_find_by_terminals(schematic):
    assert netlist.find(schematic, "sg13_lv_nmos", d="xdut.net3", g="trim2").path == "xdut.xtrim.xs2"
    assert netlist.find(schematic, "SG13_LV_NMOS", g="rf_in").path == "xdut.xmatch.xmi"
    assert netlist.find(schematic, "sg13_lv_pmos", s="vdd", d="rf_out").path == "xdut.xm3"
    assert netlist.find(schematic, "rppd", n2="xdut.xmatch.n1").path == "xdut.xmatch.xrf"
    assert netlist.find(schematic, "sg13_lv_nmos", g="xdut.n_gate", s="gnd").path == "xdut.xm2"


def test_find_rejects_none_or_many(schematic):
    with pytest.raises(ValueError, match="4 devices"):
        netlist.find(schematic, "sg13_lv_nmos", d="xdut.net3")
    with pytest.raises(ValueError, match="no sg13_lv_nmos"):
        netlist.find(schematic, "sg13_lv_nmos", d="rf_in")
    with pytest.raises(ValueError, match="no terminal"):
        netlist.find(schematic, "sg13_lv_nmos", drain="xdut.net3")
    with pytest.raises(ValueError, match="empty"):
        netlist.find([], "sg13_lv_nmos", d="x")


# FLAT EXTRACTED NETLIST

def test_extracted_matches_schematic(schematic, extracted):
    queries = [
        ("sg13_lv_nmos", {"g": "rf_in"}, "xdut.x0"),
        ("sg13_lv_nmos", {"d": "xdut.net3", "g": "trim2"}, "xdut.x4"),
        ("sg13_lv_pmos", {"g": "xdut.net3"}, "xdut.x2"),
        ("rppd", {"n1": "xdut.n_gate", "n2": "xdut.xmatch.n1"}, "xdut.x8"),
        ("cap_cmim", {"n1": "xdut.xmatch.n1", "n2": "rf_in"}, "xdut.x9"),
    ]
    for model, terminals, flat_path in queries:
        hierarchical = netlist.find(schematic, model, **terminals)
        flat = netlist.find(extracted, model, **terminals)
        assert flat.path == flat_path
        assert flat.nodes[:2] == tuple(n.replace("xdut.xmatch.", "xdut.xmatch_") for n in hierarchical.nodes[:2])
    assert by_path(extracted)["xdut.c1"].nodes == ("xdut.xmatch_n1", "0")


# PARALLEL FINGERS

@pytest.fixture(scope="module")
def fingers():
    return netlist.flatten((CASES / "netlist_rajah_hush_fingers.spice").read_text(), TOP)


def test_group_gathers_fingers_named_either_way(fingers):
    m2 = netlist.find_group(fingers, "sg13_lv_nmos", g="xdut.a", s="0")
    assert [device.path for device in m2.devices] == ["xdut.x0", "xdut.x1", "xdut.x2"]
    assert m2.nodes == ("xdut.xcancel_d2", "xdut.a", "0", "0")
    m2c = netlist.find_group(fingers, "sg13_lv_nmos", s=m2.nodes[0], d="rf_out")
    assert [device.path for device in m2c.devices] == ["xdut.x3", "xdut.x4"]
    assert m2c.nodes == ("rf_out", "xdut.vbc", "xdut.xcancel_d2", "0")
    mi = netlist.find_group(fingers, "sg13_lv_nmos", g="xdut.x", d="xdut.y")
    assert [device.path for device in mi.devices] == ["xdut.x5", "xdut.x6"]
    assert mi.nodes[0] == "xdut.y"


def test_group_of_one_schematic_device(schematic):
    m3 = netlist.find_group(schematic, "sg13_lv_pmos", s="vdd", d="rf_out")
    assert [device.path for device in m3.devices] == ["xdut.xm3"]
    assert m3.nodes == ("rf_out", "xdut.net3", "vdd", "vdd")
    single = netlist.find_group(schematic, "sg13_lv_nmos", d="xdut.net3", g="trim2")
    assert [device.path for device in single.devices] == ["xdut.xtrim.xs2"]


def test_group_keeps_two_terminal_devices_in_order(fingers):
    divider = netlist.find_group(fingers, "cap_cmim", n1="xdut.a", n2="xdut.x")
    assert [device.path for device in divider.devices] == ["xdut.x9"]
    assert netlist.find_group(fingers, "rppd", n1="xdut.x").nodes == ("xdut.x", "xdut.y", "xdut.xmatch_rf")


def test_group_refuses_devices_on_other_nets(fingers, schematic):
    with pytest.raises(ValueError, match="other nets: xdut.x3 .* xdut.x8"):
        netlist.find_group(fingers, "sg13_lv_nmos", g="xdut.vbc")
    with pytest.raises(ValueError, match="other nets"):
        netlist.find_group(schematic, "sg13_lv_nmos", d="xdut.net3")
    with pytest.raises(ValueError, match="other nets"):
        netlist.find_group(fingers, "cap_cmim")


def test_group_refuses_garbled_queries(fingers):
    with pytest.raises(ValueError, match="no sg13_lv_nmos"):
        netlist.find_group(fingers, "sg13_lv_nmos", g="xdut.y")
    with pytest.raises(ValueError, match="no terminal"):
        netlist.find_group(fingers, "sg13_lv_nmos", gate="xdut.a")
    with pytest.raises(ValueError, match="empty"):
        netlist.find_group([], "sg13_lv_nmos", g="xdut.a")
    with pytest.raises(ValueError, match="no sg13_hv_nmos"):
        netlist.find_group(fingers, "sg13_hv_nmos", g="xdut.a")


# NAMES AS NGSPICE PRINTS THEM

def test_paths_have_noise_vectors():
    deck = (CASES / "noise_kit_devices.cir").read_text()
    vectors = noise.parse((CASES / "noise_kit_devices.out").read_text())
    devices = netlist.flatten(deck, "xdut in out vdd amp")
    noisy = [device.path for device in devices if device.model != "v"]
    assert noisy == ["xdut.xc1", "xdut.xstage.xmi", "xdut.xstage.xr1", "xdut.xstage.rb"]
    for path in noisy:
        assert noise.device_power(vectors, path) > 0
    assert netlist.find(devices, "rppd", n3="sub!").path == "xdut.xstage.xr1"


# BAD INPUT

@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (".subckt other a b\nr1 a b 1k\n.ends\n", "not defined"),
    (".subckt rajah_hush a b\nr1 a b 1k\n.ends\n", "9 nets"),
    (".subckt rajah_hush rf_in rf_out trim3 trim2 trim1 trim0 iref vdd vss\nr1 a b {x\n.ends\n", "unbalanced"),
    (".subckt rajah_hush rf_in rf_out trim3 trim2 trim1 trim0 iref vdd vss\nr1 a b 1k\n", "not closed"),
    ("+ w=1u\n.subckt rajah_hush a\n.ends\n", "continuation"),
    (".subckt rajah_hush rf_in rf_out trim3 trim2 trim1 trim0 iref vdd vss\n.ends\n", "no devices"),
    (".subckt rajah_hush rf_in rf_out trim3 trim2 trim1 trim0 iref vdd vss\nr1 a\n.ends\n", "too few nodes"),
    (".subckt rajah_hush rf_in rf_out trim3 trim2 trim1 trim0 iref vdd vss\n"
     "xloop rf_in rf_out trim3 trim2 trim1 trim0 iref vdd vss rajah_hush\n.ends\n", "deeper"),
    (".subckt rajah_hush rf_in rf_out trim3 trim2 trim1 trim0 iref vdd vss\nw=1u\n.ends\n", "element name"),
    (".subckt rajah_hush rf_in rf_out trim3 trim2 trim1 trim0 iref vdd vss\nxm1 a b c d m w=\n.ends\n", "garbled"),
])
def test_bad_netlist_fails(text, message):
    with pytest.raises(ValueError, match=message):
        netlist.flatten(text, TOP)


def test_bad_instance_fails():
    text = (CASES / "netlist_rajah_hush_schematic.spice").read_text()
    for instance in ("", "r1 a b 1k", None):
        with pytest.raises(ValueError, match="X instance"):
            netlist.flatten(text, instance)


def test_spice_numbers():
    assert netlist.number("15f") == pytest.approx(15e-15)
    assert netlist.number("2.2meg") == pytest.approx(2.2e6)
    assert netlist.number("1e-12") == pytest.approx(1e-12)
    assert netlist.number("3mA") == pytest.approx(3e-3)
    for garbled in ("", "f15", "1..2p", None):
        with pytest.raises(ValueError):
            netlist.number(garbled)
