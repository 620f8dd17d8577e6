* emevga function: gain at five control points, then the gain settling after a control step; mid-scale codes
.include ip/emevga.spice
.include bench/macro.inc

vdd vdd 0 {vdd}
xdut inp inn outp outn vctrl iptat vref d_int4 d_int3 d_int2 d_int1 d_int0 d_slp3 d_slp2 d_slp1 d_slp0 vdd_dut 0 emevga

* 100 kHz tone, 5 mVpp differential; vctrl steps every 25 us with 1 us edges; the gain settles in 5 us
vinp inp_src 0 dc 0.9 sin(0.9 1.25m 100k)
vinn inn_src 0 dc 0.9 sin(0.9 -1.25m 100k)
vctl vctrl_src 0 pwl(0 0.3 25u 0.3 26u 0.5 50u 0.5 51u 0.7 75u 0.7 76u 0.9 100u 0.9 101u 1.1 125u 1.1)

.save v(inp) v(inn) v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
tran 20n 125u
linearize v(inp) v(inn) v(outp) v(outn)
wrdata func.dat v(inp) v(inn) v(outp) v(outn)
destroy all
* SETTLING: 1 MHz tone, 1 mVpp differential; vctrl up at 20 us and down at 40 us, 100 ns edges
alter @vinp[sin] = [ 0.9 0.25m 1Meg ]
alter @vinn[sin] = [ 0.9 -0.25m 1Meg ]
alter @vctl[pwl] = [ 0 0.3 20u 0.3 20.1u 1.1 40u 1.1 40.1u 0.3 60u 0.3 ]
tran 5n 60u
linearize v(inp) v(inn) v(outp) v(outn)
wrdata settle.dat v(inp) v(inn) v(outp) v(outn)
.endc
.end
