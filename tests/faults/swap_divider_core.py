"""Deliberate test bug: Cf1 and Cf2 exchanged in the extracted core.

Every divider unit between a and x is moved to y, and the one between a and y to x, as if
the divider's x and y connections had been drawn the wrong way round. Cancellation then fails.
"""
import re
import sys
from pathlib import Path

UNIT = re.compile(r"(?im)^(x\S+)\s+(\S+)\s+(\S+)(\s+cap_cmim\b.*)$")
OTHER = {"x": "y", "y": "x"}


def exchange(match):
    name, plus, minus, rest = match.groups()
    nodes = {plus, minus}
    if "a" not in nodes or not nodes & {"x", "y"} or len(nodes) != 2:
        return match.group(0)
    plus, minus = (OTHER.get(node, node) for node in (plus, minus))
    return f"{name} {plus} {minus}{rest}"


def main(path):
    path = Path(path)
    text = path.read_text()
    swapped, count = UNIT.subn(exchange, text)
    moved = sum(1 for old, new in zip(text.splitlines(), swapped.splitlines()) if old != new)
    if moved < 2:
        raise SystemExit(f"{path}: no divider units between a and x or y")
    path.write_text(swapped)
    print(f"{path}: {moved} divider units moved between x and y")


if __name__ == "__main__":
    main(sys.argv[1])
