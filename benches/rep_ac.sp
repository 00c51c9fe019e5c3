rep_ac: replica-bias loop gain and phase margin, ring connected
* The whole core at .param code (32; rows at the ends of the trim range set
* 0 and 63) in normal mode, supplied as in the product: the
* reference (tupclk_bmref) and the LDO (tupclk_ldo) make VREF from VDD, the
* reference's IB_REP feeds the replica, VSEL is tied to VCOMP through 3 kohm
* (the test mux's closed TG), the ring hangs on VCTRL and VBP, and each ring
* output carries kit MOS gates of about 8 fF (converter input stand-in).
* Loop break: Middlebrook voltage injection at the amplifier's input. The
* feedback path of the loop is the wire from the half-cell replica's output VR
* to the gate of the amplifier's input device; the amplifier sees only the
* difference VSEL - VR, so a series source Vinj in the VSEL wire injects at
* that break, and the loop gain is T = v(VR) / (v(VSEL) - v(VR)) (a gate
* loads the break, so the current half of Middlebrook's method is nil).
* The core is drawn: its extraction is flat and names VR xrep_vr (the
* schematic's xrep/vr), the name probed here (with --schematic the net is
* xcore.xrep.vr).
* Figures: pm_deg = 180 + phase of T where |T| = 1, ugf_mhz there,
* dc_gain_db at 10 Hz.
Vdd vdd 0 {vdd}
Xbm vdd 0 vbg ibl ibr tupclk_bmref
Xldo vdd 0 vbg ibl vref tupclk_ldo
.param code=32
.include trim_pins.spice
Rsel vcomp vx 3k
Vinj vx vsel dc 0 ac 1
Xcore vref 0 t5 t4 t3 t2 t1 t0 vcomp vsel ibr op on vctrl vbp vdd tupclk_core
XLN1 0 op 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP1 vdd op vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN2 0 on 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP2 vdd on vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.control
op
let vr_op = v(vref)
let vc_op = v(vctrl)
let vp_op = v(vbp)
echo vref_v = $&vr_op
echo vctrl_v = $&vc_op
echo vbp_v = $&vp_op
ac dec 40 10 1g
let tl = v(xcore.xrep_vr)/(v(vsel) - v(xcore.xrep_vr))
let mag = abs(tl)
let ph = 180/pi*cph(tl)
let ugf = -1
let phu = -1000
meas ac ugf when mag=1 fall=1
meas ac phu find ph at=ugf
let g0 = db(mag[0])
if ugf > 0 & phu > -999
  let pm = 180 + phu
  let fu = ugf/1e6
  echo pm_deg = $&pm
  echo ugf_mhz = $&fu
  echo dc_gain_db = $&g0
end
.endc
.end
