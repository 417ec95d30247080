import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hush import bench, cancellation, netlist, noise  # noqa: E402

RS = 50.0
TERMS = ("suppression", "avc_ac", "k3_ac", "gm2_eff", "gm3_eff")
SCALES = (("avc_ac", 1, ""), ("k3_ac", 1, ""), ("gm2_eff", 1e3, "_ms"), ("gm3_eff", 1e3, "_ms"))
S_CODE = 8


def complex_figure(found, name):
    return bench.probe(found, f"mag({name})"), math.degrees(bench.probe(found, f"ph({name})"))


def main():
    setting = bench.Setting()
    devices = setting.devices()

    # DEVICES BY THEIR TERMINALS
    mi = netlist.find_group(devices, "sg13_lv_nmos", g="xdut.x", d="xdut.y")
    m2 = netlist.find_group(devices, "sg13_lv_nmos", g="xdut.a", s="0")
    m3 = netlist.find_group(devices, "sg13_lv_nmos", g="xdut.g3", s="rf_out")
    rf = netlist.find(devices, "rppd", n1="xdut.x", n2="xdut.y")
    cf1 = [one for one in devices if one.model == "cap_cmim" and {*one.nodes} == {"xdut.a", "xdut.y"}]
    cf2 = [one for one in devices if one.model == "cap_cmim" and {*one.nodes} == {"xdut.a", "xdut.x"}]
    c3 = [one for one in devices if one.model == "cap_cmim" and {*one.nodes} == {"xdut.y", "xdut.g3"}]
    if not (cf1 and cf2 and c3):
        raise SystemExit("the divider or C3 was not found by its terminals")
    wires = {net: sum(netlist.value(one) for one in devices if one.model == "c" and net in one.nodes)
             for net in ("xdut.a", "xdut.g3")}

    # OPERATING POINT AND NOISE AT EVERY CODE
    probes = [name for group in (m2, m3) for parameter in ("gm", "ids", "cgg", "cgsol", "cgdol", "cgd")
              for name in bench.group_probes(group, parameter)]
    probes += [bench.cap_probe(one) for one in cf1 + cf2 + c3]
    probes.append(f"@n.{rf.path}.nr1[r_dc]")
    hold = bench.HOLD
    body = "\n".join(
        ["  op"] + [f"  print {probe}" for probe in probes] +
        ["  noise v(rf_out) vsource lin 1 1g 1g 1", "  setplot noise1", "  print all",

         # s from the source drive
         "  ac lin 1 1g 1g", "  let suppression = v(xdut.a) / v(xdut.x)", "  print mag(suppression) ph(suppression)",

         # Avc* and k3 from the test current at y
         "  alter @vsource[acmag] = 0", "  alter @iprobe[acmag] = 1", "  ac lin 1 1g 1g",
         "  let avc_ac = v(xdut.y) / v(xdut.a)", "  let k3_ac = v(xdut.g3) / v(xdut.y)",
         "  print mag(avc_ac) ph(avc_ac) mag(k3_ac) ph(k3_ac)", "  alter @iprobe[acmag] = 0"] +

        # each path's transconductance into the shorted rf_out
        hold +
        ["  alter @vtest_a[acmag] = 1", "  ac lin 1 1g 1g", "  let gm2_eff = i(vshort) / v(xdut.a)",
         "  print mag(gm2_eff) ph(gm2_eff)", "  alter @vtest_a[acmag] = 0",
         "  alter @vtest_g3[acmag] = 1", "  ac lin 1 1g 1g", "  let gm3_eff = i(vshort) / v(xdut.g3)",
         "  print mag(gm3_eff) ph(gm3_eff)"])
    deck = setting.deck("rajah-hush noise cancellation over the trim codes", bench.code_loop(body), bench.PROBE,
                        *bench.TEST_ELEMENTS)
    printed = setting.run("cancel", deck)

    rows = []
    for code, text in sorted(bench.blocks(printed).items()):
        found = bench.values(text)
        get = lambda group, parameter: bench.group_sum(found, group, parameter)  # noqa: E731
        caps = lambda group: sum(bench.probe(found, bench.cap_probe(one)) for one in group)  # noqa: E731

        # Cgd2 sees the cascode node, whose gain from a is near -1, so it counts twice
        ca = get(m2, "cgg") + get(m2, "cgsol") + 2 * get(m2, "cgdol") + get(m2, "cgd") + wires["xdut.a"]
        # out is quiet at the null, so all of Cgs3 counts to ground
        cg3 = get(m3, "cgg") + get(m3, "cgsol") + get(m3, "cgdol") + wires["xdut.g3"]
        k3 = cancellation.k3(caps(c3), cg3)
        avc = cancellation.avc(RS, bench.probe(found, f"@n.{rf.path}.nr1[r_dc]"), caps(cf1), caps(cf2), ca)
        vectors = noise.parse(text)
        share = noise.share_pct(vectors, [device.path for device in mi.devices])
        nf = noise.noise_figure_db(vectors["onoise_spectrum"], noise.source_vector(vectors, "rsource"))
        terms = {name: complex_figure(found, name) for name in TERMS}
        rows.append(dict(code=code, ratio=get(m2, "gm") / get(m3, "gm"), target=k3 * avc, ca=ca, k3=k3, avc=avc,
                         share=share, nf=nf, i2=get(m2, "ids"), i3=get(m3, "ids"), terms=terms,
                         ratio_ac=terms["gm2_eff"][0] / terms["gm3_eff"][0],
                         target_ac=terms["k3_ac"][0] * terms["avc_ac"][0]))

    # PREDICTIONS AGAINST THE LEAST SHARE
    codes = [row["code"] for row in rows]
    formula = cancellation.predicted_code(codes, [row["ratio"] for row in rows], [row["target"] for row in rows])
    circuit = cancellation.predicted_code(codes, [row["ratio_ac"] for row in rows],
                                          [row["target_ac"] for row in rows])
    for row in rows:
        code = row["code"]
        bench.emit(f"ratio_code{code}", row["ratio"])
        bench.emit(f"target_code{code}", row["target"])
        bench.emit(f"ca_code{code}_pf", row["ca"] * 1e12)
        bench.emit(f"k3_code{code}", row["k3"])
        bench.emit(f"avc_code{code}", row["avc"])
        for name, scale, unit in SCALES:
            magnitude, degrees = row["terms"][name]
            bench.emit(f"{name}_code{code}{unit}", magnitude * scale)
            bench.emit(f"{name}_phase_code{code}_deg", degrees)
        bench.emit(f"ratio_ac_code{code}", row["ratio_ac"])
        bench.emit(f"target_ac_code{code}", row["target_ac"])
        bench.emit(f"s_code{code}", row["terms"]["suppression"][0])
        bench.emit(f"mi_share_code{code}_pct", row["share"])
        bench.emit(f"nf_code{code}_db", row["nf"])
        bench.emit(f"i2_code{code}_ma", row["i2"] * 1e3)
        bench.emit(f"i3_code{code}_ma", row["i3"] * 1e3)
    bench.emit("s", next(row for row in rows if row["code"] == S_CODE)["terms"]["suppression"][0])
    bench.emit("i3_drift_pct", cancellation.spread_pct(codes, [row["i3"] for row in rows]))
    bench.emit("ratio_span", cancellation.ratio_span(codes, [row["ratio"] for row in rows]))
    bench.emit("predicted_code_formula", formula)
    bench.emit("predicted_code_circuit", circuit)
    bench.emit("predicted_margin_codes", cancellation.predicted_margin(circuit))

    bench.emit("mi_share_min_pct", cancellation.least_share(codes, [row["share"] for row in rows])[1])

    # The share is near its floor over two or three codes, so the least is taken between codes. Where it
    # has no vertex the code error is left unprinted, so that cancel_typical fails and the other rows stand.
    try:
        fitted = cancellation.least_code(codes, [row["share"] for row in rows])
    except cancellation.NoVertex as error:
        print(f"no least-share code: {error}", file=sys.stderr)
        return
    bench.emit("least_share_code", fitted)
    bench.emit("code_error_formula", cancellation.code_error(fitted, formula))
    bench.emit("code_error", cancellation.code_error(fitted, circuit))


if __name__ == "__main__":
    main()
