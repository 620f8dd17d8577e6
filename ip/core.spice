.subckt core inp inn outp outn vc vr vcmfb nb vdd vss

* TAIL SINKS
* 40 nb units a side, 96 uA at tt: gm/ID 10, L 2: build/gmid/nfet_01v8.csv; W 1 fingers as in the bias
* diode, since wider fingers run high from the narrow-width shift
xtailp1 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp2 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp3 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp4 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp5 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp6 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp7 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp8 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp9 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp10 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp11 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp12 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp13 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp14 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp15 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp16 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp17 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp18 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp19 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp20 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp21 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp22 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp23 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp24 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp25 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp26 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp27 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp28 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp29 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp30 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp31 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp32 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp33 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp34 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp35 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp36 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp37 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp38 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp39 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailp40 srcp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn1 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn2 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn3 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn4 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn5 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn6 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn7 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn8 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn9 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn10 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn11 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn12 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn13 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn14 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn15 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn16 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn17 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn18 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn19 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn20 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn21 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn22 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn23 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn24 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn25 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn26 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn27 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn28 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn29 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn30 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn31 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn32 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn33 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn34 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn35 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn36 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn37 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn38 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn39 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn40 srcn nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dummies at the row ends, off
xdumt1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdumt2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DEGENERATION
* 250 Ohm a side between the sources, two 500 Ohm units in parallel each, to the common point degmid
xdegp1 srcp degmid vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xdegp2 srcp degmid vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xdegn1 srcn degmid vss sky130_fd_pr__res_high_po w=2.85 l=3.13
xdegn2 srcn degmid vss sky130_fd_pr__res_high_po w=2.85 l=3.13

* INPUT PAIR
* W 224 in 16 fingers, L 1: gm/ID 21 at 6 uA a finger: build/gmid/nfet_01v8_lvt.csv; weak inversion keeps
* the sources low, so the tails keep their margin
xinp1 dp inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinp2 dp inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinp3 dp inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinp4 dp inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinp5 dp inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinp6 dp inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinp7 dp inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinp8 dp inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinp9 dp inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinp10 dp inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinp11 dp inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinp12 dp inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinp13 dp inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinp14 dp inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinp15 dp inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinp16 dp inp srcp vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinn1 dn inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinn2 dn inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinn3 dn inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinn4 dn inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinn5 dn inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinn6 dn inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinn7 dn inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinn8 dn inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinn9 dn inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinn10 dn inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinn11 dn inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinn12 dn inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinn13 dn inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinn14 dn inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinn15 dn inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xinn16 dn inn srcn vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
* dummies at the row ends, off, a diffusion each
xdumi1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xdumi2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* STEERING QUADS
* 48 uA a device at balance in 8 fingers of W 24.5 L 20, Vov about 0.19 V: in saturation the signal
* splits by the gate difference (2.6 per volt), not by a current ratio. The split's zero has 0.18 mV
* sigma a device pair at half this current (30 seeds, tt); doubling the current per finger area
* takes the floor at the tt ceiling's x (0.0047) to 4 to 6 % (expgen_floor, 30 seeds). L 20 is the longest binned length.
* drain dp (inp side): cascode to outn, cross to outp; outp - outn follows inp - inn when vc > vr
xcasp1 outn vc dp vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcasp2 outn vc dp vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcasp3 outn vc dp vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcasp4 outn vc dp vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcasp5 outn vc dp vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcasp6 outn vc dp vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcasp7 outn vc dp vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcasp8 outn vc dp vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcrsp1 outp vr dp vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcrsp2 outp vr dp vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcrsp3 outp vr dp vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcrsp4 outp vr dp vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcrsp5 outp vr dp vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcrsp6 outp vr dp vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcrsp7 outp vr dp vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcrsp8 outp vr dp vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcasn1 outp vc dn vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcasn2 outp vc dn vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcasn3 outp vc dn vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcasn4 outp vc dn vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcasn5 outp vc dn vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcasn6 outp vc dn vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcasn7 outp vc dn vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcasn8 outp vc dn vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcrsn1 outn vr dn vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcrsn2 outn vr dn vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcrsn3 outn vr dn vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcrsn4 outn vr dn vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcrsn5 outn vr dn vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcrsn6 outn vr dn vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcrsn7 outn vr dn vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xcrsn8 outn vr dn vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
* dummies at the row ends, off, sharing the end drain: two rows end on outp, two on outn
xdumqp1 outp vss vss vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xdumqp2 outp vss vss vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xdumqp3 outp vss vss vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xdumqp4 outp vss vss vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xdumqn1 outn vss vss vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xdumqn2 outn vss vss vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xdumqn3 outn vss vss vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xdumqn4 outn vss vss vss sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58

* LOADS
* R_L 17 kOhm a side in two series units
xloadp1 vdd loadp vss sky130_fd_pr__res_high_po w=1.41 l=36.5
xloadp2 loadp outp vss sky130_fd_pr__res_high_po w=1.41 l=36.5
xloadn1 vdd loadn vss sky130_fd_pr__res_high_po w=1.41 l=36.5
xloadn2 loadn outn vss sky130_fd_pr__res_high_po w=1.41 l=36.5

* PMOS SOURCES
* 55 uA a side at tt; the cmfb moves it as it trims the common mode
* W 64 in 16 fingers, L 2: gm/ID 8.4: build/gmid/pfet_01v8.csv
xsrcp1 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcp2 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcp3 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcp4 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcp5 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcp6 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcp7 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcp8 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcp9 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcp10 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcp11 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcp12 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcp13 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcp14 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcp15 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcp16 outp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcn1 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcn2 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcn3 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcn4 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcn5 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcn6 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcn7 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcn8 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcn9 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcn10 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcn11 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcn12 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcn13 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcn14 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcn15 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcn16 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dummies at the row ends, off
xdums1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdums2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends core
