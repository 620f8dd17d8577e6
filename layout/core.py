"""core and cmfb: placement of their rows (primitives in layout/draw.py)."""
import pathlib
import sys

import gdstk

from draw import RING, Block, Mos, Res, capacitor, width


def core():
    block = Block("core", "inp inn outp outn vc vr vcmfb nb vdd vss".split(),
                  "vss vdd nb inp inn srcp srcn dp dn vc vr outp outn vcmfb".split())

    # TAIL SINKS
    # pairs of fingers sharing a drain, A B B A then B A A B: one centroid, one end a side
    sd = ["vss"]
    for side in "pnnp" * 5 + "nppn" * 5:
        sd += ["srcp" if side == "p" else "srcn", "vss"]
    tails = block.part([Mos("nfet_01v8", 1, 2, sd, ["nb"] * 80, dummy="vss")], ["srcp", "srcn", "vss"], ["nb"], 0, 0)

    # INPUT PAIR AND DEGENERATION
    # one diffusion a unit of two fingers, units A B B A then B A A B, a dummy finger at each end;
    # dummies end the resistor row
    dummy = Mos("nfet_01v8_lvt", 14, 1, ["vss", "vss"], ["vss"])
    pair = [Mos("nfet_01v8_lvt", 14, 1, ["srcp", "dp", "srcp"] if unit == "a" else ["srcn", "dn", "srcn"],
                ["inp"] * 2 if unit == "a" else ["inn"] * 2) for unit in "abba" * 2 + "baab" * 2]
    degeneration = Res(2.85, 3.13, [("vss", "vss"), ("srcp", "degmid"), ("srcn", "degmid"), ("srcn", "degmid"),
                                    ("srcp", "degmid"), ("vss", "vss")])
    y = tails[3] + 1.0
    inputs = block.part([dummy, *pair, dummy, degeneration], ["dp", "dn", "degmid", "vss"], ["inp", "inn", "srcp", "srcn", "vss"], 0, y, gap=0.5)

    # PMOS SOURCES
    sd = ["vdd"]
    for side in "pnnp" * 2 + "nppn" * 2:
        sd += ["outp" if side == "p" else "outn", "vdd"]
    sources = [Mos("pfet_01v8", 4, 2, sd, ["vcmfb"] * 32, dummy="vdd")]
    pmos = block.part(sources, ["outp", "outn", "vdd"], ["vcmfb"], tails[2] - width(sources), y, well="n", toward="right")

    # STEERING QUADS
    # both quads in one diffusion a row, drains shared, so cascode and cross fingers alternate;
    # over the four rows every device has its centroid on the array's centre, and each row's
    # end fingers are one of each side; a dummy at each end, its gate and outer side run down onto
    # the ring: with a vss track below as well, Magic marked the diffusion's middle as over 15 um
    # from the ring's taps (LU.2)
    quads = {
        "a": ("outn dp outp dn outn dp outp dn outn", "vc"),  # casp crsp casn crsn ...
        "b": ("outn dn outp dp outn dn outp dp outn", "vr"),  # crsn casn crsp casp ...
        "c": ("outp dn outn dp outp dn outn dp outp", "vc"),  # casn crsn casp crsp ...
        "d": ("outp dp outn dn outp dp outn dn outp", "vr"),  # crsp casp crsn casn ...
    }
    y = base = max(inputs[3], pmos[3]) + 1.0
    for sd, first in quads.values():
        gates = ["vc", "vr"] * 4 if first == "vc" else ["vr", "vc"] * 4
        above = ["outp", "outn", "dp", "dn"] if first == "vc" else ["outn", "outp", "dn", "dp"]  # equal stubs over the rows
        row = block.part([Mos("nfet_01v8_lvt", 24.5, 20, sd.split(), gates, dummy="vss")], above, gates[:2], 0, y)
        y = row[3] + 1.0

    # LOADS
    # A B B A with dummies; each side's two units meet at loadp or loadn above
    loads = [Res(1.41, 36.5, [("vss", "vss"), ("vdd", "loadp"), ("vdd", "loadn"), ("outn", "loadn"), ("outp", "loadp"), ("vss", "vss")])]
    block.part(loads, ["loadp", "loadn", "vss"], ["vdd", "outp", "outn", "vss"], row[2] + 1.0, base, toward="right")
    block.trunks()
    return block.cell


def cmfb():
    block = Block("cmfb", "outp outn vcmref vcmfb nb vdd vss".split(),
                  "vss vdd nb outp outn vcmref sum ref pgate turn compare vcmfb".split())

    # NULLING RESISTOR AND MILLER CAPACITOR
    # top plate (met4) to zero, bottom plate (met3) to vcmfb
    null = block.part([Res(0.69, 25, [("compare", "zero")])], ["zero", "vcmfb"], ["compare"], 0, 0)
    wires = block.track_y
    x = null[2] + 3.5
    miller_w, miller_l = 40, 66  # 5.3 pF, as ip/cmfb.spice
    capacitor(block.cell, x, null[1], miller_w, miller_l, wires["zero"], wires["vcmfb"], null[2] - RING - 0.3)
    plates = [(null[1] - 0.2, null[1] + miller_l + 0.2)]

    # NMOS
    # the pairs' outp and outn halves take the ends; turn mirror diode, out, out, diode;
    # a dummy at each end of every row, and one between the mirror and the pgate sink
    sense = Mos("nfet_01v8_lvt", 4, 4, ["sum", "taila", "ref", "tailb", "sum"], ["outp", "vcmref", "vcmref", "outn"], dummy="vss")
    tails = Mos("nfet_01v8", 0.5, 2, ["taila", "vss", "tailb"], ["nb", "nb"], dummy="vss")
    mirror = Mos("nfet_01v8", 1, 2, ["turn", "vss", "compare", "vss", "turn", "vss", "pgate"],
                 ["turn", "turn", "turn", "turn", "vss", "nb"], dummy="vss")
    gain = Mos("nfet_01v8", 5, 1, ["vss", "vcmfb"] * 4 + ["vss"], ["compare"] * 8)
    nmos = block.part([sense, tails, mirror, gain], ["sum", "ref", "taila", "tailb", "pgate", "turn", "compare", "vcmfb", "vss"],
                      ["outp", "outn", "vcmref", "nb", "turn", "compare"], 0, max(null[3], null[1] + miller_l + 0.2) + 1.0)

    # PMOS
    # diode loads interleaved in pairs, sum at one end and ref at the other; each scaled copy
    # sits on its diode's centroid; a dummy at each end of both rows
    order = ["sum", "ref", "sum", "ref", "turn", "compare", "sum", "ref", "sum", "ref"]
    gates = {"sum": "sum", "ref": "ref", "turn": "sum", "compare": "ref"}
    sd, gate_nets = ["vdd"], []
    for drain in order:
        sd += [drain, "vdd"]
        gate_nets += [gates[drain]] * 2
    loads = Mos("pfet_01v8_lvt", 2, 2, sd, gate_nets, dummy="vdd")
    bias = Mos("pfet_01v8", 4, 2, ["pgate"] + ["vdd", "vcmfb"] * 4 + ["vdd"], ["pgate"] * 9, dummy="vdd")
    block.part([loads, bias], ["sum", "ref", "turn", "compare", "vcmfb", "pgate", "vdd"], ["sum", "ref", "pgate"],
               0.0, nmos[3] + 1.5, well="n")
    block.trunks(plates)
    return block.cell


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    out.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(core(), cmfb())
    library.write_gds(out / "core.gds")


if __name__ == "__main__":
    main()
