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

2.4 Co-simulation voided by time reversal
   d_cosim printed "time reversal" when the bench moved the user inputs
   close to a clock edge, where ngspice rejects and retakes time steps after
   the controller has already advanced, and ngspice voided the march. The
   user inputs now move 8 ns after a rising edge, in the quiet part of the
   cycle, well ahead of the 1 ns setup window.

2.5 Event-driven instances slow the whole transient
   One adc_bridge alone raised the time points of a 230 ns core run from
   3380 to 5890. The march therefore takes about 22 to 30 minutes a corner
   with eight runs sharing eight cores, the longest at fs_cold, which takes
   27.8 minutes even alone, against its run budget of 13 minutes on one
   core. Its time-out is 60 minutes, so that fs_cold finishes in the
   sign-off.
   A looser reltol (2e-3) with a 500 ps print step saved 28% but changed the
   fixed bench's result (section 3.2), so the default tolerance stays and the
   run-time miss is listed.

3 Read path
===========

3.1 Margin amplifier threshold far above its static offset
   The margin amplifier's static offset is 85 to 105 mV, taken with the
   split settled before SAE as the offset bench applies it, yet in the column at
   tt the reference split at which it first reads the known 0 lies between
   175 mV (code 2, fails) and 358 mV (code 1, passes), so the calibration
   ends on code 0 instead of in mid-range. At ff_hot and sf_hot even code 1
   fails, no trial passes, and the rows calibration_search and
   column_search are missed there. A run at code 2 with every node
   saved shows why. The replica trips about 100 ps after RWL, so the data
   word line rises only about 100 ps before SAE and most of the split builds
   while SAE is rising. SAE couples the amplifier inputs up to about 2.0 V
   through the isolation devices, and when the tail turns on the latch nodes
   carry only 86 mV of the 222 mV on the inputs, which the skewed pair
   overrides. Two attempts are recorded. Widening the isolation devices of
   both amplifiers from 1 um to 4 um moved code 0 from fail to pass but not
   code 2. A 50 fF kit MIM capacitor on RBL, tried in a scratch copy, doubled
   the split at every code (ref split 684, 512, 299 and 120 mV at codes 0,
   2, 3 and 4) but code 3 still failed at 299 mV, so the threshold is not a
   fixed voltage and more RBL load alone does not place the crossing. The
   capacitor was not kept. The open item is the amplifier's sampling
   (isolation closed before the tail conducts, and no coupling of SAE onto
   the inputs), followed by the RBL load.

3.2 Fixed bench sensitive to the time-step tolerance
   At reltol 2e-3 and a 500 ps print step the fixed bench read back 29 words,
   with dout not updated at the reads of addresses 0, 8 and 24, while the
   default tolerance reads all 32. A result that moves with the solver's
   tolerance points to a race in the read path, most likely the short
   overlap of the amplifier outputs with the output latch. The sign-off uses
   the default tolerance and the race is open.

3.3 Read energy 7.5 pJ at tt
   The march reads at 7.54 pJ a cycle at tt against 4 pJ. In the column at
   tt and code 2 the word line falls about 350 ps after SAE, through sae_b, wl_en and
   the word-line gate, and the reference bitline reaches 0 V in that time,
   so every column of the selected row swings far beyond the split it
   needs. SAE and its copy in sae_copy each charge about 175 fF every read.
   No breakdown by block has been measured yet, and the row is listed.
