* trim_pins.spice: the trim pins TRIM5..TRIM0 (nodes t5..t0) driven at the
* code given by .param code (0-63), VDD-level logic through 1 kOhm each.
* A deck sets .param code; a row's at = {code = [...]} overrides it.
.param b5={floor(code/32)-2*floor(code/64)} b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={floor(code)-2*floor(code/2)}
vt5 t5s 0 {b5*vdd}
vt4 t4s 0 {b4*vdd}
vt3 t3s 0 {b3*vdd}
vt2 t2s 0 {b2*vdd}
vt1 t1s 0 {b1*vdd}
vt0 t0s 0 {b0*vdd}
rt5 t5s t5 1k
rt4 t4s t4 1k
rt3 t3s t3 1k
rt2 t2s t2 1k
rt1 t1s t1 1k
rt0 t0s t0 1k
