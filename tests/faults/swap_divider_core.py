"""Deliberate test bug: Cf1 and Cf2 exchanged in the core, as drawn and as extracted.

The divider's x and y connections are made the wrong way round: in the core's schematic netlist its
instance gets y where x belongs and x where y belongs, and in the extraction every divider unit between
a and x moves to y and the one between a and y to x. Cancellation then fails.
"""
import re
import sys
from pathlib import Path

INSTANCE = re.compile(r"(?im)^(xdiv)\s+x\s+a\s+y(\s+suppression_divider\b.*)$")
UNIT = re.compile(r"(?im)^(x\S+)\s+(\S+)\s+(\S+)(\s+cap_cmim\b.*)$")
OTHER = {"x": "y", "y": "x"}


def exchange(match):
    name, plus, minus, rest = match.groups()
    nodes = {plus, minus}
    if "a" not in nodes or not nodes & {"x", "y"} or len(nodes) != 2:
        return match.group(0)
    plus, minus = (OTHER.get(node, node) for node in (plus, minus))
    return f"{name} {plus} {minus}{rest}"


def swap_schematic(path):
    text = path.read_text()
    swapped, count = INSTANCE.subn(r"\1 y a x\2", text)
    if count != 1:
        raise SystemExit(f"{path}: no single divider instance 'xdiv x a y suppression_divider'")
    path.write_text(swapped)


def swap_extracted(path):
    text = path.read_text()
    swapped = UNIT.sub(exchange, text)
    moved = sum(1 for old, new in zip(text.splitlines(), swapped.splitlines()) if old != new)
    if moved < 2:
        raise SystemExit(f"{path}: no divider units between a and x or y")
    path.write_text(swapped)
    return moved


def main(schematic, extracted):
    swap_schematic(Path(schematic))
    moved = swap_extracted(Path(extracted))
    print(f"{schematic}: divider's x and y exchanged; {extracted}: {moved} divider units moved")


if __name__ == "__main__":
    main(*sys.argv[1:3])
