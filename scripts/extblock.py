import argparse
import sys

import klayout.db as db

# LAYERS
# Names and GDS numbers as in the kit's layer map (sg13g2.map)
GAT_POLY = (5, 0)
POLY_RES = (128, 0)
EXT_BLOCK = (111, 0)

# Magic's own rule for the layer: the whole resistor poly, heads included, grown by 0.18 um
GROW_UM = 0.18


def add_extblock(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise SystemExit(f"{path}: cannot read: {error}")
    if not layout.has_cell(cell_name):
        raise SystemExit(f"{path}: no cell {cell_name}")
    cell = layout.cell(cell_name)

    def region(number, datatype):
        return db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()

    bodies = region(*POLY_RES)
    poly = (region(*GAT_POLY).interacting(bodies) + bodies).merged()
    grown = poly.sized(int(round(GROW_UM / layout.dbu))).merged()
    target = layout.layer(*EXT_BLOCK)
    cell.shapes(target).clear()
    cell.shapes(target).insert(grown)
    layout.write(path)
    return bodies.count()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Adds EXTBlock over the poly resistors of a GDS written by Magic")
    parser.add_argument("gds")
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)
    count = add_extblock(arguments.gds, arguments.cell)
    print(f"{arguments.cell}: EXTBlock over {count} resistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
