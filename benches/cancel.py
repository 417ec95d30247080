import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hush import bench, cancellation, netlist, noise  # noqa: E402

RS = 50.0
# A test current where Mi's channel noise enters: y to ground
PROBE = "iprobe xdut.y 0 dc 0 ac 0"


def main():
    setting = bench.Setting()
    devices = setting.devices()

    # DEVICES BY THEIR TERMINALS
    mi = netlist.find(devices, "sg13_lv_nmos", g="xdut.x", d="xdut.y")
    m2 = netlist.find(devices, "sg13_lv_nmos", g="xdut.a", s="0")
    m3 = netlist.find(devices, "sg13_lv_nmos", g="xdut.g3", s="rf_out")
    rf = netlist.find(devices, "rppd", n1="xdut.x", n2="xdut.y")
    cf1 = [one for one in devices if one.model == "cap_cmim" and {*one.nodes} == {"xdut.a", "xdut.y"}]
    cf2 = [one for one in devices if one.model == "cap_cmim" and {*one.nodes} == {"xdut.a", "xdut.x"}]
    c3 = [one for one in devices if one.model == "cap_cmim" and {*one.nodes} == {"xdut.y", "xdut.g3"}]
    if not (cf1 and cf2 and c3):
        raise SystemExit("the divider or C3 was not found by its terminals")
    wires = {net: sum(netlist.value(one) for one in devices if one.model == "c" and net in one.nodes)
             for net in ("xdut.a", "xdut.g3")}

    # OPERATING POINT AND NOISE AT EVERY CODE
    mos = [(device, parameter) for device in (m2, m3) for parameter in ("gm", "ids", "cgg", "cgsol", "cgdol", "cgd")]
    probes = [bench.mos_probe(*pair) for pair in mos] + [bench.cap_probe(one) for one in cf1 + cf2 + c3]
    probes.append(f"@n.{rf.path}.nr1[r_dc]")
    body = "\n".join(["  op"] + [f"  print {probe}" for probe in probes] +
                     ["  noise v(rf_out) vsource lin 1 1g 1g 1", "  setplot noise1", "  print all",
                      "  alter @vsource[acmag] = 0", "  alter @iprobe[acmag] = 1", "  ac lin 1 1g 1g",
                      "  let avc_ac = v(xdut.y) / v(xdut.a)", "  let k3_ac = v(xdut.g3) / v(xdut.y)",
                      "  print mag(avc_ac) ph(avc_ac) mag(k3_ac) ph(k3_ac)",
                      "  alter @vsource[acmag] = 1", "  alter @iprobe[acmag] = 0"])
    printed = setting.run("cancel", setting.deck("rajah-hush noise cancellation over the trim codes", bench.code_loop(body), PROBE))

    rows = []
    for code, text in bench.blocks(printed).items():
        found = bench.values(text)
        get = lambda device, parameter: bench.probe(found, bench.mos_probe(device, parameter))  # noqa: E731
        caps = lambda group: sum(bench.probe(found, bench.cap_probe(one)) for one in group)  # noqa: E731

        # Cgd2 sees the cascode node, whose gain from a is near -1, so it counts twice
        ca = get(m2, "cgg") + get(m2, "cgsol") + 2 * get(m2, "cgdol") + get(m2, "cgd") + wires["xdut.a"]
        # out is quiet at the null, so all of Cgs3 counts to ground
        cg3 = get(m3, "cgg") + get(m3, "cgsol") + get(m3, "cgdol") + wires["xdut.g3"]
        k3 = cancellation.k3(caps(c3), cg3)
        avc = cancellation.avc(RS, bench.probe(found, f"@n.{rf.path}.nr1[r_dc]"), caps(cf1), caps(cf2), ca)
        share = noise.share_pct(noise.parse(text), mi.path)
        rows.append(dict(code=code, ratio=get(m2, "gm") / get(m3, "gm"), target=k3 * avc, ca=ca, k3=k3, avc=avc,
                         share=share, i2=get(m2, "ids"), i3=get(m3, "ids"),
                         avc_ac=bench.probe(found, "mag(avc_ac)"), k3_ac=bench.probe(found, "mag(k3_ac)")))

    # PREDICTION AGAINST THE LEAST SHARE
    predicted = cancellation.predicted_code([row["code"] for row in rows], [row["ratio"] for row in rows],
                                            [row["target"] for row in rows])
    least = min(rows, key=lambda row: row["share"])
    for row in rows:
        code = row["code"]
        bench.emit(f"ratio_code{code}", row["ratio"])
        bench.emit(f"target_code{code}", row["target"])
        bench.emit(f"ca_code{code}_pf", row["ca"] * 1e12)
        bench.emit(f"k3_code{code}", row["k3"])
        bench.emit(f"avc_code{code}", row["avc"])
        bench.emit(f"mi_share_code{code}_pct", row["share"])
        bench.emit(f"avc_ac_code{code}", row["avc_ac"])
        bench.emit(f"k3_ac_code{code}", row["k3_ac"])
        bench.emit(f"i2_code{code}_ma", row["i2"] * 1e3)
        bench.emit(f"i3_code{code}_ma", row["i3"] * 1e3)
    i3 = [row["i3"] for row in rows]
    bench.emit("i3_drift_pct", 100 * (max(i3) - min(i3)) / (sum(i3) / len(i3)))
    bench.emit("ratio_span", rows[-1]["ratio"] / rows[0]["ratio"])
    bench.emit("predicted_code", predicted)
    bench.emit("predicted_margin_codes", min(predicted, 15 - predicted))
    # The share is near its floor over two or three codes, so the least is taken between codes
    fitted = cancellation.least_code([row["code"] for row in rows], [row["share"] for row in rows])
    bench.emit("least_share_code", fitted)
    bench.emit("code_error", cancellation.code_error(fitted, predicted))
    bench.emit("mi_share_min_pct", least["share"])


if __name__ == "__main__":
    main()
