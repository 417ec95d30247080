import pytest

from hush import bench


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
