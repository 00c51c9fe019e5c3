core_codes: core frequency at trim codes 0, 1, 31, 32, 62, 63 (corner temperature) and at code 32 at -40/27/85 C
* Block run of tupclk_core (design review R6, R8). VREF from a bench source
* at 1.30 V through 10 ohm (the LDO's output stand-in), ramped in 1 us; IB
* from the bench supply through 260 kohm (about 4 uA into the replica's
* diode); VSEL tied to VCOMP through 3 kohm (the test mux's closed TG);
* TRIM pins VDD-level through 1 kohm with 1 ns edges; each ring output loaded
* by kit MOS gates of about 8 fF (converter input stand-in).
* Settling: each point runs 3 us; V_CTRL's mean over 2.6-2.8 us and over
* 2.8-3.0 us must agree within 0.1 mV, else the point prints nothing. The
* frequency is 30 periods of OUTP-OUTN from 1.6 us on (one period resolves
* about 0.01%). Derived: one-code steps 0-1, 31-32, 62-63 (%), span
* f(63)/f(0), and drift at code 32 from the 27 C value (%).
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0
Vdd vdd 0 pwl(0 0 1u {vdd})
Vrs vrefs 0 pwl(0 0 1u 1.30)
Rref vrefs vref 10
Rib vdd ib 260k
Vt5 t5s 0 pwl(0 0 1u 0 1.001u {vdd*b5})
Vt4 t4s 0 pwl(0 0 1u 0 1.001u {vdd*b4})
Vt3 t3s 0 pwl(0 0 1u 0 1.001u {vdd*b3})
Vt2 t2s 0 pwl(0 0 1u 0 1.001u {vdd*b2})
Vt1 t1s 0 pwl(0 0 1u 0 1.001u {vdd*b1})
Vt0 t0s 0 pwl(0 0 1u 0 1.001u {vdd*b0})
Rt5 t5s t5 1k
Rt4 t4s t4 1k
Rt3 t3s t3 1k
Rt2 t2s t2 1k
Rt1 t1s t1 1k
Rt0 t0s t0 1k
Rsel vcomp vsel 3k
.include spice/tupclk_core.spice
Xcore vref 0 t5 t4 t3 t2 t1 t0 vcomp vsel ib op on vctrl vbp vdd tupclk_core
* converter input stand-in: kit MOS gates, about 8 fF on each output
XLN1 0 op 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP1 vdd op vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN2 0 on 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP2 vdd on vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.save v(op) v(on) v(vctrl) v(vcomp) v(vsel) v(vref) i(Vrs)
.control
* one session: codes at the corner's temperature, then code 32 at -40/27/85 C
set ok = 1
let tc = 0
foreach code 0 1 31 32 62 63 32 32 32
  let tc = tc + 1
  let c = $code
  let b5 = floor(c/32)
  let r = c - 32*b5
  let b4 = floor(r/16)
  let r = r - 16*b4
  let b3 = floor(r/8)
  let r = r - 8*b3
  let b2 = floor(r/4)
  let r = r - 4*b2
  let b1 = floor(r/2)
  let b0 = r - 2*b1
  alterparam b5 = $&b5
  alterparam b4 = $&b4
  alterparam b3 = $&b3
  alterparam b2 = $&b2
  alterparam b1 = $&b1
  alterparam b0 = $&b0
  reset
  if tc = 7
    option temp = -40
    set tag = m40
  end
  if tc = 8
    option temp = 27
    set tag = t27
  end
  if tc = 9
    option temp = 85
    set tag = p85
  end
  if tc < 7
    set tag = c$code
  end
  tran 0.1n 3u 0 0.1n
  let ta = -1
  let tb = -1
  let va = 0
  let vb = 1
  meas tran ta when v(op)=v(on) rise=1 from=1.6u
  meas tran tb when v(op)=v(on) rise=31 from=1.6u
  meas tran va avg v(vctrl) from=2.6u to=2.8u
  meas tran vb avg v(vctrl) from=2.8u to=3.0u
  meas tran vcm avg v(vcomp) from=2.2u to=3.0u
  meas tran vsl avg v(vsel) from=2.2u to=3.0u
  meas tran iref avg i(Vrs) from=2.2u to=3.0u
  if ta > 0 & tb > ta & abs(vb - va) < 1e-4
    let f = 30/(tb - ta)/1e6
    echo f_{$tag}_mhz = $&f
    echo vcomp_{$tag} = $&vcm
    let ofs = (vb - vsl)*1000
    echo ofs_{$tag}_mv = $&ofs
    let icore = -iref*1e6
    echo iref_{$tag}_ua = $&icore
    set f_{$tag} = "$&f"
  else
    echo unsettled_{$tag}
    set ok = 0
  end
  destroy all
end
if $ok = 1
  let s01 = ($f_c1/$f_c0 - 1)*100
  let s3132 = ($f_c32/$f_c31 - 1)*100
  let s6263 = ($f_c63/$f_c62 - 1)*100
  let span = $f_c63/$f_c0
  let dm40 = ($f_m40/$f_t27 - 1)*100
  let dp85 = ($f_p85/$f_t27 - 1)*100
  echo step_0_1_pct = $&s01
  echo step_31_32_pct = $&s3132
  echo step_62_63_pct = $&s6263
  echo span_63_0 = $&span
  echo drift32_m40_pct = $&dm40
  echo drift32_p85_pct = $&dp85
end
.endc
.end
