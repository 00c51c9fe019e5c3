core_cross_vsel: dcell tail VSD at the crossing (design review R5) at the corner's trimmed VSEL, VREF 1.30 and 1.27 V
* Block run of the ring and replica (product leaves) with VSEL forced
* through 1 kOhm at the value that gives 50 MHz at 27 C at the corner (the
* die after trim, from benches/blk/core_score.tcl: ss 0.7807, tt 0.7513,
* ff 0.7226 V, told apart by the res/cap corner's rcn: high at ss_cold,
* low at ff_hot, whatever VDD), VREF from a bench source through 10 ohm,
* ramped in 1 us; IB from the bench supply through 260 kohm; ring
* outputs loaded by kit MOS gates (about 8 fF). The compensation cell is left
* out so that the trim ladder's state does not enter (core_cross.sp runs the
* whole core at code 32). Run at ss_cold with VDD=1.62 (and ff_hot):
*   make blk DECK=benches/blk/core_cross_vsel.sp CORNER=ss_cold VDD=1.62
* Stage 1's inputs are the ring outputs: at each crossing of OUTP and OUTN
* both pair devices carry half the tail current and the common source CS is
* highest. Figures after 2 us (settled: V_CTRL's mean over 2.6-2.8 and
* 2.8-3.0 us within 0.1 mV): the tail's VSD at the first crossing after 2.5 us
* (vsd_cross_mv), its least value over 2.5-3.0 us (vsd_min_mv), the pair's
* Vsg at that crossing (vsg_cross_mv), the replica tail's VSD (vsd_rep_mv)
* and the frequency (f_mhz, 30 periods from 1.6 us): its change from 1.30
* to 1.27 V is the ring's V_ref sensitivity with the tail as it is.
.param vr=1.30
.param vs={rcn > 250 ? 0.7807 : (rcn < 150 ? 0.7226 : 0.7513)}
Vdd vdd 0 pwl(0 0 1u {vdd})
Vrs vrefs 0 pwl(0 0 1u {vr})
Rref vrefs vref 10
Rib vdd ib 260k
Vsel vsels 0 pwl(0 0 1u {vs})
Rsel vsels vsel 1k
.include spice/tupclk_ring.spice
Xrep vref 0 vsel vctrl vbp ib tupclk_replica
Xring vref 0 op on vctrl vbp tupclk_ring
C2 vctrl 0 15f
C3 vbp 0 15f
XLN1 0 op 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP1 vdd op vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN2 0 on 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP2 vdd on vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.save v(op) v(on) v(vctrl) v(vref) v(xring.x1.cs) v(xrep.rcs)
.control
foreach v 130 127
  let vrv = $v/100
  alterparam vr = $&vrv
  reset
  tran 0.1n 3u 0 0.1n
  let tx = -1
  let va = 0
  let vb = 1
  meas tran tx when v(op)=v(on) cross=1 from=2.5u
  let ta = -1
  let tb = -1
  meas tran ta when v(op)=v(on) rise=1 from=1.6u
  meas tran tb when v(op)=v(on) rise=31 from=1.6u
  meas tran va avg v(vctrl) from=2.6u to=2.8u
  meas tran vb avg v(vctrl) from=2.8u to=3.0u
  let vsd = (v(vref) - v(xring.x1.cs))*1000
  let vsg = (v(xring.x1.cs) - v(op))*1000
  let vsdr = (v(vref) - v(xrep.rcs))*1000
  meas tran vsdx find vsd at=tx
  meas tran vsgx find vsg at=tx
  meas tran vsdmin min vsd from=2.5u to=3u
  meas tran vsdrep avg vsdr from=2.5u to=3u
  meas tran vctl avg v(vctrl) from=2.5u to=3u
  if tx > 0 & tb > ta & ta > 0 & abs(vb - va) < 1e-4
    let f = 30/(tb - ta)/1e6
    echo f_mhz_vref{$v} = $&f
    echo vsd_cross_mv_vref{$v} = $&vsdx
    echo vsg_cross_mv_vref{$v} = $&vsgx
    echo vsd_min_mv_vref{$v} = $&vsdmin
    echo vsd_rep_mv_vref{$v} = $&vsdrep
    echo vctrl_vref{$v} = $&vctl
  else
    echo unsettled_vref{$v}
  end
  destroy all
end
.endc
.end
