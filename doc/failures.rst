=========================
sram32x8 design failures
=========================

Each failure met while building the macro is kept here with its cause and
fix. Figures are from the schematic at the corner named, unless a drawn
cell is said to be extracted.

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
   3380 to 5890. In the first cut the march took 22 to 30 minutes a corner
   with eight runs sharing eight cores. On the present read path it takes
   14 to 16 minutes a corner in the same setting, and 16.0 minutes at tt
   alone on a machine shared with other runs, against its budget of 13
   minutes on one core. Its time-out is 90 minutes since the
   solver tolerance of section 2.7.
   A looser reltol (2e-3) with a 500 ps print step saved 28% in the first
   cut but changed the fixed bench's result (section 3.2), so the default
   tolerance stays and the run-time miss is listed.

2.6 Offset search window against the planted skew
   The offset bench reports the split at the mux outputs when SAE crosses
   vdd/2, but the split keeps growing through the mux for some tens of
   picoseconds after that, while the planted skew of the unit test sits
   after the mux and does not grow. A planted 20 mV therefore moved the
   result by 19.0 to 20.2 mV, depending on when the fixed row opens: 150,
   120, 110 and 100 ps before SAE gave -17.1, -19.0, -19.0 and -18.7 mV for
   -20 mV. At 110 ps the test passes, with 0.01 mV to spare on the negative
   side, and the search still reaches +79 mV, more than ten sigma of the
   amplifier. The bench keeps that window, and the dependence is listed.
   After the resize of section 4.3 the planted 20 mV moves the result by
   18.9998 mV with ten halvings and by 18.5 to 18.7 mV with fourteen, so
   this is a gain of about 0.93 and not the search's resolution. Ending
   the word lines 100 ps earlier changed nothing. The test is kept as a
   listed miss.

2.7 Column split read with trtol 7
   The first cut set ``xtrtol=7`` in every deck with an XSPICE device, which
   restores trtol 7 for the whole circuit (design review FC4). On the
   revised read path the data word line is open for only 100 to 200 ps
   before the cut, and with trtol 7 and a 100 ps step cap the solver stepped
   across that window. One column read at tt, code 6 with the replica
   bitline trimmed, gave 108 mV of reference split at a 100 ps cap, 157 mV
   at 50 ps, 154 mV at 20 ps, 164 mV at 10 ps and 163 mV at 5 ps. With
   trtol 1 it read 164 mV at the 100 ps cap. In the column bench at tt,
   reltol 2e-3 ended the calibration on code 6 with no failing trial where
   reltol 1e-3 ended on code 4. Every configuration now sets trtol 1, which
   is also what ngspice gives XSPICE decks by itself, and no deck sets
   xtrtol. Runs take about 1.5 times longer. ``make bench-accuracy``
   records the march, fixed and column benches at half the step cap and at
   reltol 2e-3.

2.8 March run time
   The march at tt took 23 to 27 CPU minutes at trtol 1 against its budget
   of 13 minutes on one core. Three other settings were run at tt on one
   core each. Trtol 7 took 16 minutes but misread the column (section 2.7).
   Gear integration took 30.5 minutes for 30,284 time points with the same
   figures. Device bypass, which skips transistors whose terminals have not
   moved, took 17.1 minutes for 23,099 points. Adding xtrtol 3 to bypass
   left the march's 23,099 points and its figures unchanged and took 17.0
   minutes, although it cut a column run by 40%. Bypass is now set in the
   macro's configuration. In ``make bench-accuracy`` every figure of the
   march and column benches without bypass lies within 1.3% of the run with
   it, counts equal, except the standby current, which moves by 7% (listed).
   Each accepted point still costs about 44 ms,
   so the budget needs about a quarter fewer points or cheaper ones, and
   the row is listed.

2.9 Margin threshold of the wrong sign gave no figure
   The threshold search moved only the row that reads the known 0, so it
   covered splits from about 0 to 900 mV. A margin amplifier whose skew sat
   on the wrong input, which passes every trial, then gave no figure at all
   instead of a threshold near -95 mV. Below the middle of its range the
   search now opens the other row alone, so it spans both signs, and takes
   one more halving to keep its step. The threshold at tt moved from 93.3 to
   93.6 mV.

2.10 Margin threshold search stopped at a failing read
   The model's margin threshold deck took a negative margin_ok as a missing
   measure. At ss_cold and fs_cold a failing read leaves margin_ok a few uV
   below zero, so the search stopped there and the parameter bench failed.
   A missing measure now keeps -100 V, which no node of the column reaches.

