expgen step: settling of the split seen by the quads after a vctrl step 0.3 to 1.1 V and back, 10 ns edges, mid codes

.option reltol=1e-5 abstol=1e-14 vntol=1e-8
.param ci=16 cs=8
.include bench/blocks/expgen_drive.inc
.include bench/blocks/expgen_load.inc

* SIGNAL CURRENT: the split x is the difference that 10 uA into dp and out of dn makes between the quad outputs
Isigp 0 dp dc 10u
Isign dn 0 dc 10u

.control
* up at 10 us, down at 60 us
alter @vctl[pulse] = [ 0.3 1.1 10u 10n 10n 50u 1 ]
tran 0.1u 110u 0 0.2u
let x = (i(vloadn) - i(vloadp))/20e-6
meas tran x_hi find x at=59.9u
meas tran x_lo find x at=109.9u
* settled: the split within 6 % of its value at the end of the step
let e_up = abs(x/x_hi - 1)
let e_dn = abs(x/x_lo - 1)
meas tran t_up when e_up=0.06 cross=last from=10u to=59.9u
meas tran t_dn when e_dn=0.06 cross=last from=60u to=109.9u
meas tran x_max max x from=10u to=59.9u
meas tran x_min min x from=60u to=109.9u
let settle_up_us = (t_up - 10u)*1e6
let settle_down_us = (t_dn - 60u)*1e6
let overshoot_up_pct = 100*(x_max/x_hi - 1)
let undershoot_down_pct = 100*(1 - x_min/x_lo)
echo "x_hi = $&x_hi"
echo "x_lo = $&x_lo"
echo "settle_up_us = $&settle_up_us"
echo "settle_down_us = $&settle_down_us"
echo "overshoot_up_pct = $&overshoot_up_pct"
echo "undershoot_down_pct = $&undershoot_down_pct"
.endc
.end
