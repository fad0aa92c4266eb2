==========================================
sram32x8 self-timed 32 x 8 SRAM datasheet
==========================================

1 Description
=============

``sram32x8`` is a 32-word by 8-bit single-port SRAM macro on the SkyWater
sky130A process with 1.8 V devices, for the register and scratchpad banks of
a small processor core. Every rising clock edge starts one access. A read
fires its sense amplifiers from a replica bitline, and the number of replica
cells that discharge that bitline is a 3-bit code that the macro calibrates
by itself after every reset. The calibration reads a known value from a
reference column through a margin sense amplifier whose skewed threshold
needs 64 to 98 mV of reference split in the column's own read, depending on
the corner. It keeps the earliest code that reads correctly and then adds
one code of guard.

The macro contains two parts. ``sram_core`` holds the 16 x 16 array of 6T
cells with a 2:1 column mux, the reference and replica columns, the static
NAND decoder, precharge, sense amplifiers, write drivers and the timing
chain, all as transistors. ``sram_cal`` is synthesisable SystemVerilog that
holds the reset synchroniser, the calibration sequencer and the input
multiplexer, and launches every core-side signal on the falling clock edge.

.. code-block:: text

    addr din we reset                                      clk
      |   |   |    |                                        |
   +--v---v---v----v-------+  margin_ok                     |
   | sram_cal              |<-----------------------+       |
   | reset sync, SAR,      |---> cal_done           |       |
   | guard, input mux      |                        |       |
   +--+--------------------+                        |       |
      | a d we code ref_we cal                      |       |
   +--v---------------------------------------------+-------v---+
   | sram_core                                                  |
   |  input_reg --> timing_ctl --> pch_b  wl_en  we_en          |
   |  row_decoder --> wl_driver x16 --> WL (behind sae_copy)    |
   |  RWL --> replica_column --> RBL --> sae_gen --> SAE, cut   |
   |  array 16 x 16 | reference column | replica column         |
   |  8 bit slices: precharge, col_mux, write_driver,           |
   |                sense_amp, dout_latch --> dout              |
   |  reference slice: margin_sa --> margin_ok                  |
   +------------------------------------------------------------+

2 Pins
======

The pins are listed in the table below. Inputs are sampled at the rising edge
of ``clk``.

.. list-table::
   :header-rows: 1
   :widths: 12 10 8 70

   * - pin
     - direction
     - width
     - function
   * - clk
     - in
     - 1
     - clock, 100 MHz, 50% duty
   * - addr
     - in
     - 5
     - word address; addr[0] selects the column of the 2:1 mux and
       addr[4:1] the row
   * - din
     - in
     - 8
     - write data
   * - we
     - in
     - 1
     - high writes din to addr, low reads addr
   * - reset
     - in
     - 1
     - high restarts calibration; asserted asynchronously and released
       inside on a falling edge. Reset must be held high while the supply
       ramps, because the controller has no power-on reset. Until the first
       reset, cal_done and the code are undefined.
   * - dout
     - out
     - 8
     - last word read; held through writes and idle cycles, undefined until
       the first read after cal_done
   * - cal_done
     - out
     - 1
     - high once the code is calibrated; accesses before it are ignored
   * - vdd, vss
     - supply
     -
     - 1.62 to 1.98 V, -40 to 125 C

3 Functional description
========================

3.1 Read
--------

With ``we`` low at a rising edge, the precharge releases and ``wl_en`` rises
once a dummy predecode path has settled. ``wl_en`` launches the replica word
line RWL at once, and the data word line follows through ``sae_copy``, a
quarter-scale copy of the word-line cut path. The code sets how many of the
replica cells discharge the replica bitline RBL: one cell is always on,
and the code bits c0, c1 and c2 add 1, 2 and 4 cells, so codes 0 to 7 turn
on 1 to 8 cells. Eight dummy cells keep the RBL and RWL loads equal at every
code. When RBL trips, ``sae_gen`` ends both word lines through the drivers'
shared enables and fires SAE to the eight data amplifiers and the margin
amplifier two stages after the word lines fall, so the amplifiers compare a
split that has stopped growing. The read mux closes about 100 ps after SAE,
so the firing amplifiers do not pull the bitlines. The
amplifiers are gate-input latches and compare the split present at the SAE
edge. ``dout_latch`` takes each result and holds it until the next read.
The output latch closes before the falling clock edge resets the amplifiers,
and precharge resumes at that edge.

3.2 Write
---------

With ``we`` high at a rising edge, the word line rises in the same way with
``we_en`` already up, and the NMOS write drivers pull one bitline of each
selected pair low through the column mux until the falling clock edge. RWL
and SAE stay low, so ``dout`` keeps the last word read.

3.3 Calibration
---------------

Reset must be held high while the supply ramps, because the controller has
no power-on reset. Until the first reset, ``cal_done`` and the code are
undefined. Reset is asserted asynchronously and released through a
two-stage synchroniser on the falling clock edge. ``sram_cal`` then writes
the known value 0 into the reference cell, runs a 3-step successive
approximation on the code from its most significant bit, each step a read of
the reference cell through the margin amplifier, and keeps the earliest code
that reads 0. It then steps one code
later for guard, saturating at code 0, and raises ``cal_done``. The margin
result is cleared in every precharge, so an amplifier that never fires reads
as a failed trial, and a search in which no trial passes keeps code 0. The
synchroniser takes two falling edges and the sequence five more, so
``cal_done`` rises on the seventh falling edge after reset falls. With reset
released while ``clk`` is low, as in every bench, that is after seven rising
edges; a release while ``clk`` is high gives one rising edge fewer. The
user's pins are ignored until ``cal_done`` rises, and the first access is
taken at the first rising edge at which ``cal_done`` is high. A reset that
arrives during a write turns the write strobe off at once, so no access
mixes user and controller bits.

