import csv
import math
import re
from pathlib import Path

from markers import replace_between

ROOT = Path(__file__).resolve().parent.parent
VALUES = ROOT / "build/signoff/rajah_hush/spec/values.csv"
CORE_VALUES = ROOT / "build/signoff/rajah_hush_core/spec/values.csv"
TRIM = ROOT / "build/signoff/rajah_hush/spec/trim/tt/command.log"
README = ROOT / "README.md"
DATASHEET = ROOT / "doc/datasheet.rst"
BEGIN, END = "<!-- results begin -->", "<!-- results end -->"
SHEET_BEGIN, SHEET_END = ".. electrical characteristics begin", ".. electrical characteristics end"
MISSES_BEGIN, MISSES_END = ".. misses begin", ".. misses end"
RUN = "signoff run signoff/rajah_hush.toml"
CORE_RUN = "signoff run signoff/rajah_hush_core.toml"
CORNERS = ["tt", "slow", "fast", "slow_cold", "slow_lowr"]
MISMATCH_SAMPLES = 20
# signoff marks a figure of the drawn core's extraction by one of these
EXTRACTED = {"layout", "configured"}

# Row, what it shows, the bound, and which end of a range is the worst
ROWS = [("s21_band", "S21, 0.3 to 2.5 GHz, dB", ">= 10", min), ("s11_band", "S11, 0.3 to 2.5 GHz, dB", "<= -7", max),
        ("nf_trimmed", "NF at 1 GHz, picked code, dB", "<= 4.0", max),
        ("trim_excess", "NF at the picked code over the best code, dB", "<= 0.3", max),
        ("iip3", "IIP3, codes 0 and 15, dBm", ">= -10", min), ("stability_k", "Rollett K, 10 MHz to 20 GHz", ">= 1", min),
        ("cancel_typical", "predicted code against least Mi share, codes", "<= 1", max),
        ("cancel_corners", "least Mi share of output noise, %", "<= 10", max),
        ("power_max_code", "supply power at code 15, mW", "<= 10", max),
        ("model_s21", "S21 at 1 GHz, model against the transistors, dB", "<= 0.5", max),
        ("nf_band", "NF 0.3 to 2.5 GHz, picked code, dB", "<= 4.0", max),
        ("headroom", "least saturation margin, mV", ">= 0", min),
        ("trim_span", "gm2/gm3 at code 15 over code 0", ">= 1.5", min),
        ("i3_flat", "spread of I3 over the codes, %", "<= 20", max),
        ("cancel_in_range", "unclamped predicted code inside 0 to 15, codes", ">= 0", min),
        ("dac_step", "least gm2 step over the mean step", ">= 0.5", min),
        ("power_down", "supply current with iref at 0, uA", "<= 5", max),
        ("servo_stable", "I3 servo, swing past its level after a step, %", "<= 20", max),
        ("servo_wake", "I3 servo, settling after power-down, us", "<= 10", max)]
STRETCH = [("nf_trimmed_stretch", "NF at 1 GHz, picked code, dB (stretch)", "<= 3.5", max),
           ("iip3_stretch", "IIP3, codes 0 and 15, dBm (stretch)", ">= -6", min)]
CORE_ROWS = [("stability_extracted", "Rollett K, 10 MHz to 20 GHz", ">= 1", min)]
# Rows that are not a figure of the transistors alone
VIEW_OF = {"model_s21": "model against extracted"}


def read(values=VALUES):
    if not values.is_file():
        raise SystemExit(f"{values} is missing: run 'make check' first")
    found = {}
    for row in csv.DictReader(values.open()):
        if row["netlist"] not in EXTRACTED:
            raise SystemExit(f"{row['row']} at {row['where']} is from the {row['netlist']}, not the extracted core")
        value = float(row["value"])
        if not math.isfinite(value):
            raise SystemExit(f"{row['row']} at {row['where']} is {row['value']}")
        found.setdefault(row["row"], {}).setdefault(row["where"], []).append(value)
    return found


def worst_by_corner(found, name, worst):
    if name not in found:
        raise SystemExit(f"the run has no row {name}")
    return {corner: worst(found[name][corner]) for corner in CORNERS if corner in found[name]}


