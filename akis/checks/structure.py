"""Guard ring and dummy check of a primitive's GDS, for what LVS cannot see."""

import argparse
import pathlib
import sys

import klayout.db as kdb

from akis.checks.gds import InputError, read
from akis.primitives import STRUCTURE
from akis.tech import LAYERS

GAP_LIMIT = 1.0                        # um, longest contact-free stretch along a ring
CLOSING_STEPS = (0.25, 0.5, 1.0, 2.0)  # um, to find where an open ring breaks
ENDS = ("left", "right")


# INPUT

def load(gds_path, cell_name):
    if cell_name not in STRUCTURE:
        raise InputError(f"{cell_name}: no entry in the STRUCTURE table")
    layout, cell = read(gds_path, cell_name)
    cell.flatten(-1, True)
    return layout, cell


def um(value, dbu):
    return f"{value * dbu:.3f}"


def where(box, dbu):
    centre = box.center()
    return f"({um(centre.x, dbu)}, {um(centre.y, dbu)})"


def holes(polygon):
    return [kdb.Region(kdb.Polygon(list(polygon.each_point_hole(index)))) for index in range(polygon.holes())]


class Shapes:
    """Merged regions of the layers that the check reads."""

    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        for name in ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell", "ThickGateOx", "PolyRes", "MIM"):
            number, datatype = LAYERS[name]
            index = layout.find_layer(number, datatype)
            region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
            setattr(self, name.lower(), region.merged())
        self.devices = (self.thickgateox + self.polyres + self.mim + (self.gatpoly & self.activ)).merged()


# RINGS

class Ring:
    def __init__(self, kind, polygon, hole):
        self.kind = kind
        self.polygon = polygon
        self.region = kdb.Region(polygon)
        self.hole = hole


def tap_kind(region, shapes):
    covered = (region - shapes.psd).is_empty()
    bare = (region & shapes.psd).is_empty()
    in_well = (region - shapes.nwell).is_empty()
    out_of_well = (region & shapes.nwell).is_empty()
    if covered and out_of_well:
        return "ptap"
    if bare and in_well:
        return "ntap"
    return None


def enclosing_hole(polygon, shapes):
    for hole in holes(polygon):
        if not shapes.devices.inside(hole).is_empty():
            return hole
    return None


def find_open(fragments, shapes):
    """Close the fragments step by step; return the gap boxes of each ring they then form, and what is left."""
    rings = []
    left = fragments.dup()
    for step in CLOSING_STEPS:
        size = round(step / shapes.dbu)
        for polygon in left.sized(size).sized(-size).each():
            if enclosing_hole(polygon, shapes) is None:
                continue
            closed = kdb.Region(polygon)
            rings.append([gap.bbox() for gap in (closed - left).each()])
            left -= left.interacting(closed)
    return rings, left


def find_broken(fragments, shapes):
    """Gap boxes of a rectangular ring round the fragments' box, for breaks that closing cannot bridge.

    A cut corner or a long missing stretch stays open under closing, so the
    ring is redrawn as the fragments' box less its inside, at the fragments'
    mean width, and every gap that crosses it counts.
    """
    if fragments.is_empty():
        return []
    outline = kdb.Region(fragments.bbox())
    if shapes.devices.inside(outline).is_empty():
        return []
    width = max(2 * polygon.area() / polygon.perimeter() for polygon in fragments.each())
    inside = outline.sized(-round(width))
    crossing = (outline - inside - fragments).interacting(outline.edges()).interacting(inside.edges())
    return [gap.bbox() for gap in crossing.each()]


def centre_line(ring):
    """Points of the ring's centre line, from the mean width of the annulus."""
    hull = kdb.Polygon(list(ring.polygon.each_point_hull()))
    perimeter = hull.perimeter() + sum(hole.perimeter() for region in holes(ring.polygon) for hole in region.each())
    width = 2 * ring.polygon.area() / perimeter
    line = kdb.Region(hull).sized(-round(width / 2))
    if line.count() != 1:
        return []
    return [(point.x, point.y) for point in next(line.each()).each_point_hull()]


