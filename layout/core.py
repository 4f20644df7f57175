#!/usr/bin/env python3
"""Core layout"""

import argparse
import math
from pathlib import Path

import gdstk

# layers
NWELL = (64, 20)
RPM, PSDM = (86, 20), (94, 20)
M1, VIA1, M2, VIA2, M3, VIA3, M4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
TEXT = {M1: 5, M2: 5, M3: 5}
PIN = {M1: 16, M2: 16, M3: 16}

# wiring rules, um
STUB = 0.14
M3_STUB = 0.3
TRACK = 0.14
TRACK_PITCH = 0.6
SPINE = 0.4
SPINE_PITCH = 1.0
CHANNEL_TOP = 0.5
CHANNEL_STRIP = 1.0
GAP = 0.6

# placement, um
SELECTOR_PITCH = 5.6
UNIT_PITCH = 6.5
CR_PITCH = 10.0
CR_START = 10.5
SLICE_START = 4.5
# the comparators leave a corridor at the axis for the spines of their own nets
COMPARATOR_START = 14.0


def pairs(*stems):
    return [(tuple(f"{left}{k}" for k in (14, 15)), tuple(f"{right}{k}" for k in (14, 15))) for left, right in stems]


# Pairs whose halves must load both sides of a comparator alike, listed from the inside of a
# nest out, each level holding the same half of both comparators, with the net that may lie
# between the halves. The comparators' middle nets (the tail between the drains, PHI_C between
# the gates) move both halves alike.
NESTS = [
    ((), pairs(("RP", "RN")) + [(("HOLDN",), ("HOLDP",))]),
    (("tail14", "tail15", "PHI_C"), pairs(("xa", "xb"), ("outn", "outp"), ("set", "rst"), ("qm2", "qm1"))
     + [(("DB13", "DB14"), ("D13", "D14"))]),
]
COMPARATOR_NEST = {name for lefts, rights in NESTS[1][1] for name in lefts + rights}
# interleaved halves, which share one span
SHARED_SPANS = ("xa", "xb", "RP", "RN", "HOLDP", "HOLDN")
# Extra track length in the drains' channel, in um, towards the axis (positive) or away from it.
# It gives xa the coupling that xb has to the supply tracks below it, and outp what outn has to
# its neighbours, both read from Magic's extraction (0.09 fF a um).
TRIMS = {"xa": 4.8, "outp": -4.0}
PARTNERS = {}
MIDDLES = {}
for middle, levels in NESTS:
    for lefts, rights in levels:
        for left, right in zip(lefts, rights):
            PARTNERS[left], PARTNERS[right] = right, left
    for net in middle:
        MIDDLES[net] = [[name for name in lefts + rights if net == "PHI_C" or name.endswith(net[-2:])]
                        for lefts, rights in levels]
COMPARATOR_ROWS = ("comparators",)
# The switch S phases run down the axis, between the two slices' samplers.
# The reference nets run beside them from their samplers and capacitors to their comparator.
CENTRE_SPINES = {"PHI_S": 0.7, "PHI_SB": -0.7, "RP15": 2.2, "RN15": 3.9, "RP14": -2.2, "RN14": -3.9}
# Shield spines of the two hold nets keep the switch phases off the reference spines. A differential
# step of the hold nodes must not reach a reference, so each reference lies between one spine of
# each hold net. The near one (0.3 um) is the net that the comparator's own channel does not couple
# to it, the far one (0.6 um) the net that it does, which balances the 3 fF of that channel.
SHIELDS = [("HOLDP", 1.5, "RP15"), ("HOLDN", 3.2, "RP15"), ("HOLDN", 3.2, "RN15"), ("HOLDP", 4.9, "RN15"),
           ("HOLDP", -1.5, "RP14"), ("HOLDN", -3.2, "RP14"), ("HOLDN", -3.2, "RN14"), ("HOLDP", -4.9, "RN14")]
CORRIDOR_START = 5.8


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


class Layout:
    def __init__(self, devices):
        self.top = gdstk.Cell("core")
        self.devices = devices
        self.labelled = set()

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, name, x0, y0, x1, y1):
        if name in self.labelled:
            return
        self.labelled.add(name)
        self.box((layer[0], PIN[layer]), x0, y0, x1, y1)
        self.top.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer[0], texttype=TEXT[layer]))

    def place(self, name, x, y, mirror=False, rotation=0.0):
        cell = self.devices[name]
        if mirror:
            rotation += math.pi
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation, x_reflection=mirror))


