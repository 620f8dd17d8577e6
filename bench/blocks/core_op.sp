core and cmfb operating point: Vds - Vdsat of every key device at balance and near the top of the law (run with --schematic)

.include bench/blocks/core_drive.inc

Vdd vdd 0 {vdd}

* INPUT
Vsigp sigp 0 dc 0.9
Vsign sign 0 dc 0.9

xcore inp inn coutp coutn vc vr vcmfb nb_core vddcore 0 core
xcmfb coutp coutn vcmref vcmfb nb_cmfb vddcmfb 0 cmfb

.save all

.control
set num_threads=1
* vc - vr: balance, the top of the law (about 0.2 V) and past it
foreach s 0 0.2 0.3
  if $s = 0
    set tag = "_bal"
  end
  if $s = 0.2
    set tag = "_0v2"
  end
  if $s = 0.3
    set tag = "_0v3"
  end
  alterparam vsplit = $s
  reset
  op
  let vdrain_v = v(xcore.dp)
  let vds_tail_v = v(xcore.srcp)
  let id_side_ua = 1e6*@m.xcore.xinp1.msky130_fd_pr__nfet_01v8_lvt[id]*16
  let id_cascode_ua = 1e6*@m.xcore.xcasp1.msky130_fd_pr__nfet_01v8_lvt[id]*8
  echo "vdrain_v$tag = $&vdrain_v"
  echo "vds_tail_v$tag = $&vds_tail_v"
  echo "id_side_ua$tag = $&id_side_ua"
  echo "id_cascode_ua$tag = $&id_cascode_ua"
* CORE: cascode on vc, cross on vr, both on the dp side
  let mm = abs(@m.xcore.xtailp1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xtailp1.msky130_fd_pr__nfet_01v8[vdsat])
  echo "hr_xtailp1{$tag} = $&mm"
  foreach d xinp1 xcasp1 xcrsp1
    let mm = abs(@m.xcore.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    echo "hr_{$d}{$tag} = $&mm"
  end
  let mm = abs(@m.xcore.xsrcp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xsrcp1.msky130_fd_pr__pfet_01v8[vdsat])
  echo "hr_xsrcp1{$tag} = $&mm"
* CMFB, which the split does not move
  if $s = 0
    let vcm_err_mv = 1000*((v(coutp) + v(coutn))/2 - v(vcmref))
    let vcmfb_v = v(vcmfb)
    let pcore_mw = 1000*v(vdd)*i(Vddcore)
    let pcmfb_mw = 1000*v(vdd)*i(Vddcmfb)
    echo "vcm_err_mv = $&vcm_err_mv"
    echo "vcmfb_v = $&vcmfb_v"
    echo "pcore_mw = $&pcore_mw"
    echo "pcmfb_mw = $&pcmfb_mw"
    foreach d xtaila xturnout1 xgain1 xrefsink
      let mm = abs(@m.xcmfb.{$d}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcmfb.{$d}.msky130_fd_pr__nfet_01v8[vdsat])
      echo "hr_{$d} = $&mm"
    end
    foreach d xsenseap xsensear
      let mm = abs(@m.xcmfb.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcmfb.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
      echo "hr_{$d} = $&mm"
    end
    foreach d xloadref1 xcopyref1
      let mm = abs(@m.xcmfb.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcmfb.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      echo "hr_{$d} = $&mm"
    end
    let mm = abs(@m.xcmfb.xgainload1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcmfb.xgainload1.msky130_fd_pr__pfet_01v8[vdsat])
    echo "hr_xgainload1 = $&mm"
  end
end
.endc
.end
