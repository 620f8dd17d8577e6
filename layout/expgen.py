"""expgen, the control generator: placement of its rows (primitives in layout/draw.py).

Two columns of rows in guard rings: the left column's tracks leave on the left, the right column's on the
right, to met3 trunks. The long res_high_po units stand in two rows side by side at the bottom left (control,
input and sum units; pivot and level dividers, R_0 and gain_top); the narrow rows beside them on the right;
the rest above, each row as low as the rows already placed let it sit; the three MIM capacitors over the
long units' bodies. Every matched row ends in dummies.
"""
import pathlib
import sys

import gdstk

from draw import Block, Chain, Mos, capacitor, chain, snap


def spread(counts, n):
    """Largest-remainder interleave of groups over n places: every group spread evenly along the half-row."""
    placed, order = {g: 0 for g in counts}, []
    total = sum(counts.values())
    for i in range(n):
        g = max(counts, key=lambda g: (counts[g] * (i + 1) / total - placed[g], -list(counts).index(g)))
        placed[g] += 1
        order.append(g)
    return order


def fingers(source, drains, gate):
    """Pairs of fingers sharing a drain, sources between: sd and gates for Mos."""
    sd, gates = [source], []
    for drain in drains:
        sd += [drain, source]
        gates += [gate[drain]] * 2
    return sd, gates


def shared(sd, source, gate):
    """A strip whose fingers each take the gate of their non-source side (drains at the strip's ends)."""
    return [gate[a if a != source else b] for a, b in zip(sd, sd[1:])]


def dummy(model, w, l, net):
    """An off finger on its own diffusion, every terminal on the ring's net, for rows that end in a drain."""
    return Mos(model, w, l, [net, net], [net])


# BLOCK
PORTS = ("vctrl vref vc vr itrim_i itrim_s nb pb vdd vss amp_in_out amp_in_gate amp_sum_out amp_sum_gate "
         "ref_drain sink_gate level_hold level_sense").split()
WIDTH = 190.0  # ring to ring: the left column's rows start at 0, the right column's end here
SPACE = 2.0  # ring to ring between rows: n-wells on two nets need 1.63


class Floor:
    """Rows in two columns, each row as low as the rows already placed let it go."""

    def __init__(self, block):
        self.block, self.taken, self.caps = block, [], []

    def size(self, items, above, below, **kw):
        trial = Block("trial", [], [])
        x0, y0, x1, y1 = trial.part(items, above, below, 0, 0, **kw)
        return x1 - x0, y1 - y0

    def lowest(self, x0, x1, height, floor=0.0):
        y = floor
        for _ in range(len(self.taken) + 1):
            hits = [b for b in self.taken if b[0] < x1 + SPACE and x0 < b[2] + SPACE and b[1] < y + height + SPACE and y < b[3] + SPACE]
            if not hits:
                return y
            y = max(b[3] for b in hits) + SPACE
        raise RuntimeError("no room")

    def part(self, side, items, above, below, floor=0.0, **kw):
        """side "left", "right" or "either": the column where the row sits lower."""
        w, h = self.size(items, above, below, **kw)
        sides = ["left", "right"] if side == "either" else [side]
        y, side = min((self.lowest(0.0 if s == "left" else WIDTH - w, (0.0 if s == "left" else WIDTH - w) + w, h, floor), s)
                      for s in sides)
        x = 0.0 if side == "left" else WIDTH - w
        outer = self.block.part(items, above, below, x, y, toward=side, **kw)
        self.taken.append(outer)
        return outer

    def over(self, outer, plates, cap=22.4):
        """MIM capacitors stacked over a resistor row's bodies, where the row has no metal above met1: each
        plate's met2 wire takes a track of the left column to its trunk; plates are (top net, bottom net)."""
        x, y = outer[0] + 6.0, (outer[1] + outer[3]) / 2 - len(plates) * (cap + 4.0) / 2
        for top, bottom in plates:
            top_y, bottom_y = snap(y + cap - 3.0), snap(y + 3.0)
            capacitor(self.block.cell, x, y, cap, cap, top_y, bottom_y, x - 3.0)
            for net, yc in ((top, top_y), (bottom, bottom_y)):
                self.block.tracks["left", net].append((yc, x - 3.0))
            self.caps.append((y - 0.2, y + cap + 0.2))
            y += cap + 4.0


