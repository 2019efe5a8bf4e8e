"""The AKIS primitive library: each builder draws one cell and writes its netlist."""

import klayout.db as kdb

from akis import devices as dev
from akis.draw import DBU, Drawing, middle, snap_down

RING_MARGIN = 0.60

# what the structure check expects of each cell
STRUCTURE = {
    "prim_mirror": {"rings": {"ptap": 1}, "dummies": "mos"},
    "prim_pair": {"rings": {"ptap": 1}, "dummies": "mos"},
    "prim_rarray": {"rings": {"ptap": 1}, "dummies": "rppd"},
    "prim_carray": {"rings": {"ptap": 1}, "dummies": None},
    "prim_guard": {"rings": {"ptap": 1, "ntap": 1}, "dummies": None},
}


class Cell:
    def __init__(self, name, ports):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.d = Drawing(self.layout, name)
        self.name = name
        self.ports = ports
        self.devices = []
        self.pins = {}

    def add(self, drawn):
        self.devices.extend(drawn.devices)
        for net, box in drawn.pins.items():
            self.pins.setdefault(net, box)

    def ring(self, kind, inner, net):
        ring = dev.tap_ring(self.d, kind, inner)
        self.pins.setdefault(net, ring["pin"])
        return ring

    def tie(self, ring, bus):
        """Run a row's Metal2 bus out to the ring's left side."""
        _, right, y = bus
        ring_x = (ring["outer"][0] + ring["inner"][0]) / 2
        half = dev.BUS / 2
        self.d.box("Metal2", ring_x - dev.VIA_PAD / 2, y - half, right, y + half)
        dev.via1(self.d, ring_x, y)

    def finish(self):
        missing = [port for port in self.ports if port not in self.pins]
        if missing:
            raise RuntimeError(f"{self.name}: no Metal1 for ports {missing}")
        for port in self.ports:
            self.d.label(port, *self.pins[port])
        return self

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.spice() for device in self.devices]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def write(self, gds_path, spice_path):
        self.layout.write(str(gds_path))
        with open(spice_path, "w") as handle:
            handle.write(f"* {self.name}: written by akis.primitives with its layout\n")
            handle.write(self.spice())


def grown(box, margin):
    x1, y1, x2, y2 = box
    return (x1 - margin, y1 - margin, x2 + margin, y2 + margin)


# MIRROR

def prim_mirror(w=8.0, l=8.0, name="prim_mirror"):
    """hv nmos 1:4 mirror, B B A B B with one dummy finger at each row end."""
    cell = Cell(name, ["IIN", "IOUT", "VSS"])
    islands = [
        (["VSS", "VSS", "IOUT", "VSS"], ["VSS", "IIN", "IIN"]),
        (["IIN", "VSS", "IOUT", "VSS", "VSS"], ["IIN", "IIN", "IIN", "VSS"]),
    ]
    row = dev.mos_row(cell.d, "nmos", w, l, islands, bulk="VSS")
    cell.add(row)
    ring = cell.ring("ptap", grown(row.bbox, RING_MARGIN), "VSS")
    cell.tie(ring, row.extra["buses"][("lower", "VSS")])
    return cell.finish()




def grid_join(cell, rows, nets, right):
    """Join each net's buses over all rows with a Metal1 column right of x = right."""
    columns = {}
    for k, net in enumerate(nets):
        x = right + 0.6 + k * dev.BUS_PITCH
        buses = [row.extra["buses"][key] for row in rows for key in row.extra["buses"] if key[1] == net]
        ys = [bus[2] for bus in buses]
        if len(ys) < 2:
            continue
        for left, _, y in buses:
            dev.via1(cell.d, x, y)
            cell.d.box("Metal2", left, y - dev.BUS / 2, x, y + dev.BUS / 2)
        cell.d.box("Metal1", x - dev.STRAP / 2, min(ys), x + dev.STRAP / 2, max(ys))
        columns[net] = x
    return columns


