===============================
sram32x8 design review findings
===============================

1 Findings on the plan
======================

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. They worked concrete cases by hand and reported
only faults they could show. The table below gives each finding with its
failing case, severity, the fix now in the design, and the run that covers it.
A run named as covering a finding was executed with the result stated in the
results table of the README; "none yet" means no run covers it so far.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - A replica word line leading the data word line by one gate makes every
       code pass the margin read, so the search ends on code 7 with the split
       set by untracked gate delays.
     - serious
     - ``sae_copy`` delays the data word lines behind RWL by the sense-enable
       path, so the split at SAE is about (C_RBL / C_BL) dV_trip / n.
     - column bench at every listed corner (code printed); ``make
       column-codes`` at five corners, where code 7 fails the margin read
       except at fs_cold (listed)
   * - DR2
     - One guard step of ratio 1.7 gives about 100 mV worst of 30 at ss_cold
       once the margin amplifier's own sigma and drift are counted.
     - serious
     - Weak ``ref_cell``, margin amplifier of four times the input area,
       doubling replica map (1, 1, 1, 1, 2, 4, 8, 16 cells).
     - ``bitline_split`` row, column bench, 30 samples at tt, ss_cold, ff_hot;
       ``make guard-directed`` trims the crossing onto the margin threshold at
       five corners and prints the split one guard step then gives
   * - DR3
     - The reference bitline lacked the mux and amplifier loads of a data
       bitline, so the data split was 0.75 to 0.8 of the reference split.
     - serious
     - The reference slice uses the same precharge, mux (with a dummy partner
       pair) and write driver as a data slice.
     - column bench prints ``split_mv``, ``ref_split_mv`` and their ratio,
       which lies between 1.0 and 1.3 at the calibrated code
   * - DR4
     - With the kit's mismatch on minimum devices, a 160 mV nominal read SNM
       leaves about 99 mV worst of 30.
     - serious
     - NMOS devices of the cell off minimum size, nominal SNM above
       120 mV plus 2.5 sigma at sf_hot.
     - ``read_snm`` row, snm bench at five corners, 30 samples; the
       ``read_snm_sigma`` row prints the sigma at sf_hot against the cell
       budget
   * - DR5
     - The kit's sf is fast NMOS with slow PMOS; the plan had the read and
       write corners swapped.
     - serious
     - Locked corners sf_hot for read stability and fs_cold for writes.
     - ``read_snm`` at sf_hot, ``write_time`` at fs_cold
   * - DR6
     - A reset 0.3 ns before a rising edge during a user write switches the
       input multiplexer bit by bit inside the sampling window.
     - serious
     - ``sram_cal`` launches every core-side signal and switches its
       multiplexer on the falling clock edge; its core-side registers have
       no asynchronous reset.
     - ``make reset-near-edge``: reset 1.0, 0.5 and 0 ns before the write
       edge, all 31 other words kept and all 32 rewritten and read back, run
       on the circuit before the drawn cells; the logic bench's reset cases
       at 1.0, 0.5 and 0 ns before a write edge, on the model
   * - DR7
     - Reference rows 1 to 15 never written sit half-way at power-up and draw
       10 to 30 uA each.
     - serious
     - Rows 1 to 15 of the reference column are ``tied_cell`` instances; the
       march sets every data cell by ``.ic``.
     - march ``read_pj`` and ``standby_ua`` at tt (read energy listed);
       ``make power-up`` with no initial conditions
   * - DR8
     - The bench table summed to 188 CPU-minutes before any fault or drawn
       cell.
     - serious
     - One transient per column sample, only figure nodes saved, ``minutes``
       set on long benches.
     - ``.ci/run`` prints each configuration's wall time
   * - m1
     - A physical checkerboard makes every word 00 or FF, so a bit-order slip
       passes.
     - minor
     - The fixed bench writes address-unique words; the march adds distinct
       words at 0, 1, 2, 4, 8 and 16.
     - ``fixed_code`` row; march ``words_ok``
   * - m2
     - The first read may not toggle dout, and a write needs a flip to be
       timed.
     - minor
     - Cells start inverted, reads toggle every bit, a missing measurement
       fails the run.
     - march bench
   * - m3
     - The split moves about 60 mV across the sense-enable edge.
     - minor
     - Split is taken at the amplifier inputs when SAE crosses vdd/2.
     - column bench
   * - m4
     - Output latch and amplifier reset both act on the falling edge.
     - minor
     - The output latch is a set/reset latch on gated amplifier outputs, so it
       holds whenever both outputs are low and needs no closing edge.
     - march bench at ff_hot
   * - m5
     - Controller hold margin into the core was near zero at the fast corner.
     - minor
     - Falling-edge launch gives half a cycle.
     - march bench at ff_hot; ``logic_hold_slack`` of the routed controller
   * - m6
     - Standby with the clock stopped high leaves a write word line on.
     - minor
     - Standby is measured with the clock stopped low.
     - march bench
   * - m7
     - The search never reads code 0, so no pass and only code 0 passing look
       alike.
     - minor
     - Code 0 is designed for at least 200 mV; the controller keeps code 0
       when no trial passes.
     - logic bench cases with no passing trial and with a margin latch that
       never fires, both ending on code 0 on time
   * - m8
     - A ``ref_we`` cycle timed as a read ends its word line too early.
     - minor
     - A ``ref_we`` cycle is a write cycle for the reference column alone.
     - march and column calibration (reference cell starts at 1)
   * - m9
     - Drift of supply or temperature after calibration is not covered.
     - minor
     - Recorded model and column runs across the ranges.
     - ``make model-drift`` (D1), on the model
   * - m10
     - Bridges at a fixed 1.8 V leave receivers part-on at 1.98 V.
     - minor
     - Bridge levels follow ``{vdd}``.
     - march standby at ff_hot
   * - m11
     - dout changes during calibration.
     - minor
     - dout is undefined until the first read after ``cal_done``.
     - pin table
   * - m12
     - Read energy near 3.7 pJ against 4 pJ.
     - minor
     - 2.6 pJ budget, code and ``ref_we`` registers held after calibration,
       ``margin_sa`` unfired outside calibration.
     - ``read_energy`` row
   * - m13
     - Standby near 2 uA at ff_hot against the 1 uA stretch row.
     - minor
     - A miss is printed unmet.
     - ``standby_leakage`` stretch row
   * - m14
     - Access stages were half of real delays.
     - minor
     - Budget 1.3 ns at tt and 2.9 ns at ss_cold.
     - ``access_time`` row
   * - m15
     - Write time argued from the word-line width.
     - minor
     - ``we_en`` leads the word line; the write stack is sized at fs_cold.
     - ``write_time`` row
   * - m16
     - Sense enable into 80 to 90 fF in 80 ps was tight.
     - minor
     - Budget 110 ps.
     - ``sense_enable_delay`` row of ``sae_gen`` (314 ps at ss_cold,
       listed); the model bench's trip-to-SAE stage