DEVICES = ("tgn", "tgp", "n2", "quad", "latchn", "p2", "p1", "p06", "p05", "unit", "cr")
SAMPLER_PORTS = ("IN", "OUT", "PHI", "PHIB", "VDD", "VSS")


def sampler_transistors():
    """Transistors of the reference sampler's netlist, as (instance, drain, gate, source, body, is pfet)."""
    found = []
    for line in Path("cells/ref_sampler.spice").read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and "fet" in words[5]:
            found.append((words[0], *words[1:5], "pfet" in words[5]))
    if not found:
        raise SystemExit("core: no transistor in cells/ref_sampler.spice")
    return found


def load_devices(folder):
    devices = {}
    for name in DEVICES + tuple(f"sampler_{transistor[0]}" for transistor in sampler_transistors()):
        path = Path(folder) / f"{name}.gds"
        if not path.exists():
            raise SystemExit(f"core: {path} is missing; layout/devices.tcl did not write it")
        cell = gdstk.read_gds(str(path)).top_level()[0]
        cell.name = f"core_{name}"
        devices[name] = cell
    return devices


def metal1_boxes(cell):
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == M1:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((x0, y0, x1, y1))
    return boxes


def mos_terminals(cell):
    """Gate pad, the two diffusion stripes and the ring's metal of a one-finger device."""
    boxes = metal1_boxes(cell)
    ring = min(boxes, key=lambda b: b[0])
    rest = [b for b in boxes if b is not ring]
    gate = max(rest, key=lambda b: b[1])
    source, drain = sorted((b for b in rest if b is not gate), key=lambda b: b[0])
    return {"g": gate, "s": source, "d": drain, "b": ring}


class Pin:
    """A terminal that leaves its row straight up or down to a track."""

    def __init__(self, net, x, y, way, start="gate"):
        self.net, self.x, self.y, self.way, self.start = net, snap(x), snap(y), way, start


class Row:
    def __init__(self, name):
        self.name = name
        self.items = []
        self.height = 0.0
        self.y = 0.0
        self.nwell = []
        self.corridors = []
        self.spines = {}
        self.implant = None

    def add(self, item):
        self.items.append(item)
        self.height = max(self.height, item.height)


class Mos:
    """A kit transistor from the generated devices, gates leaving up."""

    def __init__(self, layout, kind, x, nets, mirror=False):
        self.layout, self.kind, self.x, self.nets, self.mirror = layout, kind, snap(x), nets, mirror
        (x0, y0), (x1, y1) = layout.devices[kind].bounding_box()
        self.width, self.height = x1 - x0, y1 - y0
        self.terminals = mos_terminals(layout.devices[kind])

    def absolute(self, box, y):
        x0, y0, x1, y1 = box
        if self.mirror:
            x0, x1 = -x1, -x0
        return (self.x + x0, y + y0, self.x + x1, y + y1)

    def draw(self, y):
        self.layout.place(self.kind, self.x, y, self.mirror)

        # select lines end on their gate pads, grown to the minimum metal1 area
        net = self.nets["g"]
        if net.startswith("SEL"):
            x0, y0, x1, y1 = self.absolute(self.terminals["g"], y)
            self.layout.box(M1, x0, y0, x1, y1 + 0.2)
            self.layout.label(M1, net, x0, y0, x1, y1 + 0.2)

    def pins(self, y):
        pins = []
        for terminal, net in self.nets.items():
            x0, y0, x1, y1 = self.absolute(self.terminals[terminal], y)
            if terminal != "g":
                pins.append(Pin(net, (x0 + x1) / 2, y0 + 0.1, "down"))
            elif not net.startswith("SEL"):
                pins.append(Pin(net, (x0 + x1) / 2, y1 - 0.1, "up"))
        return pins


class LadderUnit:
    """One ladder unit, parallel res_high_po strips turned upright with their ends joined."""

    bar = (1.6, 2.27)

    def __init__(self, layout, x, dummy=False):
        self.layout, self.x, self.dummy = layout, snap(x), dummy
        (x0, y0), (x1, y1) = layout.devices["unit"].bounding_box()
        self.height, self.width = x1 - x0, y1 - y0
        self.reach = x1 - 0.22
        self.band = (self.reach - 1.3, self.reach - 0.3)

    def draw(self, y):
        self.layout.place("unit", self.x, y, rotation=math.pi / 2)
        inner, outer = self.bar
        for sign in (1, -1):
            self.layout.box(M1, self.x + sign * inner, y - self.reach, self.x + sign * outer, y + self.reach)
        if self.dummy:
            self.layout.box(M1, self.x - outer, y + self.band[0], self.x + outer, y + self.band[1])

    def pins(self, y):
        if self.dummy:
            return [Pin("VSS", self.x, y + sum(self.band) / 2, "up", start="bridge")]
        return []