def contact_gaps(ring, shapes):
    """Contact-free stretches along the centre line: (length, x, y) in dbu, in ring order."""
    points = centre_line(ring)
    if len(points) < 3:
        return None
    segments = []
    start = 0.0
    for index, (x1, y1) in enumerate(points):
        x2, y2 = points[(index + 1) % len(points)]
        length = ((x2 - x1) ** 2 + (y2 - y1) ** 2) ** 0.5
        segments.append((x1, y1, (x2 - x1) / length, (y2 - y1) / length, length, start))
        start += length
    total = start

    spans = []
    for contact in shapes.cont.interacting(ring.region).each():
        box = contact.bbox()
        cx, cy = (box.left + box.right) / 2, (box.bottom + box.top) / 2
        best = None
        for x1, y1, ux, uy, length, offset in segments:
            along = min(max((cx - x1) * ux + (cy - y1) * uy, 0.0), length)
            distance = (cx - x1 - along * ux) ** 2 + (cy - y1 - along * uy) ** 2
            if best is None or distance < best[0]:
                half = (abs(ux) * box.width() + abs(uy) * box.height()) / 2
                best = (distance, (offset + along) % total, half)
        spans.append((best[1] - best[2], best[1] + best[2]))
    if not spans:
        return []
    spans.sort()

    def point_at(position):
        position %= total
        for x1, y1, ux, uy, length, offset in segments:
            if position <= offset + length:
                return x1 + (position - offset) * ux, y1 + (position - offset) * uy
        return points[0]

    gaps = []
    for index, (_, end) in enumerate(spans):
        following = spans[index + 1][0] if index + 1 < len(spans) else spans[0][0] + total
        gaps.append((following - end, *point_at((end + following) / 2)))
    return gaps


def metal_closed(ring, shapes):
    for polygon in (shapes.metal1 & ring.region).each():
        for hole in holes(polygon):
            if (ring.hole - hole).is_empty():
                return True
    return False


def check_rings(name, shapes, expected):
    problems = []
    dbu = shapes.dbu
    rings = []
    fragments = {"ptap": kdb.Region(), "ntap": kdb.Region()}
    for polygon in shapes.activ.not_inside(shapes.thickgateox).each():
        region = kdb.Region(polygon)
        kind = tap_kind(region, shapes)
        hole = enclosing_hole(polygon, shapes)
        if hole is None:
            if kind:
                fragments[kind].insert(polygon)
            continue
        if kind is None:
            problems.append(f"{name}: ring at {where(polygon.bbox(), dbu)} is neither ptap nor ntap "
                            "(pSD and NWell cover it only in part)")
            continue
        rings.append(Ring(kind, polygon, hole))

    # count, open and missing rings
    for kind in ("ptap", "ntap"):
        found = sum(1 for ring in rings if ring.kind == kind)
        wanted = expected.get(kind, 0)
        broken, left = find_open(fragments[kind], shapes)
        if found + len(broken) < wanted:
            gaps = find_broken(left, shapes)
            if gaps:
                broken.append(gaps)
        for gaps in broken:
            places = " and ".join(where(gap, dbu) for gap in gaps)
            problems.append(f"{name}: {kind} ring is open, its Activ is broken at {places}")
        if found + len(broken) < wanted:
            problems.append(f"{name}: {kind} ring missing ({found} closed of {wanted})")

    # each ring on its own
    limit = GAP_LIMIT / dbu
    for ring in rings:
        label = f"{ring.kind} ring around {where(ring.polygon.bbox(), dbu)}"
        if not (ring.region & shapes.thickgateox).is_empty():
            problems.append(f"{name}: {label} overlaps ThickGateOx")
        if not metal_closed(ring, shapes):
            problems.append(f"{name}: {label} is not covered by a closed Metal1 ring")
        gaps = contact_gaps(ring, shapes)
        if gaps is None:
            problems.append(f"{name}: {label} has no centre line to walk, contacts not checked")
        elif not gaps:
            problems.append(f"{name}: {label} has no contacts")
        else:
            worst = max(gaps)
            if worst[0] > limit + 0.5:
                problems.append(f"{name}: {label} has a contact gap of {worst[0] * dbu:.3f} um "
                                f"at ({um(worst[1], dbu)}, {um(worst[2], dbu)}), over {GAP_LIMIT:.3f} um")

    # every device inside a ring
    outside = shapes.devices.dup()
    for ring in rings:
        outside -= outside.inside(ring.hole)
    if not outside.is_empty():
        problems.append(f"{name}: {outside.count()} device shapes outside every closed guard ring, "
                        f"within {where(outside.bbox(), dbu)}")
    return problems, rings


# CONNECTIVITY

class Nets:
    """Nets of diffusion, gate poly and the first two metals."""

    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
        l2n = self.l2n

        def layer(name):
            number, datatype = LAYERS[name]
            return l2n.make_layer(layout.layer(number, datatype), name)

        activ, poly, polyres = layer("Activ"), layer("GatPoly"), layer("PolyRes")
        cont, metal1, via1, metal2 = layer("Cont"), layer("Metal1"), layer("Via1"), layer("Metal2")
        # diffusion is cut by the gates, and an rppd body joins no heads
        self.diffusion = activ - poly
        self.poly = poly - polyres
        l2n.register(self.diffusion, "diffusion")
        l2n.register(self.poly, "poly")
        for conductor in (self.diffusion, self.poly, metal1, metal2):
            l2n.connect(conductor)
        for lower, upper in ((self.diffusion, cont), (self.poly, cont), (cont, metal1), (metal1, via1), (via1, metal2)):
            l2n.connect(lower, upper)
        l2n.extract_netlist()

    def net(self, region, x, y):
        net = self.l2n.probe_net(region, kdb.DPoint(x * self.dbu, y * self.dbu))
        return None if net is None else net.cluster_id


