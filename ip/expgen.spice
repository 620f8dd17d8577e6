.subckt expgen vctrl vref vc vr itrim_i itrim_s nb pb vdd vss
+ amp_in_out amp_in_gate amp_sum_out amp_sum_gate ref_drain sink_gate level_hold level_sense
* The four loops are closed outside, each pin pair tied (emevga.spice), so that a bench can open one.

* PIVOT DIVIDER
* nine 100 kOhm units, pivot = 7/9 vref = 0.70 V; 1 uA from vref
xpivot_top1 vref pivot_top_1 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xpivot_top2 pivot_top_1 pivot vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xpivot_bottom1 pivot pivot_bottom_1 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xpivot_bottom2 pivot_bottom_1 pivot_bottom_2 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xpivot_bottom3 pivot_bottom_2 pivot_bottom_3 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xpivot_bottom4 pivot_bottom_3 pivot_bottom_4 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xpivot_bottom5 pivot_bottom_4 pivot_bottom_5 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xpivot_bottom6 pivot_bottom_5 pivot_bottom_6 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xpivot_bottom7 pivot_bottom_6 vss vss sky130_fd_pr__res_high_po w=0.69 l=211.23

* LEVEL DIVIDER
* level_low, two units lower (vref + 2/9 (vdd - vref)), biases the exponential pair's cascodes
* nine 100 kOhm units from vdd to vref, level = vref + 4/9 (vdd - vref) = 1.30 V at 1.8 V: the midpoint of vc
* and vr, so the quads' sources (the input-pair drains) move with vdd as vcmref does
xlevel_top1 vdd level_top_1 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xlevel_top2 level_top_1 level_top_2 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xlevel_top3 level_top_2 level_top_3 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xlevel_top4 level_top_3 level_top_4 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xlevel_top5 level_top_4 level vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xlevel_bottom1 level level_bottom_1 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xlevel_bottom2 level_bottom_1 level_low vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xlevel_bottom3 level_low level_bottom_3 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xlevel_bottom4 level_bottom_3 vref vss sky130_fd_pr__res_high_po w=0.69 l=211.23

* CONTROL RESISTOR
* 1.35 MOhm from vctrl into the held node vground_in: control current (vctrl - 0.7 V)/1.35 MOhm
xcontrol1 vctrl control_1 vss sky130_fd_pr__res_high_po w=0.69 l=238.16
xcontrol2 control_1 control_2 vss sky130_fd_pr__res_high_po w=0.69 l=238.16
xcontrol3 control_2 control_3 vss sky130_fd_pr__res_high_po w=0.69 l=238.16
xcontrol4 control_3 control_4 vss sky130_fd_pr__res_high_po w=0.69 l=238.16
xcontrol5 control_4 control_5 vss sky130_fd_pr__res_high_po w=0.69 l=238.16
xcontrol6 control_5 control_6 vss sky130_fd_pr__res_high_po w=0.69 l=238.16
xcontrol7 control_6 control_7 vss sky130_fd_pr__res_high_po w=0.69 l=238.16
xcontrol8 control_7 control_8 vss sky130_fd_pr__res_high_po w=0.69 l=238.16
xcontrol9 control_8 control_9 vss sky130_fd_pr__res_high_po w=0.69 l=238.16
xcontrol10 control_9 control_10 vss sky130_fd_pr__res_high_po w=0.69 l=238.16
xcontrol11 control_10 control_11 vss sky130_fd_pr__res_high_po w=0.69 l=238.16
xcontrol12 control_11 vground_in vss sky130_fd_pr__res_high_po w=0.69 l=238.16

* LOCAL PTAT LINE
* one pb unit into an nfet diode: the gain cell's tail follows UT/R of the bias line, so the slope is a ratio
* of resistors and of currents, with no absolute resistance
xptat_source nptat pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ one pb_exp unit (W 24 L 12 as in bias), 2.5 uA at tt
xptat_diode nptat nptat vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W 8 L 16, not W 1 L 2: same W/L, 0.3 mV mismatch against 2.4 mV; with xtail_sink1 it set 3.4 % of the untrimmed slope's sigma

