"""Drawing grid and cut size check of a GDS, ahead of the kit's DRC."""

import klayout.db as kdb

from akis.checks.gds import InputError, read
from akis.tech import GRID, LAYERS, RULES

# every cut is a square of exactly its rule size
CUTS = {
    "Cont": RULES["Cnt.a"],
    "Via1": RULES["V1.a"],
    "Via2": RULES["Vx.a"],
    "Via3": RULES["Vx.a"],
    "Via4": RULES["Vx.a"],
    "TopVia1": RULES["TV1.a"],
    "Vmim": RULES["Vmim.a"],
}


def names(layout):
    known = {layer: name for name, layer in LAYERS.items()}
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        found[index] = known.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")
    return found


def check(gds_path, cell_name):
    """Problems of one cell, empty when every point is on the grid and every cut has its size."""
    layout, cell = read(gds_path, cell_name)
    step = round(GRID / layout.dbu)
    dbu = layout.dbu
    problems = []
    for index, name in names(layout).items():
        off = []
        for item in cell.begin_shapes_rec(index).each():
            shape = item.shape()
            if shape.is_text():
                text = shape.text.transformed(item.trans())
                points = [kdb.Point(text.x, text.y)]
            else:
                polygon = shape.polygon.transformed(item.trans())
                points = list(polygon.each_point_hull())
                for hole in range(polygon.holes()):
                    points += list(polygon.each_point_hole(hole))
            off += [point for point in points if point.x % step or point.y % step]
        if off:
            first = off[0]
            problems.append(f"{cell_name}: {len(off)} points of {name} off the {GRID * 1000:.0f} nm grid, "
                            f"first at ({first.x * dbu:.3f}, {first.y * dbu:.3f})")

        if name in CUTS:
            size = round(CUTS[name] / dbu)
            wrong = [polygon.bbox() for polygon in kdb.Region(cell.begin_shapes_rec(index)).merged().each()
                     if not (polygon.is_box() and polygon.bbox().width() == size and polygon.bbox().height() == size)]
            if wrong:
                box = wrong[0]
                problems.append(f"{cell_name}: {len(wrong)} {name} cuts are not {CUTS[name]:.3f} um squares, first "
                                f"{box.width() * dbu:.3f} x {box.height() * dbu:.3f} um at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f})")
    return problems
