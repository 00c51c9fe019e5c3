* bmref_line: the reference's line sensitivity (design notes, Reference)
* Run: make blk DECK=benches/blk/bmref_line.sp CORNER=tt|ss_cold|ff_hot
* tupclk_bmref from VDD 1.62 V and 1.98 V through 0.5 ohm, VBG into the
* LDO's input (tupclk_ldo at the core's typical draw, as refldo_r3), IB_REP
* into a diode as the replica's mirror. Operating points at the corner's
* temperature; printed: vbg_lo_v, vbg_hi_v and vbg_line_mv_v, the slope of
* VBG over the supply range.
vsup vsup 0 1.62
rsup vsup vdd 0.5
xref vdd 0 vbg ibldo ibrep tupclk_bmref
xdrep ibrep ibrep 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldo vdd 0 vbg ibldo vref tupclk_ldo
xrl vref 0 0 sky130_fd_pr__res_high_po W=2.85 L=36
xcl vref 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.control
op
let vlo = v(vbg)
alter vsup dc = 1.98
op
let vbg_lo_v = op1.vlo
let vbg_hi_v = v(vbg)
let vbg_line_mv_v = (v(vbg) - op1.vlo) / 0.36 * 1e3
print vbg_lo_v vbg_hi_v vbg_line_mv_v
.endc
.end
