import argparse
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
TOP = "kanuka_active_diode"

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "poly_resistor": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "met2_label": (69, 5), "met2_pin": (69, 16), "via2": (69, 44), "met3": (70, 20), "met3_label": (70, 5), "met3_pin": (70, 16),
    "nplus": (93, 44), "pplus": (94, 20), "npc": (95, 20), "rpm": (86, 20), "thick_oxide": (75, 20),
    "tip_implant": (125, 20),
}

# every length is in nanometres, on the 5 nm grid
SD = 340  # the kit allows 290; 340 lets a gate stub pass a drain stub at l = 0.5 um
GAP = 600
RING = 340
TRACK = 260
TRACK_SPACE = 200
WIDE = {"vdd": 1000, "vss": 1000, "gate": 1000}
# the latch's and level shifter's node charge sets the turn-off delay
QUIET = {"comparator.shifta": 400, "comparator.shiftb": 400,
         "comparator.fold1": 400, "comparator.fold2": 400, "comparator.tail": 400, "decision": 300, "driver.ng": 300, "driver.pg": 300}
# tall single fingers, folded
FOLDED = {"comparator.mtail": 5, "comparator.mtailon": 4, "comparator.mcas1": 2, "comparator.mcas2": 2}
RISER = 340
RISER_PITCH = 800
SUPPLY_RISER = 2000

# netlist

def read_cells(folder):
    cells, current = {}, None
    lines = []
    for path in sorted(Path(folder).glob("kanuka_*.spice")):
        for line in path.read_text().splitlines():
            line = line.split("*")[0].strip() if not line.startswith("*") else ""
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line:
                lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = cells[words[1]] = {"ports": words[2:], "devices": {}}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0].lower() == "x":
            nets = [word for word in words[1:] if "=" not in word]
            sizes = dict(word.split("=") for word in words[1:] if "=" in word)
            current["devices"][words[0][1:]] = {"nets": nets[:-1], "model": nets[-1], **{k: float(v) for k, v in sizes.items()}}
    return cells


class Design:
    def __init__(self, folder):
        self.cells = read_cells(folder)
        top = self.cells[TOP]
        self.ports = top["ports"]
        self.blocks = {}
        for name, instance in top["devices"].items():
            cell = self.cells[instance["model"]]
            self.blocks[name] = dict(zip(cell["ports"], instance["nets"])), cell
        self.placed = set()

    def net(self, block, local):
        ports, _ = self.blocks[block]
        return ports.get(local, f"{block}.{local}")

    def device(self, block, name):
        found = self.blocks[block][1]["devices"][name]
        return {**found, "nets": [self.net(block, net) for net in found["nets"]]}

    def unplaced(self):
        return sorted(f"{block}.{name}" for block, (_, cell) in self.blocks.items()
                      for name in cell["devices"] if (block, name) not in self.placed)


def require(condition, message):
    if not condition:
        raise SystemExit(f"kanuka_active_diode.py: {message}")


# drawing

def box(cell, layer, x0, y0, x1, y1):
    require(x0 < x1 and y0 < y1 and all(v % 5 == 0 for v in (x0, y0, x1, y1)), f"{layer} box {x0} {y0} {x1} {y1} is off the grid")
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))


def spread(low, high, size, space):
    require(high - low >= size, f"no room for a cut between {low} and {high}")
    count = (high - low - size) // (size + space) + 1
    start = low + (high - low - count * size - (count - 1) * space) // 10 * 5
    return [start + i * (size + space) for i in range(count)]


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    xs, ys = spread(x0, x1, size, space), spread(y0, y1, size, space)
    for x in xs:
        for y in ys:
            box(cell, layer, x, y, x + size, y + size)
    return xs, ys


def stub_contact(cell, x, y0, y1):
    """li strip with mcons and the bottom of a met1 stub; returns where the stub starts"""
    box(cell, "li", x - 85, y0, x + 85, y1)
    _, ys = cuts(cell, "mcon", x - 85, y0, x + 85, y1, 170, 190)
    return ys[0] - 60


# devices

