=========================
sram32x8 design failures
=========================

Each failure met while building the macro is kept here with its cause and
fix. Figures are from the schematic at the corner named.

1 Cells
=======

1.1 Bitcell leakage 15.8 nA at ff_hot
   The first pull-up had L = 0.15 um, and the PMOS alone leaked 15.4 nA at
   ff_hot against a budget of 1 nA per cell. The pull-up was lengthened to
   L = 0.3 um, which gives 0.48 nA and also eases the write.

1.2 Reference read ratio drifting with corner
   A longer reference access device alone gave a read-current ratio of 0.77
   at ff_hot to 0.89 at ss_cold, and a narrower one alone 0.74 to 0.83. The
   two effects drift in opposite directions, so the access device is both
   narrower and longer (W = 0.51 um, L = 0.2 um), which holds 0.784 to 0.822
   at every corner and at both ends of supply and temperature.

1.3 SNM script accepted a truncated sweep
   A curve file cut at a row boundary still parsed and gave a small lobe.
   The script now checks that each sweep starts at 0 V and that both sweeps
   end at the same voltage; the case snm_truncated covers it.

2 Benches and co-simulation
===========================

2.1 Controller stepped twice on each falling clock edge
   The adc_bridge gives an unknown level between in_low and in_high, and a
   Verilog negedge fires on 1 to x and again on x to 0. The controller
   advanced two states per clock. Both thresholds are now vdd/2.

2.2 Controller never reset
   With reset high from time 0 the co-simulated controller saw no rising
   edge of reset and started from unknown states. The benches hold reset
   low for 0.5 ns and then assert it.

2.3 March at 20 ps steps
   ngspice caps its internal step at the print step, so a 20 ps print step
   forced tens of thousands of points and the fixed bench needed far more
   than its budget. The benches print at 100 ps and let the step control
   place points at the edges.
