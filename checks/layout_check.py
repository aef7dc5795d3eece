#!/usr/bin/env python3
"""Guard ring, deep n-well and common-centroid check of Magic GDS for sky130."""

import argparse
import math
import os
import sys
from fractions import Fraction

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NWELL = (64, 20)
DNWELL = (64, 18)
ARRAY_PREFIX = "unit_array_"
# Macros of CLASS CORE WELLTAP in the sky130_fd_sc_hd LEF, whose taps are ties
KIT_TAP_CELLS = {
    "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1",
    "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2",
    "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_4",
    "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1",
    "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2",
    "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_4",
    "sky130_fd_sc_hd__tap_1",
    "sky130_fd_sc_hd__tap_2",
    "sky130_fd_sc_hd__tapvgnd2_1",
    "sky130_fd_sc_hd__tapvgnd_1",
    "sky130_fd_sc_hd__tapvpwrvgnd_1",
}
LATCHUP_REACH = 15.0
DISC_POINTS = 360
GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


def read_layout(path):
    if not os.path.isfile(path):
        raise CheckError("no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError("not a GDS file (no GDS header record)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        raise CheckError(f"cannot read: {str(problem).split(' in Layout.read')[0]}")
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"expected one top cell, found {len(tops)} ({names})")
    return layout, tops[0]


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def split_taps(layout, top):
    """Merged tap shapes outside any kit tap cell instance, and merged ties inside one."""
    taps = db.Region()
    ties = db.Region()
    index = layout.find_layer(*TAP)
    if index is None:
        return taps, ties
    kit = {cell.cell_index() for cell in layout.each_cell() if cell.name in KIT_TAP_CELLS}

    # Each shape is sorted before merging, because a tie that touches a ring must leave the
    # ring's shape alone.
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        polygon = shapes.shape().polygon
        if polygon is not None:
            in_kit = any(element.inst().cell_index in kit for element in shapes.path())
            (ties if in_kit else taps).insert(polygon.transformed(shapes.trans()))
        shapes.next()
    taps.merge()
    ties.merge()
    return taps, ties


def find_arrays(layout, top):
    """Placements in top coordinates of the innermost cells named unit_array_*, top included."""
    named = {cell.cell_index() for cell in layout.each_cell() if cell.name.startswith(ARRAY_PREFIX)}
    innermost = {index for index in named if not named & set(layout.cell(index).called_cells())}
    leading = {cell.cell_index() for cell in layout.each_cell()
               if innermost & set(cell.called_cells())}
    found = []

    def visit(cell, trans):
        if cell.cell_index() in innermost:
            found.append((cell, trans))
            return
        for instance in cell.each_inst():
            if instance.cell_index in innermost or instance.cell_index in leading:
                for placement in instance.cell_inst.each_cplx_trans():
                    visit(instance.cell, trans * placement)

    visit(top, db.ICplxTrans())
    return found


def array_region(layout, cell, trans, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index)).transformed(trans)
    region.merge()
    return region


def array_texts(layout, cell, trans):
    texts = []
    for index in layout.layer_indexes():
        shapes = cell.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.STexts
        while not shapes.at_end():
            text = shapes.shape().text
            texts.append((text.string, trans * (shapes.trans() * db.Point(text.x, text.y))))
            shapes.next()
    return texts


