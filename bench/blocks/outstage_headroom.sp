outstage: Vds - Vdsat of each key device over the swing (run with --schematic)

.param vdd=1.8
.param amp=0.054

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Bptat vdd iptat I = 10u*(temper+273.15)/300.15
Rptat vdd iptat 10Meg
Vref vref0 0 0.9
Rref vref0 vref 100
xbias iptat vref nb_core nb_cmfb nb_out pb_out nb_exp pb_exp nb_dac vcmref vdd 0 bias

* INPUT: 60 kOhm a side at vcmref; amp is the differential peak amplitude
Ecm cm 0 vcmref 0 1
Vinp inp0 cm SIN(0 {amp/2} 100k)
Vinn inn0 cm SIN(0 {-amp/2} 100k)
Rsrcp inp0 inp 60k
Rsrcn inn0 inn 60k

xdut inp inn outp outn vref nb_out pb_out vdd 0 outstage

* LOAD: 0.5 pF a side
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p

.save v(outp) v(outn)
.save @m.xdut.xinp1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xinp1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xinn1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xinn1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xtailp1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtailp1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xtailn1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtailn1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xsourcep1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsourcep1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xsourcen1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsourcen1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xpmirror1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xpmirror1.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xndiode1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xndiode1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xnbunit.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xnbunit.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xpdiode.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xpdiode.msky130_fd_pr__pfet_01v8[vdsat]

.control
set num_threads=1
* QUIESCENT POINT
op
let gm_pair_us = 2e6*@m.xdut.xinp1.msky130_fd_pr__nfet_01v8[gm]
let gmb_pair_us = 2e6*@m.xdut.xinp1.msky130_fd_pr__nfet_01v8[gmbs]
let id_pair_ua = 2e6*@m.xdut.xinp1.msky130_fd_pr__nfet_01v8[id]
let gmid_pair = gm_pair_us/id_pair_ua
let vgs_pair_v = @m.xdut.xinp1.msky130_fd_pr__nfet_01v8[vgs]
let vs_v = @m.xdut.xtailp1.msky130_fd_pr__nfet_01v8[vds]
let gmid_tail = @m.xdut.xtailp1.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xtailp1.msky130_fd_pr__nfet_01v8[id]
let gmid_source = @m.xdut.xsourcep1.msky130_fd_pr__pfet_01v8[gm]/abs(@m.xdut.xsourcep1.msky130_fd_pr__pfet_01v8[id])
let itail_ua = 10e6*@m.xdut.xtailp1.msky130_fd_pr__nfet_01v8[id]
let isource_ua = 10e6*abs(@m.xdut.xsourcep1.msky130_fd_pr__pfet_01v8[id])
let vds_ref_v = @m.xdut.xndiode1.msky130_fd_pr__nfet_01v8[vds]
let vgs_ref_v = @m.xdut.xndiode1.msky130_fd_pr__nfet_01v8[vgs]
let vsd_pmirror_v = @m.xdut.xpmirror1.msky130_fd_pr__pfet_01v8[vds]
let vsd_source_v = @m.xdut.xsourcep1.msky130_fd_pr__pfet_01v8[vds]
echo "gm_pair_us = $&gm_pair_us"
echo "gmb_pair_us = $&gmb_pair_us"
echo "id_pair_ua = $&id_pair_ua"
echo "gmid_pair = $&gmid_pair"
echo "vgs_pair_v = $&vgs_pair_v"
echo "vs_v = $&vs_v"
echo "gmid_tail = $&gmid_tail"
echo "gmid_source = $&gmid_source"
echo "itail_ua = $&itail_ua"
echo "isource_ua = $&isource_ua"
echo "vds_ref_v = $&vds_ref_v"
echo "vgs_ref_v = $&vgs_ref_v"
echo "vsd_pmirror_v = $&vsd_pmirror_v"
echo "vsd_source_v = $&vsd_source_v"
destroy all
* 54 mV differential input peak: 600 mVpp differential output; 250 mV: near the block's own P1dB
foreach a 0.054 0.25
  if $a = 0.054
    set tag = "_54mv"
  else
    set tag = "_250mv"
  end
  alterparam amp = $a
  reset
  tran 10n 30u 20u
  let vd = v(outp) - v(outn)
  let outpp = 1000*(vecmax(vd) - vecmin(vd))
  echo "out_mvpp{$tag} = $&outpp"
  let m_pairp = vecmin(@m.xdut.xinp1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xinp1.msky130_fd_pr__nfet_01v8[vdsat])
  let m_pairn = vecmin(@m.xdut.xinn1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xinn1.msky130_fd_pr__nfet_01v8[vdsat])
  let m_tailp = vecmin(@m.xdut.xtailp1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xtailp1.msky130_fd_pr__nfet_01v8[vdsat])
  let m_tailn = vecmin(@m.xdut.xtailn1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xtailn1.msky130_fd_pr__nfet_01v8[vdsat])
  let m_srcp = vecmin(@m.xdut.xsourcep1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xsourcep1.msky130_fd_pr__pfet_01v8[vdsat])
  let m_srcn = vecmin(@m.xdut.xsourcen1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xsourcen1.msky130_fd_pr__pfet_01v8[vdsat])
  let m_pmir = vecmin(@m.xdut.xpmirror1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xpmirror1.msky130_fd_pr__pfet_01v8[vdsat])
  let m_nref = vecmin(@m.xdut.xndiode1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xndiode1.msky130_fd_pr__nfet_01v8[vdsat])
  let m_nbu = vecmin(@m.xdut.xnbunit.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xnbunit.msky130_fd_pr__nfet_01v8[vdsat])
  let m_pdi = vecmin(@m.xdut.xpdiode.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xpdiode.msky130_fd_pr__pfet_01v8[vdsat])
  let m_pair = (m_pairp + m_pairn - abs(m_pairp - m_pairn))/2
  let m_tail = (m_tailp + m_tailn - abs(m_tailp - m_tailn))/2
  let m_src = (m_srcp + m_srcn - abs(m_srcp - m_srcn))/2
  echo "hm_pair_v{$tag} = $&m_pair"
  echo "hm_tail_v{$tag} = $&m_tail"
  echo "hm_source_v{$tag} = $&m_src"
  echo "hm_pmirror_v{$tag} = $&m_pmir"
  echo "hm_nref_v{$tag} = $&m_nref"
  echo "hm_nbunit_v{$tag} = $&m_nbu"
  echo "hm_pdiode_v{$tag} = $&m_pdi"
  destroy all
end
.endc
.end
