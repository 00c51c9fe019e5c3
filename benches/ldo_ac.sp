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
* phase where |T| falls through 1. A failed measure is an ngspice error here,
* which voids the run: no figure is printed from it.
* Figures: pm_deg, ugf_mhz and gain_db (at 1 kHz) with the IP's own load.
*
* supply: {vdd} through an estimated 0.5 ohm of supply wiring
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
xref vdd 0 vbg ibldo ibrep tupclk_bmref
.include ../build/loop/tupclk_ldo_lg.spice
xldo vdd 0 vbg ibldo vref fb fbg tupclk_ldo_lg
vti fb fbg dc 0 ac 1
iti 0 fb dc 0 ac 0
* the LDO's load as in the IP, at the trim code below
.param code=32
.include ldo_load.spice
.control
op
let iload = -i(vsup)
echo "code load: supply current (A) $&iload, vref (V) $&v(vref)"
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
meas ac ugf when tdb=0 fall=1
meas ac ph find tph at=ugf
meas ac g0 find tdb at=1k
let pm_deg = 180 + ph
let ugf_mhz = ugf/1e6
let gain_db = g0
print pm_deg ugf_mhz gain_db
.endc
.end
