expgen headroom: |Vds| - |Vdsat| of one finger of each device group at vctrl 0.3, 0.7 and 1.1 V, mid codes (run with --schematic)

.param ci=16 cs=8
.include bench/blocks/expgen_drive.inc
.include bench/blocks/expgen_load.inc

.control
let least = 10
foreach u 0.3 0.7 1.1
  alter vctl dc = $u
  op
  if $u = 0.3
    set tag = "_0v3"
  end
  if $u = 0.7
    set tag = "_0v7"
  end
  if $u = 1.1
    set tag = "_1v1"
    let vc_room_v = v(vdd) - v(vc)
    echo "vc_room_v = $&vc_room_v"
  end
* nfet_01v8: PTAT diode, OTA tails, gain-cell tail sink, trim cascodes, common diode, exponential
* pair, its cascodes, reference side and source sink, scale-current sink, level buffer
  foreach d xptat_diode xamp_in_tail xamp_sum_tail xtail_sink1 xslope_cascode xintercept_cascode xcommon1 xexp_c1 xexp_r1 xexp_c_cascode1 xexp_r_cascode1 xref1 xsource_sink1 xrep_sink1 xbuf_tail1 xbuf_ref1 xbuf_sense1
    let mm = abs(@m.xexp.{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xexp.{$d}.msky130_fd_pr__nfet_01v8[vdsat])
    echo "hr_{$d}{$tag} = $&mm"
    if mm < least
      let least = mm
      set least_at = "$d at $u V"
    end
  end
* nfet_01v8_lvt: OTA pairs and followers, quad-finger replica and its R_0 finger, cascodes on vref
  foreach d xtail_cascode xrep_cascode xamp_in_ref1 xamp_in_sense1 xfollow_in xamp_sum_ref1 xamp_sum_sense1 xfollow_sum xrep xwid1
    let mm = abs(@m.xexp.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xexp.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    echo "hr_{$d}{$tag} = $&mm"
    if mm < least
      let least = mm
      set least_at = "$d at $u V"
    end
  end
* pfet_01v8: PTAT source, OTA loads, tail mirror, slope and intercept mirrors, counter, scale-current mirrors,
* exponential mirror
  foreach d xptat_source xamp_in_load xamp_in_loadout xamp_sum_load xamp_sum_loadout xtail_ref1 xtail1 xslope_in1 xslope_out1 xintercept_in1 xintercept_out1 xcounter1 xrep_pdiode1 xrep_source1 xscale_diode xscale_out xexp_diode1 xexp_up1
    let mm = abs(@m.xexp.{$d}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xexp.{$d}.msky130_fd_pr__pfet_01v8[vdsat])
    echo "hr_{$d}{$tag} = $&mm"
    if mm < least
      let least = mm
      set least_at = "$d at $u V"
    end
  end
* pfet_01v8_lvt: gain cell, level-buffer loads
  foreach d xgain_input1 xgain_copy1 xgain_sum1 xgain_ref1 xgain_exp1 xbuf_load xbuf_loadout
    let mm = abs(@m.xexp.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xexp.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    echo "hr_{$d}{$tag} = $&mm"
    if mm < least
      let least = mm
      set least_at = "$d at $u V"
    end
  end
* trimdac: reference, unit diodes and the output units of the bits set at mid codes, under expgen's cascodes
  foreach d xref_sink xunit_diode1 xd_int4_unit1 xd_slp3_unit1
    let mm = abs(@m.xdac.{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdac.{$d}.msky130_fd_pr__nfet_01v8[vdsat])
    echo "hr_{$d}{$tag} = $&mm"
    if mm < least
      let least = mm
      set least_at = "$d at $u V"
    end
  end
  foreach d xref_diode xref_source
    let mm = abs(@m.xdac.{$d}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdac.{$d}.msky130_fd_pr__pfet_01v8[vdsat])
    echo "hr_{$d}{$tag} = $&mm"
    if mm < least
      let least = mm
      set least_at = "$d at $u V"
    end
  end
end
echo "hr_least = $&least"
echo "least: $least_at"
.endc
.end
