import argparse
import re
import sys
from pathlib import Path

LEAVES = ["matching_stage", "suppression_divider", "cancelling_stage", "trim_dac", "bias_generator"]
WIRE_LOAD = re.compile(r"^cw_\S+\s", re.IGNORECASE)
ISOLBOX = re.compile(r"^x\S+(\s+\S+){3}\s+isolbox(\s|$)", re.IGNORECASE)


def core_netlist(core_path, leaf_folder, isolboxes=True):
    """The core over its leaves as drawn: the estimated wire loads dropped, and with isolboxes=False the
    isolbox instances too, which Magic cannot extract."""
    core = Path(core_path).read_text().splitlines()
    if not any(line.lower().startswith(".subckt rajah_hush ") for line in core):
        raise ValueError(f"{core_path}: no .subckt rajah_hush")
    dropped = [line for line in core if WIRE_LOAD.match(line)]
    if not dropped:
        raise ValueError(f"{core_path}: no estimated wire loads (cw_ lines) to drop")
    lines = [line for line in core if not WIRE_LOAD.match(line)]

    for leaf in LEAVES:
        path = Path(leaf_folder) / f"{leaf}.spice"
        text = path.read_text().splitlines()
        if not any(line.lower().startswith(f".subckt {leaf} ") for line in text):
            raise ValueError(f"{path}: no .subckt {leaf}")
        lines.append("")
        lines += [line for line in text if isolboxes or not ISOLBOX.match(line)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the core's schematic netlist for LVS")
    parser.add_argument("core", help="spice/rajah_hush.spice")
    parser.add_argument("leaves", help="folder of the leaf netlists")
    parser.add_argument("out")
    parser.add_argument("--no-isolbox", action="store_true", help="leave the isolbox instances out")
    arguments = parser.parse_args(argv)
    try:
        text = core_netlist(arguments.core, arguments.leaves, not arguments.no_isolbox)
    except (OSError, ValueError) as error:
        print(f"core_netlist: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
