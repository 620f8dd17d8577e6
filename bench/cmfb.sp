* emevga CMFB loop gain, Tian probe at vcmfb between the cmfb output and the core's PMOS gates
.include ip/emevga.spice
.include bench/macro.inc

vdd vdd 0 {vdd}
xdut inp inn outp outn vctrl iptat vref d_int4 d_int3 d_int2 d_int1 d_int0 d_slp3 d_slp2 d_slp1 d_slp0
+ vcmfb_drive vcmfb_load amp_in amp_in amp_sum amp_sum ref ref level level vdd_dut 0 emevga_open
vctl vctrl_src 0 {vctrl}
vinp inp_src 0 0.9
vinn inn_src 0 0.9

* PROBE
vprobe vcmfb_load vcmfb_drive dc 0 ac 1
iprobe 0 vcmfb_load dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac dec 40 100 1G
let drive_re = real(v(vcmfb_drive))
let drive_im = imag(v(vcmfb_drive))
let load_re = real(v(vcmfb_load))
let load_im = imag(v(vcmfb_load))
wrdata cmfb_voltage.dat drive_re drive_im load_re load_im
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100 1G
let probe_re = real(i(vprobe))
let probe_im = imag(i(vprobe))
wrdata cmfb_current.dat probe_re probe_im
.endc
.end
