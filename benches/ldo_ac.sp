* ldo_ac: tupclk_ldo loop gain and phase margin, fed by tupclk_bmref, oscillator load
*
* The loop closes inside tupclk_ldo (VREF -> R202/R203 -> FB -> M1's gate),
* behind its fixed ports. The bench therefore uses build/loop/tupclk_ldo_lg.spice,
* a copy of the very netlist of tupclk_ldo (made by `make loop`, so it follows
* the schematic and any planted fault) in which M1's gate is a port of its own,
* FBG, beside FB. A Tian probe sits between them: run 1 injects a series ac
* voltage (vti), run 2 a shunt ac current into FB (iti); the loop gain is
* T = -1/(1 - 1/(2*(I1*V2 - V1*I2) + V1 + I2)), V and I the voltage at FB and
* the current through vti in each run. The phase margin is 180 deg plus T's
* phase where |T| falls through 1.
* Load cases: 50 uA, 300 uA (the core's typical draw), 500 uA (top trim code);
* pm_deg, ugf_mhz and gain_db are printed for each.
*
* supply: {vdd} through an estimated 0.5 ohm of supply wiring
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
xref vdd 0 vbg ibldo ibrep tupclk_bmref
* IB_REP into an nfet diode like the replica's, through a 0 V ammeter
vamp ibrep ibrep_d 0
xdrep ibrep_d ibrep_d 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.include ../build/loop/tupclk_ldo_lg.spice
xldo vdd 0 vbg ibldo vref fb fbg tupclk_ldo_lg
vti fb fbg dc 0 ac 1
iti 0 fb dc 0 ac 0
* ---- oscillator load (stand-in until the core's SPICE is in) ----
* the core as it will be connected:
* .include spice/tupclk_core.spice
* xcore vref 0 t5 t4 t3 t2 t1 t0 vcomp vcomp ibrep op on vctrl vbp tupclk_core
* stand-in, kit devices: 50 uA always (rla), 250 uA more through the switch msw
* (rlb), 200 uA more through the switch msk (rlc); plus the core's own
* capacitance (cload, about 1.9 pF)
xrla vref 0 0 sky130_fd_pr__res_high_po W=0.69 L=52
xrlb vref nlb 0 sky130_fd_pr__res_high_po W=2.85 L=42
xmsw nlb gsw 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=4 ad=2.9 as=5.8 pd=21.16 ps=42.32
xrlc vref nlc 0 sky130_fd_pr__res_high_po W=2.85 L=54
xmsk nlc gsk 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=4 ad=2.9 as=5.8 pd=21.16 ps=42.32
xcload vref 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
* switch gates: 0 or the supply, through 1 kOhm
vsw vsw 0 0
rsw vsw gsw 1k
vsk vsk 0 0
rsk vsk gsk 1k
.control
op
let vhi = v(vsup)
set vhi = "$&vhi"
foreach case 1 2 3
  if $case = 1
    alter vsw dc = 0
    alter vsk dc = 0
  end
  if $case = 2
    alter vsw dc = $vhi
    alter vsk dc = 0
  end
  if $case = 3
    alter vsw dc = $vhi
    alter vsk dc = $vhi
  end
  op
  let iload = -i(vsup)
  echo "load case $case: supply current (A) $&iload, vref (V) $&v(vref)"
  alter vti ac = 1
  alter iti ac = 0
  ac dec 50 1k 1g
  set p1 = $curplot
  let v1 = v(fb)
  let i1 = i(vti)
  alter vti ac = 0
  alter iti ac = 1
  ac dec 50 1k 1g
  let v2 = v(fb)
  let i2 = i(vti)
  let d = {$p1}.i1*v2 - {$p1}.v1*i2
  let t = -1/(1 - 1/(2*d + {$p1}.v1 + i2))
  let tdb = db(t)
  let tph = 180*cph(t)/pi
  let ugf = -1
  let ph = 1e9
  let g0 = -1e9
  meas ac ugf when tdb=0 fall=1
  meas ac ph find tph at=ugf
  meas ac g0 find tdb at=1k
  if ugf > 0
    if ph < 1e8
      let pm_deg = 180 + ph
      let ugf_mhz = ugf/1e6
      print pm_deg ugf_mhz
    end
  end
  if g0 > -1e8
    let gain_db = g0
    print gain_db
  end
end
.endc
.end