def inner_point(polygon):
    """A point inside a rectangle-like polygon, or its first hull point."""
    box = polygon.bbox()
    centre = box.center()
    if polygon.inside(centre):
        return centre.x, centre.y
    point = next(polygon.each_point_hull())
    return point.x, point.y


def ring_nets(rings, nets, shapes):
    found = set()
    for ring in rings:
        contacts = list(shapes.cont.interacting(ring.region).each())
        if contacts:
            centre = contacts[0].bbox().center()
            found.add(nets.net(nets.diffusion, centre.x, centre.y))
    found.discard(None)
    return found


def rows(items):
    """Group (polygon, bottom, top, left) items into rows, each ordered by x."""
    grouped = {}
    for item in items:
        grouped.setdefault((item[1], item[2]), []).append(item)
    return [sorted(grouped[key], key=lambda item: item[3]) for key in sorted(grouped)]


def check_mos_dummies(name, shapes, nets, tied):
    fingers = []
    for polygon in (shapes.gatpoly & shapes.activ & shapes.thickgateox).each():
        box = polygon.bbox()
        fingers.append((polygon, box.bottom, box.top, box.left))
    if not fingers:
        return [f"{name}: no hv gate fingers found where dummies are expected"]
    problems = []
    dbu = shapes.dbu
    for number, row in enumerate(rows(fingers), 1):
        for end, finger in zip(ENDS, (row[0], row[-1])):
            x, y = inner_point(finger[0])
            if nets.net(nets.poly, x, y) not in tied:
                problems.append(f"{name}: finger row {number} (y {um(finger[1], dbu)} to {um(finger[2], dbu)} um) "
                                f"has no dummy at its {end} end, the gate at x {um(x, dbu)} is off the ring net")
    return problems


def check_rppd_dummies(name, shapes, nets, tied):
    strips = []
    for polygon in shapes.polyres.each():
        box = polygon.bbox()
        strips.append((polygon, box.bottom, box.top, box.left))
    if not strips:
        return [f"{name}: no rppd strips found where dummies are expected"]
    problems = []
    dbu = shapes.dbu
    heads = shapes.gatpoly - shapes.polyres
    for number, row in enumerate(rows(strips), 1):
        for end, strip in zip(ENDS, (row[0], row[-1])):
            strip_heads = list(heads.interacting(kdb.Region(strip[0])).each())
            tied_heads = sum(1 for head in strip_heads if nets.net(nets.poly, *inner_point(head)) in tied)
            if len(strip_heads) < 2 or tied_heads < len(strip_heads):
                problems.append(f"{name}: strip row {number} (y {um(strip[1], dbu)} to {um(strip[2], dbu)} um) "
                                f"has no dummy at its {end} end, the strip at x {um(strip[3], dbu)} has "
                                f"{tied_heads} of {len(strip_heads)} heads on the ring net")
    return problems


# CHECK

def check(gds_path, cell_name):
    """Problems of one cell, empty when it passes; raises InputError on unusable input."""
    layout, cell = load(gds_path, cell_name)
    expected = STRUCTURE[cell_name]
    dummies = expected.get("dummies")
    if dummies not in (None, "mos", "rppd"):
        raise InputError(f"{cell_name}: unknown dummy kind {dummies!r} in STRUCTURE")
    shapes = Shapes(layout, cell)
    problems, rings = check_rings(cell_name, shapes, expected["rings"])

    if dummies:
        nets = Nets(layout, cell)
        tied = ring_nets(rings, nets, shapes)
        if not tied:
            problems.append(f"{cell_name}: no contacted guard ring, so no dummy can be traced to its net")
        elif dummies == "mos":
            problems += check_mos_dummies(cell_name, shapes, nets, tied)
        else:
            problems += check_rppd_dummies(cell_name, shapes, nets, tied)
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m akis.checks.structure", description=__doc__)
    parser.add_argument("gds", nargs="+", help="GDS files")
    parser.add_argument("--cell", help="cell to check (default: the file's stem)")
    arguments = parser.parse_args(argv)

    status = 0
    for path in arguments.gds:
        name = arguments.cell or pathlib.Path(path).stem
        try:
            problems = check(path, name)
        except InputError as error:
            print(f"structure ERROR {error}", file=sys.stderr)
            status = 2
            continue
        for problem in problems:
            print(f"structure FAIL {problem}")
        if problems:
            status = max(status, 1)
        else:
            print(f"structure PASS {name}")
    return status


if __name__ == "__main__":
    sys.exit(main())
