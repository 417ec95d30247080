import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hush import bench, model  # noqa: E402

TERMS = ("term_a", "term_s", "term_k3", "term_k3_null", "term_avc", "term_n", "term_i2_code0_ma", "term_beta",
         "term_kappa", "ratio_ac_code0", "nf_excess_db")


def printed(folder):
    log = folder / "command.log"
    if not log.is_file():
        raise SystemExit(f"{log} is missing")
    found = bench.values(log.read_text())
    needed = list(TERMS) + [f"supply_code{code}_ma" for code in model.CODES]
    missing = [name for name in needed if name not in found]
    if missing:
        raise SystemExit(f"{log}: no {', '.join(missing)}")
    return found


def die_from_sample(nominal, typical, sample):
    """The typical model moved by what one mismatch sample's trim terms show against the typical run."""
    p = dict(nominal.parameters)
    change = lambda name: sample[name] / typical[name]  # noqa: E731

    # DAC: I2 at code 0 and the supply steps give I2 at every code
    supply = np.array([sample[f"supply_code{code}_ma"] for code in model.CODES]) * 1e-3
    currents = sample["term_i2_code0_ma"] * 1e-3 + sample["term_beta"] * (supply - supply[0])
    p["i2_0"], p["step0"], p["step1"], p["step2"], p["step3"] = model.fit_dac(model.CODES, currents)

    # Matching stage: A = (gmi - 1/Rf)(Rf || RL) with Rf and RL held
    p["gmi"] = 1 / p["rf"] + (p["gmi"] - 1 / p["rf"]) * change("term_a")

    # Divider: s = (Cf2 - A Cf1)/(Cf1 + Cf2 + Ca), so the sum of the capacitances at a follows A and s
    total = lambda found: (p["cf2"] - found["term_a"] * p["cf1"]) / found["term_s"]  # noqa: E731
    p["ca_0"] += total(sample) - total(typical)

    # Cancelling stage and null
    p["gm2_0"] *= change("ratio_ac_code0")
    p["n"] *= change("term_n")
    p["k3"] *= change("term_k3")
    p["target"] *= change("term_k3_null") * change("term_avc")
    p["go_slope"] *= change("term_kappa")
    return model.Model(p, tuple(float(value) for value in supply))


def main():
    parser = argparse.ArgumentParser(description="trim procedure on model dies spread as the mismatch samples")
    parser.add_argument("parameters", type=Path, help="model.json of the model bench at tt")
    parser.add_argument("samples", type=Path, help="the trim bench's folder of its tt runs")
    parser.add_argument("--dies", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--bound", type=float, default=0.3, help="dB above the best code")
    arguments = parser.parse_args()

    try:
        nominal = model.load(arguments.parameters)
    except ValueError as error:
        raise SystemExit(str(error)) from None
    typical = printed(arguments.samples / "tt")
    folders = sorted(arguments.samples.glob("tt_sample_*"), key=lambda path: int(path.name.rpartition("_")[2]))
    if len(folders) < 2:
        raise SystemExit(f"{arguments.samples}: fewer than two mismatch samples")
    samples = [printed(folder) for folder in folders]
    try:
        models = [die_from_sample(nominal, typical, sample) for sample in samples]
        dies = model.dies(models, arguments.dies, arguments.seed)
    except ValueError as error:
        raise SystemExit(f"the dies could not be made: {error}") from None

    within, refused, excesses, picks = 0, 0, [], []
    for die in dies:
        try:
            picked, _, excess = model.trim_die(die)
        except ValueError:
            refused += 1
            continue
        if not math.isfinite(excess):
            raise SystemExit("a die gave an excess that is not finite")
        excesses.append(excess)
        picks.append(picked)
        within += excess <= arguments.bound
    circuit = [sample["nf_excess_db"] for sample in samples]
    print(f"samples = {len(samples)}")
    print(f"dies = {len(dies)}")
    print(f"seed = {arguments.seed}")
    print(f"refused = {refused}")
    print(f"within_pct = {100.0 * within / len(dies):.4g}")
    if excesses:
        print(f"excess_mean_db = {np.mean(excesses):.4g}")
        print(f"excess_max_db = {np.max(excesses):.4g}")
        print(f"excess_p99_db = {np.percentile(excesses, 99):.4g}")
        print(f"picked_codes = {min(picks)} to {max(picks)}")
    print(f"circuit_samples_excess_max_db = {max(circuit):.4g}")


if __name__ == "__main__":
    main()