def chain(design, block, tokens, flip):
    """gate net per finger and net per diffusion strip of a row of fingers that share diffusion"""
    real = [design.device(block, token) for token in tokens if token != "dummy"]
    first = real[0]["nets"]
    for start in ((first[0], first[2]) if flip else (first[2], first[0])):
        region, gates, regions = start, [], [start]
        for token in tokens:
            if token == "dummy":
                gates.append(region)
                regions.append(region)
                continue
            drain, gate, source = design.device(block, token)["nets"][:3]
            if region not in (drain, source):
                break
            region = drain if region == source else source
            gates.append(gate)
            regions.append(region)
        else:
            return gates, regions
    require(False, f"{block}: {' '.join(tokens)} share no diffusion in this order")


def fingers(design, block, name):
    return FOLDED.get(f"{block}.{name}", int(design.device(block, name).get("nf", 1)))


def fingers_of(design, block, tokens):
    names = [token for token in tokens if token not in ("dummy", "break")]
    models, widths, lengths = set(), set(), set()
    for name in set(names):
        device = design.device(block, name)
        require(names.count(name) == fingers(design, block, name), f"{block}.{name} has {names.count(name)} fingers drawn")
        require((block, name) not in design.placed, f"{block}.{name} is drawn twice")
        design.placed.add((block, name))
        models.add(device["model"])
        widths.add(round(device["w"] / fingers(design, block, name) * 1000))
        lengths.add(round(device["l"] * 1000))
    require(len(models) == len(widths) == len(lengths) == 1, f"{block}: {' '.join(tokens)} differ in model or finger size")
    return models.pop(), widths.pop(), lengths.pop()


def gate_runs(gates):
    """first and last finger of each run of fingers on one gate net"""
    runs = []
    for index, net in enumerate(gates):
        if runs and runs[-1][2] == net:
            runs[-1][1] = index
        else:
            runs.append([index, index, net])
    return runs


def mos(cell, design, x, block, tokens, flip=False):
    """fingers side by side from x, with the diffusion's bottom at 0; a "break" starts a new diffusion"""
    if len(tokens) == 1:
        tokens = tokens * fingers(design, block, tokens[0])
    model, width, length = fingers_of(design, block, tokens)
    segments = [[]]
    for token in tokens:
        if token == "break":
            segments.append([])
        else:
            segments[-1].append(token)
    left, stubs = x, []
    for segment in segments:
        right = diffusion(cell, design, x, block, segment, flip, width, length, stubs)
        x = right + GAP
    return {"model": model, "left": left, "right": right, "bottom": -200, "top": width + 610, "diff_top": width, "stubs": stubs}


def diffusion(cell, design, x, block, tokens, flip, width, length, stubs):
    gates, regions = chain(design, block, tokens, flip)
    pitch = length + SD
    right = x + len(gates) * pitch + SD
    box(cell, "diff", x, 0, right, width)

    # source and drain strips
    for index, net in enumerate(regions):
        centre = x + index * pitch + SD // 2
        _, ys = cuts(cell, "licon", centre - 85, 60, centre + 85, width - 60, 170, 170)
        low, high = ys[0] - 80, ys[-1] + 250
        if high - low < 370:
            low, high = low - (370 - high + low) // 2, high + (370 - high + low) // 2
        stubs.append((centre, stub_contact(cell, centre, low, high), net))

    # gates, one contact and poly bar for each run of fingers on one net
    runs = gate_runs(gates)
    for index in range(len(gates)):
        left = x + SD + index * pitch
        box(cell, "poly", left, -200, left + length, width + 240)
    centres = []
    for first, last, net in runs:
        box(cell, "poly", x + SD + first * pitch, width + 240, x + SD + last * pitch + length, width + 610)
        centre = x + SD + (first + last) // 2 * pitch + length // 2
        box(cell, "licon", centre - 85, width + 340, centre + 85, width + 510)
        stubs.append((centre, stub_contact(cell, centre, width + 240, width + 610), net))
        centres.append(centre)
    box(cell, "npc", min(centres) - 185, width + 240, max(centres) + 185, width + 610)
    return right


# latch strip: the gates and drains of one side meet on a met1 band above the diffusion, the other side's below,
# with the vss bar between the diffusion and the lower band
STRIP_RISER = 1360  # lower band's riser, then the vss riser, then the diffusion


