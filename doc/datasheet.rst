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
reference column through a margin sense amplifier whose threshold is skewed
to about 90 mV, keeps the earliest code that reads correctly and then adds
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
       inside on a falling edge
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

Reset is asserted asynchronously and released through a two-stage
synchroniser. ``sram_cal`` then writes the known value 0 into the reference
cell, runs a 3-step successive approximation on the code from its most
significant bit, each step a read of the reference cell through the margin
amplifier, and keeps the earliest code that reads 0. It then steps one code
later for guard, saturating at code 0, and raises ``cal_done``. The margin
result is cleared in every precharge, so an amplifier that never fires reads
as a failed trial, and a search in which no trial passes keeps code 0. The
sequence ends on the seventh rising edge after reset is released. The user's
pins are ignored until ``cal_done`` rises, and a reset that arrives during a
write turns the write strobe off at once, so no access mixes user and
controller bits.

4 Timing
========

The macro is specified at a 100 MHz clock with 50% duty, which every bench
applies. Each figure below names the run that made it. Runs C10 and H1 are
described in section 11. Every figure of this section comes from
transistor simulation. C10 simulates the four drawn cells from their
extracted layouts and every other block from its schematic, and H1 uses
schematics only, as none of its blocks is drawn. C10 ran on the macro
before the read mux closed at SAE, the clock gating, the word-line cut
through the shared enables, the replica map of 1 to 8 cells and SAE after
the word-line fall. The tables of this section that name C10 were not yet
rerun on that design, and the README's results from the clean-clone run C11
supersede them where both give a figure.

Setup and hold were searched to 3 ps on one input register with the clock
tree and the other 17 registers as its load (H1, schematic). The data edge
is taken at the input of the controller's output buffer, which the user's
pins reach through the controller's input multiplexer, and the clock at the
``clk`` pin. A read passes when the register ends on the new value with its
clock-to-q delay within 10% of the delay at 2 ns of margin. A negative hold
time means that the data may already change before the clock edge. The
controller's multiplexer adds its own delay in front of the buffer, and the
flow holds that pass-through within 0.6 ns at its slow corner (section 7).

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
     - 1.094
     - 1.353
     - 1.965
     - ns, 20 fF and an inv_2 input on each pin; min ff_hot, max ss_cold
       (C10, extracted cells)
   * - write time, word-line rise to cell flip
     - 0.196
     - 0.216
     - 0.293
     - ns; min ff_hot, max fs_cold (C10, extracted cells)
   * - calibration, reset release to cal_done
     - 7
     - 7
     - 7
     - rising clock edges, every corner (C10)

The benches apply every input 8 ns after a rising edge, so they exercise a
setup of 2 ns and a hold of 8 ns at the pins. The access time at each corner
is listed below (C10, extracted cells).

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
     - 1.353
     - 1.965
     - 1.094
     - 1.647
     - 1.642
   * - write time, ns
     - 0.216
     - 0.284
     - 0.196
     - 0.264
     - 0.293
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
with the specification's limit. Minimum and maximum are taken over the
corners and, where a row has samples, over its 30 fixed-seed mismatch
samples. Typical is tt with nominal devices or, for a spread, its sigma.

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
     - 4.47
     - 5.68
     - 8.07
     - at most 4 at tt
     - extracted cells, C10
   * - standby current, clock stopped, uA
     - 0.12
     - 0.12
     - 42.3
     - at most 1 at ff_hot (stretch)
     - extracted cells, C10
   * - bitline split at SAE, calibrated code, mV
     - 451.7
     - 602.0
     -
     - at least 120, worst of 30
     - extracted cells, C10
   * - data amplifier offset sigma, mV
     -
     - 11.3
     -
     - at most 15
     - extracted cells, C10
   * - read SNM, mV
     - 236.4
     -
     -
     - at least 120, worst of 30
     - schematic, C10
   * - read SNM sigma at sf_hot, mV
     -
     - 15.3
     -
     - at most 63 (cell budget)
     - schematic, C10
   * - margin amplifier threshold, nominal, mV
     - 70.1
     - 93.6
     - 124.9
     - 80 to 110 (plan budget)
     - extracted cells, C10
   * - margin amplifier threshold sigma, mV
     -
     - 5.79
     -
     - at most 4 (plan budget)
     - extracted cells, C10
   * - transistors
     -
     - 2844
     -
     - under 3000
     - schematic netlists, ``make devices``

