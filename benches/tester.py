import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hush import bench, figures, noise, trim  # noqa: E402


def main():
    # Only what a tester has, and NF at 1 GHz, all from nodes, so that it runs on the extracted core as well
    setting = bench.Setting()
    body = "\n".join([
        "  op",
        "  let supply_ma = -i(vdd) * 1e3",
        "  print supply_ma",
        "  ac lin 1 1g 1g",
        "  let gain_db = db(2 * v(rf_out))",
        "  print gain_db",
        "  destroy all",
        "  noise v(rf_out) vsource lin 1 1g 1g 1",
        "  setplot noise1",
        "  print onoise_spectrum onoise_rsource",
    ])
    printed = setting.run("tester", setting.deck("rajah-hush tester figures and NF at 1 GHz", bench.code_loop(body)))

    rows, noise_figures = [], {}
    for code, text in bench.blocks(printed).items():
        found = bench.values(text)
        vectors = noise.parse(text)
        noise_figures[code] = noise.noise_figure_db(vectors["onoise_spectrum"], noise.source_vector(vectors, "rsource"))
        rows.append((code, bench.probe(found, "gain_db"), bench.probe(found, "supply_ma")))
        bench.emit(f"gain_code{code}_db", rows[-1][1])
        bench.emit(f"supply_code{code}_ma", rows[-1][2])
        bench.emit(f"nf_code{code}_db", noise_figures[code])

    result = trim.pick(rows)
    best = figures.best_code(noise_figures)
    bench.emit("picked_code", result.code)
    bench.emit("best_code", best)
    bench.emit("nf_best_db", noise_figures[best])
    bench.emit("nf_trimmed_db", noise_figures[result.code])
    bench.emit("nf_excess_db", figures.excess_db(noise_figures, result.code))


if __name__ == "__main__":
    main()