4 Timing
========

The macro is specified at a 100 MHz clock with 50% duty, which every bench
applies. Each figure names its run, listed in section 11, and its source.
A figure from "extracted cells" comes from a bench of the core in which the
four drawn cells (section 9) are simulated from their extracted layouts,
capacitance only, and every other block from its schematic with estimated
wire loads. A "schematic" figure comes from a bench in which no block is
drawn, and a "model" figure from the real-number model of section 8.

Setup and hold were searched to 3 ps on one input register with the clock
tree and the other 17 registers as its load (H1, schematic). The data edge
is taken at the input of the controller's output buffer, which the user's
pins reach through the controller's input multiplexer, and the clock at the
``clk`` pin. A read passes when the register ends on the new value with its
clock-to-q delay within 10% of the delay at 2 ns of margin. A negative hold
time means that the data may already change before the clock edge. The
controller's multiplexer adds its own delay in front of the buffer, and the
flow holds that pass-through within 0.6 ns at its slow corner (section 7).
H1 ran before C10 and the clock gating, and has not been rerun.

The timing parameters are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - parameter
     - min
     - typ
     - max
     - condition
   * - clock period
     - 10.0
     - 10.0
     -
     - ns, 50% duty, as benched
   * - setup time, data to clk rise
     -
     - 0.129
     - 0.228
     - ns, falling data; max at ss_cold (H1)
   * - hold time, clk rise to data
     -
     - -0.037
     - -0.025
     - ns, falling data; max at ff_hot (H1)
   * - access time, clk rise to valid dout
     - 1.182
     - 1.479
     - 2.213
     - ns, 20 fF and an inv_2 input on each pin; min ff_hot, max
       ss_cold (C12, extracted cells)
   * - write time, word-line rise to cell flip
     - 0.130
     - 0.151
     - 0.209
     - ns; min ff_hot, max ss_cold (C12, extracted cells)
   * - calibration, reset release to cal_done
     - 7
     - 7
     - 7
     - rising clock edges before cal_done rises, with reset released while
       clk is low as in every bench; the count depends on the clock phase
       of the release (section 3.3); every corner (C12, extracted cells)

The benches apply every input 8 ns after a rising edge, so they exercise a
setup of 2 ns and a hold of 8 ns at the pins. At every corner the march
calibrates in 7 rising edges with a search that sees both outcomes, writes
the reference cell and reads back all 32 checkerboard words and all 6
address-unique words (C12, extracted cells). The fixed-code bench, which
forces the replica code instead of calibrating, reads its 32 words at tt
with an access time of 1.474 ns (C12). The access and write times of the
march are listed at each corner below (C12, extracted cells).

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - access time, ns
     - 1.479
     - 2.213
     - 1.182
     - 1.836
     - 1.792
   * - write time, ns
     - 0.151
     - 0.209
     - 0.130
     - 0.168
     - 0.207
   * - setup time, rising data, ns (H1)
     - 0.082
     - 0.149
     - 0.053
     - 0.088
     - 0.102
   * - setup time, falling data, ns (H1)
     - 0.129
     - 0.228
     - 0.091
     - 0.150
     - 0.160
   * - hold time, rising data, ns (H1)
     - -0.104
     - -0.189
     - -0.067
     - -0.120
     - -0.127
   * - hold time, falling data, ns (H1)
     - -0.037
     - -0.060
     - -0.025
     - -0.038
     - -0.042

5 Electrical characteristics
============================

The corners are listed below. Process names follow the kit, whose ``sf`` is
fast NMOS with slow PMOS, so read stability is worst at sf_hot and writes are
hardest at fs_cold.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 42

   * - corner
     - process
     - vdd (V)
     - temp (C)
     - resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
   * - ff_hot
     - ff
     - 1.98
     - 125
     - low
   * - sf_hot
     - sf
     - 1.62
     - 125
     - typical
   * - fs_cold
     - fs
     - 1.62
     - -40
     - typical

The table below gives the main electrical figures over the five corners,
with the limit of the specification or of the plan. Minimum and maximum are
taken over the corners and, where a row has samples, over its 30 fixed-seed
mismatch samples. Typical is tt with nominal devices or, for a spread, its
sigma.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 14 22

   * - parameter
     - min
     - typ
     - max
     - limit
     - source and run
   * - read energy per access, pJ
     - 3.55
     - 4.47
     - 6.66
     - at most 4 at tt
     - extracted cells, C12
   * - standby current, clock stopped, uA
     - 0.048
     - 0.106
     - 41.2
     - at most 1 at ff_hot (stretch)
     - extracted cells, C12
   * - bitline split at SAE, calibrated code, mV
     - 146.0
     - 264.6
     -
     - at least 120, worst of 30; typ is the mean at tt
     - extracted cells, C12
   * - bitline fall in the 0.5 ns after SAE, mV
     -
     -
     - 106.0
     - at most 150, worst of 30
     - extracted cells, C12
   * - data amplifier offset sigma, mV
     -
     - 11.6
     -
     - at most 15
     - extracted cells, C12
   * - read SNM, mV
     - 236.4
     -
     -
     - at least 120, worst of 30
     - schematic, C12
   * - read SNM sigma at sf_hot, mV
     -
     - 15.3
     -
     - at most 63 (cell budget)
     - schematic, C12
   * - margin amplifier threshold at its inputs, nominal, mV
     - 48.9
     - 48.9
     - 73.6
     - 80 to 110 (plan budget)
     - extracted cells, C12
   * - margin amplifier threshold in the column's read, nominal, mV
     - 63.8
     - 75.6
     - 98.3
     - 80 to 110 (plan budget)
     - extracted cells, M2
   * - margin amplifier threshold sigma, mV
     -
     - 7.09
     -
     - at most 4 (plan budget)
     - extracted cells, C12
   * - transistors
     -
     - 2844
     -
     - under 3000
     - schematic netlists, ``make devices``