Read energy and standby current at each corner are listed below (C10,
extracted cells). Standby figures below 1 uA come from about 5 fC of supply
charge over the stopped-clock window, which lies below the solver's charge
tolerance, so only their size is meaningful.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - read energy, pJ
     - 5.68
     - 4.47
     - 8.07
     - 4.64
     - 4.55
   * - standby current, uA
     - 0.120
     - 0.183
     - 42.3
     - 1.43
     - 0.204

The read energy at tt splits by block group as below (E3, one supply per
group at the tt calibration's code 3, extracted cells). The budgets are the
plan's, which add up to 3.9 pJ.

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

The read butterfly of the bitcell at the five corners, with the largest
square of the smaller lobe, is shown below (V1, schematic, nominal devices).

.. image:: images/snm_butterfly.png
   :width: 90%

The access time at the tt process over supply and temperature is shown below
(A1, short read of four words in rows 14 and 15 after calibration, extracted
cells). It lies between 1.10 ns at 1.98 V and -40 C and 1.68 ns at 1.62 V
and 125 C, and every point calibrates to code 4 and reads back its words.

.. image:: images/access_sweep.png
   :width: 70%

6 Calibration behaviour
=======================

The split at SAE against a forced code at the five corners is shown below
(K3, nominal devices, extracted cells). Codes 0 to 3 select one replica cell
and give the same split. Every corner crosses between codes 5 and 6, so the
search keeps code 5 and the guard step gives code 4 with 502 to 608 mV of
data split. Code 0 gives at least 599 mV and passes the margin read, and
code 7 fails it at every corner, so the search always sees both outcomes.

.. image:: images/split_by_code.png
   :width: 95%

The data split ratio between codes 4 and 5 is 2.16 at tt and lies between
1.94 at fs_cold and 2.40 at ss_cold, against the plan's step ratio of at
least 1.95 (listed in section 10). The ratio across the crossing, between
codes 5 and 6, is 3.9 to 26.

Over 30 mismatch samples at tt, ss_cold and ff_hot, the column bench
calibrates every sample to code 4 in a search with at least one passing and
one failing trial, and the reference cell's write takes in every sample
(C10, extracted cells). The splits at the calibrated code are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - data split, worst of 30, mV
     - 520.4
     - 451.7
     - 480.6
   * - data split, mean, mV
     - 602.0
     - 498.1
     - 567.4
   * - data split, sigma, mV
     - 33.2
     - 14.9
     - 31.6
   * - reference split, worst of 30, mV
     - 442.0
     - 402.2
     - 400.7
   * - calibrated code (samples)
     - 4 (30)
     - 4 (30)
     - 4 (30)

7 Calibration controller
========================

``sram_cal`` is checked in Icarus against the real-number model of section
8 by a self-checking testbench, whose cases are listed below with the code
and trial results each one expects. Every case also checks that
``cal_done`` rises seven rising edges after reset is released and that
every word read matches a reference memory.

.. list-table::
   :header-rows: 1
   :widths: 50 14 18

   * - case
     - code
     - trials (MSB first)
   * - normal calibration
     - 4
     - pass, fail, pass
   * - normal, margin threshold raised to 300 mV
     - 3
     - pass, fail, fail
   * - no trial passes
     - 0
     - fail, fail, fail
   * - every trial passes
     - 6
     - pass, pass, pass
   * - margin latch never fires
     - 0
     - fail, fail, fail
   * - reset 1.0, 0.5 and 0 ns before a write edge; other words kept, the
       addressed word old or new, all 32 read back after recalibration
     - 4
     - pass, fail, pass
   * - reset in the middle of traffic, with writes during calibration that
       must be ignored
     - 4
     - pass, fail, pass
   * - 4000 random accesses with fixed seed and mismatch parameters
     - 4
     - pass, fail, pass

A separate Icarus reset test asserts reset at ten phases of the clock and
from time 0 with no edge, and counts every unknown or floating output from
the first clock edge after reset is asserted. Both report zero (C10).

The controller goes through the stock OpenROAD flow on the sky130hd library
with a 10 ns clock, timed after routing at the slow (ss, 100 C, 1.60 V) and
fast (ff, -40 C, 1.95 V) corners one at a time with a 5% derate. The pins
are budgeted 1.0 ns of setup and 0.3 ns of hold, of which 0.6 ns of setup
goes to the controller's pass-through and 0.4 ns to the core's registers.
The flow's own LVS step fails as installed, so the routed controller has no
LVS. The results are listed below (C10).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure
     - value
     - limit
   * - worst setup slack, slow corner
     - 0.166 ns
     - at least 0
   * - worst hold slack, fast corner
     - 0.102 ns
     - at least 0
   * - detailed-route violations
     - 0
     - 0
   * - cells, flip-flops
     - 126, 17
     -
   * - die
     - 54.9 x 54.9 um
     -

The calibrated code over 1000 mismatch draws of the real-number model at
each corner is listed below (M1, model). The draws take the cell current,
reference cell current, data amplifier offset and margin threshold spreads
from 30 samples of the slope and offset benches at tt (2.94%, 2.42%, 11.35
mV and 5.79 mV), and apply them at every corner. Every draw reads back every
word, and no draw leaves less than 120 mV of data split at its code. The
model keeps code 5 at fs_cold, where the transistors keep code 4, because it
overstates the split at code 6 (section 10).

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - corner
     - code 4
     - code 5
     - other codes
     - worst split, mV
     - draws below 120 mV
   * - tt
     - 998
     - 2
     - 0
     - 279.6
     - 0
   * - ss_cold
     - 1000
     - 0
     - 0
     - 438.7
     - 0
   * - ff_hot
     - 1000
     - 0
     - 0
     - 469.6
     - 0
   * - sf_hot
     - 1000
     - 0
     - 0
     - 440.5
     - 0
   * - fs_cold
     - 0
     - 1000
     - 0
     - 275.2
     - 0

Calibrated at one end of supply and temperature and then operated at the
other, with the parameters of the second end swapped in after ``cal_done``,
the model keeps at least 258 mV of data split in all four cases (D1, model,
tt process). The table lists them.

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
at every access and rises only if the reference split exceeds the margin
threshold and the margin latch resolves before the falling edge.

Every parameter comes from block decks that the model bench runs at the same
corner (``benches/model``): front end, replica trip with SAE and cut at all
eight codes, bitline slopes of a data cell and of the reference cell, latch
resolve of both amplifiers, output driver, and the margin threshold search.
The bench then runs a short transistor read of the whole macro and compares
the two (C10, tt).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - model
     - transistors
     - limit
   * - access time, ns
     - 1.352
     - 1.351
     -
   * - access time difference, %
     - 0.08
     -
     - at most 15
   * - calibrated code
     - 4
     - 4
     -
   * - data split at the calibrated code, mV
     - 585.4
     - 594.5
     - at least 120 (model)

At code 4 and tt the model's access time is the sum of 198.6 ps from clock to
register, 471.6 ps of decode, 76.7 ps of replica trip, 232.8 ps from trip to
SAE, 225.5 ps of latch resolve and 146.5 ps of output driver.

9 Layout
========

The replica column, ``sae_gen``, one ``sense_amp`` and one ``precharge``
slice are drawn by a gdstk script, pass Magic DRC and netgen LVS, and are
simulated from their extracted layouts (capacitance only) in every bench.
The array and the other blocks remain schematic with estimated wire loads.
The drawn cells are listed below (C10).

.. list-table::
   :header-rows: 1
   :widths: 22 26 12 12 28

   * - cell
     - size
     - DRC
     - LVS
     - own row
   * - precharge
     - 11.6 um^2
     - clean
     - match
     - restore within 2.0 ns: 0.83 ns at tt, 1.23 ns at ss_cold
   * - replica_column
     - 239 um^2
     - clean
     - match
     - trip 30 to 400 ps: 39.9 to 104.1 ps
   * - sae_gen
     - 151 um^2
     - clean
     - match
     - trip to SAE at most 250 ps: 314.1 ps at ss_cold (missed)
   * - sense_amp
     - 7.19 x 14.9 um
     - clean
     - match
     - 120 mV resolve at most 100 ps at tt: 232.7 ps (missed)

The sense amplifier's latch pair is placed mirrored and common-centroid with
dummy poly at both ends.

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
     - 4.48 pJ at tt (C11), 5.68 pJ before the read-energy work (C10). By
       block group (E3) the SAE chain takes 1.03 pJ against 0.70 and the
       timing group 1.09 against 0.95. The attempts are recorded in design
       failures 3.3 to 3.26.
   * - margin amplifier threshold (plan, 80 to 110 mV)
     - 47.8 to 70.5 mV with nominal devices over the corners (C11), after
       the read mux closed at SAE; 70 to 125 mV before it (C10).
       Thirteen attempts are recorded.
   * - margin amplifier sigma (plan, at most 4 mV)
     - 7.27 mV over 30 samples at tt (C11), 5.79 mV before the mux closed
       at SAE (C10). Three attempts are recorded.
   * - sense amplifier resolve time (plan, at most 100 ps at tt)
     - 266.5 ps extracted at tt (C11) with the smaller latch, 232.7 ps
       before it (C10). Three attempts are recorded.
   * - sense-enable delay (plan, at most 250 ps)
     - 360 ps at ss_cold and 251 ps at tt (C11) with SAE two stages after
       the word-line fall; 314 ps at ss_cold before (C10).
   * - march run time (plan, 13 minutes on one core)
     - 10.8 CPU minutes at tt, 12.4 at ss_cold, 10.4 at ff_hot, 10.0 at
       sf_hot and 11.1 at fs_cold, one run on one core, with the step cap
       lifted and trtol 3 after the calibration; 15.5 at tt and 17.2 at
       ss_cold before (design failures 2.8 and 2.11 to 2.13). No
       clean-clone run has followed.
   * - copy tracking at fs_cold (plan, step ratio at least 1.95)
     - 1.94 between codes 4 and 5 on the data input (K3); one attempt.
   * - code 7 split sign (record row, at least 0 mV)
     - -0.8 to -1.7 mV at code 7, where the word line closes before either
       bitline moves; code 7 fails the margin read as it must (K3).
   * - standby current accuracy
     - the sub-microampere figures move by up to a third with the step and
       tolerance, below the solver's charge tolerance (R2).
   * - margin threshold in the column (plan, 80 to 110 mV)
     - 111 mV at tt, 85 at ss_cold, 138 at ff_hot, 112 at sf_hot and 96 at
       fs_cold with nominal devices (G2); the guard step still gives at least
       312 mV of data split over 30 samples at tt.
   * - offset search window
     - the data amplifier's offset search gives no figure at the three
       slow-NMOS crossings (X2), and a planted 20 mV skew moves its result
       by 19.0 mV against a 1 mV bound.
   * - drawn amplifier input load (plan, within 5%)
     - 6.6 fF extracted on a data amplifier input against 4.6 fF on the
       margin amplifier's schematic input.
   * - model code at fs_cold
     - the model keeps code 5 where the transistors keep code 4, because it
       overstates the split at code 6 (M1).
   * - stretch rows
     - standby current 42.3 uA at ff_hot against 1 uA; access time 1.353 ns
       at tt against 3.5 ns is met.

11 Runs
=======

Every figure of this datasheet names one of the runs below.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - run
     - command and tree
     - source
   * - C10
     - ``CI=true bash .ci/run`` with an empty HOME in a fresh clone, that is
       ``signoff run`` on every configuration
     - extracted cells, schematic, model and logic as each row states
   * - K3
     - ``make column-codes``, forced codes at five corners
     - extracted cells
   * - E2
     - ``make energy-groups``, one supply per block group at tt
     - extracted cells
   * - G2
     - ``make guard-directed``, crossing trimmed onto the margin threshold
     - extracted cells
   * - R2
     - ``make bench-accuracy``, half step, looser tolerance, no bypass
     - extracted cells
   * - A1
     - ``make access-sweep``, short read over supply and temperature at tt
     - extracted cells
   * - V1
     - ``make snm-curves``, read butterflies at five corners
     - schematic
   * - H1
     - ``make setup-hold``, one input register at five corners
     - schematic
   * - X2
     - ``make corner-crossings``, block benches at the crossings of the
       ranges
     - extracted cells and schematic
   * - M1
     - ``make model-codes``, 1000 draws of the model at each corner
     - model
   * - D1
     - ``make model-drift``, calibration at one end, operation at the other
     - model

The README lists each run's commit and date.