class Bridge:
    """A ladder tap on metal1 across two units' ends, or from an end unit into the gap beside it."""

    height = 0.0

    def __init__(self, layout, unit, x0, x1, x, net):
        self.layout, self.x0, self.x1, self.x, self.net = layout, snap(x0), snap(x1), snap(x), net
        self.band = unit.band
        self.width = abs(self.x1 - self.x0)

    def draw(self, y):
        self.layout.box(M1, self.x0, y + self.band[0], self.x1, y + self.band[1])

    def pins(self, y):
        return [Pin(self.net, self.x, y + sum(self.band) / 2, "up", start="bridge")]


class Capacitor:
    """CR, a kit MIM, with both plates brought up on metal3."""

    height = 10.0
    width = 8.2

    def __init__(self, layout, x, top, bottom, mirror=False):
        self.layout, self.x, self.top, self.bottom, self.mirror = layout, snap(x), top, bottom, mirror
        self.sign = -1 if mirror else 1
        cell = layout.devices["cr"]
        (_, _), (self.right, self.upper) = cell.bounding_box()
        # the top plate's metal4 is the metal4 shape over the capacitor's middle
        plates = [p.bounding_box() for p in cell.get_polygons() if (p.layer, p.datatype) == M4]
        self.plate_top = max(y1 for (x0, _), (x1, y1) in plates if x0 < 0 < x1)
        # top plate's metal3 landing, clear of the bottom plate (1.2 um) and of capm (1.34 um)
        self.landing = self.upper + 1.4

    def draw(self, y):
        self.layout.place("cr", self.x, y, self.mirror)
        self.layout.box(M4, self.x - 0.3, y + self.plate_top - 0.455, self.x + 0.3, y + self.landing + 0.3)
        self.layout.square(VIA3, self.x, y + self.landing, 0.2)
        self.layout.square(M3, self.x, y + self.landing, 0.4)

    def pins(self, y):
        return [Pin(self.bottom, self.x + self.sign * (self.right - 0.28), y + self.upper - 0.05, "up", start="m3"),
                Pin(self.top, self.x, y + self.landing, "up", start="m3")]


def selector_row(layout, side, row):
    """Switch S and tap selector of each slice, slice 15 right and slice 14 mirrored left."""
    for k, sign in ((15, 1), (14, -1)):
        end = sampler_row(layout, row, side, k, sign, SLICE_START + 1.0)
        for bit in range(11):
            tap = f"T{side}{4 * (k - 8) + bit - 5}"
            x = sign * (end + 1.6 + bit * SELECTOR_PITCH)
            out = f"S{side}{k}"
            row.add(Mos(layout, "tgn", x, {"g": f"SEL{side}_{k}_{bit}", "s": tap, "d": out, "b": "VSS"}, sign < 0))
            row.add(Mos(layout, "tgp", x + sign * 2.9, {"g": f"SEL{side}B_{k}_{bit}", "s": tap, "d": out, "b": "VDD"}, sign < 0))


def sampler_row(layout, row, side, k, sign, start):
    """Switch S of one slice, its transistors side by side in netlist order."""
    nets = dict(zip(SAMPLER_PORTS, (f"S{side}{k}", f"R{side}{k}", "PHI_S", "PHI_SB", "VDD", "VSS")))
    x, last = start, True
    for instance, drain, gate, source, body, pfet in sampler_transistors():
        kind = f"sampler_{instance}"
        (x0, _), (x1, _) = layout.devices[kind].bounding_box()
        # separate wells must stand 1.27 um apart
        x += 1.4 if pfet and last else GAP
        terminals = {"g": nets[gate], "s": nets[source], "d": nets[drain], "b": nets[body]}
        row.add(Mos(layout, kind, sign * (x + (x1 - x0) / 2), terminals, sign < 0))
        x += x1 - x0
        last = pfet
    return x


