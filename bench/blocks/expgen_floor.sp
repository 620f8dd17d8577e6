expgen and quads, mismatch floor: steering voltage and the split it makes at vctrl 0.3, 0.5 and 0.7 V

.param ci=16 cs=8
.include bench/blocks/expgen_drive.inc
.include bench/blocks/expgen_load.inc

* SIGNAL CURRENT into the input-pair drain nodes, differential
Isigp 0 dp dc 0 ac 1u
Isign 0 dn dc 0 ac 1u 180

.control
* split x = (i(outp) - i(outn)) / (2 i_sig), both quads together; dv = vc - vr from the operating point
alter vctl dc = 0.3
op
let dv = v(vc) - v(vr)
set d3 = "$&dv"
ac lin 1 10k 10k
let x = real(i(vloadn) - i(vloadp)) / 2e-6
set x3 = "$&x"
alter vctl dc = 0.5
op
let dv = v(vc) - v(vr)
set d5 = "$&dv"
alter vctl dc = 0.7
op
let dv = v(vc) - v(vr)
set d7 = "$&dv"
ac lin 1 10k 10k
let x = real(i(vloadn) - i(vloadp)) / 2e-6
set x7 = "$&x"
* quads: the split's own gain from the 0.7 V point, where the offset is 0.5 % of dv; the offset is what dv
* at 0.3 V does not explain. Generator: dv = A exp(k vctrl) + b through the three points gives its additive b.
* Both as a share of x at -5 dB at the tt ceiling (0.0047).
let gain = $x7 / $d7
let quad_uv = 1e6*($d3 - $x3/gain)
let gen_uv = 1e6*($d3*$d7 - $d5*$d5) / ($d3 + $d7 - 2*$d5)
let quad_pct = 100*gain*quad_uv*1e-6/0.0047
let gen_pct = 100*gain*gen_uv*1e-6/0.0047
let floor_pct = quad_pct + gen_pct
echo "x_0v3 = $x3"
echo "split_per_v = $&gain"
echo "quad_offset_uv = $&quad_uv"
echo "gen_offset_uv = $&gen_uv"
echo "quad_pct = $&quad_pct"
echo "gen_pct = $&gen_pct"
echo "floor_pct = $&floor_pct"
.endc
.end
