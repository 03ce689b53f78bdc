"""Draws vco_core, or one of its blocks, from the kit's PCells into a GDS file.

Device kinds and sizes come from the block netlists in circuits/. In vco_core every device on the tank
sits in a strip of three rows under two TopMetal2 lines, and the rest of the blocks fill generic rows
below it. A block drawn alone gets generic rows only.
"""

import argparse
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from devices import (KIT_BEND, MAGIC_BEND, TM2_WIDTH, Kit, box, cap, mos, pya, resistor,  # noqa: E402
                     stripes_for, tank_cap, tap)
from netlist import Device, flatten, read_circuits, value  # noqa: E402
from route import Router  # noqa: E402

TAP_REACH = 14000       # devices between two ties, well inside the 20 um latch-up reach
POWER = 600
STRIPE = 9000           # longest rppd stripe in the bias rows
TANK = ("tankp", "tankn")
GATES = ("gn1", "gn2", "gp1", "gp2")
GATE_ROOM = 500         # kept clear around the core gate nets
BANK_GAP = 1800         # between bank capacitors, room for two spines
WELL_GAP = 2500         # between an NWell and NMOS devices in one row
PAD = 4000


def nm(text):
    return int(round(value(text) * 1e9))


def split(fingers, most):
    count = math.ceil(fingers / most)
    base, extra = divmod(fingers, count)
    return [base + 1] * extra + [base] * (count - extra)


