"""Rows of device macros with a routing channel between every two rows.

Pins leave their macro as vertical Metal2 stubs into the channel above or below. Each channel holds
horizontal Metal3 tracks, one a net, packed into lanes. A net that has pins in several channels gets
a vertical Metal4 spine that joins its tracks. Every stub of a channel has its own column, so stubs,
tracks and spines never meet except at their own vias.
"""

from dataclasses import dataclass, field

import pya

from devices import PAD, STACK_PAD, STUB, TM2_WIDTH, VIA, Macro, box, centred, grid, stack

COLUMN = 500            # least distance between two stubs, or two spines
SPACE = 300             # between tracks, and between a track and a spine of another net
MARGIN = 450            # from a row to the nearest track
LABEL_LAYERS = {"Metal3": (30, 2, 25), "Metal4": (50, 2, 25), "TopMetal2": (134, 2, 25)}


@dataclass
class Item:
    macro: object
    gap: int = 400
    mirror: bool = False    # x to -x
    flip: bool = False      # y to -y
    left: int = None        # fixed left edge, in place of the gap
    trans: object = None


@dataclass
class Row:
    items: list = field(default_factory=list)
    centre: bool = True
    align: str = "bottom"   # "top", "middle", or "line": items with a tank line put it at one height
    rest: str = "bottom"    # where items without a line sit in a "line" row
    space_below: int = 0    # least channel height below this row
    y: int = 0
    height: int = 0
    line: int = None

    def add(self, macro, **options):
        self.items.append(Item(macro, **options))
        return self


@dataclass
class PlacedPin:
    net: str
    channel: int
    x0: int
    x1: int
    y: int
    kind: str
    row: int
    label: str
    other: int = None       # the channel on the far side, for a pin that may leave either way
    x: int = None


class ColumnError(RuntimeError):
    def __init__(self, pin, message):
        super().__init__(message)
        self.pin = pin


def transform(item):
    """The item's mirror and flip as a KLayout transformation (rotation, then mirror at the x axis)."""
    if item.mirror and item.flip:
        return pya.Trans(2, False, 0, 0)
    if item.mirror:
        return pya.Trans(2, True, 0, 0)
    if item.flip:
        return pya.Trans(0, True, 0, 0)
    return pya.Trans(0, False, 0, 0)


