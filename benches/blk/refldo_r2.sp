* refldo_r2: LDO dropout and line regulation at the largest load (design review R2)
* Run: make blk DECK=benches/blk/refldo_r2.sp CORNER=ss_cold  (ss, -40 C)
* tupclk_bmref feeds tupclk_ldo; VREF carries 0.5 mA (res_high_po, the top trim
* code's 0.45 mA with margin) and about 2 pF. The supply is swept from 1.40 V to
* 1.98 V (dc, each point an operating point).
* vref_162/180/198: V_ref at 1.62/1.8/1.98 V; line_mv: largest minus smallest of
* the three; dropout_v: VDD - V_ref at the lowest supply where V_ref is still
* within 3 mV of its 1.8 V value (the line-regulation limit).
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
xref vdd 0 vbg ibldo ibrep tupclk_bmref
vamp ibrep ibrep_d 0
xdrep ibrep_d ibrep_d 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldo vdd 0 vbg ibldo vref tupclk_ldo
xrl vref 0 0 sky130_fd_pr__res_high_po W=2.85 L=21.3
xcl vref 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.control
dc vsup 1.40 1.985 0.005
meas dc vref_162 find v(vref) at=1.62
meas dc vref_180 find v(vref) at=1.80
meas dc vref_198 find v(vref) at=1.98
meas dc iload_180 find i(vsup) at=1.80
let lo = vref_180 - 0.003
meas dc vdo when v(vref)=lo rise=1
let dropout_v = vdo - lo
let line_mv = 500 * (abs(vref_162 - vref_180) + abs(vref_180 - vref_198) + abs(vref_198 - vref_162))
print vref_162 vref_180 vref_198 line_mv dropout_v
.endc
.end