def ladder_row(layout, side, row):
    """Fourteen units from T33 to T19 in a line, with a shorted dummy at each end."""
    count = 16
    xs = [(index - (count - 1) / 2) * UNIT_PITCH for index in range(count)]
    inner, outer = LadderUnit.bar
    units = [LadderUnit(layout, x, dummy=index in (0, count - 1)) for index, x in enumerate(xs)]
    for unit in units:
        row.add(unit)
    row.implant = (xs[0] - 2.6, xs[-1] + 2.6, units[0].height / 2)

    # string ends, taken into the gaps beside the dummies
    row.add(Bridge(layout, units[0], xs[1] - outer - 0.75, xs[1] - inner, xs[1] - outer - 0.45, f"T{side}33"))
    row.add(Bridge(layout, units[0], xs[-2] + inner, xs[-2] + outer + 0.75, xs[-2] + outer + 0.45, f"T{side}19"))

    # tap T(33 - gap) between units gap and gap + 1
    for gap in range(1, count - 2):
        x0, x1 = xs[gap] + inner, xs[gap + 1] - inner
        row.add(Bridge(layout, units[0], x0, x1, (x0 + x1) / 2, f"T{side}{33 - gap}"))


def capacitor_row(layout, side, row):
    """CR of slices 14 and 15 between two shorted dummies."""
    for sign, k in ((1, 15), (-1, 14)):
        row.add(Capacitor(layout, sign * CR_START, f"R{side}{k}", "VSS", sign < 0))
        row.add(Capacitor(layout, sign * (CR_START + CR_PITCH), "VSS", "VSS", sign < 0))


def packed(layout, row, kinds_and_nets, k, sign, start):
    """Place devices side by side from the axis outwards, neighbouring pfets in one well."""
    x, well, flip = start, None, False
    for kind, nets in kinds_and_nets:
        if kind == "mirror":
            flip = not flip
            continue
        if kind == "corridor":
            if well:
                row.nwell.append(sorted((sign * well[0], sign * well[1])))
                well = None
            width, names = nets
            row.corridors.append((x + 0.4, x + width - 0.4))

            # named spines stand evenly about the middle of the space between the devices
            middle = x + (width - GAP) / 2
            for index, net in enumerate(names):
                name = net if net.isupper() else f"{net}{k}"
                row.spines[name] = snap(sign * (middle + (index - (len(names) - 1) / 2) * SPINE_PITCH))
            x += width
            continue
        width = layout.devices[kind].bounding_box()[1][0] - layout.devices[kind].bounding_box()[0][0]
        named = {terminal: net if net.isupper() else f"{net}{k}" for terminal, net in nets.items()}
        row.add(Mos(layout, kind, sign * (x + width / 2), named, (sign < 0) != flip))
        if kind.startswith("p"):
            well = (well[0] if well else x, x + width)
        elif well:
            row.nwell.append(sorted((sign * well[0], sign * well[1])))
            well = None
        x += width + GAP
    if well:
        row.nwell.append(sorted((sign * well[0], sign * well[1])))
    return x


