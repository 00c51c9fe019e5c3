* jit_tail.sp: one ring tail alone at its operating point, for its gate-referred
* noise (scripts/jitter.tcl). The device line is the tail's own line of the
* extraction (jitter.tcl copies it with its nets renamed: V_ref -> s, VBP -> g,
* the stage's common source -> d); the gate source carries the AC input, the
* drain sits on an ideal source through a 0 V sense, and a noiseless CCVS turns
* the drain current into the output (1 V/A): .noise's input-referred
* spectrum is then S_id/gm^2, the noise the tail adds as if on its gate.
* The deck sets .param vg vs vd (the closed ring's operating point).
vin g 0 dc {vg} ac 1
vsrc s 0 dc {vs}
vdrn dd 0 dc {vd}
vam d dd 0
hout out 0 vam 1