2.11 Column bench run time
   The column bench took 70 to 140 s a sample in C11 against its budget of
   30 s, and about 50 CPU s at tt alone. Each clock cycle costs about 275
   time points, whether a figure is read in it or not. The run took 125 ns,
   in which two rising edges came with reset high and 20 ns followed the
   edge that ends the measured read, and no figure was read there. Reset is
   now released before the first clock edge and the run stops at 85.5 ns,
   with 9 rising edges where it had 12. At tt the Newton iterations fell
   from 16,591 to 11,501 and the accepted points from 3308 to 2278. Beside
   five other runs on the machine, the deck took 47 to 54 CPU s before and
   33 to 46 s after, so the 30 s budget is still missed. The iterations
   left cost more on average than those removed, and the cause was not
   found. Gear integration and a higher iteration limit per point gave no
   gain. A 200 ps step cap saved 7% more iterations but moved the smallest
   bitline fall by up to 30%, so the cap stays at 100 ps. Every count held
   at tt, ss_cold and ff_hot and in samples 1 to 3 at tt. The splits moved
   by at most 4.4%. The fall of the bitline that holds, a few mV, moved by
   up to 2.4 mV. The previous deck moves that figure by up to 3.4 mV when
   the step is halved.

2.12 Column split at tt with the step cap
   With nominal devices at tt the data split reads 211.8, 197.3 and 206.0
   mV at step caps of 100, 50 and 25 ps. The previous deck reads 211.3 and
   197.4 mV at 100 and 50 ps, so the spread comes from the read itself, not
   from the shorter run. At reltol 2e-3 both decks calibrate to code 2
   where reltol 1e-3 gives code 3. The halved-step and reltol runs of
   ``make bench-accuracy`` will therefore report the column at tt outside
   5% and its code unequal. This is not fixed.

2.13 Margin end read at ss_cold near the decision level
   A first cut of the faster offset search let the truncation error set the
   step under a 20 ps cap. At ss_cold with nominal devices the margin
   amplifier's moutb then reached 0.798 V 0.6 ns after SAE in the read at
   the top of the trim range, below the 0.81 V decision level, so the end
   check found no decision and the search printed no figure. The 2 ps cap
   had read 0.827 V there. With the 20 ps cap one of three samples at tt
   also moved the margin threshold by 5.3%. A 10 ps cap read 0.816 V at
   ss_cold but moved the margin sigma over 30 samples at tt from 7.27 to
   6.72 mV, while a 1 ps cap gave 7.12 mV. Every cap from 1 to 10 ps moves
   a sample's threshold by about 1.2 mV rms, which is enough to shift a
   30-sample sigma by several percent. The cap is now 5 ps, which gives
   7.09 mV over the same 30 samples. The end read at ss_cold still lies
   within 20 mV of the decision level, and the decision rule was not
   changed.

   The crossing corners (``make corner-crossings``, run X3 on the faster
   search) show the same at the slow hot crossings. At ss, 125 C, 1.62 V
   the margin amplifier's output reached only 0.36 V 0.6 ns after SAE in
   the end read at the top of the trim range, and 0.79 V at fs, 125 C,
   1.62 V, so the search gave no margin threshold at either. The 2 ps
   search of X2 had read 97.4 and 94.5 mV there. In the column at ss, 125
   C the calibration still saw a pass and a fail, with 192 mV of data
   split. The end check and the 0.6 ns window were not changed, and the
   crossings stay listed.

2.14 Looser trtol undone on resume
   The march runs its calibration at trtol 1, stops at 92 ns and resumes
   with trtol 3 for the reads and writes. With ``option trtol=3`` alone the
   resumed run printed "Reducing trtol to 1 for xspice 'A' devices" and
   kept trtol 1, because ngspice caps trtol at ``xtrtol`` (1 by default) at
   every run or resume of a deck with XSPICE devices. That run still took
   19,471 points at the 1 ns cap against 23,902 at 100 ps, and 815 CPU
   seconds at tt against 929. The deck now sets both ``xtrtol`` and
   ``trtol`` before the resume, which leaves 13,748 points. The fixed bench
   has no XSPICE device and sets trtol alone.

2.15 Standby current from trapezoidal ringing
   With the 1 ns step cap the march's standby current at tt read 0.96 uA
   where the 100 ps cap read 0.011 uA. In the stopped-clock stretch the
   trapezoidal steps leave the supply current alternating by about 34 uA
   from point to point (42 uA at the 100 ps cap), and the 10 ns window's
   integral keeps whatever part of that its ends cut off. Moving the
   window's start by 1 ns moved the figure between -0.82 and 1.17 uA. The
   march now switches to gear integration at 865 ns, 5 ns after the last
   falling clock edge. The current then decays smoothly from 0.60 uA at
   865 ns to 0.113 uA at 900 ns. With the 1 ns cap the figure read 0.118
   uA at tt, and moving the window's start by up to 2.5 ns changed it by
   1.5%. With the cap lifted (section 2.16) gear takes steps of up to 12 ns
   there, and the figure reads 0.106 uA at tt and 0.048 uA at ss_cold. At
   the 100 ps cap the plain means of the trapezoidal samples over the last
   two 5 ns spans were 0.120 and 0.097 uA, near the gear figure, so the old
   0.011 uA was mostly the residue of the ringing. The stretch row is set
   at ff_hot, where the figure reads 41.24 uA against 41.28 uA before.