The two margin threshold rows measure different things. The offset bench
finds the split at the margin amplifier's own inputs at which it flips. The
model bench's threshold deck trims the reference cell until the column's own
read just passes, which gives the reference split that the calibration must
see on the bitlines. The second is 63.8 mV at ss_cold, 75.6 at tt, 98.3 at
ff_hot, 80.3 at sf_hot and 70.4 at fs_cold (M2). Of the 2844 transistors,
2724 are in ``sram_core`` and 120 in the controller's kit output buffers.

The calibrated code, read energy and standby current at each corner are
listed below (C12, extracted cells). The code is read from the core's own
code register. Standby figures below 1 uA lie below the solver's charge
tolerance over the stopped-clock window, so only their size is meaningful.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - calibrated code
     - 3
     - 2
     - 3
     - 2
     - 3
   * - read energy, pJ
     - 4.47
     - 3.57
     - 6.66
     - 3.79
     - 3.55
   * - standby current, uA
     - 0.106
     - 0.048
     - 41.2
     - 1.36
     - 0.055

The read energy at tt splits by block group as below (E3, one supply per
group at code 3, extracted cells). The groups add up to 4.42 pJ against the
march's 4.47 pJ, and the plan's budgets add up to 3.9 pJ. The SAE chain
exceeds its budget by 0.33 pJ, the bitlines by 0.19 pJ and the timing group
by 0.14 pJ.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - block group
     - energy (pJ)
     - budget (pJ)
   * - sense amplifiers
     - 0.87
     - 0.95
   * - timing and clock tree
     - 1.09
     - 0.95
   * - SAE chain with replica column and copy
     - 1.03
     - 0.70
   * - bitlines, precharge and read select
     - 0.44
     - 0.25
   * - output latches and pins
     - 0.51
     - 0.50
   * - word lines and decode
     - 0.43
     - 0.40
   * - input registers
     - 0.06
     - 0.15
   * - total
     - 4.42
     - 3.90

The read mux closing at SAE, the clock gating, the word-line cut through the
shared enables and the replica map of 1 to 8 cells brought the read energy
at tt from 5.68 pJ in C10 to 4.47 pJ. Each step is recorded in design
failures 3.3 to 3.26.

The read butterfly of the bitcell at the five corners, with the largest
square of the smaller lobe, is shown below (V2, schematic, nominal devices).

.. image:: images/snm_butterfly.png
   :width: 90%

The access time at the tt process over supply and temperature is shown below
(A1, short read of four words in rows 14 and 15 after calibration, extracted
cells). It lies between 1.10 ns at 1.98 V and -40 C and 1.68 ns at 1.62 V
and 125 C, and every point calibrated to code 4 and read back its words.
A1 ran before C10 and the read-energy work, and has not been rerun, so its
curve shows the earlier read path.

.. image:: images/access_sweep.png
   :width: 70%

6 Calibration behaviour
=======================

6.1 Forced codes
----------------

The data and reference splits at SAE against a forced replica code at the
five corners are listed below (K5, nominal devices, extracted cells). Codes
0 to 4 pass the margin read and codes 5 to 7 fail it at every corner, so
the search always sees both outcomes, keeps code 4 and steps back to code 3
for guard.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - data split, mV
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - code 0 (1 cell)
     - 744.2
     - 532.2
     - 890.8
     - 661.9
     - 633.9
   * - code 1 (2 cells)
     - 521.2
     - 403.9
     - 565.4
     - 471.2
     - 453.0
   * - code 2 (3 cells)
     - 348.9
     - 294.6
     - 399.0
     - 331.9
     - 301.4
   * - code 3 (4 cells)
     - 230.0
     - 176.4
     - 264.6
     - 231.3
     - 184.1
   * - code 4 (5 cells)
     - 157.7
     - 94.8
     - 170.0
     - 157.4
     - 108.3
   * - code 5 (6 cells)
     - 73.9
     - 14.3
     - 72.6
     - 78.4
     - 27.6
   * - code 6 (7 cells)
     - 2.7
     - -2.0
     - 6.5
     - 13.2
     - -1.9
   * - code 7 (8 cells)
     - -1.9
     - -2.0
     - -1.4
     - -1.5
     - -2.0
   * - reference split at code 4, mV
     - 115.1
     - 69.0
     - 117.7
     - 112.1
     - 83.1
   * - reference split at code 5, mV
     - 53.7
     - 9.2
     - 51.3
     - 55.2
     - 22.9
   * - data split ratio, code 4 to 5
     - 2.13
     - 6.64
     - 2.34
     - 2.01
     - 3.92