class Router:
    """wide gives a net's track and spine width, clear the extra room kept around its tracks and spines. The nets in lines are left out of the channels: each joins a TopMetal2 line over the given
    row, and its pins elsewhere stack up to TopMetal2 and run straight to that line. The channels in each
    group of equal (channel r lies below row r) are made as tall as the tallest of them."""

    def __init__(self, layout, cell, kit, wide=None, clear=None, lines=None, equal=()):
        self.layout = layout
        self.cell = cell
        self.kit = kit
        self.rows = []
        self.wide = wide or {}
        self.clear = clear or {}
        self.lines = lines or {}
        self.equal = equal
        self.layer = kit.layer_index
        self.tank = []

    def row(self, **options):
        row = Row(**options)
        self.rows.append(row)
        return row

    def width(self, net):
        return self.wide.get(net, STUB)

    # placement in x, then the pins of every item
    def place_rows(self):
        for row in self.rows:
            cursor = 0
            first = True
            for item in row.items:
                base = transform(item)
                extent = item.macro.extent.transformed(base)
                left = cursor if first else cursor + item.gap
                if item.left is not None:
                    if not first and item.left < cursor:
                        raise RuntimeError(f"{item.macro.name} overlaps its neighbour by {cursor - item.left} nm")
                    left = item.left
                item.trans = pya.Trans(pya.Vector(left - extent.left, -extent.bottom)) * base
                cursor = left + extent.width()
                first = False
            if row.centre and row.items:
                boxes = [item.macro.extent.transformed(item.trans) for item in row.items]
                shift = -(min(b.left for b in boxes) + max(b.right for b in boxes)) // 2
                shift = grid(shift)
                for item in row.items:
                    item.trans = pya.Trans(pya.Vector(shift, 0)) * item.trans
            if row.align == "line":
                lines = [item for item in row.items if item.macro.line is not None]
                reach = {id(item): (item.trans * pya.Point(0, item.macro.line)).y for item in lines}
                row.line = max(reach.values())
                for item in lines:
                    item.trans = pya.Trans(pya.Vector(0, row.line - reach[id(item)])) * item.trans
            row.height = max((item.macro.extent.transformed(item.trans).top for item in row.items), default=0)
            if row.align == "middle":
                for item in row.items:
                    rise = (row.height - item.macro.extent.transformed(item.trans).top) // 2
                    item.trans = pya.Trans(pya.Vector(0, grid(rise))) * item.trans
            if row.align == "top" or (row.align == "line" and row.rest == "top"):
                for item in row.items:
                    if row.align == "line" and item.macro.line is not None:
                        continue
                    rise = row.height - item.macro.extent.transformed(item.trans).top
                    item.trans = pya.Trans(pya.Vector(0, rise)) * item.trans

    def collect_pins(self):
        pins = []
        for index, row in enumerate(self.rows):
            for item in row.items:
                for pin in item.macro.pins:
                    a = item.trans * pya.Point(pin.x0, pin.y)
                    b = item.trans * pya.Point(pin.x1, pin.y)
                    side = pin.side
                    if item.flip and side != "both":
                        side = "bottom" if side == "top" else "top"
                    if pin.net in self.lines:
                        self.tank.append((pin.net, (a.x + b.x) // 2, a.y, pin.kind, index))
                        continue
                    pins.append((index, side, min(a.x, b.x), max(a.x, b.x), a.y, pin, item))
        # channels: below row r is channel r, above it channel r + 1
        presence = {}
        for index, side, x0, x1, y, pin, item in pins:
            if side != "both":
                channel = index + (1 if side == "top" else 0)
                presence.setdefault(pin.net, set()).add(channel)
        fixed = {}
        for index, side, x0, x1, y, pin, item in pins:
            if side != "both":
                fixed.setdefault(index + (1 if side == "top" else 0), []).append((x0, x1))

        # a pin free to leave either way goes where its net already is and the channel is least crowded
        def crowd(channel, x0, x1):
            return sum(1 for a, b in fixed.get(channel, []) if a < x1 + 1000 and b > x0 - 1000)

        placed = []
        for index, side, x0, x1, y, pin, item in pins:
            if side == "both":
                seen = presence.get(pin.net, set())
                up = crowd(index + 1, x0, x1) + (0 if index + 1 in seen else 2)
                down = crowd(index, x0, x1) + (0 if index in seen else 2)
                channel = index + 1 if up <= down else index
                presence.setdefault(pin.net, set()).add(channel)
                fixed.setdefault(channel, []).append((x0, x1))
                other = index if channel == index + 1 else index + 1
            else:
                channel = index + (1 if side == "top" else 0)
                other = None
            placed.append(PlacedPin(pin.net, channel, grid(x0), grid(x1), y, pin.kind, index,
                                    f"{item.macro.name}.{pin.name}", other=other))
        return placed

    def assign_columns(self, pins):
        """Every stub of a channel gets its own column, the narrowest pins first, each near its preference.

        A pin that finds no column and may leave its macro either way is moved to the other channel.
        """
        for _attempt in range(len(pins)):
            try:
                return self.try_columns(pins)
            except ColumnError as error:
                stuck = error.pin
                movable = [p for p in pins if p.channel == stuck.channel and p.other is not None
                           and p.x0 < stuck.x1 + 4 * COLUMN and p.x1 > stuck.x0 - 4 * COLUMN]
                if not movable:
                    raise
                pin = min(movable, key=lambda p: (p is not stuck, max(p.x0 - stuck.x1, stuck.x0 - p.x1, 0)))
                pin.channel, pin.other = pin.other, None
        raise RuntimeError("no column assignment found")

    def try_columns(self, pins):
        for pin in pins:
            pin.x = None
        by_channel = {}
        for pin in pins:
            by_channel.setdefault(pin.channel, []).append(pin)
        for channel, members in by_channel.items():
            taken = []
            for pin in sorted(members, key=lambda p: (p.x1 - p.x0, p.x0)):
                preferred = getattr(pin, "preferred", None)
                if preferred is None:
                    preferred = (pin.x0 + pin.x1) // 2
                shared = [x for x, net in taken if net == pin.net and pin.x0 <= x <= pin.x1]
                if shared:
                    pin.x = min(shared, key=lambda x: abs(x - preferred))
                    continue
                free = [(pin.x0, pin.x1)]
                for column, _net in taken:
                    pieces = []
                    for low, high in free:
                        if column - COLUMN < low and high < column + COLUMN:
                            continue
                        if high <= column - COLUMN or low >= column + COLUMN:
                            pieces.append((low, high))
                            continue
                        if low <= column - COLUMN:
                            pieces.append((low, column - COLUMN))
                        if high >= column + COLUMN:
                            pieces.append((column + COLUMN, high))
                    free = pieces
                if not free:
                    raise ColumnError(pin, f"channel {channel}: no column left for {pin.label} ({pin.net}) "
                                       f"in {pin.x0}..{pin.x1}")
                pin.x = min((min(max(preferred, low), high) for low, high in free), key=lambda x: abs(x - preferred))
                taken.append((pin.x, pin.net))

    def obstacles(self, pins):
        """Metal4 that spines must avoid: the pads of via stacks and the area under MIM plates."""
        blocked = []
        for pin in pins:
            if pin.kind in ("m5", "tm1"):
                blocked.append((pin.row, pin.x - STACK_PAD, pin.x + STACK_PAD))
        for index, row in enumerate(self.rows):
            for item in row.items:
                if item.macro.kind in ("cap", "pad"):
                    extent = item.macro.extent.transformed(item.trans)
                    blocked.append((index, extent.left - SPACE, extent.right + SPACE))

        # no spine runs along a tank link
        for net, x, _y, kind, row in self.tank:
            if kind in ("m1", "m2", "link"):
                far = self.lines[net]
                for index in range(min(row, far), max(row, far) + 1):
                    blocked.append((index, x - TM2_WIDTH, x + TM2_WIDTH))
        return blocked

    def assign_spines(self, pins):
        channels = {}
        columns = {}
        for pin in pins:
            channels.setdefault(pin.net, set()).add(pin.channel)
            columns.setdefault(pin.net, []).append(pin.x)
        blocked = self.obstacles(pins)
        spines = {}
        order = sorted((net for net, used in channels.items() if len(used) > 1),
                       key=lambda net: (-(max(channels[net]) - min(channels[net])), net))
        for net in order:
            low, high = min(channels[net]), max(channels[net])
            xs = sorted(columns[net])
            preferred = grid(xs[len(xs) // 2], COLUMN)
            half = self.width(net) // 2
            for step in range(2000):
                x = preferred + (step + 1) // 2 * COLUMN * (1 if step % 2 else -1)
                if any(low <= row < high and x0 - half < x < x1 + half for row, x0, x1 in blocked):
                    continue
                clash = False
                for other, (ox, olow, ohigh) in spines.items():
                    if olow <= high and low <= ohigh:
                        room = SPACE + max(self.clear.get(net, 0), self.clear.get(other, 0))
                        if abs(ox - x) < half + self.width(other) // 2 + room:
                            clash = True
                            break
                if not clash:
                    spines[net] = (x, low, high)
                    break
            else:
                raise RuntimeError(f"no spine column for {net}")
        return spines

    def pack_tracks(self, pins, spines):
        tracks = {}
        for pin in pins:
            tracks.setdefault((pin.channel, pin.net), []).append(pin.x)
        for net, (x, low, high) in spines.items():
            for channel in range(low, high + 1):
                if (channel, net) in tracks:
                    tracks[(channel, net)].append(x)
        lanes = {}
        for (channel, net), xs in sorted(tracks.items(), key=lambda kv: (kv[0][0], min(kv[1]), kv[0][1])):
            half = max(self.width(net) // 2, PAD // 2)
            left, right = min(xs) - half, max(xs) + half
            if right - left < 1000:
                right = left + 1000
            span = (left, right, net)
            room = self.clear.get(net, 0)
            channel_lanes = lanes.setdefault(channel, [])
            for lane in channel_lanes:
                last = lane[-1]
                if not room and not self.clear.get(last[2], 0) and last[1] + SPACE <= left:
                    lane.append(span)
                    break
            else:
                channel_lanes.append([span])
        return lanes

    def build(self, ports=()):
        self.place_rows()
        pins = self.collect_pins()
        self.assign_columns(pins)
        spines = self.assign_spines(pins)
        lanes = self.pack_tracks(pins, spines)

        # channels named in equal get the height of the tallest among them
        heights = {}
        for index, channel_lanes in lanes.items():
            height = 2 * MARGIN - SPACE
            for lane in channel_lanes:
                room = max(self.clear.get(net, 0) for _l, _r, net in lane)
                height += max(max(self.width(net) for _l, _r, net in lane), STUB) + SPACE + 2 * room
            heights[index] = height
        for group in self.equal:
            tallest = max(heights.get(index, 0) for index in group)
            for index in group:
                self.rows[index].space_below = max(self.rows[index].space_below, tallest)

        # channel heights and row heights give every y
        track_y = {}
        y = 0
        for index in range(len(self.rows) + 1):
            channel_lanes = lanes.get(index, [])
            below = 0 if index == 0 else y
            cursor = below + MARGIN
            for lane in channel_lanes:
                height = max(self.width(net) for _l, _r, net in lane)
                height = max(height, STUB)
                room = max(self.clear.get(net, 0) for _l, _r, net in lane)
                cursor += room
                centre = cursor + height // 2
                for left, right, net in lane:
                    track_y[(index, net)] = (centre, left, right)
                cursor += height + SPACE + room
            top = cursor - SPACE + MARGIN if channel_lanes else below + 1000
            if index < len(self.rows):
                top = max(top, below + self.rows[index].space_below)
                self.rows[index].y = top
                y = top + self.rows[index].height
            self.channel_top = top

        self.draw_macros()
        self.draw_wells()
        for pin in pins:
            self.draw_pin(pin, track_y[(pin.channel, pin.net)][0])
        for (channel, net), (centre, left, right) in track_y.items():
            width = max(self.width(net), STUB)
            self.shape("Metal3", box(left, centre - width // 2, right, centre + width - width // 2))
        for net, (x, low, high) in spines.items():
            ys = [track_y[(c, net)][0] for c in range(low, high + 1) if (c, net) in track_y]
            width = self.width(net)
            self.shape("Metal4", box(x - width // 2, min(ys) - PAD // 2, x + width - width // 2, max(ys) + PAD // 2))
            for ty in ys:
                self.shape("Via3", centred(x, ty, VIA, VIA))
        self.track_y = track_y
        self.spines = spines
        self.draw_tank()
        for net in ports:
            if net in self.lines:
                continue
            spots = sorted((channel, centre, left, right) for (channel, n), (centre, left, right) in track_y.items()
                           if n == net)
            if not spots:
                raise RuntimeError(f"port {net} has no track")
            channel, centre, left, right = spots[0]
            self.label("Metal3", net, box(left, centre - STUB // 2, right, centre + STUB // 2))
        for row in self.rows:
            for item in row.items:
                for layer, net in item.macro.labels:
                    extent = [shape for name, shape in item.macro.shapes if name == layer][0]
                    self.label(layer, net, extent.transformed(self.absolute(item)))

    def draw_tank(self):
        """TopMetal2 lines, and the stacks and straight links that reach them."""
        self.line_span = {}
        for net, row in self.lines.items():
            y = self.rows[row].y + self.rows[row].line
            xs = [x for n, x, _y, _k, _r in self.tank if n == net]
            self.line_span[net] = (min(xs) - TM2_WIDTH // 2, max(xs) + TM2_WIDTH // 2, y)
        links = Macro("tank", "tank")
        for net, x, y, kind, row in self.tank:
            y += self.rows[row].y
            if kind in ("m1", "m2"):
                stack(links, x, y, kind)
            line = self.line_span[net][2]
            if kind != "tv2" and y != line:
                links.add("TopMetal2", box(x - TM2_WIDTH // 2, y, x + TM2_WIDTH // 2, line))
        for layer, shape in links.shapes:
            self.shape(layer, shape)
        for net, (left, right, y) in self.line_span.items():
            self.shape("TopMetal2", box(left, y - TM2_WIDTH // 2, right, y + TM2_WIDTH // 2))

    def absolute(self, item):
        row = next(r for r in self.rows if item in r.items)
        return pya.Trans(0, row.y) * item.trans

    def shape(self, layer, shape):
        self.cell.shapes(self.layer[layer]).insert(shape)

    def label(self, layer, net, area):
        number, pin, text = LABEL_LAYERS[layer]
        self.cell.shapes(self.layout.layer(number, pin)).insert(area)
        self.cell.shapes(self.layout.layer(number, text)).insert(pya.Text(net, pya.Trans(area.center())))

    def draw_macros(self):
        for row in self.rows:
            for item in row.items:
                trans = self.absolute(item)
                for layer, shape in item.macro.shapes:
                    self.shape(layer, shape.transformed(trans))
                for cell, local in item.macro.cells:
                    self.cell.insert(pya.CellInstArray(cell.cell_index(), trans * local))

    def draw_wells(self):
        """One NWell over each run of neighbours in a row that share a well net."""
        for row in self.rows:
            run = []
            for item in row.items + [None]:
                well = item.macro.well if item else ""
                if run and well != run[0].macro.well:
                    boxes = [r.macro.nwell.transformed(self.absolute(r)) for r in run]
                    self.shape("NWell", box(min(b.left for b in boxes), min(b.bottom for b in boxes),
                                            max(b.right for b in boxes), max(b.top for b in boxes)))
                    run = []
                if well:
                    run.append(item)

    def draw_pin(self, pin, track):
        x = pin.x
        y = pin.y + self.rows[pin.row].y
        if pin.kind == "m1":
            self.shape("Metal1", centred(x, y, PAD, 210))
            self.shape("Via1", centred(x, y, VIA, VIA))
            self.shape("Metal2", centred(x, y, STUB, PAD))
        elif pin.kind in ("m5", "tm1"):
            if pin.kind == "tm1":
                self.shape("TopVia1", centred(x, y, 420, 420))
            self.shape("Via4", centred(x, y, VIA, VIA))
            self.shape("Metal4", centred(x, y, STACK_PAD, STACK_PAD))
            self.shape("Via3", centred(x, y, VIA, VIA))
            self.shape("Metal3", centred(x, y, STACK_PAD, STACK_PAD))
            self.shape("Via2", centred(x, y, VIA, VIA))
            self.shape("Metal2", centred(x, y, STUB, PAD))
        self.shape("Metal2", box(x - STUB // 2, min(y, track) - (PAD // 2 if track < y else 0),
                                 x + STUB // 2, max(y, track) + (PAD // 2 if track > y else 0)))
        self.shape("Via2", centred(x, track, VIA, VIA))