2.16 Calibration at ff_hot moved with the step cap
   With the 1 ns step cap over the whole run the march at ff_hot failed
   the code 4 trial that the 100 ps cap passes, and ended on code 2 with
   two passing trials where the old deck ends on code 3 with one. Code 4
   is where the search crosses at ff_hot, so its margin read is close to
   the amplifier's threshold and moves with the steps across the 100 to
   200 ps that the word line is open. The march now keeps the 100 ps cap
   until its stop at 92 ns and then sets ngspice's ``nostepsizelimit``,
   which lifts the cap to a fiftieth of the run (18 ns) when the transient
   resumes. Up to the falling clock edge at 90 ns the calibration takes the
   same steps as the old deck (2386 points before 92 ns at tt in both). The
   march then ends on the old code at all five corners, and takes 648 CPU
   seconds at tt for 14,060 points, 746 s at ss_cold, 626 s at ff_hot,
   600 s at sf_hot and 667 s at fs_cold.

2.17 March of make behind a full sign-off
   ``make`` in a fresh clone, started at the lowest scheduling priority
   beside the clean-clone run C13, ran the march at tt for 30 minutes
   without finishing, because the eight sign-off runs held every core.
   signoff stopped it at the bench's 30-minute limit, so no row had a
   value and make ended with the error for a march that gave no figures,
   as it must. Alone or beside the sign-off at normal priority the march
   takes 10 to 13 minutes. The limit was left at 30 minutes and the check
   was repeated at normal priority.

2.18 Clean-clone run over the aim on another machine
   The clean-clone runs C16, C17 and C18 took 34.0, 40.0 and 50.0 minutes
   against the 30-minute aim, with the same benches, circuits and figures
   as C13, which took 27.2. Each bench ran slower in ngspice's elapsed
   time: the march 13.1 to 15.9 minutes a corner in C16, 15.3 to 20.5 in
   C17 and 16.8 to 22.2 in C18 (840, 972 and 1056 s at tt against 648 CPU s
   timed in section 2.16), a column sample 53.5 to 60.4, 65.1 to 72.6 and
   75.0 to 91.0 s on average. The machine is a virtual one whose speed
   changed from run to run with nothing else of the project running. The
   27.2 minutes left under 3 minutes of headroom, and the march at ss_cold
   now takes 22.2 of its 30-minute limit. No bench was cut; the miss is
   listed with its measured time.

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
   overlap of the amplifier outputs with the output latch. The revised read
   path removed that window: dout_latch is a set/reset latch driven straight
   by the amplifier outputs, which stay low until the latch decides, so no
   timed close can overlap them. At reltol 2e-3 and a 500 ps step cap the
   fixed bench now reads all 32 words (``make bench-accuracy``).

3.3 Read energy 7.5 pJ at tt
   The march reads at 7.54 pJ a cycle at tt against 4 pJ. In the column at
   tt and code 2 the word line falls about 350 ps after SAE, through sae_b, wl_en and
   the word-line gate, and the reference bitline reaches 0 V in that time,
   so every column of the selected row swings far beyond the split it
   needs. SAE and its copy in sae_copy each charge about 175 fF every read.
   No breakdown by block has been measured yet, and the row is listed.

3.4 Data amplifier inputs heavier than the reference input
   The dummy gates of the first gate-input sense amplifier were sized by
   gate area against the margin amplifier's input pair. A charge
   measurement of each input at tt with SAE low gave 10.9 fF on a data
   amplifier input against 4.6 fF on a margin amplifier input, because the
   input pairs sit on a floating tail and load the bitline far less than
   their gate area while the dummies, on vss, load it fully. The dummies
   were cut to 0.5/0.5 um, which gives 4.6 fF on both.

3.5 Sense amplifier offset sigma at the limit
   With a 1.5/0.5 um input pair the offset in the column's sequence had a
   sigma of 15.5 mV over 29 of 30 samples at tt (limit 15). The 30th gave
   no figure because its offset lay outside the search window, which was
   widened. A 3.0/0.5 um pair gave 5.8 mV over 25 samples, more than the
   area alone predicts, because the pair's gain over the latch shrinks the
   latch's share. The pair was then shortened to 3.0/0.25 um. Its first
   six samples lay within 3 mV of the 3.0/0.5 um figures, it saves 25 fJ
   per amplifier and read, and it cuts the schematic resolve time from 159
   to 132 ps (120 mV split, tt, one amplifier on floating 30 fF bitlines).
   Over 10 samples the schematic with the short pair later gave 10.9 mV, so
   six samples had not shown its cost (section 4.3).

3.6 Margin amplifier threshold over the corners
   The in-column threshold must lie within 80 to 110 mV at every corner
   with nominal devices. Three attempts are recorded. An all low-threshold
   sbl side gave 140 mV at tt. A width skew (2.5 against 3.0 um) lost most
   of its offset to kickback once the latch fired, and its threshold
   follows the overdrive. Three quarters low-threshold width on the sbl
   side gives 96 mV at tt but 75 mV at ss_cold, 124 mV at ff_hot, 94 mV at
   sf_hot and 86 mV at fs_cold. The step grows with supply (94 mV at sf_hot
   1.62 V against 124 mV at ff_hot 1.98 V), which a threshold-voltage step
   alone does not explain. The step follows the firing current. At equal
   current the gate voltages of the low-threshold and standard 3/1 um
   devices differ by 104 to 116 mV below 30 uA at every corner, but by 137
   to 158 mV at 100 uA near triode, where the input pair works while the
   latch fires. Ten further scratch variants of the tail, the cal device
   and the latch were tried. A current-limited tail (2.0/1.0 um cal device)
   gave 132 mV at both ss_cold and ff_hot, but left the latch undecided
   0.6 ns after SAE at ss_cold, so the search ended on an undecided read.
   With the 6.0 um latch NMOS of section 3.11 the threshold is 94.1 mV at
   tt, 70.6 at ss_cold, 123.5 at ff_hot, 97.3 at sf_hot and 86.8 at
   fs_cold, and the row is listed with these figures.