def union(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


# COMMON-CENTROID PAIR

def prim_pair(w=10.0, l=4.0, name="prim_pair"):
    """hv nmos pair, ABBA over BAAB, four fingers a side, drain-shared dummies at the row ends."""
    cell = Cell(name, ["DA", "DB", "GA", "GB", "S", "VSS"])
    row1 = [(["DA", "DA", "S", "DB", "S", "DA", "DA"], ["VSS", "GA", "GB", "GB", "GA", "VSS"])]
    row2 = [(["DB", "DB", "S", "DA", "S", "DB", "DB"], ["VSS", "GB", "GA", "GA", "GB", "VSS"])]
    lower = dev.mos_row(cell.d, "nmos", w, l, row1, bulk="VSS", prefix="MA")
    top_bus = max(lower.extra["upper"].values())
    y0 = top_bus + dev.BUS / 2 + 0.4 + dev.R["Gat.c"] + dev.BUS_CLEAR + 3 * dev.BUS_PITCH
    upper = dev.mos_row(cell.d, "nmos", w, l, row2, bulk="VSS", y0=y0, prefix="MB")
    cell.add(lower)
    cell.add(upper)
    right = max(lower.extra["activ"][2], upper.extra["activ"][2]) + 0.3
    grid_join(cell, [lower, upper], ["DA", "DB", "GA", "GB", "S", "VSS"], right)
    box = union(cell.d.bbox("Activ", "GatPoly", "Metal1", "Metal2", "ThickGateOx"))
    ring = cell.ring("ptap", grown(box, RING_MARGIN), "VSS")
    cell.tie(ring, lower.extra["buses"][("upper", "VSS")])
    return cell.finish()


# INTERDIGITATED RPPD ARRAY

RARRAY_PATTERN = "ABBAABBA" * 2
RARRAY_SPACE = 0.60


def series_joins(positions):
    """Head joins that chain the units at these positions: (side, left, right)."""
    joins = []
    for k in range(len(positions) - 1):
        side = "top" if k % 2 == 0 else "bottom"
        joins.append((side, positions[k], positions[k + 1]))
    return joins


def prim_rarray(w=1.0, l=10.0, pattern=RARRAY_PATTERN, name="prim_rarray"):
    """Two rppd resistors of equal units, interdigitated, with a dummy unit at each end."""
    cell = Cell(name, ["A1", "A2", "B1", "B2", "VSS"])
    d = cell.d
    slots = ["D"] + list(pattern) + ["D"]
    pitch = w + RARRAY_SPACE
    pads = []
    for slot, kind in enumerate(slots):
        pads.append(dev.rppd_strip(d, slot * pitch, 0.0, w, l))
    dev.rppd_layers(d, 0.0, 0.0, (len(slots) - 1) * pitch + w, 0.0, l)

    centre = [middle(slot * pitch, slot * pitch + w) for slot in range(len(slots))]
    tracks = {"top": {}, "bottom": {}}
    head_top = max(p[1][3] for p in pads)
    head_bottom = min(p[0][1] for p in pads)
    for name in "AB":
        positions = [slot for slot, kind in enumerate(slots) if kind == name]
        chain = series_joins(positions)
        for side, first, second in chain:
            track = tracks[side].setdefault(name, len(tracks[side]))
            if side == "top":
                y = head_top + 0.6 + dev.BUS / 2 + track * dev.BUS_PITCH
                starts = [pads[first][1][3], pads[second][1][3]]
            else:
                y = head_bottom - 0.6 - dev.BUS / 2 - track * dev.BUS_PITCH
                starts = [pads[first][0][1], pads[second][0][1]]
            for slot, start in zip((first, second), starts):
                x = centre[slot]
                d.box("Metal1", x - dev.STRAP / 2, start, x + dev.STRAP / 2, y)
                dev.via1(d, x, y)
            d.box("Metal2", centre[first] - dev.VIA_PAD / 2, y - dev.BUS / 2, centre[second] + dev.VIA_PAD / 2, y + dev.BUS / 2)
        # the chain's free ends are the ports
        ends = [positions[0], positions[-1]]
        free = "bottom" if chain[0][0] == "top" else "top"
        last_free = "top" if chain[-1][0] == "bottom" else "bottom"
        cell.pins[f"{name}1"] = pads[ends[0]][0 if free == "bottom" else 1]
        cell.pins[f"{name}2"] = pads[ends[1]][0 if last_free == "bottom" else 1]
        for k in range(len(positions)):
            cell.devices.append(dev.Device(f"R{name}{k + 1}", "rppd", None, {"w": dev.um(w), "l": dev.um(l), "b": 0}))
        # nets along the chain
        nodes = [f"{name}1"] + [f"{name}_{k}" for k in range(1, len(positions))] + [f"{name}2"]
        for k, device in enumerate(cell.devices[-len(positions):]):
            device.nets = (nodes[k], nodes[k + 1], "VSS")

    box = d.bbox("GatPoly", "PolyRes", "Metal1", "Metal2", "SalBlock", "pSD", "EXTBlock")
    ring = cell.ring("ptap", grown(box, RING_MARGIN), "VSS")
    # dummies: both heads to the ring sides
    ring_left = (ring["outer"][0] + ring["inner"][0]) / 2
    ring_right = (ring["outer"][2] + ring["inner"][2]) / 2
    for slot, edge in ((0, ring_left), (len(slots) - 1, ring_right)):
        for pad in pads[slot]:
            mid = middle(pad[1], pad[3])
            d.box("Metal1", min(edge, pad[0]), mid - 0.15, max(edge, pad[2]), mid + 0.15)
        cell.devices.append(dev.Device(f"RD{slot}", "rppd", ("VSS", "VSS", "VSS"), {"w": dev.um(w), "l": dev.um(l), "b": 0}))
    return cell.finish()



# CAP_CMIM ARRAY

CARRAY_CORE = ["ABBA", "BAAB"]
CARRAY_GAP = 4.00            # two Metal5 risers 0.6 um from the bottom plates (M5.f)
CARRAY_CHANNEL = 8.20        # two TopMetal1 lanes and three TM1.b spaces
LANE_OFFSET = dev.R["TM1.b"]
RISER = dev.R["TV1.a"] + 2 * dev.R["TV1.c"]
TAB = 1.50                   # Metal5 tab beyond a dummy's bottom plate, for its short
TAB_VIA = TAB / 2            # TopVia1 centre in that tab
TAB_TOP = dev.R["TV1.a"] / 2 + dev.R["TV1.d"]


def topvia(d, x, y):
    """TopVia1 with its Metal5 and TopMetal1 pads, centred at (x, y)."""
    half = dev.R["TV1.a"] / 2
    d.box("TopVia1", x - half, y - half, x + half, y + half)
    d.box("Metal5", x - RISER / 2, y - RISER / 2, x + RISER / 2, y + RISER / 2)
    pad = dev.R["TM1.a"] / 2
    d.box("TopMetal1", x - pad, y - pad, x + pad, y + pad)


def prim_carray(w=10.0, l=10.0, core=CARRAY_CORE, name="prim_carray"):
    """Two cap_cmim of four units each, ABBA over BAAB, in a ring of dummy units.

    The routing is symmetric under a half turn about the array centre, which
    swaps A and B, so the wiring adds the same capacitance to both.
    """
    cell = Cell(name, ["TA", "TB", "BOT", "VSS"])
    d = cell.d
    tm = dev.R["TM1.a"]
    rows, columns = len(core) + 2, len(core[0]) + 2
    plate = dev.cmim_plate(0.0, 0.0, w, l)
    xs = [c * (w + CARRAY_GAP) for c in range(columns)]
    ys = [(rows - 1 - r) * (plate[3] - plate[1] + CARRAY_CHANNEL) for r in range(rows)]   # row 0 on top
    units = {}
    for r in range(rows):
        for c in range(columns):
            inside = 0 < r < rows - 1 and 0 < c < columns - 1
            kind = core[r - 1][c - 1] if inside else "D"
            units[(r, c)] = (kind, dev.cmim_unit(d, xs[c], ys[r], w, l))
            net = {"A": "TA", "B": "TB", "D": "BOT"}[kind]
            cell.devices.append(dev.Device(f"C{kind}{r}{c}", "cap_cmim", (net, "BOT"), {"w": dev.um(w), "l": dev.um(l)}))
    grow = dev.R["MIM.c"]
    centre_x = (xs[0] + xs[-1] + w) / 2
    centre_y = (ys[-1] + ys[0] + l) / 2

    def turn(box):
        x1, y1, x2, y2 = box
        return (2 * centre_x - x2, 2 * centre_y - y2, 2 * centre_x - x1, 2 * centre_y - y1)

    def both(layer, box):
        d.rect(layer, box)
        d.rect(layer, turn(box))

    def lead(r, c, vertical=True):
        """Span of a TopMetal1 lead off a top plate: TM1.a wide about its centre, or the whole plate if no wider."""
        top = units[(r, c)][1]["top"]
        low, high = (top[0], top[2]) if vertical else (top[1], top[3])
        if high - low > tm + 1e-6:
            centre = middle(low, high)
            low, high = centre - tm / 2, centre + tm / 2
        return low, high

    # bottom plates joined along rows, and down the outer columns
    middle_gap = len(core[0]) // 2
    for r in range(rows):
        for c in range(columns - 1):
            if 0 < r < rows - 1 and c == middle_gap:
                continue
            mid = middle(ys[r], ys[r] + l)
            d.box("Metal5", xs[c] + w + grow, mid - 1.0, xs[c + 1] - grow, mid + 1.0)
    for c in (0, columns - 1):
        for r in range(rows - 1):
            mid = middle(xs[c], xs[c] + w)
            d.box("Metal5", mid - 1.0, ys[r + 1] + l + grow, mid + 1.0, ys[r] - grow)

    # dummy top plates shorted to the bottom plate on their outer side
    for (r, c), (kind, _) in units.items():
        if kind != "D":
            continue
        if r == 0 or r == rows - 1:
            sign = 1 if r == 0 else -1
            x = middle(xs[c], xs[c] + w)
            left, right = lead(r, c)
            edge = ys[r] + (l if sign > 0 else 0)
            via_y = edge + sign * (grow + TAB_VIA)
            d.box("Metal5", x - 1.0, edge + sign * grow, x + 1.0, edge + sign * (grow + TAB))
            d.box("TopMetal1", left, edge, right, via_y + sign * TAB_TOP)
            topvia(d, x, via_y)
        else:
            sign = -1 if c == 0 else 1
            y = middle(ys[r], ys[r] + l)
            bottom, top = lead(r, c, vertical=False)
            edge = xs[c] + (w if sign > 0 else 0)
            via_x = edge + sign * (grow + TAB_VIA)
            d.box("Metal5", edge + sign * grow, y - 1.0, edge + sign * (grow + TAB), y + 1.0)
            d.box("TopMetal1", edge, bottom, via_x + sign * TAB_TOP, top)
            topvia(d, via_x, y)

    # A: track above core row 1, lane above core row 2; B by the half turn
    track_leads = [lead(1, c) for c in range(1, columns - 1) if core[0][c - 1] == "A"]
    lane_leads = [lead(2, c) for c in range(1, columns - 1) if core[1][c - 1] == "A"]
    track_y = units[(1, 1)][1]["top"][3] + tm
    lane_y = units[(2, 1)][1]["top"][3] + LANE_OFFSET
    port_x = xs[0] - grow - 3.0
    last = max([xs[columns - 2] + w] + [right for _, right in track_leads])
    both("TopMetal1", (port_x - tm / 2, track_y, last, track_y + tm))
    for left, right in track_leads:
        both("TopMetal1", (left, ys[1] + l, right, track_y))
    inner_left = min([xs[middle_gap]] + [left for left, _ in lane_leads])
    inner_right = max([xs[middle_gap + 1] + w] + [right for _, right in lane_leads])
    both("TopMetal1", (inner_left, lane_y, inner_right, lane_y + tm))
    for left, right in lane_leads:
        both("TopMetal1", (left, ys[2] + l, right, lane_y))
    riser_x = snap_down(centre_x - (RISER + dev.R["Mx.e"]) / 2)
    low, high = lane_y + tm / 2, track_y + tm / 2
    for x, y in ((riser_x, low), (riser_x, high), (port_x, high)):
        topvia(d, x, y)
        x2, y2 = 2 * centre_x - x, 2 * centre_y - y
        topvia(d, x2, y2)
    both("Metal5", (riser_x - RISER / 2, low - RISER / 2, riser_x + RISER / 2, high + RISER / 2))

    # ports down to Metal1
    for net, (x, y) in (("TA", (port_x, high)), ("TB", (2 * centre_x - port_x, 2 * centre_y - high))):
        dev.via_stack(d, x, y, "Metal5")
        cell.pins[net] = (x - dev.VIA_PAD / 2, y - dev.VIA_PAD / 2, x + dev.VIA_PAD / 2, y + dev.VIA_PAD / 2)
    bot_x, bot_y = middle(xs[0], xs[0] + w), ys[rows - 2] - CARRAY_CHANNEL / 2
    dev.via_stack(d, bot_x, bot_y, "Metal5")
    cell.pins["BOT"] = (bot_x - dev.VIA_PAD / 2, bot_y - dev.VIA_PAD / 2, bot_x + dev.VIA_PAD / 2, bot_y + dev.VIA_PAD / 2)

    box = d.bbox("Metal5", "TopMetal1", "Metal1")
    cell.ring("ptap", grown(box, 1.0), "VSS")
    return cell.finish()


# GUARD RINGS

def prim_guard(w=2.0, l=1.0, fingers=2, name="prim_guard"):
    """An hv nmos in a ptap ring beside an hv pmos in an ntap ring."""
    cell = Cell(name, ["ND", "NG", "NS", "VSS", "PD", "PG", "PS", "VDD"])
    nmos = dev.mos_row(cell.d, "nmos", w, l, dev.finger_islands(fingers, 0, "ND", "NG", "NS"), bulk="VSS", prefix="MN")
    cell.add(nmos)
    ptap = cell.ring("ptap", grown(nmos.bbox, RING_MARGIN), "VSS")
    x0 = ptap["outer"][2] + 2.0 + dev.R["NW.e"] + dev.RING_ACTIV + RING_MARGIN + 1.0
    pmos = dev.mos_row(cell.d, "pmos", w, l, dev.finger_islands(fingers, 0, "PD", "PG", "PS"), bulk="VDD", x0=x0, prefix="MP")
    cell.add(pmos)
    ntap = cell.ring("ntap", grown(pmos.bbox, RING_MARGIN), "VDD")
    cell.d.rect("NWell", grown(ntap["outer"], 0.3))
    return cell.finish()


BUILDERS = {
    "prim_mirror": prim_mirror,
    "prim_pair": prim_pair,
    "prim_rarray": prim_rarray,
    "prim_carray": prim_carray,
    "prim_guard": prim_guard,
}

# SIZE VARIANTS
# Each primitive at fixed sizes, for DRC, LVS and the structure check: the sizes of review case P1,
# every parameter at its minimum and near its maximum, and odd multiples of the 5 nm grid.
SIZES = {
    "size_mirror_w9400_l7085": ("prim_mirror", {"w": 9.4, "l": 7.085}),
    "size_mirror_w300_l450": ("prim_mirror", {"w": 0.3, "l": 0.45}),
    "size_mirror_w9995_l9995": ("prim_mirror", {"w": 9.995, "l": 9.995}),
    "size_mirror_w1005_l455": ("prim_mirror", {"w": 1.005, "l": 0.455}),
    "size_pair_w3395_l5815": ("prim_pair", {"w": 3.395, "l": 5.815}),
    "size_pair_w300_l450": ("prim_pair", {"w": 0.3, "l": 0.45}),
    "size_pair_w9995_l9995": ("prim_pair", {"w": 9.995, "l": 9.995}),
    "size_pair_w4445_l1235": ("prim_pair", {"w": 4.445, "l": 1.235}),
    "size_rarray_w1015_l29045": ("prim_rarray", {"w": 1.015, "l": 29.045}),
    "size_rarray_w500_l500": ("prim_rarray", {"w": 0.5, "l": 0.5}),
    "size_rarray_w99995_l500": ("prim_rarray", {"w": 99.995, "l": 0.5}),
    "size_rarray_w500_l999995": ("prim_rarray", {"w": 0.5, "l": 999.995}),
    "size_rarray_w2505_l10005": ("prim_rarray", {"w": 2.505, "l": 10.005}),
    "size_carray_w11125_l13560": ("prim_carray", {"w": 11.125, "l": 13.56}),
    "size_carray_w9175_l5325": ("prim_carray", {"w": 9.175, "l": 5.325}),
    "size_carray_w16765_l22655": ("prim_carray", {"w": 16.765, "l": 22.655}),
    "size_carray_w1140_l1145": ("prim_carray", {"w": 1.14, "l": 1.145}),     # MIM.f sets l at w = 1.14
    "size_carray_w1140_l74995": ("prim_carray", {"w": 1.14, "l": 74.995}),
    "size_carray_w74995_l74995": ("prim_carray", {"w": 74.995, "l": 74.995}),
    "size_carray_w1645_l2005": ("prim_carray", {"w": 1.645, "l": 2.005}),
    "size_guard_w1235_l9665_f5": ("prim_guard", {"w": 1.235, "l": 9.665, "fingers": 5}),
    "size_guard_w300_l450_f1": ("prim_guard", {"w": 0.3, "l": 0.45, "fingers": 1}),
    "size_guard_w9995_l9995_f32": ("prim_guard", {"w": 9.995, "l": 9.995, "fingers": 32}),
    "size_guard_w2005_l455_f3": ("prim_guard", {"w": 2.005, "l": 0.455, "fingers": 3}),
}

CELLS = list(BUILDERS) + list(SIZES)
STRUCTURE.update({name: STRUCTURE[primitive] for name, (primitive, _) in SIZES.items()})


def build(name):
    """The library cell or size variant of that name."""
    if name in BUILDERS:
        return BUILDERS[name]()
    primitive, sizes = SIZES[name]
    return BUILDERS[primitive](name=name, **sizes)
