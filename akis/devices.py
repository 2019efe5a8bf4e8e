"""Device generators for sg13_hv_nmos, sg13_hv_pmos, rppd, cap_cmim and tap rings.

Each generator draws into a Drawing and returns what it drew: the devices for
the netlist and the Metal1 boxes where each net can be labelled.
"""

from dataclasses import dataclass, field

from akis.draw import RuleError, check_count, check_size, middle, snap, snap_up
from akis.tech import RULES as R

# MOS ROW GEOMETRY (um)
CONT_TO_GATE = 0.20      # wider than Cnt.f for the thick oxide devices
END_DIFF = R["Cnt.c"] + R["Cnt.a"] + CONT_TO_GATE
SHARED_DIFF = 2 * CONT_TO_GATE + R["Cnt.a"]
ISLAND_GAP = 0.30
STRAP = 0.30             # Metal1 over a contact column or gate riser
HEAD_CONT = 0.26         # poly contact bottom above Activ
HEAD_TOP = HEAD_CONT + R["Cnt.a"] + R["Cnt.d"]
BUS = 0.40               # Metal2 bus height
BUS_PITCH = 0.70
BUS_CLEAR = 0.45         # from the poly head or end cap to the first bus
VIA_PAD = 0.30
TGO_MARGIN = 0.40
PSD_MARGIN = 0.45        # pSD.i1 asks 0.40 around a thick-oxide pmos gate
MIN_PAD = 0.40           # square pad that meets the Metal2 to Metal4 minimum area


@dataclass
class Device:
    name: str
    model: str
    nets: tuple
    params: dict

    def spice(self):
        values = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"X{self.name} {' '.join(self.nets)} {self.model} {values}"


@dataclass
class Drawn:
    devices: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)      # net -> Metal1 box
    bbox: tuple = (0.0, 0.0, 0.0, 0.0)
    extra: dict = field(default_factory=dict)

    def add_pin(self, net, box):
        self.pins.setdefault(net, box)


