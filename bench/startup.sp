* emevga start-up from a 5 us supply ramp, vref and the PTAT current rising with it; then the PTAT current 10 us late
.include ip/emevga.spice

* bench/macro.inc's drive, but with vref and the PTAT current on ramps: macro.inc holds them at their values from t = 0
* vctrl 0.7 V when run alone; the sign-off rows set it to 0.3 and 1.1 V, the two ends of the law
.param vctrl=0.7 ci=16 cs=8

* SUPPLY, REFERENCE AND PTAT RAMPS: 5 us from t = 0; op and ac see the dc values
vdd vdd 0 dc {vdd} pwl(0 0 5u {vdd})
vref vref_src 0 dc 0.9 pwl(0 0 5u 0.9)
vptat ptat_on 0 dc 1 pwl(0 0 5u 1)
vsense vdd vdd_dut 0

* PTAT BIAS CURRENT, scaled by its ramp
bptat vdd iptat i = 10u*(temper+273.15)/300.15*v(ptat_on)
rptat vdd iptat 10Meg

* REFERENCE AND CONTROL
rref vref_src vref 100
vctl vctrl_src 0 {vctrl}
rctl vctrl_src vctrl 1k

* SIGNAL: 1 MHz, 1 mVpp differential, through 1 kOhm a leg
vinp inp_src 0 dc 0.9 ac 0.5 sin(0.9 0.25m 1Meg)
vinn inn_src 0 dc 0.9 ac 0.5 180 sin(0.9 -0.25m 1Meg)
rsrc_p inp_src inp 1k
rsrc_n inn_src inn 1k

* OUTPUT LOAD
cload_p outp 0 0.5p
cload_n outn 0 0.5p

* TRIM CODES, static CMOS levels through 1 kOhm
bci4 ci4 0 v = v(vdd)*({floor(ci/16) - 2*floor(ci/32)})
bci3 ci3 0 v = v(vdd)*({floor(ci/8) - 2*floor(ci/16)})
bci2 ci2 0 v = v(vdd)*({floor(ci/4) - 2*floor(ci/8)})
bci1 ci1 0 v = v(vdd)*({floor(ci/2) - 2*floor(ci/4)})
bci0 ci0 0 v = v(vdd)*({ci - 2*floor(ci/2)})
bcs3 cs3 0 v = v(vdd)*({floor(cs/8) - 2*floor(cs/16)})
bcs2 cs2 0 v = v(vdd)*({floor(cs/4) - 2*floor(cs/8)})
bcs1 cs1 0 v = v(vdd)*({floor(cs/2) - 2*floor(cs/4)})
bcs0 cs0 0 v = v(vdd)*({cs - 2*floor(cs/2)})
rci4 ci4 d_int4 1k
rci3 ci3 d_int3 1k
rci2 ci2 d_int2 1k
rci1 ci1 d_int1 1k
rci0 ci0 d_int0 1k
rcs3 cs3 d_slp3 1k
rcs2 cs2 d_slp2 1k
rcs1 cs1 d_slp1 1k
rcs0 cs0 d_slp0 1k

xdut inp inn outp outn vctrl iptat vref d_int4 d_int3 d_int2 d_int1 d_int0 d_slp3 d_slp2 d_slp1 d_slp0 vdd_dut 0 emevga

.save v(inp) v(inn) v(outp) v(outn) v(xdut.xmacro.coutp) v(xdut.xmacro.coutn) v(xdut.xmacro.vcmref)
+ v(xdut.xmacro.vc) v(xdut.xmacro.vr)
.control
set wr_singlescale
set wr_vecnames
* SETTLED REFERENCE: operating point at full supply, gain at the tone
op
let vcvr = v(xdut.xmacro.vc) - v(xdut.xmacro.vr)
wrdata startup_op.dat vcvr
ac lin 1 1Meg 1Meg
let vin_re = real(v(inp) - v(inn))
let vin_im = imag(v(inp) - v(inn))
let vout_re = real(v(outp) - v(outn))
let vout_im = imag(v(outp) - v(outn))
wrdata startup_ac.dat vin_re vin_im vout_re vout_im
destroy all
set keep = ( v(inp) v(inn) v(outp) v(outn) v(xdut.xmacro.coutp) v(xdut.xmacro.coutn) v(xdut.xmacro.vcmref) v(xdut.xmacro.vc) v(xdut.xmacro.vr) )
* NORMAL: everything rises together
tran 10n 40u
linearize $keep
wrdata startup.dat $keep
destroy all
* LATE PTAT: its ramp starts 10 us after the supply's
alter @vptat[pwl] = [ 0 0 10u 0 15u 1 ]
tran 10n 50u
linearize $keep
wrdata startup_late.dat $keep
.endc
.end
