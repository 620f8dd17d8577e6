core differential gain and bandwidth with its cmfb, loaded by the outstage, over vc - vr

.include bench/blocks/core_drive.inc

Vdd vdd 0 {vdd}

* INPUT
Vsigp sigp 0 dc 0.9 ac 0.5
Vsign sign 0 dc 0.9 ac 0.5 180

xcore inp inn coutp coutn vc vr vcmfb nb_core vddcore 0 core
xcmfb coutp coutn vcmref vcmfb nb_cmfb vddcmfb 0 cmfb

.save v(coutp) v(coutn) v(xcore.dp) v(xcore.dn)

.control
set num_threads=1
* gain at 10 kHz and -3 dB bandwidth of the core output at each vc - vr; 0.5 V steers all of each side's current
* into one quad device (the ceiling), 0.2 V is near the top of the law and 2 mV near its foot
let splits = vector(6)
compose splits values 0.5 0.3 0.2 0.063 0.02 0.002
let gains = vector(6)
let bws = vector(6)
let drain = vector(2)
let k = 0
while k < 6
  let s = splits[k]
  alterparam vsplit = $&s
  reset
  ac dec 20 1k 1g
  let g = db(v(coutp) - v(coutn))
  let glow = 0
  let f3 = 0
  meas ac glow find g at=10k
  let thr = glow - 3
  meas ac f3 when g=thr fall=1
  let gains[k] = glow
  let bws[k] = f3/1e6
  if k = 0
    let gd = db(v(xcore.dp) - v(xcore.dn))
    let gdlow = 0
    let fd = 0
    meas ac gdlow find gd at=10k
    let thrd = gdlow - 3
    meas ac fd when gd=thrd fall=1
    let drain[0] = fd/1e6
  end
  destroy all
  let k = k + 1
end
let ceiling_db = gains[0]
let bw_mhz = bws[0]
let drain_pole_mhz = drain[0]
echo "ceiling_db = $&ceiling_db"
echo "bw_mhz = $&bw_mhz"
echo "drain_pole_mhz = $&drain_pole_mhz"
* signal split x = gain against the ceiling, and x per volt of vc - vr: constant where the quads split linearly
let k = 1
while k < 6
  let gain_db = gains[k]
  let bwk = bws[k]
  let x = 10^((gains[k] - gains[0])/20)
  let x_per_v = x/splits[k]
  echo "gain_db_$&k = $&gain_db"
  echo "bw_mhz_$&k = $&bwk"
  echo "x_$&k = $&x"
  echo "x_per_v_$&k = $&x_per_v"
  let k = k + 1
end
* input-referred noise at the ceiling, source resistors included (Vsigp carries the whole
* differential input, since Vsign has no part in the transfer that .noise refers to)
alterparam vsplit = 0.5
reset
save all
op
noise v(coutp, coutn) Vsigp dec 20 10k 1meg
setplot noise1
let vn_100k = inoise_spectrum[20]*1e9
echo "vn_in_nv_100k = $&vn_100k"
setplot noise2
let vn_rms = inoise_total*1e6
echo "vn_in_uvrms = $&vn_rms"
.endc
.end