def expgen():
    block = Block("expgen", PORTS, PORTS)
    floor = Floor(block)
    R = 211.23  # the divider, input and sum unit: 100 kOhm
    nfet, lvt, pfet, pfl = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"
    mix = lambda a, b: [u for pair in zip(a, b) for u in pair]

    # LONG UNITS
    # two rows side by side in one ring, their tracks to the left; the rest of the block stands beside
    # them on the right and above them.
    # Control, input and sum: the control current over the input sink sets where the law sits, the sum
    # sink takes twice the input: 12, 9 and 18 units interleaved symmetrically about the row's centre (an
    # input unit there), each chain's units taken left to right; a dummy at each end
    half = spread({"control": 6, "input": 4, "sum": 9}, 19)
    groups = half + ["input"] + half[::-1]
    nodes = {
        "control": ["vctrl"] + [f"control_{k}" for k in range(1, 12)] + ["vground_in"],
        "input": ["vground_in"] + [f"input_fixed_{k}" for k in range(1, 9)] + ["vss"],
        "sum_a": ["vground_sum"] + [f"sum_fixed_a_{k}" for k in range(1, 9)] + ["vss"],
        "sum_b": ["vground_sum"] + [f"sum_fixed_b_{k}" for k in range(1, 9)] + ["vss"],
    }
    length = {"control": 238.16, "input": R, "sum_a": R, "sum_b": R}
    units = {name: chain("po", 0.69, [length[name]] * (len(n) - 1), n) for name, n in nodes.items()}
    row, taken, sums = [("po", 0.69, R, "vss", "vss")], {name: 0 for name in nodes}, 0
    for g in groups:
        if g == "sum":
            g, sums = ("sum_a", "sum_b")[sums % 2], sums + 1
        row.append(units[g][taken[g]])
        taken[g] += 1
    row.append(("po", 0.69, R, "vss", "vss"))
    sinks = Chain(row, ["vctrl", "vground_in", "vground_sum", "vss"])
    # Pivot and level dividers: their units alternate through one row, so that each divider's ratio sees
    # one gradient; R_0 and gain_top after them, a dummy at both ends
    pivot = ["vref", "pivot_top_1", "pivot"] + [f"pivot_bottom_{k}" for k in range(1, 7)] + ["vss"]
    level = (["vdd"] + [f"level_top_{k}" for k in range(1, 5)]
             + ["level", "level_bottom_1", "level_low", "level_bottom_3", "vref"])
    d = ("po", 0.69, R, "vss", "vss")
    row = [d, *mix(chain("po", 0.69, [R] * 9, pivot), chain("po", 0.69, [R] * 9, level)),
           ("po", 0.69, 191.68, "wid_source", "vss"), ("po", 0.69, 254.03, "vdd", "gain_top"), d]
    dividers = Chain(row, ["vref", "pivot", "vdd", "level", "level_low", "gain_top", "wid_source", "vss"])
    (a1, b1), (a2, b2) = sinks.tracks(), dividers.tracks()
    long_units = floor.part("left", [sinks, dividers], a1 + a2, b1 + b2)
    # the three 1 pF MIM capacitors over the long units' bodies: the holding amplifiers' dominant poles and
    # the reference loop's; their bottom plates (vss) shield the resistors from the plates above
    floor.over(long_units, [("amp_in_out", "vss"), ("amp_sum_out", "vss"), ("ref_drain", "vss")])

    # ---- beside the long units: the narrow rows ----

    # LEVEL BUFFER, STEERING RESISTOR, NB FINGERS AND CASCODES
    # the buffer pair ref sense sense ref, sources shared, dummies on their own diffusion; the steering
    # resistor's halves side by side between dummies, level_hold at their common top; the buffer's six tail
    # fingers and the replica's two sinks on one diffusion, pairs sharing a drain; the four cascodes on vref
    sd = ["buf_mirror", "buf_tail", "level_hold", "buf_tail", "buf_mirror"]
    pair = Mos(nfet, 10, 1, sd, shared(sd, "buf_tail", {"buf_mirror": "level", "level_hold": "level_sense"}))
    d = dummy(nfet, 10, 1, "vss")
    dpo = ("po", 0.69, 21.64, "vss", "vss")
    steer = Chain([dpo, ("po", 0.69, 21.64, "vc", "level_hold"), ("po", 0.69, 21.64, "vr", "level_hold"), dpo],
                  ["vc", "vr", "level_hold", "vss"])
    sd, gates = fingers("vss", ["buf_tail", "rep_casc", "buf_tail", "buf_tail"], {"buf_tail": "nb", "rep_casc": "nb"})
    cascodes = [Mos(lvt, 4, 1, ["tail_gate", "tail_casc"], ["vref"]),
                Mos(nfet, 4, 1, ["slope_gate", "itrim_s"], ["vref"]),
                Mos(nfet, 8, 1, ["intercept_gate", "itrim_i"], ["vref"]),
                Mos(lvt, 8, 1, ["rep_pgate", "rep_casc"], ["vref"])]
    floor.part("right", [d, pair, d, steer, Mos(nfet, 1, 2, sd, gates, dummy="vss"), *cascodes],
               ["buf_mirror", "buf_tail", "level_hold", "rep_casc", "tail_gate", "slope_gate", "intercept_gate", "rep_pgate"],
               ["level", "level_sense", "vc", "vr", "nb", "vref", "tail_casc", "itrim_s", "itrim_i"])

    # PMOS MIRRORS
    # the exponential mirror diode up up diode, pairs sharing a drain, dummies on vdd; the holding
    # amplifiers' and the buffer's loads, the intercept, replica and scale mirrors each interleaved or side
    # by side with a dummy at both ends
    sd, gates = fingers("vdd", ["exp_drain", "vc", "vc", "exp_drain"], {"exp_drain": "exp_drain", "vc": "exp_drain"})
    items = [Mos(pfet, 20, 2, sd, gates, dummy="vdd")]
    d = dummy(pfet, 2, 2, "vdd")
    for side in ("in", "sum"):
        m, o = f"amp_{side}_mirror", f"amp_{side}_out"
        items += [d, Mos(pfet, 2, 2, [m, "vdd", o], [m, m]), d]
    floor.part("right", items, [], ["exp_drain", "vc", "amp_in_mirror", "amp_in_out", "amp_sum_mirror", "amp_sum_out"],
               well="n")
    ig, rp = "intercept_gate", "rep_pgate"
    d2, d4, d8 = dummy(pfl, 4, 2, "vdd"), dummy(pfet, 4, 2, "vdd"), dummy(pfet, 8, 2, "vdd")
    d44 = dummy(pfet, 4, 4, "vdd")
    floor.part("right", [d2, Mos(pfl, 4, 2, ["buf_mirror", "vdd", "level_hold"], ["buf_mirror"] * 2), d2,
                         d8, Mos(pfet, 8, 2, [ig, "vdd", "exp_tap", "vdd", ig], [ig] * 4), d8,
                         d4, Mos(pfet, 4, 2, [rp, "vdd", "rep_gate", "vdd", rp], [rp] * 4), d4,
                         d44, Mos(pfet, 4, 4, ["scale_drain", "vdd", "ref_drain"], ["scale_drain"] * 2), d44], [],
               ["buf_mirror", "level_hold", ig, "exp_tap", rp, "rep_gate", "scale_drain", "ref_drain"], well="n")

    # ---- above the long units ----

    # HOLDING AMPLIFIERS AND FOLLOWERS
    # each pair ref sense sense ref on one diffusion, drains shared: both halves have one centroid and each
    # takes one edge; dummies on their own diffusion at both ends (the rows end on the tail node)
    amps = []
    for side in ("in", "sum"):
        t, m, o = f"amp_{side}_tail", f"amp_{side}_mirror", f"amp_{side}_out"
        sd = [t, m, t, o, t, o, t, m, t]
        amps += [dummy(lvt, 10, 1, "vss"), Mos(lvt, 10, 1, sd, shared(sd, t, {m: "pivot", o: f"vground_{side}"})),
                 dummy(lvt, 10, 1, "vss")]
    follow_in = Mos(lvt, 16, 1, ["gain_in", "vground_in"], ["amp_in_gate"])
    follow_sum = Mos(lvt, 8, 1, ["gain_sum", "vground_sum"], ["amp_sum_gate"])
    tails = Mos(nfet, 0.42, 2, ["amp_in_tail", "vss", "amp_sum_tail"], ["nb", "nb"])
    floor.part("either", [*amps, follow_in, follow_sum, tails],
                         ["amp_in_tail", "amp_in_mirror", "amp_sum_tail", "amp_sum_mirror", "gain_in", "gain_sum",
                          "amp_in_out", "amp_sum_out", "vss"],
                         ["pivot", "vground_in", "vground_sum", "amp_in_gate", "amp_sum_gate", "nb"])

    # EXPONENTIAL PAIR
    # drains c r ref ref r c c r ref ref r c, two fingers to a drain, exp_source between: every device's
    # centroid is the strip's centre and each exponential side takes one edge; dummies on their own diffusion
    # at both ends (the strip ends on exp_source). The cascodes c r r c, the r pair sharing vr, a dummy at
    # both ends; the source sinks share their drain.
    gate = {"exp_c_drain": "exp_gate", "exp_r_drain": "exp_gate", "ref_drain": "ref_gate"}
    order = ["exp_c_drain", "exp_r_drain", "ref_drain", "ref_drain", "exp_r_drain", "exp_c_drain"]
    sd, gates = fingers("exp_source", order + order[::-1], gate)
    cascodes = [Mos(nfet, 20, 1, ["exp_drain", "exp_c_drain"], ["level_low"]),
                Mos(nfet, 20, 1, ["exp_r_drain", "vr", "exp_r_drain"], ["level_low"] * 2),
                Mos(nfet, 20, 1, ["exp_c_drain", "exp_drain"], ["level_low"])]
    sink = Mos(nfet, 5, 1, ["vss", "exp_source", "vss"], ["sink_gate"] * 2, dummy="vss")
    d = dummy(nfet, 20, 1, "vss")
    floor.part("either", [d, Mos(nfet, 20, 1, sd, gates), d, d, *cascodes, d, sink],
                     ["exp_source", "exp_c_drain", "exp_r_drain", "exp_drain", "vr", "ref_drain", "vss"],
                     ["exp_gate", "ref_gate", "level_low", "sink_gate"], gap=0.5)

    # SCALING CHAINS
    # exp and ref units alternate through one row (res_high_po, n-diffusion, res_high_po), so that their
    # ratio, which sets the slope, and its temperature curve see one gradient; a dummy at both ends of the
    # row and of the n-diffusion run; the common diodes in the same ring
    def scale(side, gate_net, tap, at):
        """A chain of 20 units from its gate to the common diode, the intercept's tap `at` units along."""
        n = [gate_net] + [f"scale_{side}_{k}" for k in range(1, 20)] + ["scale_common"]
        n[at] = tap
        units = chain("po", 0.69, [8.42] * 2 + [44.2] * 10 + [8.42] * 6 + [8.52] * 2, n)
        return [u if k < 2 or k >= 12 else ("nd", 1.0, *u[2:]) for k, u in enumerate(units)]
    e, r = scale("exp", "exp_gate", "exp_tap", 18), scale("ref", "ref_gate", "ref_tap", 18)
    dpo, dnd = ("po", 0.69, 8.42, "vss", "vss"), ("nd", 1.0, 44.2, "vss", "vss")
    row = [dpo, *mix(e[:2], r[:2]), dnd, *mix(e[2:12], r[2:12]), dnd, *mix(e[12:], r[12:]), dpo]
    common = Mos(nfet, 8, 1, ["vss", "scale_common", "vss", "scale_common", "vss"], ["scale_common"] * 4, dummy="vss")
    scaling = Chain(row, ["exp_gate", "ref_gate", "exp_tap", "ref_tap", "scale_common", "vss"])
    above, below = scaling.tracks()
    floor.part("either", [scaling, common], above, below)

    # GAIN CELL
    # input, copy and sum pairs in the gain_top well, three rows i c s s c i rotated, so that each group has
    # its centroid on the array's centre and takes the edges of one row; dummies on gain_top
    gate = {"i": "gain_in", "c": "gain_in", "s": "gain_sum"}
    drain = {"i": "gain_in", "c": "gain_sum", "s": "gain_sum"}
    for pattern in ("icssci", "csiisc", "siccis"):
        sd, _ = fingers("gain_top", [drain[g] for g in pattern], {"gain_in": None, "gain_sum": None})
        gates = [gate[g] for g in pattern for _ in (0, 1)]
        floor.part("either", [Mos(pfl, 22.5, 4.5, sd, gates, dummy="gain_top")], ["gain_in", "gain_sum"],
                   ["gain_in", "gain_sum"], well="n", body="gain_top")
    # ref and exp of the tail pair alternate on one diffusion, drains at both ends (centroids 4.4 and 4.6 on a
    # row of ten fingers), in the gain_tail well; dummies on their own diffusion
    sd = ["ref_gate", "gain_tail", "exp_gate", "gain_tail"] * 2 + ["ref_gate", "gain_tail", "exp_gate"]
    d = dummy(pfl, 22.5, 4.5, "gain_tail")
    floor.part("either", [d, Mos(pfl, 22.5, 4.5, sd, shared(sd, "gain_tail", {"ref_gate": "gain_in", "exp_gate": "gain_sum"})), d],
               ["ref_gate", "exp_gate"], ["gain_in", "gain_sum"], well="n", body="gain_tail")

    # REPLICA AND WID
    # the diode at the quads' density and its copy over R_0 side by side, a dummy at both ends
    d = dummy(lvt, 19.6, 20, "vss")
    floor.part("either", [d, Mos(lvt, 19.6, 20, ["vss", "rep_gate"], ["rep_gate"]),
                          Mos(lvt, 19.6, 20, ["scale_drain", "wid_source"], ["rep_gate"]), d], [],
               ["rep_gate", "scale_drain", "wid_source"])

    # TAIL MIRROR
    # reference and output pairs r o o r, then o r r o, dummies on vdd: one centroid, each side one edge a row
    gate = {"tail_gate": "tail_gate", "gain_tail": "tail_gate"}
    for order in (["tail_gate", "gain_tail", "gain_tail", "tail_gate"], ["gain_tail", "tail_gate", "tail_gate", "gain_tail"]):
        sd, gates = fingers("vdd", order, gate)
        floor.part("either", [Mos(pfet, 16, 8, sd, gates, dummy="vdd")], [], ["tail_gate", "gain_tail"], well="n")

    # LOCAL PTAT DIODE AND TAIL SINK
    # side by side, a dummy at both ends: their mismatch sets the gain cell's tail
    d = dummy(nfet, 8, 16, "vss")
    floor.part("either", [d, Mos(nfet, 8, 16, ["nptat", "vss", "tail_casc"], ["nptat", "nptat"]), d], [],
               ["nptat", "tail_casc"])

    # PB UNITS
    # the local PTAT source and the two counter units
    floor.part("either", [Mos(pfet, 24, 12, ["nptat", "vdd", "ref_tap", "vdd"], ["pb"] * 3)], [], ["nptat", "ref_tap", "pb"],
               well="n")

    # SLOPE TRIM MIRROR
    # twenty input and five output fingers, pairs sharing a drain: output pairs in the middle of two rows,
    # the fifth at the end of the last row (its own drain); dummies at both ends
    gate = {"slope_gate": "slope_gate", "gain_tail": "slope_gate"}
    i, o = "slope_gate", "gain_tail"
    for order in ([i, o, i], [i, o, i], [i, i, i]):
        sd, gates = fingers("vdd", order, gate)
        floor.part("either", [Mos(pfet, 4, 8, sd, gates, dummy="vdd")], [], list(dict.fromkeys([i, *order])), well="n")
    sd, gates = fingers("vdd", [i, i, i], gate)
    floor.part("either", [dummy(pfet, 4, 8, "vdd"), Mos(pfet, 4, 8, [o] + sd + ["vdd"], [i] + gates + ["vdd"])],
               [], [i, o], well="n")

    # every net with a track takes a trunk where it needs one: the ports first
    nets = [net for (_, net) in block.tracks]
    block.order = PORTS + [net for net in dict.fromkeys(nets) if net not in PORTS]
    return block, floor


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    out.mkdir(parents=True, exist_ok=True)
    block, floor = expgen()
    block.trunks(floor.caps)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(block.cell)
    library.write_gds(out / "expgen.gds")


if __name__ == "__main__":
    main()