The ratio between the last passing and the first failing code stays within
the plan's 2.5 at tt, ff_hot and sf_hot, but reaches 6.64 at ss_cold and
3.92 at fs_cold, because near the threshold the word line's pulse is as
short as its own edges (section 10). At codes 6 and 7 the word line closes
before either bitline moves, so the split is a few millivolts of either
sign, and both codes fail the margin read as they must.

The curves below are drawn from K6, a rerun of the sweep on the current
tree that gave the figures of K5.

.. image:: images/split_by_code.png
   :width: 95%

6.2 Column over mismatch
------------------------

Over 30 mismatch samples at tt, ss_cold and ff_hot, the column bench
calibrates every sample in a search with at least one passing and one
failing trial, and the reference cell's write takes in every sample
(C12, extracted cells). The calibration chooses between codes from sample
to sample. The splits at the calibrated code are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - data split, worst of 30, mV
     - 191.1
     - 146.0
     - 221.5
   * - data split, mean, mV
     - 264.6
     - 276.7
     - 307.0
   * - data split, sigma, mV
     - 64.5
     - 88.5
     - 68.0
   * - reference split, worst of 30, mV
     - 132.1
     - 109.7
     - 163.6
   * - bitline fall after SAE, worst of 30, mV
     - 85.6
     - 67.5
     - 106.0
   * - calibrated code (samples)
     - 1 (1), 2 (10), 3 (15), 4 (4)
     - 0 (2), 1 (2), 2 (17), 3 (8), 4 (1)
     - 1 (1), 2 (11), 3 (16), 4 (2)

6.3 Model over mismatch
-----------------------

The calibrated code over 1000 mismatch draws of the real-number model at
each corner is listed below (M2, model). Each corner's parameters come from
the model's block decks on the current design, with the drawn cells
extracted. The draws take the cell current, reference cell current, data
amplifier offset and margin threshold spreads from 30 samples of the slope
and offset benches at tt (3.07%, 2.26%, 11.62 mV and 7.09 mV), and apply
them at every corner about the corner's in-column threshold. Every draw
reads back every word, and no draw leaves less than 120 mV of data split
at its code.

.. list-table::
   :header-rows: 1
   :widths: 16 16 12 12 16 16 12

   * - corner
     - threshold, mV
     - code 2
     - code 3
     - worst split, mV
     - 1st percentile, mV
     - below 120 mV
   * - tt
     - 75.6
     - 0
     - 1000
     - 208.0
     - 211.2
     - 0
   * - ss_cold
     - 63.8
     - 24
     - 976
     - 150.5
     - 154.5
     - 0
   * - ff_hot
     - 98.3
     - 0
     - 1000
     - 219.9
     - 226.8
     - 0
   * - sf_hot
     - 80.3
     - 0
     - 1000
     - 196.6
     - 203.5
     - 0
   * - fs_cold
     - 70.4
     - 20
     - 980
     - 154.2
     - 156.9
     - 0

No draw keeps any other code.

6.4 Reset near an edge and power-up
-----------------------------------

Reset asserted 1.0, 0.5 and 0 ns before a write edge at tt drops
``cal_done``, and the macro recalibrates to code 3 in 7 rising edges with
a search that sees both outcomes (N2, extracted cells). The 31 words not
being written keep their contents in every case. The addressed word holds
its old value at leads of 1.0 and 0.5 ns and the new one at 0 ns, and all
32 words read back after they are written again.

After a 1 us supply ramp with no initial conditions, both mismatch samples
at tt raise ``cal_done`` 7 rising edges after reset is released, calibrate
to code 3 with a search that sees both outcomes, write the reference cell,
and read back 6 words (P2, extracted cells). The ramp draws 90.1 to 92.7 pC
from the supply.

7 Calibration controller
========================

``sram_cal`` is checked in Icarus against the real-number model of section
8 by a self-checking testbench. Its cases run the model at fixed test
parameters, not at measured figures: a reference slope of 3.6 mV/ps and a
margin threshold of 95 mV, which pass codes 0 to 5, so the nominal cases
keep code 4 where the macro itself calibrates to code 3 at tt (section 5).
The cases are listed below with the code and trial results each one
expects. Every case also checks that ``cal_done`` rises seven rising edges
after reset is released and that every word read matches a reference
memory. In C12 every
case ran with 0 failures.

.. list-table::
   :header-rows: 1
   :widths: 50 14 18 18

   * - case
     - code
     - trials (MSB first)
     - reads checked
   * - normal calibration
     - 4
     - pass, fail, pass
     - 33
   * - normal, margin threshold raised to 300 mV
     - 3
     - pass, fail, fail
     - 33
   * - no trial passes
     - 0
     - fail, fail, fail
     - 33
   * - every trial passes
     - 6
     - pass, pass, pass
     - 33
   * - margin latch never fires
     - 0
     - fail, fail, fail
     - 33
   * - reset 1.0, 0.5 and 0 ns before a write edge; other words kept, the
       addressed word old or new, all 32 read back after recalibration
     - 4
     - pass, fail, pass
     - 141
   * - reset in the middle of traffic, with writes during calibration that
       must be ignored
     - 4
     - pass, fail, pass
     - 304
   * - 4000 random accesses with fixed seed and mismatch parameters
     - 4
     - pass, fail, pass
     - 2015

A separate Icarus reset test asserts reset at ten phases of the clock and
from time 0 with no edge, and counts every unknown or floating output from
the first clock edge after reset is asserted. It reports zero (C12).