def where(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-"
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def contour_moments(points):
    area2 = moment_x6 = moment_y6 = 0
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = x0 * y1 - x1 * y0
        area2 += cross
        moment_x6 += (x0 + x1) * cross
        moment_y6 += (y0 + y1) * cross
    if area2 < 0:
        return -area2, -moment_x6, -moment_y6
    return area2, moment_x6, moment_y6


def polygon_moments(polygon):
    """Twice the area and six times the first moments, exact in dbu."""
    totals = list(contour_moments([(p.x, p.y) for p in polygon.each_point_hull()]))
    for hole in range(polygon.holes()):
        moments = contour_moments([(p.x, p.y) for p in polygon.each_point_hole(hole)])
        totals = [total - part for total, part in zip(totals, moments)]
    return tuple(totals)


class Moments:
    def __init__(self):
        self.gates = 0
        self.area2 = 0
        self.moment_x6 = 0
        self.moment_y6 = 0

    def add(self, polygon):
        area2, moment_x6, moment_y6 = polygon_moments(polygon)
        self.gates += 1
        self.area2 += area2
        self.moment_x6 += moment_x6
        self.moment_y6 += moment_y6

    def centroid(self):
        """Centroid in dbu as exact fractions."""
        return (Fraction(self.moment_x6, 3 * self.area2),
                Fraction(self.moment_y6, 3 * self.area2))

    def centred_on(self, whole):
        return (self.moment_x6 * whole.area2 == whole.moment_x6 * self.area2
                and self.moment_y6 * whole.area2 == whole.moment_y6 * self.area2)


class Ring:
    def __init__(self, kind, polygon):
        self.kind = kind
        self.box = polygon.bbox()
        self.region = db.Region(polygon)
        self.hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
        self.hole_area = self.hole.area()


def with_implants(region, psdm, nsdm):
    """Each polygon of region with whether it overlaps psdm and whether it overlaps nsdm."""
    on_psdm = set(region.overlapping(psdm).each())
    on_nsdm = set(region.overlapping(nsdm).each())
    return [(polygon, polygon in on_psdm, polygon in on_nsdm) for polygon in region.each()]


def implant_problem(name, place, on_psdm, on_nsdm):
    if on_psdm and on_nsdm:
        return f"{name} at {place} has both implants (psdm 94/20 and nsdm 93/44)"
    if not on_psdm and not on_nsdm:
        return f"{name} at {place} has no implant (psdm 94/20 or nsdm 93/44)"
    return None


def check_rings(taps, devices, psdm, nsdm, nwells, deep_nwells, dbu):
    problems = []
    rings = []
    tied = []
    counts = {"p-tap": 0, "n-tap": 0}
    if taps.is_empty():
        problems.append("no guard ring: no tap (65/44) shapes")
    for tap, on_psdm, on_nsdm in with_implants(taps, psdm, nsdm):
        place = where(tap.bbox(), dbu)
        problem = implant_problem("tap region", place, on_psdm, on_nsdm)
        if problem:
            problems.append(problem)
            continue
        kind = "p-tap" if on_psdm else "n-tap"
        counts[kind] += 1
        holes = tap.holes()
        if holes == 0:
            problems.append(f"guard ring open: {kind} region at {place} has no hole")
        elif holes > 1:
            problems.append(f"{kind} guard ring at {place} has {holes} holes")
        else:
            rings.append(Ring(kind, tap))

    if devices.is_empty():
        problems.append("no device: no diff (65/20) shapes")
    for device, on_psdm, on_nsdm in with_implants(devices, psdm, nsdm):
        place = where(device.bbox(), dbu)
        problem = implant_problem("device", place, on_psdm, on_nsdm)
        if problem:
            problems.append(problem)
            continue
        kind, needed, article = ("PMOS", "n-tap", "an") if on_psdm else ("NMOS", "p-tap", "a")
        alone = db.Region(device)
        around = [ring for ring in rings if (alone - ring.hole).is_empty()]
        if not any(ring.kind == needed for ring in around):
            problems.append(f"{kind} device at {place} is not inside {article} {needed} ring's hole")
            continue

        # A PMOS in the isolated p-well also lies in the hole of the n-tap ring over the deep
        # n-well's edge, so we judge each device by the innermost ring around it. An NMOS of a
        # standard cell row is the exception. Its body is the substrate, which passes under the
        # n-tap ring's well band to the p-tap ring outside, so the band may lie between them as
        # long as the NMOS overlaps no n-well or deep n-well.
        nearest = min(around, key=lambda ring: ring.hole_area)
        ring_place = where(nearest.box, dbu)
        in_substrate = (alone.overlapping(nwells).is_empty()
                        and alone.overlapping(deep_nwells).is_empty())
        if nearest.kind != needed and not (kind == "NMOS" and in_substrate):
            problems.append(f"{kind} device at {place} sits in the {nearest.kind} ring at {ring_place}, "
                            f"not in {article} {needed} ring of its own")
        elif kind == "PMOS" and not any(((alone + nearest.region) - db.Region(well)).is_empty()
                                        for well in nwells.interacting(alone).each()):
            problems.append(f"PMOS device at {place} and its n-tap ring at {ring_place} "
                            f"are not in one n-well")
        else:
            tied.append((kind, device))
    return problems, rings, counts, tied


def check_ties(ties, psdm, nsdm, dbu):
    problems = []
    for tie, on_psdm, on_nsdm in with_implants(ties, psdm, nsdm):
        problem = implant_problem("tie region", where(tie.bbox(), dbu), on_psdm, on_nsdm)
        if problem:
            problems.append(problem)
    return problems


def reach_of(region, distance):
    """Every point within distance (dbu) of region: the region, a band either side of each edge
    and a disc at each corner."""
    disc = db.Polygon([db.Point(round(distance * math.cos(2 * math.pi * step / DISC_POINTS)),
                                round(distance * math.sin(2 * math.pi * step / DISC_POINTS)))
                       for step in range(DISC_POINTS)])
    reach = region.dup()
    reach += region.edges().extended(0, 0, distance, distance, False)
    for polygon in region.each():
        corners = list(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            corners += list(polygon.each_point_hole(hole))
        for corner in corners:
            reach.insert(disc.moved(corner.x, corner.y))
    reach.merge()
    return reach


def check_latchup(taps, ties, tied, psdm, nsdm, nwells, dbu):
    """LU.2 and LU.3 of the kit on the devices that have their rings."""
    problems = []
    kinds = {"p-tap": db.Region(), "n-tap": db.Region()}
    for region in (taps, ties):
        for tap, on_psdm, on_nsdm in with_implants(region, psdm, nsdm):
            if on_psdm != on_nsdm:
                kinds["p-tap" if on_psdm else "n-tap"].insert(tap)

    # The kit's Magic rules measure 15 um from the centre of a tap's contact, where we measure
    # from the tap's edge, which is looser by about half a tap width. Their p-tap reach also
    # grows in square 0.84 um steps, each cut back by n-well, so it cannot cross a wider band,
    # while ours is round and crosses any. A row's NMOS inside a wide band can pass here and
    # fail there.
    distance = round(LATCHUP_REACH / dbu)
    p_reach = None
    n_reaches = {}
    for kind, device in tied:
        alone = db.Region(device)
        if kind == "NMOS":
            if p_reach is None:
                p_reach = reach_of(kinds["p-tap"], distance)
            out = alone - p_reach
            tap = "a p-tap"
        else:
            wells = nwells.overlapping(alone)
            key = tuple(sorted(str(well) for well in wells.each()))
            if key not in n_reaches:
                n_reaches[key] = reach_of(kinds["n-tap"] & wells, distance)
            out = alone - n_reaches[key]
            tap = "an n-tap in its n-well"
        if not out.is_empty():
            problems.append(f"{kind} device at {where(device.bbox(), dbu)} is more than "
                            f"{LATCHUP_REACH:.1f} um from {tap} (out of reach: {where(out.bbox(), dbu)})")
    return problems


def check_deep_nwells(deep_nwells, nwells, devices, rings, dbu):
    problems = []
    p_rings = [ring for ring in rings if ring.kind == "p-tap"]
    n_rings = [ring for ring in rings if ring.kind == "n-tap"]
    for deep in deep_nwells.each():
        place = where(deep.bbox(), dbu)
        well = db.Region(deep)

        # isolated p-well rings
        held = [ring for ring in p_rings if not ring.region.interacting(well).is_empty()]
        if not held:
            problems.append(f"deep n-well at {place} holds no p-tap ring")
        inner = db.Region()
        for ring in held:
            if not (ring.region - well).is_empty():
                problems.append(f"p-tap ring at {where(ring.box, dbu)} is not wholly inside "
                                f"the deep n-well at {place}")
            inner += ring.hole

        # devices of those rings
        for device in devices.overlapping(inner).each():
            if not (db.Region(device) - well).is_empty():
                problems.append(f"device at {where(device.bbox(), dbu)} is not inside "
                                f"the deep n-well at {place}")

        # n-well over the edge, where lying on the n-well's own edge counts as bare
        edges = well.edges()
        for bare in edges.outside_part(nwells).merged().each():
            problems.append(f"deep n-well edge bare: {where(bare.bbox(), dbu)} is not inside n-well")
        for cover in nwells.interacting(edges.inside_part(nwells)).each():
            cover_region = db.Region(cover)
            if not any((ring.region - cover_region).is_empty() for ring in n_rings):
                problems.append(f"n-well at {where(cover.bbox(), dbu)} over the deep n-well edge "
                                f"holds no closed n-tap ring")
    return problems


def check_centroid(devices, gates, texts, dummy_net, dbu):
    problems = []
    groups = {}
    whole = Moments()
    for device in devices.each():
        place = where(device.bbox(), dbu)
        own_gates = list((db.Region(device) & gates).each())
        labels = sorted({name for name, point in texts if device.inside(point)})
        if not own_gates:
            problems.append(f"device at {place} has no gate")
        if not labels:
            problems.append(f"device at {place} has no drain label")
        elif len(labels) > 1:
            count = "two" if len(labels) == 2 else str(len(labels))
            problems.append(f"device at {place} has {count} labels: {', '.join(labels)}")
        if len(labels) != 1 or not own_gates or labels[0] == dummy_net:
            continue
        group = groups.setdefault(labels[0], Moments())
        for gate in own_gates:
            group.add(gate)
            whole.add(gate)

    if len(groups) < 2:
        problems.append(f"fewer than two groups ({', '.join(sorted(groups)) or 'none'})")
        return problems, groups, whole

    centre = whole.centroid()
    for name in sorted(groups):
        group = groups[name]
        if group.centred_on(whole):
            continue
        x, y = group.centroid()
        offset_x = float(x - centre[0]) * dbu * 1000
        offset_y = float(y - centre[1]) * dbu * 1000
        problems.append(f"group {name} centroid {point_text(group.centroid(), dbu)} um is off "
                        f"the array centroid {point_text(centre, dbu)} um "
                        f"by ({offset_x:.3f}, {offset_y:.3f}) nm")
    return problems, groups, whole


def point_text(point, dbu):
    return f"({float(point[0]) * dbu:.4f}, {float(point[1]) * dbu:.4f})"


def check_array(layout, top, dummy_net, dbu):
    """Centroid problems and figures of the one unit array placed in top."""
    arrays = find_arrays(layout, top)
    if not arrays:
        return [f"no unit array: no cell named {ARRAY_PREFIX}* in the file"], {}
    if len(arrays) > 1:
        places = ", ".join(sorted(f"{cell.name} at {where(cell.bbox().transformed(trans), dbu)}"
                                  for cell, trans in arrays))
        return [f"expected one unit array, found {len(arrays)}: {places}"], {}

    cell, trans = arrays[0]
    segments = array_region(layout, cell, trans, DIFF)
    place = where(cell.bbox().transformed(trans), dbu)
    figures = {"array_cell": f"{cell.name} at {place}", "segments": segments.count(),
               "groups": {}}
    if segments.is_empty():
        return [f"unit array {cell.name} at {place} holds no diff (65/20) shapes"], figures

    # Poly comes from the whole file, since any poly over a segment makes gate area.
    gates = segments & flat_region(layout, top, POLY)
    problems, figures["groups"], figures["array"] = check_centroid(
        segments, gates, array_texts(layout, cell, trans), dummy_net, dbu)
    return problems, figures


def check_file(path, centroid=False, dummy_net="s"):
    """Return the problems and figures of one GDS file."""
    try:
        layout, top = read_layout(path)
    except CheckError as problem:
        return [str(problem)], {}
    dbu = layout.dbu
    taps, ties = split_taps(layout, top)
    devices = flat_region(layout, top, DIFF)
    psdm = flat_region(layout, top, PSDM)
    nsdm = flat_region(layout, top, NSDM)
    nwells = flat_region(layout, top, NWELL)
    deep_nwells = flat_region(layout, top, DNWELL)
    problems, rings, counts, tied = check_rings(taps, devices, psdm, nsdm, nwells, deep_nwells, dbu)
    problems += check_ties(ties, psdm, nsdm, dbu)
    problems += check_deep_nwells(deep_nwells, nwells, devices, rings, dbu)
    problems += check_latchup(taps, ties, tied, psdm, nsdm, nwells, dbu)
    figures = {"dbu": dbu, "rings": taps.count(), "p_rings": counts["p-tap"], "n_rings": counts["n-tap"],
               "ties": ties.count(), "deep_nwells": deep_nwells.count(), "devices": devices.count()}

    if centroid:
        found, array_figures = check_array(layout, top, dummy_net, dbu)
        problems += found
        figures["groups"] = {}
        figures.update(array_figures)
    return problems, figures


def figure_lines(figures):
    dbu = figures.get("dbu", 0.001)
    lines = []
    if "array_cell" in figures:
        lines.append(f"unit array {figures['array_cell']}: {figures['segments']} segments")
    groups = figures.get("groups", {})
    for name in sorted(groups):
        group = groups[name]
        area = group.area2 / 2 * dbu * dbu
        lines.append(f"group {name}: {group.gates} gates, gate area {area:.4f} um2, "
                     f"centroid {point_text(group.centroid(), dbu)} um")
    whole = figures.get("array")
    if whole is not None and whole.area2:
        lines.append(f"array: centroid {point_text(whole.centroid(), dbu)} um")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Check guard rings and gate centroids in GDS.")
    parser.add_argument("--centroid", action="store_true", help="check common-centroid groups")
    parser.add_argument("--dummy-net", default="s", metavar="NET", help="label of dummy devices")
    parser.add_argument("files", nargs="+", metavar="GDS")
    options = parser.parse_args(arguments)

    passed = failed = 0
    for path in options.files:
        problems, figures = check_file(path, options.centroid, options.dummy_net)
        for line in figure_lines(figures):
            print(f"{path}: {line}")
        if problems:
            for problem in problems:
                print(f"{path}: FAIL: {problem}")
            failed += 1
            continue
        summary = f"{figures['rings']} rings ({figures['p_rings']} p-tap, {figures['n_rings']} n-tap), "
        if figures["ties"]:
            summary += f"{figures['ties']} ties, "
        summary += f"{figures['deep_nwells']} deep n-wells, {figures['devices']} devices"
        if options.centroid:
            summary += f", {len(figures['groups'])} groups"
        print(f"{path}: pass ({summary})")
        passed += 1

    print(f"layout check: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