def corner_table(found, rows):
    lines = ["| Figure | Bound | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 2) + "|"]
    for name, label, bound, worst in rows:
        by_corner = worst_by_corner(found, name, worst)
        cells = [f"{by_corner[corner]:.4g}" if corner in by_corner else "" for corner in CORNERS]
        lines.append(f"| {label} ({name}) | {bound} | " + " | ".join(cells) + " |")
    return lines


def samples_of(found, name):
    samples = [value for values in found.get(name, {}).values() for value in values]
    if len(samples) != MISMATCH_SAMPLES:
        raise SystemExit(f"the run has {len(samples)} mismatch samples of {name}, not {MISMATCH_SAMPLES}")
    return samples


def mismatch(found, name="trim_excess_mismatch"):
    return max(samples_of(found, name))


def trim_at_tt():
    if not TRIM.is_file():
        raise SystemExit(f"{TRIM} is missing")
    names = ("nf_best_db", "best_code", "picked_code", "least_share_code")
    trim = dict(re.findall(rf"(?m)^({'|'.join(names)}) = (\S+)$", TRIM.read_text()))
    if len(trim) != len(names):
        raise SystemExit(f"{TRIM} lacks one of {', '.join(names)}")
    return trim


def readme_table(found, core):
    trim = trim_at_tt()
    lines = [BEGIN, "", f"Extracted core, from `{RUN}` (written by `make results`); the worst value over the trim "
             "codes at each corner. The model row compares the Verilog-A model with the extracted core.", ""]
    lines += corner_table(found, ROWS)
    lines += ["", f"In the {MISMATCH_SAMPLES} mismatch samples at tt, NF at the picked code lies at most "
              f"{mismatch(found):.3g} dB above the best code (trim_excess_mismatch, at most 0.3), and the supply "
              f"power at code 15 reaches {mismatch(found, 'power_mismatch'):.4g} mW (power_mismatch, at most 10).", "",
              f"The core's own configuration, `{CORE_RUN}` (DRC, LVS, LEF and one row on the drawn core):", ""]
    lines += corner_table(core, CORE_ROWS)
    lines += ["", f"NF at 1 GHz at tt is {float(trim['nf_best_db']):.2f} dB at its best code ({trim['best_code']}). "
              f"The trim procedure picks code {trim['picked_code']}, and Mi's share of the output noise is least at "
              f"code {float(trim['least_share_code']):.1f} (trim bench, same run)."]
    return "\n".join(lines + ["", END])


def sheet_row(found, name, label, bound, worst):
    by_corner = worst_by_corner(found, name, worst)
    best = max if worst is min else min
    worst_corner = worst(by_corner, key=by_corner.get)
    best_corner = best(by_corner, key=by_corner.get)
    if len(by_corner) == 1:
        cells = ["", f"{by_corner[worst_corner]:.4g} ({worst_corner})", ""]
    else:
        typical = f"{by_corner['tt']:.4g}" if "tt" in by_corner else ""
        cells = [f"{by_corner[worst_corner]:.4g} ({worst_corner})", typical,
                 f"{by_corner[best_corner]:.4g} ({best_corner})"]
    return [f"   * - {label}", f"     - {bound}", *[f"     - {cell}" for cell in cells],
            f"     - {VIEW_OF.get(name, 'extracted')}"]


def sheet_table(found):
    lines = [SHEET_BEGIN, "", f"Written by ``make results`` from ``{RUN}``. Each figure is the worst over the trim codes "
             "at a corner. Worst and best are taken over the five corners.", "",
             ".. list-table:: Electrical characteristics", "   :header-rows: 1", "",
             "   * - Figure", "     - Limit", "     - Worst", "     - Typical (tt)", "     - Best", "     - View"]
    for name, label, bound, worst in ROWS + STRETCH:
        lines += sheet_row(found, name, label, bound, worst)
    lines += ["", f"Over the {MISMATCH_SAMPLES} mismatch samples at tt, NF at the picked code lies at most "
              f"{mismatch(found):.3g} dB above the best code, and the supply power at code 15 reaches "
              f"{mismatch(found, 'power_mismatch'):.4g} mW.", "", SHEET_END]
    return "\n".join(lines)


def meets(value, bound):
    match = re.fullmatch(r"(<=|>=) (-?\d+(?:\.\d+)?)", bound)
    if not match:
        raise SystemExit(f"bound {bound!r} is neither '<= N' nor '>= N'")
    limit = float(match.group(2))
    return value <= limit if match.group(1) == "<=" else value >= limit


def misses(found, rows):
    """(label, name, bound, {corner: figure} that miss, corners that meet) of every row missed at a corner."""
    missed = []
    for name, label, bound, worst in rows:
        by_corner = worst_by_corner(found, name, worst)
        failing = {corner: value for corner, value in by_corner.items() if not meets(value, bound)}
        if failing:
            missed.append((label, name, bound, failing, [corner for corner in by_corner if corner not in failing]))
    return missed


def miss_line(label, name, bound, failing, passing):
    figures = ", ".join(f"{value:.4g} at {corner}" for corner, value in failing.items())
    met = f"met at {', '.join(passing)}" if passing else "met at no corner"
    return f"- {label}, limit {bound} ({name}): {figures}; {met}."


def misses_block(found, core):
    entries = [miss_line(*miss) for miss in misses(found, ROWS) + misses(core, CORE_ROWS)]
    worst_sample = mismatch(found)
    if not meets(worst_sample, "<= 0.3"):
        entries.append(f"- NF at the picked code over the best code in the {MISMATCH_SAMPLES} mismatch samples at "
                       f"tt (trim_excess_mismatch, <= 0.3): {worst_sample:.4g}.")
    over = sorted((value for value in samples_of(found, "power_mismatch") if not meets(value, "<= 10")), reverse=True)
    if over:
        figures = ", ".join(f"{value:.4g}" for value in over)
        entries.append(f"- supply power at code 15 in the {MISMATCH_SAMPLES} mismatch samples at tt, mW "
                       f"(power_mismatch, <= 10): {len(over)} over the limit, {figures}.")
    lines = [MISSES_BEGIN, "", f"Written by ``make results`` from ``{RUN}`` and ``{CORE_RUN}``, the runs of the "
             "tables above. These rows miss their limits:", "", *(entries or ["- none."])]
    if stretch := misses(found, STRETCH):
        lines += ["", "Stretch rows, which gate nothing, miss as follows:", ""]
        lines += [miss_line(*miss) for miss in stretch]
    return "\n".join(lines + ["", MISSES_END])


def main():
    found = read()
    core = read(CORE_VALUES)
    replace_between(README, BEGIN, END, readme_table(found, core))
    if DATASHEET.is_file():
        replace_between(DATASHEET, SHEET_BEGIN, SHEET_END, sheet_table(found))
        replace_between(DATASHEET, MISSES_BEGIN, MISSES_END, misses_block(found, core))


if __name__ == "__main__":
    main()
