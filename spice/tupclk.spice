* tupclk: the whole clock-generator IP (hand-written SPICE level above the
* xschem leaves). Pins as in the architecture's pin table; the counter is
* logic outside this netlist (rtl/tupclk_counter.sv), driven by CLK_OUT.
*
* VDD -> bmref -> VBG -> ldo -> VREF (1.30 V) -> comp -> VCOMP -> tmux -> VSEL
*   -> replica -> VCTRL, VBP -> ring -> OP/ON -> d2s (on VDD) -> CLK_OUT
* tupclk_core (compensation cell, replica bias, ring) is a drawn leaf: the
* sign-off supplies its extracted netlist (or, with --schematic,
* build/core/tupclk_core.spice, made by `make core-netlist`).
.subckt tupclk VDD VSS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TSEL1 TSEL0 ATEST CLK_OUT
xbm   VDD VSS VBG IBL IBR tupclk_bmref
xldo  VDD VSS VBG IBL VREF tupclk_ldo
xcore VREF VSS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VCOMP VSEL IBR OP ON VCTRL VBP VDD tupclk_core
xmux  VDD VSS VREF TSEL1 TSEL0 VCOMP VSEL ATEST tupclk_tmux
xd2s  VDD VSS OP ON CLK_OUT tupclk_d2s
* estimated wire loads between blocks (about 0.2 fF/um of metal 1-2):
* VREF spans the core, comp and mux (~300 um); VCOMP and VSEL run to the mux
* (~100 um each); OP/ON run from the ring to the d2s (~50 um each).
cw_vref  VREF  VSS 60f
cw_vcomp VCOMP VSS 20f
cw_vsel  VSEL  VSS 20f
cw_op    OP    VSS 10f
cw_on    ON    VSS 10f
cw_vbg   VBG   VSS 10f
.ends tupclk