2 Cases from a second reading
=============================

A second reading of the plan and the specification, without simulation,
raised the two cases below. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - id
     - case
     - fix
     - covered by
   * - R1
     - A dead margin amplifier or a failed reference write keeps code 0 and
       still raises ``cal_done``. Code 0 passes the split and checkerboard
       rows, and the reference cell may already hold the known 0, so a macro
       whose calibration never works passes every row.
     - The march and column benches start the reference cell at 1 by ``.ic``
       and print ``ref_written`` (reference cell below 0.2 vdd after its
       write) and the counts of passing and failing trials. ``search_mixed``
       is 1 only when the search saw a trial pass and a trial fail. The
       controller clears the margin result before every trial.
     - rows ``reference_write``, ``column_reference_write``,
       ``calibration_search`` and ``column_search`` in the sign-off
   * - R2
     - A checkerboard makes every word 00 or FF, so a late upper predecoder
       that pulses row 0, or two data bits swapped between controller and
       core, pass the march.
     - After the checkerboard the march writes and reads six distinct words
       at addresses 0, 1, 2, 4, 8 and 16, in which every pair of data bits
       differs in at least one word. Any wrong read lowers ``words_ok``.
     - march at every corner (``unique_ok`` of 6); ``make bit-swap``, which
       applies a planted swap of two data bits to a copy

3 Review of the first cut
=========================

