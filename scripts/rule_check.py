import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# LAYERS
# Names and GDS numbers as in the kit's layer map (sg13g2.map) and layer properties (sg13g2.lyp)
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULES
LU_B_REACH_UM = 20.0
LU_B_RESOLUTION_UM = 0.01
CIRCLE_POINTS = 256


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    space_um: float
    width_um: float
    run_um: float


SPACING_RULES = [SpacingRule("m1_e", "Metal1", 0.22, 0.3, 1.0), SpacingRule("m1_f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    SPACING_RULES += [
        SpacingRule(f"m{number}_e", f"Metal{number}", 0.24, 0.39, 1.0),
        SpacingRule(f"m{number}_f", f"Metal{number}", 0.6, 10.0, 10.0),
    ]
SPACING_RULES.append(SpacingRule("tm2_br", "TopMetal2", 5.0, 5.0, 50.0))

RULE_NAMES = ["lu_b"] + [rule.name for rule in SPACING_RULES]
LU_B_LAYERS = ["Activ", "pSD", "Cont"]


class RuleError(Exception):
    pass


# LATCH-UP, LU.b
def circle(radius, dbu):
    # Vertices lie on the radius, so the polygon never reaches further than the true circle
    points = []
    for index in range(CIRCLE_POINTS):
        angle = 2 * math.pi * index / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle) / dbu), round(radius * math.sin(angle) / dbu)))
    return db.Polygon(points)


def lu_b(regions, dbu):
    """Return the count of N+ areas with a part beyond reach of a tie, and the largest distance in um."""
    n_plus = (regions["Activ"] - regions["pSD"] - regions["nSD.block"] - regions["NWell"]).merged()
    ties = ((regions["Activ"] & regions["pSD"]) - regions["NWell"]).merged().interacting(regions["Cont"])
    if n_plus.is_empty():
        return 0, 0.0
    if ties.is_empty():
        return n_plus.count(), math.inf

    def beyond(reach_um):
        return n_plus - ties.minkowski_sum(circle(reach_um, dbu))

    outside = beyond(LU_B_REACH_UM)
    violations = n_plus.interacting(outside).count()

    # Bisect on the reach that covers every N+ area
    extent = n_plus.bbox() + ties.bbox()
    low, high = 0.0, LU_B_REACH_UM
    if not outside.is_empty():
        low, high = LU_B_REACH_UM, math.hypot(extent.width(), extent.height()) * dbu
    while high - low > LU_B_RESOLUTION_UM:
        middle = (low + high) / 2
        if beyond(middle).is_empty():
            high = middle
        else:
            low = middle
    return violations, high


# WIDE-METAL SPACING
def wide_spacing(metal, rule, dbu):
    """Return the count of places closer than the rule, and the least space in um beside a wide line.

    Spaces are searched out to twice the rule; None means no wide line has a neighbour that near.
    """
    metal = metal.merged()
    half = round(rule.width_um / 2 / dbu)
    # An opening by half the width keeps the parts at least that wide, one grid step stricter than the rule
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0, None
    window = round(2 * rule.space_um / dbu)
    run = round(rule.run_um / dbu) + 1

    # Spaces within the one layer, so that a line in between shields the lines beyond it.
    # A separation from the wide parts alone would be shielded by their own coincident edges.
    pairs = metal.space_check(window, False, db.Metrics.Euclidian, None, run, None)
    wide_edges = wide.edges()
    beside = [pair for pair in pairs.each() if not (db.Edges([pair.first, pair.second]) & wide_edges).is_empty()]
    if not beside:
        return 0, None
    limit = round(rule.space_um / dbu)
    close = db.Region([pair.polygon(1) for pair in beside if pair.distance() < limit]).merged()
    least = min(pair.distance() for pair in beside) * dbu
    return close.count(), least


# INPUT
def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable layout ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"{path}: no cell {cell_name}")
    return layout, cell


def region(layout, cell, name):
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def check(path, cell_name, rules):
    layout, cell = load(path, cell_name)
    regions = {name: region(layout, cell, name) for name in LAYERS}
    needed = set(LU_B_LAYERS) if "lu_b" in rules else set()
    needed |= {rule.layer for rule in SPACING_RULES if rule.name in rules}
    missing = sorted(name for name in needed if regions[name].is_empty())
    if missing:
        raise RuleError(f"{path}: cell {cell_name} has no shapes on " + ", ".join(
            f"{name} ({LAYERS[name][0]}/{LAYERS[name][1]})" for name in missing))

    results = []
    if "lu_b" in rules:
        results.append(("lu_b", *lu_b(regions, layout.dbu)))
    for rule in SPACING_RULES:
        if rule.name in rules:
            results.append((rule.name, *wide_spacing(regions[rule.layer], rule, layout.dbu)))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--rules", default=",".join(RULE_NAMES),
                        help="comma-separated subset of: " + " ".join(RULE_NAMES))
    options = parser.parse_args(argv)

    rules = [name.strip() for name in options.rules.split(",") if name.strip()]
    unknown = [name for name in rules if name not in RULE_NAMES]
    if unknown or not rules:
        print(f"unknown or empty rule list: {options.rules}", file=sys.stderr)
        return 2
    try:
        results = check(options.gds, options.cell, rules)
    except RuleError as error:
        print(error, file=sys.stderr)
        return 2

    failed = False
    for name, violations, worst in results:
        print(f"{name}_violations = {violations}")
        print(f"{name}_worst_um = " + ("none" if worst is None else f"{worst:.3f}"))
        failed = failed or violations > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
