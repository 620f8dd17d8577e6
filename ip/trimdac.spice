.subckt trimdac d_int4 d_int3 d_int2 d_int1 d_int0 d_slp3 d_slp2 d_slp1 d_slp0 itrim_i itrim_s nb vdd vss

* LOCAL REFERENCE
* one nb finger into ten unit diodes: a tenth of it a unit by count (0.247 uA at tt; a word unit, its drain lower, 0.236 uA)
xref_sink ref_gate nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.5 uA; W 8 L 16 as bias's xdiode_dac, on whose gate it sits
xref_diode ref_gate ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pb_exp's density at W 16 L 8: 0.52 mV mismatch; at W 4 L 2 (2.1 mV) the pair set 0.34 % of the untrimmed slope's sigma
xref_source unit_gate ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xunit_diode1 unit_gate unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA/um, gm/ID 14, L 8: build/gmid/nfet_01v8.csv
xunit_diode2 unit_gate unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_diode3 unit_gate unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_diode4 unit_gate unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_diode5 unit_gate unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_diode6 unit_gate unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_diode7 unit_gate unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_diode8 unit_gate unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_diode9 unit_gate unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_diode10 unit_gate unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* D_INT4: 16 units
xd_int4_invp d_int4_bar d_int4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, static
xd_int4_invn d_int4_bar d_int4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd_int4_unit1 d_int4_unit1 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit1_on itrim_i d_int4 d_int4_unit1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to the output when the bit is 1
xd_int4_unit1_off vdd d_int4_bar d_int4_unit1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to vdd when the bit is 0
xd_int4_unit2 d_int4_unit2 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit2_on itrim_i d_int4 d_int4_unit2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit2_off vdd d_int4_bar d_int4_unit2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit3 d_int4_unit3 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit3_on itrim_i d_int4 d_int4_unit3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit3_off vdd d_int4_bar d_int4_unit3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit4 d_int4_unit4 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit4_on itrim_i d_int4 d_int4_unit4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit4_off vdd d_int4_bar d_int4_unit4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit5 d_int4_unit5 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit5_on itrim_i d_int4 d_int4_unit5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit5_off vdd d_int4_bar d_int4_unit5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit6 d_int4_unit6 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit6_on itrim_i d_int4 d_int4_unit6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit6_off vdd d_int4_bar d_int4_unit6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit7 d_int4_unit7 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit7_on itrim_i d_int4 d_int4_unit7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit7_off vdd d_int4_bar d_int4_unit7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit8 d_int4_unit8 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit8_on itrim_i d_int4 d_int4_unit8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit8_off vdd d_int4_bar d_int4_unit8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit9 d_int4_unit9 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit9_on itrim_i d_int4 d_int4_unit9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit9_off vdd d_int4_bar d_int4_unit9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit10 d_int4_unit10 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit10_on itrim_i d_int4 d_int4_unit10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit10_off vdd d_int4_bar d_int4_unit10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit11 d_int4_unit11 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit11_on itrim_i d_int4 d_int4_unit11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit11_off vdd d_int4_bar d_int4_unit11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit12 d_int4_unit12 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit12_on itrim_i d_int4 d_int4_unit12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit12_off vdd d_int4_bar d_int4_unit12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit13 d_int4_unit13 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit13_on itrim_i d_int4 d_int4_unit13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit13_off vdd d_int4_bar d_int4_unit13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit14 d_int4_unit14 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit14_on itrim_i d_int4 d_int4_unit14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit14_off vdd d_int4_bar d_int4_unit14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit15 d_int4_unit15 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit15_on itrim_i d_int4 d_int4_unit15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit15_off vdd d_int4_bar d_int4_unit15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit16 d_int4_unit16 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit16_on itrim_i d_int4 d_int4_unit16 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int4_unit16_off vdd d_int4_bar d_int4_unit16 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* D_INT3: 8 units
xd_int3_invp d_int3_bar d_int3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, static
xd_int3_invn d_int3_bar d_int3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd_int3_unit1 d_int3_unit1 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int3_unit1_on itrim_i d_int3 d_int3_unit1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to the output when the bit is 1
xd_int3_unit1_off vdd d_int3_bar d_int3_unit1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to vdd when the bit is 0
xd_int3_unit2 d_int3_unit2 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int3_unit2_on itrim_i d_int3 d_int3_unit2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int3_unit2_off vdd d_int3_bar d_int3_unit2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int3_unit3 d_int3_unit3 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int3_unit3_on itrim_i d_int3 d_int3_unit3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int3_unit3_off vdd d_int3_bar d_int3_unit3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int3_unit4 d_int3_unit4 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int3_unit4_on itrim_i d_int3 d_int3_unit4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int3_unit4_off vdd d_int3_bar d_int3_unit4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int3_unit5 d_int3_unit5 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int3_unit5_on itrim_i d_int3 d_int3_unit5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int3_unit5_off vdd d_int3_bar d_int3_unit5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int3_unit6 d_int3_unit6 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int3_unit6_on itrim_i d_int3 d_int3_unit6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int3_unit6_off vdd d_int3_bar d_int3_unit6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int3_unit7 d_int3_unit7 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int3_unit7_on itrim_i d_int3 d_int3_unit7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int3_unit7_off vdd d_int3_bar d_int3_unit7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int3_unit8 d_int3_unit8 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int3_unit8_on itrim_i d_int3 d_int3_unit8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int3_unit8_off vdd d_int3_bar d_int3_unit8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* D_INT2: 4 units
xd_int2_invp d_int2_bar d_int2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, static
xd_int2_invn d_int2_bar d_int2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd_int2_unit1 d_int2_unit1 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int2_unit1_on itrim_i d_int2 d_int2_unit1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to the output when the bit is 1
xd_int2_unit1_off vdd d_int2_bar d_int2_unit1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to vdd when the bit is 0
xd_int2_unit2 d_int2_unit2 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int2_unit2_on itrim_i d_int2 d_int2_unit2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int2_unit2_off vdd d_int2_bar d_int2_unit2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int2_unit3 d_int2_unit3 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int2_unit3_on itrim_i d_int2 d_int2_unit3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int2_unit3_off vdd d_int2_bar d_int2_unit3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int2_unit4 d_int2_unit4 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int2_unit4_on itrim_i d_int2 d_int2_unit4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int2_unit4_off vdd d_int2_bar d_int2_unit4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* D_INT1: 2 units
xd_int1_invp d_int1_bar d_int1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, static
xd_int1_invn d_int1_bar d_int1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd_int1_unit1 d_int1_unit1 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int1_unit1_on itrim_i d_int1 d_int1_unit1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to the output when the bit is 1
xd_int1_unit1_off vdd d_int1_bar d_int1_unit1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to vdd when the bit is 0
xd_int1_unit2 d_int1_unit2 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int1_unit2_on itrim_i d_int1 d_int1_unit2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int1_unit2_off vdd d_int1_bar d_int1_unit2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* D_INT0: 1 unit
xd_int0_invp d_int0_bar d_int0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, static
xd_int0_invn d_int0_bar d_int0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd_int0_unit1 d_int0_unit1 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_int0_unit1_on itrim_i d_int0 d_int0_unit1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to the output when the bit is 1
xd_int0_unit1_off vdd d_int0_bar d_int0_unit1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to vdd when the bit is 0

