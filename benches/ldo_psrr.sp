* ldo_psrr: rejection from VDD to VREF at 1 MHz, tupclk_bmref + tupclk_ldo, with
* the LDO's load as in the IP (benches/ldo_load.spice: core, test mux and
* converter at .param code). An ac source on the supply (behind its estimated
* wiring resistance) moves the reference and the regulator together;
* psrr_db = -20 log10 |v(vref)/v(vdd)| at 1 MHz. A failed measure prints no
* figure, so the row fails.
*
* supply: {vdd} through an estimated 0.5 ohm of supply wiring
vsup vsup 0 {vdd} ac 1
rsup vsup vdd 0.5
xref vdd 0 vbg ibldo ibrep tupclk_bmref
xldo vdd 0 vbg ibldo vref tupclk_ldo
.param code=32
.include ldo_load.spice
.control
op
let iload = -i(vsup)
echo "load: supply current (A) $&iload, vref (V) $&v(vref)"
ac dec 20 10k 100meg
let rej = -db(v(vref)/v(vdd))
let r1m = -1e9
meas ac r1m find rej at=1meg
if r1m > -1e8
  let psrr_db = r1m
  print psrr_db
end
.endc
.end
