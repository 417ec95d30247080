"""Sizing search around the design point of doc/design.rst, with a fixed seed and a fixed number of trials."""
import argparse
import csv
import math
import random
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "tune"
CORNERS = ("tt", "slow", "fast", "slow_cold", "slow_lowr")
BENCHES = ("sparam", "power", "headroom", "cancel")

# SIZES: name -> (leaf, device, attribute, low, high, step); widths keep their finger width
SIZES = {
    "cin_units": ("matching_stage", "xcin", "bank", 3, 6, 1),
    "mi_w": ("matching_stage", "xmi", "w", 80, 200, 5),
    "mp_units": ("matching_stage", "xmp", "units", 30, 60, 1),
    "rf_l": ("matching_stage", "xrf", "l", 2.0, 6.0, 0.02),
    "cf1_units": ("suppression_divider", "xcf1", "bank", 1, 3, 1),
    "cf2_units": ("suppression_divider", "xcf2", "bank", 8, 48, 1),
    "m2c_w": ("cancelling_stage", "xm2c", "w", 80, 300, 5),
    "m3_w": ("cancelling_stage", "xm3", "w", 20, 100, 2.5),
    "inj_w": ("cancelling_stage", "xinj", "w", 80, 300, 6.6),
    "i3_w": ("cancelling_stage", "xn3", "width", 0.6, 4.0, 0.05),
    "c3_side": ("cancelling_stage", "xc3", "side", 20, 40, 0.2),
    "ref0_w": ("bias_generator", "xpb2", "width", 2.0, 6.0, 0.01),
    "dac_ref_units": ("bias_generator", "xpd", "bank", 2, 5, 1),
    "triode_l": ("bias_generator", "xnt", "l", 1.0, 4.0, 0.05),
}

# GOALS: figure, bound, scale; a margin is (value - bound) / scale for a lower bound, the other way for an upper
GOALS = [("s21_min_db", ">=", 10.2, 0.3), ("s11_max_db", "<=", -7.2, 0.3), ("nf_null_db", "<=", 3.9, 0.2),
         ("headroom_min_mv", ">=", 15, 20), ("predicted_margin_codes", ">=", 1.5, 1), ("i3_drift_pct", "<=", 15, 5),
         ("power_mw", "<=", 9.85, 0.3)]
TT_ONLY = {"power_mw", "predicted_margin_codes"}


# LEAF TEXT

def _number(text):
    return float(re.fullmatch(r"([0-9.]+)u", text).group(1))


def _format(value):
    return f"{value:.4g}u"


def read_sizes(leaves):
    found = {}
    for name, (leaf, device, attribute, *_) in SIZES.items():
        text = (leaves / f"{leaf}.spice").read_text()
        if attribute == "bank":
            found[name] = len(re.findall(rf"(?m)^{device}_\d+ ", text))
            continue
        line = re.search(rf"(?m)^{device} .*$", text).group(0)
        params = dict(re.findall(r"(\w+)=(\S+)", line))
        if attribute == "units":
            found[name] = int(params["ng"])
        elif attribute in ("side", "width"):
            found[name] = _number(params["w"])
        else:
            found[name] = _number(params[attribute])
    return found


def write_sizes(leaves, sizes):
    for name, value in sizes.items():
        leaf, device, attribute, *_ = SIZES[name]
        path = leaves / f"{leaf}.spice"
        text = path.read_text()
        if attribute == "bank":
            lines = re.findall(rf"(?m)^{device}_\d+ .*$", text)
            template = re.sub(rf"^{device}_\d+", "", lines[0])
            bank = "\n".join(f"{device}_{index}{template}" for index in range(1, int(value) + 1))
            start = text.index(lines[0])
            end = text.index(lines[-1]) + len(lines[-1])
            text = text[:start] + bank + text[end:]
        else:
            line = re.search(rf"(?m)^{device} .*$", text).group(0)
            params = dict(re.findall(r"(\w+)=(\S+)", line))
            new = line
            if attribute == "units":
                unit = _number(params["w"]) / int(params["ng"])
                new = re.sub(r"\bw=\S+", f"w={_format(unit * value)}", new)
                new = re.sub(r"\bng=\S+", f"ng={int(value)}", new)
            elif attribute == "side":
                new = re.sub(r"\bw=\S+", f"w={_format(value)}", new)
                new = re.sub(r"\bl=\S+", f"l={_format(value)}", new)
            elif attribute == "width":
                new = re.sub(r"\bw=\S+", f"w={_format(value)}", new)
            elif attribute == "w" and "ng" in params:
                finger = _number(params["w"]) / int(params["ng"])
                fingers = max(1, round(value / finger))
                new = re.sub(r"\bw=\S+", f"w={_format(finger * fingers)}", new)
                new = re.sub(r"\bng=\S+", f"ng={fingers}", new)
            else:
                new = re.sub(rf"\b{attribute}=\S+", f"{attribute}={_format(value)}", new)
            text = text.replace(line, new)
        path.write_text(text)
        if name == "cin_units":
            _cin_plates(leaves.parent / "spice" / "rajah_hush.spice", int(value))
        if name == "m2c_w":
            _replica_cascode(leaves / "bias_generator.spice", value)


