* emevga macro: the six leaf cells wired together
* emevga_open has the CMFB loop open at vcmfb (vcmfb_drive from the cmfb, vcmfb_load at the core's PMOS gates), so a
* loop-gain bench can put its probe there; emevga ties the two ends.

.subckt emevga_open inp inn outp outn vctrl iptat vref d_int4 d_int3 d_int2 d_int1 d_int0 d_slp3 d_slp2 d_slp1 d_slp0
+ vcmfb_drive vcmfb_load vdd vss
xbias iptat vref nb_core nb_cmfb nb_out pb_out nb_exp pb_exp nb_dac vcmref vdd vss bias
xdac d_int4 d_int3 d_int2 d_int1 d_int0 d_slp3 d_slp2 d_slp1 d_slp0 itrim_i itrim_s nb_dac vdd vss trimdac
xexpgen vctrl vref vc vr itrim_i itrim_s nb_exp pb_exp vdd vss
+ amp_in_out amp_in_out amp_sum_out amp_sum_out ref_drain ref_drain level_hold level_hold expgen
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

* emevga_loops has the control generator's four loops open, each between a drive and a load pin, for its
* loop-gain bench; the CMFB loop stays closed.
.subckt emevga_loops inp inn outp outn vctrl iptat vref d_int4 d_int3 d_int2 d_int1 d_int0 d_slp3 d_slp2 d_slp1 d_slp0
+ in_drive in_load sum_drive sum_load ref_drive ref_load level_drive level_load vdd vss
xbias iptat vref nb_core nb_cmfb nb_out pb_out nb_exp pb_exp nb_dac vcmref vdd vss bias
xdac d_int4 d_int3 d_int2 d_int1 d_int0 d_slp3 d_slp2 d_slp1 d_slp0 itrim_i itrim_s nb_dac vdd vss trimdac
xexpgen vctrl vref vc vr itrim_i itrim_s nb_exp pb_exp vdd vss
+ in_drive in_load sum_drive sum_load ref_drive ref_load level_drive level_load expgen
xcore inp inn coutp coutn vc vr vcmfb nb_core vdd vss core
xcmfb coutp coutn vcmref vcmfb nb_cmfb vdd vss cmfb
xout coutp coutn outp outn vref nb_out pb_out vdd vss outstage
cw_coutp coutp vss 10f $ wire-load estimate
cw_coutn coutn vss 10f $ wire-load estimate
cw_vc vc vss 20f $ wire-load estimate
cw_vr vr vss 20f $ wire-load estimate
cw_vcmfb vcmfb vss 20f $ wire-load estimate
cw_vcmref vcmref vss 5f $ wire-load estimate
cw_itrim_i itrim_i vss 10f $ wire-load estimate
cw_itrim_s itrim_s vss 10f $ wire-load estimate
.ends emevga_loops

.subckt emevga inp inn outp outn vctrl iptat vref d_int4 d_int3 d_int2 d_int1 d_int0 d_slp3 d_slp2 d_slp1 d_slp0 vdd vss
xmacro inp inn outp outn vctrl iptat vref d_int4 d_int3 d_int2 d_int1 d_int0 d_slp3 d_slp2 d_slp1 d_slp0
+ vcmfb vcmfb vdd vss emevga_open
.ends emevga
