#!/usr/bin/env python3
"""Copies an extracted netlist with its wiring R and C moved to the kit's max or min extraction corner."""

import argparse
import math
import os
import re
import sys

DEFAULT_TABLES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "openlane")
TABLE_FILE = "rules.openrcx.sky130A.{}.magic"
CORNERS = ("min", "nom", "max")
GENERATOR = "studies/scale_wiring.py"

# the openrcx tables number the routing layers from li1 up
METALS = {"li1": 1, "met1": 2, "met2": 3, "met3": 4, "met4": 5, "met5": 6}
LAYER_COUNT = 6
DEFAULT_LAYERS = "li1,met1,met2,met3"

DIST_LINE = re.compile(r"DIST\s+count\s+(\d+)\s+width\s+\S+")
ELEMENT_LINE = re.compile(r"(\S+\s+\S+\s+\S+\s+)(\S+)(\s*)")
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt]?)", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
         "t": 1e12}


class ScaleError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ScaleError(message)


# openrcx tables
def table_lines(folder, corner):
    path = os.path.join(folder, TABLE_FILE.format(corner))
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as problem:
        raise ScaleError(f"{path}: {problem.strerror}") from None
    counts = [line.split() for line in lines if line.split()[:1] == ["LayerCount"]]
    if counts != [["LayerCount", str(LAYER_COUNT)]]:
        raise ScaleError(f"{path}: no single 'LayerCount {LAYER_COUNT}' line, so its metal numbers are unknown")
    return path, lines


def read_table(path, lines, heading):
    """Rows of four numbers of the table under heading, between its DIST and END DIST lines."""
    starts = [index for index, line in enumerate(lines) if line.split() == heading.split()]
    if not starts:
        raise ScaleError(f"{path}: no table '{heading}'")
    if len(starts) > 1:
        raise ScaleError(f"{path}: table '{heading}' appears {len(starts)} times")

    index = starts[0] + 1
    while index < len(lines) and not lines[index].strip():
        index += 1
    dist = DIST_LINE.fullmatch(lines[index].strip()) if index < len(lines) else None
    if not dist:
        raise ScaleError(f"{path} line {index + 1}: no DIST line under '{heading}'")

    rows = []
    for index in range(index + 1, len(lines)):
        words = lines[index].split()
        if words == ["END", "DIST"]:
            break
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = []
        if len(row) != 4 or not all(math.isfinite(value) for value in row):
            raise ScaleError(f"{path} line {index + 1}: '{lines[index].strip()}' is not four numbers")
        rows.append(row)
    else:
        raise ScaleError(f"{path}: table '{heading}' has no END DIST")
    if not rows or len(rows) != int(dist[1]):
        raise ScaleError(f"{path}: table '{heading}' has {len(rows)} rows, its DIST line says {dist[1]}")
    return rows


def resistance(path, lines, metal):
    heading = f"Metal {metal} RESOVER 0"
    rows = read_table(path, lines, heading)
    values = {row[3] for row in rows}
    if len(values) != 1:
        raise ScaleError(f"{path}: table '{heading}' gives {len(values)} different resistances")
    return rows[0][3]


def ground_capacitance(path, lines, metal):
    # The row of zero coupling is the isolated wire, whose min value lies above nom in the kit's tables.
    heading = f"Metal {metal} OVER 0"
    row = read_table(path, lines, heading)[0]
    if row[1] == 0:
        raise ScaleError(f"{path}: the first row of '{heading}' is the isolated wire, not the least spacing")
    return row[2]


def read_ratios(folder, layers):
    """Table values and corner-over-nom ratios of R and C for each layer."""
    tables = {corner: table_lines(folder, corner) for corner in CORNERS}
    ratios = []
    for layer in layers:
        for quantity, reader in (("R", resistance), ("C", ground_capacitance)):
            values = {}
            for corner, (path, lines) in tables.items():
                value = reader(path, lines, METALS[layer])
                if value <= 0:
                    raise ScaleError(f"{path}: {layer} {quantity} reads {value:g}, and a ratio needs a positive value")
                values[corner] = value
            ratios.append({"layer": layer, "quantity": quantity, **values,
                           "min_ratio": values["min"] / values["nom"], "max_ratio": values["max"] / values["nom"]})
    return ratios


def factors(ratios, direction):
    """The bound over the layers, because an element of the netlist carries no layer."""
    pick = max if direction == "max" else min
    return {quantity: pick(row[f"{direction}_ratio"] for row in ratios if row["quantity"] == quantity)
            for quantity in ("R", "C")}


def parse_layers(text):
    layers = [word.strip() for word in text.split(",")]
    for layer in layers:
        if layer not in METALS:
            raise ScaleError(f"unknown layer '{layer}', the tables hold {', '.join(METALS)}")
    return list(dict.fromkeys(layers))