def latch(cell, design, x, block, tokens, upper, lower):
    """units on one diffusion; upper net's contacts meet above it, lower net's below, vss below the diffusion"""
    model, width, length = fingers_of(design, block, tokens)
    gates, regions = chain(design, block, tokens, False)
    require(set(gates + regions) == {upper, lower, "vss"}, f"{block}: latch strip nets {set(gates + regions)}")
    pitch = length + SD
    start = x + STRIP_RISER
    right = start + len(gates) * pitch + SD
    box(cell, "diff", start, 0, right, width)
    ys = spread(60, width - 60, 170, 170)
    top_band, vss_bar, low_band = (width + 310, width + 540), (-540, -310), (-1540, -1310)
    joins = {upper: [], lower: [], "vss": []}

    def contact(centre, y0, y1):
        box(cell, "mcon", centre - 85, y0 + 30, centre + 85, y1 - 30)

    for index, net in enumerate(regions):
        centre = start + index * pitch + SD // 2
        for y in ys:
            box(cell, "licon", centre - 85, y, centre + 85, y + 170)
        low, high = ys[0] - 80, ys[-1] + 250
        if net == upper:
            high = width + 610
            contact(centre, *top_band)
        else:
            low = (vss_bar if net == "vss" else low_band)[0] - (40 if net == "vss" else 0)
            contact(centre, *(vss_bar if net == "vss" else low_band))
        box(cell, "li", centre - 85, low, centre + 85, high)
        joins[net].append(centre)
    runs = gate_runs(gates)
    for first, last, net in runs:
        low, high = start + SD + first * pitch, start + SD + last * pitch + length
        centre = start + SD + (first + last) // 2 * pitch + length // 2
        for index in range(first, last + 1):
            left = start + SD + index * pitch
            box(cell, "poly", left, -130 if net == upper else -240, left + length, width + (240 if net == upper else 130))
        if net == upper:
            box(cell, "poly", low, width + 240, high, width + 610)
            box(cell, "licon", centre - 85, width + 340, centre + 85, width + 510)
            box(cell, "npc", centre - 185, width + 240, centre + 185, width + 610)
            box(cell, "li", centre - 85, width + 240, centre + 85, width + 610)
            contact(centre, *top_band)
        else:
            box(cell, "poly", low, -610, high, -240)
            box(cell, "licon", centre - 85, -510, centre + 85, -340)
            box(cell, "npc", centre - 185, -610, centre + 185, -240)
            band = vss_bar if net == "vss" else low_band
            box(cell, "li", centre - 85, min(band[0] - 40, -610) if net == "vss" else band[0], centre + 85, -240)
            contact(centre, *band)
        joins[net].append(centre)
    riser, ground = x + 130, x + 930
    box(cell, "met1", min(joins[upper]) - 150, top_band[0], max(joins[upper]) + 150, top_band[1])
    box(cell, "met1", ground - 130, vss_bar[0], max(joins["vss"]) + 150, vss_bar[1])
    box(cell, "met1", riser - 130, low_band[0], max(joins[lower]) + 150, low_band[1])
    stubs = [(riser, low_band[0], lower), (ground, vss_bar[0], "vss"), (max(joins[upper]), top_band[0], upper)]
    return {"model": model, "left": x, "right": right, "bottom": low_band[0], "top": width + 610, "diff_top": width,
            "stubs": stubs}


