* tupclk_core: the oscillator core (drawn and extracted as one block):
* compensation cell (V_COMP), replica bias (V_CTRL, VBP) and ring.
* VCOMP and VSEL are separate ports: the test mux sits between them at the
* top level. Hand-written.
.include tupclk_ring.spice
.subckt tupclk_core VREF VSS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VCOMP VSEL IB OUTP OUTN VCTRL VBP
XCOMP VREF VSS VCOMP TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 tupclk_comp
XREP VREF VSS VSEL VCTRL VBP IB tupclk_replica
XRING VREF VSS OUTP OUTN VCTRL VBP tupclk_ring
* estimated wire load: V_COMP route to the test mux, about 60 um
C1 VCOMP VSS 6f
* estimated wire load: V_CTRL and VBP along the ring, about 150 um each
C2 VCTRL VSS 15f
* estimated wire load
C3 VBP VSS 15f
.ends
