bias: Vds - Vdsat of every device group, the UT/R line's Widlar stages included, and the nb_out to pb_exp ratio (run with --schematic)

Vdd vdd 0 {vdd}
Bptat vdd iptat I = 10u*(temper+273.15)/300.15
Rptat vdd iptat 10Meg
Vref vref0 0 0.9
Rref vref0 vref 100

xbias iptat vref nb_core nb_cmfb nb_out pb_out nb_exp pb_exp nb_dac vcmref vdd 0 bias

.control
set num_threads=1
op
let least = 10
* PTAT LINES: master diode, unit sinks, PMOS diodes, nb line sources and diodes
* UT/R LINE: Widlar diodes (a), degenerated sides (b), cascodes, PMOS diodes and sources, pb_exp diode
foreach d xmaster1 xsink_ref xsink_pbout xdiode_out xdiode_dac xwid1_a xwid1_b1 xwid1_cascode xwid2_a1 xwid2_b1 xwid2_cascode
  let mm = abs(@m.xbias.{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.{$d}.msky130_fd_pr__nfet_01v8[vdsat])
  echo "hr_{$d} = $&mm"
  if mm < least
    let least = mm
  end
end
foreach d xdiode_pbout xdiode_ref xpout xpcore xpdac xwid1_source xwid1_diode xwid2_source1 xdiode_pbexp
  let mm = abs(@m.xbias.{$d}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.{$d}.msky130_fd_pr__pfet_01v8[vdsat])
  echo "hr_{$d} = $&mm"
  if mm < least
    let least = mm
  end
end
echo "hr_least = $&least"
let vds_sink_v = abs(@m.xbias.xsink_pbout.msky130_fd_pr__nfet_01v8[vds])
let vds_wid2_b_v = abs(@m.xbias.xwid2_b1.msky130_fd_pr__nfet_01v8[vds])
echo "vds_sink_v = $&vds_sink_v"
echo "vds_wid2_b_v = $&vds_wid2_b_v"
let idiode_nbout = @m.xbias.xdiode_out.msky130_fd_pr__nfet_01v8[id]
let idiode_pbexp = @m.xbias.xdiode_pbexp.msky130_fd_pr__pfet_01v8[id]
* nb_out is mirrored from the UT/R line's diode, which also carries the second Widlar stage's current
let line_match_pct = 100*(abs(idiode_nbout)/abs(idiode_pbexp) - 1)
echo "line_match_pct = $&line_match_pct"
.endc
.end
