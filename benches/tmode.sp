tupclk tmode: test modes on the whole IP: observe V_ref, observe V_COMP, force
* The whole IP at the default trim code (32) from its operating point in mode
* 01, with a small .ic offset on one ring node, then one TSEL bit at a time
* along 01 - 00 - 10 - 11 (the datasheet's order), pins through 1 kOhm with
* 1 ns edges. Tester on ATEST: pad 2 pF, meter 100 MOhm || 20 pF, forcing
* source behind 1 kOhm on a tester switch. Pad pre-charge: in mode 00 the
* source, at 0.75 V (the middle of the V_COMP that mode 10 reads, 0.71-0.80 V
* over the corners), charges the pad and is taken off before mode 10, so
* that the pad (held at V_ref from mode 01) does not dump its charge into
* V_COMP. Force sequence: V_COMP is read with
* the meter in mode 10, the source is set to the reading (the run stops at
* 4.6 us, the source takes the measured value) and connected at 4.65 us
* while still in mode 10; mode 11 follows at 4.8 us.
*   0    - 0.8 us  mode 01: obs_err_mv = ATEST - V_ref, mean over 0.6-0.8 us
*                  (V_ref still moves about 0.15 mV in 0.1 us at 0.4 us at
*                  ss/-40/1.62 with the full-scale replica's load)
*   0.8  - 1.8 us  mode 00: pad pre-charge 0.9-1.75 us; normal frequency
*                  over 1.35-1.8 us (the core is untouched until 1.8 us;
*                  15 periods take 0.35 us at ss_cold's 43 MHz)
*   1.8  - 4.8 us  mode 10: obs_err_mv = ATEST - V_COMP, mean over 4.5-4.6 us
*                  (the pad settles through the switch and V_COMP's own
*                  impedance, about 0.4 us at ss/-40/1.62)
*   4.8  - 6.0 us  mode 11: forced frequency from 5.5 us (V_CTRL takes
*                  about 0.5 us to settle within 0.1 mV after the change)
* Settling, each checked before its figure is printed: the observed
* difference moved < 0.05 mV between the two halves of its window; V_CTRL
* moved < 0.1 mV (mean over 100 ns) over the 200 ns before each frequency
* window. Frequencies: CLK_OUT rising edges at VDD/2 over at least 15 periods.
* Figures: obs_err_mv (twice: mode 01, then mode 10), force_err_pct.
* Largest step 200 ps, as the sweep benches (0.04 % of frequency against
* 100 ps, alike in both modes).
.options klu
.param code=32
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
.include ../spice/tupclk.spice
xdut vdd 0 t5 t4 t3 t2 t1 t0 ts1 ts0 atest clk tupclk
* trim pins at code 32, VDD logic through 1 kOhm
.include trim_pins.spice
* test select: 01 from the start, 00 at 0.8 us, 10 at 1.8 us, 11 at 4.8 us
vs1 ts1s 0 pwl(0 0 1800n 0 1801n {vdd})
vs0 ts0s 0 pwl(0 {vdd} 800n {vdd} 801n 0 4800n 0 4801n {vdd})
rs1 ts1s ts1 1k
rs0 ts0s ts0 1k
* tester on ATEST: pad, meter, forcing source behind 1 kOhm and its switch
cpad atest 0 2p
rmeter atest 0 100meg
cmeter atest 0 20p
vf vfs 0 0.75
rf vfs vfr 1k
.model tsw sw vt=0.5 vh=0.1 ron=1 roff=1e13
vfc fc 0 pwl(0 0 900n 0 901n 1 1750n 1 1751n 0 4650n 0 4651n 1)
sf vfr atest fc 0 tsw
* CLK_OUT load: the counter's input and the SoC clock root, 50 fF
cclk clk 0 50f
.ic v(xdut.op)=0.2
.control
save v(clk) v(atest) v(xdut.vref) v(xdut.vcomp) v(xdut.vctrl) v(xdut.vsel) v(vdd)
stop when time = 4600n
tran 200p 6000n
* ---- stopped at 4.6 us in mode 10: read V_COMP with the meter ----
let vh = v(vdd)[0]/2
let w1 = (time gt 600n) * (time lt 700n)
let w2 = (time gt 700n) * (time lt 800n)
let o1a = mean((v(atest) - v(xdut.vref))*w1)/mean(w1)
let o1b = mean((v(atest) - v(xdut.vref))*w2)/mean(w2)
let w3 = (time gt 4400n) * (time lt 4500n)
let w4 = (time gt 4500n) * (time lt 4600n)
let o2a = mean((v(atest) - v(xdut.vcomp))*w3)/mean(w3)
let o2b = mean((v(atest) - v(xdut.vcomp))*w4)/mean(w4)
let rd = mean(v(atest)*w4)/mean(w4)
set reading = "$&rd"
alter vf dc = $reading
echo "V_COMP reading $reading V; source set and connected at 4.65 us"
resume
* ---- after the run ----
let vh = v(vdd)[0]/2
let ok = 1
let d1 = 1000*abs(o1b - o1a)
let d2 = 1000*abs(o2b - o2a)
* V_CTRL settling before each frequency window
let wa = (time gt 1150n) * (time lt 1250n)
let wb = (time gt 1250n) * (time lt 1350n)
let sn = 1000*abs(mean(v(xdut.vctrl)*wb)/mean(wb) - mean(v(xdut.vctrl)*wa)/mean(wa))
let wc = (time gt 5300n) * (time lt 5400n)
let wd = (time gt 5400n) * (time lt 5500n)
let sf = 1000*abs(mean(v(xdut.vctrl)*wd)/mean(wd) - mean(v(xdut.vctrl)*wc)/mean(wc))
echo "settling: obs01 $&d1 mV, obs10 $&d2 mV, vctrl normal $&sn mV, vctrl force $&sf mV"
let tna = -1
let tnb = -1
let tfa = -1
let tfb = -1
meas tran tna when v(clk)=$&vh rise=1 td=1350n
meas tran tnb when v(clk)=$&vh rise=16 td=1350n
meas tran tfa when v(clk)=$&vh rise=1 td=5500n
meas tran tfb when v(clk)=$&vh rise=16 td=5500n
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
if (tna gt 0) and (tnb gt 0) and (tfa gt 0) and (tfb gt 0) and (sn lt 0.1) and (sf lt 0.1) and (tnb lt 1800n) and (tfb lt 6000n)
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
