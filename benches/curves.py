import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hush import bench, datasheet  # noqa: E402

SWEEP = "lin 100 50meg 5g"
SPOT_HZ = 1e9


def main():
    # S21 into the mixer, S11 and the noise densities over frequency at every code, as tables for the plots
    setting = bench.Setting()
    body = "\n".join([
        f"  ac {SWEEP}",
        "  let s21_db = db(2 * v(rf_out))",
        "  let zin = v(rf_in) / (-i(vsource))",
        "  let s11_db = db((zin - 50) / (zin + 50))",
        "  wrdata curves_ac_code{$&code}.txt s21_db s11_db",
        "  destroy all",
        f"  noise v(rf_out) vsource {SWEEP} 1",
        "  setplot noise1",
        "  wrdata curves_noise_code{$&code}.txt onoise_spectrum onoise_rsource",
    ])
    control = "\n".join(["set wr_singlescale", "set wr_vecnames", bench.code_loop(body)])
    setting.run("curves", setting.deck("rajah-hush S21, S11 and noise over frequency", control))

    # SPOT FIGURES
    # At 1 GHz, to be set beside the sparam and tester benches
    for code in bench.CODES:
        try:
            ac = datasheet.columns(setting.folder / f"curves_ac_code{code}.txt", ["s21_db", "s11_db"])
            densities = datasheet.columns(setting.folder / f"curves_noise_code{code}.txt",
                                          ["onoise_spectrum", "onoise_rsource"])
            nf = datasheet.noise_figure_curve(densities["onoise_spectrum"], densities["onoise_rsource"])
            bench.emit(f"s21_code{code}_1g_db", datasheet.at(ac["frequency"], ac["s21_db"], SPOT_HZ))
            bench.emit(f"nf_code{code}_1g_db", datasheet.at(densities["frequency"], nf, SPOT_HZ))
        except ValueError as error:
            raise SystemExit(str(error)) from None


if __name__ == "__main__":
    main()
