"""Bounding boxes of cells in GDS files: python studies/cell_sizes.py FILE.gds [CELL ...]

Without cell names, the top cell of each file. Prints "file cell width height area" in um.
"""
import sys

import klayout.db as db


def cell_size(path, name=None):
    layout = db.Layout()
    layout.read(path)
    if name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{path}: {len(tops)} top cells")
        cell = tops[0]
    else:
        cell = layout.cell(name)
        if cell is None:
            raise ValueError(f"{path}: no cell {name}")
    box = cell.dbbox()
    if box.empty():
        raise ValueError(f"{path}: cell {cell.name} is empty")
    return cell.name, box.width(), box.height()


def main(arguments):
    if not arguments:
        print("usage: cell_sizes.py FILE.gds [CELL ...]", file=sys.stderr)
        return 1
    path, names = arguments[0], arguments[1:] or [None]
    try:
        for name in names:
            cell, width, height = cell_size(path, name)
            print(f"{path} {cell} {width:.3f} {height:.3f} {width * height:.1f}")
    except (ValueError, RuntimeError) as error:
        print(f"cell_sizes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
