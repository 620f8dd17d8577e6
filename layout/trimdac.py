"""trimdac: unit array with its switches, the inverters and the local reference (primitives in layout/draw.py).

The 56 units (46 word units and 10 diodes) form one common-centroid array of seven rows. Each unit's two
switches sit in its own row, in the slot beside its drain, and reach it in met2 over a micron: a track a unit
would cost its ring 0.6 um over the whole row, 46 of them. The inverters and the reference take two rings
above the array.
"""
import pathlib
import sys
from collections import defaultdict

import gdstk

from draw import RING, TEXT, Block, Mos, box, snap, via1

GAP = 0.5  # diffusion to diffusion in a row: the same STI beside every unit's drain
BITS = ["d_int4", "d_int3", "d_int2", "d_int1", "d_int0", "d_slp3", "d_slp2", "d_slp1", "d_slp0"]
BARS = [bit + "_bar" for bit in BITS]

# UNIT ARRAY
# 46 word units and the 10 diodes, all W 1 L 8, in 7 rows of 8. Position (r, c) and (6 - r, 7 - c) are point-
# symmetric about the array's centre and belong to one group, so every group's centroid is the centre; rows 4 to 6
# are rows 2 to 0 reversed. The 16-unit bit is in six rows, the 8-unit bits and the diodes in four or more, each
# group interleaved with the others; the two 1-unit bits share the pair nearest the centre. Every row holds three
# switched bits (four in the middle row), each of which costs the row two gate tracks.
PLAN = [
    "i4 i3 s3 i4 d i4 s3 i3",
    "s3 i4 d i3 i4 s3 i4 i3",
    "s2 i4 i2 d s2 i2 d i4",
    "d i1 s1 i0 s0 s1 i1 d",
]
PLAN = [row.split() for row in PLAN] + [row.split()[::-1] for row in reversed(PLAN[:3])]


def bit(group):
    return ("d_int" if group[0] == "i" else "d_slp") + group[1]


def output(unit):
    """A slope unit steers into itrim_s, an intercept unit into itrim_i."""
    return "itrim_s" if unit.startswith("d_slp") else "itrim_i"


# SWITCHES
# a slot holds at most two units' switches: those of the left pair's right unit and of the right pair's left
# unit (each pair's drains are at its ends); an end slot holds one unit's. Short gates with their own pads:
# 0.43 strips keep the pads 0.21 apart (poly.2)
SWITCH_SD = 0.43
END_SLOT = 2 * 0.15 + 3 * SWITCH_SD
MIDDLE_SLOT = 4 * 0.15 + 5 * SWITCH_SD


def switches(left, right):
    """On and off switches of the units either side of a slot, sharing the off side's vdd: out, unit, vdd,
    unit, out. Each unit's source strip is the second from its own side, one strip from its drain."""
    sd, gates = [], []
    if left:
        sd += [output(left), left, "vdd"]
        gates += [left.rsplit("_", 1)[0], left.rsplit("_", 1)[0] + "_bar"]
    if right:
        sd = (sd or ["vdd"]) + [right, output(right)]
        gates += [right.rsplit("_", 1)[0] + "_bar", right.rsplit("_", 1)[0]]
    return Mos("nfet_01v8", 1, 0.15, sd, gates, sd_width=SWITCH_SD) if sd else None


class Row:
    """One array row as a single item: a dummy at each end, four unit pairs sharing their sources, and in each
    slot the switches of the units beside it. Each unit's drain reaches its two switches in met2 over the
    diffusions (via1 on both strips at mid-height), so that no unit takes a track. The slots have fixed widths:
    the pairs sit at the same places in every row, and the array stays point-symmetric."""

    def __init__(self, units):
        # off, on a diffusion of its own (an end finger in a pair's strip would touch a drain and be a device);
        # with it every unit's drain faces 0.5 of STI and a strip
        dummy = Mos("nfet_01v8", 1, 8, ["vss", "vss"], ["vss"])
        self.pieces = [(dummy, dummy.width, None)]
        for k in range(5):
            left = units[2 * k - 1] if k > 0 else None
            right = units[2 * k] if k < 4 else None
            left, right = (None if u == "unit_gate" else u for u in (left, right))
            strip = switches(left, right)
            slot = END_SLOT if k in (0, 4) else MIDDLE_SLOT
            # a lone switch pair sits next to the unit it serves
            self.pieces.append((strip, slot, "left" if strip and left and not right else "right"))
            if k < 4:
                pair = Mos("nfet_01v8", 1, 8, [units[2 * k], "vss", units[2 * k + 1]], ["unit_gate"] * 2)
                self.pieces.append((pair, pair.width, None))
        self.pieces.append((dummy, dummy.width, None))
        self.units = {u for u in units if u != "unit_gate"}
        self.width = sum(width for _, width, _ in self.pieces) + GAP * (len(self.pieces) - 1)
        self.height = dummy.height
        self.space = 0.0

    def draw(self, cell, x, y, implants):
        terminals, cursor = [], x
        for item, width, align in self.pieces:
            if item:
                terminals += item.draw(cell, cursor + (width - item.width if align == "right" else 0), y, implants)
            cursor += width + GAP
        local = defaultdict(list)
        for terminal in terminals:
            if terminal.net in self.units:
                local[terminal.net].append(terminal.box)
        for net, boxes in local.items():
            assert len(boxes) == 2, net
            yc = snap((boxes[0][1] + boxes[0][3]) / 2)
            for x0, y0, x1, y1 in boxes:
                box(cell, "m1", x0, y0, x1, y1)
                via1(cell, x0, x1, yc)
            # 0.085 of met2 beyond each via (m2.5)
            box(cell, "m2", min(b[0] for b in boxes) - 0.03, yc - 0.15, max(b[2] for b in boxes) + 0.03, yc + 0.15)
        return [terminal for terminal in terminals if terminal.net not in self.units]


