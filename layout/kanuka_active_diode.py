import argparse
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
TOP = "kanuka_active_diode"
PORTS = "sense other vout vdd vss ibias ready hold gate".split()

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "poly_resistor": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "met1_label": (68, 5), "via2": (69, 44), "met3": (70, 20), "met3_label": (70, 5), "met3_pin": (70, 16),
    "nplus": (93, 44), "pplus": (94, 20), "npc": (95, 20), "rpm": (86, 20), "thick_oxide": (75, 20),
    "tip_implant": (125, 20),
}

# lengths in nanometres on the 5 nm grid
STRIP = 340  # source or drain strip between gates: a 170 licon and 85 to each gate
GAP = 600  # between diffusions of different devices
DUMMY_GAP = 400  # an island dummy stands this close to its array, so its gate keeps nearly the array's pitch
HEAD = (240, 610)  # gate contact band beyond the diffusion's channel side
END = 200  # poly past the diffusion on the far side
SUPPLY_GAP = 1100  # tallest diffusion to the tap on the supply side, room for dummy gate contacts
CHANNEL_GAP = 500  # gate contacts to the tap on the channel side
TAP = 340
TRACK = 260  # met1 tracks in the channels
PITCH = 460  # tracks: 260 wide, 200 apart
RISER = 400  # met3 between channels
BUS = 3000  # met3 supply buses at the cell's sides
SPACING = {"li": 170, "met1": 140, "met2": 140, "met3": 300}

CELL = gdstk.Cell(TOP)
SHAPES = {layer: [] for layer in SPACING}
DUMMIES = []


def require(condition, message):
    if not condition:
        raise SystemExit(f"kanuka_active_diode.py: {message}")


def box(layer, x0, y0, x1, y1, net=None):
    x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
    require(x0 < x1 and y0 < y1 and all(v % 5 == 0 for v in (x0, y0, x1, y1)), f"{layer} box {x0} {y0} {x1} {y1} is off the grid")
    number, datatype = LAYER[layer]
    CELL.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))
    if layer in SHAPES:
        require(net is not None, f"{layer} box {x0} {y0} {x1} {y1} has no net")
        SHAPES[layer].append((x0, y0, x1, y1, net))


def spread(low, high, size, space):
    """starts of as many cuts as fit between low and high, centred"""
    require(high - low >= size, f"no room for a cut between {low} and {high}")
    count = (high - low - size) // (size + space) + 1
    start = low + (high - low - count * size - (count - 1) * space) // 10 * 5
    return [start + i * (size + space) for i in range(count)]


def cuts(layer, x0, y0, x1, y1, size, space):
    for x in spread(x0, x1, size, space):
        for y in spread(y0, y1, size, space):
            box(layer, x, y, x + size, y + size)


def via1(x, y, net):
    box("via1", x - 75, y - 75, x + 75, y + 75)
    box("met1", x - 130, y - 160, x + 130, y + 160, net)
    box("met2", x - 130, y - 160, x + 130, y + 160, net)


def via_stack(x, y, net):
    """met1 up to met3 at one point"""
    via1(x, y, net)
    box("met2", x - 140, y - 185, x + 140, y + 185, net)
    box("via2", x - 100, y - 100, x + 100, y + 100)
    box("met3", x - 200, y - 185, x + 200, y + 185, net)


# transistor rows

