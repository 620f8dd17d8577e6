* emevga control generator: loop gain of each feedback amplifier, Tian probe, one loop at a time
.include ip/emevga.spice
.include bench/macro.inc

vdd vdd 0 {vdd}
vctl vctrl_src 0 {vctrl}
vinp inp_src 0 0.9
vinn inn_src 0 0.9

xdut inp inn outp outn vctrl iptat vref d_int4 d_int3 d_int2 d_int1 d_int0 d_slp3 d_slp2 d_slp1 d_slp0
+ vcmfb vcmfb in_drive in_load sum_drive sum_load ref_drive ref_load level_drive level_load vdd_dut 0 emevga_open

* PROBES, one series source and one shunt source a loop
vp_in in_load in_drive dc 0 ac 0
ip_in 0 in_load dc 0 ac 0
vp_sum sum_load sum_drive dc 0 ac 0
ip_sum 0 sum_load dc 0 ac 0
vp_ref ref_load ref_drive dc 0 ac 0
ip_ref 0 ref_load dc 0 ac 0
vp_level level_load level_drive dc 0 ac 0
ip_level 0 level_load dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
* AMP_IN LOOP
alter @vp_in[acmag] = 1
ac dec 40 10 1G
let drive_re = real(v(in_drive))
let drive_im = imag(v(in_drive))
let load_re = real(v(in_load))
let load_im = imag(v(in_load))
wrdata buffer_amp_in_voltage.dat drive_re drive_im load_re load_im
alter @vp_in[acmag] = 0
alter @ip_in[acmag] = 1
ac dec 40 10 1G
let probe_re = real(i(vp_in))
let probe_im = imag(i(vp_in))
wrdata buffer_amp_in_current.dat probe_re probe_im
alter @ip_in[acmag] = 0
destroy all
* AMP_SUM LOOP
alter @vp_sum[acmag] = 1
ac dec 40 10 1G
let drive_re = real(v(sum_drive))
let drive_im = imag(v(sum_drive))
let load_re = real(v(sum_load))
let load_im = imag(v(sum_load))
wrdata buffer_amp_sum_voltage.dat drive_re drive_im load_re load_im
alter @vp_sum[acmag] = 0
alter @ip_sum[acmag] = 1
ac dec 40 10 1G
let probe_re = real(i(vp_sum))
let probe_im = imag(i(vp_sum))
wrdata buffer_amp_sum_current.dat probe_re probe_im
alter @ip_sum[acmag] = 0
destroy all
* REFERENCE LOOP
alter @vp_ref[acmag] = 1
ac dec 40 10 1G
let drive_re = real(v(ref_drive))
let drive_im = imag(v(ref_drive))
let load_re = real(v(ref_load))
let load_im = imag(v(ref_load))
wrdata buffer_reference_voltage.dat drive_re drive_im load_re load_im
alter @vp_ref[acmag] = 0
alter @ip_ref[acmag] = 1
ac dec 40 10 1G
let probe_re = real(i(vp_ref))
let probe_im = imag(i(vp_ref))
wrdata buffer_reference_current.dat probe_re probe_im
alter @ip_ref[acmag] = 0
destroy all
* LEVEL LOOP
alter @vp_level[acmag] = 1
ac dec 40 10 1G
let drive_re = real(v(level_drive))
let drive_im = imag(v(level_drive))
let load_re = real(v(level_load))
let load_im = imag(v(level_load))
wrdata buffer_level_voltage.dat drive_re drive_im load_re load_im
alter @vp_level[acmag] = 0
alter @ip_level[acmag] = 1
ac dec 40 10 1G
let probe_re = real(i(vp_level))
let probe_im = imag(i(vp_level))
wrdata buffer_level_current.dat probe_re probe_im
alter @ip_level[acmag] = 0
destroy all
.endc
.end