Reading the waveforms of the first cut found the faults below. Each is
kept with its fix and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - FC1
     - Column at tt, code 2: the PMOS-isolated latch nodes lagged the
       bitlines by 100 to 200 ps, so the margin amplifier needed 175 to
       358 mV in the column against a static offset near 95 mV, and the
       calibration ended on code 0 at every corner.
     - serious
     - Gate-input latches with no isolation devices, word lines cut at the
       replica trip.
     - ``sa_offset`` in the column's own sequence (``offset_mv``,
       ``margin_mv``); rows ``calibration_search`` and ``column_search``
   * - FC2
     - The word line stayed on about 360 ps after SAE, so every reading
       bitline swung to ground.
     - serious
     - The trip ends both word lines through a shared footer in
       ``sae_gen``; SAE is taken from that footer.
     - ``make column-codes`` prints the data bitline swing per code
   * - FC3
     - Read energy 7.54 pJ at tt against 4 pJ.
     - serious
     - Quarter-scale ``sae_copy``, word-line cut, gate-input latches with a
       short input pair.
     - ``read_energy``; ``make energy-groups`` prints each block group
       beside its budget (row still missed, listed)
   * - FC4
     - Figures moved with the solver: 175 mV at a 100 ps maximum step
       against 148 mV at 5 ps; the fixed bench read 29 of 32 at reltol 2e-3.
     - moderate
     - The first fix, ``xtrtol=7`` in every deck with an XSPICE device,
       misread the revised read path's short word-line window (design
       failure 2.7). Every configuration now sets trtol 1, and the macro's
       also sets device bypass (design failure 2.8).
     - ``make bench-accuracy`` (march, fixed and column at tt, at half the
       step cap and at reltol 2e-3, within 5% and equal words, the standby
       current aside, listed)
   * - FC5
     - A dead margin amplifier or failed reference write looked exactly like
       the listed miss "no trial passed".
     - serious
     - As R1.
     - as R1
   * - FC6
     - The distinct words of the march and its addresses hid a swap of
       slices 0 and 4 and odd-column faults; the column bench set only 3 of
       its 33 cells.
     - moderate
     - As R2; every storage node of the march and column benches gets a
       state by ``.ic``.
     - as R2
   * - FC7
     - Standby 55 uA at ff_hot, nearly all periphery leakage.
     - moderate
     - Planned: high-threshold PMOS in matched pairs and longer NMOS where
       the edge allows. Not built yet: no high-threshold device is in the
       netlists.
     - stretch row ``standby_leakage``, printed with its figure

4 Review of the revised read path
=================================

A reading of the revised plan by hand calculation raised the findings
below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RR1
     - A ``sae_copy`` 15 ps early at ff_hot adds 90 mV to every code, so
       code 7 passes and the guard step changes nothing.
     - serious
     - The data word line opens 5 to 35 ps after the cut-equivalent delay,
       so the copy error only removes split.
     - ``make column-codes`` at five corners (ratio between adjacent codes,
       code 7 fails); ``calibration_search``
   * - RR2
     - The 3.2 pJ read budget did not close.
     - serious
     - Restated at 3.6 pJ with named shares, SAE load counted gate by gate
       beside its driver.
     - ``make energy-groups`` (missed, listed)
   * - RR3
     - Repeated counts at the top of the map defeat the guard step.
     - serious
     - Counts 1, 1, 1, 1, 2, 4, 8, 16: repeats only at the low end.
     - ``make column-codes``; ``calibration_search``
   * - RR4
     - High-threshold PMOS in ``sae_gen`` but not in ``sae_copy`` breaks the
       one-signed copy error at ss_cold.
     - moderate
     - High-threshold devices only in matched pairs. None is used yet, so
       the copy tracks with the same devices as the cut path.
     - ``make column-codes`` at ss_cold
   * - RR5
     - Without dummy gates the data bitline would split about 1.8 times the
       reference bitline.
     - moderate
     - Dummy gates on each data amplifier input, sized so that data and
       reference amplifier inputs load their bitlines alike (4.6 fF each at
       tt with SAE low, from a charge measurement on each input).
     - column bench prints ``split_mv`` and ``ref_split_mv`` at the same
       code; the match holds between schematics only, because the drawn
       data amplifier's input wiring adds about 2 fF (6.6 fF extracted,
       listed)

5 Review of the built macro
===========================

