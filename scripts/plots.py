# Generates the datasheet's plots in doc/ from the extracted core's runs under build/plots (make plots).
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hush import datasheet, stability  # noqa: E402

RUNS = ROOT / "build/plots"
DOC = ROOT / "doc"
CORNERS = ["tt", "slow", "fast", "slow_cold", "slow_lowr"]
CURVE_CORNERS = ["tt", "slow_lowr", "fast"]
CODES = range(16)
BAND_GHZ = (0.3, 2.5)
SPOT_HZ = 1e9
LAYOUT = DOC / "rajah_hush.png"

TRIM_RUN = "signoff sim signoff/rajah_hush.toml trim"
STABILITY_RUN = "signoff sim signoff/rajah_hush.toml stability"
CURVES_RUN = "signoff sim signoff/rajah_hush.toml curves"

# The curves bench and the trim bench take NF in the same way from the same extracted netlist, so at 1 GHz they
# must agree closely; a larger gap means that the two runs saw different netlists
AGREEMENT_DB = 0.01


# RUNS
def trim(corner):
    found = datasheet.printed(RUNS / f"trim/spec/trim/{corner}/command.log")
    return {"picked": datasheet.picked_code(found), "nf": datasheet.by_code(found, "nf_code{}_db")}


def curves(corner, code):
    folder = RUNS / f"curves/spec/curves/{corner}"
    ac = datasheet.columns(folder / f"curves_ac_code{code}.txt", ["s21_db", "s11_db"])
    noise = datasheet.columns(folder / f"curves_noise_code{code}.txt", ["onoise_spectrum", "onoise_rsource"])
    nf = datasheet.noise_figure_curve(noise["onoise_spectrum"], noise["onoise_rsource"])
    return {"frequency": ac["frequency"], "s21_db": ac["s21_db"], "s11_db": ac["s11_db"],
            "noise_frequency": noise["frequency"], "nf_db": nf}


def worst_stability(corner):
    """The code of least K over frequency at a corner, with its K and mu curves."""
    folder = RUNS / f"stability/spec/stability/{corner}"
    networks = {code: datasheet.touchstone(folder / f"stability_code{code}.s2p", 10e6, 20e9) for code in CODES}
    code = datasheet.least_code({code: float(np.min(stability.curves(network)[0])) for code, network in networks.items()})
    k, mu, _ = stability.curves(networks[code])
    return {"code": code, "frequency": networks[code].f, "k": k, "mu": mu}


def read():
    trims = {corner: trim(corner) for corner in CORNERS}
    shown = {}
    for corner in CURVE_CORNERS:
        picked = trims[corner]["picked"]
        shown[corner] = {code: curves(corner, code) for code in dict.fromkeys([picked, 0, 15])}
        at_spot = datasheet.at(shown[corner][picked]["noise_frequency"], shown[corner][picked]["nf_db"], SPOT_HZ)
        if abs(at_spot - trims[corner]["nf"][picked]) > AGREEMENT_DB:
            raise ValueError(f"NF at 1 GHz at {corner}, code {picked}: {at_spot:.3f} dB in the curves run and "
                             f"{trims[corner]['nf'][picked]:.3f} dB in the trim run")
    stabilities = {corner: worst_stability(corner) for corner in CORNERS}
    if not LAYOUT.is_file():
        raise ValueError(f"{LAYOUT.relative_to(ROOT)} is missing: run make layout-image")
    return trims, shown, stabilities


# DRAWING
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green", "slow_cold": "tab:purple",
           "slow_lowr": "tab:red"}


def figure(pyplot, title, caption, rows=1):
    drawing, axes = pyplot.subplots(rows, 1, figsize=(7.2, 2.5 + 1.7 * rows), dpi=100, sharex=True, squeeze=False)
    drawing.suptitle(title, fontsize=11)
    text = textwrap.fill(f"{caption}; extracted core (make plots)", 140)
    drawing.text(0.01, 0.01, text, fontsize=7, color="0.35")
    return drawing, axes[:, 0]


def frequency_axis(axis, frequency, log=False):
    if log:
        axis.set_xscale("log")
        axis.set_xlim(frequency[0] / 1e9, frequency[-1] / 1e9)
    else:
        axis.set_xlim(0, frequency[-1] / 1e9)
    axis.axvspan(*BAND_GHZ, color="0.92", zorder=0)
    axis.grid(True, which="both", color="0.85", linewidth=0.5)


def save(drawing, name):
    path = DOC / name
    drawing.tight_layout(rect=(0, 0.05, 1, 0.95))
    drawing.savefig(path, metadata={"Software": "scripts/plots.py (make plots)"})
    return path