def comparator_rows(layout, row):
    """Comparators 15 (right) and 14 (mirrored left), each in one row from its input quad to its SR latch.

    One row keeps every drain node of the comparator on the channel below it and every gate on the
    channel above, so its fast nodes need no spine across other rows. Beyond the quad the row is
    its own mirror image about the corridor of the outputs' spines, device for device."""
    for k, sign in ((15, 1), (14, -1)):
        q, qb = f"D{k - 1}", f"DB{k - 1}"

        # input quad as a common centroid ABCD TT DCBA, each input device split in two halves
        a = ("quad", {"g": "HOLDP", "s": "tail", "d": "xa", "b": "VSS"})
        b = ("quad", {"g": f"RN{k}", "s": "tail", "d": "xa", "b": "VSS"})
        c = ("quad", {"g": "HOLDN", "s": "tail", "d": "xb", "b": "VSS"})
        d = ("quad", {"g": f"RP{k}", "s": "tail", "d": "xb", "b": "VSS"})
        t = ("n2", {"g": "PHI_C", "s": "VSS", "d": "tail", "b": "VSS"})
        packed(layout, row, [
            a, b, c, d, t, t, d, c, b, a,
            ("p05", {"g": "PHI_C", "s": "VDD", "d": "xa", "b": "VDD"}),
            ("p05", {"g": "PHI_C", "s": "VDD", "d": "xb", "b": "VDD"}),

            # SR latch, output inverters and regenerative pair, mirrored about the outputs' corridor
            # Each latch pull-up is two fingers side by side, so the row keeps its height.
            ("p2", {"g": q, "s": "qm2", "d": qb, "b": "VDD"}),
            ("p2", {"g": q, "s": "qm2", "d": qb, "b": "VDD"}),
            ("p2", {"g": "set", "s": "VDD", "d": "qm2", "b": "VDD"}),
            ("p2", {"g": "set", "s": "VDD", "d": "qm2", "b": "VDD"}),
            ("n2", {"g": q, "s": "VSS", "d": qb, "b": "VSS"}),
            ("n2", {"g": "set", "s": "VSS", "d": qb, "b": "VSS"}),
            ("corridor", (2.0, [q, "set"])),
            ("n2", {"g": "outn", "s": "VSS", "d": "set", "b": "VSS"}),
            ("p2", {"g": "outn", "s": "VDD", "d": "set", "b": "VDD"}),
            ("p06", {"g": "PHI_C", "s": "VDD", "d": "outn", "b": "VDD"}),
            ("p1", {"g": "outp", "s": "VDD", "d": "outn", "b": "VDD"}),
            ("latchn", {"g": "outp", "s": "xa", "d": "outn", "b": "VSS"}),
            ("corridor", (2.0, ["outn", "outp"])),
            # the reset side's devices are drawn mirrored, so that its contacts face the corridor too
            ("mirror", None),
            ("latchn", {"g": "outn", "s": "xb", "d": "outp", "b": "VSS"}),
            ("p1", {"g": "outn", "s": "VDD", "d": "outp", "b": "VDD"}),
            ("p06", {"g": "PHI_C", "s": "VDD", "d": "outp", "b": "VDD"}),
            ("p2", {"g": "outp", "s": "VDD", "d": "rst", "b": "VDD"}),
            ("n2", {"g": "outp", "s": "VSS", "d": "rst", "b": "VSS"}),
            ("corridor", (2.0, ["rst", qb])),
            ("n2", {"g": "rst", "s": "VSS", "d": q, "b": "VSS"}),
            ("n2", {"g": qb, "s": "VSS", "d": q, "b": "VSS"}),
            ("p2", {"g": "rst", "s": "VDD", "d": "qm1", "b": "VDD"}),
            ("p2", {"g": "rst", "s": "VDD", "d": "qm1", "b": "VDD"}),
            ("p2", {"g": qb, "s": "qm1", "d": q, "b": "VDD"}),
            ("p2", {"g": qb, "s": "qm1", "d": q, "b": "VDD"}),
        ], k, sign, COMPARATOR_START)


