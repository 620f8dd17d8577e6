cmfb hold of the core output common mode under a differential swing of 60 mV a side

.include bench/blocks/core_drive.inc

Vdd vdd 0 {vdd}

* INPUT
Vsigp sigp 0 dc 0.9
* sign mirrors sigp about 0.9 V, so one swept source sets the differential input
Bsign sign 0 V = 1.8 - v(sigp)

xcore inp inn coutp coutn vc vr vcmfb nb_core vddcore 0 core
xcmfb coutp coutn vcmref vcmfb nb_cmfb vddcmfb 0 cmfb

.save v(coutp) v(coutn) v(vcmref) v(vcmfb)

.control
set num_threads=1
* full steer (vc - vr 0.5 V) and the top of the law (0.2 V); the input is swept until the core output passes
* +-60 mV a side (+-120 mV differential)
foreach s 0.5 0.2
  if $s = 0.5
    set tag = ""
  else
    set tag = "_top"
  end
  alterparam vsplit = $s
  reset
  dc Vsigp 0.88 0.92 0.001
  let vod = v(coutp) - v(coutn)
  let vcm = (v(coutp) + v(coutn))/2 - v(vcmref)
* a swing that is never reached reads as a 1000 mV shift
  let hi = 1
  let lo = 1
  let mid = 0
  meas dc mid find vcm when vod=0
  meas dc hi find vcm when vod=0.12
  meas dc lo find vcm when vod=-0.12
  let cm_zero_mv = 1000*mid
  let cm_shift_pos_mv = 1000*(hi - mid)
  let cm_shift_neg_mv = 1000*(lo - mid)
  echo "cm_zero_mv$tag = $&cm_zero_mv"
  echo "cm_shift_pos_mv$tag = $&cm_shift_pos_mv"
  echo "cm_shift_neg_mv$tag = $&cm_shift_neg_mv"
  destroy all
end
.endc
.end