def um(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


# VIAS

def via1(d, x, y):
    """Via1 centred at (x, y) with Metal1 and Metal2 pads; returns the Metal1 pad."""
    half = R["V1.a"] / 2
    d.box("Via1", x - half, y - half, x + half, y + half)
    pad = VIA_PAD / 2
    d.box("Metal2", x - pad, y - pad, x + pad, y + pad)
    return d.box("Metal1", x - pad, y - pad, x + pad, y + pad)


def via_stack(d, x, y, top):
    """Vias from Metal1 up to the named metal (Metal2 .. Metal5), centred at (x, y)."""
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    cuts = ["Via1", "Via2", "Via3", "Via4"]
    half = R["V1.a"] / 2
    for index in range(metals.index(top)):
        d.box(cuts[index], x - half, y - half, x + half, y + half)
    for metal in metals[: metals.index(top) + 1]:
        pad = (VIA_PAD if metal == "Metal1" else MIN_PAD) / 2
        d.box(metal, x - pad, y - pad, x + pad, y + pad)


# MOS ROW

def check_mos(kind, w, l):
    lmin = R["Gat.a3"] if kind == "nmos" else R["Gat.a4"]
    rule = "Gat.a3" if kind == "nmos" else "Gat.a4"
    check_size("w", w, R["hv.wmin"], R["hv.wmax"], "hv model width per finger")
    check_size("l", l, lmin, R["hv.lmax"], rule)


def mos_row(d, kind, w, l, islands, bulk, x0=0.0, y0=0.0, prefix="M"):
    """A row of hv gate fingers on one or more diffusion islands.

    islands is a list of (diffusions, gates): diffusions names the net of each
    source or drain strip from left to right, gates the net of each finger
    between them.  Gates are joined on Metal2 buses above the row, diffusions on
    buses below, and a net found on both sides is linked at the right end.
    """
    if kind not in ("nmos", "pmos"):
        raise RuleError(f"kind = {kind!r} is neither nmos nor pmos")
    check_mos(kind, w, l)
    if not islands:
        raise RuleError("islands is empty: a row needs at least one finger")
    for diffusions, gates in islands:
        check_count("fingers", len(gates), 1)
        if len(diffusions) != len(gates) + 1:
            raise RuleError("each island needs one more diffusion net than gates")

    model = "sg13_hv_nmos" if kind == "nmos" else "sg13_hv_pmos"
    drawn = Drawn()
    gate_taps = []       # (x, net)
    diff_taps = []       # (x, net)
    x = x0
    activ_left = x0
    contact_rows = (y0 + R["Cnt.c"], y0 + w - R["Cnt.c"])
    index = 0
    for number, (diffusions, gates) in enumerate(islands):
        if number:
            x += ISLAND_GAP
        start = x
        for position, net in enumerate(diffusions):
            first = position == 0
            last = position == len(diffusions) - 1
            if first:
                centre = x + R["Cnt.c"] + R["Cnt.a"] / 2
                x += END_DIFF
            elif last:
                centre = x + CONT_TO_GATE + R["Cnt.a"] / 2
                x += END_DIFF
            else:
                centre = x + SHARED_DIFF / 2
                x += SHARED_DIFF
            half = R["Cnt.a"] / 2
            cuts = d.cuts("Cont", centre - half, contact_rows[0], centre + half, contact_rows[1],
                          R["Cnt.a"], R["Cnt.b"])
            low = min(c[1] for c in cuts) - R["M1.c1"]
            high = max(c[3] for c in cuts) + R["M1.c1"]
            d.box("Metal1", centre - STRAP / 2, low, centre + STRAP / 2, high)
            diff_taps.append((centre, net, high))
            if not last:
                gate_net = gates[position]
                left, right = x, x + l
                d.box("GatPoly", left, y0 - R["Gat.c"], right, y0 + w + HEAD_TOP)
                heads = d.cuts("Cont", left + R["Cnt.d"], y0 + w + HEAD_CONT, right - R["Cnt.d"],
                               y0 + w + HEAD_CONT + R["Cnt.a"], R["Cnt.a"], R["Cnt.b"])
                pad_low = min(c[1] for c in heads) - R["M1.c1"]
                pad_high = max(c[3] for c in heads) + R["M1.c1"]
                d.box("Metal1", left, pad_low, right, pad_high)
                gate_taps.append((middle(left, right), gate_net, pad_low))
                source, drain = diffusions[position], diffusions[position + 1]
                index += 1
                drawn.devices.append(Device(f"{prefix}{index}", model, (drain, gate_net, source, bulk),
                                            {"w": um(w), "l": um(l), "ng": 1}))
                x += l
        d.box("Activ", start, y0, x, y0 + w)
    activ_right = x

    # buses
    gate_nets = list(dict.fromkeys(net for _, net, _ in gate_taps))
    diff_nets = list(dict.fromkeys(net for _, net, _ in diff_taps))
    upper = {net: y0 + w + HEAD_TOP + BUS_CLEAR + BUS / 2 + k * BUS_PITCH for k, net in enumerate(gate_nets)}
    lower = {net: y0 - R["Gat.c"] - BUS_CLEAR - BUS / 2 - k * BUS_PITCH for k, net in enumerate(diff_nets)}
    both = [net for net in diff_nets if net in upper]
    link_x = {net: activ_right + 0.6 + k * BUS_PITCH for k, net in enumerate(both)}

    spans = {}
    for centre, net, pad_low in gate_taps:
        y = upper[net]
        d.box("Metal1", centre - STRAP / 2, pad_low, centre + STRAP / 2, y + VIA_PAD / 2)
        pad = via1(d, centre, y)
        drawn.add_pin(net, pad)
        spans.setdefault(("up", net), []).append(centre)
    for centre, net, high in diff_taps:
        y = lower[net]
        d.box("Metal1", centre - STRAP / 2, y - VIA_PAD / 2, centre + STRAP / 2, high)
        pad = via1(d, centre, y)
        drawn.add_pin(net, pad)
        spans.setdefault(("down", net), []).append(centre)
    for net, x_link in link_x.items():
        spans[("up", net)].append(x_link)
        spans[("down", net)].append(x_link)
        via1(d, x_link, upper[net])
        via1(d, x_link, lower[net])
        d.box("Metal1", x_link - STRAP / 2, lower[net], x_link + STRAP / 2, upper[net])
    buses = {}
    for (side, net), xs in spans.items():
        y = upper[net] if side == "up" else lower[net]
        left = min(xs) - VIA_PAD / 2
        right = max(max(xs) + VIA_PAD / 2, left + MIN_PAD)
        buses[("upper" if side == "up" else "lower", net)] = (left, right, y)
        d.box("Metal2", left, y - BUS / 2, right, y + BUS / 2)

    # oxide and implant
    top = y0 + w + HEAD_TOP
    bottom = y0 - R["Gat.c"]
    d.box("ThickGateOx", activ_left - TGO_MARGIN, bottom - TGO_MARGIN, activ_right + TGO_MARGIN, top + TGO_MARGIN)
    if kind == "pmos":
        d.box("pSD", activ_left - PSD_MARGIN, y0 - PSD_MARGIN, activ_right + PSD_MARGIN, y0 + w + PSD_MARGIN)

    bus_right = max(bus[1] for bus in buses.values())
    drawn.bbox = (activ_left - TGO_MARGIN, min(lower.values()) - BUS / 2,
                  max(bus_right, activ_right + TGO_MARGIN), max(upper.values()) + BUS / 2)
    drawn.extra = {"upper": upper, "lower": lower, "buses": buses, "activ": (activ_left, y0, activ_right, y0 + w)}
    return drawn


def finger_islands(fingers, dummies, drain="D", gate="G", source="S"):
    """One island of a multi-finger device; the end dummies have their gates at the source."""
    check_count("fingers", fingers, 1)
    check_count("dummies", dummies, 0, 4)
    diffusions = [source]
    gates = []
    for _ in range(dummies):
        gates.append(source)
        diffusions.append(source)
    for finger in range(fingers):
        gates.append(gate)
        diffusions.append(drain if finger % 2 == 0 else source)
    for _ in range(dummies):
        gates.append(source)
        diffusions.append(diffusions[-1])
    return [(diffusions, gates)]


# TAP RINGS

RING_ACTIV = 0.50
RING_METAL = 0.40
RING_CONTACT_PITCH = 0.50    # well inside the structure check's 1.0 um gap limit


def tap_ring(d, kind, inner):
    """A closed ptap or ntap ring of Activ around the inner box, contacted all round."""
    if kind not in ("ptap", "ntap"):
        raise RuleError(f"kind = {kind!r} is neither ptap nor ntap")
    x1, y1, x2, y2 = (snap(v) for v in inner)
    if x2 - x1 < 1.0 or y2 - y1 < 1.0:
        raise RuleError("the ring's inner box is under 1 um across")
    ox1, oy1, ox2, oy2 = x1 - RING_ACTIV, y1 - RING_ACTIV, x2 + RING_ACTIV, y2 + RING_ACTIV
    sides = [(ox1, oy1, ox2, y1), (ox1, y2, ox2, oy2), (ox1, y1, x1, y2), (x2, y1, ox2, y2)]
    for side in sides:
        d.rect("Activ", side)
    inset = (RING_ACTIV - RING_METAL) / 2
    for side in [(ox1 + inset, oy1 + inset, ox2 - inset, y1 - inset), (ox1 + inset, y2 + inset, ox2 - inset, oy2 - inset),
                 (ox1 + inset, y1 - inset, x1 - inset, y2 + inset), (x2 + inset, y1 - inset, ox2 - inset, y2 + inset)]:
        d.rect("Metal1", side)
    # contacts on the ring's centre line, corners included
    half = R["Cnt.a"] / 2
    cx1, cy1, cx2, cy2 = x1 - RING_ACTIV / 2, y1 - RING_ACTIV / 2, x2 + RING_ACTIV / 2, y2 + RING_ACTIV / 2
    for a, b, fixed, horizontal in [(cx1, cx2, cy1, True), (cx1, cx2, cy2, True), (cy1, cy2, cx1, False), (cy1, cy2, cx2, False)]:
        count = int((b - a) / RING_CONTACT_PITCH) + 1
        step = (b - a) / (count - 1) if count > 1 else 0
        for i in range(count):
            if not horizontal and i in (0, count - 1):
                continue
            along = snap(a + i * step)
            x, y = (along, fixed) if horizontal else (fixed, along)
            d.box("Cont", x - half, y - half, x + half, y + half)
    if kind == "ptap":
        grow = R["pSD.c"]
        for sx1, sy1, sx2, sy2 in sides:
            d.box("pSD", sx1 - grow, sy1 - grow, sx2 + grow, sy2 + grow)
    metal = (ox1 + inset, oy1 + inset, ox2 - inset, y1 - inset)
    return {"outer": (ox1, oy1, ox2, oy2), "inner": (x1, y1, x2, y2), "pin": metal}


# RPPD

RPPD_HEAD = R["Sal.e"] + R["Cnt.a"] + R["Cnt.d"]


def check_rppd(w, l):
    check_size("w", w, R["Rppd.a"], 100.0, "Rppd.a")
    check_size("l", l, R["Rppd.e"], 1000.0, "Rppd.e")


def rppd_strip(d, x, y, w, l):
    """One straight rppd segment, body from y to y + l; returns its two head pads."""
    check_rppd(w, l)
    d.box("PolyRes", x, y, x + w, y + l)
    pads = []
    for base, sign in ((y, -1), (y + l, 1)):
        far = base + sign * RPPD_HEAD
        d.box("GatPoly", x, base, x + w, far)
        inner = base + sign * R["Sal.e"]
        outer = inner + sign * R["Cnt.a"]
        cuts = d.cuts("Cont", x + R["Cnt.d"], min(inner, outer), x + w - R["Cnt.d"], max(inner, outer),
                      R["Cnt.a"], R["Cnt.b"])
        low = min(c[1] for c in cuts) - R["M1.c1"]
        high = max(c[3] for c in cuts) + R["M1.c1"]
        pads.append(d.box("Metal1", x, low, x + w, high))
    return pads


def rppd_layers(d, x1, y1, x2, y2, l):
    """SalBlock, pSD and EXTBlock over a set of strips whose bodies span y1 .. y1 + l."""
    d.box("SalBlock", x1 - R["Sal.c"], y1, x2 + R["Sal.c"], y1 + l)
    grow = R["Rppd.b"]
    d.box("pSD", x1 - grow, y1 - RPPD_HEAD - grow, x2 + grow, y1 + l + RPPD_HEAD + grow)
    d.box("EXTBlock", x1 - grow, y1 - RPPD_HEAD - grow, x2 + grow, y1 + l + RPPD_HEAD + grow)


# CAP_CMIM

def check_cmim(w, l):
    check_size("w", w, R["MIM.a"], 75.0, "MIM.a")
    check_size("l", l, R["MIM.a"], 75.0, "MIM.a")
    if w * l < R["MIM.f"] - 1e-9:
        raise RuleError(f"w x l = {w * l:.4f} um2 is under {R['MIM.f']} um2 (MIM.f)")


def cmim_unit(d, x, y, w, l):
    """One MIM plate on its own Metal5 bottom plate; the TopMetal1 top plate covers the Vmim array."""
    check_cmim(w, l)
    d.box("MIM", x, y, x + w, y + l)
    grow = R["MIM.c"]
    bottom = d.box("Metal5", x - grow, y - grow, x + w + grow, y + l + grow)
    d.cuts("Vmim", x + R["MIM.d"] + 0.06, y + R["MIM.d"] + 0.06, x + w - R["MIM.d"] - 0.06, y + l - R["MIM.d"] - 0.06,
           R["Vmim.a"], R["Vmim.b"])
    top = d.rect("TopMetal1", cmim_plate(x, y, w, l))
    return {"top": top, "bottom": bottom}


def cmim_plate(x, y, w, l):
    """TopMetal1 of a top plate: the MIM itself, grown evenly to TM1.a on a side that is narrower."""
    def span(low, size):
        over = snap_up(max(0.0, R["TM1.a"] - size) / 2)
        return low - over, low + size + over

    (x1, x2), (y1, y2) = span(x, w), span(y, l)
    return (x1, y1, x2, y2)