class Channel:
    def __init__(self, name):
        self.name = name
        self.nets = []
        self.lanes = {}
        self.count = 0
        self.top = 0.0
        self.height = 0.0

    def arrange(self, spans, ranks):
        """Pack tracks: nets that do not overlap share a track, and the halves of a pair lie alike.

        Nets reached only from the row above lie at the top, those reached only from the row
        below at the bottom, so that every stub is short. Mirrored halves that stand apart share
        one track. Interleaved halves lie mirrored about a middle track, so that each has the nets
        of its own side as neighbours at the same distances."""
        bundles = []
        for middle, nest in NESTS:
            shared, split = [], []
            for lefts, rights in nest:
                left = tuple(net for net in lefts if net in self.nets)
                right = tuple(net for net in rights if net in self.nets)
                if not (left and right):
                    continue
                if all(spans[a][1] + 0.4 < spans[b][0] or spans[b][1] + 0.4 < spans[a][0]
                       for a in left + right for b in left + right if a < b):
                    shared.append((left + right,))
                else:
                    split.append((left, right))
            if not (shared or split):
                continue
            names = [net for group in shared for net in group[0]] + [net for left, right in split for net in left + right]
            centre = tuple(net for net in middle if net in self.nets)
            if not middle:
                bundles.append([left for left, _ in reversed(split)] + [()] + [right for _, right in split])
                continue

            # The innermost interleaved level lies about the middle track beyond the shared tracks, with
            # empty tracks about PHI_C. Any other interleaved level crosses over between them, where
            # the stubs of both sides pass it alike.
            below = min(ranks[net] for net in names) == 0
            inner = [split[0][0], *[()] * (not below), centre, *[()] * (not below), split[0][1]] if split else []
            crossing = [group for left, right in split[1:] for group in ((), left, (), right)]
            if below:
                bundles.append([group[0] for group in shared] + crossing + ([(), *inner, ()] if inner else []))
            else:
                bundles.append(inner + crossing + [group[0] for group in reversed(shared)])

        for net in self.nets:
            if any(net in group for bundle in bundles for group in bundle):
                continue
            bundles.append([(net,)])

        # spans and ranks of the bundles
        ranked = []
        for bundle in bundles:
            names = [name for group in bundle for name in group]
            low = min(spans[name][0] for name in names)
            high = max(spans[name][1] for name in names)
            ranked.append((min(ranks[name] for name in names), low, high, bundle))

        lanes = []
        for rank, low, high, group in sorted(ranked, key=lambda bundle: bundle[:2]):
            for lane in lanes:
                if lane["rank"] == rank and lane["size"] == len(group) and all(
                        low > other_high + 1.0 or high < other_low - 1.0 for other_low, other_high in lane["spans"]):
                    break
            else:
                lane = {"rank": rank, "size": len(group), "spans": [], "nets": []}
                lanes.append(lane)
            lane["spans"].append((low, high))
            lane["nets"].append(group)

        # the comparators' nest lies next to their row, above it and below it alike
        def order(lane):
            nested = any(name in COMPARATOR_NEST for group in lane["nets"] for names in group for name in names)
            return (lane["rank"], (-1 if lane["rank"] == 0 else 1) if nested else 0)

        index = 0
        for lane in sorted(lanes, key=order):
            for group in lane["nets"]:
                for offset, names in enumerate(group):
                    for net in names:
                        self.lanes[net] = index + offset
            index += lane["size"]
        self.count = index

    def track(self, net):
        return snap(self.top - CHANNEL_TOP - TRACK_PITCH * (self.lanes[net] + 0.5))

    @property
    def strip(self):
        return snap(self.top - self.height + CHANNEL_STRIP / 2)


