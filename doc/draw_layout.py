#!/usr/bin/env python3
"""Draw one GDS to a PNG with the sky130A KLayout layer properties."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS_HEADER = b"\x00\x06\x00\x02"
MARGIN = 0.03
SIZE_LIMIT = 300 * 1024
MINIMUM_WIDTH = 16

# We hide the kit's pin, label and boundary purposes (prBoundary 235/4 among them)
# and text.drawing 83/44: they repeat the drawn shapes or add outlines and words
# that clutter a whole-cell view.
HIDDEN_PURPOSES = {4, 5, 6, 16, 48, 58, 59, 60}
HIDDEN_LAYERS = {(83, 44)}

# Wells, implants and threshold markers cover whole arrays, and their hatching
# buries the devices, so we draw them as outlines only.
OUTLINED_LAYERS = {(64, 18), (64, 20), (64, 44), (93, 44), (94, 20), (95, 20), (125, 44), (78, 44)}
HOLLOW = 1


class DrawError(Exception):
    pass


def layer_properties():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(path):
        raise DrawError(f"no layer properties file {path} (check PDK_ROOT)")
    return path


def read_layout(path):
    if not os.path.isfile(path):
        raise DrawError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise DrawError(f"{path}: not a GDS file (no GDS header record)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        raise DrawError(f"{path}: cannot read: {problem}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise DrawError(f"{path}: expected one top cell, found {len(tops)}")
    if tops[0].bbox().empty():
        raise DrawError(f"{path}: top cell {tops[0].name} is empty")
    return tops[0].dbbox()


def restyle(view):
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        key = (properties.source_layer, properties.source_datatype)
        if key[1] in HIDDEN_PURPOSES or key in HIDDEN_LAYERS:
            properties.visible = False
        elif key in OUTLINED_LAYERS:
            properties.dither_pattern = HOLLOW
        view.set_layer_properties(layers, properties)
        layers.next()


def save(view, box, target, width):
    height = max(1, round(width * box.height() / box.width()))
    if os.path.exists(target):
        os.remove(target)

    # Two-fold oversampling keeps thin poly and hatching from dropping out
    # between pixels, at about twice the file size of a plain drawing.
    try:
        view.save_image_with_options(target, width, height, 0, 2, 0, box, False)
    except RuntimeError as problem:
        raise DrawError(f"{target}: image was not written: {problem}")
    if not os.path.isfile(target) or os.path.getsize(target) == 0:
        raise DrawError(f"{target}: image was not written")
    return height, os.path.getsize(target)


def draw(source, target, width):
    box = read_layout(source)
    box = box.enlarged(MARGIN * max(box.width(), box.height()))

    view = lay.LayoutView()
    for name, value in (("background-color", "#000000"), ("grid-visible", "false"),
                        ("grid-show-ruler", "false"), ("text-visible", "false")):
        view.set_config(name, value)
    view.load_layout(source, True)
    view.load_layer_props(layer_properties())
    restyle(view)
    view.max_hier()

    # Without PIL we cannot cut colours, so a drawing over the size limit is
    # redrawn narrower until it fits.
    height, size = save(view, box, target, width)
    while size > SIZE_LIMIT:
        narrower = int(width * 0.9 * (SIZE_LIMIT / size) ** 0.5)
        if narrower < MINIMUM_WIDTH:
            raise DrawError(f"{target}: {size // 1024} kB even at {width} px")
        print(f"draw_layout: {width} px came to {size // 1024} kB, redrawing at {narrower} px",
              file=sys.stderr)
        width = narrower
        height, size = save(view, box, target, width)
    return width, height, size


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw a GDS layout to a PNG.")
    parser.add_argument("source", metavar="INPUT.gds")
    parser.add_argument("target", metavar="OUTPUT.png")
    parser.add_argument("--width", type=int, default=1200, help="image width in pixels (default 1200)")
    options = parser.parse_args(arguments)
    if options.width < MINIMUM_WIDTH:
        parser.error(f"--width must be at least {MINIMUM_WIDTH} pixels")
    try:
        width, height, size = draw(options.source, options.target, options.width)
    except DrawError as problem:
        print(f"draw_layout: FAIL: {problem}", file=sys.stderr)
        return 1
    print(f"{options.target}: {width} x {height} px, {size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
