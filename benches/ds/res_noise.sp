* res_noise.sp: is the kit's res_high_po noisy in this ngspice? (scripts/jitter.tcl)
* Two equal res_high_po (W 0.69, L 30) as a divider from an ideal source: a
* thermally noisy resistor pair gives 4kT (R/2) at the middle. jitter.tcl
* reads the integrated .noise over 1 kHz-1 MHz and each resistor's value
* (head + body) and compares; it adds 4kTR by hand only where .noise has none.
* The deck's title line and the corner's model cards come first.
vres in 0 dc 1 ac 1
xra in mid 0 sky130_fd_pr__res_high_po W=0.69 L=30
xrb mid 0 0 sky130_fd_pr__res_high_po W=0.69 L=30
