expgen law alone: 20 log10 of the split seen by the quads over vctrl 0.3 to 1.1 V at mid codes, its slope and curvature

* bias and trimdac are not cells of this configuration: their schematics come with the deck
.include ip/bias.spice
.include ip/trimdac.spice

.param ci=16 cs=8
.include bench/blocks/expgen_drive.inc
.include bench/blocks/expgen_load.inc

* SIGNAL CURRENT
* 10 uA into dp and out of dn, DC: the split x is the difference it makes between the quad outputs over 20 uA;
* at a tenth of the tail it reads x within 0.3 % of the small-signal split
Isigp 0 dp dc 10u
Isign dn 0 dc 10u

.control
dc vctl 0.3 1.1 0.02
* a sweep that stopped short (no convergence) must fail the run, not print a slope from part of the range
let npts = length(v(vctrl))
if npts < 41
  echo "error: the dc sweep of vctl stopped after $&npts of 41 points"
  quit 1
end
let x = (i(vloadn) - i(vloadp))/20e-6
let gdb = 20*log10(abs(x))
let vin = v(vctrl)
* least-squares line of 20 log10 x over 0.3 to 1.1 V and its largest deviation
let mv = mean(vin)
let mg = mean(gdb)
let slope_dbv = mean((vin-mv)*(gdb-mg))/mean((vin-mv)*(vin-mv))
let curv_db = vecmax(abs(gdb - mg - slope_dbv*(vin-mv)))
let g_0p3_db = gdb[0]
let g_1p1_db = gdb[40]
let dv_0p3_mv = 1000*(v(vc)[0] - v(vr)[0])
let dv_1p1_mv = 1000*(v(vc)[40] - v(vr)[40])
echo "slope_dbv = $&slope_dbv"
echo "curv_db = $&curv_db"
echo "g_0p3_db = $&g_0p3_db"
echo "g_1p1_db = $&g_1p1_db"
echo "dv_0p3_mv = $&dv_0p3_mv"
echo "dv_1p1_mv = $&dv_1p1_mv"
.endc
.end
