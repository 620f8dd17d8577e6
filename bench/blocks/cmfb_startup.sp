core and cmfb start-up from a 5 us supply ramp at both ends of the control range

.include bench/blocks/core_drive.inc

Vdd vdd 0 PWL(0 0 5u {vdd})

* INPUT
Vsigp sigp 0 dc 0.9
Vsign sign 0 dc 0.9

xcore inp inn coutp coutn vc vr vcmfb nb_core vddcore 0 core
xcmfb coutp coutn vcmref vcmfb nb_cmfb vddcmfb 0 cmfb

.save v(coutp) v(coutn) v(vcmref) v(vcmfb) v(vdd)

.control
set num_threads=1
* settled: core output common mode within 10 mV of vcmref from then to the end of the run
* vc - vr of 2 mV and 0.2 V: the foot and the top of the law
foreach s 0.002 0.2
  if $s = 0.002
    set tag = "_lo"
  else
    set tag = "_hi"
  end
  alterparam vsplit = $s
  reset
  tran 10n 30u
  let err = abs((v(coutp) + v(coutn))/2 - v(vcmref))
  let n = length(time) - 1
  let settle = 30u
  meas tran tcross when err=0.01 cross=last
  if err[n] < 0.01
    let settle = tcross
  end
  let settle_us = settle*1e6
  let vcm_end_err_mv = 1000*((v(coutp)[n] + v(coutn)[n])/2 - v(vcmref)[n])
  let vcmfb_end_v = v(vcmfb)[n]
  echo "settle_us$tag = $&settle_us"
  echo "vcm_end_err_mv$tag = $&vcm_end_err_mv"
  echo "vcmfb_end_v$tag = $&vcmfb_end_v"
  destroy all
end
.endc
.end