def trimdac():
    order = ["vss", "vdd", "unit_gate", "itrim_i", "itrim_s"] + [net for pair in zip(BITS, BARS) for net in pair]
    block = Block("trimdac", BITS + ["itrim_i", "itrim_s", "nb", "vdd", "vss"], order)

    # NAMES: units numbered as in the schematic, bottom row first; a diode's drain is unit_gate
    count, rows = defaultdict(int), []
    for groups in PLAN:
        names = []
        for group in groups:
            if group == "d":
                names.append("unit_gate")
                continue
            count[group] += 1
            names.append(f"{bit(group)}_unit{count[group]}")
        rows.append(names)

    # ARRAY ROWS
    # rings of equal width, stacked on a shared side (their tap cuts coincide); rows 4 to 6 are set so that
    # their devices mirror rows 2 to 0 about the middle row's, whose ring holds two more gate tracks
    bases, starts, top = [], [], 0.0
    for r, names in enumerate(rows):
        bits = sorted({name.rsplit("_", 1)[0] for name in names if name != "unit_gate"}, key=BITS.index)
        outputs = sorted({output(name) for name in names if name != "unit_gate"})
        below = ["unit_gate"] + [net for b in bits for net in (b, b + "_bar")]
        y = top - RING if r else 0.0
        if r > 3:
            y = snap(2 * bases[3] - 2 * bases[6 - r] + starts[6 - r])
            assert abs(y - top + RING) < 1e-6 or y - top >= 0.7, f"row {r}: {y - top:.3f} from the ring below"
        ring = block.part([Row(names)], outputs + ["vdd"], below, 0.0, y, toward="right")
        bases.append(block.track_y["unit_gate"] + 0.45)
        starts.append(y)
        top = ring[3]
    array_right = ring[2]

    # REFERENCE AND INVERTERS
    # the nb finger (W 8 L 16, the shape of the bias diode it mirrors) and the inverters' nfets in one ring,
    # the matched pfet pair and the inverters' pfets in an n-well ring beside it. The two rings list the same
    # tracks in the same order (but the second: nb in one, unit_gate in the other), so that each runs straight
    # from one ring into the other in met2; only the n-well ring's are taken to the trunks.
    inverters = [BITS[k:k + 2] for k in range(0, 9, 2)]
    nfets = [Mos("nfet_01v8", 8, 16, ["vss", "ref_gate"], ["nb"])]
    pfets = []
    for pair in inverters:  # two inverters a strip, on a shared source
        bars = [b + "_bar" for b in pair]
        # drains and sources run down between the pads: 0.68 strips leave met1 0.14 clear of them
        nfets.append(Mos("nfet_01v8", 0.5, 0.15, [bars[0], "vss", *bars[1:]], pair, sd_width=0.68))
        pfets.append(Mos("pfet_01v8", 1, 0.15, [bars[0], "vdd", *bars[1:]], pair, sd_width=0.68))
    # the pair A B B A in one diffusion, W 16 each as two W 8 fingers; a dummy diffusion at each end
    # (the strip ends on ref_gate, so an end finger in it would be a device)
    dummy = Mos("pfet_01v8", 8, 8, ["vdd", "vdd"], ["vdd"])
    pair = Mos("pfet_01v8", 8, 8, ["ref_gate", "vdd", "unit_gate", "vdd", "ref_gate"], ["ref_gate"] * 4)
    y = top + 1.0
    sink = block.part(nfets, [], ["ref_gate", "nb"] + BITS + BARS, 0.0, y, gap=GAP, toward="right", trunked=False)
    sink_y = dict(block.track_y)
    # 1.3 apart: the n-well reaches 0.18 beyond its ring, well clear of the nfet ring's tap (difftap.11: 0.13)
    x = sink[2] + 1.3
    source = block.part([dummy, pair, dummy] + pfets, [],
                        ["ref_gate", "unit_gate"] + BITS + BARS, x, y, well="n", gap=GAP, toward="right")
    assert source[2] <= array_right, "reference rings wider than the array"
    for net in ["ref_gate"] + BITS + BARS:
        yc = block.track_y[net]
        assert yc == sink_y[net], net
        box(block.cell, "m2", sink[2] - 0.3, yc - 0.15, source[0] + 0.3, yc + 0.15)
    # the nfet ring's taps join vss in met1 down onto the top array ring
    for x0 in (1.0, sink[2] - 2.0):
        box(block.cell, "m1", x0, top - RING, x0 + 1.0, y + RING)
    # nb has one track: its port label sits on it, in met2
    block.cell.add(gdstk.Label("nb", (snap(sink[0] + 2.0), sink_y["nb"]), layer=TEXT["m2"][0], texttype=TEXT["m2"][1]))

    block.trunks()
    return block.cell


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    out.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(trimdac())
    library.write_gds(out / "trimdac.gds")


if __name__ == "__main__":
    main()
