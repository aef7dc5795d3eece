#!/usr/bin/env python3
"""The built sub-DAC arrays' layout check figures against the sizing and a hand calculation."""

import os
import re
import sys
from fractions import Fraction

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "checks"))
import layout_check  # noqa: E402

ARRAY = "unit_array_lvt_w6p3_l12p6_f1_g8_01234567_45670123_32107654_76543210"

# Hand calculation of the array centroid in the array cell's own coordinates, in nm.
# Column pitch: 2 x (l/2 + 0.145 + 0.085 + 0.06) + 0.5 = 12.6 + 0.58 + 0.5 = 13.68 um.
# Row pitch: w + 0.3 + 7 x 0.5 + 0.8 = 6.3 + 4.6 = 10.9 um.
# Real columns 1 to 8 and rows 1 to 4 give (4.5 x 13.68, 2.5 x 10.9) = (61.56, 27.25) um.
# Compacted: a 1 um dummy column reaches 0.5 + 0.145 + 0.145 = 0.79 um, so column 1 sits at
# 0.79 + 0.5 + 6.59 = 7.88 um, and the row pitch is w + 0.3 + 0.4 + 0.7 = 7.7 um, which gives
# (7.88 + 3.5 x 13.68, 2.5 x 7.7) = (55.76, 19.25) um.
VARIANTS = [
    (f"{ARRAY}_wrap.gds", (61560, 27250)),
    (f"{ARRAY}_dw1p0_dl1p0_over_wrap.gds", (55760, 19250)),
]


def source_size():
    """Width and whole length of the sized source, its devices in series end to end."""
    with open(os.path.join(ROOT, "sizing", "sizes.tcl")) as stream:
        text = stream.read()
    found = re.search(r"source\s+\{device \S+ w ([0-9.]+) l ([0-9.]+) fingers (\d+)(?: series (\d+))?\}", text)
    if not found:
        raise SystemExit("test_sized_array: no source size in sizing/sizes.tcl")
    return Fraction(found.group(1)), Fraction(found.group(2)) * int(found.group(4) or 1)


def check_variant(name, hand_centroid, want_area2):
    path = os.path.join(ROOT, "build", "gds", name)
    problems, figures = layout_check.check_file(path, centroid=True)
    if problems:
        print(f"FAIL {name} layout check:", *problems, sep="\n    ")
        return 1
    failed = 0
    for group_name, group in sorted(figures["groups"].items()):
        if group.area2 != want_area2:
            print(f"FAIL {name} {group_name}: gate area {group.area2 / 2e6} um2, the sized source has "
                  f"{float(want_area2) / 2e6} um2")
            failed += 1
    centre = figures["array"].centroid()
    if centre != hand_centroid:
        print(f"FAIL {name}: array centroid {tuple(float(value) for value in centre)} nm, "
              f"by hand {hand_centroid} nm")
        failed += 1
    if len(figures["groups"]) != 8:
        print(f"FAIL {name}: {len(figures['groups'])} groups, not 8")
        failed += 1
    print(f"{name}: {len(figures['groups'])} groups of {float(want_area2) / 2e6:.2f} um2, "
          f"centroid {tuple(float(value) / 1000 for value in centre)} um; {failed} failed")
    return failed


def main():
    width, length = source_size()
    want_area2 = 2 * width * 1000 * length * 1000
    failed = sum(check_variant(name, centre, want_area2) for name, centre in VARIANTS)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
