* emevga core and cmfb loop gain on their extracted netlists, Tian probe at vcmfb
.include ip/outstage.spice
.include ip/bias.spice
.param vsteer=0

vdd vdd 0 {vdd}

* BIAS
bptat vdd iptat i = 10u*(temper+273.15)/300.15
rptat vdd iptat 10Meg
vref vref_src 0 0.9
rref vref_src vref 100
xbias iptat vref nb_core nb_cmfb nb_out pb_out nb_exp pb_exp nb_dac vcmref vdd 0 bias

* STEERING
* common level as the generator's, vref + 4/9 (vdd - vref); Vc - Vr = vsteer
vvc vc_src 0 {0.9 + 4/9*(vdd - 0.9) + vsteer/2}
vvr vr_src 0 {0.9 + 4/9*(vdd - 0.9) - vsteer/2}
rvc vc_src vc 10k
rvr vr_src vr 10k

* INPUT, 2 kOhm differential source at 0.9 V
vinp inp_src 0 0.9
vinn inn_src 0 0.9
rsrc_p inp_src inp 1k
rsrc_n inn_src inn 1k

* CORE, CMFB AND OUTPUT STAGE
xcore inp inn coutp coutn vc vr vcmfb_load nb_core vdd 0 core
xcmfb coutp coutn vcmref vcmfb_drive nb_cmfb vdd 0 cmfb
xout coutp coutn outp outn vref nb_out pb_out vdd 0 outstage
cload_p outp 0 0.5p
cload_n outn 0 0.5p

* PROBE
vprobe vcmfb_load vcmfb_drive dc 0 ac 1
iprobe 0 vcmfb_load dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac dec 40 100 1G
let drive_re = real(v(vcmfb_drive))
let drive_im = imag(v(vcmfb_drive))
let load_re = real(v(vcmfb_load))
let load_im = imag(v(vcmfb_load))
wrdata cmfb_voltage.dat drive_re drive_im load_re load_im
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100 1G
let probe_re = real(i(vprobe))
let probe_im = imag(i(vprobe))
wrdata cmfb_current.dat probe_re probe_im
.endc
.end
