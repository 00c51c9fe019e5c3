tupclk vref_t: V_ref against temperature, reference + LDO with the IP's own load
* tupclk_bmref feeds tupclk_ldo; VREF carries the LDO's load as in the IP
* (benches/ldo_load.spice: core, test mux and converter at .param code, as
* ldo_ac and ldo_psrr use). The supply is steady at {vdd} behind an
* estimated 0.5 ohm of wiring; each temperature starts from its operating
* point with a small offset on one ring node (.ic), as the whole-IP benches
* do (start-up from a ramp is the startup and refstart benches' part).
* In one session the circuit is re-run at 27, -40 and 85 C (the corner's
* process and supply). V_ref settled = its mean over 3-4 us (about 50 ring
* periods); its mean over 2-3 us must lie within 0.1 mV of that, or the run
* is void. A failed measure also voids the run: no figure is printed.
* Figures: vref27_v, V_ref at 27 C; dev_mv, V_ref minus its 27 C value, in mV,
* printed once for -40 C and once for 85 C (each printed value is judged).
*
* trtol 15 (ngspice's default is 7) takes a third off the run; V_ref's
* windows move by 0.001 mV at tt.
.options klu trtol=15
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
xref vdd 0 vbg ibldo ibrep tupclk_bmref
xldo vdd 0 vbg ibldo vref tupclk_ldo
.param code=32
.include ldo_load.spice
.ic v(op)=0.2
.control
save v(vref)
let ok = 1
let vset = vector(3)
let k = 0
foreach t 27 -40 85
  option temp = $t
  tran 1n 4u
  let va = 0
  let vb = 0
  meas tran va avg v(vref) from=2u to=3u
  meas tran vb avg v(vref) from=3u to=4u
  if va > 0.5 and vb > 0.5
    if abs(vb - va) gt 1e-4
      echo "Error: V_ref moved 0.1 mV or more between 2-3 us and 3-4 us at $t C (the run is void)"
      let ok = 0
    end
  else
    echo "Error: V_ref measure failed or V_ref below 0.5 V at $t C (the run is void)"
    let ok = 0
  end
  echo "at $t C: V_ref 2-3 us $&va V, 3-4 us $&vb V"
  let vset[k] = vb
  let k = k + 1
  destroy $curplot
end
if ok > 0
  let vref27_v = vset[0]
  print vref27_v
  let dev_mv = (vset[1] - vset[0]) * 1e3
  print dev_mv
  let dev_mv = (vset[2] - vset[0]) * 1e3
  print dev_mv
end
.endc
.end