3.7 Code sweep read the margin result after it was cleared
   The recorded code sweep read margin_ok 4 ns after the falling clock
   edge, after the precharge had cleared it, so every code read as a fail.
   It now reads the result before the falling edge.

3.8 Read energy still above the limit
   A run with one supply per block group, and inside timing_ctl, sae_gen
   and the word-line drivers one supply per stage, gave at tt per read
   cycle (drawn cells extracted, 3.0/0.5 um amplifier pair): amplifiers
   1.15 pJ, sae_gen 0.72, bitlines 0.70, output latches and pins 0.49,
   clock tree 0.45, precharge driver 0.27, word-line driver outputs 0.25,
   word-line gate driver 0.21, dummy decode path 0.18, sae_copy 0.16,
   replica column 0.14, input registers 0.13, word-line enable 0.13, cut
   stage 0.10, about 5.27 pJ in all. Three causes dominate. Each amplifier
   recharges its tail, both internal nodes and one latch node every read,
   and the tail charge follows the input-pair area that the offset needs.
   The cut stage drives a 2 um PMOS in each of 17 word-line drivers and a
   shared footer. At tt the search passes code 5 at about 230 mV of
   reference split and the guard step lands on code 4, where the data
   split is about 650 mV and the bitlines swing about 0.9 V, because the
   split ratio between adjacent codes is 2.2 to 2.7 and a guard step
   doubles a split that already lies well above the threshold. The short
   input pair of section 3.5 is the third attempt; the row is listed with
   the figure of the last run.

3.9 Sense-enable delay at ss_cold
   From the trip at vdd - 0.6 V on rbl to SAE at vdd/2, sae_gen takes 170 to
   314 ps over the corners, 314 ps at ss_cold and 258 ps at fs_cold against
   the block row's 250 ps. The path is detector, cut inverter, footer,
   predriver and SAE driver, five stages chosen so that SAE follows the
   word-line cut. The row is listed.

3.10 Write time above the limit at ss_cold
   In a clean-clone run the march timed the slowest checkerboard write, from
   word-line rise to cell flip, at 1.35 ns at ss_cold against 1.0 ns, and at
   0.84 ns at tt. The first cut wrote in 0.22 ns at tt and 0.32 ns at
   fs_cold. A write bench of one column at five corners (``make
   write-path``) traced it to the column-1 write select, which waited for
   a0_qb. That node carries the read pass gates of eight muxes, so the
   select rose with the word line and the selected cell first pulled down
   the bitline that should stay high. The select is now a NAND of a0_q,
   we_q and the inverted ref_we_q with an inverter, so it rises before the
   word line, and the column writes in 0.17 to 0.28 ns over the corners.

3.11 Margin amplifier spread set by its latch NMOS
   The threshold sigma was 8.4 mV over 30 samples at tt against 4 mV. A
   2 mV gate offset forced onto one device at a time showed that the
   2.0/0.18 um latch NMOS, each with about 9.5 mV of threshold sigma, reach
   the input at 0.8 of an input device's weight and gave about 7.5 mV each.
   The input pair gives 3.8 mV and the precharge devices on da and db about
   0.9 mV each. Latch NMOS of 6.0/0.18 um bring the sigma to 5.8 mV. Longer
   latch channels left the decision unresolved at ss_cold. A smaller
   spread needs a larger input pair, which would break the 4.6 fF input
   match unless every data amplifier's dummy gates grow with it (about
   9 fF each for a pair of 2.7 mV), so the row is listed.

3.12 Column search misses at ss_cold
   In a column run at trtol 7 (section 2.7), samples 11 and 24 at ss_cold
   passed code 7 with 104 and 135 mV of reference split, which the margin
   amplifier read correctly, and ended on code 6. A 90-sample run at trtol
   1 found the same in samples 11, 12 and 24. Over 7 samples at ss_cold the
   path from wl_en to the replica word line took 309 to 339 ps (sigma 11.4
   ps), and the delay from the replica word line to the data word line
   varied with a sigma of 13.3 ps, while sae_copy's own path varied by about 5 ps. The NAND2 that makes
   rwl_enb alone took 99 to 113 ps. It was sized for one driver, so its
   minimum devices set the replica timing of every code. It is now sized
   for four drivers and carries three dummy enable inputs, like the data
   word lines' gate. Over 12 samples the replica path's sigma fell to 2.8
   ps and that delay's to 4.7 ps. Its mean grew from 172 to 195 ps, so
   every code gives less split at ss_cold and code 6 now fails there. A
   30-sample column run at ss_cold on commit dc3a30f then calibrated every
   sample to code 4 with a pass and a fail in its search, and the data
   split at that code spanned 452 to 530 mV (sigma 14.9 mV, against 81.3
   mV before). In the clean-clone run C8 all 90 samples at tt, ss_cold and
   ff_hot calibrated to code 4 with a pass and a fail in their search.