class Row:
    """fingers side by side from x; line is the diffusion's edge on the channel side and facing is +1 when the
    channel lies above; strips and gates give the net of each strip and finger, "-" for a bare series node, and
    each gives every finger a gate contact of its own, for the wide drivers"""

    def __init__(self, name, x, line, facing, supply, width, length, strips, gates, each=False):
        require(len(strips) == len(gates) + 1, f"{name}: {len(gates)} fingers need {len(gates) + 1} strips")
        self.name, self.x, self.line, self.facing, self.supply, self.each = name, x, line, facing, supply, each
        self.width, self.length, self.gates = width, length, gates
        self.strips = [None if net == "-" else net for net in strips]
        self.pitch = length + STRIP
        self.right = x + len(gates) * self.pitch + STRIP
        self.terminals = []

    def y(self, local):
        return self.line + self.facing * local

    def box(self, layer, x0, low, x1, high, net=None):
        box(layer, x0, self.y(low), x1, self.y(high), net)

    def strip_centre(self, index):
        return self.x + index * self.pitch + STRIP // 2

    def finger_centre(self, index):
        return self.x + STRIP + index * self.pitch + self.length // 2

    def draw(self, rail):
        """rail is the local height of the supply strap's middle"""
        width, supply = self.width, self.supply
        self.box("diff", self.x, -width, self.right, 0)

        # strips
        licons = spread(-width + 60, -60, 170, 170)
        low, high = licons[0] - 80, licons[-1] + 250
        if high - low < 370:
            low, high = low - (370 - high + low) // 10 * 5, high + (370 - high + low) // 10 * 5 + 5
        for index, net in enumerate(self.strips):
            if net is None:
                continue
            centre = self.strip_centre(index)
            for start in licons:
                self.box("licon", centre - 85, start, centre + 85, start + 170)
            self.box("li", centre - 85, low, centre + 85, high, net)
            mcons = spread(low, high, 170, 190)
            for start in mcons:
                self.box("mcon", centre - 85, start, centre + 85, start + 170)
            if net == supply:
                self.box("met1", centre - 130, rail, centre + 130, mcons[-1] + 230, net)
            else:
                self.box("met1", centre - 130, mcons[0] - 60, centre + 130, HEAD[1], net)
                self.contact(centre, net)

        # gates, one contact for each run of fingers on one net
        index = 0
        while index < len(self.gates):
            net = self.gates[index]
            last = index
            while last + 1 < len(self.gates) and self.gates[last + 1] == net and net != "dummy" and not self.each:
                last += 1
            left, right = self.x + STRIP + index * self.pitch, self.x + STRIP + last * self.pitch + self.length
            if net == "dummy":
                self.dummy(index, rail)
            else:
                for finger in range(index, last + 1):
                    start = self.x + STRIP + finger * self.pitch
                    self.box("poly", start, -width - END, start + self.length, HEAD[0])
                self.box("poly", left, HEAD[0], right, HEAD[1])
                centre = self.finger_centre((index + last) // 2)
                self.box("licon", centre - 85, HEAD[0] + 100, centre + 85, HEAD[1] - 100)
                self.box("npc", centre - 185, HEAD[0], centre + 185, HEAD[1])
                self.box("li", centre - 85, HEAD[0], centre + 85, HEAD[1], net)
                self.box("mcon", centre - 85, HEAD[0] + 115, centre + 85, HEAD[1] - 85)
                self.box("met1", centre - 130, HEAD[0] + 50, centre + 130, HEAD[1], net)
                self.contact(centre, net)
            index = last + 1
        return self

    def contact(self, x, net):
        """via1 on the channel side, where the met2 stub starts"""
        y = self.y((HEAD[0] + HEAD[1]) // 2 + 25)
        box("via1", x - 75, y - 75, x + 75, y + 75)
        box("met2", x - 130, y - 160, x + 130, y + 160, net)
        self.terminals.append((x, y, net))

    def dummy(self, index, rail):
        """a finger with its gate and both strips on the row's supply, contacted on the supply side"""
        left, right = self.strips[index], self.strips[index + 1]
        DUMMIES.append((self.name, index, self.supply, left, self.supply, right))
        start = self.x + STRIP + index * self.pitch
        centre = start + self.length // 2
        low = -self.width - HEAD[1]
        self.box("poly", start, low, start + self.length, END)
        self.box("poly", start, low, start + self.length, -self.width - HEAD[0])
        self.box("licon", centre - 85, low + 100, centre + 85, low + 270)
        self.box("npc", centre - 185, low, centre + 185, -self.width - HEAD[0])
        self.box("li", centre - 85, low, centre + 85, -self.width - HEAD[0], self.supply)
        self.box("mcon", centre - 85, low + 100, centre + 85, low + 270)
        self.box("met1", centre - 130, rail, centre + 130, -self.width - HEAD[0], self.supply)


class Strip(Row):
    """latch units on one diffusion, their contacts kept off the channel: the upper net's drains and gates meet on a
    met1 band over the diffusion, the lower net's on a band under it, with the vss bar between the diffusion and
    that band; the vss bar drops to the strap at the strip's left, and each band rises once in met2 at its right"""

    def __init__(self, name, x, line, width, length, strips, gates, upper, lower):
        super().__init__(name, x, line, 1, "vss", width, length, strips, gates)
        self.upper, self.lower = upper, lower

    def draw(self, rail):
        bottom = -self.width
        self.box("diff", self.x, bottom, self.right, 0)
        licons = spread(bottom + 60, -60, 170, 170)
        upper_band, vss_bar, lower_band = (290, 610), (bottom - 560, bottom - 240), (bottom - 1560, bottom - 1240)
        joins = {self.upper: [], self.lower: [], "vss": []}

        def contact(x, band, net):
            middle = (band[0] + band[1]) // 2
            self.box("mcon", x - 85, middle - 85, x + 85, middle + 85)
            joins[net].append(x)

        # strips
        for index, net in enumerate(self.strips):
            centre = self.strip_centre(index)
            for start in licons:
                self.box("licon", centre - 85, start, centre + 85, start + 170)
            if net == self.upper:
                self.box("li", centre - 85, licons[0] - 80, centre + 85, upper_band[1], net)
                contact(centre, upper_band, net)
            else:
                band = vss_bar if net == "vss" else lower_band
                self.box("li", centre - 85, band[0], centre + 85, licons[-1] + 250, net)
                contact(centre, band, net)

        # gates, each finger contacted on the side of its net
        for index, net in enumerate(self.gates):
            start = self.x + STRIP + index * self.pitch
            centre = start + self.length // 2
            if net == "dummy":
                DUMMIES.append((self.name, index, "vss", self.strips[index], "vss", self.strips[index + 1]))
                net = "vss"
            if net == self.upper:
                self.box("poly", start, bottom - 130, start + self.length, HEAD[1])
                self.box("licon", centre - 85, HEAD[0] + 100, centre + 85, HEAD[1] - 100)
                self.box("npc", centre - 185, HEAD[0], centre + 185, HEAD[1])
                self.box("li", centre - 85, HEAD[0], centre + 85, HEAD[1], net)
                contact(centre, upper_band, net)
            else:
                head = (bottom - HEAD[1], bottom - HEAD[0])
                band = vss_bar if net == "vss" else lower_band
                self.box("poly", start, head[0], start + self.length, 130)
                self.box("licon", centre - 85, head[0] + 100, centre + 85, head[1] - 100)
                self.box("npc", centre - 185, head[0], centre + 185, head[1])
                self.box("li", centre - 85, min(band[0], head[0]), centre + 85, head[1], net)
                contact(centre, band, net)

        # bands, the vss drop at the left and the two rises at the right
        drop = self.x - 300
        self.box("met1", drop - 130, vss_bar[0], max(joins["vss"]) + 150, vss_bar[1], "vss")
        self.box("met1", drop - 130, rail, drop + 130, vss_bar[1], "vss")
        self.box("met1", min(joins[self.upper]) - 150, upper_band[0], max(joins[self.upper]) + 150, upper_band[1], self.upper)
        rise = max(joins[self.lower])
        self.box("met1", min(joins[self.lower]) - 150, lower_band[0], rise + 150, lower_band[1], self.lower)
        for x, band, net in ((max(joins[self.upper]), upper_band, self.upper), (rise, lower_band, self.lower)):
            y = self.y((band[0] + band[1]) // 2)
            box("via1", x - 75, y - 75, x + 75, y + 75)
            box("met2", x - 130, y - 160, x + 130, self.y(HEAD[1]) + 160, net)
            self.terminals.append((x, self.y(HEAD[1]), net))
        return self


def stray_dummies(dummies):
    """dummies whose gate or either strip is off the row's supply"""
    return [dummy for dummy in dummies if not dummy[2] == dummy[3] == dummy[4] == dummy[5]]


# rings

class Ring:
    """a tap ring around rows that share a supply line and facing: substrate ties around nmos, well ties in an
    n-well around pmos; its sides are strapped in met1 with mcons at pitch"""

    def __init__(self, name, kind, rows, depth=None, left=None, right=None):
        first = rows[0]
        self.name, self.kind, self.rows = name, kind, rows
        self.supply, self.line, self.facing = first.supply, first.line, first.facing
        require(all((row.supply, row.line, row.facing) == (self.supply, self.line, self.facing) for row in rows),
                f"{name}: rows differ in supply or line")
        self.depth = depth if depth is not None else max(row.width for row in rows) + SUPPLY_GAP
        self.left = left if left is not None else min(row.x for row in rows) - GAP
        self.right = right if right is not None else max(row.right for row in rows) + GAP
        self.rail = -self.depth - TAP // 2
        self.top = HEAD[1] + CHANNEL_GAP

    def y(self, local):
        return self.line + self.facing * local

    def side(self, local):
        """absolute span of the tap side whose inner edge is at local"""
        outward = -1 if local < 0 else 1
        return sorted((self.y(local), self.y(local + outward * TAP)))

    def draw(self):
        for row in self.rows:
            require(row.x - GAP >= self.left and row.right + GAP <= self.right, f"{row.name} is outside {self.name}")
            require(row.width + SUPPLY_GAP <= self.depth, f"{row.name} is deeper than {self.name}")
            row.draw(self.rail)
        tie = self.supply
        implant, tap_implant = ("nplus", "pplus") if self.kind == "nfet" else ("pplus", "nplus")

        # implants over the devices
        x0, x1 = min(row.x for row in self.rows), max(row.right for row in self.rows)
        deepest = max(row.width for row in self.rows)
        low, high = sorted((self.y(-deepest), self.y(0)))
        box(implant, x0 - 125, low - 125, x1 + 125, high + 125)
        if self.kind == "nfet":
            box("tip_implant", x0 - 185, low - 185, x1 + 185, high + 185)

        # tap and its straps
        bottom, top = self.side(-self.depth), self.side(self.top)
        inner = (bottom[1], top[0]) if bottom[0] < top[0] else (top[1], bottom[0])
        outer = (min(bottom[0], top[0]), max(bottom[1], top[1]))
        sides = [(self.left - TAP, y0, self.right + TAP, y1) for y0, y1 in (bottom, top)]
        sides += [(self.left - TAP, inner[0], self.left, inner[1]), (self.right, inner[0], self.right + TAP, inner[1])]
        for x0, y0, x1, y1 in sides:
            box("tap", x0, y0, x1, y1)
            box(tap_implant, x0 - 125, y0 - 125, x1 + 125, y1 + 125)
            box("met1", x0, y0, x1, y1, tie)
        for y0, y1 in (bottom, top):
            middle = (y0 + y1) // 2
            cuts("licon", self.left + 100, middle - 85, self.right - 100, middle + 85, 170, 170)
            box("li", self.left - TAP, middle - 85, self.right + TAP, middle + 85, tie)
            cuts("mcon", self.left - TAP + 85, middle - 85, self.right + TAP - 85, middle + 85, 170, 190)
        for x in (self.left - TAP // 2, self.right + TAP // 2):
            cuts("licon", x - 85, inner[0] + 100, x + 85, inner[1] - 100, 170, 170)
            box("li", x - 85, outer[0], x + 85, outer[1], tie)
            cuts("mcon", x - 85, inner[0] + 100, x + 85, inner[1] - 100, 170, 190)
        if self.kind == "pfet":
            box("nwell", self.left - TAP - 400, outer[0] - 400, self.right + TAP + 400, outer[1] + 400)
        self.outer = (self.left - TAP, outer[0], self.right + TAP, outer[1])
        return self

    def strap(self):
        """absolute span of the supply-side strap"""
        return self.side(-self.depth)

    def strap_box(self):
        y0, y1 = self.strap()
        return self.left - TAP, y0, self.right + TAP, y1

    def terminals(self):
        return [terminal for row in self.rows for terminal in row.terminals]


def tap_line(kind, net, x0, y0, x1, y1, reach=0):
    """a strapped tap: substrate tie (ptap) or well tie (ntap, in its own n-well); reach carries the li and met1 of a
    ring's side over the corners it shares with the other sides"""
    box("tap", x0, y0, x1, y1)
    box("pplus" if kind == "ptap" else "nplus", x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    box("met1", x0, y0 - reach, x1, y1 + reach, net)
    if x1 - x0 > y1 - y0:
        middle = (y0 + y1) // 2
        cuts("licon", x0 + 100, middle - 85, x1 - 100, middle + 85, 170, 170)
        box("li", x0, middle - 85, x1, middle + 85, net)
        cuts("mcon", x0 + 85, middle - 85, x1 - 85, middle + 85, 170, 190)
    else:
        middle = (x0 + x1) // 2
        cuts("licon", middle - 85, y0 + 100, middle + 85, y1 - 100, 170, 170)
        box("li", middle - 85, y0 - reach, middle + 85, y1 + reach, net)
        cuts("mcon", middle - 85, y0 + 85, middle + 85, y1 - 85, 170, 190)
    if kind == "ntap":
        box("nwell", x0 - 730, y0 - 730, x1 + 730, y1 + 730)


def bar(net, low, high, straps):
    """met2 across the cell over supply straps, each given as (x0, y0, x1, y1), with via1 to them at pitch"""
    box("met2", CELL_LEFT, low, CELL_RIGHT, high, net)
    for x0, y0, x1, y1 in straps:
        require(low <= y0 and high >= y1, f"a {net} bar misses its strap")
        middle = (y0 + y1) // 2
        cuts("via1", x0 + 100, middle - 75, x1 - 100, middle + 75, 150, 450)
    for bus_net, x0, x1 in BUSES:
        if bus_net == net:
            cuts("via2", x0 + 100, low + 100, x1 - 100, high - 100, 200, 300)


# resistors

HEAD_LENGTH = 2080  # res_high_po contact head
BODY_PITCH = 1500


def resistor_bar(x, y, body, left, right):
    """one res_high_po segment of 0.35 um along x; returns the met1 spans of its two heads"""
    end = x + 2 * HEAD_LENGTH + body
    box("poly", x, y - 175, end, y + 175)
    box("poly_resistor", x + HEAD_LENGTH, y - 175, x + HEAD_LENGTH + body, y + 175)
    box("npc", x - 95, y - 270, end + 95, y + 270)
    heads = []
    for start, inset, net in ((x, 80, left), (end - HEAD_LENGTH, 0, right)):
        box("licon", start + inset, y - 95, start + HEAD_LENGTH - 80 + inset, y + 95)
        box("li", start - 80 + inset, y - 175, start + HEAD_LENGTH + inset, y + 175, net)
        cuts("mcon", start + 40, y - 85, start + HEAD_LENGTH - 40, y + 85, 170, 190)
        box("met1", start - 5, y - 160, start + HEAD_LENGTH + 5, y + 160, net)
        heads.append((start - 5, start + HEAD_LENGTH + 5))
    return heads


# channels

def channel(name, terminals, tracks, reach=(), wide={}):
    """met2 stubs from row contacts to their nets' met1 tracks; reach lists (net, x) that a track must also span,
    and wide gives the width of a track that carries the output current"""
    spans = {}
    for x, y, net in sorted(terminals):
        require(net in tracks, f"{name}: {net} has no track")
        level = tracks[net]
        box("met2", x - 130, min(y, level) - 160, x + 130, max(y, level) + 160, net)
        # stubs of one net from facing rows that nearly line up share one via
        near = [other for other in spans.get(net, []) if x - other < 400]
        if near:
            box("met2", near[-1] - 130, level - 160, x + 130, level + 160, net)
        else:
            box("via1", x - 75, level - 75, x + 75, level + 75)
            box("met1", x - 130, level - 160, x + 130, level + 160, net)
        spans.setdefault(net, []).append(x)
    for net, x in reach:
        spans.setdefault(net, []).append(x)
    for net, xs in spans.items():
        half = wide.get(net, TRACK) // 2
        box("met1", min(xs) - 200, tracks[net] - half, max(xs) + 200, tracks[net] + half, net)
    require(set(tracks) == set(spans), f"{name}: tracks without contacts {sorted(set(tracks) - set(spans))}")


def riser(net, x, levels):
    """met3 between tracks of one net in several channels"""
    for y in levels:
        via_stack(x, y, net)
    box("met3", x - RISER // 2, min(levels) - 185, x + RISER // 2, max(levels) + 185, net)


def port(net, x, level, edge, width=RISER, height=TRACK):
    """met3 from a track to the cell's edge, with its pin and label there"""
    if width == RISER:
        via_stack(x, level, net)
    else:
        half = width // 2
        cuts("via1", x - half + 100, level - height // 2 + 55, x + half - 100, level + height // 2 - 55, 150, 170)
        box("met2", x - half, level - height // 2, x + half, level + height // 2, net)
        cuts("via2", x - half + 100, level - height // 2 + 85, x + half - 100, level + height // 2 - 85, 200, 200)
    reach = 185 if width == RISER else height // 2
    box("met3", x - width // 2, min(level, edge) - (reach if edge > level else 0), x + width // 2,
        max(level, edge) + (reach if edge < level else 0), net)
    label(net, x - width // 2, x + width // 2, edge)


def label(net, x0, x1, edge):
    inside = edge + (1000 if edge == 0 else -1000)
    box("met3_pin", x0, min(edge, inside), x1, max(edge, inside))
    CELL.add(gdstk.Label(net, ((x0 + x1) / 2000, (edge + inside) / 2000), layer=LAYER["met3_label"][0], texttype=LAYER["met3_label"][1]))


def shield(net, levels, span, ties, ring):
    """supply tracks, tied by met2 to the channel side of a ring of that supply"""
    edge = ring.side(ring.top)
    for y in levels:
        box("met1", span[0] - 200, y - TRACK // 2, span[1] + 200, y + TRACK // 2, net)
    for x in ties:
        for y in levels + [(edge[0] + edge[1]) // 2]:
            box("via1", x - 75, y - 75, x + 75, y + 75)
            box("met1", x - 130, y - 160, x + 130, y + 160, net)
        low, high = min(levels + [edge[0]]), max(levels + [edge[1]])
        box("met2", x - 130, low - 160, x + 130, high + 160, net)


# checks

def crossings():
    """pairs of shapes of different nets on one layer that touch or lie closer than the layer allows"""
    found = []
    for layer, shapes in SHAPES.items():
        space = SPACING[layer]
        shapes = sorted(shapes)
        for index, (x0, y0, x1, y1, net) in enumerate(shapes):
            for other in shapes[index + 1:]:
                if other[0] >= x1 + space:
                    break
                if other[4] != net and other[1] < y1 + space and y0 < other[3] + space:
                    found.append((layer, (x0, y0, x1, y1, net), other))
    return found


def level(channel_bottom, index):
    """middle of track index of a channel whose lower ring ends at channel_bottom"""
    return channel_bottom + 200 + TRACK // 2 + index * PITCH


# comparator band: nmos row, channel, pmos row; the signal runs from the input pair at the left of the latch to
# the buffers at its right, where decision rises to the driver band
COMPARATOR_LEFT = 2000
COMPARATOR_NMOS = 12000  # diffusion edge of the nmos row, above the vss bar along the cell's bottom
COMPARATOR_TRACKS = 13
COMPARATOR_CHANNEL = COMPARATOR_NMOS + HEAD[1] + CHANNEL_GAP + TAP
COMPARATOR_PMOS = level(COMPARATOR_CHANNEL, COMPARATOR_TRACKS - 1) + TRACK // 2 + 200 + TAP + CHANNEL_GAP + HEAD[1]


FOLD_SPAN = (23300, 98950)
SHIELD_TIES = (23300, 72000)  # free of stubs: left of the fold's first drain, and over the pair's right dummy


def comparator():
    n, p = COMPARATOR_NMOS, COMPARATOR_PMOS

    def nmos(name, x, width, length, strips, gates):
        return Row(name, x, n, 1, "vss", width, length, strips.split(), gates.split())

    def pmos(name, x, width, length, strips, gates):
        return Row(name, x, p, -1, "vdd", width, length, strips.split(), gates.split())

    x = COMPARATOR_LEFT
    # pmos of the signal path, from the left
    # ibias mirror: mbias and mtailref 8/3, single fingers as the schematic draws them, with island dummies
    ibias_left = pmos("ibias_dummy_left", x, 8000, 3000, "vdd vdd", "dummy")
    ibias_mirror = pmos("ibias_mirror", ibias_left.right + DUMMY_GAP, 8000, 3000, "ibias vdd nbias", "ibias ibias")
    ibias_right = pmos("ibias_dummy_right", ibias_mirror.right + DUMMY_GAP, 8000, 3000, "vdd vdd", "dummy")
    # fold sources mfold1 (a) and mfold2 (b), 118/3 each as ten fingers of 11.8, by pairs of fingers around each
    # drain in the order a b a b b a b a b a: centroids 1.34 um either side of the array's middle, the least that
    # five pairs each allow in one row; dummies at both ends
    order = "fold1 fold2 fold1 fold2 fold2 fold1 fold2 fold1 fold2 fold1".split()
    fold = pmos("fold_sources", ibias_right.right + GAP, 11800, 3000,
                "vdd vdd " + " ".join(f"{drain} vdd" for drain in order) + " vdd", "dummy " + "ibias " * 20 + "dummy")
    # keeper of the shifter's side a, mlimita 1/1 on ibias: side a only restores shifta after a turn-off, so keepa
    # may run past the cascodes
    limit_a = pmos("mlimita", fold.right + GAP, 1000, 1000, "vdd keepa", "ibias")
    # cascodes mcas1 and mcas2, 5/0.5 as two fingers of 2.5 with the latch node in the middle, past the fold's end
    cascode1 = pmos("mcas1", limit_a.right + GAP, 2500, 500, "fold1 latchb fold1", "cbias cbias")
    cascode2 = pmos("mcas2", cascode1.right + GAP, 2500, 500, "fold2 latcha fold2", "cbias cbias")

    # nmos, from the left
    # nbias mirror: mnbias and mcassink 3/2, single fingers as the schematic draws them, since a narrower finger
    # shifts the threshold and with it the tail's 15 to 1; each ends on its drain, so the dummies stand on islands
    nbias_left = nmos("nbias_dummy_left", x, 3000, 2000, "vss vss", "dummy")
    nbias_mirror = nmos("nbias_mirror", nbias_left.right + DUMMY_GAP, 3000, 2000, "nbias vss cbias", "nbias nbias")
    nbias_right = nmos("nbias_dummy_right", nbias_mirror.right + DUMMY_GAP, 3000, 2000, "vss vss", "dummy")
    # input pair min1 (a) and min2 (b), 36/3 each as four fingers of 9 in the order a b b a by pairs of fingers,
    # both centroids at the array's middle, half a finger right of the fold array's so that their drain contacts
    # fall between the fold's; its sources are on tail, so its dummies stand on islands of their own
    pair = nmos("input_pair", (fold.x + fold.right) // 2 // 10 * 10 - 13530 + 1670, 9000, 3000,
                "tail fold1 tail fold2 tail fold2 tail fold1 tail", "sense sense vout vout vout vout sense sense")
    pair_left = nmos("pair_dummy_left", pair.x - DUMMY_GAP - 3680, 9000, 3000, "vss vss", "dummy")
    pair_right = nmos("pair_dummy_right", pair.right + DUMMY_GAP, 9000, 3000, "vss vss", "dummy")
    # mtailon, 20/0.5 as four fingers of 5, its drains on the pair's tail, and mtail, 45/2 as five fingers of 9,
    # left of it
    tail_switch = nmos("mtailon", pair_left.x - GAP - 3700, 5000, 500, "tailswitch tail tailswitch tail tailswitch", "awake awake awake awake")
    tail = nmos("mtail", tail_switch.x - GAP - 12040, 9000, 2000, "vss tailswitch vss tailswitch vss tailswitch", "nbias nbias nbias nbias nbias")
    # latch units, 0.42/0.5: loada (a) 3, mona (n) 9, loadb (b) 3, moffb (f) 2, by pairs of fingers around each
    # drain: n n, a n, f b, n a, n n, b f, n a, n n, b. the units that set voff, a and f, have centroids 0.14 um
    # apart; mona and loadb, which set von, 2.3 um. latchb carries an odd number of units, so the strip ends on a
    # latchb drain at the right and its dummy there stands on an island, under mcas1
    latch = Strip("latch", cascode1.x + 1160 - 15460, n, 420, 500,
                  "vss vss latcha vss latcha vss latchb vss latcha vss latcha vss latchb vss latcha vss latcha vss latchb".split(),
                  "dummy latchb latchb latcha latchb latcha latchb latchb latcha latchb latchb latchb latcha latchb latcha latchb latchb latchb".split(),
                  "latcha", "latchb")
    latch_right = nmos("latch_dummy_right", latch.right + DUMMY_GAP, 420, 500, "vss vss", "dummy")
    # shifter pull-downs mshiftna and mshiftnb, 2/0.5, single fingers as the schematic draws them, since two
    # fingers of 1 pull down weaker at ss_cold; sharing vss, their drains end the pair, so the dummies stand on
    # islands; beside the latch, whose nodes are the slowest of the turn-off
    shifter_left_sink = nmos("shifter_dummy_left_nmos", latch_right.right + GAP, 2000, 500, "vss vss", "dummy")
    shifter = nmos("shifter_nmos", shifter_left_sink.right + DUMMY_GAP, 2000, 500, "shifta vss shiftb", "latcha latchb")
    shifter_right_sink = nmos("shifter_dummy_right_nmos", shifter.right + DUMMY_GAP, 2000, 500, "vss vss", "dummy")
    # mshiftreset, 1/0.5, on shiftb beside the shifter
    reset = nmos("mshiftreset", shifter_right_sink.right + GAP, 1000, 500, "shiftb vss", "asleep")

    # shifter pull-ups mshiftpa and mshiftpb 0.42/1 over the pull-downs, too narrow to split, each on an island of
    # its own with island dummies outside the pair
    shifter_left = pmos("shifter_dummy_left_pmos", cascode2.right + GAP, 420, 1000, "vdd vdd", "dummy")
    pull_a = pmos("mshiftpa", shifter_left.right + DUMMY_GAP, 420, 1000, "keepa shifta", "shiftb")
    pull_b = pmos("mshiftpb", pull_a.right + DUMMY_GAP, 420, 1000, "shiftb keepb", "shifta")
    shifter_right = pmos("shifter_dummy_right_pmos", pull_b.right + DUMMY_GAP, 420, 1000, "vdd vdd", "dummy")

    # buffers, single fingers: mbufn1 1/0.5 under mbufp1 2/0.5, then mbufn2 3/0.5 under mbufp2 6/0.5, right of the
    # shifter
    buffer1 = nmos("mbufn1", max(reset.right, shifter_right.right) + GAP, 1000, 500, "vss outb", "shiftb")
    buffer1_pull = pmos("mbufp1", buffer1.x, 2000, 500, "vdd outb", "shiftb")
    buffer = nmos("mbufn2", buffer1.right + GAP, 3000, 500, "vss decision", "outb")
    buffer_pull = pmos("mbufp2", buffer.x, 6000, 500, "vdd decision", "outb")
    # side b's keeper mlimitb 8/1 on ibias just past the buffers, which keep shiftb the shorter
    limit_b = pmos("mlimitb", buffer_pull.right + GAP, 8000, 1000, "keepb vdd", "ibias")
    # wake trigger: mwaken2 1/1 and mwaken1 2/1 as two fingers of 1 on one diffusion, then mwakenfeed 0.42/4, under
    # mwakep1 0.42/4, then mwakep2 and mwakepfeed 0.42/4 sharing wake_upper; each feedback drain rises to the
    # channel side of the other row's ring, so the feedback devices stand 100 and 200 further right, where their
    # stubs pass clear of the other row's contacts; then the awake inverter mawaken 0.42/0.5 under mawakep 1/0.5
    wake = nmos("wake_nmos", limit_b.right + GAP, 1000, 1000, "asleep wake_lower vss wake_lower", "sense sense sense")
    wake_feed = nmos("mwakenfeed", wake.right + GAP + 100, 420, 4000, "vdd wake_lower", "asleep")
    wake_pull = pmos("mwakep1", wake.x, 420, 4000, "vdd wake_upper", "sense")
    wake_pull_feed = pmos("wake_pmos", wake_pull.right + GAP + 200, 420, 4000, "asleep wake_upper vss", "sense asleep")
    awake = nmos("mawaken", max(wake_feed.right, wake_pull_feed.right) + GAP, 420, 500, "vss awake", "asleep")
    awake_pull = pmos("mawakep", awake.x, 1000, 500, "vdd awake", "asleep")
    # cascode bias mcasref 0.9/2 and mcasoff 1/0.5, awake beside mawakep
    cascode_off = pmos("mcasoff", awake_pull.right + GAP, 1000, 500, "vdd cbias", "awake")
    cascode_reference = pmos("mcasref", cascode_off.right + GAP, 900, 2000, "cbias vdd", "cbias")

    nmos_rows = [nbias_left, nbias_mirror, nbias_right, tail, tail_switch, pair_left, pair, pair_right, latch, latch_right, shifter_left_sink, shifter, shifter_right_sink, reset, buffer1, buffer, wake, wake_feed, awake]
    pmos_rows = [ibias_left, ibias_mirror, ibias_right, cascode_reference, cascode_off, fold, cascode1, cascode2, limit_a, shifter_left, pull_a, pull_b,
                 shifter_right, limit_b, buffer1_pull, buffer_pull, wake_pull, wake_pull_feed, awake_pull]
    right = max(row.right for row in nmos_rows + pmos_rows) + GAP
    lower = Ring("comparator_nmos", "nfet", nmos_rows, left=x - GAP, right=right).draw()
    upper = Ring("comparator_pmos", "pfet", pmos_rows, left=x - GAP, right=right).draw()

    # tracks from the nmos side up; where contacts of the two rows face each other, the nmos net lies lower
    track = {
        "tailswitch": 0, "latcha": 0, "asleep": 0,  # nmos nets, next to their row
        "wake_lower": 1,
        "nbias": 1, "tail": 1, "shifta": 1, "outb": 1,  # shifta between the latch nodes, which move apart
        "vout": 2, "latchb": 2, "decision": 2,  # latchb under the cascode's drain
        "sense": 3,  # the pair's gates, under the fold drains that face them
        "shiftb": 4,  # between quiet nets, over asleep, which faces it at the reset
        "keepb": 5,  # past the vdd shields on 5 and 8
        "fold1": 6, "fold2": 7,  # together between the shields
        "ibias": 9, "cbias": 10, "awake": 11,  # pmos nets, next to their row
        "keepa": 12,  # over latcha, which faces it at mlimita
        "wake_upper": 12,
    }
    track = {net: level(COMPARATOR_CHANNEL, index) for net, index in track.items()}
    # the wake trigger's feedback drains land on the channel side of the other row's ring
    track["vdd"] = sum(upper.side(upper.top)) // 2
    track["vss"] = sum(lower.side(lower.top)) // 2
    # fold1 and fold2 span the same length between vdd shields, and the upper shield keeps ibias off fold2
    fold_ends = [("fold1", FOLD_SPAN[0]), ("fold1", FOLD_SPAN[1]), ("fold2", FOLD_SPAN[0]), ("fold2", FOLD_SPAN[1])]
    channel("comparator", lower.terminals() + upper.terminals(), track, fold_ends + [("ibias", IBIAS_PORT), ("sense", SENSE_RISER), ("decision", DECISION_RISER)])
    shield("vdd", [level(COMPARATOR_CHANNEL, 5), level(COMPARATOR_CHANNEL, 8)], FOLD_SPAN, SHIELD_TIES, upper)
    return lower, upper, track


# between the bands: the comparator's pmos strap, an n-well guard tied to vdd that takes the carriers the driver's
# ac-node junctions inject, then the driver's substrate strap
COMPARATOR_STRAP = COMPARATOR_PMOS + 14750 + SUPPLY_GAP  # inner edge of the comparator pmos ring's vdd strap
GUARD_TAP = COMPARATOR_STRAP + TAP + 400 + 2000 + 730  # the comparator's n-well, 2 um of substrate, the guard's
DRIVER_STRAP = GUARD_TAP + TAP + 730 + 1000  # the guard's n-well, then 1 um to the driver's substrate strap
DRIVER_DEPTH = 10500 + SUPPLY_GAP  # mupn's fingers are 10.5 um
DRIVER_NMOS = DRIVER_STRAP + TAP + DRIVER_DEPTH
DRIVER_CHANNEL = DRIVER_NMOS + HEAD[1] + CHANNEL_GAP + TAP
DRIVER_TRACKS = 15
DRIVER_PMOS = level(DRIVER_CHANNEL, DRIVER_TRACKS - 1) + TRACK // 2 + 200 + TAP + CHANNEL_GAP + HEAD[1]
DRIVER_LEFT = COMPARATOR_LEFT
LOGIC_LEFT = 68930  # puts the decision riser between the on latch and the pull-down gate


def driver():
    n, p = DRIVER_NMOS, DRIVER_PMOS

    def nmos(name, x, width, length, strips, gates, each=False):
        return Row(name, x, n, 1, "vss", width, length, strips.split(), gates.split(), each)

    def pmos(name, x, width, length, strips, gates, each=False):
        return Row(name, x, p, -1, "vdd", width, length, strips.split(), gates.split(), each)

    # pmos on the ac nodes: the p+ of sense and other rises a diode drop above vdd in cold start, so these four sit
    # in an n-well of their own inside a substrate ring, apart from moutp
    # the well stands back from the channel by its substrate ring, so that ring's side lines up with the main ring's
    x, line = DRIVER_LEFT, p + 400 + 600 + TAP

    def ac_pmos(name, x, width, length, strips, gates):
        return Row(name, x, line, -1, "vdd", width, length, strips.split(), gates.split())

    # mreference and msense, 4/1, the common-gate comparison of sense with the rail
    reference = ac_pmos("guard_mreference", x, 4000, 1000, "vdd bias", "bias")
    sense_compare = ac_pmos("guard_msense", reference.right + GAP, 4000, 1000, "sense detect", "bias")
    # menable_charge 1/0.5, charges enable from sense
    enable_charge = ac_pmos("guard_menable_charge", sense_compare.right + GAP, 1000, 500, "sense enable", "ready")
    # mpassp 4/0.5, the passive gate path from other
    pass_pull = ac_pmos("mpassp", enable_charge.right + GAP, 4000, 500, "other gate", "ready")
    ac_rows = [reference, sense_compare, enable_charge, pass_pull]
    ac_ring = Ring("ac_pmos", "pfet", ac_rows).draw()
    ring_left, ring_low, ring_right, ring_high = ac_ring.outer
    substrate = (ring_left - 400 - 600 - TAP, ring_low - 400 - 600 - TAP, ring_right + 400 + 600 + TAP, ring_high + 400 + 600 + TAP)

    # output stage: moutp 300/0.5 as thirty fingers of 10 and moutn 100/0.5 as ten under its right end, a gate
    # contact on every finger; the guard's resistors fill the nmos row left of moutn
    x = substrate[2] + 1540 + 400 + TAP + GAP
    output_pull = pmos("moutp", x, 10000, 500, "vdd gate " * 15 + "vdd", "pull_up " * 30, each=True)
    resistor_right = DRIVER_LEFT + 2 * HEAD_LENGTH + 25000
    output_sink = nmos("moutn", resistor_right + GAP + TAP + 1000 + GAP, 10000, 500, "vss gate " * 5 + "vss", "pull_down " * 10,
                       each=True)

    # guard beside the output stage: mguard 100/0.5 as ten fingers of 10 on gate; mreadyp 1/0.5 and moffbias and
    # moffdetect 1/0.5, which idle the comparison once ready; mpassn, mswing_enable and mswing 2/0.5 sharing other
    # and their series node; mreadyn and menable_clear 0.42/0.5; mleg and mtail 1/0.5
    guard_pull = pmos("guard_mguard", output_pull.right + GAP, 10000, 500, "vdd gate " * 5 + "vdd", "detect " * 10)
    guard_ready = pmos("guard_mreadyp", guard_pull.right + GAP, 1000, 500, "guard_readyb vdd", "ready")
    guard_idle = pmos("guard_moff", guard_ready.right + GAP, 1000, 500, "bias vdd detect", "guard_readyb guard_readyb")
    swing = nmos("passive_nmos", output_sink.right + GAP, 2000, 500, "gate other - swing", "readyb enable sense")
    guard_ready_sink = nmos("guard_ready_nmos", swing.right + GAP, 420, 500, "guard_readyb vss enable", "ready ready")
    guard_leg = nmos("guard_leg_nmos", guard_ready_sink.right + GAP, 1000, 500, "leg vss guard_tail", "guard_readyb guard_readyb")

    # the logic, from the left: enables, arm latch and re-arm detector, then the pull-up gate, the drive request,
    # the on latch and the pull-down gate, whose inputs meet the decision riser between the last two
    x = LOGIC_LEFT
    # enables: menp1 and menp2 1/0.5 with their hold and readyb contacts over those of mreadyn, menn1, menn2 and
    # menbn 0.42/0.5, then mreadyp and menbp 1/0.5
    enable_sink = nmos("enable_nmos", x, 420, 500, "readyb vss en vss enb", "ready hold readyb en")
    enable = pmos("enable_pmos", x + 840, 1000, 500, "vdd - en", "hold readyb")
    enable_ready = pmos("enable_ready_pmos", enable.right + GAP, 1000, 500, "readyb vdd enb", "ready en")

    # arm latch: mlaten, marmn3, marmn2, marmn1, marminvn 0.42/0.5 on one diffusion; over them marmp3, marmp2,
    # marmp1 1/0.5 with their gate contacts in line, then mlatep and marminvp 1/0.5
    arm_sink = nmos("arm_latch_nmos", max(enable_sink.right, enable_ready.right) + GAP, 420, 500, "onlate vss - armb vss arm",
                    "on onlate arm sensel armb")
    arm_pull = pmos("arm_latch_pmos", arm_sink.x + 840, 1000, 500, "army armb army vdd", "onlate arm sensel")
    arm_invert = pmos("arm_inverter_pmos", arm_pull.right + GAP, 1000, 500, "onlate vdd arm", "on armb")
    # re-arm detector msensep over msensen, 0.42/2
    sense_pull = pmos("msensep", arm_invert.right + GAP, 420, 2000, "vdd sensel", "sense")
    sense_sink = nmos("msensen", sense_pull.x, 420, 2000, "vss sensel", "sense")

    # pull-up gate: mupp 38/0.5 as four fingers of 9.5 over mupn 42/0.5 as four of 10.5, a contact on each gate;
    # then its stack mupreadyp 60/0.5, mupreqp and muplockp 40/0.5, all in fingers of 10 on one diffusion, each
    # series node shared by two fingers: readyb 6, request 4, pull_down 4; under it mupreqn 20/0.5 as two fingers of
    # 10, and muplockn and mupreadyn 1/0.5 sharing vss
    up = pmos("mupp", sense_pull.right + GAP, 9500, 500, "vdd pull_up vdd pull_up vdd", "upb upb upb upb", each=True)
    up_sink = nmos("mupn", up.x, 10500, 500, "vss pull_up vss pull_up vss", "upb upb upb upb", each=True)
    stack = pmos("up_stack", up.right + GAP, 10000, 500,
                 "vdd upx vdd upx upy upb upy upx vdd upx upy upb upy upx vdd",
                 "readyb readyb readyb request pull_down pull_down request readyb readyb request pull_down pull_down request readyb")
    request_sink = nmos("mupreqn", stack.x, 10000, 500, "vss upb vss", "request request")
    lock_sink = nmos("up_lock_nmos", request_sink.right + GAP, 1000, 500, "upb vss upb", "pull_down readyb")

    # drive request: mreqp2 32/0.5 as four fingers of 8 and mreqp1 16/0.5 as two, sharing requestx; under them
    # mreqn1 9/0.5 and mreqn2 1/0.5
    request = pmos("request_pmos", stack.right + GAP, 8000, 500, "vdd requestx vdd requestx request requestx vdd",
                   "enb enb enb onb onb enb")
    request_on = nmos("mreqn1", request.x, 9000, 500, "vss request", "onb")
    request_enable = nmos("mreqn2", request_on.right + GAP, 1000, 500, "request vss", "enb")

    # on latch: monp1 8/0.5, then monp2 and monp3 4/0.5; under them monn1, monn2, monn3 8/0.5 on one diffusion;
    # the inverters moninvp 2.5/0.5 over moninvn 1/0.5
    on_pull = pmos("monp1", max(request.right, request_enable.right) + GAP, 8000, 500, "vdd onb", "decision")
    on_hold = pmos("on_latch_pmos", on_pull.right + GAP, 4000, 500, "onb - vdd", "arm on")
    on_sink = nmos("on_latch_nmos", on_pull.x, 8000, 500, "onb onx vss onx", "decision arm on")
    on_invert = pmos("moninvp", max(on_hold.right, on_sink.right) + GAP, 2500, 500, "on vdd", "onb")
    on_invert_sink = nmos("moninvn", on_invert.x, 1000, 500, "on vss", "onb")

    # pull-down gate, its decision contacts just right of the riser: mdowninp 12/0.5 as two fingers of 6,
    # mdownreqp 3/0.5, mdownlockp 1/0.5; under them the stack mdownlockn, mdowninn, mdownreqn 7/0.5 on one
    # diffusion; then mdownp 22/0.5 as four fingers of 5.5 over mdownn 14/0.5 as two of 7
    down_in = pmos("mdowninp", on_invert.right + GAP, 6000, 500, "vdd downb vdd", "decision decision")
    down_sink = nmos("down_stack", down_in.x, 7000, 500, "vss - - downb", "request decision pull_up")
    down_request = pmos("mdownreqp", down_in.right + GAP, 3000, 500, "vdd downb", "request")
    down_lock = pmos("mdownlockp", down_request.right + GAP, 1000, 500, "downb vdd", "pull_up")
    down = pmos("mdownp", max(down_lock.right, down_sink.right) + GAP, 5500, 500, "vdd pull_down vdd pull_down vdd",
                "downb downb downb downb", each=True)
    down_out = nmos("mdownn", down.x, 7000, 500, "vss pull_down vss", "downb downb", each=True)

    pmos_rows = [output_pull, guard_pull, guard_ready, guard_idle, enable_ready, enable, arm_pull, arm_invert, sense_pull,
                 up, stack, request, on_pull, on_hold, on_invert, down_in, down_request, down_lock, down]
    nmos_rows = [output_sink, swing, guard_ready_sink, guard_leg, enable_sink, arm_sink, sense_sink, up_sink,
                 request_sink, lock_sink, request_on, request_enable, on_sink, on_invert_sink, down_sink, down_out]
    right = max(row.right for row in pmos_rows + nmos_rows) + GAP
    upper = Ring("driver_pmos", "pfet", pmos_rows, depth=DRIVER_DEPTH, right=right).draw()
    lower = Ring("driver_nmos", "nfet", nmos_rows, depth=DRIVER_DEPTH, right=right).draw()

    # substrate ring around the ac well
    left, low, right_edge, high = substrate
    for side in ((left, low, right_edge, low + TAP), (left, high - TAP, right_edge, high),
                 (left, low + TAP, left + TAP, high - TAP), (right_edge - TAP, low + TAP, right_edge, high - TAP)):
        tap_line("ptap", "vss", *side, reach=TAP if side[2] - side[0] == TAP else 0)

    # resistors: rreference 100 um as four segments of 25, rload 50 um as two, rswing 10 um, each segment's
    # heads joined in met1 to the next; the ends rise in met2 from the left heads, 400 apart
    x = DRIVER_LEFT
    inner_low = lower.strap()[1]
    first = inner_low + 1300
    chains = [("bias", "leg", 4, 25000), ("detect", "guard_tail", 2, 25000), ("gate", "swing", 1, 10000)]
    index, ends, terminals = 0, [], []
    for start, finish, segments, body in chains:
        heads = []
        for segment in range(segments):
            left_net = start if segment == 0 else f"{start}_joint{segment}"
            right_net = finish if segment == segments - 1 else f"{start}_joint{segment + 1}"
            if segment % 2:
                left_net, right_net = right_net, left_net
            heads.append(resistor_bar(x, first + index * BODY_PITCH, body, left_net, right_net))
            index += 1
        for segment in range(segments - 1):
            side = 1 if segment % 2 == 0 else 0
            x0, x1 = heads[segment][side]
            box("met1", x0, first + (index - segments + segment) * BODY_PITCH, x1,
                first + (index - segments + segment + 1) * BODY_PITCH, f"{start}_joint{segment + 1}")
        last = index - 1
        ends.append((start, x, first + (index - segments) * BODY_PITCH))
        side = 0 if segments % 2 == 0 else 1
        ends.append((finish, heads[-1][side][0] + 5, first + last * BODY_PITCH))
    offset = 200
    for net, head, y in ends:
        if head == x:
            stub_x = x + offset
            offset += 400
        else:
            stub_x = head + 1000
        box("via1", stub_x - 75, y - 75, stub_x + 75, y + 75)
        box("met2", stub_x - 130, y - 160, stub_x + 130, y + 160, net)
        terminals.append((stub_x, y, net))
    resistor_left, resistor_top = x - GAP, lower.y(lower.top)
    box("rpm", x - 200, first - 635, resistor_right + 200, first + (index - 1) * BODY_PITCH + 635)
    box("pplus", resistor_left - TAP - 125, inner_low - TAP - 125, resistor_right + GAP + TAP + 125, resistor_top + TAP + 125)
    for side in ((resistor_left - TAP, inner_low - TAP, resistor_right + GAP + TAP, inner_low),
                 (resistor_left - TAP, resistor_top, resistor_right + GAP + TAP, resistor_top + TAP),
                 (resistor_left - TAP, inner_low, resistor_left, resistor_top),
                 (resistor_right + GAP, inner_low, resistor_right + GAP + TAP, resistor_top)):
        tap_line("ptap", "vss", *side, reach=TAP if side[2] - side[0] == TAP else 0)
    resistor_strap = (resistor_left - TAP, inner_low - TAP, resistor_right + GAP + TAP, inner_low)
    return ac_ring, upper, lower, terminals, substrate, resistor_strap


def driver_channel(terminals):
    # tracks from the nmos side up; where contacts of the two rows face each other, the nmos net lies lower
    track = {
        "leg": 0, "enb": 0, "onx": 0,  # nmos nets, next to their row
        "guard_tail": 1, "on": 1,
        "ready": 2, "arm": 2,
        "sense": 3, "onb": 3,
        "enable": 4, "hold": 4, "onlate": 4, "downb": 4,
        "other": 5, "guard_readyb": 5, "en": 5, "armb": 5,
        "readyb": 6,
        "pull_down": 7,  # under the request that faces it at the stack, and under gate
        "swing": 8, "sensel": 8, "upb": 8,
        "army": 9, "request": 9,  # 9 and 11 stay clear beside gate
        "gate": 10, "upx": 10, "requestx": 10, "decision": 10,  # gate wide; decision under its riser
        "upy": 11,
        "detect": 12, "bias": 13, "pull_up": 14,  # pmos nets, next to their row; pull_up over gate and pull_down
    }
    track = {net: level(DRIVER_CHANNEL, index) for net, index in track.items()}
    reach = [("gate", GATE_PORT), ("ready", READY_PORT), ("other", OTHER_PORT), ("hold", HOLD_PORT),
             ("sense", SENSE_RISER), ("decision", DECISION_RISER)]
    channel("driver", terminals, track, reach, wide={"gate": GATE_WIDTH})

    # the output stage's gate nets are nets of the core's own cell, labelled so that the extraction keeps their names
    for net in ("pull_up", "pull_down"):
        x = min(x for x, _, name in terminals if name == net)
        CELL.add(gdstk.Label(net, (x / 1000, track[net] / 1000), layer=LAYER["met1_label"][0], texttype=LAYER["met1_label"][1]))
    return track


# supplies: met3 buses up both sides, met2 bars across over every supply strap
CELL_LEFT, CELL_RIGHT = -1000, 137820
BUSES = [("vss", CELL_LEFT, CELL_LEFT + BUS), ("vdd", CELL_LEFT + BUS + 400, CELL_LEFT + 2 * BUS + 400),
         ("vdd", CELL_RIGHT - 2 * BUS - 400, CELL_RIGHT - BUS - 400), ("vss", CELL_RIGHT - BUS, CELL_RIGHT)]


def supplies(comparator_nmos, comparator_pmos, ac_ring, driver_pmos, driver_nmos, resistor_strap, substrate):
    bottom = comparator_nmos.strap()
    bar("vss", bottom[0] - 1400, bottom[1], [comparator_nmos.strap_box()])

    # the n-well guard shares the comparator pmos's vdd bar
    guard = (comparator_nmos.left - TAP, GUARD_TAP, CELL_RIGHT - 2 * BUS - 400, GUARD_TAP + TAP)
    tap_line("ntap", "vdd", *guard)
    low = comparator_pmos.strap()[0]
    bar("vdd", low - 100, GUARD_TAP + TAP + 200, [comparator_pmos.strap_box(), guard])

    strap = driver_nmos.strap()
    bar("vss", strap[0] - 200, strap[1] + 1000, [driver_nmos.strap_box(), resistor_strap])
    strap = driver_pmos.strap()
    bar("vdd", strap[0] - 100, strap[1] + 1300, [driver_pmos.strap_box()])
    top = strap[1] + 1500

    # the ac well's strap and its substrate ring reach the left buses through via stacks
    y0, y1 = ac_ring.strap()
    for net, x0, x1 in BUSES[:2]:
        for x in range(x0 + 500, x1 - 300, 800):
            if net == "vdd":
                via_stack(x, (y0 + y1) // 2, net)
    for y in range(substrate[1] + 800, substrate[3] - 400, 800):
        via_stack(substrate[0] + TAP // 2, y, "vss")

    for net, x0, x1 in BUSES:
        box("met3", x0, 0, x1, top, net)
        label(net, x0, x1, 0)
    return top


# ports and risers, each where no stub passes its via stack
IBIAS_PORT = 7200  # beside the ibias mirror, clear of the vdd bus
SENSE_PORT = 44670  # on the stub of the pair's first sense contact
VOUT_PORT = 54690  # on the stub of min2's contact
SENSE_RISER = 56000  # over the fold array, between its drain stubs
DECISION_RISER = 112000  # between the on latch's and the pull-down gate's decision contacts
GATE_PORT = 12500  # over the substrate ring between the ac well and moutp, clear of stubs
GATE_WIDTH = 1000  # gate carries the output stage's tens of mA
READY_PORT = 6100  # over the ac well, between its stubs
OTHER_PORT = 8040  # beside ready
HOLD_PORT = 69730  # just left of the enables


def draw():
    """the whole core into CELL; returns its top edge"""
    lower, upper, track = comparator()
    ac_ring, driver_pmos, driver_nmos, resistor_terminals, substrate, resistor_strap = driver()
    driver_track = driver_channel(ac_ring.terminals() + driver_pmos.terminals() + driver_nmos.terminals() + resistor_terminals)
    top = supplies(lower, upper, ac_ring, driver_pmos, driver_nmos, resistor_strap, substrate)

    # ports: the comparator's inputs at the bottom, the driver's at the top
    port("ibias", IBIAS_PORT, track["ibias"], 0)
    port("sense", SENSE_PORT, track["sense"], 0)
    port("vout", VOUT_PORT, track["vout"], 0)
    port("gate", GATE_PORT, driver_track["gate"], top, width=2000, height=GATE_WIDTH)
    port("ready", READY_PORT, driver_track["ready"], top)
    port("other", OTHER_PORT, driver_track["other"], top)
    port("hold", HOLD_PORT, driver_track["hold"], top)
    riser("sense", SENSE_RISER, [track["sense"], driver_track["sense"]])
    riser("decision", DECISION_RISER, [track["decision"], driver_track["decision"]])
    box("thick_oxide", CELL_LEFT, 0, CELL_RIGHT, top)
    return top


def main():
    parser = argparse.ArgumentParser(description="draws the core of the active diode")
    parser.add_argument("out", nargs="?", default=ROOT / "build/gds" / f"{TOP}.gds", type=Path)
    args = parser.parse_args()

    draw()
    found = crossings()
    require(not found, f"metal of different nets too close: {found[:5]}")
    require(not stray_dummies(DUMMIES), f"dummies off their supply: {stray_dummies(DUMMIES)}")
    labels = {label.text for label in CELL.labels if label.layer == LAYER["met3_label"][0]}
    require(labels == set(PORTS), f"port labels {sorted(labels)}")

    library = gdstk.Library(TOP)
    library.add(CELL)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = CELL.bounding_box()
    print(f"{args.out}: {(x1 - x0):.1f} x {(y1 - y0):.1f} um")


if __name__ == "__main__":
    main()
