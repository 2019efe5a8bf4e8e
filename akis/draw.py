"""Box drawing in um on a klayout.db cell, on the 5 nm grid."""

import math

import klayout.db as kdb

from akis.tech import GRID, LAYERS

DBU = 0.001


class RuleError(ValueError):
    """A size that a generator refuses to draw."""


class GridError(RuntimeError):
    """A shape that a generator placed off the drawing grid."""


def on_grid(value, grid=GRID):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def snap(value, grid=GRID):
    return round(value / grid) * grid


def snap_down(value, grid=GRID):
    return math.floor(value / grid + 1e-6) * grid


def snap_up(value, grid=GRID):
    return math.ceil(value / grid - 1e-6) * grid


def middle(low, high):
    """Centre of a span on the grid; an odd span's centre moves half a step down."""
    return snap_down((low + high) / 2)


def check_size(name, value, minimum=None, maximum=None, rule=""):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise RuleError(f"{name} = {value!r} is not a number")
    if minimum is not None and value < minimum - 1e-9:
        raise RuleError(f"{name} = {value} um is under {minimum} um ({rule})")
    if maximum is not None and value > maximum + 1e-9:
        raise RuleError(f"{name} = {value} um is over {maximum} um ({rule})")
    if not on_grid(value):
        raise RuleError(f"{name} = {value} um is off the {GRID * 1000:.0f} nm grid")


def check_count(name, value, minimum=1, maximum=None):
    if not isinstance(value, int) or isinstance(value, bool):
        raise RuleError(f"{name} = {value!r} must be a whole number")
    if value < minimum:
        raise RuleError(f"{name} = {value} is under {minimum}")
    if maximum is not None and value > maximum:
        raise RuleError(f"{name} = {value} is over {maximum}")


def dbu_on_grid(layer, value):
    """The coordinate in database units; a coordinate off the grid is a generator bug, so it stops the build."""
    units = round(value / DBU)
    if units % round(GRID / DBU):
        raise GridError(f"{layer} coordinate {value:.4f} um is off the {GRID * 1000:.0f} nm grid")
    return units


class Drawing:
    """A cell with helpers for boxes, contact arrays and labels, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self._index = {}

    def layer(self, name):
        if name not in self._index:
            number, datatype = LAYERS[name]
            self._index[name] = self.layout.layer(number, datatype)
        return self._index[name]

    def box(self, name, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        shape = kdb.Box(*(dbu_on_grid(name, value) for value in (left, bottom, right, top)))
        self.cell.shapes(self.layer(name)).insert(shape)
        return (left, bottom, right, top)

    def rect(self, name, rect):
        return self.box(name, *rect)

    def label(self, net, x1, y1, x2, y2):
        self.box("Metal1.pin", x1, y1, x2, y2)
        x, y = (dbu_on_grid("Metal1.text", middle(low, high)) for low, high in ((x1, x2), (y1, y2)))
        self.cell.shapes(self.layer("Metal1.text")).insert(kdb.Text(net, kdb.Trans(x, y)))

    def cuts(self, name, x1, y1, x2, y2, size, space):
        """Centred array of square cuts inside the box; at least one cut."""
        pitch = size + space
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = snap_down((x1 + x2 - (nx - 1) * pitch - size) / 2)
        y0 = snap_down((y1 + y2 - (ny - 1) * pitch - size) / 2)
        placed = []
        for i in range(nx):
            for j in range(ny):
                x = x0 + i * pitch
                y = y0 + j * pitch
                placed.append(self.box(name, x, y, x + size, y + size))
        return placed

    def bbox(self, *names):
        region = kdb.Box()
        for name in names:
            region += self.cell.bbox_per_layer(self.layer(name))
        return (region.left * DBU, region.bottom * DBU, region.right * DBU, region.top * DBU)
