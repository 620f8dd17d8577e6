.subckt bias iptat vref nb_core nb_cmfb nb_out pb_out nb_exp pb_exp nb_dac vcmref vdd vss

* MASTER DIODE
* 10 uA PTAT in W 4 at 2.5 uA/um: gm/ID 10, L 2: build/gmid/nfet_01v8.csv
xmaster1 iptat iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmaster2 iptat iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmaster3 iptat iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmaster4 iptat iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* UNIT SINKS
* one master finger each, 2.5 uA; each drains a PMOS diode of the same size, so both
* share one drain voltage and their error against the master is common to every line.
* No cascode: at ss_cold only 0.45 V lies below the PMOS diodes, two devices need 0.48 V.
xsink_ref pref iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_pbout pb_out iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS DIODES
* 2.5 uA in W 4 at 0.625 uA/um: gm/ID 10, L 2: build/gmid/pfet_01v8.csv
xdiode_pbout pb_out pb_out vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_ref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NB LINE SOURCES
* nb_out is mirrored from the UT/R line's diode (pb_exp), like nb_dac: the outstage's gain
* is gm R_L, which holds with R and T only on a current of UT/R. pb_out stays on iptat and
* is not used by the outstage. No cascode: every source drains an identical nb diode, so
* all lines match each other; a pfet_01v8 cascode could only hold them near 0.3 V, not at
* the reference's Vsg (vdd - 2 Vsg < 0), and would not remove their common error.
xpout nb_out pb_exp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ from the UT/R line below; W 24 L 12 as every pb_exp unit (below)
xpcore nb_core pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcmfb nb_cmfb pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpexp nb_exp pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdac nb_dac pb_exp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ from the UT/R line below; the slope DAC's reference

* NB LINE DIODES
* 2.5 uA in W 1: gm/ID 10, L 2: build/gmid/nfet_01v8.csv
xdiode_core nb_core nb_core vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_cmfb nb_cmfb nb_cmfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_out nb_out nb_out vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_exp nb_exp nb_exp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_dac nb_dac nb_dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W 8 L 16, as the DAC's xref_sink: its mismatch moved the untrimmed slope 0.25 % sigma at W 1 L 2 (expgen_slope, +1 mV at tt)

* UT/R LINE
* two source-degenerated Widlar stages in cascade: each stage's resistor carries UT ln(8 I_in / I_out), and
* the second stage takes the first one's R-dependence down by its own log, so pb_exp and nb_dac hold no
* absolute resistance. No loop, no start-up.
xwid1_source wid1_in pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwid1_a wid1_in wid1_in vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1.25 uA, weak inversion; eight fingers on its gate
xwid1_b1 wid1_casc wid1_in wid1_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid1_b2 wid1_casc wid1_in wid1_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid1_b3 wid1_casc wid1_in wid1_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid1_b4 wid1_casc wid1_in wid1_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid1_b5 wid1_casc wid1_in wid1_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid1_b6 wid1_casc wid1_in wid1_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid1_b7 wid1_casc wid1_in wid1_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid1_b8 wid1_casc wid1_in wid1_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid1_r wid1_s vss vss sky130_fd_pr__res_high_po w=1.41 l=233.17 $ 54 kOhm; W 1.41, a kit width (the contact head, about 390 Ohm per um of width, is fixed, so L does not scale as W)
xwid1_cascode wid1_out vref wid1_casc vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gate at vref: without it DIBL moved the line 1 % between 1.7 and 1.9 V
xwid1_diode wid1_out wid1_out vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ W 16 L 8, not W 2 L 2: 1.25 uA, Vsg within 0.1 V of the small finger's, mismatch 0.52 mV against 2.9 mV; it set 1.1 % of slope sigma
xwid2_source1 wid2_in wid1_out vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xwid1_diode
xwid2_source2 wid2_in wid1_out vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xwid2_a1 wid2_in wid2_in vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ four fingers against 32, not two against 16: the pair's offset is a voltage against UT ln 8 on the resistor, an error that grows as 1/T; twice the area halves it (0.38 % of slope sigma at two)
xwid2_a2 wid2_in wid2_in vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_a3 wid2_in wid2_in vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_a4 wid2_in wid2_in vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b1 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b2 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b3 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b4 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b5 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b6 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b7 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b8 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b9 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b10 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b11 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b12 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b13 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b14 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b15 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b16 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b17 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b18 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b19 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b20 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b21 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b22 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b23 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b24 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b25 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b26 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b27 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b28 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b29 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b30 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b31 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_b32 wid2_casc wid2_in wid2_s vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xwid2_r wid2_s vss vss sky130_fd_pr__res_high_po w=1.41 l=117.52 $ 27 kOhm: 2.5 uA at tt
xwid2_cascode pb_exp vref wid2_casc vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiode_pbexp pb_exp pb_exp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ W 24 L 12, not W 4 L 2, for every pb_exp unit (xpout, xpdac, expgen's xptat_source and xcounter): same W/L and Vsg, 0.35 mV mismatch against 2.1 mV; at W 4 L 2 this mirror set 2.9 % of the untrimmed slope's sigma

* VCMREF DIVIDER
* nine equal units of about 56 kOhm, k = 2/9; 1.8 uA into vref at tt; W 0.69, a kit width
xdivtop1 vdd div1 vss sky130_fd_pr__res_high_po w=0.69 l=117.62
xdivtop2 div1 div2 vss sky130_fd_pr__res_high_po w=0.69 l=117.62
xdivtop3 div2 div3 vss sky130_fd_pr__res_high_po w=0.69 l=117.62
xdivtop4 div3 div4 vss sky130_fd_pr__res_high_po w=0.69 l=117.62
xdivtop5 div4 div5 vss sky130_fd_pr__res_high_po w=0.69 l=117.62
xdivtop6 div5 div6 vss sky130_fd_pr__res_high_po w=0.69 l=117.62
xdivtop7 div6 vcmref vss sky130_fd_pr__res_high_po w=0.69 l=117.62
xdivbot1 vcmref div8 vss sky130_fd_pr__res_high_po w=0.69 l=117.62
xdivbot2 div8 vref vss sky130_fd_pr__res_high_po w=0.69 l=117.62

.ends bias
