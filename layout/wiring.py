# ----------------------------------------------------------------------
# wiring.py  top level's own wires, without its blocks, for extraction
# ----------------------------------------------------------------------
import argparse
import sys

import klayout.db as db


def strip(source, target, cell_name):
    layout = db.Layout()
    layout.read(source)
    top = layout.cell(cell_name)
    if top is None:
        raise RuntimeError(f"{source} has no cell {cell_name}")
    wiring = db.Layout()
    wiring.dbu = layout.dbu
    cell = wiring.create_cell(cell_name + "_wiring")
    count = 0
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        if shapes.is_empty():
            continue
        target_index = wiring.layer(layout.get_info(index))
        cell.shapes(target_index).insert(shapes)
        count += shapes.size()
    if count == 0:
        raise RuntimeError(f"{cell_name} has no shapes of its own")
    wiring.write(target)
    return count


def main():
    parser = argparse.ArgumentParser(prog="python3 layout/wiring.py",
                                     description="writes the top cell's own shapes, without its instances, as CELL_wiring")
    parser.add_argument("gds")
    parser.add_argument("target")
    parser.add_argument("--cell", default="donquad")
    arguments = parser.parse_args()
    count = strip(arguments.gds, arguments.target, arguments.cell)
    print(f"{arguments.target}: {count} shapes of {arguments.cell}")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        print(f"wiring: {error}", file=sys.stderr)
        sys.exit(1)
