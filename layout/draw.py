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
    """Implant-like layers: rectangles joined across gaps under their spacing rule.

    gdstk returns a shape with a hole (a ring's implant) as one outline cut in to the hole along a zero-width
    slit. The shrink unions its input first: shrunk as it stands, the outline would open the slit to the closing's
    width and leave a strip of the ring's tap under no implant."""
    if not rects:
        return
    shapes = [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in rects]
    grown = gdstk.offset(shapes, close / 2, join="miter", use_union=True)
    for shape in gdstk.offset(grown, -close / 2, join="miter", use_union=True):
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
            # met1 0.03 round each contact (met1.4): spread over the li, an L 8 or L 12 gate's row passed the pad
            cuts(cell, "mcon", max(lic[0] - 0.08, gx + 0.18), lic[1], min(lic[2] + 0.08, gx + self.l - 0.18), lic[3], 0.17, 0.19)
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
        terminals = []
        for i, (bottom_net, top_net) in enumerate(self.ends):
            bottom, top = unit_po(cell, x + i * (self.w + RES_GAP), y, self.w, self.l, implants)
            terminals += [Terminal(bottom_net, *bottom, "bottom"), Terminal(top_net, *top, "top")]
        return terminals


# Resistor units of two kinds in one row: res_high_po ("po", as Res draws a unit) and res_generic_nd
# ("nd": n+ diffusion under the DIFFRES marker 65/13, which Magic reads as ndiffres, contacts on plain ndiff
# at both ends). Units of one series chain are strapped in met2 lanes beyond their heads, so that a chain's
# inner nodes take no track; nets in `external` (ports, taps, supply) come out as terminals for the row's
# tracks. A kind change leaves 2 um (rpm.3 and the implants); the lanes are packed from the units outwards.
DIFFRES = (65, 13)
ND_HEAD = 0.5  # licon 0.17 and 0.14 / 0.19 of plain n+ diffusion each side
LANE = 0.6


class Chain:
    def __init__(self, units, external):
        """units: (kind, w, l, bottom_net, top_net), left to right."""
        self.units, self.external = units, set(external)
        self.xs, cursor = [], 0.0
        for k, unit in enumerate(units):
            if k:
                cursor += RES_GAP if unit[0] == units[k - 1][0] else 2.0
            self.xs.append(cursor)
            cursor += unit[1]
        self.width = cursor
        self.lanes = {end: self.pack(end) for end in (0, 1)}
        self.zone = {end: (max(self.lanes[end].values(), default=-1) + 1) * LANE + 0.3 for end in (0, 1)}
        self.body = max(self.head(unit) * 2 + unit[2] for unit in units)
        self.height = self.zone[0] + self.body + self.zone[1]
        self.space = 2.0  # rpm.3: 0.525 to N+ diffusion

    def tracks(self, supply="vss"):
        """The row's track lists: each external net above or below, as its heads stand."""
        above = [u[4] for u in self.units if u[4] in self.external and u[4] != supply]
        below = [u[3] for u in self.units if u[3] in self.external and u[3] != supply]
        return list(dict.fromkeys(above)), list(dict.fromkeys(below))

    @staticmethod
    def head(unit):
        return RES_HEAD if unit[0] == "po" else ND_HEAD

    def pack(self, end):
        """Strap lanes at one end: each inner net's span takes the first lane free of overlap."""
        spans = {}
        for x, unit in zip(self.xs, self.units):
            net = unit[3 + end]
            if net not in self.external:
                lo, hi = spans.get(net, (x, x + unit[1]))
                spans[net] = (min(lo, x), max(hi, x + unit[1]))
        lanes, last = {}, []
        for net, (lo, hi) in sorted(spans.items(), key=lambda item: item[1]):
            k = next((k for k, right in enumerate(last) if right + 0.5 < lo), len(last))
            last[k:k + 1] = [hi]
            lanes[net] = k
        return lanes

    def draw(self, cell, x, y, implants):
        terminals, heads = [], {}
        y0 = y + self.zone[0]
        for x0, unit in zip(self.xs, self.units):
            kind, w, l, bottom_net, top_net = unit
            x0 = x + x0
            top = y0 + 2 * self.head(unit) + l
            ends = unit_po(cell, x0, y0, w, l, implants) if kind == "po" else unit_nd(cell, x0, y0, w, l, implants)
            for end, net, (bx0, by0, bx1, by1) in ((0, bottom_net, ends[0]), (1, top_net, ends[1])):
                if net in self.external:
                    # an external head's terminal runs to the zone's outer edge, where the row's stub takes it
                    reach = (bx0, y, bx1, by1) if end == 0 else (bx0, by0, bx1, y + self.height)
                    box(cell, "m1", *reach)
                    terminals.append(Terminal(net, *reach, "top" if end else "bottom"))
                else:
                    heads.setdefault((end, net), []).append((bx0, by0, bx1, by1))
        for (end, net), boxes in heads.items():
            assert len(boxes) > 1, f"{net}: an inner node on one head only"
            k = self.lanes[end][net]
            yc = snap(y0 - 0.45 - k * LANE if end == 0 else y0 + self.body + 0.45 + k * LANE)
            for bx0, by0, bx1, by1 in boxes:
                box(cell, "m1", bx0, min(by0, yc - 0.16), bx1, max(by1, yc + 0.16))
                via1(cell, bx0, bx1, yc)
            box(cell, "m2", min(b[0] for b in boxes) - 0.1, yc - 0.15, max(b[2] for b in boxes) + 0.1, yc + 0.15)
        return terminals


