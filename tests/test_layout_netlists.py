import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


core_netlist = load("core_netlist")
isolbox = load("isolbox")
extblock = load("extblock")
net_caps = load("net_caps")


# CORE NETLIST
CORE = """* core
.subckt rajah_hush a b vdd vss
xone a b vdd vss cancelling_stage
cw_a a vss 15f $ estimated
.ends rajah_hush
"""


def write_leaves(folder):
    for leaf in core_netlist.LEAVES:
        body = "Xm1 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"
        if leaf == "cancelling_stage":
            body += "Xiso3 b vdd vss isolbox l=6u w=8u\n"
        (folder / f"{leaf}.spice").write_text(f".subckt {leaf} a b vdd vss\n{body}.ends\n")


def test_core_netlist_drops_wire_loads_and_keeps_leaves(tmp_path):
    (tmp_path / "core.spice").write_text(CORE)
    write_leaves(tmp_path)
    text = core_netlist.core_netlist(tmp_path / "core.spice", tmp_path)
    assert "cw_a" not in text
    assert "xone a b vdd vss cancelling_stage" in text
    assert text.count(".subckt") == 6
    assert "Xiso3 b vdd vss isolbox" in text


def test_core_netlist_without_isolboxes(tmp_path):
    (tmp_path / "core.spice").write_text(CORE)
    write_leaves(tmp_path)
    text = core_netlist.core_netlist(tmp_path / "core.spice", tmp_path, isolboxes=False)
    assert "isolbox" not in text
    assert text.count("sg13_lv_nmos") == 5


def test_core_netlist_refuses_a_core_without_wire_loads_or_a_missing_leaf(tmp_path):
    (tmp_path / "core.spice").write_text(CORE.replace("cw_a a vss 15f $ estimated\n", ""))
    write_leaves(tmp_path)
    with pytest.raises(ValueError, match="wire loads"):
        core_netlist.core_netlist(tmp_path / "core.spice", tmp_path)
    (tmp_path / "core.spice").write_text(CORE)
    (tmp_path / "trim_dac.spice").write_text("garbage\n")
    with pytest.raises(ValueError, match="trim_dac"):
        core_netlist.core_netlist(tmp_path / "core.spice", tmp_path)
    (tmp_path / "bias_generator.spice").unlink()
    assert core_netlist.main([str(tmp_path / "core.spice"), str(tmp_path), str(tmp_path / "out.spice")]) == 1


# ISOLBOX
EXTRACTED = """* cell, extracted by Magic
.subckt cell out vdd vss
X0 vdd g out out sg13_lv_nmos w=2.5u l=0.13u
X1 vdd vdd r3 r3 sg13_lv_nmos w=2.5u l=0.13u
C0 out vss 1.5f
.ends
"""


