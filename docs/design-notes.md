# tupclk design notes

Each design failure met while building tupclk: what failed, its cause, and
the fix. Attempts at a missed limit are recorded here too, three to a row
before a row may be called out of reach.

## Counter (rtl/tupclk_counter.sv)

- **Stale DONE and COUNT after START.** The dead-clock run of design review
  R11 (tb/tupclk_counter_r11_tb.sv, Icarus) read code 80 with CLK_OUT held
  low, right after a 50 MHz measurement. Cause: DONE stays high from the
  previous measurement until START has passed the two synchroniser flops and
  the edge detect, and COUNT kept the old code until the new capture; a
  tester polling DONE at once read the previous measurement. Fix: COUNT is
  cleared with DONE on START's detected edge, and the datasheet tells the
  tester to wait 3 TCLK cycles after START before it polls DONE. The bench
  checks DONE and COUNT are 0 three cycles after START.
- **vlnggen names its library after a .v file.** With only .sv sources it
  wrote a hidden `.so`. Fix: the co-simulation wrapper is plain Verilog
  (rtl/tupclk_counter_cosim.v), and the Makefile checks the library exists.
