* emevga macro: the six leaf cells wired together
* emevga_open has every feedback loop open between a drive and a load pin, so that a loop-gain bench can put its
* probe in one and tie the others: the CMFB at vcmfb (vcmfb_drive from the cmfb, vcmfb_load at the core's PMOS gates)
* and the control generator's four loops (in, sum, ref, level); emevga ties each pair.

.subckt emevga_open inp inn outp outn vctrl iptat vref d_int4 d_int3 d_int2 d_int1 d_int0 d_slp3 d_slp2 d_slp1 d_slp0
+ vcmfb_drive vcmfb_load in_drive in_load sum_drive sum_load ref_drive ref_load level_drive level_load vdd vss
xbias iptat vref nb_core nb_cmfb nb_out pb_out nb_exp pb_exp nb_dac vcmref vdd vss bias
xdac d_int4 d_int3 d_int2 d_int1 d_int0 d_slp3 d_slp2 d_slp1 d_slp0 itrim_i itrim_s nb_dac vdd vss trimdac
xexpgen vctrl vref vc vr itrim_i itrim_s nb_exp pb_exp vdd vss
+ in_drive in_load sum_drive sum_load ref_drive ref_load level_drive level_load expgen
xcore inp inn coutp coutn vc vr vcmfb_load nb_core vdd vss core
xcmfb coutp coutn vcmref vcmfb_drive nb_cmfb vdd vss cmfb
xout coutp coutn outp outn vref nb_out pb_out vdd vss outstage

* INTER-BLOCK WIRING
cw_coutp coutp vss 10f $ wire-load estimate
cw_coutn coutn vss 10f $ wire-load estimate
cw_vc vc vss 20f $ wire-load estimate
cw_vr vr vss 20f $ wire-load estimate
cw_vcmfb vcmfb_load vss 20f $ wire-load estimate
cw_vcmref vcmref vss 5f $ wire-load estimate
cw_itrim_i itrim_i vss 10f $ wire-load estimate
cw_itrim_s itrim_s vss 10f $ wire-load estimate
.ends emevga_open

.subckt emevga inp inn outp outn vctrl iptat vref d_int4 d_int3 d_int2 d_int1 d_int0 d_slp3 d_slp2 d_slp1 d_slp0 vdd vss
xmacro inp inn outp outn vctrl iptat vref d_int4 d_int3 d_int2 d_int1 d_int0 d_slp3 d_slp2 d_slp1 d_slp0
+ vcmfb vcmfb amp_in amp_in amp_sum amp_sum ref ref level level vdd vss emevga_open
.ends emevga
