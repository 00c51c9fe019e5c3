* tupclk_core: the oscillator core (drawn and extracted as one block):
* compensation cell (V_COMP), replica bias (V_CTRL, VBP) and ring.
* VCOMP and VSEL are separate ports: the test mux sits between them at the
* top level. M218 (in tupclk_comp), the replica's loads and the ring's loads
* are one unit nfet_01v8 W/L 1/1: M218 4 units, each ring load device 6,
* each replica load device 6 (R14), so I_tail = 3 I_CO. Ring and cell are
* co-designed (benches/blk/core_score.tcl): at each corner's trimmed point
* the ring's needed V_COMP slope and the cell's (the real ladder at the
* trimmed code) agree within 0.026 mV/K over -40..27 and 27..85 C (bench
* score, project row +-0.04). VDD feeds only the trim decoders' gates (an
* off selector switch's gate at VDD, design review R23); no VDD path into
* R201. The core is drawn (layout/tupclk_core.tcl): its wire loads come
* from the extraction, so this level carries no estimated ones; it is the
* schematic that LVS compares the layout with. Hand-written.
.include tupclk_ring.spice
.subckt tupclk_core VREF VSS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VCOMP VSEL IB OUTP OUTN VCTRL VBP VDD
XCOMP VREF VSS VCOMP TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD tupclk_comp
XREP VREF VSS VSEL VCTRL VBP IB tupclk_replica
XRING VREF VSS OUTP OUTN VCTRL VBP tupclk_ring
.ends