The controller goes through the stock OpenROAD flow on the sky130hd library
with a 10 ns clock, timed after routing at the slow (ss, 100 C, 1.60 V) and
fast (ff, -40 C, 1.95 V) corners one at a time with a 5% derate. The pins
are budgeted 1.0 ns of setup and 0.3 ns of hold, of which 0.6 ns of setup
goes to the controller's pass-through and 0.4 ns to the core's registers.
The flow's own LVS step fails as installed, so the routed controller has no
LVS. The results are listed below. The cell count and die size come from
C10's flow reports, since CI prints only the slacks and the violations, and
the controller and its flow settings have not changed since.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure
     - value
     - limit
   * - worst setup slack, slow corner (C12)
     - 0.166 ns
     - at least 0
   * - worst hold slack, fast corner (C12)
     - 0.102 ns
     - at least 0
   * - detailed-route violations (C12)
     - 0
     - 0
   * - cells, flip-flops (C10)
     - 126, 17
     -
   * - die (C10)
     - 54.9 x 54.9 um
     -

8 Model
=======

``model/sram32x8_model.sv`` is real-number SystemVerilog around the
unchanged controller, and runs in Icarus. At each read it adds the measured
stage delays: clock to address register, decode to the replica word line,
replica trip at the code, trip to SAE, latch resolve and output driver. The
resolve time grows with the logarithm of the inverse split. The data word
line is taken as open from its rise, one copy lead after the replica word
line, until the earlier of the cut and SAE, and the split is the cell's
measured slope times that time less a measured lag. A data bit reads wrong
when its split lies below its amplifier's offset. ``margin_ok`` is cleared
at every access and rises only if the reference split exceeds the in-column
margin threshold and the margin latch resolves before the falling edge.

Every parameter comes from block decks that the model bench runs at the same
corner (``benches/model``): front end, replica trip with SAE and cut at all
eight codes, bitline slopes of a data cell and of the reference cell, latch
resolve of both amplifiers, output driver, the margin threshold at the
amplifier's inputs and the threshold in the column's read. The bench then
runs a short transistor read of the whole macro and compares the two. A
second bench runs the block decks and the model alone, and gives the
model's code and split even when the transistor read fails. The results at
tt are listed below (C12).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - model
     - transistors
     - limit
   * - access time, ns
     - 1.461
     - 1.444
     -
   * - access time difference, %
     - 1.16
     -
     - at most 15
   * - calibrated code
     - 3
     - 3
     -
   * - data split at the calibrated code, mV
     - 240.4
     - 220.4
     - at least 120 (model)

At code 3 and tt the block decks give 228.5 ps from clock to register,
494.6 ps of decode, 45.4 ps of replica trip, 253.9 ps from trip to
SAE and an output driver of 156.6 ps falling and 122.9 ps rising
(C12).

Calibrated at one end of supply and temperature and then operated at the
other, with the parameters of the second end swapped in after ``cal_done``,
the model kept at least 258 mV of data split in all four cases (D1, model,
tt process). D1 ran on the model and block decks of the earlier read path,
where the codes were 4 and 5. It ran before C10 and has not been rerun. The
table lists the cases.

.. list-table::
   :header-rows: 1
   :widths: 26 26 12 18 18

   * - calibrated at
     - operated at
     - code
     - split, mV
     - own code at the second end
   * - 1.62 V, -40 C
     - 1.98 V, 125 C
     - 4
     - 599.6
     - 5
   * - 1.98 V, 125 C
     - 1.62 V, -40 C
     - 5
     - 258.3
     - 4
   * - 1.62 V, 125 C
     - 1.98 V, -40 C
     - 5
     - 301.8
     - 4
   * - 1.98 V, -40 C
     - 1.62 V, 125 C
     - 4
     - 531.2
     - 5

9 Layout
========

The replica column, ``sae_gen``, one ``sense_amp`` and one ``precharge``
slice are drawn by a gdstk script, pass Magic DRC and netgen LVS, and are
simulated from their extracted layouts (capacitance only) in every bench of
the core. The array and the other blocks remain schematic with estimated
wire loads. The drawn cells and their own rows are listed below (C12,
extracted).

.. list-table::
   :header-rows: 1
   :widths: 18 12 10 10 24 26

   * - cell
     - area
     - DRC
     - LVS
     - row
     - value
   * - precharge
     - 10.3 um^2
     - clean
     - match
     - restore within 2.0 ns
     - 0.80 ns at ff_hot to 1.66 ns at ss_cold (1.06 at tt), met
   * - replica_column
     - 112.6 um^2
     - clean
     - match
     - trip at code 3 within 30 to 400 ps
     - 34.6 ps at ff_hot to 94.1 ps at ss_cold, met
   * - sae_gen
     - 172.9 um^2
     - clean
     - match
     - trip to SAE at most 250 ps
     - 202.0 ps at ff_hot to 359.8 ps at ss_cold, missed (section 10)
   * - sense_amp
     - 90.7 um^2
     - clean
     - match
     - 120 mV resolve at most 100 ps at tt
     - 266.5 ps at tt (224 to 365 ps over the corners), missed (section 10)

The sense amplifier's latch pair is placed mirrored and common-centroid with
dummy poly at both ends. The pictures below are drawn from the present
layouts.

.. image:: images/sense_amp.png
   :width: 40%

.. image:: images/replica_column.png
   :width: 60%