def unit_po(cell, x0, y, w, l, implants):
    """One res_high_po unit: poly with slotted contacts at both heads; returns the two head boxes on met1."""
    top = y + l + 2 * RES_HEAD
    box(cell, "poly", x0, y, x0 + w, top)
    box(cell, "polyres", x0, y + RES_HEAD, x0 + w, top - RES_HEAD)
    slots = max(1, int((w - 0.69) / 0.71 + 1e-6) + 1)
    ends = []
    for y0, y1, kind in ((y + 0.08, y + RES_HEAD, "bottom"), (top - RES_HEAD, top - 0.08, "top")):
        start = snap(x0 + w / 2 - (slots * 0.19 + (slots - 1) * 0.52) / 2)
        for k in range(slots):
            box(cell, "licon", start + k * 0.71, y0, start + k * 0.71 + 0.19, y1)
        box(cell, "li", x0, y0 - 0.08 if kind == "top" else y, x0 + w, y1 + 0.08 if kind == "bottom" else top)
        cuts(cell, "mcon", x0 + 0.05, y0 + 0.02, x0 + w - 0.05, y1 - 0.02, 0.17, 0.19)
        ends.append((x0 + 0.02, y0 - 0.04, x0 + w - 0.02, y1 + 0.04))
        box(cell, "m1", *ends[-1])
    wide = max(0.2, (1.27 - w) / 2)  # rpm.1a
    implants["rpm"].append((x0 - wide, y - 0.2, x0 + w + wide, top + 0.2))
    implants["psdm"].append((x0 - 0.2, y - 0.2, x0 + w + 0.2, top + 0.2))
    implants["npc"].append((x0 - 0.095, y - 0.095, x0 + w + 0.095, top + 0.095))
    return ends


def unit_nd(cell, x0, y, w, l, implants):
    """One res_generic_nd unit: diffusion, DIFFRES over the body, a row of contacts at each end."""
    top = y + l + 2 * ND_HEAD
    box(cell, "diff", x0, y, x0 + w, top)
    cell.add(gdstk.rectangle((snap(x0), snap(y + ND_HEAD)), (snap(x0 + w), snap(top - ND_HEAD)), *DIFFRES))
    ends = []
    for y0 in (y + 0.14, top - 0.31):
        lic = cuts(cell, "licon", x0 + 0.06, y0, x0 + w - 0.06, y0 + 0.17, 0.17, 0.17)
        box(cell, "li", lic[0] - 0.08, y0, lic[2] + 0.08, y0 + 0.17)
        cuts(cell, "mcon", x0 + 0.1, y0, x0 + w - 0.1, y0 + 0.17, 0.17, 0.19)
        ends.append((x0 + 0.05, y0 - 0.06, x0 + w - 0.05, y0 + 0.23))
        box(cell, "m1", *ends[-1])
    implants["nsdm"].append((x0 - 0.125, y - 0.125, x0 + w + 0.125, top + 0.125))
    return ends


