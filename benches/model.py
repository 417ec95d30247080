import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hush import bench, model, netlist, noise  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "rajah_hush.va"
OPENVAF = "openvaf"
BAND = "ac lin 23 0.3g 2.5g"
NODES = "v(rf_in) v(xdut.x) v(xdut.y) v(xdut.a) v(xdut.g3) v(rf_out)"


def read_columns(path, count):
    """count complex vectors from a wrdata file: the frequency and each vector's real and imaginary parts."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"{path}: {error}") from None
    if table.shape[1] != 3 * count or table.shape[0] < 3 or not np.all(np.isfinite(table)):
        raise SystemExit(f"{path}: expected {count} complex vectors of finite numbers, got {table.shape}")
    frequencies = table[:, 0]
    return frequencies, [table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(count)]


def read_run(folder, name, code):
    frequencies, columns = read_columns(folder / f"{name}_{code}", len(model.NODES))
    return frequencies, dict(zip(model.NODES, columns))


def noise_terms(text, groups):
    """Each term's output noise power (V^2/Hz), the total and the source's, from one code's breakdown. The
    injector term is what the source and the other terms leave of the total, so it also carries the bias and
    the servo."""
    vectors = noise.parse(text)
    terms = {term: sum(noise.device_power(vectors, path) for path in paths) for term, paths in groups.items()}
    total = vectors["onoise_spectrum"] ** 2
    source = noise.device_power(vectors, "rsource")
    rest = total - source - sum(power for term, power in terms.items() if term != "injector")
    if rest < terms["injector"] * (1 - 1e-6):
        raise ValueError(f"the named terms add up to more than the total of {total:.4g} V^2/Hz")
    terms["injector"] = rest
    return terms, total, source


def core_devices(devices):
    """The devices of the noise terms, each a group of parallel fingers, and Rf and the divider's units."""
    found = dict(mi=netlist.find_group(devices, "sg13_lv_nmos", g="xdut.x", d="xdut.y"),
                 mp=netlist.find_group(devices, "sg13_lv_pmos", g="xdut.vbp", d="xdut.y"),
                 m2=netlist.find_group(devices, "sg13_lv_nmos", g="xdut.a", s="0"),
                 m3=netlist.find_group(devices, "sg13_lv_nmos", g="xdut.g3", s="rf_out"),
                 injector=netlist.find_group(devices, "sg13_lv_pmos", g="xdut.vbinj", d="rf_out"),
                 rf=netlist.find(devices, "rppd", n1="xdut.x", n2="xdut.y"))
    found["m2c"] = netlist.find_group(devices, "sg13_lv_nmos", s=found["m2"].nodes[0], d="rf_out")
    for name, nets in (("cf1", {"xdut.a", "xdut.y"}), ("cf2", {"xdut.a", "xdut.x"})):
        found[name] = [one for one in devices if one.model == "cap_cmim" and {*one.nodes} == nets]
        if not found[name]:
            raise SystemExit(f"{name} was not found by its terminals")
    return found


def core_deck(setting, found):
    probes = bench.group_probes(found["m2"], "ids") + bench.group_probes(found["m2"], "gm")
    probes += [bench.cap_probe(one) for one in found["cf1"] + found["cf2"]] + [f"@n.{found['rf'].path}.nr1[r_dc]"]
    hold = bench.HOLD
    body = "\n".join(
        ["  op", "  let supply_ma = -i(vdd) * 1e3", "  print supply_ma"] + [f"  print {name}" for name in probes] +

        # node voltages under the source, then under the test current at y
        [f"  {BAND}", f"  wrdata source_$&code {NODES}",
         "  alter @vsource[acmag] = 0", "  alter @iprobe[acmag] = 1", f"  {BAND}", f"  wrdata probe_$&code {NODES}",
         "  alter @iprobe[acmag] = 0", "  alter @vsource[acmag] = 1", "  destroy all",

         # Each noise analysis starts from an empty plot list, so that its spectrum is named noise1
         "  noise v(rf_out) vsource lin 1 1g 1g 1", "  setplot noise1", "  print all", "  destroy all"] +

        # each path's transconductance into the shorted rf_out
        hold +
        ["  alter @vsource[acmag] = 0", "  alter @vtest_a[acmag] = 1", f"  {BAND}",
         "  let gm2_eff = i(vshort) / v(xdut.a)", "  wrdata gm2_$&code gm2_eff", "  alter @vtest_a[acmag] = 0",
         "  alter @vtest_g3[acmag] = 1", f"  {BAND}", "  let gm3_eff = i(vshort) / v(xdut.g3)",
         "  wrdata gm3_$&code gm3_eff"])
    return setting.deck("rajah-hush block simulations for the model", bench.code_loop(body), bench.PROBE,
                        *bench.TEST_ELEMENTS)