* D_SLP3: 8 units
xd_slp3_invp d_slp3_bar d_slp3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, static
xd_slp3_invn d_slp3_bar d_slp3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd_slp3_unit1 d_slp3_unit1 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp3_unit1_on itrim_s d_slp3 d_slp3_unit1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to the output when the bit is 1
xd_slp3_unit1_off vdd d_slp3_bar d_slp3_unit1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to vdd when the bit is 0
xd_slp3_unit2 d_slp3_unit2 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp3_unit2_on itrim_s d_slp3 d_slp3_unit2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp3_unit2_off vdd d_slp3_bar d_slp3_unit2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp3_unit3 d_slp3_unit3 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp3_unit3_on itrim_s d_slp3 d_slp3_unit3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp3_unit3_off vdd d_slp3_bar d_slp3_unit3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp3_unit4 d_slp3_unit4 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp3_unit4_on itrim_s d_slp3 d_slp3_unit4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp3_unit4_off vdd d_slp3_bar d_slp3_unit4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp3_unit5 d_slp3_unit5 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp3_unit5_on itrim_s d_slp3 d_slp3_unit5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp3_unit5_off vdd d_slp3_bar d_slp3_unit5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp3_unit6 d_slp3_unit6 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp3_unit6_on itrim_s d_slp3 d_slp3_unit6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp3_unit6_off vdd d_slp3_bar d_slp3_unit6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp3_unit7 d_slp3_unit7 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp3_unit7_on itrim_s d_slp3 d_slp3_unit7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp3_unit7_off vdd d_slp3_bar d_slp3_unit7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp3_unit8 d_slp3_unit8 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp3_unit8_on itrim_s d_slp3 d_slp3_unit8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp3_unit8_off vdd d_slp3_bar d_slp3_unit8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* D_SLP2: 4 units
xd_slp2_invp d_slp2_bar d_slp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, static
xd_slp2_invn d_slp2_bar d_slp2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd_slp2_unit1 d_slp2_unit1 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp2_unit1_on itrim_s d_slp2 d_slp2_unit1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to the output when the bit is 1
xd_slp2_unit1_off vdd d_slp2_bar d_slp2_unit1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to vdd when the bit is 0
xd_slp2_unit2 d_slp2_unit2 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp2_unit2_on itrim_s d_slp2 d_slp2_unit2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp2_unit2_off vdd d_slp2_bar d_slp2_unit2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp2_unit3 d_slp2_unit3 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp2_unit3_on itrim_s d_slp2 d_slp2_unit3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp2_unit3_off vdd d_slp2_bar d_slp2_unit3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp2_unit4 d_slp2_unit4 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp2_unit4_on itrim_s d_slp2 d_slp2_unit4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp2_unit4_off vdd d_slp2_bar d_slp2_unit4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* D_SLP1: 2 units
xd_slp1_invp d_slp1_bar d_slp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, static
xd_slp1_invn d_slp1_bar d_slp1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd_slp1_unit1 d_slp1_unit1 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp1_unit1_on itrim_s d_slp1 d_slp1_unit1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to the output when the bit is 1
xd_slp1_unit1_off vdd d_slp1_bar d_slp1_unit1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to vdd when the bit is 0
xd_slp1_unit2 d_slp1_unit2 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp1_unit2_on itrim_s d_slp1 d_slp1_unit2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp1_unit2_off vdd d_slp1_bar d_slp1_unit2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* D_SLP0: 1 unit
xd_slp0_invp d_slp0_bar d_slp0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, static
xd_slp0_invn d_slp0_bar d_slp0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd_slp0_unit1 d_slp0_unit1 unit_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_slp0_unit1_on itrim_s d_slp0 d_slp0_unit1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to the output when the bit is 1
xd_slp0_unit1_off vdd d_slp0_bar d_slp0_unit1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to vdd when the bit is 0

.ends trimdac