.. image:: images/sae_gen.png
   :width: 60%

.. image:: images/precharge.png
   :width: 30%

10 Known limitations
====================

The rows below are not met, or a record shows a miss, and each stays on the
project's pending list with its best figure. Only a sign-off run whose last
line is SIGNOFF PASS is signed off, and with these rows listed the macro's
run ends SIGNOFF OPEN.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - row
     - status
   * - read energy (specification, at most 4 pJ at tt)
     - 4.47 pJ at tt (C12), 5.68 pJ before the read-energy work (C10). By
       block group (E3) the SAE chain takes 1.03 pJ against 0.70, the
       timing group 1.09 against 0.95 and the bitlines 0.44 against 0.25,
       after the word-line cut through the shared enables, the enable split
       in two halves and the clock gating. The attempts are recorded in
       design failures 3.3, 3.5, 3.8, 3.16, 3.21 and 3.23.
   * - margin amplifier threshold (plan, 80 to 110 mV)
     - at the amplifier's inputs with nominal devices,
       48.9 mV at tt to 73.6 mV at ff_hot (C12), after the read mux closed
       at SAE; 70.1 to 124.9 mV before it (C10).
       In the column's read, which the calibration meets, 63.8 mV at
       ss_cold, 70.4 at fs_cold, 75.6 at tt, 80.3 at sf_hot and 98.3 at
       ff_hot (M2). Thirteen attempts are recorded (design failure 3.6).
   * - margin amplifier sigma (plan, at most 4 mV)
     - 7.09 mV over 30 samples at tt (C12), 5.79 mV before the mux
       closed at SAE (C10). The latch NMOS set the spread, and at the
       4.6 fF input match the input pair alone gives 3.8 mV. Three attempts
       are recorded (design failure 3.11).
   * - sense amplifier resolve time (plan, at most 100 ps at tt)
     - 266.5 ps extracted at tt with the 1.7/0.3 um latch NMOS and
       0.84 um latch PMOS, 224 to 365 ps over the corners (C12);
       279.8 ps at tt with the 2.5/0.3 um latch NMOS, 232.7 ps with the
       3.0/0.3 um latch NMOS and 163.8 ps before the latch grew. Three
       attempts are recorded (design failure 4.2).
   * - sense-enable delay (plan, at most 250 ps)
     - 360 ps at ss_cold, 251 at tt, 202 at ff_hot,
       298 at sf_hot and 293 at fs_cold (C12, extracted) with SAE
       two stages after the word-line fall, so the data word line is below
       vdd/2 5 to 18 ps before SAE at every corner. It was 293 ps at
       ss_cold with SAE ahead of the word-line fall and 314 ps before the
       cut moved to the enable gates. The seven stages from the trip to SAE
       are set by the word-line cut that SAE must follow (design failures
       3.9 and 3.20).
   * - column and offset run times (plan, 30 s and 15 s a run)
     - ``.ci/run`` took 27.2 minutes in C13, but 34.0, 40.0 and 50.0 in
       C16, C17 and C18 on the same benches on a slower machine, against
       the 30-minute aim (design failure 2.18). The column bench takes 33 to 46 CPU s a
       sample against about 30 s, and the offset bench about 23 s a run
       against about 15 s (design failures 2.11 and 2.13).
   * - bench accuracy (5% and equal counts)
     - every march and fixed figure holds within 4.4% and every count is
       equal under half the step cap, reltol 2e-3, no device bypass and
       trtol 1 (R3). The column at tt reads 197.3 mV of data split at half
       the step against 211.8 mV (6.8%), and calibrates to code 2 at
       reltol 2e-3 where the base calibrates to code 3 (design failure
       2.12).
   * - copy tracking (plan, split ratio at most 2.5)
     - the data split ratio between the last passing and the first failing
       code is 2.13 at tt, 2.34 at ff_hot and 2.01 at sf_hot, but 6.64 at
       ss_cold (95 to 14 mV between 5 and 6 cells) and 3.92 at fs_cold (108
       to 28 mV), because near the threshold the word line's pulse is as
       short as its own edges (K6, as K5). Three maps are recorded
       (design failures 3.19 and 3.20).
   * - code split sign (record row, at least 0 mV)
     - -1.4 to -2.0 mV at code 7 at every corner, and -2.0 mV at code 6 at
       ss_cold and -1.9 mV at fs_cold, where the word line closes before
       either bitline moves; those codes fail the margin read as they must
       (K6).
   * - margin threshold in the column (plan, 80 to 110 mV)
     - 63.8 mV at ss_cold, 70.4 at fs_cold and 75.6 at tt miss, and 80.3
       at sf_hot and 98.3 at ff_hot meet (M2, block decks with nominal
       devices). The guard-directed record (G2), where the threshold was
       85 to 138 mV, ran before the read mux closed at SAE, the new replica
       map and SAE after the word-line fall, and has not been rerun.
   * - offset search window
     - a planted 20 mV skew moves the offset result by 19.0 mV with the
       resized amplifier on the 2 ps search, outside the 1 mV bound (design
       failure 2.6). The search now decides at every crossing corner (X3).
       The trim range, widened so that
       every sample's offset at tt falls inside it (11.6 mV sigma
       over 30 samples, C12), now reaches a 600 mV skew (471 mV read).
   * - drawn amplifier input load (plan, within 5%)
     - the drawn data amplifier's input is 5.46 fF extracted against
       4.58 fF on the margin amplifier's schematic input at tt, a mismatch
       of 17.8%, and 9.7 to 17.8% over the corners (I1). The drawn input
       wiring adds the difference (design failure 4.3).
   * - corner crossings
     - at the crossings of the ranges with nominal devices, the
       sense-enable delay is 360.5 ps at ss, -40 C, 1.62 V with low
       resistors against 250. The margin threshold search gives no figure
       at ss and fs at 125 C and 1.62 V, where the margin amplifier's end
       read does not reach the decision level within 0.6 ns of SAE, and
       lies between 51.3 and 70.7 mV at the other four, against 80 to 110.
       The offset search decides at every crossing. Every other block row
       is met, the column with at least 192.2 mV of data split (X3).
   * - model code at fs_cold
     - resolved on the current design: the model keeps code 3 in 980 of
       1000 draws at fs_cold and code 2 in the other 20 (M2), and the march
       keeps code 3 there (C12). The model bench at tt calibrates
       the model and the transistors both to code 3 (C12).
   * - stretch rows
     - standby current 41.2 uA at ff_hot against 1 uA is missed; access
       time 1.479 ns at tt against 3.5 ns is met (C12).