* INPUT SINKS
* I_s = 0.7 V/900 kOhm (0.78 uA)
xinput_fixed1 vground_in input_fixed_1 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xinput_fixed2 input_fixed_1 input_fixed_2 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xinput_fixed3 input_fixed_2 input_fixed_3 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xinput_fixed4 input_fixed_3 input_fixed_4 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xinput_fixed5 input_fixed_4 input_fixed_5 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xinput_fixed6 input_fixed_5 input_fixed_6 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xinput_fixed7 input_fixed_6 input_fixed_7 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xinput_fixed8 input_fixed_7 input_fixed_8 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xinput_fixed9 input_fixed_8 vss vss sky130_fd_pr__res_high_po w=0.69 l=211.23
* twice I_s at vground_sum: two strings
xsum_fixed_a1 vground_sum sum_fixed_a_1 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xsum_fixed_a2 sum_fixed_a_1 sum_fixed_a_2 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xsum_fixed_a3 sum_fixed_a_2 sum_fixed_a_3 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xsum_fixed_a4 sum_fixed_a_3 sum_fixed_a_4 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xsum_fixed_a5 sum_fixed_a_4 sum_fixed_a_5 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xsum_fixed_a6 sum_fixed_a_5 sum_fixed_a_6 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xsum_fixed_a7 sum_fixed_a_6 sum_fixed_a_7 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xsum_fixed_a8 sum_fixed_a_7 sum_fixed_a_8 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xsum_fixed_a9 sum_fixed_a_8 vss vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xsum_fixed_b1 vground_sum sum_fixed_b_1 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xsum_fixed_b2 sum_fixed_b_1 sum_fixed_b_2 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xsum_fixed_b3 sum_fixed_b_2 sum_fixed_b_3 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xsum_fixed_b4 sum_fixed_b_3 sum_fixed_b_4 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xsum_fixed_b5 sum_fixed_b_4 sum_fixed_b_5 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xsum_fixed_b6 sum_fixed_b_5 sum_fixed_b_6 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xsum_fixed_b7 sum_fixed_b_6 sum_fixed_b_7 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xsum_fixed_b8 sum_fixed_b_7 sum_fixed_b_8 vss sky130_fd_pr__res_high_po w=0.69 l=211.23
xsum_fixed_b9 sum_fixed_b_8 vss vss sky130_fd_pr__res_high_po w=0.69 l=211.23

* HOLDING AMPLIFIER AT VGROUND_IN
xamp_in_tail amp_in_tail nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1.03 uA nb finger, gm/ID 10, L 2: build/gmid/nfet_01v8.csv
xamp_in_ref1 amp_in_mirror pivot amp_in_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 13 nA/um, gm/ID 27, L 1: build/gmid/nfet_01v8_lvt.csv; weak inversion keeps the tail node up
xamp_in_ref2 amp_in_mirror pivot amp_in_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xamp_in_ref3 amp_in_mirror pivot amp_in_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xamp_in_ref4 amp_in_mirror pivot amp_in_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xamp_in_sense1 amp_in_out vground_in amp_in_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xamp_in_sense2 amp_in_out vground_in amp_in_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xamp_in_sense3 amp_in_out vground_in amp_in_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xamp_in_sense4 amp_in_out vground_in amp_in_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xamp_in_load amp_in_mirror amp_in_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.26 uA/um, gm/ID 13, L 2: build/gmid/pfet_01v8.csv
xamp_in_loadout amp_in_out amp_in_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfollow_in gain_in amp_in_gate vground_in vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ follower, gm/ID 28 to 30 at ss_lowrc, L 1: build/gmid/nfet_01v8_lvt.csv; W 16, not 8: Vdsat 6 mV lower, 59 mV over it at vctrl 0.3 V and ss_lowrc (expgen_headroom)
xamp_in_comp amp_in_out vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF: dominant pole

