tupclk tmode: test modes on the whole IP: observe V_ref, observe V_COMP, force
* The whole IP at the default trim code (32) from its operating point in mode
* 01, with a small .ic offset on one ring node, then one TSEL bit at a time
* along 01 - 00 - 10 - 11 (the datasheet's order), pins through 1 kOhm with
* 1 ns edges. Tester on ATEST: pad 2 pF, meter 100 MOhm || 20 pF, forcing
* source behind 1 kOhm on a tester switch. Pad pre-charge: in mode 00 the
* source, at the datasheet's nominal V_COMP (0.90 V), charges the pad and is
* taken off before mode 10, so that the pad (held at V_ref from mode 01)
* does not dump its charge into V_COMP. Force sequence: V_COMP is read with
* the meter in mode 10, the source is set to the reading (the run stops at
* 4.1 us, the source takes the measured value) and connected at 4.15 us
* while still in mode 10; mode 11 follows at 4.3 us.
*   0    - 0.5 us  mode 01: obs_err_mv = ATEST - V_ref, mean over 0.3-0.5 us
*   0.5  - 1.3 us  mode 00: pad pre-charge 0.6-1.25 us; normal frequency
*                  over 0.95-1.3 us (the core is untouched until 1.3 us)
*   1.3  - 4.3 us  mode 10: obs_err_mv = ATEST - V_COMP, mean over 4.0-4.1 us
*                  (the pad settles through the switch and V_COMP's own
*                  impedance, about 0.4 us at ss/-40/1.62)
*   4.3  - 5.2 us  mode 11: forced frequency over 4.8-5.2 us
* Settling, each checked before its figure is printed: the observed
* difference moved < 0.05 mV between the two halves of its window; V_CTRL
* moved < 0.1 mV (mean over 100 ns) over the 200 ns before each frequency
* window. Frequencies: CLK_OUT rising edges at VDD/2 over at least 15 periods.
* Figures: obs_err_mv (twice: mode 01, then mode 10), force_err_pct.
.options klu
.param code=32
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
.include ../spice/tupclk.spice
xdut vdd 0 t5 t4 t3 t2 t1 t0 ts1 ts0 atest clk tupclk
* trim pins at code 32, VDD logic through 1 kOhm
.include trim_pins.spice
* test select: 01 from the start, 00 at 0.5 us, 10 at 1.3 us, 11 at 4.3 us
vs1 ts1s 0 pwl(0 0 1300n 0 1301n {vdd})
vs0 ts0s 0 pwl(0 {vdd} 500n {vdd} 501n 0 4300n 0 4301n {vdd})
rs1 ts1s ts1 1k
rs0 ts0s ts0 1k
* tester on ATEST: pad, meter, forcing source behind 1 kOhm and its switch
cpad atest 0 2p
rmeter atest 0 100meg
cmeter atest 0 20p
vf vfs 0 0.9
rf vfs vfr 1k
.model tsw sw vt=0.5 vh=0.1 ron=1 roff=1e13
vfc fc 0 pwl(0 0 600n 0 601n 1 1250n 1 1251n 0 4150n 0 4151n 1)
sf vfr atest fc 0 tsw
* CLK_OUT load: the counter's input and the SoC clock root, 50 fF
cclk clk 0 50f
.ic v(xdut.op)=0.2
.control
save v(clk) v(atest) v(xdut.vref) v(xdut.vcomp) v(xdut.vctrl) v(xdut.vsel) v(vdd)
stop when time = 4100n
tran 100p 5200n
* ---- stopped at 4.1 us in mode 10: read V_COMP with the meter ----
let vh = v(vdd)[0]/2
let w1 = (time gt 300n) * (time lt 400n)
let w2 = (time gt 400n) * (time lt 500n)
let o1a = mean((v(atest) - v(xdut.vref))*w1)/mean(w1)
let o1b = mean((v(atest) - v(xdut.vref))*w2)/mean(w2)
let w3 = (time gt 3900n) * (time lt 4000n)
let w4 = (time gt 4000n) * (time lt 4100n)
let o2a = mean((v(atest) - v(xdut.vcomp))*w3)/mean(w3)
let o2b = mean((v(atest) - v(xdut.vcomp))*w4)/mean(w4)
let rd = mean(v(atest)*w4)/mean(w4)
set reading = "$&rd"
alter vf dc = $reading
echo "V_COMP reading $reading V; source set and connected at 4.15 us"
resume
* ---- after the run ----
let vh = v(vdd)[0]/2
let ok = 1
let d1 = 1000*abs(o1b - o1a)
let d2 = 1000*abs(o2b - o2a)
* V_CTRL settling before each frequency window
let wa = (time gt 750n) * (time lt 850n)
let wb = (time gt 850n) * (time lt 950n)
let sn = 1000*abs(mean(v(xdut.vctrl)*wb)/mean(wb) - mean(v(xdut.vctrl)*wa)/mean(wa))
let wc = (time gt 4600n) * (time lt 4700n)
let wd = (time gt 4700n) * (time lt 4800n)
let sf = 1000*abs(mean(v(xdut.vctrl)*wd)/mean(wd) - mean(v(xdut.vctrl)*wc)/mean(wc))
echo "settling: obs01 $&d1 mV, obs10 $&d2 mV, vctrl normal $&sn mV, vctrl force $&sf mV"
let tna = -1
let tnb = -1
let tfa = -1
let tfb = -1
meas tran tna when v(clk)=$&vh rise=1 td=950n
meas tran tnb when v(clk)=$&vh rise=16 td=950n
meas tran tfa when v(clk)=$&vh rise=1 td=4800n
meas tran tfb when v(clk)=$&vh rise=16 td=4800n
if d1 lt 0.05
  let e1 = 1000*o1b
  echo "obs_err_mv = $&e1"
else
  echo "Error: mode 01 reading not settled (the run is void)"
end
if d2 lt 0.05
  let e2 = 1000*o2b
  echo "obs_err_mv = $&e2"
else
  echo "Error: mode 10 reading not settled (the run is void)"
end
if (tna gt 0) and (tnb gt 0) and (tfa gt 0) and (tfb gt 0) and (sn lt 0.1) and (sf lt 0.1) and (tnb lt 1300n) and (tfb lt 5200n)
  let fn = 15/(tnb - tna)
  let ff = 15/(tfb - tfa)
  let fnm = fn/1e6
  let ffm = ff/1e6
  echo "f normal $&fnm MHz, forced $&ffm MHz"
  let fe = 100*(ff - fn)/fn
  echo "force_err_pct = $&fe"
else
  echo "Error: frequency not measured or not settled (the run is void)"
end
.endc
.end