def read_core(folder, printed, found):
    """The blocks at every code, Rf and the divider's capacitors, and the core's total and source noise."""
    paths = lambda *names: [device.path for name in names for device in found[name].devices]  # noqa: E731
    groups = dict(mi=paths("mi", "mp"), rf=[found["rf"].path], m2=paths("m2", "m2c"), injector=paths("injector"),
                  m3=paths("m3"))
    blocks, totals, sources = [], {}, {}
    drawn = None
    for code, text in sorted(bench.blocks(printed).items()):
        values = bench.values(text)
        frequencies, source = read_run(folder, "source", code)
        _, probe = read_run(folder, "probe", code)
        _, (gm2,) = read_columns(folder / f"gm2_{code}", 1)
        _, (gm3,) = read_columns(folder / f"gm3_{code}", 1)
        try:
            terms, totals[code], sources[code] = noise_terms(text, groups)
        except ValueError as error:
            raise SystemExit(f"code {code}: {error}") from None
        caps = lambda group: sum(bench.probe(values, bench.cap_probe(one)) for one in group)  # noqa: E731
        if drawn is None:
            drawn = (bench.probe(values, f"@n.{found['rf'].path}.nr1[r_dc]"), caps(found["cf1"]), caps(found["cf2"]))
        blocks.append(model.Block(code=code, frequencies=frequencies, source=source, probe=probe, gm2=gm2, gm3=gm3,
                                  i2=bench.group_sum(values, found["m2"], "ids"),
                                  supply=bench.probe(values, "supply_ma") * 1e-3,
                                  gm2_dc=bench.group_sum(values, found["m2"], "gm"), noise=terms))
    return blocks, drawn, totals, sources