The built macro was read as a design from its clean-clone run, the
forced-code sweep, the model's record of calibrated codes, the run with one
supply per block group and the column waveforms at tt. A second reading, by
hand calculation only, checked the revised energy budget and replica map.
The table below gives each finding with the fix now in the design and the
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T3-1
     - The map of 1, 1, 1, 1, 2, 4, 8 and 16 cells split 3.9 to 26 times
       between 4 and 8 cells, so every corner and sample calibrated to
       code 4 with 450 to 650 mV of data split.
     - serious
     - Codes 0 to 7 turn on 1 to 8 cells, with 8 dummy cells for equal
       loads. SAE fires two stages after the word-line fall, so the split
       at SAE is the split the read developed. The calibrated code now
       differs between corners (3 at tt, 2 at ff_hot).
     - ``make column-codes`` (K5) prints the ratio between the last passing
       and the first failing code, which misses 2.5 at ss_cold and fs_cold
       (listed); ``make model-codes``; ``model_agreement`` in CI
   * - T3-2
     - The firing amplifier pulled both selected bitlines down through the
       open read mux, 294 mV of swing at code 7 with no split.
     - serious
     - ``read_sel`` raises both read selects while SAE is high, so the mux
       closes about 100 ps after SAE. The floating inputs still fall about
       480 mV with the tail, and that charge returns when SAE falls.
     - column bench figures ``sbl_fall_mv`` and ``sblb_fall_mv``, row
       ``bitline_hold`` on the bitline's fall after SAE
   * - T3-3
     - Eight amplifiers at an in-column sigma of 11.3 mV swung 1.48 pJ a
       read against a 0.2 pJ share.
     - serious
     - Amplifiers budgeted at 0.95 pJ. The input pair is 2.0/0.5 um, the
       latch 1.7/0.3 um N and 0.84/0.18 um P, outputs and precharge at
       minimum, with the charge counted beside the devices.
     - ``make energy-groups`` (E3, amplifiers 0.87 pJ); ``sa_offset_sigma``
   * - RV3-1
     - A clock gate enabled only while ``cal`` is high blocks the edge that
       loads the final code, so the core keeps the last trial's code.
     - serious
     - The code group's gate takes ``cal`` or ``cal`` registered on the
       ungated clock, so it takes exactly one edge after ``cal`` falls. The
       march reads the code from the core's register.
     - the march's ``code`` at every corner; the logic bench case of the
       core register after ``cal_done``
   * - RV3-2
     - A 65 fJ amplifier cannot reach a 13 mV sigma.
     - moderate
     - Amplifiers sized near 12 mV at about 0.11 pJ each.
     - ``sa_offset_sigma`` in CI
   * - RV3-3
     - Trimming sizes alone ends near 4.6 pJ.
     - serious
     - The read mux closes at SAE, the word-line cut acts on the drivers'
       shared enables (split in two halves by a4), and the din and code
       registers are clocked only when they take a value. The read energy
       is still above 4 pJ (listed).
     - ``make energy-groups`` (E3); ``read_energy`` in CI
   * - RV3-4
     - With the crossing on the in-column threshold, the model and the
       transistors choose different codes and ``model_agreement`` prints no
       figure.
     - serious
     - The model takes the in-column threshold from a column read of the
       margin amplifier and its lags from the column's splits near the
       crossing.
     - ``model_agreement`` and ``model_split`` in CI; ``make model-codes``
   * - T3-4
     - The clean-clone run took about an hour on 8 cores against the
       30-minute aim, half of it in the 90 column samples.
     - moderate
     - Each bench was profiled and cut where no figure reads. The column
       releases reset before the first edge and stops after the read's
       closing edge, the march lifts its step cap and loosens trtol after
       the calibration, the fixed bench drops its unread stopped clock,
       and the offset search moves its word-line edges by alter at a 5 ps
       cap.
     - the wall time that ``.ci/run`` prints, 27.2 minutes in C13 and
       34.0, 40.0 and 50.0 in C16 to C18 on a slower machine (listed); ``make
       bench-accuracy`` (R3), where the column at tt misses at half
       the step and at reltol 2e-3 (listed)
   * - T3-5
     - The README was a log of runs, with superseded figures and
       per-corner tables ahead of the pins and the commands.
     - minor
     - The README is the product's front page with one results table from
       the last clean-clone run. Run histories and per-corner tables are in
       the datasheet and ``records/``.
     - none; read at the next review
   * - RV3-5
     - The CI budget did not add up: 65 offset runs, and a planted fault
       that reran the model's transistor read.
     - moderate
     - The model's code and split come from ``model_alone``, which runs the
       block decks and the model and no transistor read, so the planted
       margin skew reruns only that bench.
     - the wall time that ``.ci/run`` prints (C13); the planted fault
       ``margin_skew_reversed`` caught by ``model_split``
   * - T3-6
     - The documents implied calibration at power-up and 7 rising edges at
       any release phase.
     - minor
     - Reset is held through the ramp; the count holds for a release with
       ``clk`` low; users wait for ``cal_done``.
     - none; read at the next review
