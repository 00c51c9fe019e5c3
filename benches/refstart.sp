* refstart: tupclk_bmref start-up on a 1 us and a 100 us supply ramp from 0 V
* Two references, each on its own supply (behind an estimated 0.5 ohm of wiring),
* each loaded by its next stages: IB_REP through a 0 V ammeter into an nfet
* diode like the replica's, IB_LDO and VBG into a tupclk_ldo whose VREF carries
* the core's typical draw (300 uA, res_high_po) and about 2 pF.
* ratio = IB_REP 5 us after the 100 us ramp reached full value over IB_REP 5 us
* after the 1 us ramp did. Settling: each current is also taken 1 us earlier
* (4 us after), settle1_pct / settle2_pct = its change over that last 1 us;
* a change of 0.1% or more voids the run, so no ratio is judged unsettled.
* startup_pct = the start-up injector's (MS3) current over the core branch
* current (2 x IB_LDO is IB_REP; branch = IB_REP / 2) at the end of each run.
*
vs1 vs1 0 pwl(0 0 1u {vdd})
rs1 vs1 vdd1 0.5
vs2 vs2 0 pwl(0 0 100u {vdd})
rs2 vs2 vdd2 0.5
xr1 vdd1 0 vbg1 ibl1 ibr1 tupclk_bmref
xr2 vdd2 0 vbg2 ibl2 ibr2 tupclk_bmref
vam1 ibr1 ibd1 0
vam2 ibr2 ibd2 0
xd1 ibd1 ibd1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 ibd2 ibd2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl1 vdd1 0 vbg1 ibl1 vref1 tupclk_ldo
xl2 vdd2 0 vbg2 ibl2 vref2 tupclk_ldo
xrl1 vref1 0 0 sky130_fd_pr__res_high_po W=2.85 L=24
xrl2 vref2 0 0 sky130_fd_pr__res_high_po W=2.85 L=24
xcl1 vref1 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xcl2 vref2 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.save i(vam1) i(vam2) v(vbg1) v(vbg2) v(vref1) v(vref2)
.save @m.xr1.xms3.msky130_fd_pr__nfet_01v8[id] @m.xr2.xms3.msky130_fd_pr__nfet_01v8[id]
.control
tran 20n 105u
let i1a = 0
let i1b = 0
let i2a = 0
let i2b = 0
meas tran i1a find i(vam1) at=5u
meas tran i1b find i(vam1) at=6u
meas tran i2a find i(vam2) at=104u
meas tran i2b find i(vam2) at=105u
meas tran s1 find @m.xr1.xms3.msky130_fd_pr__nfet_01v8[id] at=6u
meas tran s2 find @m.xr2.xms3.msky130_fd_pr__nfet_01v8[id] at=105u
meas tran vref1_v find v(vref1) at=6u
meas tran vref2_v find v(vref2) at=105u
if i1b > 0
  if i2b > 0
    if i1a > 0
      if i2a > 0
        let ratio = i2b / i1b
        let ib_rep_ua = i1b * 1e6
        let settle1_pct = 100 * (i1b - i1a) / i1b
        let settle2_pct = 100 * (i2b - i2a) / i2b
        let startup_pct = 100 * max(abs(s1) / (i1b / 2), abs(s2) / (i2b / 2))
        if abs(settle1_pct) lt 0.1 and abs(settle2_pct) lt 0.1
          print ratio ib_rep_ua settle1_pct settle2_pct startup_pct
        else
          echo "Error: a reference current moved 0.1% or more over its last 1 us (the run is void)"
          print settle1_pct settle2_pct
        end
      end
    end
  end
end
.endc
.end
