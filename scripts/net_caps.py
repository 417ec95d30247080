import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnum])?f?$", re.IGNORECASE)


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"unreadable capacitance {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    value *= 1e6 if suffix == "meg" else SUFFIXES.get(suffix, 1.0)
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"capacitance {text!r} is not a finite positive value")
    return value


def capacitances(netlist, cell):
    """Capacitance between each pair of nets of a cell's C elements, in fF, keyed by sorted pair."""
    pairs = defaultdict(float)
    inside = False
    found = False
    for number, line in enumerate(netlist.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if inside and words[0][0] in "cC":
            if len(words) < 4:
                raise ValueError(f"line {number}: a capacitor needs two nets and a value: {line!r}")
            first, second = sorted(words[1:3])
            pairs[(first, second)] += farads(words[3]) * 1e15
    if not found:
        raise ValueError(f"no .subckt {cell}")
    return pairs


def total(pairs, net):
    if not any(net in pair for pair in pairs):
        raise ValueError(f"net {net} has no capacitance in the netlist")
    return sum(value for pair, value in pairs.items() if net in pair and pair[0] != pair[1])


def coupling(pairs, first, second):
    for net in (first, second):
        if not any(net in pair for pair in pairs):
            raise ValueError(f"net {net} has no capacitance in the netlist")
    return pairs.get(tuple(sorted((first, second))), 0.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Capacitance on nets and between them in an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("cell")
    parser.add_argument("--nets", default="", help="comma-separated nets: total capacitance on each")
    parser.add_argument("--pairs", default="", help="comma-separated NET:NET: capacitance between the two")
    arguments = parser.parse_args(argv)
    try:
        pairs = capacitances(Path(arguments.netlist).read_text(), arguments.cell)
        lines = []
        for net in filter(None, arguments.nets.split(",")):
            lines.append(f"cap_{net}_ff = {total(pairs, net):.2f}")
        for pair in filter(None, arguments.pairs.split(",")):
            first, _, second = pair.partition(":")
            if not second:
                raise ValueError(f"a pair is NET:NET, not {pair!r}")
            lines.append(f"coupling_{first}_{second}_ff = {coupling(pairs, first, second):.2f}")
    except (OSError, ValueError) as error:
        print(f"net_caps: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
