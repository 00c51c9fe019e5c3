* ldo_psrr: rejection from VDD to VREF at 1 MHz, tupclk_bmref + tupclk_ldo, oscillator load
* An ac source on the supply (behind its estimated wiring resistance) moves the
* reference and the regulator together; psrr_db = -20 log10 |v(vref)/v(vdd)| at
* 1 MHz, at the core's typical draw (300 uA, stand-in below) and also at 50 uA
* and 500 uA (psrr_lo_db, psrr_hi_db).
*
* supply: {vdd} through an estimated 0.5 ohm of supply wiring
vsup vsup 0 {vdd} ac 1
rsup vsup vdd 0.5
xref vdd 0 vbg ibldo ibrep tupclk_bmref
* IB_REP into an nfet diode like the replica's, through a 0 V ammeter
vamp ibrep ibrep_d 0
xdrep ibrep_d ibrep_d 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldo vdd 0 vbg ibldo vref tupclk_ldo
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
foreach case 2 1 3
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
  ac dec 20 10k 100meg
  let rej = -db(v(vref)/v(vdd))
  let r1m = -1e9
  meas ac r1m find rej at=1meg
  if r1m > -1e8
    if $case = 2
      let psrr_db = r1m
      print psrr_db
    end
    if $case = 1
      let psrr_lo_db = r1m
      print psrr_lo_db
    end
    if $case = 3
      let psrr_hi_db = r1m
      print psrr_hi_db
    end
  end
end
.endc
.end