def strip_ends(design, block, tokens, upper):
    """the lower net's riser and the upper net's stub, from the strip's left"""
    length = round(design.device(block, tokens[-1])["l"] * 1000)
    gates, regions = chain(design, block, tokens, False)
    ends = [index * (length + SD) + SD // 2 for index, net in enumerate(regions) if net == upper]
    ends += [SD + index * (length + SD) + length // 2 for index, net in enumerate(gates) if net == upper]
    return 130, STRIP_RISER + max(ends)


def resistors(cell, design, x, block, parts):
    """horizontal bars of res_high_po, one a segment, each shifted right of the one below so that their stubs pass"""
    pitch, shift, head = 1500, 3000, 2080
    stubs, ends, y = [], [], 0
    for name, segments in parts:
        device = design.device(block, name)
        require(round(device["w"] * 1000) == 350, f"{block}.{name} is no 0.35 um res_high_po")
        require((block, name) not in design.placed, f"{block}.{name} is drawn twice")
        design.placed.add((block, name))
        # lvs compares the summed length, so each segment carries one more head in the extracted netlist
        length = round(device["l"] * 1000 / segments / 5) * 5
        nets = [device["nets"][0], *(f"{block}.{name}_joint{index}" for index in range(1, segments)), device["nets"][1]]
        for index in range(segments):
            end = x + 2 * head + length
            box(cell, "poly", x, y - 175, end, y + 175)
            box(cell, "poly_resistor", x + head, y - 175, x + head + length, y + 175)
            box(cell, "npc", x - 95, y - 270, end + 95, y + 270)
            for start, net in ((x, nets[index]), (end - head, nets[index + 1])):
                outer = 80 if start == x else 0
                box(cell, "licon", start + outer, y - 95, start + head - 80 + outer, y + 95)
                box(cell, "li", start - 80 + outer, y - 175, start + head + outer, y + 175)
                cuts(cell, "mcon", start + 40, y - 85, start + head - 40, y + 85, 170, 190)
                box(cell, "met1", start - 5, y - 130, start + head + 5, y + 130)
                stubs.append((start + head // 2, y - 130, net))
            ends.append((x, end))
            x, y = x + shift, y + pitch
    box(cell, "rpm", ends[0][0] - 200, -635, max(end for _, end in ends) + 200, y - pitch + 635)
    return {"model": "res", "left": ends[0][0], "right": max(end for _, end in ends), "bottom": -175,
            "top": y - pitch + 175, "stubs": stubs}


# rows inside guard rings

def ring(design, name, kind, parts, stops=()):
    """a guard ring around parts placed side by side: substrate ties for nmos and resistors, well ties for pmos;
    a "|" starts a column, at stops[column] if that is further right"""
    cell = gdstk.Cell(name)
    placed, x, breaks = [], 0, []
    for part in parts:
        if part == "|":
            x = max(x, stops[len(breaks)]) if len(stops) > len(breaks) else x
            breaks.append(x)
            continue
        if part[0] == "skip":
            x += part[1]
            continue
        scratch = gdstk.Cell("part")
        draw = {"res": resistors, "latch": latch}.get(part[0], mos)
        drawn = draw(scratch, design, x, *part[1:])
        require(kind == "res" or drawn["model"].endswith(kind + "_g5v0d10v5"), f"{name} holds a device that is no {kind}")
        placed.append((scratch, drawn))
        x = drawn["right"] + GAP

    # parts flush with the side that faces the channel
    ceiling = max(drawn["top"] for _, drawn in placed)
    for scratch, drawn in placed:
        shift = ceiling - drawn["top"]
        for polygon in scratch.polygons:
            cell.add(polygon.translate(0, shift / 1000))
        drawn["stubs"] = [(sx, sy + shift, net) for sx, sy, net in drawn["stubs"]]
        drawn["bottom"] += shift
        drawn["diff_bottom"] = shift
    placed = [drawn for _, drawn in placed]
    left, right = -GAP, placed[-1]["right"] + GAP
    bottom, top = min(p["bottom"] for p in placed) - 500, ceiling + 500

    # implants inside
    if kind != "res":
        low, high = min(p["diff_bottom"] for p in placed), max(p["diff_bottom"] + p["diff_top"] for p in placed)
        box(cell, "nplus" if kind == "nfet" else "pplus", -125, low - 125, right - GAP + 125, high + 125)
        if kind == "nfet":
            box(cell, "tip_implant", -185, low - 185, right - GAP + 185, high + 185)

    # tap ring
    tie = "vdd" if kind == "pfet" else "vss"
    sides = [(left - RING, bottom - RING, right + RING, bottom), (left - RING, top, right + RING, top + RING),
             (left - RING, bottom, left, top), (right, bottom, right + RING, top)]
    for x0, y0, x1, y1 in sides:
        box(cell, "tap", x0, y0, x1, y1)
        box(cell, "pplus" if tie == "vss" else "nplus", x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    for y in (bottom - RING // 2, top + RING // 2):
        cuts(cell, "licon", left + 100, y - 85, right - 100, y + 85, 170, 340)
        box(cell, "li", left - RING, y - 85, right + RING, y + 85)
    for x in (left - RING // 2, right + RING // 2):
        cuts(cell, "licon", x - 85, bottom + 100, x + 85, top - 100, 170, 340)
        box(cell, "li", x - 85, bottom - RING, x + 85, top + RING)
    stubs = [stub for p in placed for stub in p["stubs"]]
    for x in (left - RING // 2, right + RING // 2):
        stubs.append((x, stub_contact(cell, x, top + RING // 2 - 85, top + RING // 2 + 85), tie))
    outer = [left - RING - 125, bottom - RING - 125, right + RING + 125, top + RING + 125]
    if kind == "res":
        box(cell, "pplus", *outer)
    if kind == "pfet":
        outer = [left - RING - 400, bottom - RING - 400, right + RING + 400, top + RING + 400]
        box(cell, "nwell", *outer)
    return cell, stubs, outer, breaks


# rows facing across channels

def row(design, specs, mirror, stops=()):
    """rings side by side from x = 0; stops give the first ring's columns. returns references to place and stubs
    as distances from the row's channel edge"""
    placed, stubs, x, height, breaks = [], [], 0, 0, []
    for index, spec in enumerate(specs):
        require(spec[1] != ("pfet" if not mirror else "nfet") and (spec[1] != "res" or not mirror),
                f"{spec[0]} is on the wrong side of its channel")
        cell, ring_stubs, outer, found = ring(design, *spec, stops=stops if index == 0 else ())
        origin = x - outer[0]
        if index == 0:
            breaks = [origin + b for b in found]
        placed.append((cell, origin, outer))
        stubs += [(sx + origin, outer[3] - sy, net) for sx, sy, net in ring_stubs]
        height = max(height, outer[3] - outer[1])
        x += outer[2] - outer[0] + 3000
    return placed, stubs, x - 3000, height, breaks


def columns(design, lower, upper):
    """stops that line up the columns of both rows' first rings"""
    stops = {False: (), True: ()}
    while True:
        saved, found = set(design.placed), {}
        for mirror, specs in ((False, lower), (True, upper)):
            placed, _, _, _, breaks = row(design, specs, mirror, stops[mirror])
            found[mirror] = placed[0][1], breaks
        design.placed = saved
        require(len(found[False][1]) == len(found[True][1]), f"{lower[0][0]} and {upper[0][0]} differ in columns")
        if found[False][1] == found[True][1]:
            return stops
        shared = [max(a, b) for a, b in zip(found[False][1], found[True][1])]
        stops = {mirror: tuple(x - origin for x in shared) for mirror, (origin, _) in found.items()}


def pack(order, extents, below, gap):
    """nets onto tracks in the listed order, each on the lowest that has room and keeps stubs apart"""
    tracks, level = [], {}
    for net in order:
        low = max([level[a] + 1 for a, b in below if b == net and a in level], default=0)
        high = min([level[b] for a, b in below if a == net and b in level], default=len(tracks))
        require(low <= high, f"{net}: stubs cross both ways with {[a for a, b in below if b == net]} {[b for a, b in below if a == net]}")
        spot = next((t for t in range(low, high) if all(extents[net][0] > extents[other][1] + gap(net, other)
                                                          or extents[other][0] > extents[net][1] + gap(net, other)
                                                          for other in tracks[t])), None)
        if spot is None:
            spot = high
            tracks.insert(spot, [])
            level = {n: t + (t >= spot) for n, t in level.items()}
        tracks[spot].append(net)
        level[net] = spot
    return tracks


def route(top, design, floorplan, orders):
    """each band: a row of nmos and resistor rings, a channel of met2 tracks, a mirrored row of pmos rings above;
    met1 stubs into the channel, met3 risers for nets in several channels"""
    bands = []
    for lower, upper in floorplan:
        lower, upper = [RINGS[name] for name in lower], [RINGS[name] for name in upper]
        stops = columns(design, lower, upper)
        bands.append((row(design, lower, False, stops[False]), row(design, upper, True, stops[True])))
    width = max(r[2] for band in bands for r in band)

    # risers: a net in several channels, at the mean of its stubs
    seen = {}
    for index, band in enumerate(bands):
        for _, stubs, _, _, _ in band:
            for sx, _, net in stubs:
                seen.setdefault(net, {}).setdefault(index, []).append(sx)
    risers = [("vss", -3000, SUPPLY_RISER), ("vdd", -6000, SUPPLY_RISER),
              ("vss", width + 3000, SUPPLY_RISER), ("vdd", width + 6000, SUPPLY_RISER)]
    shared = sorted((net for net in seen if net not in ("vss", "vdd") and len(seen[net]) > 1),
                    key=lambda net: sum(sum(xs) for xs in seen[net].values()) / sum(len(xs) for xs in seen[net].values()))
    last = -10 ** 9
    for net in shared:
        xs = [x for found in seen[net].values() for x in found]
        x = max(sum(xs) // len(xs) // 5 * 5, last + RISER_PITCH)
        risers.append((net, x, RISER))
        last = x

    y, tracks_at, labels = 0, {}, {}
    for index, ((lower, lower_stubs, _, lower_height, _), (upper, upper_stubs, _, upper_height, _)) in enumerate(bands):
        # extents and which stub must end below which
        extents = {}
        for sx, _, net in lower_stubs + upper_stubs:
            low, high = extents.get(net, (sx, sx))
            extents[net] = (min(low, sx - 300), max(high, sx + 300))
        for net, x, size in risers:
            if net in extents and net not in ("vss", "vdd"):
                extents[net] = (min(extents[net][0], x - size // 2 - 100), max(extents[net][1], x + size // 2 + 100))
        below = {(a, b) for ax, _, a in lower_stubs for bx, _, b in upper_stubs
                 if a != b and abs(ax - bx) < 400 and not {a, b} & {"vss", "vdd"}}
        order = orders[index].split()
        used = set(extents) - {"vss", "vdd"}
        require(used == set(order), f"channel {index}: missing {sorted(used - set(order))}, unused {sorted(set(order) - used)}")
        require(not any(net == "vdd" for _, _, net in lower_stubs) and not any(net == "vss" for _, _, net in upper_stubs),
                f"channel {index}: a supply stub would cross the channel")
        quiet = lambda a, b: TRACK_SPACE + 300 + max(QUIET.get(a, 0), QUIET.get(b, 0))
        tracks = [["vss"]] + pack(order, extents, below, quiet) + [["vdd"]]

        # rows and tracks, from the bottom up
        base = y
        edge = base + lower_height
        for cell, origin, outer in lower:
            top.add(gdstk.Reference(cell, (origin / 1000, (edge - outer[3]) / 1000)))
        placed, y, previous = {}, edge + 600, []
        for track in tracks:
            half = max(WIDE.get(net, TRACK) for net in track) // 2
            if previous:
                y += max(QUIET.get(net, 0) for net in track + previous)
            for net in track:
                placed[net] = y + half
            y += 2 * half + TRACK_SPACE
            previous = track
        ceiling = y - TRACK_SPACE + 600
        for cell, origin, outer in upper:
            top.add(gdstk.Reference(cell, (origin / 1000, (ceiling + outer[3]) / 1000), x_reflection=True))
        tracks_at[index] = placed

        # stubs, tracks and their vias
        for sx, depth, net in lower_stubs:
            box(top, "met1", sx - 130, edge - depth, sx + 130, placed[net] + 160)
        for sx, depth, net in upper_stubs:
            box(top, "met1", sx - 130, placed[net] - 160, sx + 130, ceiling + depth)
        # stubs of one net that meet from both rows share a via
        for net, y in placed.items():
            xs = sorted({sx for sx, _, n in lower_stubs + upper_stubs if n == net})
            groups = []
            for sx in xs:
                if groups and sx - groups[-1][-1] < 400:
                    groups[-1].append(sx)
                else:
                    groups.append([sx])
            for group in groups:
                box(top, "met1", group[0] - 130, y - 160, group[-1] + 130, y + 160)
                box(top, "via1", group[0] - 75, y - 75, group[0] + 75, y + 75)
        for net, centre in placed.items():
            half = WIDE.get(net, TRACK) // 2
            low, high = extents[net] if net not in ("vss", "vdd") else (-7000 if net == "vdd" else -4000, width + (7000 if net == "vdd" else 4000))
            box(top, "met2", low, centre - half, high, centre + half)
            if net in design.ports and net not in labels:
                labels[net] = (low, centre, half)
        y = ceiling + upper_height + 1000
    height = y - 1000

    # risers
    for net, x, size in risers:
        ys = [placed[net] for placed in tracks_at.values() if net in placed]
        half = WIDE.get(net, TRACK) // 2
        box(top, "met3", x - size // 2, min(ys) - half - 200, x + size // 2, max(ys) + half + 200)
        for y in ys:
            if half == TRACK // 2:
                box(top, "met2", x - 185, y - 185, x + 185, y + 185)
                box(top, "via2", x - 100, y - 100, x + 100, y + 100)
            else:
                cuts(top, "via2", x - size // 2 + 100, y - half + 100, x + size // 2 - 100, y + half - 100, 200, 200)

    # ports on their tracks
    for net, (low, centre, half) in labels.items():
        box(top, "met2_pin", low, centre - half, low + 1000, centre + half)
        top.add(gdstk.Label(net, ((low + 500) / 1000, centre / 1000), layer=LAYER["met2_label"][0], texttype=LAYER["met2_label"][1]))
    require(set(labels) == set(design.ports), f"ports without a track: {sorted(set(design.ports) - set(labels))}")
    return height


# placement

def pattern(text, numbered=False, **names):
    """one finger a letter; numbered names the units of a letter name1, name2, ..."""
    counts, tokens = {}, []
    for word in text.split():
        if word in ("dummy", "break"):
            tokens.append(word)
            continue
        for letter in word:
            counts[letter] = counts.get(letter, 0) + 1
            tokens.append(f"{names[letter]}{counts[letter]}" if numbered else names[letter])
    return tokens


def plain(block, *names):
    """devices in a row of their own diffusion"""
    return [("mos", block, [name]) for name in names]


def chained(block, *names, flip=False):
    """devices sharing diffusion, in this order"""
    return [("mos", block, list(names), flip)]


def extent(design, block, tokens):
    """drawn width of fingers on their diffusions"""
    name = next(token for token in tokens if token not in ("dummy", "break"))
    if len(tokens) == 1:
        tokens = tokens * fingers(design, block, name)
    pitch = round(design.device(block, name)["l"] * 1000) + SD
    breaks = tokens.count("break")
    return (len(tokens) - breaks) * pitch + (breaks + 1) * SD + breaks * GAP


def table(*columns):
    """parts in columns that line up with the facing row's"""
    return [part for index, column in enumerate(columns) for part in (["|"] if index else []) + column]


RINGS = {}


def rings(design):
    latch = pattern("dummy BFANNNNANNNNBBNAF", numbered=True, A="mloada", N="mona", B="mloadb", F="moffb")
    inputs = pattern("dummy AABBBBAA dummy", A="min1", B="min2")
    folds = pattern("dummy AAAAA break BBBBBBBBBB break AAAAA dummy", A="mfold1", B="mfold2")
    # level shifter nmos on either end of the latch strip, cascodes over its two stubs, shifter pmos over its middle
    shifter = extent(design, "comparator", ["mshiftnb"])
    riser, stub = (shifter + GAP + end for end in strip_ends(design, "comparator", latch, "comparator.latcha"))
    cascode, pull = extent(design, "comparator", ["mcas1"]), extent(design, "comparator", ["mshiftpa", "mshiftpb"])
    # folded in two, the drain in the middle
    first = riser - cascode // 2
    middle = (riser + stub) // 2 - pull // 2 - (first + cascode + GAP)
    last = stub - cascode // 2 - (first + cascode + GAP + middle + pull + GAP)
    # input pair under the middle of the fold sources, its stubs between theirs
    ahead = sum(extent(design, "comparator", tokens) + GAP for tokens in (["mnbias", "mcassink"], ["mtail"], ["mtailon"]))
    pitch = round(design.device("comparator", folds[1])["l"] * 1000) + SD
    centring = (extent(design, "comparator", folds) - extent(design, "comparator", inputs)) // 2 - ahead + pitch // 2
    found = [
        ("comparator_nmos", "nfet", table(
            plain("comparator", "mbufn2"), plain("comparator", "mbufn1", "mwaken", "mawaken"),
            plain("comparator", "mshiftreset"),
            [("mos", "comparator", ["mshiftnb"], True), ("latch", "comparator", latch, "comparator.latcha", "comparator.latchb"),
             ("mos", "comparator", ["mshiftna"])],
            [*chained("comparator", "mnbias", "mcassink"), ("skip", centring // 5 * 5), *plain("comparator", "mtail", "mtailon"),
             ("mos", "comparator", inputs)])),
        ("comparator_pmos", "pfet", table(
            plain("comparator", "mbufp2"),
            plain("comparator", "mbufp1", "mwakep", "mawakep"),
            [*plain("comparator", "mcasref", "mcasoff"), *chained("comparator", "mbias", "mtailref")],
            [("skip", first // 5 * 5), *plain("comparator", "mcas1"), ("skip", middle // 5 * 5),
             *chained("comparator", "mshiftpa", "mshiftpb"), ("skip", last // 5 * 5), *plain("comparator", "mcas2")],
            [("mos", "comparator", folds)])),
        ("driver_nmos", "nfet", table(
            plain("driver", "msensen"), chained("driver", "monn1", "monn2", "monn3"), plain("driver", "moninvn"),
            plain("driver", "mlaten"), chained("driver", "marmn1", "marmn2", "marmn3"), plain("driver", "marminvn"),
            plain("driver", "mreadyn"), chained("driver", "menn1", "menn2"), chained("driver", "mndrvn", "mndrvn2"),
            plain("driver", "mnd1n"), plain("driver", "mnd2n"), plain("driver", "mnd3n"), plain("driver", "moutn"),
            plain("driver", "mpd2n"), plain("driver", "mpd1n"), chained("driver", "mpdrvn1", "mpdrvn2", "mpdrvn3"),
            plain("driver", "mpassn"), plain("guard", "mreadyn"), plain("guard", "menable_clear"),
            chained("guard", "mswing", "mswing_enable", flip=True), plain("guard", "mleg", "mtail"))),
        ("driver_pmos", "pfet", table(
            plain("driver", "msensep"), chained("driver", "monp1", "monp2", "monp3"), plain("driver", "moninvp"),
            plain("driver", "mlatep"), chained("driver", "marmp1", "marmp2", "marmp3"), plain("driver", "marminvp"),
            plain("driver", "mreadyp"), chained("driver", "menp1", "menp2"), chained("driver", "mndrvp", "mndrvp2"),
            plain("driver", "mnd1p"), plain("driver", "mnd2p"), plain("driver", "mnd3p"), plain("driver", "moutp"),
            plain("driver", "mpd2p"), plain("driver", "mpd1p"), [*plain("driver", "mpdrvp1"), *chained("driver", "mpdrvp2", "mpdrvp3")],
            plain("driver", "mpassp"), plain("guard", "mreadyp"), plain("guard", "menable_charge"),
            plain("guard", "mreference", "msense"), [*chained("guard", "moffbias", "moffdetect"), *plain("guard", "mguard")])),
        ("guard_resistors", "res", [("res", "guard", [("rswing", 1), ("rload", 1), ("rreference", 2)])]),
    ]
    RINGS.update({spec[0]: spec for spec in found})


# bands from the bottom up: the row below its channel, then the mirrored row above it
FLOORPLAN = [
    (["comparator_nmos"], ["comparator_pmos"]),
    (["driver_nmos", "guard_resistors"], ["driver_pmos"]),
]

# nets of each channel in the order they take tracks, lowest first
ORDERS = [
    "comparator.tail comparator.latcha comparator.latchb comparator.shifta comparator.shiftb comparator.outb decision "
    "comparator.tailswitch sense vout comparator.nbias comparator.awake comparator.asleep "
    "comparator.cbias ibias comparator.fold1 comparator.fold2",
    "gate other sense ready hold decision driver.sensel driver.onb driver.onx driver.arm driver.on driver.ony "
    "driver.onlate driver.armb driver.armx driver.army driver.readyb driver.en driver.enx driver.nd0 driver.ndx "
    "driver.nd1 driver.nd2 driver.ng driver.pd0 driver.pdx driver.pdy driver.pd1 driver.pg guard.readyb guard.enable "
    "guard.swing guard.swing_low guard.leg guard.tail guard.bias guard.detect guard.rreference_joint1",
]


def main():
    parser = argparse.ArgumentParser(description="draws the core of the active diode")
    parser.add_argument("out", nargs="?", default=ROOT / "build/gds" / f"{TOP}.gds", type=Path)
    parser.add_argument("--cells", default=ROOT / "cells", type=Path)
    args = parser.parse_args()

    design = Design(args.cells)
    rings(design)
    top = gdstk.Cell(TOP)
    route(top, design, FLOORPLAN, ORDERS)
    require(not design.unplaced(), f"not drawn: {' '.join(design.unplaced())}")

    # thick oxide over everything, since every device is a 5 v one
    (x0, y0), (x1, y1) = top.bounding_box()
    box(top, "thick_oxide", round(x0 * 200) * 5 - 1000, round(y0 * 200) * 5 - 1000, round(x1 * 200) * 5 + 1000, round(y1 * 200) * 5 + 1000)

    library = gdstk.Library(TOP)
    library.add(top, *top.dependencies(True))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    print(f"{args.out}: {(x1 - x0):.1f} x {(y1 - y0):.1f} um")


if __name__ == "__main__":
    main()
