comp_dc: the compensation cell alone, V_COMP and I_CO at every code and -40/27/85 C, V_ref 1.30 V ideal
* Block run of tupclk_comp (design review R1, R8, R15, R23, R24; the
* geometric ladder of scripts/gen_comp.tcl). VREF is an ideal 1.30 V source,
* VDD the corner's supply, TRIM pins VDD-level. Operating points only.
* Prints, for every code c and T in -40/27/85 C: vcomp_cC_T (V), ico_cC_T
* (uA, out of V_ref: M218's current, the cell's only path to VSS),
* r201_cC_T (kohm, (V_ref - V_COMP)/I, switches included), and the lowest
* switched node (tap T63 at code 0, V); first, at the corner's temperature
* and codes 0/32/63: the off switches' leakage into the string (current out
* of V_ref less the selected coarse switch's, nA) with the decoders on VDD
* (the design) and on VREF (off gates at V_ref, R23's failing case), V_COMP's
* shift between the two, and V_COMP's change from VDD 1.62 to 1.98 V (R1:
* Ron free of VDD). benches/blk/comp_dc_post.tcl derives the steps, span,
* monotonicity, R201's TC and V_COMP's slope from the log.
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0
Vref vref 0 1.30
Vdd vdd 0 {vdd}
Vt5 t5 0 {vdd*b5}
Vt4 t4 0 {vdd*b4}
Vt3 t3 0 {vdd*b3}
Vt2 t2 0 {vdd*b2}
Vt1 t1 0 {vdd*b1}
Vt0 t0 0 {vdd*b0}
XC vref 0 vcomp t5 t4 t3 t2 t1 t0 vdd tupclk_comp
.control
let vddn = @vdd[dc]
* first, at the corner's own temperature (.temp, before any option temp),
* codes 0/32/63: the selected path's
* current against M218's (the rest is the off switches' leakage into the
* string), then the decoders supplied from VREF (off gates at V_ref, R23's
* failing case), then VDD 1.62 and 1.98 V (R1: Ron free of VDD)
foreach k 0 32 63
  setplot const
  let r = $k
  let b5 = floor(r/32)
  let r = r - 32*b5
  let b4 = floor(r/16)
  let r = r - 16*b4
  let b3 = floor(r/8)
  let r = r - 8*b3
  alter vt5 dc = vddn*b5
  alter vt4 dc = vddn*b4
  alter vt3 dc = vddn*b3
  alter vt2 dc = 0
  alter vt1 dc = 0
  alter vt0 dc = 0
  alter vdd dc = vddn
  op
  let iref = -i(vref)*1e6
  if $k = 0
    let isw = abs(@m.xc.xmc0.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
  end
  if $k = 32
    let isw = abs(@m.xc.xmc4.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
  end
  if $k = 63
    let isw = abs(@m.xc.xmc7.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
  end
  let ilk = (iref - isw)*1e3
  echo ileak_offsw_c{$k}_na = $&ilk
  let vd = v(vcomp)
  echo vcomp_c{$k}_dec_vdd = $&vd
  echo iref_c{$k}_ua = $&iref
  set svd = "$&vd"
  destroy all
  setplot const
  alter vdd dc = 1.30
  op
  let vr = v(vcomp)
  let dv = (vr - $svd)*1e3
  let iref = -i(vref)*1e6
  if $k = 0
    let isw = abs(@m.xc.xmc0.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
  end
  if $k = 32
    let isw = abs(@m.xc.xmc4.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
  end
  if $k = 63
    let isw = abs(@m.xc.xmc7.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
  end
  let ilk = (iref - isw)*1e3
  echo ileak_offsw_gate_vref_c{$k}_na = $&ilk
  echo vcomp_c{$k}_dec_vref = $&vr
  echo dvcomp_c{$k}_gate_vref_mv = $&dv
  destroy all
  setplot const
  alter vdd dc = 1.62
  op
  let v1 = v(vcomp)
  set sv1 = "$&v1"
  destroy all
  setplot const
  alter vdd dc = 1.98
  op
  let v2 = v(vcomp)
  let dvv = (v2 - $sv1)*1e6
  echo dvcomp_c{$k}_vdd162_198_uv = $&dvv
  destroy all
end
* codes 0..63 at -40/27/85 C (variables in the const plot; every op plot
* destroyed after its point)
let tcorner = 27
foreach t -40 27 85
  option temp = $t
  set tg = t27
  if $t < 0
    set tg = m40
  end
  if $t > 50
    set tg = p85
  end
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
    setplot const
    let r = $k
    let b5 = floor(r/32)
    let r = r - 32*b5
    let b4 = floor(r/16)
    let r = r - 16*b4
    let b3 = floor(r/8)
    let r = r - 8*b3
    let b2 = floor(r/4)
    let r = r - 4*b2
    let b1 = floor(r/2)
    let b0 = r - 2*b1
    alter vt5 dc = vddn*b5
    alter vt4 dc = vddn*b4
    alter vt3 dc = vddn*b3
    alter vt2 dc = vddn*b2
    alter vt1 dc = vddn*b1
    alter vt0 dc = vddn*b0
    op
    let v = v(vcomp)
    let i = -i(vref)*1e6
    let rr = (1.30 - v)/i*1e3
    echo vcomp_c{$k}_{$tg} = $&v
    echo ico_c{$k}_{$tg} = $&i
    echo r201_c{$k}_{$tg} = $&rr
    if $k = 0
      let tap = v(xc.t63)
      echo lowest_node_c0_{$tg} = $&tap
    end
    destroy all
  end
end
.endc
.end
