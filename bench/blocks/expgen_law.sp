expgen law: 20 log10 of the split seen by the quads over vctrl 0.3 to 1.1 V, its slope and curvature, and the trim steps about mid codes

.param ci=16 cs=8
.include bench/blocks/expgen_drive.inc
.include bench/blocks/expgen_load.inc

* SIGNAL CURRENT
* 10 uA into dp and out of dn, DC: the split x is the difference it makes between the quad outputs over 20 uA;
* at a tenth of the tail it reads x within 0.3 % of the small-signal split
Isigp 0 dp dc 10u
Isign dn 0 dc 10u

.control
* codes: mid (16, 8), intercept 15 and 17, slope 7 and 9
let cint = vector(5)
let cslp = vector(5)
compose cint values 16 15 17 16 16
compose cslp values 8 8 8 7 9
let slope = vector(5)
let curv = vector(5)
let g7 = vector(5)
let k = 0
while k < 5
  let c = cint[k]
  alterparam ci = $&c
  let c = cslp[k]
  alterparam cs = $&c
  reset
  dc vctl 0.3 1.1 0.02
  let x = (i(vloadn) - i(vloadp))/20e-6
  let gdb = 20*log10(abs(x))
  let vin = v(vctrl)
* least-squares line of 20 log10 x over 0.3 to 1.1 V and its largest deviation
  let mv = mean(vin)
  let mg = mean(gdb)
  let s = mean((vin-mv)*(gdb-mg))/mean((vin-mv)*(vin-mv))
  let slope[k] = s
  let curv[k] = vecmax(abs(gdb - mg - s*(vin-mv)))
  let g7[k] = gdb[20]
  if k = 0
    let x_0p3 = x[0]
    let x_0p7 = x[20]
    let x_1p1 = x[40]
    let g_0p3_db = gdb[0]
    let g_1p1_db = gdb[40]
    let dv_0p3_mv = 1000*(v(vc)[0] - v(vr)[0])
    let dv_1p1_mv = 1000*(v(vc)[40] - v(vr)[40])
    let p_exp_uw = 1e6*v(vdd)[20]*i(vdd_exp)[20]
    let p_dac_uw = 1e6*v(vdd)[20]*i(vdd_dac)[20]
    echo "x_0p3 = $&x_0p3"
    echo "x_0p7 = $&x_0p7"
    echo "x_1p1 = $&x_1p1"
    echo "g_0p3_db = $&g_0p3_db"
    echo "g_1p1_db = $&g_1p1_db"
    echo "dv_0p3_mv = $&dv_0p3_mv"
    echo "dv_1p1_mv = $&dv_1p1_mv"
    echo "p_exp_uw = $&p_exp_uw"
    echo "p_dac_uw = $&p_dac_uw"
  end
  destroy all
  let k = k + 1
end
let slope_dbv = slope[0]
let curv_db = curv[0]
let g_0p7_db = g7[0]
* steps a code at the pivot (0.7 V) and of the slope, each the mean of one code down and one code up
let int_step_db = (g7[2] - g7[1])/2
let slp_step_pct = 100*(slope[4] - slope[3])/2/slope[0]
echo "slope_dbv = $&slope_dbv"
echo "curv_db = $&curv_db"
echo "g_0p7_db = $&g_0p7_db"
echo "int_step_db = $&int_step_db"
echo "slp_step_pct = $&slp_step_pct"
.endc
.end
