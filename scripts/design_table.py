import re
import sys
from pathlib import Path

from markers import replace_between

ROOT = Path(__file__).resolve().parent.parent
PRINTOUT = ROOT / "build/signoff/rajah_hush.sim.oppoint/spec/oppoint/tt/command.log"
DOCUMENT = ROOT / "doc/design.rst"
BEGIN, END = ".. design point begins", ".. design point ends"

# Targets of the plan at tt and code 8 (gm in mS, current in mA)
DEVICES = [("mi", "Mi", "gm 27 mS at 2.5 mA"), ("mp", "Mp", "2.5 mA"), ("m2", "M2", "gm 50 mS at 3.8 mA, gm/Id near 13"),
           ("m2c", "M2c", "same current as M2"), ("m3", "M3", "gm 8.5 mS at 1.2 mA"), ("injector", "injector", "I2 - I3")]
NODES = [("x", "x", "set by the S11 row"), ("y", "y", "none given"), ("a", "a (Ca)", "at most 600 fF"),
         ("g3", "g3 (Cg3)", "none given"), ("out", "rf_out", "at most 480 fF with the mixer")]


def read(path):
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run 'make design-point'")
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", path.read_text())}
    if not values:
        raise SystemExit(f"{path} holds no figures")
    return values


def table(values):
    get = lambda name: values[name] if name in values else sys.exit(f"the printout has no {name}")  # noqa: E731
    lines = [BEGIN, "", "Run: ``signoff sim signoff/rajah_hush.toml oppoint --corner tt --schematic``, the core over its "
             "leaves' schematics without wire loads.", "",
             ".. list-table:: Devices at tt, code 8", "   :header-rows: 1", "",
             "   * - Device", "     - Id (mA)", "     - gm (mS)", "     - gds (mS)", "     - gm/Id (1/V)",
             "     - Vds - Vdsat (mV)", "     - Target of the plan"]
    for key, label, target in DEVICES:
        lines += [f"   * - {label}", f"     - {get(key + '_id_ma'):.2f}", f"     - {get(key + '_gm_ms'):.1f}",
                  f"     - {get(key + '_gds_ms'):.2f}", f"     - {get(key + '_gm_id'):.1f}",
                  f"     - {get(key + '_margin_mv'):.0f}", f"     - {target}"]
    lines += ["", ".. list-table:: Capacitance at the named nodes, tt, code 8", "   :header-rows: 1", "",
              "   * - Node", "     - C (fF)", "     - Target of the plan"]
    for key, label, target in NODES:
        lines += [f"   * - {label}", f"     - {get('c_' + key + '_ff'):.0f}", f"     - {target}"]
    return "\n".join(lines + ["", END])


def main():
    replace_between(DOCUMENT, BEGIN, END, table(read(PRINTOUT)))


if __name__ == "__main__":
    main()
