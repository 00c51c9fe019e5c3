* tupclk_ring: three tupclk_dcell stages, outputs crossed once (stage 3's
* OUTP feeds stage 1's INN and its OUTN stage 1's INP); each stage is
* non-inverting, the crossing makes the loop inverting. 3.33 ns a stage at
* 50 MHz, reached at VSEL 0.7226 (ff) to 0.7805 V (ss) at 27 C
* (benches/blk/core_score.tcl). The stage does not settle (R18): swing of
* each output 0.03-0.71 V at tt, 27 C; differential duty 0.500-0.501.
* Ring and replica together 191-201 uA at the trimmed points (replica at
* the ring's scale, 2 x 39 uA of it).
* Start-up: the balanced state (OUTP = OUTN in every stage) is unstable, and
* the ring starts from a 1 us VREF ramp with no kick or .ic (every point of
* core_score, itail and core_cross_vsel at tt, ss_cold and ff_hot).
* The designed asymmetry that gives the ramp a differential component is
* the longer route on the last stage's OUTP: drawn in layout/tupclk_core.tcl
* (about 2 fF more on OUTP than on OUTN, extracted). The core is drawn, so
* this level carries no estimated wire loads: the extraction gives them.
* Hand-written.
.subckt tupclk_ring VREF VSS OUTP OUTN VCTRL VBP
X1 VREF VSS OUTN OUTP A1P A1N VCTRL VBP tupclk_dcell
X2 VREF VSS A1P A1N A2P A2N VCTRL VBP tupclk_dcell
X3 VREF VSS A2P A2N OUTP OUTN VCTRL VBP tupclk_dcell
.ends
