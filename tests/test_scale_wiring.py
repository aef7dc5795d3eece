#!/usr/bin/env python3
"""The wiring scale script on small netlists, on made-up openrcx tables and on the kit's own."""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from testlib import case, expect_raises, finish  # noqa: E402

SCRIPT = os.path.join(ROOT, "studies", "scale_wiring.py")
CASES = os.path.join(ROOT, "tests", "cases", "scale_wiring")
BUILD = os.path.join(ROOT, "build", "tests", "scale_wiring")
TABLES = os.path.join(CASES, "tables")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_TABLES = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "openlane")
CORNERS = ("min", "nom", "max")
TABLE_FILE = "rules.openrcx.sky130A.{}.magic"

EXACT_TOLERANCE = 1e-12
KIT_TOLERANCE = 1e-4

# The made-up tables hold powers of two at nom, so each ratio below comes out exact in floating point.
# Ratios are min/nom and max/nom.
RATIOS = {
    "li1": {"R": (0.875, 1.25), "C": (0.75, 1.125)},
    "met1": {"R": (0.8, 1.125), "C": (0.875, 1.25)},
    "met2": {"R": (0.9375, 1.0625), "C": (0.9375, 1.0625)},
    "met3": {"R": (0.8125, 1.1875), "C": (0.8125, 1.375)},
}
MAX_FACTORS = {"R": 1.25, "C": 1.375}
MIN_FACTORS = {"R": 0.8, "C": 0.75}

# li1 R at max is 0.078125 in the made-up tables, and 1 % above it reads 0.07890625 / 0.0625
LI1_MAX_R = "0.078125"
LI1_MAX_R_OFF = "0.07890625"

# small.spice in ohms and farads
SMALL = {"Rw0": 100.0, "Rw1": 2500.0, "Rw2": 1000.0, "Cw0": 1e-15, "Cw1": 2.5e-15, "Cw2": 3.0e-16}

# suffixes.spice with each scale suffix spelled out
SUFFIXES = {"rw0": 3e6, "rw1": 2e3, "rw2": 10e-3, "rw3": 1e9, "rw4": 2e12, "Rw5": 0.5,
            "cw0": 1.5e-15, "cw1": 4e-6, "cw2": 5e-9, "Cw3": 6e-12, "Cw4": 7e-15}

# Kit ratios by hand from rules.openrcx.sky130A.{min,nom,max}.magic, first rows of the
# RESOVER 0 (4th column) and OVER 0 (3rd column) tables.
#   li1 R   max 0.10101 / nom 0.0760547 = 1.32812
#   met3 C  max 5.45333e-06 / nom 3.82008e-06 = 1.42754
#   least min R is met3, 0.000127946 / 0.000158249 = 0.80851
#     (li1 0.0623886 / 0.0760547 = 0.82031, met1 and met2 0.000757576 / 0.000901876 = 0.84000)
#   least min C is met1, 2.62518e-06 / 3.23398e-06 = 0.81175
#     (li1 3.94578e-06 / 4.8068e-06 = 0.82088, met2 2.12385e-06 / 2.50837e-06 = 0.84670,
#     met3 3.81561e-06 / 3.82008e-06 = 0.99883)
# The largest max ratios are li1 for R and met3 for C (met1 C 1.31390, met3 R 1.19149).
KIT_LI1_R_MAX = 1.32812
KIT_MET3_C_MAX = 1.42754
KIT_MAX_FACTORS = {"R": KIT_LI1_R_MAX, "C": KIT_MET3_C_MAX}
KIT_MIN_FACTORS = {"R": 0.80851, "C": 0.81175}

HEADER_FACTORS = re.compile(r"^\* R x (\S+), C x (\S+),")
APPLIED_LINE = re.compile(r"^applied (max|min) R (\S+) C (\S+)$", re.MULTILINE)

shutil.rmtree(BUILD, ignore_errors=True)
os.makedirs(BUILD)


def run(*arguments, environment=None):
    return subprocess.run([sys.executable, SCRIPT, *arguments], cwd=ROOT, capture_output=True, text=True,
                          timeout=60, env=environment)


