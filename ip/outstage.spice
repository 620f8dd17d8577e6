.subckt outstage inp inn outp outn vref nb pb vdd vss

* LOCAL PMOS REFERENCE
* PMOS sources and NMOS tails both come from the one nb unit below, so the output CM rests on
* a local ratio and on no ratio between two bias lines (single nb units of W 1 L 2 differ by
* 4.7 % sigma a pair); pb is not used.
* nb is the bias block's UT/R line (res_high_po): the pair's gm then goes as 1/R and holds
* gm R_L and gm R_S over the resistor corner and temperature; from iptat the gain followed R
* (13.67 to 16.07 dB over the corners and crossings, outstage_ac).
* nb unit: 2.5 uA at tt (1.9 to 3.3 uA over the corners), gm/ID 10, L 2: build/gmid/nfet_01v8.csv
xnbunit pgate nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* P unit 2.5 uA: gm/ID 10, L 4, W 9: build/gmid/pfet_01v8.csv; area for matching
xpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58

* LOCAL NMOS REFERENCE
* four P units into four N units, 10 uA; N unit: gm/ID 15, L 8, W 12: build/gmid/nfet_01v8.csv
* The resistor drops 0.22 V so that the N units' drains sit near the tails' (0.42 against
* 0.35 V at tt) rather than at their gate (0.64 V): the output CM error over the corners
* fell from 3.4..8.6 mV to -1.7..3.9 mV (outstage_ac).
xpmirror1 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xpmirror2 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xpmirror3 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xpmirror4 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xvdsmatch ngate ndrain vss sky130_fd_pr__res_high_po w=1.41 l=94.95 $ 22 kOhm
xndiode1 ndrain ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xndiode2 ndrain ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xndiode3 ndrain ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xndiode4 ndrain ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

* PMOS SOURCES
* twelve P units a side, 30 uA: the current that centres the gain at 15 dB with the L 0.18
* pair and one degeneration unit (ten gave 14.12 to 14.62 dB, thirteen 15.09 to 15.51 dB)
xsourcep1 outp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsourcep2 outp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsourcep3 outp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsourcep4 outp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsourcep5 outp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsourcep6 outp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsourcep7 outp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsourcep8 outp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsourcep9 outp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsourcep10 outp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsourcep11 outp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsourcep12 outp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsourcen1 outn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsourcen2 outn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsourcen3 outn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsourcen4 outn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsourcen5 outn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsourcen6 outn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsourcen7 outn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsourcen8 outn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsourcen9 outn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsourcen10 outn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsourcen11 outn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58
xsourcen12 outn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=4 ad=2.61 as=2.61 pd=18.58 ps=18.58

* TAIL SINKS
* twelve N units a side, 30 uA; gm/ID 15 keeps Vdsat low: 0.30 V across them at ss_cold
xtailp1 sp ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailp2 sp ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailp3 sp ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailp4 sp ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailp5 sp ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailp6 sp ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailp7 sp ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailp8 sp ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailp9 sp ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailp10 sp ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailp11 sp ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailp12 sp ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailn1 sn ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailn2 sn ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailn3 sn ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailn4 sn ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailn5 sn ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailn6 sn ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailn7 sn ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailn8 sn ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailn9 sn ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailn10 sn ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailn11 sn ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtailn12 sn ngate vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

* INPUT PAIR
* 30 uA a side, W 16 in two fingers at L 0.18: gm/ID 20 at tt, 17 to 23 over the corners
* (outstage_headroom). Nearer weak inversion than W 12 L 0.35 (gm/ID 18), so gm follows the
* UT/R current more closely: on the UT/R line the gain spread over the corners and crossings
* fell from 0.90 dB (W 12 L 0.35) to 0.49 dB. Gate area 2.9 um2 a side keeps the input at
* 37 to 40 fF a side at 1 MHz.
xinp1 outn inp sp vss sky130_fd_pr__nfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinp2 outn inp sp vss sky130_fd_pr__nfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinn1 outp inn sn vss sky130_fd_pr__nfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinn2 outp inn sn vss sky130_fd_pr__nfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DEGENERATION
* one load unit between the sources: R_S = 1.09 kOhm a half, (gm + gmb) R_S = 0.75 at tt
* unit W 1.41 (a kit width), L 8.2: 2.17 kOhm at tt, within 0.2 % of the former W 1 L 5.5
* over the resistor corners and -20 to 85 C; L does not scale as W, since the contact head
* (about 345 Ohm per um of width, no TC) stays fixed
xdegen sp sn vss sky130_fd_pr__res_high_po w=1.41 l=8.2

* LOADS
* ten units a side, 21.7 kOhm returned to vref: I R_L = 0.64 V at tt (it goes as T on the UT/R
* line), over the 0.6 V that the output CM budget assumed; the CM error that bound is for stays
* at -4.3 to +5.2 mV over the corners and crossings and 3.6 mV sigma (outstage_ac); pole with 0.5 pF
* near 14 MHz
xloadp1 outp loadp1 vss sky130_fd_pr__res_high_po w=1.41 l=8.2
xloadp2 loadp1 loadp2 vss sky130_fd_pr__res_high_po w=1.41 l=8.2
xloadp3 loadp2 loadp3 vss sky130_fd_pr__res_high_po w=1.41 l=8.2
xloadp4 loadp3 loadp4 vss sky130_fd_pr__res_high_po w=1.41 l=8.2
xloadp5 loadp4 loadp5 vss sky130_fd_pr__res_high_po w=1.41 l=8.2
xloadp6 loadp5 loadp6 vss sky130_fd_pr__res_high_po w=1.41 l=8.2
xloadp7 loadp6 loadp7 vss sky130_fd_pr__res_high_po w=1.41 l=8.2
xloadp8 loadp7 loadp8 vss sky130_fd_pr__res_high_po w=1.41 l=8.2
xloadp9 loadp8 loadp9 vss sky130_fd_pr__res_high_po w=1.41 l=8.2
xloadp10 loadp9 vref vss sky130_fd_pr__res_high_po w=1.41 l=8.2
xloadn1 outn loadn1 vss sky130_fd_pr__res_high_po w=1.41 l=8.2
xloadn2 loadn1 loadn2 vss sky130_fd_pr__res_high_po w=1.41 l=8.2
xloadn3 loadn2 loadn3 vss sky130_fd_pr__res_high_po w=1.41 l=8.2
xloadn4 loadn3 loadn4 vss sky130_fd_pr__res_high_po w=1.41 l=8.2
xloadn5 loadn4 loadn5 vss sky130_fd_pr__res_high_po w=1.41 l=8.2
xloadn6 loadn5 loadn6 vss sky130_fd_pr__res_high_po w=1.41 l=8.2
xloadn7 loadn6 loadn7 vss sky130_fd_pr__res_high_po w=1.41 l=8.2
xloadn8 loadn7 loadn8 vss sky130_fd_pr__res_high_po w=1.41 l=8.2
xloadn9 loadn8 loadn9 vss sky130_fd_pr__res_high_po w=1.41 l=8.2
xloadn10 loadn9 vref vss sky130_fd_pr__res_high_po w=1.41 l=8.2

.ends outstage
