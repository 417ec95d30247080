import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hush import bench, figures, netlist, noise, trim  # noqa: E402

BAND = "noise v(rf_out) vsource lin 12 0.3g 2.5g 1"
# A test current where Mi's channel noise enters: y to ground
PROBE = "iprobe xdut.y 0 dc 0 ac 0"


def finite(found, name):
    value = bench.probe(found, name)
    if not math.isfinite(value):
        raise SystemExit(f"the run printed {name} = {value}")
    return value


def main():
    setting = bench.Setting()
    devices = setting.devices()
    mi = netlist.find(devices, "sg13_lv_nmos", g="xdut.x", d="xdut.y")
    m2 = netlist.find(devices, "sg13_lv_nmos", g="xdut.a", s="0")

    # TESTER FIGURES, DESIGN TERMS AND NOISE AT EVERY CODE
    # Each noise analysis starts from an empty plot list: after the two AC runs its spectrum is no longer
    # named noise1, and setplot fails
    body = "\n".join([
        "  op",
        "  let supply_ma = -i(vdd) * 1e3",
        "  print supply_ma",
        f"  print {bench.mos_probe(m2, 'gm')} {bench.mos_probe(m2, 'ids')}",
        "  ac lin 1 1g 1g",
        "  let gain_db = db(2 * v(rf_out))",
        "  let s_ac = v(xdut.a) / v(xdut.x)",
        "  let a_ac = -v(xdut.y) / v(xdut.x)",
        "  let k3_ac = v(xdut.g3) / v(xdut.y)",
        "  print gain_db mag(s_ac) ph(s_ac) mag(a_ac) ph(a_ac) mag(k3_ac) ph(k3_ac)",
        "  alter @vsource[acmag] = 0",
        "  alter @iprobe[acmag] = 1",
        "  ac lin 1 1g 1g",
        "  let avc_ac = v(xdut.y) / v(xdut.a)",
        "  print mag(avc_ac) ph(avc_ac)",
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
    ])
    printed = setting.run("trim", setting.deck("rajah-hush tester figures and NF over the trim codes",
                                                bench.code_loop(body), PROBE))

    rows = {}
    for code, text in bench.blocks(printed).items():
        found = bench.values(text)
        get = lambda name: finite(found, name)  # noqa: E731
        spot = noise.parse(text.split("band_nf_max")[0])
        rows[code] = dict(supply=get("supply_ma"), gain=get("gain_db"), band=get("band_nf_max"),
                          nf=noise.noise_figure_db(spot["onoise_spectrum"], noise.source_vector(spot, "rsource")),
                          share=noise.share_pct(spot, mi.path), s=get("mag(s_ac)"), a=get("mag(a_ac)"),
                          k3=get("mag(k3_ac)"), avc=get("mag(avc_ac)"), gm2=get(bench.mos_probe(m2, "gm")),
                          i2=get(bench.mos_probe(m2, "ids")))
    column = lambda name: {code: rows[code][name] for code in bench.CODES}  # noqa: E731

    for code in bench.CODES:
        row = rows[code]
        bench.emit(f"supply_code{code}_ma", row["supply"])
        bench.emit(f"gain_code{code}_db", row["gain"])
        bench.emit(f"nf_code{code}_db", row["nf"])
        bench.emit(f"nf_band_code{code}_db", row["band"])
    best = figures.best_code(column("nf"))
    bench.emit("best_code", best)
    bench.emit("nf_best_db", rows[best]["nf"])
    bench.emit("gain_slope_db", rows[15]["gain"] - rows[0]["gain"])
    bench.emit("nf_band_worst_code_db", figures.band_worst(column("band")))
    least = figures.least_share_code(column("share"))
    bench.emit("least_share_code", least)

    # DESIGN TERMS, MEANS OVER THE CODES
    for name in ("s", "a", "k3", "avc"):
        bench.emit(f"term_{name}", sum(column(name).values()) / len(rows))
    bench.emit("term_i2_code0_ma", rows[0]["i2"] * 1e3)
    bench.emit("term_beta", trim.supply_share([rows[code]["i2"] * 1e3 for code in bench.CODES],
                                              [rows[code]["supply"] for code in bench.CODES]))
    bench.emit("term_n", trim.gm_exponent(rows[0]["gm2"], rows[15]["gm2"], rows[0]["i2"], rows[15]["i2"]))

    # TRIM PROCEDURE ON THE TESTER'S FIGURES
    try:
        result = trim.pick([(code, rows[code]["gain"], rows[code]["supply"]) for code in bench.CODES])
    except ValueError as error:
        raise SystemExit(f"the trim procedure refused the record: {error}") from None
    bench.emit("picked_code", result.code)
    bench.emit("picked_fraction", result.fraction)
    bench.emit("gy_fit", result.gy)
    bench.emit("ratio0_fit", result.ratio0)
    bench.emit("fit_residual_db", result.residual_db)
    bench.emit("nf_trimmed_db", rows[result.code]["nf"])
    bench.emit("nf_excess_db", figures.excess_db(column("nf"), result.code))
    bench.emit("pick_distance_codes", figures.pick_distance(result.code, column("share")))
    bench.emit("nf_band_max_db", figures.band_at(column("band"), result.code))


if __name__ == "__main__":
    main()
