bias lines: receiver currents, the UT/R line, vcmref, power and start-up after a 5 us supply ramp

* SUPPLIES: vdd ramps from 0 in 5 us
Vdd vdd 0 DC {vdd} PWL(0 0 5u {vdd})
Bptat vdd iptatm I = 10u*(temper+273.15)/300.15
Rptat vdd iptatm 10Meg
Viptat iptatm iptat 0
Vref vref0 0 0.9
Rref vref0 vref 100
Btemp tkelvin 0 V = temper + 273.15

xbias iptat vref nb_core nb_cmfb nb_out pb_out nb_exp pb_exp nb_dac vcmref vdd 0 bias

* RECEIVERS
* one unit of each line at that line's unit size (pb_exp W 24 L 12, nb_dac W 8 L 16), its drain held at the line
* voltage, so it reads the line's unit current; pb_out has no
* receiver in the outstage (nb_out comes from the UT/R line), one unit reads it
Ecore dcore 0 nb_core 0 1
Vicore dcore rcore 0
xrcore rcore nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ecmfb dcmfb 0 nb_cmfb 0 1
Vicmfb dcmfb rcmfb 0
xrcmfb rcmfb nb_cmfb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Enout dnout 0 nb_out 0 1
Vinout dnout rnout 0
xrnout rnout nb_out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Epout dpout 0 pb_out 0 1
Vipout rpout dpout 0
xrpout rpout pb_out vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Enexp dnexp 0 nb_exp 0 1
Vinexp dnexp rnexp 0
xrnexp rnexp nb_exp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Epexp dpexp 0 pb_exp 0 1
Vipexp rpexp dpexp 0
xrpexp rpexp pb_exp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
Endac dndac 0 nb_dac 0 1
Vindac dndac rndac 0
xrndac rndac nb_dac 0 0 sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

.save v(nb_core) v(nb_cmfb) v(nb_out) v(pb_out) v(nb_exp) v(pb_exp) v(nb_dac) v(vcmref) v(iptat) v(vdd) v(tkelvin)
.save v(xbias.wid1_s) v(xbias.wid2_s)
.save i(Vdd) i(Vicore) i(Vicmfb) i(Vinout) i(Vipout) i(Vinexp) i(Vipexp) i(Vindac) i(Vref) i(Viptat)

.control
set num_threads=1
tran 10n 30u
let n = length(time) - 1
* PTAT LINES at the end of the run; a unit is a quarter of the current into iptat
let iunit = i(Viptat)[n]/4
let icore_ua = 1e6*i(Vicore)[n]
let icmfb_ua = 1e6*i(Vicmfb)[n]
let inout_ua = 1e6*i(Vinout)[n]
let ipout_ua = 1e6*i(Vipout)[n]
let inexp_ua = 1e6*i(Vinexp)[n]
let core_err_pct = 100*(icore_ua/(1e6*iunit) - 1)
echo "icore_ua = $&icore_ua"
echo "icmfb_ua = $&icmfb_ua"
echo "inout_ua = $&inout_ua"
echo "ipout_ua = $&ipout_ua"
echo "inexp_ua = $&inexp_ua"
echo "core_err_pct = $&core_err_pct"
* UT/R LINE: each Widlar resistor's drop in units of UT holds still where the line is UT/R
let ut = 1.380649e-23*v(tkelvin)[n]/1.602177e-19
let ipexp_ua = 1e6*i(Vipexp)[n]
let indac_ua = 1e6*i(Vindac)[n]
let dac_match_pct = 100*(indac_ua/ipexp_ua - 1)
* nb_out is a copy of the UT/R line too (the outstage gain is gm R_L)
let out_match_pct = 100*(inout_ua/ipexp_ua - 1)
let wid1_mv = 1000*v(xbias.wid1_s)[n]
let wid2_mv = 1000*v(xbias.wid2_s)[n]
let wid1_ut = v(xbias.wid1_s)[n]/ut
let wid2_ut = v(xbias.wid2_s)[n]/ut
echo "ipexp_ua = $&ipexp_ua"
echo "indac_ua = $&indac_ua"
echo "dac_match_pct = $&dac_match_pct"
echo "out_match_pct = $&out_match_pct"
echo "wid1_mv = $&wid1_mv"
echo "wid2_mv = $&wid2_mv"
echo "wid1_ut = $&wid1_ut"
echo "wid2_ut = $&wid2_ut"
* VCMREF against vref + 2/9 (vdd - vref)
let vcmref_v = v(vcmref)[n]
let vcmref_err_mv = 1000*(vcmref_v - 0.9 - 2/9*(v(vdd)[n] - 0.9))
let ivref_ua = 1e6*i(Vref)[n]
echo "vcmref_v = $&vcmref_v"
echo "vcmref_err_mv = $&vcmref_err_mv"
echo "vref_current_ua = $&ivref_ua"
* POWER of the bias with its PTAT input, less the PMOS receivers
let pbias_mw = 1000*v(vdd)[n]*(-i(Vdd)[n] - i(Vipout)[n] - i(Vipexp)[n])
echo "pbias_mw = $&pbias_mw"
* START-UP: time from the start of the ramp until each line stays within 2 %
let ecore = abs(i(Vicore)/i(Vicore)[n] - 1)
let ecmfb = abs(i(Vicmfb)/i(Vicmfb)[n] - 1)
let enout = abs(i(Vinout)/i(Vinout)[n] - 1)
let epout = abs(i(Vipout)/i(Vipout)[n] - 1)
let enexp = abs(i(Vinexp)/i(Vinexp)[n] - 1)
let epexp = abs(i(Vipexp)/i(Vipexp)[n] - 1)
let endac = abs(i(Vindac)/i(Vindac)[n] - 1)
let evcm = abs(v(vcmref)/v(vcmref)[n] - 1)
meas tran t_core when ecore=0.02 cross=last
meas tran t_cmfb when ecmfb=0.02 cross=last
meas tran t_nbout when enout=0.02 cross=last
meas tran t_pbout when epout=0.02 cross=last
meas tran t_nbexp when enexp=0.02 cross=last
meas tran t_pbexp when epexp=0.02 cross=last
meas tran t_nbdac when endac=0.02 cross=last
meas tran t_vcm when evcm=0.02 cross=last
let settle_core_us = t_core*1e6
let settle_cmfb_us = t_cmfb*1e6
let settle_nbout_us = t_nbout*1e6
let settle_pbout_us = t_pbout*1e6
let settle_nbexp_us = t_nbexp*1e6
let settle_pbexp_us = t_pbexp*1e6
let settle_nbdac_us = t_nbdac*1e6
let settle_vcmref_us = t_vcm*1e6
echo "settle_core_us = $&settle_core_us"
echo "settle_cmfb_us = $&settle_cmfb_us"
echo "settle_nbout_us = $&settle_nbout_us"
echo "settle_pbout_us = $&settle_pbout_us"
echo "settle_nbexp_us = $&settle_nbexp_us"
echo "settle_pbexp_us = $&settle_pbexp_us"
echo "settle_nbdac_us = $&settle_nbdac_us"
echo "settle_vcmref_us = $&settle_vcmref_us"
.endc
.end
