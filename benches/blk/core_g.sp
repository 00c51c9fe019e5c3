core_g: ring frequency law f = g(V_CTRL, T) with VSEL forced, and the compensation target
* Block run of tupclk_core (design review R4). VSEL is forced from a bench
* source through 1 kohm (what force mode does through ATEST); the comp cell
* stays at code 32 and drives only its estimated wire load. VREF 1.30 V
* through 10 ohm, ramped in 1 us; IB from the bench supply through 260 kohm;
* ring outputs loaded by kit MOS gates of about 8 fF each.
* Points: VSEL 0.86/0.89/0.92 V at -40 (tag m40), 27 and 85 C. Settling: V_CTRL's mean
* over 2.6-2.8 us and 2.8-3.0 us agree within 0.1 mV, else no figure; f from
* 30 periods of OUTP-OUTN from 1.6 us on.
* Target at the middle point: dV_COMP/dT = -(dln f/dT)/(dln f/dV_CTRL), with
* dln f/dT from -40 to 85 C at VSEL 0.89 V and dln f/dV_CTRL from the 27 C
* points 0.86 and 0.92 V (V_CTRL as measured, not VSEL).
.param vs=0.89
Vdd vdd 0 pwl(0 0 1u {vdd})
Vrs vrefs 0 pwl(0 0 1u 1.30)
Rref vrefs vref 10
Rib vdd ib 260k
Vsel vsels 0 pwl(0 0 1u {vs})
Rsel vsels vsel 1k
Vt5 t5s 0 pwl(0 0 1u 0 1.001u {vdd})
Rt5 t5s t5 1k
Rt4 0 t4 1k
Rt3 0 t3 1k
Rt2 0 t2 1k
Rt1 0 t1 1k
Rt0 0 t0 1k
.include spice/tupclk_core.spice
Xcore vref 0 t5 t4 t3 t2 t1 t0 vcomp vsel ib op on vctrl vbp vdd tupclk_core
* converter input stand-in: kit MOS gates, about 8 fF on each output
XLN1 0 op 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP1 vdd op vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN2 0 on 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP2 vdd on vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.save v(op) v(on) v(vctrl) v(vcomp)
.control
set ok = 1
set temps = ( -40 27 85 )
set tags = ( m40 27 85 )
foreach k 1 2 3
  set t = $tags[$k]
  set tc = $temps[$k]
  foreach v 86 89 92
    let vsv = $v/100
    alterparam vs = $&vsv
    reset
    option temp = $tc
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
      let f = 30/(tb - ta)/1e6
      echo g_t{$t}_v0{$v}_mhz = $&f
      echo vctrl_t{$t}_v0{$v} = $&vb
      set f_{$t}_{$v} = "$&f"
      set c_{$t}_{$v} = "$&vb"
    else
      echo unsettled_t{$t}_v0{$v}
      set ok = 0
    end
    destroy all
  end
end
if $ok = 1
  let dlnft = ln($f_85_89/$f_m40_89)/125
  let dlnfv = ln($f_27_92/$f_27_86)/($c_27_92 - $c_27_86)
  let tgt = -dlnft/dlnfv*1000
  let dft = dlnft*100
  echo dlnf_dt_pct_per_k = $&dft
  echo dlnf_dvctrl_per_v = $&dlnfv
  echo target_dvcomp_dt_mv_per_k = $&tgt
end
.endc
.end