11 Runs
=======

11.1 Run list
-------------

Every figure of this datasheet names one of the runs below. The clean-clone
runs (C) run ``CI=true HOME= bash .ci/run`` in a fresh clone, which installs
what the build uses and runs ``make test``, that is the build, the unit
tests and ``signoff run`` on every configuration.

.. list-table::
   :header-rows: 1
   :widths: 8 56 18 18

   * - run
     - command and tree
     - date (UTC)
     - source
   * - C18
     - clean-clone run of commit afb221e; exit 0, the same verdicts and
       figures as C17, all four planted faults caught; ``.ci/run`` 50.0
       minutes (sram32x8 sign-off 2957 s, of which 121 s of planted faults)
     - 2026-12-26 09:07 to 09:57
     - extracted cells, schematic, model and logic as each row states
   * - C17
     - clean-clone run of commit bc669e1; exit 0, the same verdicts and
       figures as C16, all four planted faults caught; ``.ci/run`` 40.0
       minutes (sram32x8 sign-off 2342 s, of which 84 s of planted faults)
     - 2026-12-26 08:24 to 09:04
     - extracted cells, schematic, model and logic as each row states
   * - C16
     - clean-clone run of commit cf096a8; exit 0, the same verdicts and
       figures as C13, all four planted faults caught; ``.ci/run`` 34.0
       minutes (sram32x8 sign-off 1994 s, of which 85 s of planted faults)
     - 2026-12-26 07:43 to 08:17
     - extracted cells, schematic, model and logic as each row states
   * - C13
     - clean-clone run of commit 863253d, with the unit tests beside the
       sign-off and the model benches' block decks four at a time; exit 0,
       the same verdicts and figures as C12, all four planted faults caught;
       ``.ci/run`` 27.2 minutes (sram32x8 sign-off 1599 s, of which 59 s
       of planted faults)
     - 2026-12-25 23:12 to 23:39
     - extracted cells, schematic, model and logic as each row states
   * - C12
     - clean-clone run of commit 560fffe;
       exit 0, verdicts PASS for precharge and replica_column and OPEN
       for sae_gen, sense_amp and sram32x8, every failed row on the pending
       list, all four planted faults caught; ``make test`` 31.8 minutes
     - 2026-12-25 22:04 to 22:36
     - extracted cells, schematic, model and logic as each row states
   * - M2
     - ``make model-codes``, block decks on commit 8a4b47f and the draws on
       commit 560fffe, 1000 draws of the model at each corner
     - 2026-12-25 22:02 (draws)
     - model, parameters from extracted cells
   * - P2
     - ``make power-up``, 1 us supply ramp with no initial conditions, two
       samples at tt, on the design recorded in commit f0ed06c
     - 2026-12-25
     - extracted cells
   * - N2
     - ``make reset-near-edge`` on the design of commit 37d0337, write edge
       at leads of 1.0, 0.5 and 0 ns
     - 2026-12-25
     - extracted cells
   * - I1
     - ``make input-load`` on commit 37d0337, input load of the data and
       margin amplifiers at five corners
     - 2026-12-25
     - extracted cells
   * - F3
     - ``signoff sim signoff/sram32x8.toml model_alone --corner tt`` with
       ``tests/patches/margin_skew_reversed.patch`` applied, the planted
       fault's row alone; model_split missed with 0 mV at code 6, so the
       fault is caught (design failure 3.28)
     - 2026-12-25
     - model
   * - F2
     - ``signoff sim signoff/sram32x8.toml model --corner tt`` with the same
       patch, on the bench that printed the model's figures before the
       transistor read; the bench still exited 1 when the transistor read
       failed, so model_split gave no value and the fault was not caught
     - 2026-12-25 19:01
     - model
   * - R3
     - ``make bench-accuracy`` on commit 3d37d91, march, fixed and column at
       tt at half the step cap, at reltol 2e-3, without device bypass and
       at trtol 1
     - 2026-12-25 22:38
     - extracted cells
   * - X3
     - ``make corner-crossings`` on commit 08f2316's tree, block benches at
       the crossings of the ranges
     - 2026-12-25 22:46
     - extracted cells and schematic
   * - K6
     - ``make column-codes`` on commit 632f725, forced codes at five
       corners, nominal devices; every figure as in K5
     - 2026-12-25 22:41
     - extracted cells
   * - V2
     - ``make snm-curves`` on commit 08f2316's tree, read butterflies at five
       corners, nominal devices (the curves stay under build; the plot is
       committed)
     - 2026-12-25 22:55
     - schematic
   * - K5
     - ``make column-codes`` on commit aed9238's tree, forced codes at five
       corners, nominal devices
     - 2026-12-25 17:52
     - extracted cells
   * - E3
     - ``make energy-groups`` on commit aed9238's tree, one supply per block
       group at tt, code 3; a rerun on commit 8a4b47f gave the same figures
     - 2026-12-25 17:50
     - extracted cells
   * - C11
     - clean-clone run of commit aed9238; exit 2, verdicts PASS for
       precharge and replica_column, OPEN for sae_gen and sense_amp, and
       FAIL for sram32x8, whose every failed row was on the pending list
       but whose planted fault margin_skew_reversed was not caught, because
       under it the transistor short read failed before the model bench
       printed the model's split; ``make test`` 52.0 minutes
     - 2026-12-25 17:44 to 18:37
     - extracted cells, schematic, model and logic
   * - Y1
     - ``signoff sim signoff/sram32x8.toml march --samples 0`` at five
       corners on the design of commit aed9238
     - 2026-12-25 17:33
     - extracted cells
   * - O1
     - ``signoff sim signoff/sram32x8.toml sa_offset --corner tt`` with the
       widened offset window of commit bfe0ec5
     - 2026-12-25 17:26
     - extracted cells
   * - Q1
     - ``signoff sim signoff/sram32x8.toml model --corner tt`` on the design
       of commit aed9238
     - 2026-12-25 17:08
     - model and extracted cells
   * - C10
     - clean-clone run of commit dedd15b, before the read-energy work; exit
       0, every failed row on the pending list, all four planted faults
       caught; ``make test`` 64.3 minutes
     - 2026-12-25 09:54
     - extracted cells, schematic, model and logic
   * - X2
     - ``make corner-crossings`` on commit 512c52c, block benches at the
       crossings of the ranges
     - 2026-12-25 08:03
     - extracted cells and schematic
   * - D1
     - ``make model-drift`` on commit 020efeb, the model calibrated at one
       end of supply and temperature and run at the other
     - 2026-12-25 07:57
     - model
   * - H1
     - ``make setup-hold`` on the tree of commit e5250c3, one input register
       at five corners
     - 2026-12-25 07:34
     - schematic
   * - A1
     - ``make access-sweep`` on commit d594772, short read over supply and
       temperature at tt
     - 2026-12-25 07:20
     - extracted cells
   * - V1
     - ``make snm-curves`` on commit d323af6, read butterflies at five
       corners, nominal devices
     - 2026-12-25 07:14
     - schematic
   * - G2
     - ``make guard-directed`` on commit 00d7ad6, crossing trimmed onto the
       margin threshold at five corners and over 30 samples at tt
     - 2026-12-25 05:26
     - extracted cells
   * - R2
     - ``make bench-accuracy`` on commit 9f3d245, march, fixed and column at
       tt at half the step cap, at reltol 2e-3 and without device bypass
     - 2026-12-25 04:16
     - extracted cells
   * - K3
     - ``make column-codes`` on commit dc3a30f, forced codes at five
       corners, nominal devices
     - 2026-12-25 02:56
     - extracted cells

