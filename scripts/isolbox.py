import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

# LAYERS
# Name and GDS number as in the kit's layer map (sg13g2.map)
NBULAY = (32, 0)

# The kit's isolbox draws nBuLay 0.4 um inside the NWell ring's outer edge, which l and w measure
NBULAY_INSET_UM = 0.4
SIZE_TOLERANCE_UM = 0.011


def read_list(path):
    """Lines of 'name isosub nwell l w' as the layout script wrote them."""
    boxes = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 5:
            raise ValueError(f"{path}:{number}: expected 'name isosub nwell l w', got {line!r}")
        name, isosub, nwell, l, w = fields
        try:
            size = (float(l), float(w))
        except ValueError:
            raise ValueError(f"{path}:{number}: l and w are not numbers: {line!r}")
        if not all(0 < value < 1000 for value in size):
            raise ValueError(f"{path}:{number}: l and w out of range: {line!r}")
        boxes.append((name, isosub, nwell, size))
    return boxes


def drawn_sizes(gds, cell_name):
    """Outer l (x) and w (y) of every nBuLay shape in the cell, in um."""
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise ValueError(f"{gds}: cannot read: {error}")
    if not layout.has_cell(cell_name):
        raise ValueError(f"{gds}: no cell {cell_name}")
    cell = layout.cell(cell_name)
    index = layout.find_layer(*NBULAY)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    sizes = []
    for polygon in region.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        sizes.append((box.width() + 2 * NBULAY_INSET_UM, box.height() + 2 * NBULAY_INSET_UM))
    return sizes


def check_drawn(boxes, sizes):
    left = list(sizes)
    for name, _, _, size in boxes:
        match = next((drawn for drawn in left
                      if all(abs(a - b) <= SIZE_TOLERANCE_UM for a, b in zip(drawn, size))), None)
        if match is None:
            raise ValueError(f"{name}: no nBuLay of {size[0]:.3f} by {size[1]:.3f} um in the layout")
        left.remove(match)
    if left:
        raise ValueError(f"{len(left)} nBuLay shapes in the layout are not listed as isolboxes")


def add_isolboxes(netlist, cell_name, boxes, bulk="vss"):
    lines = netlist.splitlines()
    starts = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell_name)}\s", line, re.I)]
    if len(starts) != 1:
        raise ValueError(f"the netlist has {len(starts)} .subckt {cell_name} lines, not one")
    start = starts[0]
    end = next((i for i in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise ValueError(f"no .ends after .subckt {cell_name}")
    nets = set(lines[start].split()[2:])
    for line in lines[start + 1:end]:
        if line[:1].upper() in "XCRMD":
            nets.update(line.split()[1:])
    for name, isosub, nwell, _ in boxes:
        for net in (isosub, nwell, bulk):
            if net not in nets:
                raise ValueError(f"{name}: net {net} is not in the extracted netlist")
    added = [f"X{name} {isosub} {nwell} {bulk} isolbox l={size[0]:.3f}u w={size[1]:.3f}u"
             for name, isosub, nwell, size in boxes]
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Adds the isolboxes, which Magic does not extract, to its netlist")
    parser.add_argument("netlist", help="Magic's extraction of the cell, from signoff extract")
    parser.add_argument("boxes", help="the isolboxes that the layout script drew (CELL.isolbox)")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("out")
    arguments = parser.parse_args(argv)
    try:
        boxes = read_list(arguments.boxes)
        check_drawn(boxes, drawn_sizes(arguments.gds, arguments.cell))
        text = add_isolboxes(Path(arguments.netlist).read_text(), arguments.cell, boxes)
    except (OSError, ValueError) as error:
        print(f"isolbox: {error}", file=sys.stderr)
        return 1
    header = f"* {arguments.cell}: Magic's extraction with the isolboxes that it leaves out, by scripts/isolbox.py\n"
    Path(arguments.out).write_text(header + text)
    print(f"{arguments.cell}: {len(boxes)} isolboxes added")
    return 0


if __name__ == "__main__":
    sys.exit(main())
