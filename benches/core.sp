tupclk core: the oscillator core alone at the default trim code, settled frequency
* The core (compensation cell, replica bias, ring) fed from a 1.30 V V_ref
* source through 10 ohm (the LDO's output stand-in), ramped in 1 us so the
* ring starts as it does in the IP; IB from the bench supply through
* 260 kohm (about 4 uA into the replica's diode, as the reference gives);
* VSEL joined to VCOMP through a 3 kohm res_high_po (the test mux's closed
* TG in mode 00, 3-13 kohm over corners); TRIM pins at code 32, VDD-level
* through 1 kohm with 1 ns edges; each ring output loaded by kit MOS gates
* of about 8 fF (the converter's input pair).
* Settling: the run is 3 us; V_CTRL's means over 2.6-2.8 us and 2.8-3.0 us
* must agree within 0.1 mV (0.05% of f), else an error voids the run.
* f_mhz: 30 periods of OUTP-OUTN from 1.6 us on.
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
.save v(op) v(on) v(vctrl) v(vcomp)
.control
tran 0.1n 3u 0 0.1n
let ta = -1
let tb = -1
let va = 0
let vb = 1
meas tran ta when v(op)=v(on) rise=1 from=1.6u
meas tran tb when v(op)=v(on) rise=31 from=1.6u
meas tran va avg v(vctrl) from=2.6u to=2.8u
meas tran vb avg v(vctrl) from=2.8u to=3.0u
if ta > 0 & tb > ta & abs(vb - va) < 1e-4
  let f_mhz = 30/(tb - ta)/1e6
  let vctrl_v = vb
  print f_mhz vctrl_v
else
  echo "Error: the core did not settle or did not run (no frequency is judged)"
  print ta tb va vb
end
.endc
.end
