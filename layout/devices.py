"""Device macros: the kit's PCells with the metal that joins their fingers and their pins.

Coordinates are integers in database units of 1 nm. Every macro keeps its pins as intervals on one
side, so the router can pick the column of each stub later.
"""

import os
import sys
from dataclasses import dataclass, field

_kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [_kit, os.path.join(_kit, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "SalBlock": (28, 0), "EXTBlock": (111, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# via sizes and the pad that a lone via needs on the metal above and below
VIA = 190
PAD = 290
STACK_PAD = 390     # Metal3 and Metal4 pads in a stack meet the 0.144 um2 minimum area alone
STUB = 200


def box(x0, y0, x1, y1):
    return pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def centred(x, y, width, height):
    return pya.Box(x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


def grid(value, step=5):
    return int(round(value / step)) * step


@dataclass
class Pin:
    net: str
    side: str           # "top", "bottom" or "both"
    x0: int
    x1: int
    y: int
    kind: str           # "m1", "m2", "m5" or "tm1": the conductor that the stub starts from; on a tank
                        # line also "tv2" (already on the line) or "link" (a TopMetal2 stack to join)
    name: str = ""


@dataclass
class Macro:
    name: str
    kind: str                       # nmos, pmos, cap, res, ntap, ptap, pad
    shapes: list = field(default_factory=list)        # (layer, Box)
    cells: list = field(default_factory=list)         # (pya.Cell, pya.Trans)
    pins: list = field(default_factory=list)
    well: str = ""                  # NWell net, for PMOS and n-taps
    nwell: object = None            # NWell extent of the macro
    extent: object = None           # keep-out box
    labels: list = field(default_factory=list)        # (layer, net) on the macro's first shape there
    line: int = None                # y of the tank line, for macros on it

    def add(self, layer, shape):
        self.shapes.append((layer, shape))


class Kit:
    """Creates PCell variants once and reads their geometry."""

    def __init__(self, layout):
        self.layout = layout
        self.cache = {}
        self.layer_index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"PCell {name} {params} not created")
            self.cache[key] = cell
        return self.cache[key]

    def shapes(self, cell, layer):
        found = set()
        iterator = cell.begin_shapes_rec(self.layer_index[layer])
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                found.add(shape.bbox().transformed(iterator.trans()))
            iterator.next()
        return sorted(found, key=lambda b: (b.left, b.bottom))


def micron(nm):
    return f"{nm / 1000:.3f}u".replace(".000u", "u")


def mos(kit, name, model, finger_width, length, fingers, nets):
    """MOS with its gate bar on top (Metal1), source bar below (Metal1) and drain bar across (Metal2).

    nets has keys d, g, s, b. Even strips are sources and odd strips drains.
    """
    if finger_width < 300:
        raise ValueError(f"{name}: fingers under 0.3 um have no room for the drain vias")
    kind = "pmos" if model.endswith("pmos") else "nmos"
    cell = kit.pcell(kind, {"model": model, "w": micron(finger_width * fingers), "l": micron(length),
                            "ng": str(fingers)})
    macro = Macro(name, kind)
    macro.cells.append((cell, pya.Trans()))
    strips = [s for s in kit.shapes(cell, "Metal1") if s.height() >= finger_width]
    strips = sorted({(s.left, s.right): s for s in strips}.values(), key=lambda s: s.left)
    gates = sorted({(g.left, g.right): g for g in kit.shapes(cell, "GatPoly")}.values(), key=lambda g: g.left)
    top = strips[0].top
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise RuntimeError(f"{name}: {len(strips)} strips and {len(gates)} gates for {fingers} fingers")
    left, right = strips[0].left, strips[-1].right
    if fingers <= 2:
        # room for the source and drain stubs of a small device to leave on the same side
        left, right = left - 600, right + 600

    # narrow fingers push both bars out, so their via pads keep clear of the drain bar in Metal2
    push = max(0, 170 - top // 2)

    # gate bar
    centres = [g.center().x for g in gates]
    high = top + push
    macro.add("GatPoly", box(centres[0] - 150, high + 135, centres[-1] + 150, high + 435))
    for x in centres:
        macro.add("Cont", centred(x, high + 285, 160, 160))
    gate_bar = box(min(left, centres[0] - 130), high + 180, max(right, centres[-1] + 130), high + 390)
    macro.add("Metal1", gate_bar)
    macro.pins.append(Pin(nets["g"], "top", gate_bar.left + 145, gate_bar.right - 145, high + 285, "m1", "g"))

    # source bar
    low = -push
    for strip in strips[0::2]:
        macro.add("Metal1", box(strip.left, low - 180, strip.right, 0))
    source_bar = box(left, low - 390, right, low - 180)
    macro.add("Metal1", source_bar)
    macro.pins.append(Pin(nets["s"], "bottom", left + 145, right - 145, low - 285, "m1", "s"))

    # drain bar, with a pad wide enough for the Metal1 area rule on short strips
    middle = grid(top / 2)
    drains = strips[1::2]
    pad_height = max(PAD, min(top, 440))
    pad_width = max(210, (-(-95000 // pad_height) + 9) // 10 * 10)
    for strip in drains:
        x = strip.center().x
        macro.add("Metal1", centred(x, middle, pad_width, pad_height))
        macro.add("Via1", centred(x, middle, VIA, VIA))
    drain_bar = box(drains[0].center().x - 145, middle - 100, drains[-1].center().x + 145, middle + 100)
    macro.add("Metal2", drain_bar)
    macro.pins.append(Pin(nets["d"], "both", drain_bar.left + 100, drain_bar.right - 100, middle, "m2", "d"))

    outline = cell.bbox()
    macro.extent = box(min(outline.left, left - 70), low - 390, max(outline.right, right + 70),
                       max(outline.top, high + 435))
    if kind == "pmos":
        macro.well = nets["b"]
        wells = kit.shapes(cell, "NWell")
        macro.nwell = wells[0] if wells else outline
    elif nets["b"] != "vss":
        raise ValueError(f"{name}: NMOS bulk on {nets['b']}, but only vss reaches the substrate")
    return macro


def cap(kit, name, width, length, top_net, bottom_net):
    """MIM capacitor with its bottom plate brought out below and its top plate above."""
    cell = kit.pcell("cmim", {"model": "cap_cmim", "w": micron(width), "l": micron(length)})
    macro = Macro(name, "cap")
    macro.cells.append((cell, pya.Trans()))

    # bottom plate tab below the Metal5 plate
    macro.add("Metal5", box(-600, -1400, width + 600, -600))
    macro.pins.append(Pin(bottom_net, "bottom", -600 + 250, width + 600 - 250, -1000, "m5", "bottom"))

    # top plate: TopMetal1 over a Metal5 island above the plate
    island = box(-600, length + 1200, width + 600, length + 1820)
    macro.add("Metal5", island)
    plate = kit.shapes(cell, "TopMetal1")[0]
    tab = box(plate.left, plate.top - 400, plate.right, island.top + 420)
    macro.add("TopMetal1", tab)
    y = island.center().y
    macro.pins.append(Pin(top_net, "top", plate.left + 630, plate.right - 630, y, "tm1", "top"))
    macro.extent = box(-600, -1400, width + 600, tab.top)
    return macro


def stack(macro, x, y, start):
    """Vias and pads from the start metal (m1, m2 or m5) up to a TopMetal2 pad at one point."""
    levels = ["m1", "m2", "m3", "m4", "m5"]
    if start == "m2":
        macro.add("Metal2", centred(x, y, STACK_PAD, STACK_PAD))
    cuts = {"m1": "Via1", "m2": "Via2", "m3": "Via3", "m4": "Via4"}
    above = {"m1": "Metal2", "m2": "Metal3", "m3": "Metal4", "m4": "Metal5"}
    for level in levels[levels.index(start):-1]:
        macro.add(cuts[level], centred(x, y, VIA, VIA))
        macro.add(above[level], centred(x, y, STACK_PAD, STACK_PAD))
    macro.add("Metal5", centred(x, y, 640, 640))
    macro.add("TopVia1", centred(x, y, 420, 420))
    macro.add("TopMetal1", centred(x, y, TM1_PAD, TM1_PAD))
    macro.add("TopVia2", centred(x, y, 900, 900))
    macro.add("TopMetal2", centred(x, y, TM2_WIDTH, TM2_WIDTH))


TM1_PAD = 1900      # TopVia2 with 0.5 um of TopMetal1 around it
TM2_WIDTH = 2000
TM_SPACE = 2000     # TopMetal2, and more than TopMetal1 needs


def tank_cap(kit, name, width, length, nets, tank, other=None):
    """MIM capacitor on the tank bus, drawn for a row whose TopMetal2 line runs over its south part.

    tank names the terminal on that line. For "top" the line drops onto the top plate through TopVia2.
    For "bottom" the bottom plate leaves through a Metal5 tab at the south-west corner that stacks up to
    the line, and the top plate comes out at the south-east corner for the router. other (for a
    capacitor across the tank) stacks the bottom plate up to TopMetal2 west of the capacitor, 4.2 um
    below the line, for a link to the far line. macro.line is the line's y.
    """
    cell = kit.pcell("cmim", {"model": "cap_cmim", "w": micron(width), "l": micron(length)})
    macro = Macro(name, "cap")
    macro.cells.append((cell, pya.Trans()))
    plate = kit.shapes(cell, "TopMetal1")[0]
    top_net, bottom_net = nets["top"], nets["bottom"]

    if tank == "top":
        line = max(plate.bottom + TM1_PAD // 2, 1000)
        macro.line = line
        if top_net == bottom_net:
            # dummy: top plate tied down to the bottom tab
            macro.add("TopMetal1", box(plate.left, -2300, plate.left + 1640, plate.bottom + 400))
            macro.add("Metal5", box(-600, -2300, width + 600, -600))
            macro.add("TopVia1", centred(plate.left + 820, -1450, 420, 420))
            macro.pins.append(Pin(bottom_net, "bottom", plate.left + 2300, width + 350, -1800, "m5", "bottom"))
            macro.extent = box(-600, -2300, width + 600, length + 600)
            return macro
        macro.add("TopVia2", centred(width // 2, line, 900, 900))
        macro.pins.append(Pin(top_net, "both", width // 2, width // 2, line, "tv2", "top"))
        if other is None:
            macro.add("Metal5", box(-600, -1400, width + 600, -600))
            macro.pins.append(Pin(bottom_net, "bottom", -350, width + 350, -1000, "m5", "bottom"))
            macro.extent = box(-600, -1400, width + 600, length + 600)
        else:
            x, y = -600 - 1700, line - 4200
            macro.add("Metal5", box(x - 320, y - 320, 500, -290))
            stack(macro, x, y, "m5")
            macro.pins.append(Pin(bottom_net, "both", x, x, y, "link", "bottom"))
            macro.extent = box(x - TM2_WIDTH // 2, line - 2800, width + 600, length + 600)
        return macro

    # bottom plate on the line: tab and stack at the south-west corner
    y = plate.bottom - TM_SPACE - TM1_PAD // 2 + 100
    x = 1000
    macro.line = y
    macro.add("Metal5", box(-600, y - 320, 2000, -600))
    stack(macro, x, y, "m5")
    macro.pins.append(Pin(bottom_net, "both", x, x, y, "tv2", "bottom"))

    # top plate at the south-east corner, down to a Metal5 island for the router's stack
    tab = box(width - 2400, y - 700, width - 600, plate.bottom + 400)
    macro.add("TopMetal1", tab)
    macro.add("Metal5", box(width - 2400, y - 310, width + 300, y + 310))
    centre = (tab.left + tab.right) // 2
    macro.pins.append(Pin(top_net, "bottom", centre, centre, y, "tm1", "top"))
    macro.extent = box(-600, y - TM2_WIDTH // 2, width + 600, length + 600)
    return macro


# Magic reads each bend of an rppd as 2 w + ps of length, the kit's model as 2 w / 1.85 + ps.
MAGIC_BEND = 1180
KIT_BEND = 727
EAR = 1200


def stripes_for(length, stripe_max):
    """Stripe length and an odd bend count, so both heads sit at the bottom, that Magic reads as length.

    A length under stripe_max stays straight.
    """
    if length <= stripe_max:
        return length, 0
    bends = 1
    while (length - bends * MAGIC_BEND) / (bends + 1) > stripe_max:
        bends += 2
    return grid((length - bends * MAGIC_BEND) / (bends + 1), 5), bends


def resistor(kit, name, width, stripe, bends, nets):
    """rppd as one kit PCell of the given stripe length and bend count."""
    macro = Macro(name, "res")
    cell = kit.pcell("rppd", {"model": "res_rppd", "w": micron(width), "l": micron(stripe), "b": str(bends),
                              "ps": "0.18u"})
    macro.cells.append((cell, pya.Trans()))
    # the heads of a bent PCell differ by a few tens of nm in y
    heads = sorted(kit.shapes(cell, "Metal1"), key=lambda b: (b.bottom // 1000, b.left))
    first, last = heads[0], heads[-1]
    side = "bottom" if abs(last.bottom - first.bottom) < 1000 else "top"

    # Metal1 ears on the outer sides of the heads, since the stubs of two nets need more room than
    # the stripe pitch
    first = box(first.left - EAR, first.bottom, first.right, first.top)
    last = box(last.left, last.bottom, last.right + EAR, last.top)
    macro.add("Metal1", first)
    macro.add("Metal1", last)
    macro.pins.append(Pin(nets["a"], "bottom", first.left + 145, first.right - 145, first.center().y, "m1", "a"))
    macro.pins.append(Pin(nets["b"], side, last.left + 145, last.right - 145, last.center().y, "m1", "b"))
    outline = cell.bbox()
    macro.extent = box(outline.left - EAR, outline.bottom, outline.right + EAR, outline.top)
    return macro


def tap(kind, name, net, length):
    """Substrate (ptap) or NWell (ntap) tie: a strip of Activ with one row of contacts."""
    macro = Macro(name, kind)
    count = max(1, (length - 140 + 180) // 340)
    span = count * 340 - 180
    start = (length - span) // 2
    macro.add("Activ", box(0, 0, length, 500))
    for index in range(count):
        macro.add("Cont", box(start + index * 340, 170, start + index * 340 + 160, 330))
    macro.add("Metal1", box(start - 50, 145, start + span + 50, 355))
    macro.pins.append(Pin(net, "both", start + 100, start + span - 100, 250, "m1", "tap"))
    if kind == "ptap":
        macro.add("pSD", box(-100, -100, length + 100, 600))
        macro.extent = box(-100, -100, length + 100, 600)
    else:
        macro.well = net
        macro.nwell = box(-310, -310, length + 310, 810)
        macro.extent = macro.nwell
    return macro
