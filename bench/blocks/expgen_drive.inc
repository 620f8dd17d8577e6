* Drive of expgen in its block benches: supplies, bias, control through 1 kOhm, trim codes from parameters ci and cs,
* trimdac and expgen with its loops closed. The deck sets .param ci, cs and includes expgen_load.inc after this.

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vdd_exp vdd vdd_exp 0
Vdd_dac vdd vdd_dac 0
Bptat vdd iptat I = 10u*(temper+273.15)/300.15
Rptat vdd iptat 10Meg
Vref vref0 0 0.9
Rref vref0 vref 100
xbias iptat vref nb_core nb_cmfb nb_out pb_out nb_exp pb_exp nb_dac vcmref vdd 0 bias

* CONTROL through 1 kOhm
Vctl vctl0 0 0.7
Rctl vctl0 vctrl 1k

* TRIM CODES, each bit from vdd or 0 through 1 kOhm
Bi4 ci4 0 V = {vdd}*floor(ci/16)
Bi3 ci3 0 V = {vdd}*(floor(ci/8)-2*floor(ci/16))
Bi2 ci2 0 V = {vdd}*(floor(ci/4)-2*floor(ci/8))
Bi1 ci1 0 V = {vdd}*(floor(ci/2)-2*floor(ci/4))
Bi0 ci0 0 V = {vdd}*(ci-2*floor(ci/2))
Bs3 cs3 0 V = {vdd}*floor(cs/8)
Bs2 cs2 0 V = {vdd}*(floor(cs/4)-2*floor(cs/8))
Bs1 cs1 0 V = {vdd}*(floor(cs/2)-2*floor(cs/4))
Bs0 cs0 0 V = {vdd}*(cs-2*floor(cs/2))
Ri4 ci4 d_int4 1k
Ri3 ci3 d_int3 1k
Ri2 ci2 d_int2 1k
Ri1 ci1 d_int1 1k
Ri0 ci0 d_int0 1k
Rs3 cs3 d_slp3 1k
Rs2 cs2 d_slp2 1k
Rs1 cs1 d_slp1 1k
Rs0 cs0 d_slp0 1k

xdac d_int4 d_int3 d_int2 d_int1 d_int0 d_slp3 d_slp2 d_slp1 d_slp0 itrim_i itrim_s nb_dac vdd_dac 0 trimdac
xexp vctrl vref vc vr itrim_i itrim_s nb_exp pb_exp vdd_exp 0
+ amp_in_out amp_in_out amp_sum_out amp_sum_out ref_drain ref_drain level_hold level_hold expgen
cw_vc vc 0 20f $ wire-load estimate
cw_vr vr 0 20f $ wire-load estimate

