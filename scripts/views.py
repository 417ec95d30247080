import argparse
import re
import shutil
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hush import datasheet, stability  # noqa: E402

CELLS = ["matching_stage", "suppression_divider", "cancelling_stage", "trim_dac", "bias_generator"]
CORNERS = ["tt", "slow", "fast", "slow_cold", "slow_lowr"]
TESTER_LOG = ROOT / "build/touchstone/trim/spec/trim/tt/command.log"
TOUCHSTONE_RUNS = ROOT / "build/touchstone/runs/spec/touchstone"
VIEWS = ROOT / "build/views"
START_HZ, STOP_HZ = 10e6, 20e9


def picked_code(log=TESTER_LOG):
    return datasheet.picked_code(datasheet.printed(log))


def need(path, pattern=None):
    if not path.is_file():
        raise ValueError(f"{path.relative_to(ROOT)} is missing")
    if pattern and not re.search(pattern, path.read_text(errors="replace"), re.MULTILINE):
        raise ValueError(f"{path.relative_to(ROOT)} lacks {pattern!r}")
    return path


def touchstone_runs(code):
    """{corner: folder} of the touchstone bench's runs at one code."""
    found = {}
    for corner in CORNERS:
        folders = list(TOUCHSTONE_RUNS.glob(f"{corner}_code_{code}*"))
        folders = [folder for folder in folders if re.fullmatch(rf"{corner}_code_{code}(\.0)?", folder.name)]
        if len(folders) != 1:
            raise ValueError(f"no single run of the touchstone bench at {corner} and code {code} "
                             f"under {TOUCHSTONE_RUNS.relative_to(ROOT)}")
        found[corner] = folders[0]
    return found


def copy(source, folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(source, folder / source.name)
    return (folder / source.name).relative_to(VIEWS)


def gather():
    code = picked_code()
    runs = touchstone_runs(code)
    networks = {corner: datasheet.touchstone(folder / "rajah_hush.s2p", START_HZ, STOP_HZ)
                for corner, folder in runs.items()}
    levels = {corner: datasheet.port_level(datasheet.printed(folder / "run.log")) for corner, folder in runs.items()}

    # FILES
    if VIEWS.exists():
        shutil.rmtree(VIEWS)
    rows = []
    for cell in CELLS:
        for suffix, what in (("sch", "schematic"), ("sym", "symbol")):
            rows.append((copy(need(ROOT / f"xschem/{cell}.{suffix}"), VIEWS / "xschem"), f"xschem {what} of {cell}"))
        netlist = need(ROOT / f"build/xschem/{cell}.spice", rf"^\.subckt {cell} ")
        rows.append((copy(netlist, VIEWS / "spice"), f"netlist of {cell}, from its schematic (make netlists)"))
    core = need(ROOT / "build/lvs/rajah_hush.spice", r"(?i)^\.subckt rajah_hush ")
    rows.append((copy(core, VIEWS / "spice"), "netlist of the core over its leaves, without wire loads"))
    extracted = need(ROOT / "build/lvs/rajah_hush_extracted.spice", r"(?i)^\.subckt rajah_hush ")
    rows.append((copy(extracted, VIEWS / "spice"), "extracted core with its isolboxes, capacitance only (make core)"))
    source = need(ROOT / "model/rajah_hush.va", r"^module rajah_hush")
    rows.append((copy(source, VIEWS / "model"), "Verilog-A model of gain and noise against the trim code"))
    rows.append((copy(need(ROOT / "build/model/rajah_hush.osdi"), VIEWS / "model"),
                 "the model compiled by OpenVAF (make model)"))
    for corner in CORNERS:
        card = need(ROOT / f"build/model/runs/spec/model/{corner}/hush.model", r"^\.model hush rajah_hush ")
        target = VIEWS / "model" / f"rajah_hush_{corner}.model"
        shutil.copyfile(card, target)
        rows.append((target.relative_to(VIEWS), f"the model's parameters at {corner}, fitted by the model bench "
                     "on the extracted core; the instance sets code"))
    lef = need(ROOT / "build/lef/rajah_hush.lef", r"^MACRO rajah_hush$")
    rows.append((copy(lef, VIEWS / "lef"), "abstract of the core, written by Magic from its GDS (make lef)"))
    for corner, folder in runs.items():
        target = VIEWS / "touchstone" / f"rajah_hush_{corner}_code{code}.s2p"
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(folder / "rajah_hush.s2p", target)
        network = networks[corner]
        s21_db = 20 * np.log10(np.abs(network.s[:, 1, 0]))
        rows.append((target.relative_to(VIEWS), f"S-parameters of the macro alone at {corner}, code {code}; "
                     f"S21 at 1 GHz {datasheet.at(network.f, s21_db, 1e9, 1e-3):.2f} dB on 50 ohm, K at least "
                     f"{stability.figures(network)['k_min']:.2f}, rf_out at {levels[corner]:.3f} V"))

    # INDEX
    width = max(len(str(path)) for path, _ in rows)
    note = (f"The Touchstone files are S-parameters of the macro alone, the extracted core, from "
            f"{START_HZ / 1e6:g} MHz to {STOP_HZ / 1e9:g} GHz, at code {code}, which the trim procedure picks "
            "at tt (trim bench). Port 1 is rf_in and port 2 is rf_out, each a 50 ohm port on the pin itself, "
            "with no DC block and no load. The 300 fF mixer input is not in the files and must be added by the "
            "integrator. The supply and trim pins are held by ideal DC sources (AC ground) and iref by an ideal "
            "50 uA current source (open at RF). Port 2's source sits at rf_out's own DC level, found so that "
            "the port carries no DC current, and rf_in is DC-blocked inside the macro.")
    lines = ["rajah-hush views, gathered by make views", "", *[f"{str(path):<{width}}  {what}" for path, what in rows],
             "", *textwrap.wrap(note, 100), ""]
    (VIEWS / "index.txt").write_text("\n".join(lines))
    print(f"wrote {len(rows)} views and index.txt into {VIEWS.relative_to(ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Collect the integrator's views into build/views.")
    parser.add_argument("step", choices=["code", "gather"], help="print the code picked at tt, or collect the views")
    args = parser.parse_args(argv)
    try:
        if args.step == "code":
            print(picked_code())
        else:
            gather()
    except (OSError, ValueError) as error:
        raise SystemExit(f"views: {error}") from None


if __name__ == "__main__":
    main()