def build(devices):
    layout = Layout(devices)
    rows = {name: Row(name) for name in ("P selectors", "P ladder", "P capacitors", "comparators",
                                         "N selectors", "N ladder", "N capacitors")}
    selector_row(layout, "P", rows["P selectors"])
    ladder_row(layout, "P", rows["P ladder"])
    capacitor_row(layout, "P", rows["P capacitors"])
    comparator_rows(layout, rows["comparators"])
    selector_row(layout, "N", rows["N selectors"])
    ladder_row(layout, "N", rows["N ladder"])
    capacitor_row(layout, "N", rows["N capacitors"])

    # floorplan, top to bottom: a channel above every row
    order = list(rows.values())
    channels = [Channel(f"above {row.name}") for row in order]

    # the channel that each pin reaches
    pins = []
    for index, row in enumerate(order):
        for item in row.items:
            for pin in item.pins(0.0):
                if pin.way == "down" and index + 1 == len(order):
                    raise ValueError(f"{row.name}: pin {pin.net} leaves the bottom row downwards")
                pin.channel = channels[index] if pin.way == "up" else channels[index + 1]
                if pin.net not in pin.channel.nets:
                    pin.channel.nets.append(pin.net)
                pins.append(pin)
    reach = {}
    for pin in pins:
        reach.setdefault(pin.net, []).append(pin)

    spines = place_spines(order, channels, pins, reach)

    # track spans, each pair as long as its longer half
    def own(channel, names):
        return [p.x for name in names for p in reach[name] if p.channel is channel] + \
            [x for name in names for x in spines.get(name, [])]

    def span(channel, net, trimmed=True):
        xs = own(channel, [net])
        partner = PARTNERS.get(net)
        if partner in channel.nets:
            others = own(channel, [partner])
            if net.rstrip("0123456789") in SHARED_SPANS:
                # interleaved halves share one span, and the drains reach past the regenerative pair
                xs += others
                if net.startswith("x"):
                    xs += own(channel, [name for name in (f"outn{net[-2:]}", f"outp{net[-2:]}") if name in channel.nets])
            else:
                # mirrored halves get the longer half's length, grown away from each other
                grow = max(others) - min(others) - (max(xs) - min(xs))
                if grow > 0:
                    outward = 1 if sum(xs) / len(xs) > sum(others) / len(others) else -1
                    xs.append(max(xs) + grow if outward > 0 else min(xs) - grow)

        # a trimmed half runs on by its trim in the drains' channel, towards the axis or away from it
        trim = TRIMS.get(net.rstrip("0123456789"), 0.0)
        if trimmed and trim and f"tail{net[-2:]}" in channel.nets:
            inward = (trim > 0) == (sum(xs) > 0)
            xs.append(min(xs) - abs(trim) if inward else max(xs) + abs(trim))

        # a nest's middle net runs as far as the innermost halves that it separates
        for level in MIDDLES.get(net, []):
            inner = [name for name in level if name in channel.nets]
            if inner:
                xs += [x for name in inner for x in span(channel, name, trimmed=False)]
                break
        return (min(xs) - 0.25, max(xs) + 0.25)

    # tracks and vertical positions
    y = 0.0
    for channel, row in zip(channels, order):
        spans = {net: span(channel, net) for net in channel.nets}
        ways = {net: {p.way for p in reach[net] if p.channel is channel} for net in channel.nets}
        ranks = {net: 1 if len(way) > 1 else 0 if way == {"down"} else 2 for net, way in ways.items()}
        channel.arrange(spans, ranks)
        channel.top = y
        channel.height = CHANNEL_TOP + TRACK_PITCH * channel.count + CHANNEL_STRIP
        y -= channel.height
        row.y = snap(y - row.height / 2)
        y -= row.height

    # devices and their pins
    pins = []
    for index, row in enumerate(order):
        for item in row.items:
            item.draw(row.y)
            for pin in item.pins(row.y):
                pin.channel = channels[index] if pin.way == "up" else channels[index + 1]
                pins.append(pin)
        for x0, x1 in row.nwell:
            layout.box(NWELL, x0, row.y - row.height / 2, x1, row.y + row.height / 2)
        if row.implant:
            # one implant and marker over the whole string, so no spacing rule applies between units
            x0, x1, half = row.implant
            layout.box(RPM, x0, row.y - half, x1, row.y + half)
            layout.box(PSDM, x0 + 0.09, row.y - half + 0.09, x1 - 0.09, row.y + half - 0.09)

    # stubs from each pin to its track
    for pin in pins:
        y = pin.channel.track(pin.net)

        # A half of a pair, and a nest's middle net, reach across the far half's track too, so that
        # the stubs on both sides of a nest have the same length and cross the same tracks.
        end = y
        others = [PARTNERS.get(pin.net)]
        for level in MIDDLES.get(pin.net, []):
            if any(name in pin.channel.lanes for name in level):
                others += level
                break
        others = [pin.channel.track(name) for name in others if name in pin.channel.lanes]
        if others:
            end = min(y, min(others) - 0.2) if pin.way == "down" else max(y, max(others))

        if pin.way == "down":
            layout.box(M1, pin.x - STUB / 2, pin.y, pin.x + STUB / 2, end)
            layout.box(M1, pin.x - 0.13, y - 0.16, pin.x + 0.13, y + 0.16)
            layout.square(VIA1, pin.x, y, 0.15)
            layout.box(M2, pin.x - 0.2, y - 0.16, pin.x + 0.2, y + 0.16)
            continue
        if pin.start == "gate":
            stack = pin.channel.strip
            layout.box(M1, pin.x - STUB / 2, pin.y, pin.x + STUB / 2, stack)
        else:
            stack = pin.y
        if pin.start in ("gate", "bridge"):
            layout.square(M1, pin.x, stack, 0.32)
            layout.square(VIA1, pin.x, stack, 0.15)
            layout.square(M2, pin.x, stack, 0.37)
            layout.square(VIA2, pin.x, stack, 0.2)
            layout.square(M3, pin.x, stack, 0.4)
        layout.box(M3, pin.x - M3_STUB / 2, stack - 0.2, pin.x + M3_STUB / 2, end + 0.2)
        layout.square(VIA2, pin.x, y, 0.2)
        layout.square(M3, pin.x, y, 0.4)
        layout.box(M2, pin.x - 0.2, y - 0.185, pin.x + 0.2, y + 0.185)

    # tracks, with each port's label
    for channel in channels:
        for net in channel.nets:
            y = channel.track(net)
            low, high = span(channel, net)
            layout.box(M2, low, y - TRACK / 2, high, y + TRACK / 2)
            if net.isupper() and not net.startswith(("RP", "RN", "SP", "SN")):
                layout.label(M2, net, low, y - TRACK / 2, low + 0.5, y + TRACK / 2)

    # spines
    for net, xs in spines.items():
        ys = [channel.track(net) for channel in channels if net in channel.nets]
        for x in xs:
            layout.box(M3, x - SPINE / 2, min(ys) - 0.2, x + SPINE / 2, max(ys) + 0.2)
            for y in ys:
                layout.square(VIA2, x, y, 0.2)
                layout.box(M2, x - 0.2, y - 0.185, x + 0.2, y + 0.185)

    # shields as long as the reference spines that they guard, and reaching their own net's track
    for net, x, guarded in SHIELDS:
        ys = [channel.track(name) for channel in channels if guarded in channel.nets
              for name in (guarded, net) if name in channel.nets]
        layout.box(M3, x - SPINE / 2, min(ys) - 0.2, x + SPINE / 2, max(ys) + 0.2)
    return layout


