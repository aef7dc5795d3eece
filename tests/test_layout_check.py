#!/usr/bin/env python3
"""Tests of the guard ring and common-centroid layout check."""

import os
import subprocess
import sys
from fractions import Fraction

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BUILD = os.path.join(ROOT, "build", "tests", "layout_check")
CHECK = os.path.join(ROOT, "checks", "layout_check.py")
sys.path.insert(0, os.path.join(ROOT, "checks"))
import layout_check  # noqa: E402
from testlib import case, expect_raises, finish  # noqa: E402


RING = "(-2.000, -2.000)-(2.000, 2.000) um"
DEVICE = "(-0.600, -0.420)-(0.600, 0.420) um"
DEEP = "(-6.000, -5.000)-(6.000, 5.000) um"
AVSS_RING = "(-7.500, -4.000)-(7.500, 4.000) um"
PMOS_RING = "(1.500, -2.000)-(5.500, 2.000) um"
CORE_DEVICE = "(2.900, -0.420)-(4.100, 0.420) um"
GROUPS = [f"d{group}" for group in range(8)]
ROW_RING = "(-3.500, -2.500)-(7.500, 4.500) um"
ROW_NMOS = ["(-0.600, -0.420)-(0.600, 0.420) um", "(3.400, -0.420)-(4.600, 0.420) um"]
ROW_PMOS = ["(-0.600, 2.080)-(0.600, 2.920) um", "(3.400, 2.080)-(4.600, 2.920) um"]
ROW_TAPS = [f"guard ring open: {kind} region at ({left}, {bottom})-({right}, {top}) um has no hole"
            for kind, bottom, top in (("p-tap", "-0.400", "0.400"), ("n-tap", "2.100", "2.900"))
            for left, right in (("-1.855", "-1.685"), ("2.145", "2.315"))]


def case_path(name):
    return os.path.join(CASES, f"layout_{name}.txt")


def layer_of(word):
    layer, datatype = word.split("/")
    return db.LayerInfo(int(layer), int(datatype))


