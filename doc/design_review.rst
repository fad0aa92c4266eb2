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
     - column bench at every listed corner (code printed); recorded code sweep
       ``make column-codes`` at tt, nominal devices, where code 7 fails the
       margin read but the crossing lies between codes 1 and 2 (design
       failure 3.1, listed)
   * - DR2
     - One guard step of ratio 1.7 gives about 100 mV worst of 30 at ss_cold
       once the margin amplifier's own sigma and drift are counted.
     - serious
     - Weak ``ref_cell``, margin amplifier of four times the input area,
       doubling replica map (1, 1, 2, 4, 8, 16, 16, 16 cells).
     - ``bitline_split`` row, column bench, 30 samples at tt, ss_cold, ff_hot;
       the directed run with the crossing trimmed to the threshold is not run
       yet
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
     - none yet (logic bench and the recorded reset-near-edge macro run are
       not built)
   * - DR7
     - Reference rows 1 to 15 never written sit half-way at power-up and draw
       10 to 30 uA each.
     - serious
     - Rows 1 to 15 of the reference column are ``tied_cell`` instances; the
       march sets every data cell by ``.ic``.
     - march ``read_pj`` and ``standby_ua`` at tt (7.54 pJ, listed, and
       0.21 uA)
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
       words at 0, 4, 8 and 16.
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
     - march bench at ff_hot; flow hold slack not built yet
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
     - none yet (logic bench not built)
   * - m8
     - A ``ref_we`` cycle timed as a read ends its word line too early.
     - minor
     - A ``ref_we`` cycle is a write cycle for the reference column alone.
     - march and column calibration (reference cell starts at 1)
   * - m9
     - Drift of supply or temperature after calibration is not covered.
     - minor
     - Recorded model and column runs across the ranges.
     - none yet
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
     - none yet (model bench not built)

2 Cases from a second reading
=============================

A second reading of the plan and the specification, without simulation,
raised the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - id
     - case
     - fix
     - covered by
   * - R1
     - A dead margin amplifier or a failed reference write keeps code 0 and
       still raises ``cal_done``, and no row limits the code, so a macro whose
       calibration never works passes every row.
     - The march and column benches start the reference cell at 1 and print
       ``search_mixed``, which is 1 only when the search saw a trial pass and
       a trial fail; the rows ``calibration_search`` and ``column_search``
       require it.
     - march at every corner; column, 30 samples at three corners. Both
       rows are missed at ff_hot, and the march's also at sf_hot, where no
       trial passes (listed)
   * - R2
     - A checkerboard makes every word 00 or FF, so a late upper predecoder
       that pulses row 0, or swapped data bits between controller and core,
       pass the march.
     - After the checkerboard the march writes and reads 0x35, 0xA6, 0x1D and
       0xE4 at addresses 0, 4, 8 and 16; any wrong read lowers ``words_ok``.
     - march at every corner