def model_run(setting, fitted):
    """Compile the model into the run's folder and run it at every code with the same source and load."""
    osdi = setting.folder / "rajah_hush.osdi"
    try:
        done = subprocess.run([OPENVAF, str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    except FileNotFoundError:
        raise SystemExit(f"{OPENVAF} is not installed") from None
    (setting.folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not osdi.is_file():
        raise SystemExit(f"openvaf exited {done.returncode} on {SOURCE}")
    body = "\n".join([f"  {BAND}", "  let s21 = 2 * v(rf_out)", "  wrdata model_$&code v(rf_in) s21",
                      "  destroy all", "  noise v(rf_out) vsource lin 1 1g 1g 1", "  setplot noise1",
                      "  print onoise_spectrum onoise_rsource", "  destroy all"])
    # The deck runs at the corner's temperature, since the source's dtemp is taken from it
    lines = ["* rajah-hush model over the trim codes", f".temp {setting.temp:g}", ".param code=0",
             model.model_card(fitted), "vsource source 0 dc 0 ac 1", setting.source_line(), "nhush rf_in rf_out hush",
             f"cmixer rf_out 0 {model.CMIXER:g}", ".control", f"pre_osdi {osdi}", "set num_threads=1",
             bench.code_loop(body), ".endc", ".end"]
    printed = setting.run("model", "\n".join(lines) + "\n")
    rows = {}
    for code, text in bench.blocks(printed).items():
        frequencies, (vin, s21) = read_columns(setting.folder / f"model_{code}", 2)
        vectors = noise.parse(text)
        nf = noise.noise_figure_db(vectors["onoise_spectrum"], noise.source_vector(vectors, "rsource"))
        rows[code] = dict(frequencies=frequencies, vin=vin, s21=s21, nf=nf)
    return rows


def s11(vin):
    impedance = vin / ((1 - vin) / model.RS)
    return (impedance - model.RS) / (impedance + model.RS)


def main():
    setting = bench.Setting()
    found = core_devices(setting.devices())
    printed = setting.run("core", core_deck(setting, found))
    compare(setting, *read_core(setting.folder, printed, found))


def compare(setting, blocks, drawn, totals, sources):
    rf, cf1, cf2 = drawn

    # FIT
    try:
        fitted = model.fit(blocks, rf, cf1, cf2)
    except ValueError as error:
        raise SystemExit(f"the fit failed: {error}") from None
    model.save(fitted, setting.folder / "model.json", corner=setting.header.read_text().splitlines()[0][2:])
    (setting.folder / "hush.model").write_text(model.model_card(fitted) + "\n")

    # MODEL AGAINST THE CORE
    rows = model_run(setting, fitted)
    spot = model.spot_index(blocks[0].frequencies)
    core_s21, model_s21, mirror_s21, core_nf, model_nf, core_s11, model_s11 = ([] for _ in range(7))
    for block in blocks:
        row = rows[block.code]
        if not np.allclose(row["frequencies"], block.frequencies, rtol=1e-9):
            raise SystemExit(f"code {block.code}: the model ran on another frequency grid")
        core_s21.append(2 * block.source["rf_out"][spot])
        model_s21.append(row["s21"][spot])
        mirror_s21.append(model.figures(fitted, block.code)[0][0])
        core_nf.append(noise.noise_figure_db(totals[block.code] ** 0.5, sources[block.code] ** 0.5))
        model_nf.append(row["nf"])
        core_s11.append(model.db(s11(block.source["rf_in"])))
        model_s11.append(model.db(s11(row["vin"])))
    try:
        s21_error = model.largest_difference(model.db(model_s21), model.db(core_s21))
        mirror_error = model.largest_difference(model.db(mirror_s21), model.db(model_s21))
        s11_error = model.largest_difference(np.concatenate(model_s11), np.concatenate(core_s11))
        nf_error = model.largest_difference(model_nf, core_nf)
        step = model.least_step([block.gm2_dc for block in blocks])
    except ValueError as error:
        raise SystemExit(f"the comparison failed: {error}") from None

    # FIGURES
    for block, core, fit, core_noise, fit_noise in zip(blocks, core_s21, model_s21, core_nf, model_nf):
        code = block.code
        bench.emit(f"s21_core_code{code}_db", float(model.db([core])[0]))
        bench.emit(f"s21_model_code{code}_db", float(model.db([fit])[0]))
        bench.emit(f"nf_core_code{code}_db", core_noise)
        bench.emit(f"nf_model_code{code}_db", fit_noise)
        bench.emit(f"gm2_code{code}_ms", block.gm2_dc * 1e3)
        bench.emit(f"i2_code{code}_ma", block.i2 * 1e3)
    p = fitted.parameters
    for name, scale, unit in (("gmi", 1e3, "ms"), ("rl", 1, "ohm"), ("rf", 1, "ohm"), ("cin", 1e12, "pf"),
                              ("cx", 1e12, "pf"), ("cy", 1e12, "pf"), ("cfb", 1e15, "ff"), ("ca_0", 1e12, "pf"),
                              ("gm2_0", 1e3, "ms"), ("n", 1, ""), ("tau2", 1e12, "ps"), ("k3", 1, ""),
                              ("gm3_0", 1e3, "ms"), ("go_0", 1e3, "ms"), ("co", 1e15, "ff"), ("target", 1, ""),
                              ("i2_0", 1e3, "ma"), ("step3", 1e3, "ma")):
        bench.emit(f"param_{name}" + (f"_{unit}" if unit else ""), p[name] * scale)
    bench.emit("mirror_error_db", mirror_error)
    bench.emit("s11_error_db", s11_error)
    bench.emit("nf_error_db", nf_error)
    bench.emit("gm2_step_min", step)
    bench.emit("s21_error_db", s21_error)


if __name__ == "__main__":
    main()