def _replica_cascode(leaf, width):
    # M2's replica is 1/42 of M2, and its cascode must be 1/42 of M2c to run at M2c's density
    text = leaf.read_text()
    text = re.sub(r"(?m)^(xm2cr .*?\bw=)\S+", lambda match: f"{match.group(1)}{_format(width / 42)}", text)
    leaf.write_text(text)


def _cin_plates(core, units):
    # Each 70 um plate adds about 31 fF of bottom plate to rf_in, beside 6 fF of pad route
    text = core.read_text()
    text = re.sub(r"(?m)^(cw_rf_in rf_in vss )\S+(\s+\$ Cin bottom plates, )\d+( x 70 um)",
                  lambda match: f"{match.group(1)}{31 * units + 6}f{match.group(2)}{units}{match.group(3)}", text)
    core.write_text(text)


# ONE TRIAL

def _figures(log):
    found = {}
    for name, number in re.findall(r"(?m)^(\S+)\s*=\s*(\S+)\s*$", log):
        try:
            value = float(number)
        except ValueError:
            continue
        if math.isfinite(value):
            found[name.lower()] = value
    return found


def evaluate(folder, sizes):
    """Score of a sizing and its figures: the sum of the missed margins, or once every goal is met, a tenth of
    the least margin; a run that fails scores minus infinity."""
    if folder.exists():
        shutil.rmtree(folder)
    for part in ("benches", "hush", "signoff", "spice", "leaves"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    write_sizes(folder / "leaves", sizes)
    (folder / "build" / "xschem").mkdir(parents=True)
    for leaf in (folder / "leaves").glob("*.spice"):
        shutil.copy(leaf, folder / "build" / "xschem" / leaf.name)
    subprocess.run(["signoff", "sim", "signoff/rajah_hush.toml", *BENCHES, "--samples", "0", "--out", "build/run",
                    "-j", "5"], cwd=folder, capture_output=True, text=True)
    rows, worst, missed = {}, math.inf, 0.0
    for corner in CORNERS:
        figures = {}
        for bench in BENCHES:
            for log in ("run.log", "command.log"):
                path = folder / "build" / "run" / "spec" / bench / corner / log
                if path.is_file():
                    figures.update(_figures(path.read_text()))
        try:
            null = min(max(round(figures["least_share_code"]), 0), 15)
            figures["nf_null_db"] = figures[f"nf_code{null}_db"]
            for name, sense, bound, scale in GOALS:
                if name in TT_ONLY and corner != "tt":
                    continue
                margin = (figures[name] - bound) / scale if sense == ">=" else (bound - figures[name]) / scale
                worst = min(worst, margin)
                missed += min(margin, 0.0)
        except KeyError:
            return -math.inf, {}
        rows[corner] = figures
    return (missed if missed < 0 else 0.1 * worst), rows


# SEARCH

def step(sizes, generator):
    trial = dict(sizes)
    for name in generator.sample(sorted(SIZES), generator.choice((1, 2, 3))):
        low, high, grain = SIZES[name][3:]
        move = generator.choice((-3, -2, -1, 1, 2, 3)) * max(grain, 0.04 * trial[name])
        trial[name] = min(high, max(low, round((trial[name] + move) / grain) * grain))
    return trial


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--trials", type=int, default=100)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--apply", action="store_true", help="write the best sizes into leaves/")
    options = parser.parse_args()

    generator = random.Random(options.seed)
    best = read_sizes(ROOT / "leaves")
    best_score, best_rows = evaluate(WORK / "w0", best)
    print(f"start {best_score:.3f} {best}", flush=True)
    log = (WORK / "log.csv").open("w", newline="")
    writer = csv.writer(log)
    writer.writerow(["trial", "score", *SIZES])
    done = 0
    with ThreadPoolExecutor(options.workers) as pool:
        while done < options.trials:
            trials = [step(best, generator) for _ in range(options.workers)]
            results = pool.map(lambda pair: evaluate(WORK / f"w{pair[0]}", pair[1]), enumerate(trials))
            for trial, (score, rows) in zip(trials, results):
                done += 1
                writer.writerow([done, f"{score:.4f}", *(trial[name] for name in SIZES)])
                if score > best_score:
                    best, best_score, best_rows = trial, score, rows
                    print(f"trial {done}: {score:.3f} {best}", flush=True)
            log.flush()
    print(f"best {best_score:.3f} {best}")
    for corner, figures in best_rows.items():
        print(corner, " ".join(f"{name}={figures.get(name, math.nan):.4g}" for name, *_ in GOALS))
    if options.apply:
        write_sizes(ROOT / "leaves", best)


if __name__ == "__main__":
    main()
