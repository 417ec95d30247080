import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hush import bench, model, noise  # noqa: E402

SOURCE = Path(__file__).resolve().parent.parent / "model" / "rajah_hush.va"
OPENVAF = "openvaf"
POINTS = 12


def sweep(parameters, folder):
    """NF (dB) at every code over POINTS frequencies from 0.3 to 2.5 GHz, from the compiled model in ngspice."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    osdi = folder / "rajah_hush.osdi"
    try:
        done = subprocess.run([OPENVAF, str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    except FileNotFoundError:
        raise SystemExit(f"{OPENVAF} is not installed") from None
    if done.returncode != 0 or not osdi.is_file():
        raise SystemExit(f"openvaf exited {done.returncode}: {done.stderr.strip()}")

    # The source resistor is held at 290 K with dtemp, since the deck runs at 27 C
    body = "\n".join([f"  noise v(rf_out) vsource lin {POINTS} 0.3g 2.5g 1", "  setplot noise1",
                      "  let nf = 10 * log10(onoise_spectrum^2 / onoise_rsource^2)", "  print frequency nf",
                      "  destroy all"])
    lines = ["* rajah-hush model, NF against code and frequency", ".param code=0", model.model_card(parameters),
             "vsource source 0 dc 0 ac 1", f"rsource source rf_in 50 dtemp={model.NOISE_KELVIN - 300.15:.4f}",
             "nhush rf_in rf_out hush", f"cmixer rf_out 0 {model.CMIXER:g}", ".control", f"pre_osdi {osdi}",
             "set num_threads=1", bench.code_loop(body), ".endc", ".end"]
    deck = folder / "sweep.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "sweep.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or bench.FAILURES.search(done.stdout + done.stderr):
        raise SystemExit(f"ngspice failed on {deck}")
    table = {}
    for code, text in bench.blocks(done.stdout).items():
        rows = [line.split() for line in text.splitlines() if line.strip()[:1].isdigit()]
        values = np.array([[float(row[1]), float(row[2])] for row in rows if len(row) == 3])
        if values.shape != (POINTS, 2) or not np.all(np.isfinite(values)):
            raise SystemExit(f"code {code}: the sweep printed {values.shape[0]} points, not {POINTS}")
        table[code] = values
    return table


def main():
    parser = argparse.ArgumentParser(description="NF of the model against code and frequency at each corner")
    parser.add_argument("runs", nargs="+", type=Path, help="model.json of the model bench, one a corner")
    arguments = parser.parse_args()
    for path in arguments.runs:
        try:
            parameters = model.load(path)
        except ValueError as error:
            raise SystemExit(str(error)) from None
        corner = path.parent.name
        table = sweep(parameters, path.parent / "sweep")
        frequencies = table[0][:, 0]
        print(f"{corner}: NF (dB) by code (rows) and frequency (GHz, columns)")
        print("code " + " ".join(f"{frequency / 1e9:5.2f}" for frequency in frequencies))
        for code in model.CODES:
            print(f"{code:4d} " + " ".join(f"{value:5.2f}" for value in table[code][:, 1]))
        worst = max(float(np.max(table[code][:, 1])) for code in model.CODES)
        print(f"{corner}_nf_band_worst_db = {worst:.4g}")
        print()


if __name__ == "__main__":
    main()