def read_lines(path):
    with open(path, newline="") as stream:
        return stream.readlines()


def scale(netlist, direction, tables=TABLES, layers=None, environment=None):
    """Lines of the scaled copy, which must come with exit 0 and nothing on stderr."""
    source = netlist if os.path.isabs(netlist) else os.path.join(CASES, netlist)
    output = os.path.join(BUILD, f"{os.path.basename(netlist)}.{direction}")
    if os.path.exists(output):
        os.remove(output)
    arguments = ["--wiring", direction]
    if tables:
        arguments += ["--tables", tables]
    if layers:
        arguments += ["--layers", layers]
    result = run(*arguments, source, output, environment=environment)
    if result.returncode != 0 or result.stderr:
        raise AssertionError(f"{netlist} {direction}: exit {result.returncode}, {result.stderr.strip()}")
    return read_lines(output)


def element_values(lines):
    values = {}
    for line in lines:
        if line[:1] in "RrCc" and line.strip():
            name, _, _, value = line.split()
            values[name] = float(value)
    return values


def header_factors(lines):
    found = HEADER_FACTORS.match(lines[2])
    if not found:
        raise AssertionError(f"no 'R x ..., C x ...' in the header {lines[1:3]}")
    return {"R": float(found[1]), "C": float(found[2])}


def agree(hand, measured, tolerance):
    error = abs(measured - hand) / abs(hand)
    if error > tolerance:
        raise AssertionError(f"{measured!r} and hand {hand!r} are {error:.1e} apart")


def same(expected, factors):
    if factors != expected:
        raise AssertionError(f"factors {factors} differ from {expected}")


# the comparisons themselves
def agreement_just_past_both_sides():
    expect_raises(AssertionError, "apart", lambda: agree(1.0, 1.0000000000011, EXACT_TOLERANCE))
    expect_raises(AssertionError, "apart", lambda: agree(1.0, 0.9999999999989, EXACT_TOLERANCE))
    agree(1.0, 1.0000000000009, EXACT_TOLERANCE)
    agree(1.0, 0.9999999999991, EXACT_TOLERANCE)
    expect_raises(AssertionError, "differ", lambda: same({"R": 1.25}, {"R": 1.25 + 2 ** -52}))


case("agreement just past 1e-12 both sides, and exact factors", agreement_just_past_both_sides)


# hand values
def scaled_by_hand(netlist, hand, direction, factors):
    lines = scale(netlist, direction)
    values = element_values(lines)
    if set(values) != set(hand):
        raise AssertionError(f"elements {sorted(values)}, expected {sorted(hand)}")
    for name, value in hand.items():
        agree(value * factors[name[0].upper()], values[name], EXACT_TOLERANCE)
    same(factors, header_factors(lines))


case("small.spice at max: R x 1.25, C x 1.375",
     lambda: scaled_by_hand("small.spice", SMALL, "max", MAX_FACTORS))
case("small.spice at min: R x 0.8, C x 0.75",
     lambda: scaled_by_hand("small.spice", SMALL, "min", MIN_FACTORS))
case("every scale suffix and lower-case r and c",
     lambda: scaled_by_hand("suffixes.spice", SUFFIXES, "max", MAX_FACTORS))


# the rest of the netlist
def others_unchanged(netlist, direction):
    source = netlist if os.path.isabs(netlist) else os.path.join(CASES, netlist)
    original = read_lines(source)
    lines = scale(netlist, direction)
    header = lines[1:3]
    if not all(line.startswith("* ") for line in header) or "studies/scale_wiring.py" not in header[0]:
        raise AssertionError(f"header {header}")
    if direction not in header[0] or os.path.basename(netlist) not in header[0]:
        raise AssertionError(f"header {header[0]!r} names no direction or input")
    body = lines[:1] + lines[3:]
    if len(body) != len(original):
        raise AssertionError(f"{len(body)} lines besides the header, {len(original)} in the input")
    elements = 0
    for number, (before, after) in enumerate(zip(original, body), 1):
        if before[:1] in "RrCc":
            elements += 1
            if after.split()[:3] != before.split()[:3] or after[-1:] != before[-1:]:
                raise AssertionError(f"line {number}: {before!r} became {after!r}")
        elif after != before:
            raise AssertionError(f"line {number}: {before!r} became {after!r}")
    if elements != len(element_values(lines)):
        raise AssertionError(f"{len(element_values(lines))} elements in the copy, {elements} in the input")


