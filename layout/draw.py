"""Drawing primitives shared by the block scripts under layout/ (sky130A layers, gdstk).

Finger rows (Mos), resistor rows (Res), MIM capacitors, guard rings, met2 tracks and met3 trunks: a block script
places its rows with Block.part() and joins their tracks with Block.trunks(). Nothing here routes or chooses a
placement; the block scripts do.
"""
from collections import defaultdict

import gdstk

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44),
}
TEXT = {"m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# MOS FINGER
SD = 0.29  # source/drain strip: licon 0.17 and 0.06 to each gate
HEAD = 0.61  # gate contact below the diffusion
ENDCAP = 0.13
SHORT = 0.47  # a gate shorter than this cannot hold its own contact (0.17 and 0.1 of poly each side)
PAD = 0.185  # half the contact pad of a short gate

# RESISTOR
RES_HEAD = 2.08  # 0.19 x 2.0 slot and 0.08 of poly beyond it
RES_GAP = 1.0

# TRACKS, RINGS AND TRUNKS
PITCH = 0.6  # met2 tracks, 0.3 wide
RING = 0.34  # tap, li and met1 of a guard ring
MARGIN = 1.0  # ring to devices
TRUNK = 0.8  # met3 trunks, 0.4 wide


def snap(value):
    return round(round(value * 200) / 200, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *LAYER[layer]))


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """As many cuts as fit in the box, centred; returns their extent."""
    nx = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
    ny = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
    sx = snap((x0 + x1 - nx * size - (nx - 1) * space) / 2)
    sy = snap((y0 + y1 - ny * size - (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = sx + i * (size + space), sy + j * (size + space)
            box(cell, layer, x, y, x + size, y + size)
    return sx, sy, snap(sx + nx * size + (nx - 1) * space), snap(sy + ny * size + (ny - 1) * space)


def merged(cell, layer, rects, close=0.4):
    """Implant-like layers: rectangles joined across gaps under their spacing rule."""
    if not rects:
        return
    shapes = [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in rects]
    grown = gdstk.offset(shapes, close / 2, join="miter", use_union=True)
    for shape in gdstk.offset(grown, -close / 2, join="miter"):
        shape.layer, shape.datatype = LAYER[layer]
        cell.add(shape)


class Terminal:
    def __init__(self, net, x0, y0, x1, y1, kind):
        self.net, self.box, self.kind = net, (x0, y0, x1, y1), kind


class Mos:
    """One diffusion strip of fingers: sd holds the nets between and beside the gates.

    A gate under SHORT long (a switch, an inverter) gets a contact pad wider than itself; its strips are then
    sd_width wide, so that neighbouring pads keep the poly spacing, and its sd nets must take tracks above the
    row (the pads' metal leaves no room for a strip's metal to pass down between them).
    """

    def __init__(self, model, w, l, sd, gates, dummy=None, sd_width=SD):
        if dummy:  # an off finger at each end: gate and outer side on the supply
            sd, gates = [dummy, *sd, dummy], [dummy, *gates, dummy]
        assert len(sd) == len(gates) + 1
        if l < SHORT:
            assert len(gates) == 1 or sd_width + l >= 2 * PAD + 0.21, "short gates: widen sd_width (poly.2)"
        self.model, self.w, self.l, self.sd, self.gates = model, w, l, sd, gates
        self.sd_width = sd_width
        self.width = len(gates) * l + len(sd) * sd_width
        self.height = HEAD + w + ENDCAP
        self.space = 0.0

    def draw(self, cell, x, y, implants):
        terminals, yd = [], y + HEAD
        box(cell, "diff", x, yd, x + self.width, yd + self.w)
        pitch = self.sd_width + self.l
        for i, net in enumerate(self.sd):
            xc = x + self.sd_width / 2 + i * pitch
            lic = cuts(cell, "licon", xc - 0.085, yd + 0.06, xc + 0.085, yd + self.w - 0.06, 0.17, 0.17)
            box(cell, "li", xc - 0.085, lic[1] - 0.08, xc + 0.085, lic[3] + 0.08)
            cuts(cell, "mcon", xc - 0.085, lic[1], xc + 0.085, lic[3], 0.17, 0.19)
            terminals.append(Terminal(net, xc - 0.13, lic[1] - 0.06, xc + 0.13, lic[3] + 0.06, "sd"))
        for i, net in enumerate(self.gates):
            gx = x + self.sd_width + i * pitch
            box(cell, "poly", gx, y, gx + self.l, yd + self.w + ENDCAP)
            if self.l < SHORT:  # pad 0.37 wide: the contact with 0.1 of poly each side
                gc = gx + self.l / 2
                box(cell, "poly", gc - PAD, y, gc + PAD, y + 0.36)
                lic = cuts(cell, "licon", gc - 0.085, y + 0.09, gc + 0.085, y + 0.26, 0.17, 0.17)
                box(cell, "li", lic[0] - 0.08, lic[1], lic[2] + 0.08, lic[3])
                cuts(cell, "mcon", lic[0] - 0.08, lic[1], lic[2] + 0.08, lic[3], 0.17, 0.19)
                terminals.append(Terminal(net, gc - 0.145, y + 0.03, gc + 0.145, y + 0.32, "gate"))
                continue
            lic = cuts(cell, "licon", gx + 0.1, y + 0.09, gx + self.l - 0.1, y + 0.26, 0.17, 0.17)
            box(cell, "li", lic[0] - 0.08, lic[1], lic[2] + 0.08, lic[3])
            cuts(cell, "mcon", lic[0] - 0.08, lic[1], lic[2] + 0.08, lic[3], 0.17, 0.19)
            terminals.append(Terminal(net, gx + 0.15, y + 0.03, gx + self.l - 0.15, y + 0.32, "gate"))
        area = (x, yd, x + self.width, yd + self.w)
        implants["psdm" if self.model.startswith("pfet") else "nsdm"].append(grow(area, 0.125))
        implants["npc"].append((x, y - 0.01, x + self.width, y + 0.36))
        if self.model.endswith("lvt"):
            implants["lvtn"].append(grow(area, 0.18))
        return terminals


class Res:
    """res_high_po units side by side; ends holds each unit's (bottom, top) nets, dummies on the substrate's."""

    def __init__(self, w, l, ends):
        self.w, self.l, self.ends = w, l, ends
        self.width = len(ends) * w + (len(ends) - 1) * RES_GAP
        self.height = l + 2 * RES_HEAD
        self.space = 2.0  # rpm.3: 0.525 to N+ diffusion

    def draw(self, cell, x, y, implants):
        terminals, top = [], y + self.height
        slots = max(1, int((self.w - 0.69) / 0.71 + 1e-6) + 1)
        for i, (bottom_net, top_net) in enumerate(self.ends):
            x0 = x + i * (self.w + RES_GAP)
            box(cell, "poly", x0, y, x0 + self.w, top)
            box(cell, "polyres", x0, y + RES_HEAD, x0 + self.w, top - RES_HEAD)
            for y0, y1, net, kind in ((y + 0.08, y + RES_HEAD, bottom_net, "bottom"), (top - RES_HEAD, top - 0.08, top_net, "top")):
                start = snap(x0 + self.w / 2 - (slots * 0.19 + (slots - 1) * 0.52) / 2)
                for k in range(slots):
                    box(cell, "licon", start + k * 0.71, y0, start + k * 0.71 + 0.19, y1)
                box(cell, "li", x0, y0 - 0.08 if kind == "top" else y, x0 + self.w, y1 + 0.08 if kind == "bottom" else top)
                cuts(cell, "mcon", x0 + 0.05, y0 + 0.02, x0 + self.w - 0.05, y1 - 0.02, 0.17, 0.19)
                terminals.append(Terminal(net, x0 + 0.02, y0 - 0.04, x0 + self.w - 0.02, y1 + 0.04, kind))
        area = (x, y, x + self.width, top)
        wide = max(0.2, (1.27 - self.width) / 2)  # rpm.1a
        implants["rpm"].append((x - wide, y - 0.2, x + self.width + wide, top + 0.2))
        implants["psdm"].append(grow(area, 0.2))
        implants["npc"].append(grow(area, 0.095))
        return terminals


def grow(rect, by):
    return rect[0] - by, rect[1] - by, rect[2] + by, rect[3] + by


def via1(cell, x0, x1, yc):
    """met1 stub onto a met2 track centred at yc."""
    cuts(cell, "via", x0 + 0.055, yc - 0.075, x1 - 0.055, yc + 0.075, 0.15, 0.17)


class Block:
    """A cell of rows in guard rings; each row's tracks leave it on one side for the met3 trunks."""

    def __init__(self, name, ports, order):
        self.cell = gdstk.Cell(name)
        self.ports, self.order = ports, order
        self.tracks = defaultdict(list)  # (side, net): [(yc, x_inner)]
        self.parts = []

    def part(self, items, above, below, x, y, well="p", toward="left", gap=1.0, body=None):
        """Items side by side over a row of tracks, rings round them; returns the ring's outer box.

        The ring taps the substrate (well "p", on vss) or its own n-well (well "n", on vdd, or on body: a well
        whose devices have their body at their source). Wells on different nets must be placed 1.63 apart, ring
        to ring: nearer, the n-well rectangles merge."""
        cell, implants = self.cell, defaultdict(list)
        base = y + RING + 0.3 + 0.45 + (len(below) - 1) * PITCH if below else y + RING + MARGIN
        below_y = {net: snap(base - 0.45 - k * PITCH) for k, net in enumerate(below)}
        cursor, terminals, previous = x + RING + MARGIN, [], None
        for item in items:
            if previous:
                cursor += max(gap, item.space, previous.space)
            terminals += item.draw(cell, cursor, base, implants)
            cursor, previous = cursor + item.width, item
        right = cursor + MARGIN
        top = base + max(item.height for item in items)
        above_y = {net: snap(top + 0.45 + k * PITCH) for k, net in enumerate(above)}
        ceiling = (max(above_y.values()) + 0.3 if above else top + MARGIN)

        # STUBS
        # a terminal on the ring's supply with no track on its side (a dummy's gate and outer side)
        # runs in met1 straight onto the ring, so that it takes no track
        supply = body or ("vss" if well == "p" else "vdd")
        for terminal in terminals:
            x0, y0, x1, y1 = terminal.box
            up = terminal.kind == "top" or terminal.kind == "sd" and terminal.net in above_y
            tracks = above_y if up else below_y
            box(cell, "m1", x0, y0, x1, y1)
            if terminal.kind != "sd" and x1 - x0 > 1.0:
                x0, x1 = (x0 + x1) / 2 - 0.5, (x0 + x1) / 2 + 0.5
            if terminal.net in tracks:
                yc = tracks[terminal.net]
                box(cell, "m1", x0, y0, x1, yc + 0.16) if up else box(cell, "m1", x0, yc - 0.16, x1, y1)
                via1(cell, x0, x1, yc)
            elif terminal.net == supply:
                box(cell, "m1", x0, y0, x1, ceiling + RING / 2) if up else box(cell, "m1", x0, y + RING / 2, x1, y1)
            else:
                raise ValueError(f"{self.cell.name}: no track for {terminal.net} {'above' if up else 'below'}")

        # TRACKS
        for side, nets in ((above_y, above), (below_y, below)):
            for net in nets:
                box(cell, "m2", x, side[net] - 0.15, right + RING, side[net] + 0.15)
                self.tracks[toward, net].append((side[net], x if toward == "left" else right + RING))

        # RING
        outer = (x, y, right + RING, ceiling + RING)
        ring(cell, outer, well, implants)
        box(cell, "m2", x, y + RING / 2 - 0.15, right + RING, y + RING / 2 + 0.15)
        cuts(cell, "via", x + 0.5, y + RING / 2 - 0.075, right + RING - 0.5, y + RING / 2 + 0.075, 0.15, 0.17)
        self.tracks[toward, supply].append((snap(y + RING / 2), x if toward == "left" else right + RING))
        if well == "n":
            implants["nwell"].append(grow(outer, 0.18))
        for layer, rects in implants.items():
            merged(cell, layer, rects, 1.27 if layer == "nwell" else 0.84 if layer == "rpm" else 0.4)
        self.parts.append(outer)
        self.track_y = {**below_y, **above_y}
        return outer

    def trunks(self):
        """met3 trunks beside the rows, a via2 on each track of its net; a net on both sides is bridged in met4 above."""
        left, right = min(part[0] for part in self.parts), max(part[2] for part in self.parts)
        top = max(part[3] for part in self.parts)
        both = {net for net in self.order if ("left", net) in self.tracks and ("right", net) in self.tracks}
        trunk = {}
        for side in ("left", "right"):
            nets = [net for net in self.order if (side, net) in self.tracks
                    and (net in self.ports or net in both or len(self.tracks[side, net]) > 1)]
            for k, net in enumerate(nets):
                trunk[side, net] = left - 0.6 - k * TRUNK if side == "left" else right + 0.6 + k * TRUNK
        bridge = {net: top + 0.8 + k * TRUNK for k, net in enumerate(net for net in self.order if net in both)}
        for (side, net), xc in trunk.items():
            ys = [yc for yc, _ in self.tracks[side, net]]
            for yc, inner in self.tracks[side, net]:
                box(self.cell, "m2", min(xc - 0.3, inner), yc - 0.15, max(xc + 0.3, inner), yc + 0.15)
                box(self.cell, "via2", xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)
            if net in bridge:
                ys.append(bridge[net])
                box(self.cell, "via3", xc - 0.1, bridge[net] - 0.1, xc + 0.1, bridge[net] + 0.1)
            box(self.cell, "m3", xc - 0.2, min(ys) - 0.3, xc + 0.2, max(ys) + 0.3)
            if net in self.ports and (side == "left" or net not in both):
                self.cell.add(gdstk.Label(net, (snap(xc), snap((min(ys) + max(ys)) / 2)), layer=TEXT["m3"][0], texttype=TEXT["m3"][1]))
        for net, yc in bridge.items():
            box(self.cell, "m4", trunk["left", net] - 0.2, yc - 0.2, trunk["right", net] + 0.2, yc + 0.2)


def ring(cell, outer, well, implants):
    x0, y0, x1, y1 = outer
    rows = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1)]
    columns = [(x0, y0 + RING, x0 + RING, y1 - RING), (x1 - RING, y0 + RING, x1, y1 - RING)]
    for sx0, sy0, sx1, sy1 in rows + columns:
        for layer in ("tap", "li", "m1"):
            box(cell, layer, sx0, sy0, sx1, sy1)
    for sx0, sy0, sx1, sy1 in rows:
        cuts(cell, "licon", sx0 + 0.3, sy0 + 0.085, sx1 - 0.3, sy1 - 0.085, 0.17, 0.19)
        cuts(cell, "mcon", sx0 + 0.3, sy0 + 0.085, sx1 - 0.3, sy1 - 0.085, 0.17, 0.19)
    # Column contacts start 0.8 in: nearer the corner Magic read the first one as bare tap (licon.1).
    for sx0, sy0, sx1, sy1 in columns:
        cuts(cell, "licon", sx0 + 0.085, sy0 + 0.8, sx1 - 0.085, sy1 - 0.3, 0.17, 0.19)
        cuts(cell, "mcon", sx0 + 0.085, sy0 + 0.8, sx1 - 0.085, sy1 - 0.3, 0.17, 0.19)
    implant = "psdm" if well == "p" else "nsdm"
    implants[implant] += [grow(side, 0.125) for side in rows + columns]


def width(items, gap=1.0):
    """Ring to ring, as part() places the items."""
    spaces = [max(gap, a.space, b.space) for a, b in zip(items, items[1:])]
    return sum(item.width for item in items) + sum(spaces) + 2 * (RING + MARGIN)


def capacitor(cell, x, y, w, l, top_y, bottom_y, start):
    box(cell, "capm", x, y, x + w, y + l)
    box(cell, "m3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    cuts(cell, "via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3, 0.2, 0.2)
    box(cell, "m4", x + 0.1, y + 0.1, x + w - 0.1, y + l - 0.1)

    # bottom plate tab, top plate island 1.34 clear of capm
    box(cell, "m3", x - 1.0, bottom_y - 0.3, x - 0.2, bottom_y + 0.3)
    box(cell, "via2", x - 0.7, bottom_y - 0.1, x - 0.5, bottom_y + 0.1)
    box(cell, "m3", x - 3.0, top_y - 0.35, x - 1.4, top_y + 0.35)
    box(cell, "via2", x - 2.7, top_y - 0.1, x - 2.5, top_y + 0.1)
    box(cell, "via3", x - 1.9, top_y - 0.1, x - 1.7, top_y + 0.1)
    box(cell, "m4", x - 2.1, top_y - 0.3, x + 0.5, top_y + 0.3)
    box(cell, "m2", start, bottom_y - 0.15, x - 0.4, bottom_y + 0.15)
    box(cell, "m2", start, top_y - 0.15, x - 2.4, top_y + 0.15)