* HOLDING AMPLIFIER AT VGROUND_SUM
xamp_sum_tail amp_sum_tail nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1.03 uA nb finger, gm/ID 10, L 2: build/gmid/nfet_01v8.csv
xamp_sum_ref1 amp_sum_mirror pivot amp_sum_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 13 nA/um, gm/ID 27, L 1: build/gmid/nfet_01v8_lvt.csv; weak inversion keeps the tail node up
xamp_sum_ref2 amp_sum_mirror pivot amp_sum_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xamp_sum_ref3 amp_sum_mirror pivot amp_sum_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xamp_sum_ref4 amp_sum_mirror pivot amp_sum_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xamp_sum_sense1 amp_sum_out vground_sum amp_sum_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xamp_sum_sense2 amp_sum_out vground_sum amp_sum_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xamp_sum_sense3 amp_sum_out vground_sum amp_sum_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xamp_sum_sense4 amp_sum_out vground_sum amp_sum_tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xamp_sum_load amp_sum_mirror amp_sum_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.26 uA/um, gm/ID 13, L 2: build/gmid/pfet_01v8.csv
xamp_sum_loadout amp_sum_out amp_sum_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfollow_sum gain_sum amp_sum_gate vground_sum vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower, gm/ID 22 to 24, L 1: build/gmid/nfet_01v8_lvt.csv
xamp_sum_comp amp_sum_out vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF: dominant pole

* GAIN CELL
* all in own wells with body at source, so both pairs see the same slope factor. Fingers of W 22.5 L 4.5: at
* a fixed inversion level the gate capacitance over gm goes as L^2, and the input nodes (29 gates) set the gain's
* settling after a control step (6.5 us with L 8, 5.8 us with W 30 L 6 at ss_hot, 4.8 us with 21 gates).
* Twelve input, copy and sum fingers, not eight: the copy of I1 against its input diode is a weak-inversion
* mirror whose offset set 0.8 % of the untrimmed slope's sigma a side at eight (expgen_slope, +1 mV at tt).
* Five output fingers against twelve input ones run the outputs at 3.6 times the input density; the moderate
* inversion this sets tilts the slope's temperature curve up when cold and down when hot, against the core's
* law, which loses range when cold (trim bench at -20 C and 1.7 V) and against the exponential pair's slope
* factor, which rises when cold (runs at -20, 27 and 85 C)
xgain_top vdd gain_top vss sky130_fd_pr__res_high_po w=0.69 l=254.03 $ 120 kOhm: 0.3 V for the tail source, 0.075 V left for the followers at ss_cold
xgain_input1 gain_in gain_in gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ 0.1 uA/finger at balance, weak inversion
xgain_input2 gain_in gain_in gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_input3 gain_in gain_in gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_input4 gain_in gain_in gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_input5 gain_in gain_in gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_input6 gain_in gain_in gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_input7 gain_in gain_in gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_input8 gain_in gain_in gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_input9 gain_in gain_in gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_input10 gain_in gain_in gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_input11 gain_in gain_in gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_input12 gain_in gain_in gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_copy1 gain_sum gain_in gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ copy of I1 into the sum node
xgain_copy2 gain_sum gain_in gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_copy3 gain_sum gain_in gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_copy4 gain_sum gain_in gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_copy5 gain_sum gain_in gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_copy6 gain_sum gain_in gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_copy7 gain_sum gain_in gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_copy8 gain_sum gain_in gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_copy9 gain_sum gain_in gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_copy10 gain_sum gain_in gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_copy11 gain_sum gain_in gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_copy12 gain_sum gain_in gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_sum1 gain_sum gain_sum gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ carries 2 I_s - I1 = I_s + dI
xgain_sum2 gain_sum gain_sum gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_sum3 gain_sum gain_sum gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_sum4 gain_sum gain_sum gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_sum5 gain_sum gain_sum gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_sum6 gain_sum gain_sum gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_sum7 gain_sum gain_sum gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_sum8 gain_sum gain_sum gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_sum9 gain_sum gain_sum gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_sum10 gain_sum gain_sum gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_sum11 gain_sum gain_sum gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_sum12 gain_sum gain_sum gain_top gain_top sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_ref1 ref_gate gain_in gain_tail gain_tail sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_ref2 ref_gate gain_in gain_tail gain_tail sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_ref3 ref_gate gain_in gain_tail gain_tail sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_ref4 ref_gate gain_in gain_tail gain_tail sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_ref5 ref_gate gain_in gain_tail gain_tail sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_exp1 exp_gate gain_sum gain_tail gain_tail sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_exp2 exp_gate gain_sum gain_tail gain_tail sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_exp3 exp_gate gain_sum gain_tail gain_tail sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_exp4 exp_gate gain_sum gain_tail gain_tail sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xgain_exp5 exp_gate gain_sum gain_tail gain_tail sky130_fd_pr__pfet_01v8_lvt w=22.5 l=4.5 ad=6.525 as=6.525 pd=45.58 ps=45.58

