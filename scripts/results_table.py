import csv
import re
from pathlib import Path

from markers import replace_between

ROOT = Path(__file__).resolve().parent.parent
VALUES = ROOT / "build/signoff/rajah_hush/spec/values.csv"
CORE_VALUES = ROOT / "build/signoff/rajah_hush_core/spec/values.csv"
TRIM = ROOT / "build/signoff/rajah_hush/spec/trim/tt/command.log"
README = ROOT / "README.md"
BEGIN, END = "<!-- results begin -->", "<!-- results end -->"
CORNERS = ["tt", "slow", "fast", "slow_cold", "slow_lowr"]
MISMATCH_SAMPLES = 20
# Row, what it shows, the bound, and which end of a range is the worst
ROWS = [("s21_band", "S21, 0.3 to 2.5 GHz, dB", ">= 10", min), ("s11_band", "S11, 0.3 to 2.5 GHz, dB", "<= -7", max),
        ("nf_trimmed", "NF at 1 GHz, picked code, dB", "<= 4.0", max),
        ("trim_excess", "NF at the picked code over the best code, dB", "<= 0.3", max),
        ("iip3", "IIP3, codes 0 and 15, dBm", ">= -10", min), ("stability_k", "Rollett K, 10 MHz to 20 GHz", ">= 1", min),
        ("cancel_typical", "predicted code against least Mi share, codes", "<= 1", max),
        ("cancel_corners", "least Mi share of output noise, %", "<= 10", max),
        ("power_max_code", "supply power at code 15, mW", "<= 10", max),
        ("nf_band", "NF 0.3 to 2.5 GHz, picked code, dB", "<= 4.0", max),
        ("headroom", "least saturation margin, mV", ">= 0", min),
        ("trim_span", "gm2/gm3 at code 15 over code 0", ">= 1.5", min),
        ("i3_flat", "spread of I3 over the codes, %", "<= 20", max),
        ("cancel_in_range", "unclamped predicted code inside 0 to 15, codes", ">= 0", min),
        ("servo_stable", "I3 servo, swing past its level after a step, %", "<= 20", max),
        ("servo_wake", "I3 servo, settling after power-down, us", "<= 10", max)]


EXTRACTED_ROWS = [("s21_extracted", "S21, 0.3 to 2.5 GHz, dB", ">= 10", min),
                  ("s11_extracted", "S11, 0.3 to 2.5 GHz, dB", "<= -7", max),
                  ("nf_trimmed_extracted", "NF at 1 GHz, picked code, dB", "<= 4.0", max),
                  ("stability_extracted", "Rollett K, 10 MHz to 20 GHz", ">= 1", min)]


def read(values=VALUES, view="schematic"):
    if not values.is_file():
        raise SystemExit(f"{values} is missing: run 'make check' first")
    found = {}
    for row in csv.DictReader(values.open()):
        if row["netlist"] != view:
            raise SystemExit(f"{row['row']} at {row['where']} is not from the {view}")
        found.setdefault(row["row"], {}).setdefault(row["where"], []).append(float(row["value"]))
    return found


def table(found):
    lines = [BEGIN, "", "Schematic view, from `signoff run signoff/rajah_hush.toml` (written by `make results`); the worst "
             "value over the trim codes at each corner.", "",
             "| Figure | Bound | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 2) + "|"]
    for name, label, bound, worst in ROWS:
        if name not in found:
            raise SystemExit(f"the run has no row {name}")
        cells = [f"{worst(found[name][corner]):.4g}" if corner in found[name] else "" for corner in CORNERS]
        lines.append(f"| {label} ({name}) | {bound} | " + " | ".join(cells) + " |")
    samples = [value for where, values in found.get("trim_excess_mismatch", {}).items() for value in values]
    if len(samples) != MISMATCH_SAMPLES:
        raise SystemExit(f"the run has {len(samples)} mismatch samples of trim_excess_mismatch, not {MISMATCH_SAMPLES}")
    lines += ["", f"In the {MISMATCH_SAMPLES} mismatch samples at tt, NF at the picked code lies at most "
              f"{max(samples):.3g} dB above the best code (trim_excess_mismatch, at most 0.3)."]
    if not TRIM.is_file():
        raise SystemExit(f"{TRIM} is missing")
    names = ("nf_best_db", "best_code", "picked_code", "least_share_code")
    trim = dict(re.findall(rf"(?m)^({'|'.join(names)}) = (\S+)$", TRIM.read_text()))
    if len(trim) != len(names):
        raise SystemExit(f"{TRIM} lacks one of {', '.join(names)}")
    lines += ["", "Extracted core, from `signoff run signoff/rajah_hush_core.toml` (own rows that mirror the specification's, on the drawn core's "
              "extraction with its isolboxes).", "", "| Figure | Bound | " + " | ".join(CORNERS) + " |",
              "|---" * (len(CORNERS) + 2) + "|"]
    drawn = read(CORE_VALUES, "layout")
    for name, label, bound, worst in EXTRACTED_ROWS:
        if name not in drawn:
            raise SystemExit(f"the core's run has no row {name}")
        cells = [f"{worst(drawn[name][corner]):.4g}" if corner in drawn[name] else "" for corner in CORNERS]
        lines.append(f"| {label} ({name}) | {bound} | " + " | ".join(cells) + " |")
    lines += ["", f"NF at 1 GHz at tt is {float(trim['nf_best_db']):.2f} dB at its best code ({trim['best_code']}). "
              f"The trim procedure picks code {trim['picked_code']}, and Mi's share of the output noise is least at "
              f"code {float(trim['least_share_code']):.1f} (trim bench, same run)."]
    return "\n".join(lines + ["", END])


def main():
    replace_between(README, BEGIN, END, table(read()))


if __name__ == "__main__":
    main()