3.13 Firing amplifier pulled the read bitlines
   In the column at tt (nominal devices, code 4) both data amplifier inputs
   fell by a further 241 and 327 mV in the 0.5 ns after SAE, and at code 7 the
   bitlines swung 294 mV with no split. When the tail falls, the input
   pair's gates follow their sources down through the channel, and with
   the read mux open that charge came from the selected bitlines. The read
   selects now pass through a small gate, read_sel, which raises both
   selects while SAE is high, so the mux closes about 100 ps after SAE at
   tt and opens again when SAE falls and precharge resumes. The reference
   slice's mux closes through the same gate, sized for its smaller load.
   In the column with nominal devices the read pair's high bitline now
   falls 58 mV at ss_cold, 79 mV at tt and 100 mV at ff_hot in that
   window, and the low one rises by 27 to 43 mV as the amplifier input
   gives back the charge by which it trailed. The pass devices shrank from
   3.0 to 1.0 um, because the selects now switch on every read. The fall
   is within 0.1% at half the time step (tt).

3.14 Amplifier inputs fall with the mux closed
   With the mux closed the inputs float, and the same coupling from the
   falling tail now lands on about 10 fF instead of on the bitline. At tt
   sbl and sblb fall 384 and 450 mV in the 0.5 ns after SAE, more than the
   241 and 327 mV they fell with the mux open. The charge stays on the
   floating node and comes back when the tail rises with SAE low, so it
   costs no bitline charge, but the inputs do not hold. Holding them would
   need a tail that does not swing, which this latch cannot have without a
   static current through the input pair while SAE is low. The column
   bench prints both falls (sbl_fall_mv, sblb_fall_mv) and the row
   bitline_hold bounds the bitline fall instead, because an input bound
   would not separate an open mux from a closed one.

3.15 Margin amplifier threshold moved with the mux closing
   Closing the mux at SAE moved the margin amplifier's threshold down. The
   offset bench gave 49.6 mV at tt with nominal devices, against 93.6 mV
   with the mux open (run C10), and the directed column run of
   make guard-directed gave an in-column threshold of 81.0 mV at tt,
   against 111 mV in run G2, with a guard split of 400 mV and a step ratio
   of 3.76. Over 30 samples at tt the offset bench gave a spread of
   7.05 mV, against 5.79 mV before. The cause is not traced. A likely one is that the
   low-threshold sbl side turns on first as the tail falls, so its floating
   input is pulled down further than sblb, which adds to a read of 0. The
   other corners were not run. The margin amplifier itself was not
   changed, and the row margin_threshold stays listed.

3.16 Closing the read mux saved no bitline energy
   The run with one supply per block group at tt, after the mux closing of
   section 3.13, the amplifier resize and smaller precharge devices, gave
   amplifiers 0.93 pJ (1.48 before), bitlines 0.85 pJ (0.65) and
   registers 0.06 pJ (0.15), 5.12 pJ in all against 5.62. The march at tt
   read 5.18 pJ. The read_sel gate and its selects are in the bitline
   group and switch about 65 fF a read (0.21 pJ by count), so the
   bitlines and precharge alone stayed near 0.64 pJ. The charge that the
   firing amplifier drew from an open mux flowed back into the bitline when
   the tail rose with SAE low, so it had cost little. The registers fell
   because a0q no longer drives 16 pass gates of 3 um. The mux closing is
   kept, so the bitlines hold after SAE at the three corners run, and its
   select load is the next place to save.

3.17 Word-line cut through the footer alone
   The first cut without a device on cut_b in each driver kept the shared
   footer and let the selected driver's 2 um NMOS pass the rising footer to
   its output gate, with a 0.42 um restorer PMOS closing the last threshold.
   The NMOS lifts the gate only to a threshold below vdd, so in the
   sae_delay bench the word line fell 1.16 ns after cut_b at ss_cold and
   1.29 ns at fs_cold, against 143 and 117 ps before. The cut now goes
   through the enable gates: cut_b is the third input of the NAND3 gates
   that give wlg_b and rwl_enb, which swing once a read anyway, and the
   driver is a NOR and two inverters. The word line then fell 230 ps after
   cut_b at tt with the first sizes, 116 ps after SAE, so the cut PMOS of
   the wlg_b gate grew to 14 um, the NOR's enable NMOS to 1 um and the
   output-gate PMOS to 3.5 um, which gives 167 ps after cut_b and 50 ps
   after SAE at tt.