C18, C17 and C16 repeat every figure of C13, and C13 every figure of C12, which
supersedes C11, Y1, O1 and Q1, whose figures are kept in this list only.
M2 supersedes M1, K6 and K5 supersede K3, V2 supersedes V1, E3
supersedes E2, R3 supersedes R2 and X3 supersedes X2. H1, A1, G2 and D1 ran
on the read path before the read mux closed at SAE, the clock gating, the word-line cut
through the shared enables, the replica map of 1 to 8 cells and SAE after
the word-line fall, and are still cited where no newer run measures the
same figure.

11.2 Planted faults
-------------------

Three planted faults are ``[[fault]]`` entries of the macro's
configuration, each a patch applied to a copy, and a fourth belongs to the
sense amplifier's own configuration. The table gives what each one breaks
and the check that catches it (C12).

.. list-table::
   :header-rows: 1
   :widths: 22 44 34

   * - fault
     - slip
     - caught by
   * - layout_unmirrored
     - the sense amplifier's latch PMOS row drawn as a copy instead of a mirror
     - LVS of ``sense_amp`` (8 NMOS and 3 PMOS in the layout against 10 and 8)
   * - bitcell_widths_swapped
     - pull-down and access widths of the bitcell swapped
     - ``read_snm``, 4.0 mV worst of 30
   * - margin_skew_reversed
     - the margin amplifier's low-threshold input on the wrong side, so
       every trial passes and the guard keeps code 6
     - ``model_split``, 0 mV at code 6 from the model alone
   * - guard_wrong_way
     - the controller's guard step taken as code + 1
     - ``logic_bench``, 26 failures

11.3 Run time
-------------

In C12 ``make test`` took 31.8 minutes, of which the sram32x8 sign-off
took 29.5 minutes, 26.3 for its benches and 3.2 for its three planted
faults. The other four configurations took under 30 seconds together.
The whole of ``.ci/run`` took 31.8 minutes against the plan's aim of 30
(section 10). Before the march, column and offset benches were sped up,
``make test`` took 52.0 minutes in C11 (274 CPU minutes) and 64.3 minutes
in C10.
