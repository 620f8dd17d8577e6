* emevga input-referred offset at Vctrl 1.1 V: output at zero input, then gain from a 1 mV differential step
.include ip/emevga.spice
.include bench/macro.inc
.param vctrl=1.1

vdd vdd 0 {vdd}
xdut inp inn outp outn vctrl iptat vref d_int4 d_int3 d_int2 d_int1 d_int0 d_slp3 d_slp2 d_slp1 d_slp0 vdd_dut 0 emevga
vctl vctrl_src 0 {vctrl}
vinp inp_src 0 pwl(0 0.9 20u 0.9 20.1u 0.9005)
vinn inn_src 0 pwl(0 0.9 20u 0.9 20.1u 0.8995)

.save v(outp) v(outn) v(inp) v(inn)
.control
tran 20n 40u
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let vcm = (v(outp) + v(outn)) / 2
meas tran out0 avg vout from=15u to=20u
meas tran out1 avg vout from=35u to=40u
meas tran in0 avg vin from=15u to=20u
meas tran in1 avg vin from=35u to=40u
meas tran cm0 avg vcm from=15u to=20u
let gain = (out1 - out0) / (in1 - in0)
if abs(gain) > 1
  let vos = 1e3 * (out0 / gain - in0)
  let vos_out = 1e3 * out0
  let gain_db = 20 * log10(abs(gain))
  echo "vos_in_mv = $&vos"
  echo "vos_out_mv = $&vos_out"
  echo "gain_dc_db = $&gain_db"
  echo "vocm_v = $&cm0"
end
.endc
.end