3.18 sae_copy behind the longer cut path
   The cut now passes two more stages, so the data word line closes 60 to
   98 ps later after the trip than before, depending on the corner.
   sae_copy gained copies of the enable gate's cut input and of the
   driver's NOR. Its last stage first kept the old pull-up and reset pair,
   which fight for four stages after wl_en falls, and the SAE group's read
   energy rose from 1.06 to 1.11 pJ in the run with one supply per block
   group. The last stage is now a NOR of the copied NOR output and a reset
   taken from wl_en through a small inverter of its own, so the polarity
   stage stays light. In the sae_delay bench the copy's delay then grew by
   55 to 103 ps, and its difference from the growth of the cut path lies
   between -5.1 ps (ff_hot) and +6.0 ps (fs_cold), so the copy's lag moved
   by at most 6 ps at every corner. The lag itself was not remeasured in the
   column sweep. The data word line opens correspondingly later, and in the
   write bench at ss_cold it rose 235 ps later after the clock edge than
   before, 45 ps of it from the clock gates on the clk pin.

3.19 Calibration landing on one code at every corner
   The replica map turned on 1, 1, 1, 1, 2, 4, 8 or 16 cells. Near the
   margin threshold the data word line is open for only about 100 ps, which
   is comparable with its own edges and the copy's lag, so the split fell
   3.9 to 26 times between 4 and 8 cells (sweep K3). Every corner and every
   sample passed at 4 cells and guarded to 2, with 450 to 650 mV of data
   split. The map now turns on 1 to 8 cells, the code bits adding 1, 2 and 4
   cells to one that is always on, and 8 dummy cells keep the rwl load and
   the rbl junctions of 16 cells. The enable gates are gone. The rbl gate
   capacitor was shortened from 1.2 to 0.35 um, which puts the reference
   split at tt at 141 and 85 mV on the counts either side of the crossing,
   30 and 26 mV from the in-column threshold of 111 mV. Each step then
   divides the split by 1.5 to 2.4 at the crossing of every corner.

3.20 SAE ahead of the word-line fall
   With the cut through the enable gates, the data word lines fell four
   stages after cut_b and SAE three, so at tt SAE crossed vdd/2 while the
   word line was still at 1.7 V, 50 ps before its fall. In the column at tt
   (code 2, commit 510b371) the read bitline went on falling from 1.54 to
   1.33 V after SAE, and the 1 um pass devices left the amplifier input
   about 200 mV behind the bitline, so the split at SAE was 112 mV while
   the bitline swung 520 mV. The forced-code sweep passed the margin read
   at code 4 with 33 mV of reference split at SAE, because the amplifier
   decided on a split that was still growing. Two inverters of 1.0 and
   2.0 um now sit between wlf and the SAE predriver, so the word line is
   below vdd/2 5 to 18 ps before SAE at every corner (sae_delay, extracted
   sae_gen). At tt the column then calibrates to code 3 with 213 mV at the
   inputs and 270 mV of bitline swing, and the high bitline falls 78 mV
   after SAE, until the mux closes. The trip-to-SAE delay grew to 251 ps at
   tt and 360 ps at ss_cold (listed). The split now falls steeply between
   the last passing and first failing count at ss_cold (5.5 times between
   5 and 6 cells) and fs_cold (3.0 times between 6 and 7 cells), because
   the word line's pulse near the threshold is as short as its own edges.

3.21 Word-line enable swinging for all sixteen drivers
   With one supply per block group at tt and code 2 the timing and clock
   group drew 1.244 pJ against its budget of 1.1 pJ in that run. The single wlg_b enable
   carried the enable inputs of all sixteen drivers and swung about 83 fF
   every read, and wl_en carried its 15.5 um middle input. The enable is now
   split by a4 into two NAND3 gates of exactly half the size, one for rows
   0 to 7 and one for rows 8 to 15. Their middle inputs come from two NOR
   gates on wlnb and a4_q, one stage from wlnb like wl_en, so only the
   selected half swings (42 fF and 13 fF on its NOR output). The wl_en
   inverter shrank to its lighter load. The same run then gave 1.090 pJ for
   the timing group, 0.971 for the SAE group, 0.447 for the word lines and
   4.60 pJ in all, against 4.76 before. Because the halves are exact halves,
   sae_copy still matches one of them. In the sae_delay bench the word line
   fell 167.6 ps after cut_b and 52.9 ps after SAE at tt, as before the
   split, and 73.9 ps after SAE at ss_cold. The column bench at tt
   calibrated to code 2 and read correctly. In the model's front-end deck at
   tt the data word line rose 204.9 ps after the replica word line, against
   203.7 ps before the split (204.8 ps at half the time step). There en0 led
   wl_en_d by 192 ps, the unselected en1 stayed below 16 mV and its wlg_b
   above 1.75 V. The replica deck's cut times moved by at most 2.8 ps at
   every code. The lag of section 3.18 was not remeasured at the other
   corners in the column.

3.22 Write bench still probing the replica enables
   The write bench measured the code step on xreplica.en4, a node of the
   replica map with enable gates that section 3.19 removed, so at ss_cold it
   stopped with no such vector. The replica cells now take the code
   register outputs on their gates, so the bench measures c0q, the bit that
   the step from code 6 to 7 raises. The code step then led the replica
   word line by 0.82 ns and din led the write enable by 0.87 ns at ss_cold.

