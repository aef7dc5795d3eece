#!/usr/bin/env python3
"""Cell sizes read from small GDS files written here."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "studies"))
from testlib import case, finish  # noqa: E402
from cell_sizes import cell_size, main  # noqa: E402
import klayout.db as db  # noqa: E402

BUILD = os.path.join(ROOT, "build", "tests", "cell_sizes")
os.makedirs(BUILD, exist_ok=True)


def gds(name, cells):
    """cells: {name: [(left, bottom, right, top) in um], child names under '+'}."""
    layout = db.Layout()
    layout.dbu = 0.001
    layer = layout.layer(68, 20)
    made = {}
    for cell_name, boxes in cells.items():
        made[cell_name] = layout.create_cell(cell_name)
        for box in boxes:
            if isinstance(box, tuple):
                made[cell_name].shapes(layer).insert(db.DBox(*box))
    for cell_name, boxes in cells.items():
        for box in boxes:
            if isinstance(box, str):
                made[cell_name].insert(db.DCellInstArray(made[box].cell_index(), db.DTrans(db.DVector(10, 0))))
    path = os.path.join(BUILD, name)
    layout.write(path)
    return path


def near(value, expected):
    if abs(value - expected) > 1e-6:
        raise AssertionError(f"got {value}, expected {expected}")


def top_cell():
    name, width, height = cell_size(gds("one.gds", {"array": [(0, 0, 2, 3), (5, -1, 6, 0)]}))
    assert name == "array"
    near(width, 6.0)
    near(height, 4.0)


# the wrapper holds the cell 10 um east, so both sizes differ
def named_cell():
    path = gds("two.gds", {"array": [(0, 0, 2, 3)], "array_wrap": [(-1, -1, 0, 0), "array"]})
    near(cell_size(path, "array")[1], 2.0)
    near(cell_size(path, "array_wrap")[1], 13.0)
    near(cell_size(path)[1], 13.0)


def two_tops():
    path = gds("tops.gds", {"a": [(0, 0, 1, 1)], "b": [(0, 0, 1, 1)]})
    try:
        cell_size(path)
    except ValueError as error:
        assert "2 top cells" in str(error)
        return
    raise AssertionError("no error for two top cells")


def missing_cell():
    path = gds("missing.gds", {"a": [(0, 0, 1, 1)]})
    try:
        cell_size(path, "b")
    except ValueError as error:
        assert "no cell b" in str(error)
        return
    raise AssertionError("no error for a missing cell")


def empty_cell():
    path = gds("empty.gds", {"a": []})
    try:
        cell_size(path)
    except ValueError as error:
        assert "empty" in str(error)
        return
    raise AssertionError("no error for an empty cell")


def garbled_file():
    path = os.path.join(BUILD, "garbled.gds")
    with open(path, "w") as stream:
        stream.write("not a layout\n")
    assert main([path]) == 1


def absent_file():
    assert main([os.path.join(BUILD, "absent.gds")]) == 1


def no_arguments():
    assert main([]) == 1


for test in (top_cell, named_cell, two_tops, missing_cell, empty_cell, garbled_file, absent_file, no_arguments):
    case(test.__name__, test)
finish()