def carriage_returns():
    with open(os.path.join(CASES, "small.spice")) as stream:
        text = stream.read()
    path = os.path.join(BUILD, "small_crlf.spice")
    with open(path, "w", newline="") as stream:
        stream.write(text.replace("\n", "\r\n"))
    others_unchanged(path, "max")
    if not all(line.endswith("\r\n") for line in scale(path, "max")):
        raise AssertionError("a line of the copy lost its CRLF ending")


case("small.spice at max: every other line kept, in order", lambda: others_unchanged("small.spice", "max"))
case("small.spice at min: every other line kept, in order", lambda: others_unchanged("small.spice", "min"))
case("CRLF line endings kept", carriage_returns)


# the bound over the layers
def extreme_in_both_orders():
    pairs = {"li1,met3": ({"R": 1.25, "C": 1.375}, {"R": 0.8125, "C": 0.75}),
             "li1,met1,met2,met3": (MAX_FACTORS, MIN_FACTORS)}
    for layers, (largest, least) in pairs.items():
        for order in (layers, ",".join(reversed(layers.split(",")))):
            same(largest, header_factors(scale("small.spice", "max", layers=order)))
            same(least, header_factors(scale("small.spice", "min", layers=order)))


def single_layer():
    for layer, ratios in RATIOS.items():
        lines = scale("small.spice", "max", layers=layer)
        same({"R": ratios["R"][1], "C": ratios["C"][1]}, header_factors(lines))
        lines = scale("small.spice", "min", layers=layer)
        same({"R": ratios["R"][0], "C": ratios["C"][0]}, header_factors(lines))


case("extreme layer first and last, both directions", extreme_in_both_orders)
case("each layer alone gives its own ratios", single_layer)


# table variants
def copy_tables(name, corner):
    folder = os.path.join(BUILD, f"tables_{name}")
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(TABLES, folder)
    path = os.path.join(folder, TABLE_FILE.format(corner))
    with open(path) as stream:
        return folder, path, stream.read()


def variant(name, corner, old, new, count):
    """A copy of the made-up tables with old replaced by new, count times, in one corner's file."""
    folder, path, text = copy_tables(name, corner)
    if text.count(old) != count:
        raise AssertionError(f"{path}: '{old}' {text.count(old)} times, expected {count}")
    with open(path, "w") as stream:
        stream.write(text.replace(old, new))
    return folder


def one_percent_off():
    tables = variant("off", "max", LI1_MAX_R, LI1_MAX_R_OFF, 3)
    factors = header_factors(scale("small.spice", "max", tables=tables))
    expect_raises(AssertionError, "differ", lambda: same(MAX_FACTORS, factors))
    same({"R": 1.2625, "C": MAX_FACTORS["C"]}, factors)


case("li1 R at max 1 % high moves the factor to 1.2625", one_percent_off)


# the kit's tables
def kit_ratios():
    result = run("--ratios", "--tables", KIT_TABLES)
    if result.returncode != 0 or result.stderr:
        raise AssertionError(f"exit {result.returncode}, {result.stderr.strip()}")
    rows = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 7 and words[0] in RATIOS:
            rows[(words[0], words[1])] = [float(word) for word in words[2:]]
    if len(rows) != 2 * len(RATIOS):
        raise AssertionError(f"{len(rows)} layer rows in\n{result.stdout}")
    agree(KIT_LI1_R_MAX, rows[("li1", "R")][4], KIT_TOLERANCE)
    agree(KIT_MET3_C_MAX, rows[("met3", "C")][4], KIT_TOLERANCE)

    applied = {direction: {"R": float(r_factor), "C": float(c_factor)}
               for direction, r_factor, c_factor in APPLIED_LINE.findall(result.stdout)}
    if set(applied) != {"max", "min"}:
        raise AssertionError(f"no two 'applied' lines in\n{result.stdout}")
    for direction, hand in (("max", KIT_MAX_FACTORS), ("min", KIT_MIN_FACTORS)):
        for quantity in ("R", "C"):
            agree(hand[quantity], applied[direction][quantity], KIT_TOLERANCE)


