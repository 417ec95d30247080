import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hush import bench, cancellation, figures, netlist, noise, trim  # noqa: E402

BAND = "noise v(rf_out) vsource lin 12 0.3g 2.5g 1"


def finite(found, name):
    value = bench.probe(found, name)
    if not math.isfinite(value):
        raise SystemExit(f"the run printed {name} = {value}")
    return value


def complex_value(found, name):
    return complex(finite(found, f"real({name})"), finite(found, f"imag({name})"))


def output_factor(found, ratio):
    """|v(rf_out) / (v(g3) + r v(a))|, with r the signed ratio of the two paths' transconductances into the
    shorted rf_out, so that the voltages the paths receive divide out."""
    out = complex_value(found, "v(rf_out)")
    return abs(out / (complex_value(found, "v(xdut.g3)") + ratio * complex_value(found, "v(xdut.a)")))


def main():
    setting = bench.Setting()
    devices = setting.devices()
    mi = netlist.find_group(devices, "sg13_lv_nmos", g="xdut.x", d="xdut.y")
    m2 = netlist.find_group(devices, "sg13_lv_nmos", g="xdut.a", s="0")

    # TESTER FIGURES, DESIGN TERMS AND NOISE AT EVERY CODE
    # Each noise analysis starts from an empty plot list: after the two AC runs its spectrum is no longer
    # named noise1, and setplot fails
    body = "\n".join([
        "  op",
        "  let supply_ma = -i(vdd) * 1e3",
        "  let supply_mw = -i(vdd) * v(vdd) * 1e3",
        "  print supply_ma supply_mw",
        *[f"  print {name}" for name in bench.group_probes(m2, "ids")],
        "  ac lin 1 1g 1g",
        "  let gain_db = db(2 * v(rf_out))",
        "  let s_ac = v(xdut.a) / v(xdut.x)",
        "  let a_ac = -v(xdut.y) / v(xdut.x)",
        "  let k3_ac = v(xdut.g3) / v(xdut.y)",
        "  print gain_db mag(s_ac) ph(s_ac) mag(a_ac) ph(a_ac) mag(k3_ac) ph(k3_ac)",
        "  print real(v(rf_out)) imag(v(rf_out)) real(v(xdut.g3)) imag(v(xdut.g3)) real(v(xdut.a)) imag(v(xdut.a))",
        "  print real(v(xdut.x)) imag(v(xdut.x)) real(v(xdut.y)) imag(v(xdut.y))",
        "  alter @vsource[acmag] = 0",
        "  alter @iprobe[acmag] = 1",
        "  ac lin 1 1g 1g",
        "  let avc_ac = v(xdut.y) / v(xdut.a)",
        "  let k3_null = v(xdut.g3) / v(xdut.y)",
        "  print mag(avc_ac) ph(avc_ac) mag(k3_null)",
        "  let probe_x = v(xdut.x)",
        "  let probe_y = v(xdut.y)",
        "  let probe_a = v(xdut.a)",
        "  print real(probe_x) imag(probe_x) real(probe_y) imag(probe_y) real(probe_a) imag(probe_a)",
        "  alter @vsource[acmag] = 1",
        "  alter @iprobe[acmag] = 0",
        "  destroy all",
        "  noise v(rf_out) vsource lin 1 1g 1g 1",
        "  setplot noise1",
        "  print all",
        "  destroy all",
        f"  {BAND}",
        "  setplot noise1",
        "  let band_nf = 10 * log10(onoise_spectrum^2 / onoise_rsource^2)",
        "  let band_nf_max = vecmax(band_nf)",
        "  print band_nf_max",
        *bench.HOLD,
        "  alter @vsource[acmag] = 0",
        "  alter @vtest_a[acmag] = 1",
        "  ac lin 1 1g 1g",
        "  let gm2_eff = i(vshort) / v(xdut.a)",
        "  print real(gm2_eff) imag(gm2_eff)",
        "  alter @vtest_a[acmag] = 0",
        "  alter @vtest_g3[acmag] = 1",
        "  ac lin 1 1g 1g",
        "  let gm3_eff = i(vshort) / v(xdut.g3)",
        "  print real(gm3_eff) imag(gm3_eff)",
    ])
    printed = setting.run("trim", setting.deck("rajah-hush tester figures and NF over the trim codes",
                                                bench.code_loop(body), bench.PROBE, *bench.TEST_ELEMENTS))

    rows = {}
    for code, text in bench.blocks(printed).items():
        found = bench.values(text)
        get = lambda name: finite(found, name)  # noqa: E731
        spot = noise.parse(text.split("band_nf_max")[0])
        ratio = complex_value(found, "gm2_eff") / complex_value(found, "gm3_eff")
        nodes = lambda names: [complex_value(found, name) for name in names]  # noqa: E731
        try:
            divider = trim.divider_share(nodes(["v(xdut.x)", "v(xdut.y)", "v(xdut.a)"]),
                                         nodes(["probe_x", "probe_y", "probe_a"]))
        except ValueError as error:
            raise SystemExit(f"code {code}: {error}") from None
        rows[code] = dict(supply=get("supply_ma"), power=get("supply_mw"), gain=get("gain_db"), band=get("band_nf_max"),
                          nf=noise.noise_figure_db(spot["onoise_spectrum"], noise.source_vector(spot, "rsource")),
                          share=noise.share_pct(spot, [device.path for device in mi.devices]), s=get("mag(s_ac)"), a=get("mag(a_ac)"),
                          k3=get("mag(k3_ac)"), k3_null=get("mag(k3_null)"), avc=get("mag(avc_ac)"),
                          i2=bench.group_sum(found, m2, "ids"), ratio=abs(ratio), af=output_factor(found, ratio),
                          divider=divider)
    column = lambda name: {code: rows[code][name] for code in bench.CODES}  # noqa: E731

    for code in bench.CODES:
        row = rows[code]
        bench.emit(f"supply_code{code}_ma", row["supply"])
        bench.emit(f"gain_code{code}_db", row["gain"])
        bench.emit(f"nf_code{code}_db", row["nf"])
        bench.emit(f"nf_band_code{code}_db", row["band"])
        bench.emit(f"ratio_ac_code{code}", row["ratio"])
        bench.emit(f"af_code{code}", row["af"])
    bench.emit("power_code15_mw", rows[15]["power"])
    best = figures.best_code(column("nf"))
    bench.emit("best_code", best)
    bench.emit("nf_best_db", rows[best]["nf"])
    bench.emit("gain_slope_db", rows[15]["gain"] - rows[0]["gain"])
    bench.emit("nf_band_worst_code_db", figures.band_worst(column("band")))
    # No row reads the least-share code, so a share without a vertex leaves it unprinted and the rows stand
    try:
        least = figures.least_share_code(column("share"))
        bench.emit("least_share_code", least)
    except cancellation.NoVertex as error:
        print(f"no least-share code: {error}", file=sys.stderr)
        least = None

    # DESIGN TERMS, MEANS OVER THE CODES
    means = {name: sum(column(name).values()) / len(rows)
             for name in ("s", "a", "k3", "k3_null", "avc", "divider")}
    for name, value in means.items():
        bench.emit(f"term_{name}", value)
    currents = [rows[code]["i2"] * 1e3 for code in bench.CODES]
    supplies = [rows[code]["supply"] for code in bench.CODES]
    gains = [rows[code]["gain"] for code in bench.CODES]
    other = supplies[0] - currents[0]
    beta = trim.supply_share(currents, supplies)
    exponent = trim.gm_exponent(rows[0]["ratio"], rows[15]["ratio"], rows[0]["i2"], rows[15]["i2"])
    rho = means["s"] / (means["k3"] * means["a"])
    kappa = trim.af_slope(currents, gains, [rows[code]["ratio"] for code in bench.CODES], rho)
    for name, value in (("i2_code0_ma", currents[0]), ("other_ma", other), ("beta", beta), ("n", exponent),
                        ("rho", rho), ("kappa", kappa)):
        bench.emit(f"term_{name}", value)
    bench.emit("af_span", rows[15]["af"] / rows[0]["af"])

    # This corner's own gamma, to set beside the typical one
    record = list(zip(bench.CODES, gains, supplies))
    try:
        own = trim.constants_from_terms(record, means["s"], means["a"], means["k3"], means["k3_null"], means["avc"],
                                        means["divider"], other, beta, exponent, kappa)
    except ValueError as error:
        raise SystemExit(f"the corner's own terms give no constants: {error}") from None
    bench.emit("term_gamma", own.gamma)

    # TRIM PROCEDURE ON THE TESTER'S FIGURES
    try:
        result = trim.pick(record)
    except ValueError as error:
        raise SystemExit(f"the trim procedure refused the record: {error}") from None
    bench.emit("picked_code", result.code)
    bench.emit("picked_fraction", result.fraction)
    bench.emit("gy_fit", result.gy)
    bench.emit("a_fit", result.a)
    bench.emit("rho_fit", result.rho)
    bench.emit("ratio0_fit", result.ratio0)
    bench.emit("fit_residual_db", result.residual_db)
    bench.emit("nf_trimmed_db", rows[result.code]["nf"])
    bench.emit("nf_excess_db", figures.excess_db(column("nf"), result.code))
    if least is not None:
        bench.emit("pick_distance_codes", figures.pick_distance(result.code, column("share")))
    bench.emit("nf_band_max_db", figures.band_at(column("band"), result.code))


if __name__ == "__main__":
    main()