* TAIL
* one nptat unit through a cascode into a low-density PMOS diode, eight for eight into the tail: 2.5 uA base.
* Eight fingers a side, not four: the tail mirror set 0.4 % of the untrimmed slope's sigma at four
xtail_sink1 tail_casc nptat vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xptat_diode
xtail_cascode tail_gate vref tail_casc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the sink's drain near 0.33 V (tt), so the tail does not follow vdd
xtail_ref1 tail_gate tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 40 nA/um: lower Vdsat than pb, for the 0.25 V under gain_top
xtail_ref2 tail_gate tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail_ref3 tail_gate tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail_ref4 tail_gate tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail_ref5 tail_gate tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail_ref6 tail_gate tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail_ref7 tail_gate tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail_ref8 tail_gate tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail1 gain_tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail2 gain_tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail3 gain_tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail4 gain_tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail5 gain_tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail6 gain_tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail7 gain_tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail8 gain_tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* slope trim: itrim_s through a cascode into 20 units, 5 units into the tail: 2.0 % of the slope a code (tt);
* units of W 4 L 8, not W 2 L 4, so that the five output units' mismatch (0.22 % of slope sigma) halves
xslope_cascode slope_gate vref itrim_s vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the DAC's output near 0.23 V (tt), 0.10 V over a unit's Vdsat
xslope_in1 slope_gate slope_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in2 slope_gate slope_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in3 slope_gate slope_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in4 slope_gate slope_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in5 slope_gate slope_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in6 slope_gate slope_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in7 slope_gate slope_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in8 slope_gate slope_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in9 slope_gate slope_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in10 slope_gate slope_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in11 slope_gate slope_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in12 slope_gate slope_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in13 slope_gate slope_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in14 slope_gate slope_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in15 slope_gate slope_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in16 slope_gate slope_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in17 slope_gate slope_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in18 slope_gate slope_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in19 slope_gate slope_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in20 slope_gate slope_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_out1 gain_tail slope_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_out2 gain_tail slope_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_out3 gain_tail slope_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_out4 gain_tail slope_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_out5 gain_tail slope_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SCALING RESISTORS
* each side 18 units above its tap and 2 below it to the common diode. 10 of the 18 are n-diffusion
* (TC 1.4e-3/K against 0.5e-3/K for res_high_po): the chain's larger temperature coefficient lifts the slope
* at 85 C by about 3 % (tt), which puts it at +0.1 / +1.0 % of its 27 C value at -20 / 85 C (tt; ss -0.4 / +2.1 %,
* ff +0.6 / -1.6 %; expgen_slope at 1.8 V). The n-diffusion units are 44.2 long: 2.9 % more slope than at 42.0,
* for what the gain cell's twelve input fingers cost. The res_high_po units are W 0.69, a kit width; their
* lengths hold each unit's resistance at W 0.5 within 0.1 % (the contact head is fixed, so L does not scale as W)
* The intercept DAC enters exp_tap (0.25 uA a code x 9 kOhm: 0.5 dB a code), the counter ref_tap.
xscale_exp1 exp_gate scale_exp_1 vss sky130_fd_pr__res_high_po w=0.69 l=8.42
xscale_exp2 scale_exp_1 scale_exp_2 vss sky130_fd_pr__res_high_po w=0.69 l=8.42
xscale_exp3 scale_exp_2 scale_exp_3 vss sky130_fd_pr__res_generic_nd w=1 l=44.2
xscale_exp4 scale_exp_3 scale_exp_4 vss sky130_fd_pr__res_generic_nd w=1 l=44.2
xscale_exp5 scale_exp_4 scale_exp_5 vss sky130_fd_pr__res_generic_nd w=1 l=44.2
xscale_exp6 scale_exp_5 scale_exp_6 vss sky130_fd_pr__res_generic_nd w=1 l=44.2
xscale_exp7 scale_exp_6 scale_exp_7 vss sky130_fd_pr__res_generic_nd w=1 l=44.2
xscale_exp8 scale_exp_7 scale_exp_8 vss sky130_fd_pr__res_generic_nd w=1 l=44.2
xscale_exp9 scale_exp_8 scale_exp_9 vss sky130_fd_pr__res_generic_nd w=1 l=44.2
xscale_exp10 scale_exp_9 scale_exp_10 vss sky130_fd_pr__res_generic_nd w=1 l=44.2
xscale_exp11 scale_exp_10 scale_exp_11 vss sky130_fd_pr__res_generic_nd w=1 l=44.2
xscale_exp12 scale_exp_11 scale_exp_12 vss sky130_fd_pr__res_generic_nd w=1 l=44.2
xscale_exp13 scale_exp_12 scale_exp_13 vss sky130_fd_pr__res_high_po w=0.69 l=8.42
xscale_exp14 scale_exp_13 scale_exp_14 vss sky130_fd_pr__res_high_po w=0.69 l=8.42
xscale_exp15 scale_exp_14 scale_exp_15 vss sky130_fd_pr__res_high_po w=0.69 l=8.42
xscale_exp16 scale_exp_15 scale_exp_16 vss sky130_fd_pr__res_high_po w=0.69 l=8.42
xscale_exp17 scale_exp_16 scale_exp_17 vss sky130_fd_pr__res_high_po w=0.69 l=8.42
xscale_exp18 scale_exp_17 exp_tap vss sky130_fd_pr__res_high_po w=0.69 l=8.42
xscale_exptap1 exp_tap scale_exptap_1 vss sky130_fd_pr__res_high_po w=0.69 l=8.52
xscale_exptap2 scale_exptap_1 scale_common vss sky130_fd_pr__res_high_po w=0.69 l=8.52
xscale_ref1 ref_gate scale_ref_1 vss sky130_fd_pr__res_high_po w=0.69 l=8.42
xscale_ref2 scale_ref_1 scale_ref_2 vss sky130_fd_pr__res_high_po w=0.69 l=8.42
xscale_ref3 scale_ref_2 scale_ref_3 vss sky130_fd_pr__res_generic_nd w=1 l=44.2
xscale_ref4 scale_ref_3 scale_ref_4 vss sky130_fd_pr__res_generic_nd w=1 l=44.2
xscale_ref5 scale_ref_4 scale_ref_5 vss sky130_fd_pr__res_generic_nd w=1 l=44.2
xscale_ref6 scale_ref_5 scale_ref_6 vss sky130_fd_pr__res_generic_nd w=1 l=44.2
xscale_ref7 scale_ref_6 scale_ref_7 vss sky130_fd_pr__res_generic_nd w=1 l=44.2
xscale_ref8 scale_ref_7 scale_ref_8 vss sky130_fd_pr__res_generic_nd w=1 l=44.2
xscale_ref9 scale_ref_8 scale_ref_9 vss sky130_fd_pr__res_generic_nd w=1 l=44.2
xscale_ref10 scale_ref_9 scale_ref_10 vss sky130_fd_pr__res_generic_nd w=1 l=44.2
xscale_ref11 scale_ref_10 scale_ref_11 vss sky130_fd_pr__res_generic_nd w=1 l=44.2
xscale_ref12 scale_ref_11 scale_ref_12 vss sky130_fd_pr__res_generic_nd w=1 l=44.2
xscale_ref13 scale_ref_12 scale_ref_13 vss sky130_fd_pr__res_high_po w=0.69 l=8.42
xscale_ref14 scale_ref_13 scale_ref_14 vss sky130_fd_pr__res_high_po w=0.69 l=8.42
xscale_ref15 scale_ref_14 scale_ref_15 vss sky130_fd_pr__res_high_po w=0.69 l=8.42
xscale_ref16 scale_ref_15 scale_ref_16 vss sky130_fd_pr__res_high_po w=0.69 l=8.42
xscale_ref17 scale_ref_16 scale_ref_17 vss sky130_fd_pr__res_high_po w=0.69 l=8.42
xscale_ref18 scale_ref_17 ref_tap vss sky130_fd_pr__res_high_po w=0.69 l=8.42
xscale_reftap1 ref_tap scale_reftap_1 vss sky130_fd_pr__res_high_po w=0.69 l=8.52
xscale_reftap2 scale_reftap_1 scale_common vss sky130_fd_pr__res_high_po w=0.69 l=8.52
xcommon1 scale_common scale_common vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ common level of the gates, about 0.5 V
xcommon2 scale_common scale_common vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcommon3 scale_common scale_common vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcommon4 scale_common scale_common vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xintercept_cascode intercept_gate vref itrim_i vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds the DAC's output near 0.23 V (tt), 0.10 V over a unit's Vdsat
xintercept_in1 intercept_gate intercept_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.25 uA a code from the DAC
xintercept_in2 intercept_gate intercept_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xintercept_out1 exp_tap intercept_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xintercept_out2 exp_tap intercept_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* counter: two pb units into the reference tap, against the intercept DAC near code 16
xcounter1 ref_tap pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 2.5 uA each
xcounter2 ref_tap pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58