def place_spines(order, channels, pins, reach):
    """Spines for nets that reach more than one channel, each just beyond the rows it passes."""
    spines = {net: [x] for net, x in CENTRE_SPINES.items()}
    for net, x, _ in SHIELDS:
        # a shield between two references is listed for each of them, and drawn once
        if x not in spines.setdefault(net, []):
            spines[net].append(x)
    fixed = {net: x for row in order for net, x in row.spines.items()}
    for side in (1, -1):
        wanted = []
        for net, group in reach.items():
            reached = sorted({channels.index(pin.channel) for pin in group})
            if len(reached) < 2 or not any(pin.x * side > 0 for pin in group) or net in CENTRE_SPINES or net in fixed:
                continue
            rows_passed = order[reached[0]:reached[-1] + 1]
            passed = [item for row in rows_passed for item in row.items]
            outer = 1.5 + max(side * item.x + item.width / 2 for item in passed)
            corridors = [(outer, math.inf)]
            if all(row.name in COMPARATOR_ROWS for row in rows_passed[:-1]):
                # a comparator's own net takes the nearest corridor between its devices
                middle = sum(abs(pin.x) for pin in group) / len(group)
                gaps = [(CORRIDOR_START, COMPARATOR_START - 0.5)] + [gap for row in rows_passed[:-1] for gap in row.corridors]
                corridors = sorted(gaps, key=lambda gap: abs((gap[0] + gap[1]) / 2 - middle)) + corridors
            wanted.append((corridors, spine_order(net), net, reached[0], reached[-1]))

        # metal3 stubs rising into a channel block it there
        placed = [(side * pin.x, channels.index(pin.channel), channels.index(pin.channel)) for pin in pins
                  if pin.way == "up" and side * pin.x > 0]
        placed += [(side * x, 0, len(channels)) for x in (*CENTRE_SPINES.values(), *(x for _, x, _ in SHIELDS))
                   if side * x > 0]
        for net, x in fixed.items():
            if side * x > 0:
                reached = sorted({channels.index(pin.channel) for pin in reach[net]})
                placed.append((side * x, reached[0], reached[-1]))
                spines[net] = [x]
        for corridors, _, net, first, last in sorted(wanted, key=lambda entry: (entry[0][0][0], entry[1])):
            for low, high in corridors:
                x = low
                while True:
                    blocking = [other + SPINE_PITCH for other, top, bottom in placed
                                if abs(other - x) < SPINE_PITCH and top <= last and first <= bottom]
                    if not blocking:
                        break
                    x = max(blocking)
                if x <= high:
                    break
            placed.append((x, first, last))
            spines.setdefault(net, []).append(side * x)
    return spines


def spine_order(net):
    """Shared nets first, then each slice's nets in the same order on both sides."""
    shared = ("VDD", "VSS", "PHI_C", "PHI_S", "PHI_SB", "HOLDP", "HOLDN")
    if net in shared:
        return (0, shared.index(net), "")
    stem = net.rstrip("0123456789")
    if stem in ("D", "DB"):
        return (1, 0, stem)
    return (2, 0, stem)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--devices", type=Path, default=Path("build/layout/devices"))
    parser.add_argument("output", type=Path)
    args = parser.parse_args()

    print(f"core: reading devices from {args.devices}")
    devices = load_devices(args.devices)
    layout = build(devices)
    library = gdstk.Library("core", unit=1e-6, precision=1e-9)
    library.add(layout.top, *layout.top.dependencies(True))
    args.output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(args.output))
    (x0, y0), (x1, y1) = layout.top.bounding_box()
    print(f"core: wrote {args.output}, {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(layout.labelled)} labels")


if __name__ == "__main__":
    main()