def s_parameter_plot(pyplot, trims, shown, key, label, bound, name):
    caption = f"{CURVES_RUN} at {', '.join(CURVE_CORNERS)}; trimmed code from {TRIM_RUN}"
    drawing, (axis,) = figure(pyplot, f"{label} against frequency, trimmed code and codes 0 and 15", caption)
    for corner in CURVE_CORNERS:
        picked = trims[corner]["picked"]
        for code, style in {0: "--", 15: ":", picked: "-"}.items():
            curve = shown[corner][code]
            kind = f"trimmed ({code})" if code == picked else f"code {code}"
            axis.plot(curve["frequency"] / 1e9, curve[key], style, color=COLOURS[corner], linewidth=1.2,
                      label=f"{corner}, {kind}")
    axis.axhline(bound, color="black", linewidth=0.8)
    frequency_axis(axis, shown[CURVE_CORNERS[0]][0]["frequency"])
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel(f"{label} (dB)")
    axis.legend(fontsize=6.5, ncol=3, loc="best")
    return save(drawing, name)


def noise_frequency_plot(pyplot, trims, shown):
    caption = f"{CURVES_RUN} at {', '.join(CURVE_CORNERS)}; trimmed code from {TRIM_RUN}"
    drawing, (axis,) = figure(pyplot, "NF against frequency at the trimmed code", caption)
    for corner in CURVE_CORNERS:
        picked = trims[corner]["picked"]
        curve = shown[corner][picked]
        axis.plot(curve["noise_frequency"] / 1e9, curve["nf_db"], color=COLOURS[corner], linewidth=1.2,
                  label=f"{corner}, code {picked}")
    axis.axhline(4.0, color="black", linewidth=0.8)
    frequency_axis(axis, shown[CURVE_CORNERS[0]][trims[CURVE_CORNERS[0]]["picked"]]["noise_frequency"])
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.legend(fontsize=7, loc="best")
    return save(drawing, "plot_nf_frequency.png")


def noise_code_plot(pyplot, trims):
    drawing, (axis,) = figure(pyplot, "NF at 1 GHz against the trim code", f"{TRIM_RUN} at {', '.join(CORNERS)}")
    for corner in CORNERS:
        nf = trims[corner]["nf"]
        picked = trims[corner]["picked"]
        axis.plot(list(CODES), [nf[code] for code in CODES], "-o", color=COLOURS[corner], markersize=3,
                  linewidth=1.2, label=f"{corner}, picks {picked}")
        axis.plot([picked], [nf[picked]], "s", color=COLOURS[corner], markersize=8, fillstyle="none")
    axis.axhline(4.0, color="black", linewidth=0.8)
    axis.set_xticks(list(CODES))
    axis.grid(True, color="0.85", linewidth=0.5)
    axis.set_xlabel("trim code (squares: code picked by the trim procedure)")
    axis.set_ylabel("NF at 1 GHz (dB)")
    axis.legend(fontsize=7, loc="best")
    return save(drawing, "plot_nf_code.png")


def stability_plot(pyplot, stabilities):
    drawing, (k_axis, mu_axis) = figure(pyplot, "Rollett K and mu against frequency at the worst code",
                                        f"{STABILITY_RUN} at {', '.join(CORNERS)}", rows=2)
    for corner in CORNERS:
        found = stabilities[corner]
        label = f"{corner}, code {found['code']}"
        k_axis.plot(found["frequency"] / 1e9, found["k"], color=COLOURS[corner], linewidth=1.2, label=label)
        mu_axis.plot(found["frequency"] / 1e9, found["mu"], color=COLOURS[corner], linewidth=1.2, label=label)
    for axis, name in ((k_axis, "K"), (mu_axis, "mu")):
        axis.axhline(1.0, color="black", linewidth=0.8)
        axis.set_yscale("log")
        frequency_axis(axis, stabilities[CORNERS[0]]["frequency"], log=True)
        axis.set_ylabel(name)
    mu_axis.set_xlabel("frequency (GHz)")
    k_axis.legend(fontsize=7, ncol=2, loc="best")
    return save(drawing, "plot_stability.png")


def main():
    try:
        trims, shown, stabilities = read()
    except (OSError, ValueError) as error:
        raise SystemExit(f"plots: {error}") from None
    try:
        import matplotlib
    except ImportError:
        raise SystemExit("plots: the runs under build/plots are complete, but matplotlib is not installed, "
                         "so no plot was drawn") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot

    written = [
        s_parameter_plot(pyplot, trims, shown, "s21_db", "S21", 10, "plot_s21.png"),
        s_parameter_plot(pyplot, trims, shown, "s11_db", "S11", -7, "plot_s11.png"),
        noise_frequency_plot(pyplot, trims, shown),
        noise_code_plot(pyplot, trims),
        stability_plot(pyplot, stabilities),
        LAYOUT,
    ]
    pyplot.close("all")
    for path in written:
        print(f"{path.relative_to(ROOT)}: {path.stat().st_size / 1024:.0f} kB")


if __name__ == "__main__":
    main()
