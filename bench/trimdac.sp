trimdac code steps: the current of every code of both words into the next stage's cascode and diodes, each step against the word's mean step

* bias is not a cell of this configuration: its schematic comes with the deck
.include ip/bias.spice

.param ci=16 cs=8

* SUPPLIES AND REFERENCES, as the other benches feed the bias
Vdd vdd 0 {vdd}
Bptat vdd iptat I = 10u*(temper+273.15)/300.15
Rptat vdd iptat 10Meg
Vref vref0 0 0.9
Rref vref0 vref 100
xbias iptat vref nb_core nb_cmfb nb_out pb_out nb_exp pb_exp nb_dac vcmref vdd 0 bias

* TRIM CODES, each bit from vdd or 0 through 1 kOhm (as bench/blocks/expgen_drive.inc)
Bi4 ci4 0 V = {vdd}*floor(ci/16)
Bi3 ci3 0 V = {vdd}*(floor(ci/8)-2*floor(ci/16))
Bi2 ci2 0 V = {vdd}*(floor(ci/4)-2*floor(ci/8))
Bi1 ci1 0 V = {vdd}*(floor(ci/2)-2*floor(ci/4))
Bi0 ci0 0 V = {vdd}*(ci-2*floor(ci/2))
Bs3 cs3 0 V = {vdd}*floor(cs/8)
Bs2 cs2 0 V = {vdd}*(floor(cs/4)-2*floor(cs/8))
Bs1 cs1 0 V = {vdd}*(floor(cs/2)-2*floor(cs/4))
Bs0 cs0 0 V = {vdd}*(cs-2*floor(cs/2))
Ri4 ci4 d_int4 1k
Ri3 ci3 d_int3 1k
Ri2 ci2 d_int2 1k
Ri1 ci1 d_int1 1k
Ri0 ci0 d_int0 1k
Rs3 cs3 d_slp3 1k
Rs2 cs2 d_slp2 1k
Rs1 cs1 d_slp1 1k
Rs0 cs0 d_slp0 1k

xdac d_int4 d_int3 d_int2 d_int1 d_int0 d_slp3 d_slp2 d_slp1 d_slp0 itrim_i itrim_s nb_dac vdd 0 trimdac

* LOADS: the next stage as in ip/expgen.spice, each diode group's sources through a 0 V meter from vdd
* intercept: a W 8 L 1 cascode on vref into two diode-connected W 8 L 2 pfets
xintercept_cascode intercept_gate vref itrim_i 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xintercept_in1 intercept_gate intercept_gate int_src vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xintercept_in2 intercept_gate intercept_gate int_src vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vmeas_int vdd int_src 0
* slope: a W 4 L 1 cascode on vref into twenty diode-connected W 4 L 8 pfets
xslope_cascode slope_gate vref itrim_s 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in1 slope_gate slope_gate slp_src vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in2 slope_gate slope_gate slp_src vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in3 slope_gate slope_gate slp_src vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in4 slope_gate slope_gate slp_src vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in5 slope_gate slope_gate slp_src vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in6 slope_gate slope_gate slp_src vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in7 slope_gate slope_gate slp_src vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in8 slope_gate slope_gate slp_src vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in9 slope_gate slope_gate slp_src vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in10 slope_gate slope_gate slp_src vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in11 slope_gate slope_gate slp_src vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in12 slope_gate slope_gate slp_src vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in13 slope_gate slope_gate slp_src vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in14 slope_gate slope_gate slp_src vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in15 slope_gate slope_gate slp_src vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in16 slope_gate slope_gate slp_src vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in17 slope_gate slope_gate slp_src vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in18 slope_gate slope_gate slp_src vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in19 slope_gate slope_gate slp_src vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslope_in20 slope_gate slope_gate slp_src vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmeas_slp vdd slp_src 0

.control
* every intercept code with the slope word at mid-scale, then every slope code with the intercept at mid-scale
let iint = vector(32)
let islp = vector(16)
let k = 0
while k < 48
  if k < 32
    let c = k
    alterparam ci = $&c
    alterparam cs = 8
  else
    let c = k - 32
    alterparam ci = 16
    alterparam cs = $&c
  end
  reset
  destroy all
  let found = 0
  op
* a failed operating point leaves empty vectors: stop rather than keep a stale current
  let ia = i(vmeas_int)
  let is = i(vmeas_slp)
  let found = length(ia) + length(is)
  if found < 2
    echo "error: no operating point at step $&k"
    quit 1
  end
* a current that is not finite fails both comparisons
  let finite = 0
  if abs(ia) < 1e-3
    if abs(is) < 1e-3
      let finite = 1
    end
  end
  if finite < 1
    echo "error: a current that is not finite or above 1 mA at step $&k"
    quit 1
  end
  if k < 32
    let iint[k] = ia
  else
    let islp[k - 32] = is
  end
  let k = k + 1
end

* STEPS: the unit is each word's full-scale current over its 31 or 15 steps; every step is judged
let int_unit = (iint[31] - iint[0])/31
let slp_unit = (islp[15] - islp[0])/15
let int_unit_ua = 1e6*int_unit
let slp_unit_ua = 1e6*slp_unit
echo "int_unit_ua = $&int_unit_ua"
echo "slp_unit_ua = $&slp_unit_ua"
let int_dnl_worst_lsb = 0
let k = 1
while k < 32
  let dnl_lsb = (iint[k] - iint[k - 1])/int_unit - 1
  echo "dnl_lsb = $&dnl_lsb"
  if abs(dnl_lsb) > abs(int_dnl_worst_lsb)
    let int_dnl_worst_lsb = dnl_lsb
  end
  let k = k + 1
end
let slp_dnl_worst_lsb = 0
let k = 1
while k < 16
  let dnl_lsb = (islp[k] - islp[k - 1])/slp_unit - 1
  echo "dnl_lsb = $&dnl_lsb"
  if abs(dnl_lsb) > abs(slp_dnl_worst_lsb)
    let slp_dnl_worst_lsb = dnl_lsb
  end
  let k = k + 1
end
echo "int_dnl_worst_lsb = $&int_dnl_worst_lsb"
echo "slp_dnl_worst_lsb = $&slp_dnl_worst_lsb"
.endc
.end
