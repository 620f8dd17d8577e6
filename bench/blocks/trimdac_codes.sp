trimdac codes: intercept and slope over the full code ranges through expgen, and their independence at the pivot
* slope here is the least-squares dB/V of 20 log10 x over vctrl 0.3 to 0.9 V, which stays below full steer at every
* code; x is the split seen by the quads

.param ci=16 cs=8
.include bench/blocks/expgen_drive.inc
.include bench/blocks/expgen_load.inc

* SIGNAL CURRENT: the split x is the difference that 10 uA into dp and out of dn makes between the quad outputs
Isigp 0 dp dc 10u
Isign dn 0 dc 10u

.control
* codes: mid, intercept 0 and 31, slope 0 and 15
let cint = vector(5)
let cslp = vector(5)
compose cint values 16 0 31 16 16
compose cslp values 8 8 8 0 15
let slope = vector(5)
let g3 = vector(5)
let g7 = vector(5)
let g9 = vector(5)
let k = 0
while k < 5
  let c = cint[k]
  alterparam ci = $&c
  let c = cslp[k]
  alterparam cs = $&c
  reset
  dc vctl 0.3 0.9 0.02
  let x = (i(vloadn) - i(vloadp))/20e-6
  let gdb = 20*log10(abs(x))
  let vin = v(vctrl)
  let mv = mean(vin)
  let mg = mean(gdb)
  let slope[k] = mean((vin-mv)*(gdb-mg))/mean((vin-mv)*(vin-mv))
  let g3[k] = gdb[0]
  let g7[k] = gdb[20]
  let g9[k] = gdb[30]
  destroy all
  let k = k + 1
end
* INTERCEPT CODES: step a code over the full range; shift at 0.7 V and, for a pure intercept, the same at 0.3 and 0.9 V
let int_step_db = (g7[2] - g7[1])/31
let int_db_ci0 = g7[1] - g7[0]
let int_db_ci31 = g7[2] - g7[0]
let int_db_ci0_0p3 = g3[1] - g3[0]
let int_db_ci0_0p9 = g9[1] - g9[0]
let int_db_ci31_0p3 = g3[2] - g3[0]
let int_db_ci31_0p9 = g9[2] - g9[0]
let slp_rel_ci0 = 100*(slope[1]/slope[0] - 1)
let slp_rel_ci31 = 100*(slope[2]/slope[0] - 1)
echo "int_step_db = $&int_step_db"
echo "int_db_ci0 = $&int_db_ci0"
echo "int_db_ci31 = $&int_db_ci31"
echo "int_db_ci0_0p3 = $&int_db_ci0_0p3"
echo "int_db_ci0_0p9 = $&int_db_ci0_0p9"
echo "int_db_ci31_0p3 = $&int_db_ci31_0p3"
echo "int_db_ci31_0p9 = $&int_db_ci31_0p9"
echo "slp_rel_ci0 = $&slp_rel_ci0"
echo "slp_rel_ci31 = $&slp_rel_ci31"
* SLOPE CODES: step a code over the full range, and the gain they move at the pivot
let slope_mid = slope[0]
let slp_step_pct = 100*(slope[4] - slope[3])/slope[0]/15
let slp_rel_cs0 = 100*(slope[3]/slope[0] - 1)
let slp_rel_cs15 = 100*(slope[4]/slope[0] - 1)
let piv_db_cs0 = g7[3] - g7[0]
let piv_db_cs15 = g7[4] - g7[0]
echo "slope_mid = $&slope_mid"
echo "slp_step_pct = $&slp_step_pct"
echo "slp_rel_cs0 = $&slp_rel_cs0"
echo "slp_rel_cs15 = $&slp_rel_cs15"
echo "piv_db_cs0 = $&piv_db_cs0"
echo "piv_db_cs15 = $&piv_db_cs15"
.endc
.end
