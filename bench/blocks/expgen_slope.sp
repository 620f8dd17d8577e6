expgen slope: the generator's own slope, 20 log10 of (Vc - Vr) from vctrl 0.3 to 1.1 V, at -20, 27 and 85 C, mid codes

.param ci=16 cs=8
.include bench/blocks/expgen_drive.inc

* QUAD GATES
* the core's 32 quad gates a side as capacitance only: no DC current flows into vc or vr
cgate_vc vc 0 40p
cgate_vr vr 0 40p

.control
let temps = vector(3)
compose temps values -20 27 85
let slope = vector(3)
let low = vector(3)
let k = 0
while k < 3
  let t = temps[k]
  option temp = $&t
  alter vctl dc = 0.3
  op
  let low[k] = v(vc) - v(vr)
  alter vctl dc = 1.1
  op
  let high = v(vc) - v(vr)
  let slope[k] = 20*log10(high/low[k])/0.8
  destroy all
  let k = k + 1
end
let slope_cold_dbv = slope[0]
let slope_dbv = slope[1]
let slope_hot_dbv = slope[2]
let drift_cold_pct = 100*(slope[0]/slope[1] - 1)
let drift_hot_pct = 100*(slope[2]/slope[1] - 1)
echo "slope_cold_dbv = $&slope_cold_dbv"
echo "slope_dbv = $&slope_dbv"
echo "slope_hot_dbv = $&slope_hot_dbv"
echo "drift_cold_pct = $&drift_cold_pct"
echo "drift_hot_pct = $&drift_hot_pct"
.endc
.end
