outmux_d2s: tupclk_d2s duty and current with fast square edges, 50 fF load
* A fast-edge check, not the ring's drive: INP/INN are 0 to 0.9 V swings with
* edges of about 2 ns, made by two kit inverters (nfet/pfet_01v8_lvt)
* supplied from a 0.9 V bench rail and driven by complementary 50 MHz clocks
* through 1 kOhm with 0.5 ns edges. The ring itself drives the d2s with slow
* triangles of corner-dependent swing and common mode: benches/blk/d2s_ring.sp
* (that deck, not this one, reproduces the whole IP's duty). The load on OUT
* is 50 fF (the counter and the SoC clock root). Figures: duty_pct of every
* settled period at VDD/2, idd_ua (average VDD current over whole settled
* periods), pb_drift_mv (the bias node over the first and last measured
* 100 ns: the settling check).
.param vlo=0.9
vdd  vdd 0 {vdd}
vlo  vlo 0 {vlo}
* complementary clocks into the drivers, real source impedance and edges
vca  ca 0 pulse(0 {vlo} 0 0.5n 0.5n 9.5n 20n)
vcb  cb 0 pulse({vlo} 0 0 0.5n 0.5n 9.5n 20n)
rca  ca cag 1k
rcb  cb cbg 1k
* drivers: kit inverters on the 0.9 V rail standing in for the ring's cells
xpa inp cag vlo vlo sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xna inp cag 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xpb inn cbg vlo vlo sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xnb inn cbg 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
* the ring node's own capacitance (a dcell output: loads, next pair, MOS cap)
cpa inp 0 40f
cpb inn 0 40f
xd2s vdd 0 inp inn out tupclk_d2s
cload out 0 50f
.options reltol=1e-4
.control
set noaskquit
save v(vdd) v(inp) v(inn) v(out) v(xd2s.pb) i(vdd)
tran 10p 600n
let vh = v(vdd)[0]/2
* settled from 200 ns on: 20 periods from the first rising edge after 200 ns
let t0 = 200n
let np = 18
let k = 0
let dmin = 100
let dmax = 0
let dsum = 0
let nok = 0
let tr1 = -1
meas tran tr1 when v(out)=$&vh rise=1 td=200n
if tr1 < 0
  echo "first rising edge not found"
  quit 1
end
let tstart = tr1
while k < np
  let tra = -1
  let tfa = -1
  let trb = -1
  meas tran tra when v(out)=$&vh rise=1 td=$&tstart
  if tra > 0
    meas tran tfa when v(out)=$&vh fall=1 td=$&tra
    if tfa > 0
      meas tran trb when v(out)=$&vh rise=1 td=$&tfa
    end
  end
  if trb > 0
    let d = 100*(tfa - tra)/(trb - tra)
    echo "duty_pct = $&d"
    if d < dmin
      let dmin = d
    end
    if d > dmax
      let dmax = d
    end
    let nok = nok + 1
    let tstart = trb - 0.1n
    let tend = trb
  else
    echo "period $&k not measured"
    let k = np
  end
  let k = k + 1
end
if nok = np
  echo "duty_min_pct = $&dmin"
  echo "duty_max_pct = $&dmax"
  let idd = -1e6*0
  meas tran iavg avg i(vdd) from=tr1 to=tend
  let idd_ua = -1e6*iavg
  echo "idd_ua = $&idd_ua"
  meas tran pb1 avg v(xd2s.pb) from=tr1 to=tr1+100n
  meas tran pb2 avg v(xd2s.pb) from=tend-100n to=tend
  let pbd = 1000*(pb2 - pb1)
  echo "pb_drift_mv = $&pbd"
  meas tran vohi max v(out) from=tr1 to=tend
  meas tran volo min v(out) from=tr1 to=tend
  echo "out_high_v = $&vohi"
  echo "out_low_v = $&volo"
  meas tran tri trig v(inp) val=0.09 rise=3 targ v(inp) val=0.81 rise=3
  let tri_ns = 1e9*tri
  echo "in_rise_ns = $&tri_ns"
end
.endc
.end
