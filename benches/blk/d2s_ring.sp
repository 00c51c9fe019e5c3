d2s_ring: tupclk_d2s duty and current, driven with the ring's own waveforms, 50 fF load
* INP/INN follow the waveforms of the ring's outputs OP/ON in the whole IP
* (clk bench, code 32, schematic netlists), one period each, repeated:
*   corner    OP/ON low - high    period   crossing    10-90% edge
*   tt        0.036 - 0.706 V     20.28 ns  0.458 V     5.8 ns
*   ss_cold   0.012 - 0.760 V     23.07 ns  0.493 V     6.3 ns
*   ff_hot    0.103 - 0.631 V     18.14 ns  0.421 V     5.2 ns
* Each corner's shape (24 points a period, rounded tops, sharp bottoms)
* is a normalised PWL; the corner is picked from the supply the kit header
* sets (1.62 ss_cold, 1.8 tt, 1.98 ff_hot). ON is OP half a period later
* (the ring's differential duty is 0.500-0.504). Ideal sources: the ring's
* nodes carry 40-50 fF, so the d2s's kickback moves them little.
* Figures: duty_pct of every settled period at VDD/2, the delays from each
* differential crossing to OUT's edges (t_rise_ns, t_fall_ns), idd_ua
* (mean VDD current over whole settled periods), out_high_v/out_low_v.
.param sel={vdd > 1.9 ? 2 : (vdd < 1.7 ? 1 : 0)}
.param vlo={sel > 1.5 ? 0.103 : (sel > 0.5 ? 0.012 : 0.036)}
.param vhi={sel > 1.5 ? 0.631 : (sel > 0.5 ? 0.760 : 0.706)}
vdd  vdd 0 {vdd}
* normalised shapes, one pair per corner
vptt sptt 0 pwl(0n 0.630 0.845n 0.738 1.69n 0.824 2.535n 0.894 3.38n 0.948
+ 4.225n 0.984 5.07n 0.998 5.915n 0.987 6.76n 0.950 7.605n 0.892
+ 8.45n 0.818 9.295n 0.730 10.14n 0.633 10.98n 0.523 11.83n 0.396
+ 12.68n 0.255 13.52n 0.122 14.37n 0.034 15.21n 0.003 16.06n 0.023
+ 16.9n 0.085 17.75n 0.188 18.59n 0.333 19.44n 0.493 20.28n 0.630) r=0
vntt sntt 0 pwl(0n 0.633 0.845n 0.523 1.69n 0.396 2.535n 0.255 3.38n 0.122
+ 4.225n 0.034 5.07n 0.003 5.915n 0.023 6.76n 0.085 7.605n 0.188
+ 8.45n 0.333 9.295n 0.493 10.14n 0.630 10.98n 0.738 11.83n 0.824
+ 12.68n 0.894 13.52n 0.948 14.37n 0.984 15.21n 0.998 16.06n 0.987
+ 16.9n 0.950 17.75n 0.892 18.59n 0.818 19.44n 0.730 20.28n 0.633) r=0
vpss spss 0 pwl(0n 0.642 0.9613n 0.748 1.923n 0.829 2.884n 0.896 3.845n 0.948
+ 4.806n 0.982 5.768n 0.998 6.729n 0.990 7.69n 0.952 8.651n 0.891
+ 9.612n 0.817 10.57n 0.736 11.54n 0.645 12.5n 0.536 13.46n 0.402
+ 14.42n 0.259 15.38n 0.128 16.34n 0.042 17.3n 0.005 18.26n 0.009
+ 19.22n 0.058 20.19n 0.155 21.15n 0.313 22.11n 0.496 23.07n 0.642) r=0
vnss snss 0 pwl(0n 0.645 0.9613n 0.536 1.923n 0.402 2.884n 0.259 3.845n 0.128
+ 4.806n 0.042 5.768n 0.005 6.729n 0.009 7.69n 0.058 8.651n 0.155
+ 9.612n 0.313 10.57n 0.496 11.54n 0.642 12.5n 0.748 13.46n 0.829
+ 14.42n 0.896 15.38n 0.948 16.34n 0.982 17.3n 0.998 18.26n 0.990
+ 19.22n 0.952 20.19n 0.891 21.15n 0.817 22.11n 0.736 23.07n 0.645) r=0
vpff spff 0 pwl(0n 0.601 0.7558n 0.721 1.512n 0.821 2.268n 0.900 3.023n 0.957
+ 3.779n 0.990 4.535n 0.998 5.291n 0.982 6.047n 0.944 6.802n 0.886
+ 7.558n 0.809 8.314n 0.713 9.07n 0.603 9.826n 0.480 10.58n 0.348
+ 11.34n 0.214 12.09n 0.098 12.85n 0.026 13.6n 0.005 14.36n 0.028
+ 15.12n 0.091 15.87n 0.189 16.63n 0.319 17.38n 0.463 18.14n 0.601) r=0
vnff snff 0 pwl(0n 0.603 0.7558n 0.480 1.512n 0.348 2.268n 0.214 3.023n 0.098
+ 3.779n 0.026 4.535n 0.005 5.291n 0.028 6.047n 0.091 6.802n 0.189
+ 7.558n 0.319 8.314n 0.463 9.07n 0.601 9.826n 0.721 10.58n 0.821
+ 11.34n 0.900 12.09n 0.957 12.85n 0.990 13.6n 0.998 14.36n 0.982
+ 15.12n 0.944 15.87n 0.886 16.63n 0.809 17.38n 0.713 18.14n 0.603) r=0
binp inp 0 v = {vlo} + ({vhi}-{vlo})*({sel} > 1.5 ? v(spff) : ({sel} > 0.5 ? v(spss) : v(sptt)))
binn inn 0 v = {vlo} + ({vhi}-{vlo})*({sel} > 1.5 ? v(snff) : ({sel} > 0.5 ? v(snss) : v(sntt)))
xd2s vdd 0 inp inn out tupclk_d2s
cload out 0 50f
.options reltol=1e-4
.control
set noaskquit
save v(vdd) v(inp) v(inn) v(out) i(vdd)
tran 10p 700n
let vh = v(vdd)[0]/2
let vd = v(inp) - v(inn)
let np = 18
let k = 0
let dmin = 100
let dmax = 0
let nok = 0
let tr1 = -1
meas tran tr1 when v(out)=$&vh rise=1 td=200n
if tr1 < 0
  echo "first rising edge not found"
  quit 1
end
let tstart = tr1
let drsum = 0
let dfsum = 0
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
    * the differential crossings just before each edge
    let tdr = -1
    let tdf = -1
    let tw1 = tra - 8n
    let tw2 = tfa - 8n
    meas tran tdr when vd=0 rise=1 td=$&tw1
    meas tran tdf when vd=0 fall=1 td=$&tw2
    let drsum = drsum + tra - tdr
    let dfsum = dfsum + tfa - tdf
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
  let t_rise_ns = 1e9*drsum/np
  let t_fall_ns = 1e9*dfsum/np
  echo "t_rise_ns = $&t_rise_ns"
  echo "t_fall_ns = $&t_fall_ns"
  meas tran iavg avg i(vdd) from=tr1 to=tend
  let idd_ua = -1e6*iavg
  echo "idd_ua = $&idd_ua"
  meas tran vohi max v(out) from=tr1 to=tend
  meas tran volo min v(out) from=tr1 to=tend
  echo "out_high_v = $&vohi"
  echo "out_low_v = $&volo"
end
.endc
.end