# netlist
def element_value(text, number):
    match = VALUE.fullmatch(text)
    if not match:
        raise ScaleError(f"line {number}: '{text}' is not a value")
    value = float(match[1]) * SCALE[match[2].lower()]
    if not math.isfinite(value):
        raise ScaleError(f"line {number}: '{text}' is not a finite value")
    if value <= 0:
        raise ScaleError(f"line {number}: value '{text}' is zero or negative")
    return value


def scale_lines(lines, factor):
    """The netlist's lines with each R and C value multiplied by its factor, and the count of both."""
    scaled = []
    elements = 0
    previous = ""
    for number, line in enumerate(lines, 1):
        body = line.rstrip("\r\n")
        ending = line[len(body):]
        kind = body[:1].upper()
        if kind == "+" and previous in factor:
            raise ScaleError(f"line {number}: continuation of the {previous} element above")
        if body.strip() and kind != "*":
            previous = kind
        if kind not in factor:
            scaled.append(line)
            continue

        match = ELEMENT_LINE.fullmatch(body)
        if not match:
            raise ScaleError(f"line {number}: '{body}' is not NAME NODE1 NODE2 VALUE")
        value = element_value(match[2], number) * factor[kind]
        scaled.append(match[1] + repr(value) + match[3] + ending)
        elements += 1
    return scaled, elements


def write_scaled(input_path, output_path, direction, folder, layers):
    applied = factors(read_ratios(folder, layers), direction)
    try:
        # newline="" keeps each line's own ending, and surrogateescape any stray byte
        with open(input_path, newline="", errors="surrogateescape") as stream:
            lines = stream.readlines()
    except OSError as problem:
        raise ScaleError(f"{input_path}: {problem.strerror}") from None

    try:
        scaled, elements = scale_lines(lines, applied)
    except ScaleError as problem:
        raise ScaleError(f"{input_path} {problem}") from None
    if not elements:
        raise ScaleError(f"{input_path}: no parasitic element (R or C line) to scale")

    # header after the title line
    first = lines[0] if lines else ""
    ending = first[len(first.rstrip("\r\n")):] or "\n"
    header = [f"* Wiring at the {direction} extraction corner, written by {GENERATOR} from {input_path}",
              f"* R x {applied['R']!r}, C x {applied['C']!r}, the {direction} over {' '.join(layers)}"
              f" in {folder}"]
    header = [line + ending for line in header]
    position = 1 if first.startswith("*") else 0
    scaled[position:position] = header

    partial = output_path + ".new"
    try:
        with open(partial, "w", newline="", errors="surrogateescape") as stream:
            stream.writelines(scaled)
        os.replace(partial, output_path)
    except OSError as problem:
        if os.path.exists(partial):
            os.remove(partial)
        raise ScaleError(f"{output_path}: {problem.strerror}") from None
    return applied, elements


def print_ratios(folder, layers):
    ratios = read_ratios(folder, layers)
    print(f"openrcx tables in {folder}")
    print(f"{'layer':<6} {'':<2} {'nom':>12} {'min':>12} {'max':>12} {'min/nom':>9} {'max/nom':>9}")
    for row in ratios:
        print(f"{row['layer']:<6} {row['quantity']:<2} {row['nom']:>12.6g} {row['min']:>12.6g} {row['max']:>12.6g}"
              f" {row['min_ratio']:>9.6f} {row['max_ratio']:>9.6f}")
    for direction in ("max", "min"):
        applied = factors(ratios, direction)
        print(f"applied {direction} R {applied['R']!r} C {applied['C']!r}")


def main():
    parser = Parser(description="Scale the wiring R and C of an extracted netlist to an extraction corner.")
    parser.add_argument("--wiring", choices=("max", "min"), help="the corner to scale to")
    parser.add_argument("--ratios", action="store_true", help="print the ratios and factors and stop")
    parser.add_argument("--tables", default=DEFAULT_TABLES, help="folder of the openrcx .magic tables")
    parser.add_argument("--layers", default=DEFAULT_LAYERS, help="comma-separated routing layers of the block")
    parser.add_argument("paths", nargs="*", metavar="IN OUT")
    try:
        arguments = parser.parse_args()
        layers = parse_layers(arguments.layers)
        if arguments.ratios:
            if arguments.wiring or arguments.paths:
                raise ScaleError("--ratios takes neither --wiring nor IN OUT")
            print_ratios(arguments.tables, layers)
            return 0
        if not arguments.wiring or len(arguments.paths) != 2:
            raise ScaleError("give --wiring max|min IN OUT, or --ratios")
        input_path, output_path = arguments.paths
        applied, elements = write_scaled(input_path, output_path, arguments.wiring, arguments.tables, layers)
    except ScaleError as problem:
        print(f"Error: {problem}", file=sys.stderr)
        return 1
    print(f"{output_path}: {elements} R and C elements, R x {applied['R']!r}, C x {applied['C']!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
