rep_ofs: the replica's systematic offset V_CTRL - VSEL against temperature, DC
* Block run of tupclk_replica alone (design review R27; the amplifier's
* mirror sizing): VSEL forced at 0.7511 V (tt's 50 MHz point, core_score),
* V_ref an ideal 1.30 V bench source, IB from the bench supply through
* 260 kohm (about 4 uA, as the reference gives). Operating points at -40,
* 27 and 85 C; prints ofs_mv_tm40, ofs_mv_t27, ofs_mv_t85 (V_CTRL - VSEL).
*   make blk DECK=benches/blk/rep_ofs.sp CORNER=tt
Vd vdd 0 {vdd}
Vr vref 0 1.30
Rib vdd ib 260k
Vs vsel 0 0.7511
Xrep vref 0 vsel vctrl vbp ib tupclk_replica
.control
option temp = -40
op
let ofs_mv_tm40 = (v(vctrl) - v(vsel))*1000
print ofs_mv_tm40
option temp = 27
op
let ofs_mv_t27 = (v(vctrl) - v(vsel))*1000
print ofs_mv_t27
option temp = 85
op
let ofs_mv_t85 = (v(vctrl) - v(vsel))*1000
print ofs_mv_t85
.endc
.end