def nbulay_gds(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cell")
    layer = layout.layer(*isolbox.NBULAY)
    for left, bottom, l, w in boxes:
        # the kit's isolbox cell draws nBuLay 0.4 um inside its outer edge
        inset = 0.4
        cell.shapes(layer).insert(db.DBox(left + inset, bottom + inset, left + l - inset, bottom + w - inset))
    layout.write(str(path))


def test_isolbox_instances_added_before_ends():
    boxes = [("xiso3", "out", "out", (16.04, 7.59)), ("xiso3r", "r3", "vdd", (5.4, 6.54))]
    text = isolbox.add_isolboxes(EXTRACTED, "cell", boxes)
    lines = text.splitlines()
    assert lines[-3] == "Xxiso3 out out vss isolbox l=16.040u w=7.590u"
    assert lines[-2] == "Xxiso3r r3 vdd vss isolbox l=5.400u w=6.540u"
    assert lines[-1] == ".ends"


def test_isolbox_refuses_an_unknown_net_or_cell():
    with pytest.raises(ValueError, match="net rf_out"):
        isolbox.add_isolboxes(EXTRACTED, "cell", [("xiso3", "rf_out", "vdd", (8.0, 6.0))])
    with pytest.raises(ValueError, match="net vdd_iso"):
        isolbox.add_isolboxes(EXTRACTED, "cell", [("xiso3", "out", "vdd_iso", (8.0, 6.0))])
    with pytest.raises(ValueError, match="0 .subckt other"):
        isolbox.add_isolboxes(EXTRACTED, "other", [])


def test_isolbox_list_read_with_each_box_nwell(tmp_path):
    listing = tmp_path / "cell.isolbox"
    listing.write_text("xiso3 out out 16.040 7.590\n\nxiso3r r3 vdd 5.400 6.540\n")
    assert isolbox.read_list(listing) == [("xiso3", "out", "out", (16.04, 7.59)),
                                          ("xiso3r", "r3", "vdd", (5.4, 6.54))]


def test_isolbox_sizes_read_from_the_drawn_nbulay(tmp_path):
    gds = tmp_path / "cell.gds"
    nbulay_gds(gds, [(0, 0, 16.04, 7.59), (30, 0, 5.4, 6.54)])
    sizes = sorted(isolbox.drawn_sizes(gds, "cell"))
    assert sizes[0] == pytest.approx((5.4, 6.54), abs=0.002)
    assert sizes[1] == pytest.approx((16.04, 7.59), abs=0.002)
    isolbox.check_drawn([("a", "out", "out", (16.04, 7.59)), ("b", "r3", "vdd", (5.4, 6.54))], sizes)


def test_isolbox_refuses_a_listed_size_that_is_not_drawn_and_an_unlisted_one(tmp_path):
    gds = tmp_path / "cell.gds"
    nbulay_gds(gds, [(0, 0, 16.04, 7.59), (30, 0, 5.4, 6.54)])
    sizes = isolbox.drawn_sizes(gds, "cell")
    with pytest.raises(ValueError, match="no nBuLay of 7.590 by 16.040"):
        isolbox.check_drawn([("a", "out", "out", (7.59, 16.04)), ("b", "r3", "vdd", (5.4, 6.54))], sizes)
    with pytest.raises(ValueError, match="not listed"):
        isolbox.check_drawn([("a", "out", "out", (16.04, 7.59))], sizes)


def test_isolbox_list_garbled_or_missing(tmp_path):
    listing = tmp_path / "cell.isolbox"
    listing.write_text("xiso3 out 16.040\n")
    with pytest.raises(ValueError, match="expected"):
        isolbox.read_list(listing)

    # the list of the old format, without the NWell's net
    listing.write_text("xiso3 out 16.040 7.590\n")
    with pytest.raises(ValueError, match="expected 'name isosub nwell l w'"):
        isolbox.read_list(listing)
    listing.write_text("xiso3 out out 16.040 7.590 vss\n")
    with pytest.raises(ValueError, match="expected"):
        isolbox.read_list(listing)
    listing.write_text("xiso3 out out nan 7.59\n")
    with pytest.raises(ValueError, match="out of range"):
        isolbox.read_list(listing)
    listing.write_text("xiso3 out out wide 7.59\n")
    with pytest.raises(ValueError, match="not numbers"):
        isolbox.read_list(listing)
    netlist = tmp_path / "cell.spice"
    netlist.write_text(EXTRACTED)
    nbulay_gds(tmp_path / "cell.gds", [])
    assert isolbox.main([str(netlist), str(tmp_path / "none.isolbox"), str(tmp_path / "cell.gds"), "cell",
                         str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


# EXTBLOCK
def test_extblock_covers_the_resistor_and_its_heads_grown(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cell")
    cell.shapes(layout.layer(*extblock.POLY_RES)).insert(db.DBox(0, 0, 0.5, 40))
    cell.shapes(layout.layer(*extblock.GAT_POLY)).insert(db.DBox(0, -0.43, 0.5, 0))
    cell.shapes(layout.layer(*extblock.GAT_POLY)).insert(db.DBox(0, 40, 0.5, 40.43))
    cell.shapes(layout.layer(*extblock.GAT_POLY)).insert(db.DBox(5, 0, 5.13, 2))
    path = tmp_path / "cell.gds"
    layout.write(str(path))
    assert extblock.add_extblock(str(path), "cell") == 1
    result = db.Layout()
    result.read(str(path))
    region = db.Region(result.top_cell().begin_shapes_rec(result.layer(*extblock.EXT_BLOCK)))
    assert region.count() == 1
    assert region.bbox().to_dtype(result.dbu) == db.DBox(-0.18, -0.61, 0.68, 40.61)


def test_extblock_refuses_a_missing_cell_or_file(tmp_path):
    layout = db.Layout()
    layout.create_cell("other")
    path = tmp_path / "cell.gds"
    layout.write(str(path))
    with pytest.raises(SystemExit, match="no cell cell"):
        extblock.add_extblock(str(path), "cell")
    with pytest.raises(SystemExit, match="cannot read"):
        extblock.add_extblock(str(tmp_path / "none.gds"), "cell")


# NET CAPACITANCE
NETLIST = """.subckt other a y
C0 a y 100f
.ends
.subckt cell a y g3 vss
C0 a vss 10f
C1 vss a 2.5e-15
C2 y a 0.004p
C3 g3 y 1f
X0 a y vss vss sg13_lv_nmos w=1u l=0.13u
.ends
"""


def test_net_caps_sums_both_orders_and_units():
    pairs = net_caps.capacitances(NETLIST, "cell")
    assert net_caps.total(pairs, "a") == pytest.approx(16.5)
    assert net_caps.total(pairs, "y") == pytest.approx(5.0)
    assert net_caps.coupling(pairs, "a", "y") == pytest.approx(4.0)
    assert net_caps.coupling(pairs, "y", "a") == pytest.approx(4.0)
    assert net_caps.coupling(pairs, "a", "g3") == 0.0


def test_net_caps_refuses_garbled_missing_or_non_finite():
    with pytest.raises(ValueError, match="net z"):
        net_caps.total(net_caps.capacitances(NETLIST, "cell"), "z")
    with pytest.raises(ValueError, match="unreadable"):
        net_caps.capacitances(NETLIST.replace("0.004p", "four"), "cell")
    with pytest.raises(ValueError, match="unreadable"):
        net_caps.capacitances(NETLIST.replace("0.004p", "nan"), "cell")
    with pytest.raises(ValueError, match="not a finite positive"):
        net_caps.capacitances(NETLIST.replace("0.004p", "-4f"), "cell")
    with pytest.raises(ValueError, match="two nets"):
        net_caps.capacitances(NETLIST.replace("C3 g3 y 1f", "C3 g3 1f"), "cell")
    with pytest.raises(ValueError, match="no .subckt"):
        net_caps.capacitances(NETLIST, "core")


def test_net_caps_prints_figures(tmp_path, capsys):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    assert net_caps.main([str(path), "cell", "--nets", "a", "--pairs", "a:y"]) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["cap_a_ff = 16.50", "coupling_a_y_ff = 4.00"]
    assert net_caps.main([str(path), "cell", "--pairs", "a"]) == 1
