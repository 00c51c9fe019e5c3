* refldo_r3: reference + LDO against temperature (design review R3)
* Run: make blk DECK=benches/blk/refldo_r3.sp CORNER=tt|ss_cold|ff_hot
* tupclk_bmref feeds tupclk_ldo at the core's typical draw (300 uA, res_high_po with
* its temperature coefficient); operating points at -40, 27 and 85 C.
* Printed per temperature: vbg_v, vref_v, ib_rep_ua; then vref_slope_uv_k, the
* end-to-end slope of V_ref from -40 to 85 C.
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
xref vdd 0 vbg ibldo ibrep tupclk_bmref
vamp ibrep ibrep_d 0
xdrep ibrep_d ibrep_d 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldo vdd 0 vbg ibldo vref tupclk_ldo
xrl vref 0 0 sky130_fd_pr__res_high_po W=2.85 L=36
xcl vref 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.control
set temp = -40
op
let vlo = v(vref)
echo "T = -40 C"
let vbg_v = v(vbg)
let vref_v = v(vref)
let ib_rep_ua = i(vamp)*1e6
print vbg_v vref_v ib_rep_ua
set temp = 27
op
echo "T = 27 C"
let vbg_v = v(vbg)
let vref_v = v(vref)
let ib_rep_ua = i(vamp)*1e6
print vbg_v vref_v ib_rep_ua
set temp = 85
op
echo "T = 85 C"
let vbg_v = v(vbg)
let vref_v = v(vref)
let ib_rep_ua = i(vamp)*1e6
print vbg_v vref_v ib_rep_ua
let vref_slope_uv_k = (v(vref) - op1.vlo) / 125 * 1e6
print vref_slope_uv_k
.endc
.end
