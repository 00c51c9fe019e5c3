* reduce_in.spice: a small extracted netlist for tests/reduce.test (written
* here): four fingers of one pfet, two of them drawn the other way round, one
* with a scaled perimeter (1.2k style suffix); a dummy nfet on VSS; two
* parallel resistor units; a shorted dummy resistor; a capacitor.
.subckt blk VREF VSS A B G
X0 A G VREF VREF sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=2
X1 VREF G A VREF sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=2
X2 A G VREF VREF sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=2
X3 VREF G A VREF sky130_fd_pr__pfet_01v8_lvt ad=0.0012k pd=4.29 as=0.58 ps=4.29 w=4 l=2
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=196.4 ps=1.44496k w=1 l=1
X5 A B VSS sky130_fd_pr__res_high_po_0p69 l=3
X6 B A VSS sky130_fd_pr__res_high_po_0p69 l=3
X7 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=3
X8 B G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
C0 A VSS 1.5e-15
.ends