def chain(kind, w, lengths, nodes):
    """A series chain's units, each turned so that it shares its end with the next: inner nodes alternate
    between top and bottom, and a chain's units placed left to right never need the same lane twice."""
    units = []
    for k, l in enumerate(lengths):
        a, b = nodes[k], nodes[k + 1]
        units.append((kind, w, l, a, b) if k % 2 == 0 else (kind, w, l, b, a))
    return units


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

    def part(self, items, above, below, x, y, well="p", toward="left", gap=1.0, body=None, trunked=True):
        """Items side by side over a row of tracks, rings round them; returns the ring's outer box.
        With trunked false, the row's tracks and ring take no trunk: the caller joins them itself.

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
                if trunked:
                    self.tracks[toward, net].append((side[net], x if toward == "left" else right + RING))

        # RING
        outer = (x, y, right + RING, ceiling + RING)
        ring(cell, outer, well, implants)
        box(cell, "m2", x, y + RING / 2 - 0.15, right + RING, y + RING / 2 + 0.15)
        cuts(cell, "via", x + 0.5, y + RING / 2 - 0.075, right + RING - 0.5, y + RING / 2 + 0.075, 0.15, 0.17)
        if trunked:
            self.tracks[toward, supply].append((snap(y + RING / 2), x if toward == "left" else right + RING))
        if well == "n":
            implants["nwell"].append(grow(outer, 0.18))
        for layer, rects in implants.items():
            merged(cell, layer, rects, 1.27 if layer == "nwell" else 0.84 if layer == "rpm" else 0.4)
        self.parts.append(outer)
        self.track_y = {**below_y, **above_y}
        return outer

    def trunks(self, keep_out=()):
        """met3 trunks beside the rows, a via2 on each track of its net. Nets whose spans (lowest to highest track,
        and the bridge) are 1.2 apart share a column, packed from the rows outwards; a net on both sides is bridged
        in met4 at or near one of its own tracks' heights (the one that lengthens its trunks least), 0.8 from the
        other bridges and clear of keep_out, the (bottom, top) spans of the block's met4 (capacitors)."""
        left, right = min(p[0] for p in self.parts), max(p[2] for p in self.parts)
        both = [net for net in self.order if ("left", net) in self.tracks and ("right", net) in self.tracks]
        spans = {}
        for side in ("left", "right"):
            for net in self.order:
                ys = [yc for yc, _ in self.tracks.get((side, net), [])]
                if ys and (net in self.ports or net in both or len(ys) > 1):
                    spans[side, net] = [min(ys), max(ys)]
        bridge, used = {}, []
        for net in both:
            a, b = spans["left", net], spans["right", net]
            # candidates: the net's own track heights, those inside the other side's span first
            heights = sorted({snap(yc + k * 0.8) for side in ("left", "right") for yc, _ in self.tracks[side, net]
                              for k in range(-25, 26)},
                             key=lambda y: max(0, a[0] - y, y - a[1]) + max(0, b[0] - y, y - b[1]))
            for y in heights:
                if all(abs(y - u) >= 0.8 for u in used) and all(not (y0 - 0.6 < y < y1 + 0.6) for y0, y1 in keep_out):
                    break
            else:
                raise RuntimeError(f"no bridge height for {net}")
            bridge[net] = y
            used.append(y)
            for span in (a, b):
                span[0], span[1] = min(span[0], y), max(span[1], y)
        trunk = {}
        for side in ("left", "right"):
            ends = []  # the top of each column's last span
            for (s, net), (lo, hi) in sorted(spans.items(), key=lambda item: item[1][0]):
                if s != side:
                    continue
                k = next((k for k, top in enumerate(ends) if top + 1.2 < lo - 0.3), len(ends))
                ends[k:k + 1] = [hi + 0.3]
                trunk[side, net] = left - 0.6 - k * TRUNK if side == "left" else right + 0.6 + k * TRUNK
        for (side, net), xc in trunk.items():
            lo, hi = spans[side, net]
            for yc, inner in self.tracks[side, net]:
                box(self.cell, "m2", min(xc - 0.3, inner), yc - 0.15, max(xc + 0.3, inner), yc + 0.15)
                box(self.cell, "via2", xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)
            if net in bridge:
                box(self.cell, "via3", xc - 0.1, bridge[net] - 0.1, xc + 0.1, bridge[net] + 0.1)
            box(self.cell, "m3", xc - 0.2, lo - 0.3, xc + 0.2, hi + 0.3)
            if net in self.ports and (side == "left" or net not in both):
                self.cell.add(gdstk.Label(net, (snap(xc), snap((lo + hi) / 2)), layer=TEXT["m3"][0], texttype=TEXT["m3"][1]))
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