def read_case(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {}

    def cell(name):
        if name not in cells:
            cells[name] = layout.create_cell(name)
        return cells[name]

    current = "top"
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            try:
                keyword, values = words[0], words[1:]
                if keyword == "box" and len(values) == 5:
                    box = db.Box(*(int(value) for value in values[1:]))
                    cell(current).shapes(layout.layer(layer_of(values[0]))).insert(box)
                elif keyword == "text" and len(values) == 4:
                    text = db.Text(values[1], int(values[2]), int(values[3]))
                    cell(current).shapes(layout.layer(layer_of(values[0]))).insert(text)
                elif keyword == "cell" and len(values) == 1:
                    current = values[0]
                elif keyword == "place" and len(values) == 3:
                    shift = db.Trans(db.Vector(int(values[1]), int(values[2])))
                    cell(current).insert(db.CellInstArray(cell(values[0]).cell_index(), shift))
                else:
                    raise ValueError("unknown keyword or wrong count")
            except ValueError:
                raise ValueError(f"{os.path.basename(path)}:{number}: cannot read '{line.strip()}'")
    return layout


def render(name):
    os.makedirs(BUILD, exist_ok=True)
    path = os.path.join(BUILD, f"{name}.gds")
    read_case(case_path(name)).write(path)
    return path


def check(name, centroid=False, dummy_net="s"):
    return layout_check.check_file(render(name), centroid, dummy_net)


def run(*arguments):
    result = subprocess.run([sys.executable, CHECK, *arguments],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def only(problems, text):
    found = [problem for problem in problems if text in problem]
    assert found, problems
    return found


def offset_of(problems, group):
    """Offset in nm of a failing group, as printed."""
    line = only(problems, f"group {group} centroid")[0]
    return line.split(" by ")[1]


def garbled_refused():
    expect_raises(ValueError, "layout_garbled.txt:5: cannot read", lambda: read_case(case_path("garbled")))


def closed_ring():
    problems, figures = check("closed_ring")
    assert problems == [], problems
    assert (figures["rings"], figures["p_rings"], figures["n_rings"], figures["devices"]) == (1, 1, 0, 2), figures


def ring_gap():
    problems, _ = check("ring_gap")
    assert problems[0] == ("guard ring open: p-tap region at (-2.000, -2.000)-(4.000, 2.000) um "
                           "has no hole"), problems
    assert len(only(problems, "is not inside a p-tap ring's hole")) == 2, problems


def two_holes():
    only(check("two_holes")[0], "p-tap guard ring at (-2.000, -2.000)-(4.000, 2.000) um has 2 holes")


def partial_ring():
    problems, _ = check("partial_ring")
    assert problems == [
        "NMOS device at (1.100, -0.420)-(2.300, 0.420) um is not inside a p-tap ring's hole",
        "NMOS device at (4.400, -0.420)-(5.600, 0.420) um is not inside a p-tap ring's hole"], problems


def no_tap():
    assert check("no_tap")[0] == ["no guard ring: no tap (65/44) shapes"] + [
        f"NMOS device at ({left:.3f}, -0.420)-({left + 1.2:.3f}, 0.420) um is not inside a p-tap ring's hole"
        for left in (-0.6, 1.4)]


def nwell_ring():
    problems, figures = check("nwell_ring")
    assert problems == [], problems
    assert (figures["p_rings"], figures["n_rings"], figures["devices"]) == (0, 1, 1), figures


def nwell_ring_gap():
    assert check("nwell_ring_gap")[0] == [
        f"guard ring open: n-tap region at {RING} has no hole",
        f"PMOS device at {DEVICE} is not inside an n-tap ring's hole"]


def ntap_around_nmos():
    assert check("ntap_around_nmos")[0] == [f"NMOS device at {DEVICE} is not inside a p-tap ring's hole"]


def swapped():
    assert check("swapped")[0] == [
        f"NMOS device at {DEVICE} is not inside a p-tap ring's hole",
        "PMOS device at (5.400, -0.420)-(6.600, 0.420) um is not inside an n-tap ring's hole"]


def implants():
    for name, first in (("tap_no_implant", f"tap region at {RING} has no implant (psdm 94/20 or nsdm 93/44)"),
                        ("tap_both_implants", f"tap region at {RING} has both implants (psdm 94/20 and nsdm 93/44)"),
                        ("diff_no_implant", f"device at {DEVICE} has no implant (psdm 94/20 or nsdm 93/44)"),
                        ("diff_both_implants", f"device at {DEVICE} has both implants (psdm 94/20 and nsdm 93/44)")):
        problems, _ = check(name)
        assert problems[0] == first, (name, problems)


def deep_nwell():
    problems, figures = check("dnwell")
    assert problems == [], problems
    assert (figures["rings"], figures["p_rings"], figures["n_rings"], figures["deep_nwells"]) == (3, 2, 1, 1), figures
    status, output = run(render("dnwell"))
    assert status == 0, output
    assert "dnwell.gds: pass (3 rings (2 p-tap, 1 n-tap), 1 deep n-wells, 2 devices)" in output, output


def deep_nwell_short():
    # the right device sticks out of the deep n-well by 5 dbu, and so does the ring around it
    short = "(-6.000, -5.000)-(1.595, 5.000) um"
    assert check("dnwell_short")[0] == [
        f"p-tap ring at (-3.500, -2.500)-(3.500, 2.500) um is not wholly inside the deep n-well at {short}",
        f"device at (0.400, -0.420)-(1.600, 0.420) um is not inside the deep n-well at {short}",
        "deep n-well edge bare: (1.595, -3.500)-(1.595, 3.500) um is not inside n-well"]


def deep_nwell_bare_edge():
    assert sorted(check("dnwell_bare_edge")[0]) == [
        "deep n-well edge bare: (5.995, 5.000)-(6.000, 5.000) um is not inside n-well",
        "deep n-well edge bare: (6.000, 4.995)-(6.000, 5.000) um is not inside n-well"]


def deep_nwell_no_inner_ring():
    # the outer p-tap ring holds the devices too, but the n-tap ring is nearer
    assert check("dnwell_no_inner_ring")[0] == [
        f"NMOS device at ({left:.3f}, -0.420)-({left + 1.2:.3f}, 0.420) um sits in the n-tap ring "
        "at (-5.750, -4.750)-(5.750, 4.750) um, not in a p-tap ring of its own" for left in (-1.6, 0.4)] + [
        f"deep n-well at {DEEP} holds no p-tap ring"]


def deep_nwell_no_ntap():
    assert check("dnwell_no_ntap")[0] == [
        "n-well at (-6.500, -5.500)-(6.500, 5.500) um over the deep n-well edge holds no closed n-tap ring"]


def core_nesting():
    problems, figures = check("core_nesting")
    assert problems == [], problems
    assert (figures["rings"], figures["p_rings"], figures["n_rings"], figures["deep_nwells"],
            figures["devices"]) == (4, 2, 2, 1, 3), figures
    status, output = run(render("core_nesting"))
    assert status == 0 and "core_nesting.gds: pass (4 rings (2 p-tap, 2 n-tap)" in output, output


def core_nesting_gap():
    problems, _ = check("core_nesting_gap")
    assert problems == [
        f"guard ring open: n-tap region at {PMOS_RING} has no hole",
        f"PMOS device at {CORE_DEVICE} sits in the p-tap ring at {AVSS_RING}, not in an n-tap ring of its own"], problems
    status, output = run(render("core_nesting_gap"))
    assert status == 1 and "core_nesting_gap.gds: FAIL: guard ring open" in output, output


def core_pmos_bare():
    assert check("core_pmos_bare")[0] == [
        f"PMOS device at {CORE_DEVICE} sits in the p-tap ring at {AVSS_RING}, not in an n-tap ring of its own"]


def core_nmos_in_ntap():
    assert check("core_nmos_in_ntap")[0] == [
        f"NMOS device at {CORE_DEVICE} sits in the n-tap ring at {PMOS_RING}, not in a p-tap ring of its own"]


def core_nwell_edge():
    assert check("core_nwell_flush")[0] == []
    assert check("core_nwell_short")[0] == [
        f"PMOS device at {CORE_DEVICE} and its n-tap ring at {PMOS_RING} are not in one n-well"]


def row_rings():
    for name in ("row_rings", "row_well_overlap"):
        problems, figures = check(name)
        assert problems == [], (name, problems)
        assert (figures["p_rings"], figures["n_rings"], figures["devices"]) == (1, 1, 4), figures
    status, output = run(render("row_rings"))
    assert status == 0 and "row_rings.gds: pass (2 rings (1 p-tap, 1 n-tap), 0 deep n-wells, 4 devices)" in output, output


def row_nmos_in_nwell():
    # just past the limit too: the n-well 5 dbu into the NMOS
    for name in ("row_nmos_in_nwell", "row_nmos_nwell_edge"):
        assert check(name)[0] == [
            f"NMOS device at {ROW_NMOS[1]} sits in the n-tap ring at {ROW_RING}, not in a p-tap ring of its own"], name


def row_over_dnwell():
    deep = "(-1.500, -1.000)-(5.500, 1.000) um"
    problems, _ = check("row_over_dnwell")
    assert problems[:3] == [
        f"NMOS device at {device} sits in the n-tap ring at {ROW_RING}, not in a p-tap ring of its own"
        for device in ROW_NMOS] + [f"deep n-well at {deep} holds no p-tap ring"], problems
    assert sorted(problems[3:]) == [f"deep n-well edge bare: {edge} um is not inside n-well" for edge in (
        "(-1.500, -1.000)-(-1.500, 1.000)", "(-1.500, -1.000)-(5.500, -1.000)",
        "(-1.500, 1.000)-(5.500, 1.000)", "(5.500, -1.000)-(5.500, 1.000)")], problems


def row_no_outer_ring():
    assert check("row_no_outer_ring")[0] == [
        f"NMOS device at {device} is not inside a p-tap ring's hole" for device in ROW_NMOS]


def row_outer_ring_gap():
    assert check("row_outer_ring_gap")[0] == [
        "guard ring open: p-tap region at (-6.500, -5.500)-(10.500, 7.500) um has no hole"] + [
        f"NMOS device at {device} is not inside a p-tap ring's hole" for device in ROW_NMOS]


def row_well_apart():
    assert check("row_well_apart")[0] == [
        f"PMOS device at {device} and its n-tap ring at {ROW_RING} are not in one n-well" for device in ROW_PMOS]


def taps_of(name):
    layout = db.Layout()
    layout.read(render(name))
    return layout_check.split_taps(layout, layout.top_cell())


def row_tap_cells():
    for name in ("row_tap_cells", "row_tap_nested"):
        problems, figures = check(name)
        assert problems == [], (name, problems)
        assert (figures["p_rings"], figures["n_rings"], figures["ties"], figures["devices"]) == (1, 1, 4, 4), figures
    status, output = run(render("row_tap_cells"))
    assert status == 0, output
    assert "row_tap_cells.gds: pass (2 rings (1 p-tap, 1 n-tap), 4 ties, 0 deep n-wells, 4 devices)" in output, output


def row_tap_not_kit():
    # drawn flat, or in a cell of ours named like the kit's at either end
    for name in ("row_tap_flat", "row_tap_other_name", "row_tap_prefix"):
        problems, figures = check(name)
        assert problems == ROW_TAPS, (name, problems)
        assert (figures["rings"], figures["ties"]) == (6, 0), (name, figures)


def row_tap_no_implant():
    assert check("row_tap_no_implant")[0] == [
        f"tie region at ({left}, -0.400)-({right}, 0.400) um has no implant (psdm 94/20 or nsdm 93/44)"
        for left, right in (("-1.855", "-1.685"), ("2.145", "2.315"))]


def row_tap_on_ring():
    # The p-tie stands on the outer ring and the n-tie overlaps the n-tap ring, and both rings
    # keep the shapes they have without the tap cell.
    problems, figures = check("row_tap_on_ring")
    assert problems == [] and (figures["p_rings"], figures["n_rings"], figures["ties"]) == (1, 1, 2), (problems, figures)
    taps, ties = taps_of("row_tap_on_ring")
    assert (taps ^ taps_of("row_rings")[0]).is_empty() and ties.count() == 2, taps


def row_tap_over_gap():
    # The p-tie lies across the outer ring's 5 dbu gap, and the ring stays open.
    assert check("row_tap_over_gap")[0] == check("row_outer_ring_gap")[0] == [
        "guard ring open: p-tap region at (-6.500, -5.500)-(10.500, 7.500) um has no hole"] + [
        f"NMOS device at {device} is not inside a p-tap ring's hole" for device in ROW_NMOS]
    taps, _ = taps_of("row_tap_over_gap")
    assert (taps ^ taps_of("row_outer_ring_gap")[0]).is_empty(), taps


def latchup_limits():
    # the far edge 14.9 um and 15.1 um from the post
    out = "(out of reach: (-0.600, -0.420)-(-0.500, 0.420) um)"
    assert check("latchup_nmos_near")[0] == []
    assert check("latchup_nmos_far")[0] == [f"NMOS device at {DEVICE} is more than 15.0 um from a p-tap {out}"]
    assert check("latchup_pmos_near")[0] == []
    assert check("latchup_pmos_far")[0] == [
        f"PMOS device at {DEVICE} is more than 15.0 um from an n-tap in its n-well {out}"]
    status, output = run(render("latchup_nmos_near"), render("latchup_nmos_far"))
    assert status == 1 and "latchup_nmos_far.gds: FAIL: NMOS device" in output, output
    assert output.rstrip().endswith("layout check: 1 passed, 1 failed"), output


def latchup_ties():
    # 15.1 um from the posts and 5.0 um from a tap cell's tie, then ties alone at 14.9 and 15.1 um
    assert check("latchup_tie_nmos")[0] == []
    assert check("latchup_tie_pmos")[0] == []
    assert check("latchup_nmos_far")[0] != []
    assert check("latchup_pmos_far")[0] != []
    assert check("latchup_tie_near")[0] == []
    assert check("latchup_tie_far")[0] == [
        f"NMOS device at {DEVICE} is more than 15.0 um from a p-tap (out of reach: (-0.600, -0.420)-(-0.500, 0.420) um)"]


def latchup_other_well():
    assert check("latchup_other_well")[0] == [
        f"PMOS device at {DEVICE} is more than 15.0 um from an n-tap in its n-well (out of reach: {DEVICE})"]


def latchup_both_orders():
    # a 14.9 um post on one side and a 15.1 um post on the other, mirrored
    for name in ("latchup_pick_a", "latchup_pick_b"):
        problems, figures = check(name)
        assert problems == [] and figures["p_rings"] == 3, (name, problems)


def latchup_diagonal():
    # a square reach of 15 um would hold both
    assert check("latchup_diagonal_near")[0] == []
    only(check("latchup_diagonal_far")[0], f"NMOS device at {DEVICE} is more than 15.0 um from a p-tap "
         "(out of reach: (-0.600, -0.420)-(")


def latchup_wide():
    assert check("latchup_wide")[0] == [
        "NMOS device at (-0.600, -0.420)-(13.500, 0.420) um is more than 15.0 um from a p-tap "
        "(out of reach: (-0.600, -0.420)-(-0.500, 0.420) um)"]


def no_top_cell():
    assert check("empty")[0] == ["expected one top cell, found 0 (none)"]


def two_top_cells():
    only(check("two_tops")[0], "expected one top cell, found 2")


def missing_file():
    path = os.path.join(BUILD, "absent.gds")
    assert layout_check.check_file(path) == (["no such file"], {})
    status, output = run(path)
    assert status == 1 and f"{path}: FAIL: no such file" in output, output


def not_gds():
    only(layout_check.check_file(case_path("closed_ring"))[0], "not a GDS file")


def truncated():
    path = render("balanced")
    with open(path, "rb") as stream:
        data = stream.read()
    with open(path, "wb") as stream:
        stream.write(data[:len(data) // 2])
    status, output = run("--centroid", path)
    assert status == 1, output
    assert f"{path}: FAIL: cannot read: Unexpected end-of-file" in output, output
    assert "Traceback" not in output and "layout check: 0 passed, 1 failed" in output, output


def balanced():
    problems, figures = check("balanced", centroid=True)
    assert problems == [], problems
    assert sorted(figures["groups"]) == ["d0", "d1"], figures
    assert figures["groups"]["d0"].gates == 2 and figures["devices"] == 18, figures


def balanced_command():
    status, output = run("--centroid", render("balanced"))
    assert status == 0, output
    assert "balanced.gds: pass (1 rings (1 p-tap, 0 n-tap), 0 deep n-wells, 18 devices, 2 groups)" in output, output
    assert "balanced.gds: array: centroid (5.0000, 0.0000) um" in output, output


def dummy_net_option():
    problems, figures = check("balanced", centroid=True, dummy_net="none")
    assert problems == [] and sorted(figures["groups"]) == ["d0", "d1", "s"], (problems, figures)


def shift_x():
    problems, _ = check("shift_x", centroid=True)
    assert offset_of(problems, "d0") == "(1.250, 0.000) nm", problems
    assert offset_of(problems, "d1") == "(-1.250, 0.000) nm", problems


def shift_y():
    problems, _ = check("shift_y", centroid=True)
    assert offset_of(problems, "d1") == "(0.000, 1.250) nm", problems
    assert offset_of(problems, "d0") == "(0.000, -1.250) nm", problems


def opposite_both_orders():
    centre = check("balanced", centroid=True)[1]["array"].centroid()
    for name, sign in (("opposite_a", 1), ("opposite_b", -1)):
        problems, figures = check(name, centroid=True)
        assert figures["array"].centroid() == centre, name
        assert offset_of(problems, "d0") == f"({2.5 * sign:.3f}, 0.000) nm", problems
        assert offset_of(problems, "d1") == f"({-2.5 * sign:.3f}, 0.000) nm", problems


def array_4x8():
    problems, figures = check("array_4x8", centroid=True)
    assert problems == [], problems
    assert [group.gates for group in figures["groups"].values()] == [4] * 8, figures


def array_4x8_shift():
    # one segment moved 5 dbu moves its group by 5/4 and the array by 5/32
    problems, figures = check("array_4x8_shift", centroid=True)
    assert len(problems) == 8, problems
    centre = figures["array"].centroid()
    for name, group in figures["groups"].items():
        expected = Fraction(35, 32) if name == "d3" else Fraction(-5, 32)
        assert group.centroid()[0] - centre[0] == expected, name
    assert offset_of(problems, "d3") == "(1.094, 0.000) nm", problems


def array_4x8_group_shift():
    # the whole group moved 5 dbu: the array follows by 5/8, leaving the group 4.375 nm off,
    # which a tolerance of one grid step would let through
    problems, figures = check("array_4x8_group_shift", centroid=True)
    assert len(problems) == 8, problems
    assert offset_of(problems, "d3") == "(4.375, 0.000) nm", problems
    assert offset_of(problems, "d0") == "(-0.625, 0.000) nm", problems


def no_label():
    only(check("no_label", centroid=True)[0], "device at (5.400, -0.420)-(6.600, 0.420) um has no drain label")


def two_labels():
    only(check("two_labels", centroid=True)[0], "device at (1.400, -0.420)-(2.600, 0.420) um has two labels: d0, d1")


def no_poly():
    problems, _ = check("no_poly", centroid=True)
    assert len(only(problems, "has no gate")) == 4, problems
    only(problems, "fewer than two groups (none)")


def hand_centroid():
    _, figures = check("hand_centroid", centroid=True)
    groups = figures["groups"]
    assert groups["a"].area2 == 4_000_000 and groups["b"].area2 == 8_000_000, figures
    assert groups["a"].centroid() == (2000, 500), groups["a"].centroid()
    assert groups["b"].centroid() == (Fraction(625, 2), 6125), groups["b"].centroid()
    assert figures["array"].centroid() == (875, 4250), figures["array"].centroid()
    status, output = run("--centroid", render("hand_centroid"))
    assert status == 1, output
    for line in ("group a: 1 gates, gate area 2.0000 um2, centroid (2.0000, 0.5000) um",
                 "group b: 1 gates, gate area 4.0000 um2, centroid (0.3125, 6.1250) um",
                 "array: centroid (0.8750, 4.2500) um"):
        assert f"hand_centroid.gds: {line}\n" in output, output


def pick_both_orders():
    first, _ = check("pick_a", centroid=True)
    second, _ = check("pick_b", centroid=True)
    assert first == second, (first, second)
    assert len(first) == 2, first
    assert offset_of(first, "d0") == "(5.000, 0.000) nm", first
    assert offset_of(first, "d1") == "(-2.500, 0.000) nm", first


def array_foreign():
    problems, figures = check("array_foreign", centroid=True)
    assert problems == [], problems
    assert sorted(figures["groups"]) == GROUPS, figures
    assert [group.gates for group in figures["groups"].values()] == [4] * 8, figures
    assert figures["array"].centroid() == (12000, 7000) and figures["devices"] == 37, figures
    status, output = run("--centroid", render("array_foreign"))
    assert status == 0, output
    assert ("array_foreign.gds: unit array unit_array_4x8 at (4.275, 3.300)-(19.725, 10.700) um: "
            "32 segments\n") in output, output
    assert "array_foreign.gds: pass (1 rings (1 p-tap, 0 n-tap), 0 deep n-wells, 37 devices, 8 groups)" in output, output


def array_foreign_shift():
    problems, figures = check("array_foreign_shift", centroid=True)
    assert len(problems) == 8 and sorted(figures["groups"]) == GROUPS, problems
    assert offset_of(problems, "d3") == "(1.094, 0.000) nm", problems
    assert offset_of(problems, "d0") == "(-0.156, 0.000) nm", problems


def array_top():
    problems, figures = check("array_top", centroid=True)
    assert problems == [] and sorted(figures["groups"]) == ["d0", "d1"], (problems, figures)
    assert figures["array_cell"] == "unit_array_solo at (-2.125, -4.125)-(12.125, 4.125) um", figures


def no_array():
    assert check("no_array")[0] == []
    assert check("no_array", centroid=True)[0] == ["no unit array: no cell named unit_array_* in the file"]
    status, output = run("--centroid", render("no_array"))
    assert status == 1 and "no_array.gds: FAIL: no unit array" in output, output


def two_arrays():
    assert check("two_arrays", centroid=True)[0] == [
        "expected one unit array, found 2: unit_array_row at (-0.725, -2.700)-(10.725, 2.700) um, "
        "unit_array_row at (13.275, -2.700)-(24.725, 2.700) um"]


def empty_array():
    assert check("empty_array", centroid=True)[0] == [
        "unit array unit_array_empty at (3.000, -0.300)-(4.000, 0.300) um holds no diff (65/20) shapes"]


def several_files():
    status, output = run(render("closed_ring"), render("ring_gap"))
    assert status == 1, output
    assert "ring_gap.gds: FAIL: guard ring open" in output, output
    assert output.rstrip().endswith("layout check: 1 passed, 1 failed"), output


def bad_command_line():
    status, output = run("--centroid")
    assert status == 2 and "usage" in output, output


case("garbled_refused", garbled_refused)
case("closed_ring", closed_ring)
case("ring_gap", ring_gap)
case("two_holes", two_holes)
case("partial_ring", partial_ring)
case("no_tap", no_tap)
case("nwell_ring", nwell_ring)
case("nwell_ring_gap", nwell_ring_gap)
case("ntap_around_nmos", ntap_around_nmos)
case("swapped", swapped)
case("implants", implants)
case("deep_nwell", deep_nwell)
case("deep_nwell_short", deep_nwell_short)
case("deep_nwell_bare_edge", deep_nwell_bare_edge)
case("deep_nwell_no_inner_ring", deep_nwell_no_inner_ring)
case("deep_nwell_no_ntap", deep_nwell_no_ntap)
case("core_nesting", core_nesting)
case("core_nesting_gap", core_nesting_gap)
case("core_pmos_bare", core_pmos_bare)
case("core_nmos_in_ntap", core_nmos_in_ntap)
case("core_nwell_edge", core_nwell_edge)
case("row_rings", row_rings)
case("row_nmos_in_nwell", row_nmos_in_nwell)
case("row_over_dnwell", row_over_dnwell)
case("row_no_outer_ring", row_no_outer_ring)
case("row_outer_ring_gap", row_outer_ring_gap)
case("row_well_apart", row_well_apart)
case("row_tap_cells", row_tap_cells)
case("row_tap_not_kit", row_tap_not_kit)
case("row_tap_no_implant", row_tap_no_implant)
case("row_tap_on_ring", row_tap_on_ring)
case("row_tap_over_gap", row_tap_over_gap)
case("latchup_limits", latchup_limits)
case("latchup_ties", latchup_ties)
case("latchup_other_well", latchup_other_well)
case("latchup_both_orders", latchup_both_orders)
case("latchup_diagonal", latchup_diagonal)
case("latchup_wide", latchup_wide)
case("no_top_cell", no_top_cell)
case("two_top_cells", two_top_cells)
case("missing_file", missing_file)
case("not_gds", not_gds)
case("truncated", truncated)
case("balanced", balanced)
case("balanced_command", balanced_command)
case("dummy_net_option", dummy_net_option)
case("shift_x", shift_x)
case("shift_y", shift_y)
case("opposite_both_orders", opposite_both_orders)
case("array_4x8", array_4x8)
case("array_4x8_shift", array_4x8_shift)
case("array_4x8_group_shift", array_4x8_group_shift)
case("no_label", no_label)
case("two_labels", two_labels)
case("no_poly", no_poly)
case("hand_centroid", hand_centroid)
case("pick_both_orders", pick_both_orders)
case("array_foreign", array_foreign)
case("array_foreign_shift", array_foreign_shift)
case("array_top", array_top)
case("no_array", no_array)
case("two_arrays", two_arrays)
case("empty_array", empty_array)
case("several_files", several_files)
case("bad_command_line", bad_command_line)
finish()
