outmux_ron: tupclk_tmux switch resistance against signal level 0.5-1.3 V (design review R10)
* Operating points of the whole mux with TSEL held through 1 kOhm (the make
* delay's RC is settled at DC, so each closed switch has its full drive).
* VREF = 1.30 V (the PMOS wells). A 100 nA current is drawn from each switch's
* far side; Ron = drop / 100 nA. Mode 10 gives VCOMP-VSEL and VCOMP-ATEST
* with VCOMP stepped 0.50-1.30 V; mode 11 gives ATEST-VSEL with ATEST stepped;
* mode 01 gives VREF-ATEST at VREF 1.27, 1.30, 1.33 V (its only level, +-2%).
* Run at ss_cold and at ff_hot with VDD=1.62 (and at every corner).
vdd  vdd 0 {vdd}
vref vref 0 1.3
vt1  t1s 0 {vdd}
vt0  t0s 0 0
rt1  t1s tsel1 1k
rt0  t0s tsel0 1k
vc   vcomp 0 0.9
va   atsrc 0 0.9
* ATEST driven through a 0 V source that is switched in only for mode 11
ra   atsrc atest 1e12
isel vsel 0 100n
iat  atest 0 100n
x1 vdd 0 vref tsel1 tsel0 vcomp vsel atest tupclk_tmux
.control
set noaskquit
op
let vv = v(vdd)
set vddv = "$&vv"
* mode 10: VCOMP-VSEL and VCOMP-ATEST, VCOMP swept
alter vt1 dc = $vddv
alter vt0 dc = 0
dc vc 0.5 1.3 0.025
let r1 = vecmax((v(vcomp) - v(vsel))/100e-9/1000)
let r2 = vecmax((v(vcomp) - v(atest))/100e-9/1000)
set rcs = "$&r1"
set rca = "$&r2"
* mode 11: ATEST-VSEL, ATEST driven and swept
alter vt0 dc = $vddv
alter ra r = 1
dc va 0.5 1.3 0.025
let r3 = vecmax((v(atest) - v(vsel))/100e-9/1000)
set ras = "$&r3"
* mode 01: VREF-ATEST at VREF 1.27-1.33 V; ATEST no longer driven
alter ra r = 1e12
alter vt1 dc = 0
dc vref 1.27 1.33 0.01
let r4 = vecmax((v(vref) - v(atest))/100e-9/1000)
set rra = "$&r4"
let w = vector(4)
let w[0] = $rcs
let w[1] = $rca
let w[2] = $ras
let w[3] = $rra
let worst = vecmax(w)
* a switch left open reads 1e4 kOhm or more: a failed run, no figure
if worst < 1000
  echo "ron_cs_k = $rcs"
  echo "ron_ca_k = $rca"
  echo "ron_as_k = $ras"
  echo "ron_ra_k = $rra"
  echo "ron_worst_k = $&worst"
else
  echo "a switch did not close: worst $&worst kOhm"
end
.endc
.end
