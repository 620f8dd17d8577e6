cmfb loop gain, broken once at vcmfb by double injection, at five control points

.include bench/blocks/core_drive.inc

Vdd vdd 0 {vdd}

* INPUT
Vsigp sigp 0 dc 0.9
Vsign sign 0 dc 0.9

xcore inp inn coutp coutn vc vr vcmfb_load nb_core vddcore 0 core
xcmfb coutp coutn vcmref vcmfb_drive nb_cmfb vddcmfb 0 cmfb

* LOOP BREAK
* Middlebrook double injection at vcmfb: series voltage, then current into the core side
Vprobe vcmfb_load vcmfb_drive dc 0 ac 0
Iprobe 0 vcmfb_load dc 0 ac 0

.save v(vcmfb_drive) v(vcmfb_load) v(coutp) v(coutn) i(Vprobe)

.control
set num_threads=1
* control voltages 0.3 to 1.1 V as vc - vr = 2 mV * 10^(2.5 (vctrl - 0.3)), 2 mV to 0.2 V
let vctrl = vector(5)
compose vctrl values 0.3 0.5 0.7 0.9 1.1
let pm_min = 1000
let ugf_max = 0
let ratio_max = 0
let k = 0
while k < 5
  let s = 0.002*10^(2.5*(vctrl[k] - 0.3))
  alterparam vsplit = $&s
  reset
  alter @Vprobe[acmag] = 1
  alter @Iprobe[acmag] = 0
  ac dec 40 10 1g
  alter @Vprobe[acmag] = 0
  alter @Iprobe[acmag] = 1
  ac dec 40 10 1g
  let tv = -ac1.v(vcmfb_drive)/ac1.v(vcmfb_load)
  let ti = i(Vprobe)/(1 - i(Vprobe))
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let acm = db((ac1.v(coutp) + ac1.v(coutn))/2/ac1.v(vcmfb_load))
  let f0 = 0
  let ph0 = 0
  let dc_db = 0
  let dc_ph = 0
  let acm0 = 0
  let fcm = 0
  meas ac f0 when tdb=0 fall=1
  meas ac ph0 find tph at=f0
  meas ac dc_db find tdb at=10
  meas ac dc_ph find tph at=10
  meas ac acm0 find acm at=10
  let acm3 = acm0 - 3
  meas ac fcm when acm=acm3 fall=1
  let pm = 180 + ph0
  let ugf = f0/1e6
  let pole_cm = fcm/1e6
  let ratio = f0/fcm
  let tag = 3 + 2*k
  echo "pm_deg_v$&tag = $&pm"
  echo "ugf_mhz_v$&tag = $&ugf"
  echo "loop_dc_db_v$&tag = $&dc_db"
  echo "loop_dc_phase_v$&tag = $&dc_ph"
  echo "pole_cm_mhz_v$&tag = $&pole_cm"
  if pm < pm_min
    let pm_min = pm
  end
  if ugf > ugf_max
    let ugf_max = ugf
  end
  if ratio > ratio_max
    let ratio_max = ratio
  end
  destroy all
  let k = k + 1
end
echo "pm_deg = $&pm_min"
echo "ugf_mhz = $&ugf_max"
echo "ugf_over_pole_cm = $&ratio_max"
.endc
.end