* EXPONENTIAL PAIR
* W 20 L 1, 8 fingers a side, in weak inversion (6 nA/um at the pivot); exp_c feeds vc through the
* mirror, exp_r sinks from vr; the reference side is held at I_0 by the loop through source_sink, which moves
* the common source, so the threshold drops out. The cascodes hold exp_c's and exp_r's drains at one voltage:
* without them DIBL set the two 4 to 13 % apart at the bottom of the law.
xexp_c1 exp_c_drain exp_gate exp_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 6 nA/um at the pivot, 60 nA/um at 1.1 V
xexp_c2 exp_c_drain exp_gate exp_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xexp_c3 exp_c_drain exp_gate exp_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xexp_c4 exp_c_drain exp_gate exp_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xexp_c5 exp_c_drain exp_gate exp_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xexp_c6 exp_c_drain exp_gate exp_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xexp_c7 exp_c_drain exp_gate exp_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xexp_c8 exp_c_drain exp_gate exp_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xexp_r1 exp_r_drain exp_gate exp_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xexp_r2 exp_r_drain exp_gate exp_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xexp_r3 exp_r_drain exp_gate exp_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xexp_r4 exp_r_drain exp_gate exp_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xexp_r5 exp_r_drain exp_gate exp_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xexp_r6 exp_r_drain exp_gate exp_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xexp_r7 exp_r_drain exp_gate exp_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xexp_r8 exp_r_drain exp_gate exp_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xexp_c_cascode1 exp_drain level_low exp_c_drain vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate at vref + 2/9 (vdd - vref): room under the mirror diode at 1.7 V
xexp_c_cascode2 exp_drain level_low exp_c_drain vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xexp_r_cascode1 vr level_low exp_r_drain vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xexp_r_cascode2 vr level_low exp_r_drain vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref1 ref_drain ref_gate exp_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref2 ref_drain ref_gate exp_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref3 ref_drain ref_gate exp_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref4 ref_drain ref_gate exp_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref5 ref_drain ref_gate exp_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref6 ref_drain ref_gate exp_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref7 ref_drain ref_gate exp_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref8 ref_drain ref_gate exp_source vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsource_sink1 exp_source sink_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ carries I_0 + I_e, up to 20 uA; narrow, so that its gate keeps the reference side 60 mV in saturation at ff_hot
xsource_sink2 exp_source sink_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xloop_comp ref_drain vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF: dominant pole of the reference loop, 55 deg at ff_cold

