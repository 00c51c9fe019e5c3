* refldo_t5: where V_ref's temperature bow comes from (review P4)
* Run: make blk DECK=benches/blk/refldo_t5.sp CORNER=tt|ss_cold|ff_hot
* The circuit of refldo_r3 (tupclk_bmref into tupclk_ldo, 300 uA res_high_po
* load); operating points at -40, -10, 27, 55 and 85 C. Printed per
* temperature: vbg_v and vref_v; ratio = V_ref/VBG (the divider, straight if the
* LDO adds no curvature); ofs_mv = FB - VBG (the LDO's input offset); vgs3_v
* (MN3's Vgs, node VG3); dvgs_mv (MN1-MN2's dVgs across R1, node VR); ix_ua
* (the curvature device MX); ib_rep_ua.
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
xref vdd 0 vbg ibldo ibrep tupclk_bmref
vamp ibrep ibrep_d 0
xdrep ibrep_d ibrep_d 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldo vdd 0 vbg ibldo vref tupclk_ldo
xrl vref 0 0 sky130_fd_pr__res_high_po W=2.85 L=36
xcl vref 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.control
foreach t -40 -10 27 55 85
  set temp = $t
  op
  echo "at $t C"
  let vbg_v = v(vbg)
  let vref_v = v(vref)
  let ratio = v(vref) / v(vbg)
  let ofs_mv = (v(xldo.fb) - v(vbg)) * 1e3
  let vgs3_v = v(xref.vg3)
  let dvgs_mv = v(xref.vr) * 1e3
  let ix_ua = @m.xref.xmx.msky130_fd_pr__nfet_01v8[id] * 1e6
  let ib_rep_ua = abs(i(vamp)) * 1e6
  print vbg_v vref_v ratio ofs_mv vgs3_v dvgs_mv ix_ua ib_rep_ua
end
.endc
.end
