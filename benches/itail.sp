tupclk itail: ring tail current against the replica's and against I_CO over temperature (design review R14, R20)
* The core (tupclk_core: compensation cell with its trim ladder, replica
* bias, ring) at code 32, fed as in the core bench: V_ref 1.30 V through
* 10 ohm ramped in 1 us (the ring starts from the ramp), IB from VDD
* through 260 kohm, VSEL joined to VCOMP through a 3 kohm res_high_po (the
* test mux's closed TG), ring outputs loaded by kit MOS gates (the
* converter's input pair). At -40, 27 and 85 C a 3 us transient; V_CTRL's
* means over 2.6-2.8 and 2.8-3.0 us agree within 0.1 mV or the run fails.
* Over 20 whole periods from the first rise of OUTP-OUTN after 2.4 us:
*   ratio_co   mean tail current of stage 1 / (3 x M218's current): the
*              ring's loads are 2 x 6 units against M218's 4, so the law
*              wants 3 (R14); judged on the period average, which is what
*              sets f (R20)
*   ratio_rep  the same mean / the replica's tail current (the replica is at
*              the ring's scale)
* and at the crossings of OUTP and OUTN (stage 1's pair balanced) the tail's
* current and V_SD, for the record. Figures judged: ratio_dev_pct, the
* ratio_co at -40 and at 85 C against its 27 C value (row itail, +-0.3 %).
* This is the deck of the command bench benches/itail.tcl, which gives it
* the corner's header and netlist and fills in the three currents and the
* tail node: the core is drawn and extracted flat, so its devices are found
* by their nets (@IT@, @IR@, @ICO@ are sums of device currents, @CS@ stage
* 1's tail node, @SAVE@ the vectors to keep).
vdd vdd 0 pwl(0 0 1u {vdd})
vrs vrefs 0 pwl(0 0 1u 1.30)
rref vrefs vref 10
rib vdd ib 260k
vt5 t5s 0 pwl(0 0 1u 0 1.001u {vdd})
rt5 t5s t5 1k
rt4 0 t4 1k
rt3 0 t3 1k
rt2 0 t2 1k
rt1 0 t1 1k
rt0 0 t0 1k
xrsel vcomp vsel 0 sky130_fd_pr__res_high_po W=0.69 L=6
xcore vref 0 t5 t4 t3 t2 t1 t0 vcomp vsel ib op on vctrl vbp vdd tupclk_core
* converter input stand-in: kit MOS gates, about 8 fF on each output
xln1 0 op 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp1 vdd op vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln2 0 on 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp2 vdd on vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.options klu
.save v(op) v(on) v(vctrl) v(vref) v(@CS@) @SAVE@
.control
set temps = ( -40 27 85 )
foreach k 1 2 3
  set tc = $temps[$k]
  option temp = $tc
  tran 0.1n 3u 0 0.1n
  let va = 0
  let vb = 1
  let t1 = -1
  let t2 = -1
  meas tran va avg v(vctrl) from=2.6u to=2.8u
  meas tran vb avg v(vctrl) from=2.8u to=3.0u
  meas tran t1 when v(op)=v(on) rise=1 from=2.4u
  meas tran t2 when v(op)=v(on) rise=21 from=2.4u
  if t1 > 0 & t2 > t1 & abs(vb - va) < 1e-4
    let it = @IT@
    let ir = @IR@
    let ico = @ICO@
    let vsd = v(vref) - v(@CS@)
    meas tran itm avg it from=$&t1 to=$&t2
    meas tran irm avg ir from=$&t1 to=$&t2
    meas tran icm avg ico from=$&t1 to=$&t2
    meas tran ix when v(op)=v(on) cross=1 from=$&t1
    meas tran itx find it at=ix
    meas tran vsx find vsd at=ix
    let rc = itm/(3*icm)
    let rr = itm/irm
    let f = 20/(t2 - t1)/1e6
    let itu = itm*1e6
    let icu = icm*1e6
    let itxu = itx*1e6
    let vsxm = vsx*1000
    echo "itail at $tc C: f $&f MHz, tail mean $&itu uA, I_CO $&icu uA, ratio_co $&rc, ratio_rep $&rr; at the crossing $&itxu uA, V_SD $&vsxm mV"
    set rc_{$k} = "$&rc"
    destroy all
  else
    echo "Error: the core did not settle or did not run at $tc C (no ratio is judged)"
    print t1 t2 va vb
  end
end
let ratio_co_27 = $rc_2
let ratio_dev_pct = ($rc_1/$rc_2 - 1)*100
print ratio_co_27 ratio_dev_pct
let ratio_dev_pct = ($rc_3/$rc_2 - 1)*100
print ratio_dev_pct
.endc
.end