class Blocks:
    def __init__(self, kit, devices, circuits):
        self.kit = kit
        self.devices = devices
        self.circuits = circuits
        self.taps = 0
        self.bent = []

    # macros of one device
    def transistor(self, device, fingers=None, name=None, nets=None):
        params = device.params
        if "m" in params:
            raise ValueError(f"{device.path}: m= is not drawn, repeat the instance")
        count = int(params.get("ng", "1"))
        width, length = nm(params["w"]), nm(params["l"])
        if width % count:
            raise ValueError(f"{device.path}: w={params['w']} is not a whole number of nm a finger")
        return mos(self.kit, name or device.path, device.model, width // count, length, fingers or count,
                   nets or device.nets)

    def parts(self, device, most=16):
        count = int(device.params.get("ng", "1"))
        sizes = split(count, most)
        if len(sizes) == 1:
            return [self.transistor(device)]
        return [self.transistor(device, n, f"{device.path}.{i}") for i, n in enumerate(sizes)]

    def capacitor(self, device):
        return cap(self.kit, device.path, nm(device.params["w"]), nm(device.params["l"]),
                   device.nets["top"], device.nets["bottom"])

    def tank_capacitor(self, device, tank, other=None, nets=None):
        return tank_cap(self.kit, device.path, nm(device.params["w"]), nm(device.params["l"]),
                        nets or device.nets, tank, other)

    def resistor(self, device, stripe_max=STRIPE):
        width, length = nm(device.params["w"]), nm(device.params["l"])
        bends = int(value(device.params.get("b", "0")))
        if bends:
            stripe = length
        else:
            stripe, bends = stripes_for(length, stripe_max)
            self.bent.append((device.path, length, stripe, bends))
        return resistor(self.kit, device.path, width, stripe, bends, device.nets)

    def tie(self, kind, net="vss"):
        self.taps += 1
        return tap(kind, f"tap{self.taps}", net, 1000)

    # rows of any block: resistors, capacitors, NMOS, then PMOS by well
    def generic(self, router, devices, width, key=lambda d: d.path):
        groups = {"res": [], "cap": [], "nmos": []}
        wells = {}
        for device in sorted(devices, key=key):
            if device.model == "rppd":
                groups["res"].append(self.resistor(device))
            elif device.model == "cap_cmim":
                groups["cap"].append(self.capacitor(device))
            elif device.model.endswith("nmos"):
                groups["nmos"].extend(self.parts(device))
            else:
                wells.setdefault(device.nets["b"], []).extend(self.parts(device))
        self.pack(router, groups["res"], width, gap=800)
        self.pack(router, groups["cap"], width, gap=800)
        self.pack(router, groups["nmos"], width, tie="ptap")
        for well, macros in sorted(wells.items()):
            self.pack(router, macros, width, tie="ntap", well=well)

    def pack(self, router, macros, width, gap=400, tie=None, well="vss"):
        row, used, since = None, 0, None
        for macro in macros:
            size = macro.extent.width()
            if row is None or used + size > width:
                row = router.row(space_below=2200 if tie == "ntap" else 0)
                used, since = 0, None
            if tie and (since is None or since + size > TAP_REACH):
                row.add(self.tie(tie, well), gap=600)
                used += 1600
                since = 0
            row.add(macro, gap=gap if tie is None else 1000)
            used += size + gap
            if since is not None:
                since += size
        if tie and row is not None:
            row.add(self.tie(tie, well), gap=600)

    # bank slots: seven units and a dummy in eight columns, each bit centred on the middle
    def bank_slots(self, prefix):
        units = {}
        for inst in self.circuits["cap_bank"].instances:
            if inst.ref == "bank_unit":
                enable = inst.nodes[self.circuits["bank_unit"].ports.index("en")]
                units[inst.name] = enable
        bits = {}
        for name, enable in sorted(units.items()):
            bits.setdefault(enable, []).append(name)
        order = sorted(bits.values(), key=len, reverse=True)
        odd = [names.pop() for names in order if len(names) % 2]
        if len(odd) != 1:
            raise ValueError(f"bank: {len(odd)} bits with an odd unit count, the array takes one")
        slots = {}
        used = {id(names): 0 for names in order}
        for low in range(3):
            names = max(order, key=lambda n: (len(n), -used[id(n)]))
            if len(names) < 2:
                raise ValueError("bank: the units do not fill three slot pairs")
            used[id(names)] += 1
            for index in (low, 7 - low):
                name = names.pop(0)
                slots[index] = (name, name)
        if any(order):
            raise ValueError("bank: units left over")

        # the odd unit and the dummy cross the two middle slots, so the odd unit's centroid is central too
        slots[3] = (odd[0], "dummy")
        slots[4] = ("dummy", odd[0])
        return [slots[index] for index in range(8)], odd[0]

    # the tank strip: the router stacks rows upwards, so tankp devices sit in the lowest row with their
    # line along its top, switches and the core pairs above them, and tankn devices above those with
    # their line along the bottom of their row
    def strip(self, router, prefix=""):
        find = {d.path: d for d in self.devices}
        tankp_row = router.row(align="line", rest="top", centre=False)
        middle = router.row(align="middle", centre=False)
        tankn_row = router.row(align="line", rest="bottom", centre=False)
        placed = set()

        def take(path):
            placed.add(path)
            return find[path]

        def pair(on_tankp, on_tankn, left):
            tankp_row.add(on_tankp, left=left, flip=True)
            tankn_row.add(on_tankn, left=left)
            return left + on_tankp.extent.width()

        # bank columns
        bank = f"{prefix}xbank."
        slots, odd = self.bank_slots(bank)
        unit = {d.leaf: d for d in self.devices if d.path.startswith(f"{bank}{odd}.")}
        dummy = {leaf: Device(f"{bank}dummy.{leaf}", d.model, {k: "vss" for k in d.nets}, d.params)
                 for leaf, d in unit.items()}

        def part(name, leaf):
            return dummy[leaf] if name == "dummy" else take(f"{bank}{name}.{leaf}")

        cursor = 0
        for left, right in slots:
            upper = self.tank_capacitor(part(left, "xcp"), "top")
            lower = self.tank_capacitor(part(right, "xcn"), "top")
            end = pair(upper, lower, cursor)

            # the switch's gate faces the drivers above, and plate_p takes the source bar below
            switch = part(left, "xms")
            pull = self.transistor(part(left, "xmg"))
            nets = dict(switch.nets, d=switch.nets["s"], s=switch.nets["d"])
            macro = self.transistor(switch, nets=nets)
            centre = (cursor + end) // 2
            left = centre - macro.extent.width() // 2
            middle.add(macro, left=left)
            tie = self.tie("ptap")
            middle.add(tie, left=left + macro.extent.width() + 600)

            # the plate pull-down beside its switch, so that plate_p gains no wiring
            middle.add(pull, left=left + macro.extent.width() + tie.extent.width() + 1200)
            cursor = end + BANK_GAP

        # band placement capacitors, if the bank has them, each stacked across to the far line; then the
        # detector coupling and the common-mode sense resistors
        fixed = [find[path] for path in (f"{bank}xcf1", f"{bank}xcf2") if path in find]
        if fixed:
            placed.update(device.path for device in fixed)
            upper = self.tank_capacitor(fixed[0], "top", other=True)
            lower = self.tank_capacitor(fixed[1], "top", other=True)
            tankp_row.add(upper, left=cursor, flip=True)
            tankn_row.add(lower, left=cursor, mirror=True)
            cursor += upper.extent.width() + BANK_GAP
        cursor = pair(self.tank_capacitor(take(f"{prefix}xamplitude.xcd1"), "top"),
                      self.tank_capacitor(take(f"{prefix}xamplitude.xcd2"), "top"), cursor) + 600

        # the detector's followers and bias resistors sit beside their coupling capacitors: the coupling
        # is a few fF, so the follower's gate net must stay short or its wiring divides the swing
        amplitude = f"{prefix}xamplitude."
        end = cursor
        for row, flip, leaves in ((tankp_row, True, ("xrb1", "xmd1")), (tankn_row, False, ("xrb2", "xmd2"))):
            x = cursor
            for macro in (self.resistor(take(amplitude + leaves[0])), self.transistor(take(amplitude + leaves[1])),
                          self.tie("ptap")):
                row.add(macro, left=x, flip=flip)
                x += macro.extent.width() + 600
            end = max(end, x)
        cursor = end - 600 + BANK_GAP

        # the varactor coupling goes between the pairs' capacitors, over the middle of the core
        varactor = [self.tank_capacitor(take(f"{prefix}xvaractor.{leaf}"), "top") for leaf in ("xcp", "xcn")]
        sense = []
        for path in (f"{prefix}xbias.xrs1", f"{prefix}xbias.xrs2"):
            macro = self.resistor(take(path), 9000)
            head = next(p for p in macro.pins if p.net in TANK)
            macro.line = head.y
            sense.append(macro)
        cursor = pair(*sense, cursor) + 600

        # core pairs, each split in two and placed ABBA under their coupling capacitors; the halves of
        # MN2 and MP2 are flipped so that every gate faces its own capacitor. The gate resistors and
        # precharge switches sit beside the capacitors, so that each gate net stays inside one channel.
        core = f"{prefix}xcore."
        bias = f"{prefix}xbias."
        well = find[f"{core}xmp1"].nets["b"]

        def gate_side(resistor_leaf, n_leaf, p_leaf):
            return [self.resistor(take(f"{core}{resistor_leaf}")), self.transistor(take(f"{bias}{n_leaf}")),
                    self.tie("ptap"), self.tie("ntap", well), self.transistor(take(f"{bias}{p_leaf}"))]

        def abba(a, b, tie):
            count = int(a.params.get("ng", "1"))
            first, second = split(count, math.ceil(count / 2))
            return [(self.transistor(a, first, f"{a.path}.0"), False),
                    (self.transistor(b, first, f"{b.path}.0"), True),
                    (tie, False),
                    (self.transistor(b, second, f"{b.path}.1"), True),
                    (self.transistor(a, second, f"{a.path}.1"), False)]

        def width(macros):
            return sum(macro.extent.width() + 600 for macro in macros) - 600

        sides = [(tankp_row, True, gate_side("xrn2", "xmpn2", "xmpp2"), ("xcn2", "xcp2"),
                  gate_side("xrp2", "xmpn4", "xmpp4")[::-1]),
                 (tankn_row, False, gate_side("xrn1", "xmpn1", "xmpp1"), ("xcn1", "xcp1"),
                  gate_side("xrp1", "xmpn3", "xmpp3")[::-1])]
        reach = max(width(west) for _row, _flip, west, _caps, _east in sides) + 600
        nmos = ([(self.tie("ptap"), False)] + abba(take(f"{core}xmn1"), take(f"{core}xmn2"), self.tie("ptap"))
                + [(self.tie("ptap"), False)])
        pmos = ([(self.tie("ntap", well), False), (self.transistor(take(f"{core}xmu1")), False)]
                + abba(take(f"{core}xmp1"), take(f"{core}xmp2"), self.tie("ntap", well))
                + [(self.transistor(take(f"{core}xmu2")), True), (self.tie("ntap", well), False)])
        capacitors = [[self.tank_capacitor(take(f"{core}{leaf}"), "bottom") for leaf in leaves]
                      for _row, _flip, _west, leaves, _east in sides]

        # pairs in the middle row, each centred under its capacitors
        x = cursor + reach
        centres = []
        for index, group in enumerate((nmos, pmos)):
            size = width([macro for macro, _flip in group])
            cap_width = capacitors[0][index].extent.width()
            x += max(0, (cap_width - size) // 2)
            centres.append(x + size // 2)
            for macro, flip in group:
                middle.add(macro, left=x, flip=flip)
                x += macro.extent.width() + 600
            x += WELL_GAP - 600

        for (row, flip, west, _leaves, east), macros in zip(sides, capacitors):
            x = cursor + reach - 600
            for macro in reversed(west):
                x -= macro.extent.width()
                row.add(macro, left=x, flip=flip)
                x -= 600
            x = cursor + reach
            for index, (macro, centre) in enumerate(zip(macros, centres)):
                left = max(x, centre - macro.extent.width() // 2)
                row.add(macro, left=left, flip=flip)
                x = left + macro.extent.width() + 600
                if index == 0:
                    x += BANK_GAP - 600
                    row.add(varactor[row is tankn_row], left=x, flip=flip)
                    x += varactor[0].extent.width() + BANK_GAP
            for macro in east:
                row.add(macro, left=x, flip=flip)
                x += macro.extent.width() + 600
        for row in (tankp_row, middle, tankn_row):
            row.items.sort(key=lambda item: item.left)
        return placed


# blocks in the rows above the strip, nearest first
ORDER = ["cap_bank", "varactor", "amplitude_loop", "gate_bias", "core", "tail_mirror"]
# The switches that hold the loops' supply rails in power-down go at the ends of the generic rows. Sorted
# in among their blocks' devices they moved every device after them and so every loop track, and the
# redrawn amplitude loop took 40 ns instead of 25 to recover from the band switch from code 3 to 4.
SUPPLY_SWITCHES = ("xamplitude.xmpf", "xamplitude.xmpa", "xbias.xmoh", "xbias.xmov", "xbias.xmoc", "xbias.xmom")


def place(blocks, router, name):
    if name != "vco_core":
        blocks.generic(router, blocks.devices, 60000)
        return
    placed = blocks.strip(router)
    width = max(item.left + item.macro.extent.width() for row in router.rows for item in row.items)
    order = {instance.name: ORDER.index(instance.ref) if instance.ref in ORDER else len(ORDER)
             for instance in blocks.circuits[name].instances}
    rest = [d for d in blocks.devices if d.path not in placed]
    blocks.generic(router, rest, width, key=lambda d: (d.path in SUPPLY_SWITCHES, order[d.block], d.path))


def centre_strip(router):
    """Centres the strip's rows on the bias rows, which the router centres on x = 0."""
    rows = [row for row in router.rows if not row.centre]
    left = min(item.left for row in rows for item in row.items)
    right = max(item.left + item.macro.extent.width() for row in rows for item in row.items)
    shift = -(left + right) // 2
    for row in rows:
        for item in row.items:
            item.left += shift


def pads(router, ports):
    """Coil terminals: each tank line runs on to a square of TopMetal2 at the west edge, labelled."""
    left = min(span[0] for span in router.line_span.values()) - 1000
    for net in TANK:
        if net not in ports:
            continue
        start, _end, y = router.line_span[net]
        router.shape("TopMetal2", box(left, y - TM2_WIDTH // 2, start + TM2_WIDTH, y + TM2_WIDTH // 2))
        area = box(left - PAD, y - PAD // 2, left, y + PAD // 2)
        router.shape("TopMetal2", area)
        router.label("TopMetal2", net, area)


def build(cell_name, circuits_folder, output):
    circuits = read_circuits(circuits_folder)
    ports, devices = flatten(circuits, cell_name)
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    kit = Kit(layout)
    blocks = Blocks(kit, devices, circuits)
    strip = cell_name == "vco_core"
    router = Router(layout, top, kit, {net: POWER for net in ("vdd", "vss")},
                    clear={net: GATE_ROOM for net in GATES}, lines={"tankp": 0, "tankn": 2} if strip else {},
                    equal=[(1, 2)] if strip else [])
    place(blocks, router, cell_name)
    if strip:
        centre_strip(router)
    router.build(ports)
    if strip:
        pads(router, ports)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    extent = top.bbox()
    print(f"{cell_name}: {len(devices)} devices, {extent.width() / 1000:.1f} x {extent.height() / 1000:.1f} um")
    if blocks.bent:
        shortfall = [1 - ((bends + 1) * stripe + bends * KIT_BEND) / length for _path, length, stripe, bends
                     in blocks.bent if bends]
        if shortfall:
            print(f"rppd: {len(shortfall)} bent for Magic's length ({MAGIC_BEND} nm a bend); the kit's model "
                  f"reads them {100 * min(shortfall):.1f} to {100 * max(shortfall):.1f}% shorter")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cell", default="vco_core")
    parser.add_argument("--circuits", default=str(HERE.parent / "circuits"))
    parser.add_argument("--output", type=Path, default=HERE.parent / "build" / "gds" / "vco_core.gds")
    arguments = parser.parse_args()
    build(arguments.cell, arguments.circuits, arguments.output)


if __name__ == "__main__":
    main()