* SCALE CURRENT
* a quad finger at the quads' density (two nb units into W 19.6, as 6 uA into W 24.5) as a diode, and a second
* finger on its gate over R_0: I_0 R_0 follows the quads' overdrive, so x at fixed codes holds over
* temperature: the gain at 0.7 V moves -0.34 dB at 85 C (tt), where a fixed vc - vr would lose about 2.5 dB
xrep_sink1 rep_casc nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_sink2 rep_casc nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep_cascode rep_pgate vref rep_casc vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt and wide: the sinks below keep 0.1 V at ss_hot
xrep_pdiode1 rep_pgate rep_pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep_pdiode2 rep_pgate rep_pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep_source1 rep_gate rep_pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep_source2 rep_gate rep_pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep rep_gate rep_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=19.6 l=20 ad=5.684 as=5.684 pd=39.78 ps=39.78 $ diode at the quads' density
xwid1 scale_drain rep_gate wid_source vss sky130_fd_pr__nfet_01v8_lvt w=19.6 l=20 ad=5.684 as=5.684 pd=39.78 ps=39.78 $ same finger at I_0, about a fifth of the density: its lower Vgs is I_0 R_0
xr0 wid_source vss vss sky130_fd_pr__res_high_po w=0.69 l=191.68 $ R_0, 90 kOhm: sets x at the pivot
xscale_diode scale_drain scale_drain vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xscale_out ref_drain scale_drain vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* EXPONENTIAL MIRROR
* pfet_01v8 W 20 L 2, 4 fingers: the regular threshold keeps the diode's Vsd near the output's; with lvt the
* diode had 0.11 V at ff_hot and the mirror ran 10 % apart at the bottom of the law
xexp_diode1 exp_drain exp_drain vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.2 to 13 uA over the law
xexp_diode2 exp_drain exp_drain vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xexp_diode3 exp_drain exp_drain vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xexp_diode4 exp_drain exp_drain vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xexp_up1 vc exp_drain vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xexp_up2 vc exp_drain vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xexp_up3 vc exp_drain vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xexp_up4 vc exp_drain vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* STEERING RESISTOR
* vc - vr = I_e (R/2 + R/2), two halves of about 10 kOhm; the buffer holds the midpoint, so the quads' common
* level does not move with the law and no current ratio sets the low end
xsteer_c1 vc level_hold vss sky130_fd_pr__res_high_po w=0.69 l=21.64 $ about 10 kOhm
xsteer_r1 level_hold vr vss sky130_fd_pr__res_high_po w=0.69 l=21.64

* LEVEL BUFFER
* five-transistor follower from nb: sinks or sources the difference of the two I_e paths at the midpoint;
* the quad gates on vc and vr, about 40 pF each, through the halves make its dominant pole
xbuf_tail1 buf_tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six nb units, 15 uA: at start-up the output
* slews the quads' gates (about 80 pF) with this current; with two units the gain took 22.3 us to settle at ss_cold
* (startup bench, vctrl 0.3 V), with six 12.6 us
xbuf_tail2 buf_tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_tail3 buf_tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_tail4 buf_tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_tail5 buf_tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_tail6 buf_tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_ref1 buf_mirror level buf_tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbuf_ref2 buf_mirror level buf_tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbuf_sense1 level_hold level_sense buf_tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbuf_sense2 level_hold level_sense buf_tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbuf_load buf_mirror buf_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf_loadout level_hold buf_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends expgen
