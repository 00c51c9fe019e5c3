outmux_r9: tupclk_tmux mode changes (design review R9): all 12 changes, pin skew 0 and 20 ns
* The mux alone between stand-ins for its neighbours:
*   V_COMP: a 0.90 V bench source behind a res_high_po of about 20 kOhm
*     (W 0.69, L 40), 3 pF on the node;
*   V_ref: a 1.30 V bench source behind 200 Ohm with 10 pF (the LDO output);
*   VSEL: the replica's input gate (nfet_01v8_lvt W/L 8/2) plus 1 pF.
* Tester on ATEST: pad 2 pF, meter 100 MOhm || 20 pF, forcing source at the
* V_COMP reading behind 1 kOhm, connected by a bench switch (the tester's).
* TSEL pins through 1 kOhm with 1 ns edges. Mode order (one change every
* 500 ns, then 1.9 us held at 00 for the static current):
*   00 01 00 10 00 11 01 10 01 11 10 11 00   (each ordered pair once)
* Six runs: pin skew 0, TSEL0 late by 20 ns, TSEL1 late by 20 ns; each with
* the source sequenced (connected in 10 before entering 11, kept in 11,
* disconnected after leaving 11 to 10 or 00 once VCOMP-VSEL has closed; after
* a change 11->01 within 30 ns, before the make delay; into 11 from 01 30 ns
* after the change) and with the source left connected in every mode but 01
* (taken off 30 ns after entering 01, put back 30 ns after leaving it).
* Per change, window of 480 ns: peak deviation of V_COMP, VSEL and V_ref from
* their values just before the change; a switch closed in neither the old nor
* the new mode that rises above 0.3 V on its enable, or a new switch that
* rises above 0.3 V before the last pin edge + 50 ns (VCOMP-VSEL: + 50 ns
* from the first edge where the in-between mode also closes it), is counted as a fault
* (printed per change and summed per run as forbidden_closures).
.param sk1=0 sk0=0 left=0 vcs=0.9
vdd  vdd 0 {vdd}
vrs  vrs 0 1.3
rvr  vrs vref 200
cvr  vref 0 10p
vcs  vcs 0 {vcs}
xrc  vcs vcomp 0 sky130_fd_pr__res_high_po W=0.69 L=40 mult=1 m=1
ccm  vcomp 0 3p
* VSEL load: the replica's input device gate and 1 pF
xgl  0 vsel 0 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
csl  vsel 0 1p
* TSEL pins
vt1 t1s 0 pwl(0 0 1600n 0 1601n {vdd} 2100n {vdd} 2101n 0 2600n 0 2601n {vdd} 3100n {vdd} 3101n 0
+ 3600n 0 3601n {vdd} 4100n {vdd} 4101n 0 4600n 0 4601n {vdd} 6100n {vdd} 6101n 0) td={sk1}
vt0 t0s 0 pwl(0 0 600n 0 601n {vdd} 1100n {vdd} 1101n 0 2600n 0 2601n {vdd} 3600n {vdd} 3601n 0
+ 4100n 0 4101n {vdd} 5100n {vdd} 5101n 0 5600n 0 5601n {vdd} 6100n {vdd} 6101n 0) td={sk0}
rt1 t1s tsel1 1k
rt0 t0s tsel0 1k
* tester: pad, meter, forcing source behind 1 kOhm and its switch
cpad atest 0 2p
rmet atest 0 100meg
cmet atest 0 20p
vf  vfs 0 {vcs}
rf  vfs vfr 1k
.model tsw sw vt=0.5 vh=0.1 ron=1 roff=1e13
* sequenced: on 2400-3130 (00->11->01), 4630-5300 (01->11->10), 5500-6300 (10->11->00)
vcq cq 0 pwl(0 0 2400n 0 2401n {1-left} 3130n {1-left} 3131n 0 4630n 0 4631n {1-left}
+ 5300n {1-left} 5301n 0 5500n 0 5501n {1-left} 6300n {1-left} 6301n 0)
* left connected: off only in 01 (630-1130, 3130-3630, 4130-4630)
vcl cl 0 pwl(0 {left} 630n {left} 631n 0 1130n 0 1131n {left} 3130n {left} 3131n 0 3630n 0
+ 3631n {left} 4130n {left} 4131n 0 4630n 0 4631n {left})
sq  vfr atest cq 0 tsw
sl  vfr atest cl 0 tsw
x1 vdd 0 vref tsel1 tsel0 vcomp vsel atest tupclk_tmux
.options reltol=1e-4
.control
set noaskquit
* mode of each slot (0=00 1=01 2=10 3=11) and the change times
compose modes values 0 1 0 2 0 3 1 2 1 3 2 3 0
let nch = 12
let tch = 600n + 500n*vector(12)
let nrun = 0
let faults = 0
foreach run 1 2 3 4 5 6
  if $run = 1
    alterparam sk1=0
    alterparam sk0=0
    alterparam left=0
  end
  if $run = 2
    alterparam sk0=20n
  end
  if $run = 3
    alterparam sk0=0
    alterparam sk1=20n
  end
  if $run = 4
    alterparam sk1=0
    alterparam left=1
  end
  if $run = 5
    alterparam sk0=20n
  end
  if $run = 6
    alterparam sk0=0
    alterparam sk1=20n
  end
  reset
  save v(vdd) v(vcomp) v(vsel) v(vref) v(atest) v(tsel0) v(tsel1) v(x1.encs) v(x1.enra) v(x1.enca) v(x1.enas) i(vdd)
  tran 0.2n 8000n
  let vv = v(vdd)[0]
  * the late pin of this run: s0 for TSEL0, s1 for TSEL1
  let sk = 0
  let s0 = 0
  let s1 = 0
  if ($run = 2) or ($run = 5)
    let sk = 20n
    let s0 = 20n
  end
  if ($run = 3) or ($run = 6)
    let sk = 20n
    let s1 = 20n
  end
  let pc = 0
  let ps = 0
  let pr = 0
  let nf = 0
  let k = 0
  while k < nch
    let tk = tch[k]
    let ma = modes[k]
    let mb = modes[k+1]
    let wb = (time gt tk - 20n) * (time lt tk - 2n)
    let ww = (time gt tk) * (time lt tk + 480n)
    let bc = mean(v(vcomp)*wb)/mean(wb)
    let bs = mean(v(vsel)*wb)/mean(wb)
    let br = mean(v(vref)*wb)/mean(wb)
    let dc = 1000*vecmax(abs(v(vcomp) - bc)*ww)
    let ds = 1000*vecmax(abs(v(vsel) - bs)*ww)
    let dr = 1000*vecmax(abs(v(vref) - br)*ww)
    if dc > pc
      let pc = dc
    end
    if ds > ps
      let ps = ds
    end
    if dr > pr
      let pr = dr
    end
    * closed(mode): CS mode<>3, RA mode=1, CA mode=2, AS mode=3
    * last pin edge of this change: the late pin's delay if that pin moves
    let b1a = (ma ge 2)
    let b1b = (mb ge 2)
    let b0a = (ma eq 1) + (ma eq 3)
    let b0b = (mb eq 1) + (mb eq 3)
    let tl = s0*(b0a ne b0b)
    if s1*(b1a ne b1b) gt tl
      let tl = s1*(b1a ne b1b)
    end
    let we = (time gt tk) * (time lt tk + tl + 50n)
    * VCOMP-VSEL decodes "not 11": where the in-between mode of a skewed
    * change is not 11 its decode holds from the first pin edge, and its make
    * delay counts from there
    let mi1 = b1b
    let mi0 = b0b
    if s0 gt 0
      let mi0 = b0a
    end
    if s1 gt 0
      let mi1 = b1a
    end
    let tlc = tl*(mi1 eq 1)*(mi0 eq 1)
    let wec = (time gt tk) * (time lt tk + tlc + 50n)
    let nf0 = nf
    let aa = (ma ne 3)
    let ab = (mb ne 3)
    let e1 = vecmax(v(x1.encs)*ww)
    let e2 = vecmax(v(x1.encs)*wec)
    if (aa eq 0) and (ab eq 0) and (e1 gt 0.3)
      let nf = nf + 1
    end
    if (aa eq 0) and (ab eq 1) and (e2 gt 0.3)
      let nf = nf + 1
    end
    let aa = (ma eq 1)
    let ab = (mb eq 1)
    let e1 = vecmax(v(x1.enra)*ww)
    let e2 = vecmax(v(x1.enra)*we)
    if (aa eq 0) and (ab eq 0) and (e1 gt 0.3)
      let nf = nf + 1
    end
    if (aa eq 0) and (ab eq 1) and (e2 gt 0.3)
      let nf = nf + 1
    end
    let aa = (ma eq 2)
    let ab = (mb eq 2)
    let e1 = vecmax(v(x1.enca)*ww)
    let e2 = vecmax(v(x1.enca)*we)
    if (aa eq 0) and (ab eq 0) and (e1 gt 0.3)
      let nf = nf + 1
    end
    if (aa eq 0) and (ab eq 1) and (e2 gt 0.3)
      let nf = nf + 1
    end
    let aa = (ma eq 3)
    let ab = (mb eq 3)
    let e1 = vecmax(v(x1.enas)*ww)
    let e2 = vecmax(v(x1.enas)*we)
    if (aa eq 0) and (ab eq 0) and (e1 gt 0.3)
      let nf = nf + 1
    end
    if (aa eq 0) and (ab eq 1) and (e2 gt 0.3)
      let nf = nf + 1
    end
    let nfk = nf - nf0
    echo "run $run change $&k mode $&ma to $&mb: dV_COMP $&dc mV, dVSEL $&ds mV, dV_ref $&dr mV, faults $&nfk"
    let k = k + 1
  end
  let lc = 0
  if $run > 3
    let lc = 1
  end
  echo "run $run: skew $&sk s, source left connected $&lc"
  echo "dvcomp_mv = $&pc"
  echo "dvsel_mv = $&ps"
  echo "dvref_mv = $&pr"
  echo "forbidden_closures = $&nf"
  * static current: the last 100 ns of 1.9 us held at 00
  let wq = (time gt 7900n) * (time lt 8000n)
  let iq = -1e9*mean(i(vdd)*wq)/mean(wq)
  echo "iq_na = $&iq"
  * make delay of the first change (00->01): TSEL0 at VDD/2 to EN_RA at VDD/2
  if $run = 1
    meas tran tma when v(tsel0)=$&vv/2 rise=1
    meas tran tmb when v(x1.enra)=$&vv/2 rise=1
    let md = 1e9*(tmb - tma)
    echo "make_delay_ns = $&md"
  end
  destroy all
end
.endc
.end
