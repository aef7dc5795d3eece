#!/usr/bin/env python3
"""Tests of doc/draw_layout.py."""

import os
import struct
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "tests", "draw_layout")
SCRIPT = os.path.join(ROOT, "doc", "draw_layout.py")
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from testlib import case, finish  # noqa: E402

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def small_gds():
    """A 20 x 10 um top cell holding a device cell twice, so the drawing needs the hierarchy."""
    layout = db.Layout()
    layout.dbu = 0.001
    device = layout.create_cell("device")
    for layer, box in (((65, 20), (0, 0, 4000, 2000)), ((66, 20), (1500, -500, 2500, 2500)),
                       ((68, 20), (0, 3000, 4000, 3500))):
        device.shapes(layout.layer(*layer)).insert(db.Box(*box))
    top = layout.create_cell("top")
    top.shapes(layout.layer(65, 44)).insert(db.Box(0, 0, 20000, 10000))
    for x in (3000, 12000):
        top.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Vector(x, 4000))))
    os.makedirs(BUILD, exist_ok=True)
    path = os.path.join(BUILD, "small.gds")
    layout.write(path)
    return path


def run(*arguments, environment=None):
    result = subprocess.run([PYTHON, SCRIPT, *arguments], capture_output=True, text=True,
                            timeout=120, env=environment)
    return result.returncode, result.stdout + result.stderr


def png_size(path):
    with open(path, "rb") as stream:
        header = stream.read(24)
    assert header[:8] == PNG_SIGNATURE and header[12:16] == b"IHDR", header
    return struct.unpack(">II", header[16:24])


def drawn(width_option, expected_width):
    target = os.path.join(BUILD, f"small_{expected_width}.png")
    if os.path.exists(target):
        os.remove(target)
    status, output = run(small_gds(), target, *width_option)
    assert status == 0, output
    width, height = png_size(target)
    assert width == expected_width, (width, height)
    # 2:1 cell plus a thin margin
    assert 0.5 <= height / width <= 0.56, (width, height)


def requested_width():
    drawn(["--width", "300"], 300)


def default_width():
    drawn([], 1200)


def refused(arguments, text, environment=None):
    status, output = run(*arguments, environment=environment)
    assert status != 0, output
    assert text in output and "Traceback" not in output, output


def missing_file():
    refused([os.path.join(BUILD, "absent.gds"), os.path.join(BUILD, "absent.png")], "no such file")


def not_gds():
    path = os.path.join(BUILD, "not_gds.gds")
    os.makedirs(BUILD, exist_ok=True)
    with open(path, "w") as stream:
        stream.write("box 65/20 0 0 100 100\n")
    refused([path, os.path.join(BUILD, "not_gds.png")], "not a GDS file")


def missing_layer_properties():
    empty = os.path.join(BUILD, "empty_pdk")
    os.makedirs(empty, exist_ok=True)
    environment = dict(os.environ, PDK_ROOT=empty)
    refused([small_gds(), os.path.join(BUILD, "no_lyp.png")], "no layer properties file", environment)


def image_not_written():
    refused([small_gds(), os.path.join(BUILD, "absent_folder", "small.png")], "image was not written")


case("requested_width", requested_width)
case("default_width", default_width)
case("missing_file", missing_file)
case("not_gds", not_gds)
case("missing_layer_properties", missing_layer_properties)
case("image_not_written", image_not_written)
finish()