3.23 Latch shrink left the offset sigma near 12 mV
   The data amplifier's latch NMOS shrank from 2.5 to 1.7 um (0.75 to
   0.51 um^2) and its latch PMOS from 1.0 to 0.84 um, which by area alone
   should have raised the offset sigma from 11.75 to about 13.6 mV. The
   offset bench at tt, drawn and extracted, gave 12.09 mV over 29 of 30
   samples, and sample 23 found no decision change across the trim range,
   so its offset lies outside the window. That run still had the read
   select pull-ups at 4.0 um (section 3.21). The run with one supply per
   block group at tt gave amplifiers 0.857 pJ against 0.958 pJ, with
   bitlines at 0.568 pJ and 4.66 pJ in all against 4.76. Whether the
   outlying sample comes from the smaller latch is not traced, and the
   offset bench was not rerun with the final read select.

3.24 Read select pull-ups set by the close time
   Trimming the two select pull-ups of read_sel from 5.0 to 4.0 um and its
   sae inverter NMOS from 2.0 to 1.7 um saves about 20 fJ a read by count,
   because most of the select line's 37 fF is the pass gates and wire of
   col_mux. In the column bench at tt rsel0_b then crossed 70% of vdd
   112.4 ps after SAE, against 99.8 ps with 5.0 um. The pull-ups and the
   inverter stay at their earlier sizes.

3.25 Column calibration moved to code 3 at tt
   With the smaller latch the column bench at tt calibrated to code 3 with
   a data split of 53.7 mV and a reference split of 36.7 mV, against code 2
   with 112.2 and 80.2 mV on the tree before it. The margin amplifier
   passed the code 4 trial at 18.5 mV of reference split, where the earlier
   tree failed it at 16.6 mV, so its in-column threshold at tt now lies
   near 17 to 19 mV instead of 80 to 110 mV (see section 3.15). The two
   runs also differ before calibration, where the earlier tree fired SAE in
   the reset cycles and this one opened wl0 without firing it. The margin
   amplifier was not changed, and the cause is not traced. The bitline
   fall after SAE was 134 mV at code 3 against 206 mV at code 2 before
   (limit 150).

3.26 Offset search window too narrow for the smaller latch
   With the latch NMOS at 1.7 um the offset sigma at tt is about 12 mV, and
   one of 30 samples lay above the +20 mV that the trim range reached, so
   the search printed no figure for it. Row 0 was open for only 50 ps
   before the cut. Opening it 50 ps earlier over the whole range pulled
   both inputs so low at the lower end that two samples no longer decided.
   Row 0 now opens up to 50 ps earlier only above the middle of the range,
   so the range runs from about -710 to +650 mV and all 30 samples at tt
   give a figure (sigma 11.6 mV, run O1). A 600 mV planted skew now lies
   inside the range, so its test is kept as a listed miss beside a 1 V case.

3.27 Reset cases chosen by .if in the reset-edge deck
   The reset-near-edge run was extended to a read edge and to the edge of
   the cycle that raises cal_done, with one stimulus file for each and a
   deck that picked one with .if on a case parameter. signoff refused the
   parameter because the deck used it only inside .if, and with a level
   source added so that it did, ngspice stopped on the kit's capacitor
   model parameters (crdlm3 and others undefined) in every run. A small
   deck without the kit had chosen its include correctly. The extension
   was taken back, so the run still covers a write edge only (N1), and the
   read and cal_done cases are not run.

3.28 Planted margin skew not caught after the transistor read failed
   In the clean-clone run C11 the planted fault margin_skew_reversed
   calibrated the model to code 6 with no split, and the short transistor
   read, also at code 6, moved no dout bit, so its script failed. The model
   bench had run the transistor read before printing any figure, so
   model_split gave no value and the fault counted as not caught. The bench
   now prints the model's access time, split, code and word count before
   it runs the transistor read, and a failed read still ends the run with
   an error. Run F2 showed that this is not enough: signoff takes no
   figure from a run that exits 1, so the fault stays uncaught.

   Fix: the model's code and split now come from a bench of their own,
   `model_alone`, which runs the block decks and the model and no
   transistor read. `model_split` reads that bench, and `model_agreement`
   keeps the bench with the transistor read. Under the planted fault
   `model_alone` at tt (run F3) calibrates the model to code 6 with a
   split of 0 mV and exits 0, so `model_split` misses and the fault is
   caught without rerunning the transistor read.

4 Layout
========

4.1 First drawing of the sense amplifier
   The first drawing ran twelve met2 trunks over the cell's full 28 um
   height. It put 8.7 fF of wiring on each latch node and 5.7 fF on sae,
   and its rows gave da twice the junction of db and a twice that of ab,
   which acted as an offset against the input: the resolve bench read
   442 ps at tt and found no decision at ff_hot. Its lower latch NMOS row
   also lay more than 15 um from both substrate taps (LU.2). The cell was
   redrawn at 6.5 x 14 um with the input pair and both latch rows in
   A B B A order, short li1 and met1 straps and taps at top, middle and
   bottom: 2.8 fF on each latch node, 1.4 fF on sae, sbl and sblb within
   0.03 fF.

