core_cross: dcell tail VSD at the crossing (design review R5), code 32, VREF 1.30 and 1.27 V
* Block run of tupclk_core in normal mode (VSEL = VCOMP through 3 kohm),
* VREF from a bench source through 10 ohm, ramped in 1 us; IB from the bench
* supply through 260 kohm; ring outputs loaded by kit MOS gates (about 8 fF).
* Run at ss_cold and at ff_hot with VDD=1.62 (make blk ... VDD=1.62).
* Stage 1's inputs are the ring outputs: at each crossing of OUTP and OUTN
* both pair devices carry half the tail current and the common source CS is
* highest. Figures after 2 us (settled: V_CTRL's mean over 2.6-2.8 and
* 2.8-3.0 us within 0.1 mV): the tail's VSD at the first crossing after 2.5 us
* (vsd_cross_mv), its least value over 2.5-3.0 us (vsd_min_mv), and the
* replica tail's VSD (vsd_rep_mv, the tail at the extreme of the swing).
.param vr=1.30
Vdd vdd 0 pwl(0 0 1u {vdd})
Vrs vrefs 0 pwl(0 0 1u {vr})
Rref vrefs vref 10
Rib vdd ib 260k
Vt5 t5s 0 pwl(0 0 1u 0 1.001u {vdd})
Rt5 t5s t5 1k
Rt4 0 t4 1k
Rt3 0 t3 1k
Rt2 0 t2 1k
Rt1 0 t1 1k
Rt0 0 t0 1k
Rsel vcomp vsel 3k
.include spice/tupclk_core.spice
Xcore vref 0 t5 t4 t3 t2 t1 t0 vcomp vsel ib op on vctrl vbp vdd tupclk_core
XLN1 0 op 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP1 vdd op vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN2 0 on 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP2 vdd on vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.save v(op) v(on) v(vctrl) v(vref) v(xcore.xring.x1.cs) v(xcore.xrep.rcs)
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
  meas tran va avg v(vctrl) from=2.6u to=2.8u
  meas tran vb avg v(vctrl) from=2.8u to=3.0u
  let vsd = (v(vref) - v(xcore.xring.x1.cs))*1000
  let vsdr = (v(vref) - v(xcore.xrep.rcs))*1000
  meas tran vsdx find vsd at=tx
  meas tran vsdmin min vsd from=2.5u to=3u
  meas tran vsdrep avg vsdr from=2.5u to=3u
  meas tran vctl avg v(vctrl) from=2.5u to=3u
  if tx > 0 & abs(vb - va) < 1e-4
    echo vsd_cross_mv_vref{$v} = $&vsdx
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
