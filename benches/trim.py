import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hush import bench, noise  # noqa: E402

# NF over the band is taken at every code and the worst code is printed, an upper bound on the trimmed code's
BAND = "noise v(rf_out) vsource lin 12 0.3g 2.5g 1"


def main():
    setting = bench.Setting()
    setting.devices()
    body = "\n".join([
        "  op",
        "  let supply_ma = -i(vdd) * 1e3",
        "  print supply_ma",
        "  ac lin 1 1g 1g",
        "  let gain_db = db(2 * v(rf_out))",
        "  print gain_db",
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
    printed = setting.run("trim", setting.deck("rajah-hush tester figures and NF over the trim codes", bench.code_loop(body)))

    figures = {}
    for code, text in bench.blocks(printed).items():
        found = bench.values(text)
        vectors = noise.parse(text.split("band_nf_max")[0])
        figures[code] = dict(supply=bench.probe(found, "supply_ma"), gain=bench.probe(found, "gain_db"),
                             nf=noise.noise_figure_db(vectors["onoise_spectrum"], noise.source_vector(vectors, "rsource")),
                             band=bench.probe(found, "band_nf_max"))

    for code, row in figures.items():
        bench.emit(f"supply_code{code}_ma", row["supply"])
        bench.emit(f"gain_code{code}_db", row["gain"])
        bench.emit(f"nf_code{code}_db", row["nf"])
        bench.emit(f"nf_band_code{code}_db", row["band"])
    # The trim procedure is not built yet, so nf_trimmed_db and nf_excess_db are not printed
    best = min(figures, key=lambda code: figures[code]["nf"])
    bench.emit("best_code", best)
    bench.emit("nf_best_db", figures[best]["nf"])
    bench.emit("gain_slope_db", figures[15]["gain"] - figures[0]["gain"])
    bench.emit("nf_band_max_db", max(row["band"] for row in figures.values()))


if __name__ == "__main__":
    main()