4.2 Resolve time against the 100 ps target
   The 120 mV resolve time at tt is 155 ps on the schematic and 199 ps
   extracted with the 3.0/0.5 um input pair, and 129 ps and 164 ps with the
   3.0/0.25 um pair. The slow steps are the latch
   node fall (about 118 ps to vdd/2) and the output inverter, which
   switches only once a latch node has fallen far. The row is listed with
   the figure of the last run.

4.3 Offset sigma of the drawn amplifier
   With the drawn sense amplifier simulated extracted, the offset in the
   column's sequence had a sigma of 23.7 mV over 29 of 30 samples at tt in a
   clean-clone run (limit 15), with the 30th outside the search window,
   against 5.8 mV for the schematic amplifier with
   a 3.0/0.5 um pair and single devices. The drawing splits the input pair
   and each latch device into two fingers, each a device of its own in the
   extracted netlist. Whether the kit's mismatch of the narrower fingers or
   an asymmetry of the drawing causes the difference is not traced yet, and
   the row is listed.


5 Controller
============

5.1 Outputs unknown with reset held from power-up
   The Icarus reset test held reset high from time 0 with the clock starting
   low, and code, ref_we, cal and cal_done were still unknown at the first
   rising edge. The registers take their asynchronous reset only on an edge
   of reset or of the clock, and neither comes before that rising edge. The
   outputs are now also forced by reset itself, to the values the registers
   reset to, so nothing changes once the registers have been reset. The
   march and the column bench at tt gave the same figures after the change.

5.2 Controller timing in the stock flow
   With margin_ok taken as valid 3.5 ns after the rising edge, hold repair
   could not place a delay buffer without breaking setup, and hold ended at
   -0.019 ns. The constraint now takes margin_ok valid 3.0 ns after the
   rising edge and cleared no sooner than 0.2 ns after the falling edge.
   In the march waveforms of run C9, margin_ok rose 1.04 ns (ff_hot) to
   1.86 ns (ss_cold) after the rising edge of a trial read and fell 1.71 to
   3.64 ns after the falling edge, so both bounds hold with margin at every
   corner. With port buffers on the
   controller's pins, the address and data pass-through missed its 0.6 ns
   budget at the slow corner by 0.24 ns, so the pins get no buffers, as the
   controller sits against the core inside the macro.

6 Model
=======

6.1 Model splits above the transistors' at the end codes
   The model grows the split linearly with the word line's open time, so at
   codes 0 to 3 it gives 1047 mV of data split at tt where the forced-code
   sweep K3 gives 854 mV, which saturates as the bitline falls. At code 6
   the replica deck times the trip at 39 ps and the cut at 137 ps, where
   the column waveforms show 28 ps and 117 ps, so the model gives 76 mV of
   reference split against K3's 46 mV. A rerun with a 100 ps step cap and
   device bypass gave the same deck figures, and the circuit difference was
   not found. At fs_cold that extra split passes code 6 against a threshold
   of 88 mV, and the model calibrates to code 5 where the transistors keep
   code 4. At codes 4 and 5 the stage times lie within about 5 ps of the
   column bench, and the access time at tt agrees within 0.1%. The
   difference is listed.

6.2 Model calibrates one code below the transistors after the cut moved
   The model closes the data word line at the earlier of SAE and the cut.
   With the cut through the enable gates, SAE leads the word-line fall by
   50 ps at tt, so the model's open time at code 4 fell from 147 to 93 ps
   and its reference split at code 5 to about 87 mV, below the in-column
   threshold of 111 mV. The model bench at tt then calibrated to code 3
   while the column and the march kept code 4, and printed no agreement
   figure. With the read mux still open after SAE, the margin amplifier
   follows the bitline until the word line falls, so the transistors'
   split at code 5 still passes. The model's closing rule and the read
   mux's closing at SAE must be settled together, and this is not fixed.

6.3 Model passing one code above the transistors
   With the replica map of 1 to 8 cells and the in-column threshold of
   110.2 mV at tt, the model calibrated to code 3 and the short read of the
   macro to code 2, so the model bench printed no access error. The model
   gave 183, 133 and 79 mV of reference split at codes 3, 4 and 5 where the
   forced-code sweep gives 141, 85 and 46 mV. Its lags came from a word line
   held open, 27.7 ps for the data and 24.2 ps for the reference, while near
   the crossing the word line is open for about 100 ps and loses more at
   both edges. The lags are now fitted to the column's own splits at the
   corner, over the codes whose split lies between 30 and 300 mV, which
   gives 35.5 and 34.4 ps at tt. Each code's lag in that fit lies within
   about 3 ps of the mean, and the model then gives 144 and 94 mV at codes
   3 and 4 and lands on code 2, as the macro does.

6.4 Output deck stopped before the output fell at ss_cold
   The model's parameters at five corners (``make model-codes``) gave no
   figure at ss_cold, because the output-driver deck stopped at 2.2 ns
   while its amplifier output rose at 1.97 ns there, and dout had not yet
   fallen. CI runs the model bench at tt only, where the same deck ends
   with 700 ps to spare, so the miss showed only in the record. Both
   transients now run to 3.2 ns, and at ss_cold the deck gives 242 ps of
   output fall and 190 ps of rise.