def kit_by_default(direction, hand):
    """The kit's tables are the default, found through PDK_ROOT."""
    environment = dict(os.environ, PDK_ROOT=PDK_ROOT)
    lines = scale("small.spice", direction, tables=None, environment=environment)
    values = element_values(lines)
    factors = header_factors(lines)
    for name, value in SMALL.items():
        agree(value * hand[name[0]], values[name], KIT_TOLERANCE)
        # the kit's factors have all 17 digits, so this sees a value written short
        agree(value * factors[name[0]], values[name], EXACT_TOLERANCE)
    if KIT_TABLES not in lines[2]:
        raise AssertionError(f"header {lines[2]!r} does not name {KIT_TABLES}")


case("kit: li1 R max/nom 1.3281, met3 C max/nom 1.4275, and the applied factors", kit_ratios)
case("kit by default at max: R x 1.3281, C x 1.4275", lambda: kit_by_default("max", KIT_MAX_FACTORS))
case("kit by default at min: R x 0.8085, C x 0.8117", lambda: kit_by_default("min", KIT_MIN_FACTORS))


# inputs the script refuses
def refused(text, netlist="small.spice", tables=TABLES, layers=None):
    """Exit 1, one Error line that says text, nothing on stdout and no output written."""
    output = os.path.join(BUILD, "refused.spice")
    for path in (output, output + ".new"):
        if os.path.exists(path):
            os.remove(path)
    arguments = ["--wiring", "max", "--tables", tables]
    if layers:
        arguments += ["--layers", layers]
    result = run(*arguments, os.path.join(CASES, netlist), output)
    errors = result.stderr.splitlines()
    if result.returncode != 1:
        raise AssertionError(f"exit {result.returncode}, {result.stderr.strip()}")
    if len(errors) != 1 or not errors[0].startswith("Error:") or text not in errors[0]:
        raise AssertionError(f"stderr {errors} does not say 'Error: ... {text}'")
    if result.stdout:
        raise AssertionError(f"stdout {result.stdout!r}")
    if os.path.exists(output) or os.path.exists(output + ".new"):
        raise AssertionError("an output was written")


def without_met3():
    folder, path, text = copy_tables("no_met3", "max")
    with open(path, "w") as stream:
        stream.write(text[:text.index("Metal 4 RESOVER\n")] + "END DensityModel 0\n")
    refused("no table 'Metal 4 RESOVER 0'", tables=folder)
    scale("small.spice", "max", tables=folder, layers="li1,met1,met2")


case("missing netlist", lambda: refused("No such file", netlist="nowhere.spice"))
case("devices but no R or C", lambda: refused("no parasitic element", netlist="no_parasitics.spice"))
case("R line of five fields", lambda: refused("line 7", netlist="r_five_fields.spice"))
case("C value 1.2xyz", lambda: refused("line 10: '1.2xyz'", netlist="c_garbled_value.spice"))
case("negative R value", lambda: refused("line 8: value '-1e3'", netlist="negative_value.spice"))
case("continuation after an R line", lambda: refused("line 8: continuation", netlist="continuation_after_r.spice"))
case("missing tables folder", lambda: refused("No such file", tables=os.path.join(BUILD, "no_tables")))
case("max file without the met3 tables", without_met3)
case("unknown layer nokit_m9", lambda: refused("unknown layer 'nokit_m9'", layers="li1,nokit_m9"))
case("li1 R of zero at nom",
     lambda: refused("li1 R reads 0", tables=variant("zero_nom", "nom", " 0.0625\n", " 0\n", 3)))
case("two resistances in one RESOVER table",
     lambda: refused("different resistances",
                     tables=variant("two_r", "min", "1.84 0 1.84 0.0546875", "1.84 0 1.84 0.05", 1)))
finish()
