# compacttimedsram

`sram32x8` is a 32-word by 8-bit single-port SRAM macro for the register and
scratchpad banks of a small processor core, on the SkyWater sky130A PDK with
1.8 V devices. Every rising clock edge starts one access. A read fires its
sense amplifiers from a replica bitline, and the number of replica cells that
discharge that bitline is a 3-bit code which the macro calibrates by itself
after every reset, with a margin sense amplifier reading a known value from a
reference column.

The macro has two parts. `sram_core` is hand-written SPICE and holds every
analog block and its timing. `sram_cal` is synthesisable SystemVerilog that
holds the reset synchroniser, the calibration sequencer and the input
multiplexer. In transistor benches it runs in Icarus through ngspice's
d_cosim, and its outputs reach the core through bridges at `{vdd}` and kit
buffers.

## 1 Block diagram

```
 addr[4:0] din[7:0] we reset                                   clk
     |        |      |    |                                      |
 +---v--------v------v----v---+  margin_ok                       |
 | sram_cal (logic)           |<-----------------------+         |
 | reset sync, SAR, guard,    |---> cal_done           |         |
 | input mux (falling edge)   |                        |         |
 +---+------------------------+                        |         |
     | a[4:0] d[7:0] we code[2:0] ref_we cal           |         |
 +---v-------------------------------------------------+---------v--+
 | sram_core                                                        |
 |  input_reg x18 --> timing_ctl --> pch_b  wl_en  we_en            |
 |  row_decoder --> wl_driver x16 --> WL[15:0] (behind sae_copy)    |
 |  wl_driver --> RWL --> replica_column --> RBL --> sae_gen --> SAE |
 |  array 16 x 16 bitcell | reference column (ref_cell, tied_cell)  |
 |  bit_slice x8: precharge, col_mux, write_driver, sense_amp,      |
 |                dout_latch --> dout[7:0]                          |
 |  ref_slice: precharge, col_mux, write_driver, margin_sa --> ok   |
 +------------------------------------------------------------------+
```

## 2 Results

The four drawn cells (`precharge`, `replica_column`, `sae_gen` and
`sense_amp`) are simulated from their extracted layouts, capacitance only,
in every bench. Every other block is simulated from its schematic with
estimated wire loads, so each figure below is marked "extracted cells" when
it comes from a bench of the core. Figures of the real-number model are
marked "model". The datasheet, `doc/datasheet.rst`, gives the same figures
by corner with their curves. The runs are named as follows.

| run | command | date (UTC) |
|-----|---------|------------|
| C10 | `CI=true bash .ci/run` with an empty HOME in a fresh clone of commit dedd15b, that is `make test` with `signoff run` on every configuration; exit 0, verdicts PASS for precharge and replica_column, OPEN for sae_gen, sense_amp and sram32x8, every failed row on the pending list, all four planted faults caught; `make test` 64.3 minutes, with `make model-codes` sharing the machine for its first 11 minutes | 2026-12-25 09:54 |
| M1 | `make model-codes` started on commit 53ec2dd, calibrated codes of the model over 1000 mismatch draws at each corner, spreads from 30 samples at tt; its record names dedd15b, where the draws ran, and the commits between changed only documents, a fault entry and the pending list | 2026-12-25 09:10 to 10:05 |
| D1 | `make model-drift` on commit 020efeb, the model calibrated at one end of supply and temperature and run at the other | 2026-12-25 07:57 |
| A1 | `make access-sweep` on commit d594772, the short read at the tt process over supply and temperature | 2026-12-25 07:20 |
| V1 | `make snm-curves` on commit d323af6, read butterflies at five corners, nominal devices | 2026-12-25 07:14 |
| H1 | `make setup-hold` on the tree of commit e5250c3, setup and hold of an input register at five corners | 2026-12-25 07:34 |
| X2 | `make corner-crossings` on commit 512c52c, block benches at the crossings of the ranges | 2026-12-25 08:03 |
| C9 | `CI=true bash .ci/run` with an empty HOME in a fresh clone of commit 76214df, the same as C8 on the final tree; every figure equal to C8, `make test` 41.9 minutes | 2026-12-25 06:17 |
| C8 | `CI=true bash .ci/run` with an empty HOME in a fresh clone of commit fcd9145, that is `make test` with `signoff run` on every configuration; verdicts PASS for precharge and replica_column, OPEN for sae_gen, sense_amp and sram32x8, every failed row on the pending list | 2026-12-25 04:58 |
| C5 | `CI=true bash .ci/run` with an empty HOME in a fresh clone of commit 6be8d0f, that is `make test` with `signoff run` on every configuration; verdicts PASS for precharge and replica_column, OPEN for sae_gen, sense_amp and sram32x8 | 2026-12-24 20:44 |
| K2 | `make column-codes` on commit 6372ea3, forced codes at five corners, nominal devices | 2026-12-24 23:20 |
| K3 | `make column-codes` on commit dc3a30f, forced codes at five corners, nominal devices, after the replica word-line gate was resized | 2026-12-25 02:56 |
| S1 | `signoff sim signoff/sram32x8.toml column --samples 30` at ss_cold, ff_hot and tt on commit dc3a30f | 2026-12-25 02:52 |
| R1 | `make bench-accuracy` on commit 6372ea3, march, fixed and column at tt at half the step cap and at reltol 2e-3 | 2026-12-24 23:47 |
| R2 | `make bench-accuracy` on commit 9f3d245, the same with device bypass in the base run, and the march and column without it | 2026-12-25 04:16 |
| W1 | `make write-path` on commit a1820ff with the configuration and target that commit 0812592 adds, write time of one column at five corners | 2026-12-24 23:50 |
| G2 | `make guard-directed` on commit 00d7ad6, crossing trimmed onto the margin threshold at five corners and over 30 samples at tt | 2026-12-25 05:26 |
| E2 | `make energy-groups` on commit 00d7ad6, one supply per block group at tt | 2026-12-25 05:10 |
| G1 | `make guard-directed` on commit 0812592, crossing trimmed onto the margin threshold at five corners and over 30 samples at tt | 2026-12-25 00:16 |
| E1 | `make energy-groups`, one supply per block group at tt | 2026-12-24 18:53 |
| X1 | `make corner-crossings`, block benches at the crossings of the ranges | 2026-12-24 19:14 |
| B1 | `make bit-swap`, march at tt with two data bits swapped in a copy | 2026-12-24 19:06 |
| P1 | `make power-up`, 1 us supply ramp, no initial conditions, two samples | 2026-12-24 19:05 |
| N1 | `make reset-near-edge` at tt, started at 17:02 on a tree before commit 8178b81, with every cell from its schematic and an earlier sense amplifier (3.0/0.5 um input pair); its reset advance then had an older parameter name | 2026-12-24 17:48 |

E1, X1, B1, P1 and N1 ran on earlier trees at trtol 7, before the sense
amplifier's resize and the new column-1 write select, and were not rerun.

The rows of the specification are listed below with their worst figure.

| row | limit | value | corner | source | run | status |
|-----|-------|-------|--------|--------|-----|--------|
| access_time | at most 5.0 ns | 1.965 ns | ss_cold | extracted cells | C10 | met |
| bitline_split | at least 120 mV | 451.7 mV | ss_cold, worst of 30 | extracted cells | C10 | met |
| sa_offset_sigma | at most 15 mV | 11.3 mV | tt, 30 samples | extracted cells | C10 | met |
| read_snm | at least 120 mV | 236.4 mV | sf_hot, worst of 30 | schematic (cell not drawn) | C10 | met |
| write_time | at most 1.0 ns | 0.293 ns | fs_cold | extracted cells | C10 | met |
| calibration_cycles | at most 16 | 7 | every corner | extracted cells | C10 | met |
| checkerboard | at least 32 words | 32 | every corner | extracted cells | C10 | met |
| fixed_code | at least 32 words | 32 | tt | extracted cells | C10 | met |
| read_energy | at most 4 pJ | 5.68 pJ | tt | extracted cells | C10 | missed, pending |
| model_agreement | at most 15% | 0.08% (model 1.352 ns, transistors 1.351 ns) | tt | model against extracted cells | C10 | met |
| logic_bench | 0 failures | 0 | none (Icarus) | logic with the model | C10 | met |
| logic_reset | 0 unknown outputs | 0 | none (Icarus) | logic | C10 | met |
| logic_setup_slack | at least 0 ns | 0.166 ns | slow sky130hd corner, 5% derate | routed controller | C10 | met |
| logic_hold_slack | at least 0 ns | 0.102 ns | fast sky130hd corner, 5% derate | routed controller | C10 | met |
| logic_route | 0 violations | 0 | | routed controller | C10 | met |
| standby_leakage (stretch) | at most 1 uA | 42.3 uA | ff_hot | extracted cells | C10 | missed, printed only |
| access_time_typical (stretch) | at most 3.5 ns | 1.353 ns | tt | extracted cells | C10 | met |

The project's own rows check that the calibration decided, that the
reference write took, and that each amplifier and the cell hold their
budgets. They are listed below.

| row | bound | value | corner | source | run | status |
|-----|-------|-------|--------|--------|-----|--------|
| calibration_search | the march's search saw a pass and a fail | 1 | every corner | extracted cells | C10 | met |
| column_search | the same, every sample | 1 in all 90 samples | tt, ss_cold, ff_hot | extracted cells | C10 | met |
| reference_write | reference cell below 0.2 vdd after its write | 1 | every corner | extracted cells | C10 | met |
| column_reference_write | the same, every sample | 1 in all 90 samples | tt, ss_cold, ff_hot | extracted cells | C10 | met |
| margin_threshold | 80 to 110 mV, nominal devices | 70.1 mV at ss_cold to 124.9 mV at ff_hot (93.6 at tt, 99.4 at sf_hot, 88.2 at fs_cold) | every corner | extracted cells | C10 | missed, pending |
| margin_sigma | at most 4 mV | 5.79 mV | tt, 30 samples | extracted cells | C10 | missed, pending |
| read_snm_sigma | at most 63 mV | 15.3 mV | sf_hot, 30 samples | schematic (cell not drawn) | C10 | met |
| model_split | the model's data split at its calibrated code at least 120 mV | 585.4 mV at code 4 (transistors 594.5 mV) | tt | model (transistors from extracted cells) | C10 | met |

The march gives the figures below at each corner (C10, extracted cells).

| figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|--------|----|---------|--------|--------|---------|
| cal_cycles | 7 | 7 | 7 | 7 | 7 |
| code | 4 | 4 | 4 | 4 | 4 |
| trials passed / failed | 2 / 1 | 2 / 1 | 2 / 1 | 2 / 1 | 2 / 1 |
| ref_written | 1 | 1 | 1 | 1 | 1 |
| words_ok (of 32) | 32 | 32 | 32 | 32 | 32 |
| unique_ok (of 6) | 6 | 6 | 6 | 6 | 6 |
| access_ns | 1.353 | 1.965 | 1.094 | 1.647 | 1.642 |
| write_ns | 0.216 | 0.284 | 0.196 | 0.264 | 0.293 |
| read_pj | 5.68 | 4.47 | 8.07 | 4.64 | 4.55 |
| standby_ua | 0.120 | 0.183 | 42.3 | 1.43 | 0.204 |

The standby figures below 1 uA come from integrating about 5 fC of supply
charge over the stopped-clock window, which lies below the solver's charge
tolerance, so they move by up to a third with the step and tolerance (R2)
and only their size is meaningful.

The column bench gives the splits below over 30 mismatch samples at the
calibrated code (C10, extracted cells). Every sample saw a passing and a
failing trial. Since the replica word-line gate was resized (design
failure 3.12), the data split sigma at ss_cold is 14.9 mV where it was 81.3
mV in the clean-clone run C5.

| figure | tt | ss_cold | ff_hot |
|--------|----|---------|--------|
| data split worst, mV | 520.4 | 451.7 | 480.6 |
| data split mean, mV | 602.0 | 498.1 | 567.4 |
| data split sigma, mV | 33.2 | 14.9 | 31.6 |
| reference split worst, mV | 442.0 | 402.2 | 400.7 |
| calibrated codes | 4 (30) | 4 (30) | 4 (30) |

The forced code sweep (K3) shows where the calibration crosses. At tt the
data split is 853, 608, 282, 56 and -1 mV at codes 3 to 7 (1, 2, 4, 8 and 16
replica cells), the reference split 827, 508, 225, 46 and -1 mV, and codes 0
to 5 pass the margin read. Every corner crosses between codes 5 and 6, code
7 fails the margin read at every corner, and code 0 gives at least 599 mV of
data split. The data split ratio across the crossing is 5.0 at tt, 26 at
ss_cold, 3.9 at ff_hot, 4.2 at sf_hot and 5.4 at fs_cold. The guard step
from code 5 to code 4 doubles the split with a ratio of 2.11 to 2.40 on the
data input, except at fs_cold, where it is 1.94 against at least 1.95
(listed). Code 7 gives no split at all (-0.8 to -1.7 mV), because the word
line closes before either bitline moves, so the record's own row of at least
0 mV misses there (listed). The sweep K2 on the tree before the replica
word-line gate was resized crossed between codes 6 and 7 at fs_cold.

With the crossing code's split trimmed by a kit MIM capacitor on RBL until
it just passes (G2), the margin amplifier's in-column threshold with nominal
devices is 111 mV at tt, 85 mV at ss_cold, 138 mV at ff_hot, 112 mV at
sf_hot and 96 mV at fs_cold, 8 to 18 mV above the offset bench's figures in
C9, and over 30 samples at tt it spans 98 to 126 mV with a sigma of 7.0 mV.
One guard step from that crossing gives 374 to 449 mV of data split with
nominal devices (ratio 2.51 to 4.07) and at least 312 mV over the 30
samples at tt.

At half the step cap, at reltol 2e-3 and without device bypass (R2), every
figure of the march, fixed and column benches at tt holds within 3.1%, with
equal codes and word counts, except the standby current at tt (0.12 uA),
which moves by 33%, 122% and 7% (listed). At reltol 2e-3 and a 500 ps step
cap the fixed bench reads all 32 words. The write-path bench (W1) writes in 0.20 ns at tt, 0.27 ns at
ss_cold, 0.17 ns at ff_hot, 0.24 ns at sf_hot and 0.28 ns at fs_cold, against
the write driver's budget of 0.5 ns at fs_cold.

The energy run (E2) gives 5.62 pJ at tt, by block group: amplifiers 1.48
(budget 0.2), SAE chain with replica column 1.06 (0.7), timing and clock
1.36 (1.1), bitlines and precharge 0.65 (0.5), output latches and pins 0.51
(0.5), word lines and decode 0.42 (0.4), registers 0.15 (0.2). The causes
are given in `doc/failures.rst`, section 3.8.

The recorded runs gave the following. With two data bits swapped (B1), the
march reads 27 of 32 checkerboard words and 1 of 6 distinct words. After a
1 us supply ramp with no initial conditions (P1), both samples calibrate to
code 4 in 7 cycles with one failing trial and read back all 6 distinct
words. With reset 1.0, 0.5 and 0 ns before a write edge (N1), the macro
recalibrates to code 4, keeps the 31 other words and reads back all 32 after
rewriting them. At the corner crossings (X1) every block row is met except
the sense-enable delay (316 ps at ss, -40 C, 1.62 V) and the margin
threshold (75 to 123 mV), and the offset search window gives no figure at
the slow crossings. The rerun X2 on the current tree gives the same misses:
316 ps of sense-enable delay at ss, -40 C, 1.62 V, a margin threshold of
70.6 to 123.5 mV, and no offset figure at the three slow-NMOS crossings.

The input register's setup time is 0.082 to 0.149 ns for rising data and
0.091 to 0.228 ns for falling data over the five corners, and its hold time
is negative at every corner, at most -0.025 ns (H1, schematic). Over supply
and temperature at the tt process the short read's access time spans 1.098
ns (1.98 V, -40 C) to 1.685 ns (1.62 V, 125 C), at code 4 everywhere (A1).

The model calibrates to code 4 in 998 of 1000 draws at tt and in all 1000
at ss_cold, ff_hot and sf_hot, and to code 5 in all 1000 at fs_cold, where
the transistors keep code 4 (listed). No draw leaves less than 120 mV of
data split or reads a word wrong (M1). Calibrated at one end of supply and
temperature and run at the other, it keeps at least 258 mV of split (D1).

Four planted faults are `[[fault]]` entries, each a patch in
`tests/patches/` applied to a copy. The table gives what each one breaks and
the check that catches it in C10.

| fault | slip | caught by |
|-------|------|-----------|
| layout_unmirrored | the sense amplifier's latch PMOS row drawn as a copy instead of a mirror | LVS of `sense_amp` |
| bitcell_widths_swapped | pull-down and access widths of the bitcell swapped | `read_snm` (4.0 mV worst of 30) |
| margin_skew_reversed | the margin amplifier's low-threshold input on the wrong side; every trial passes and the guard keeps code 6 | `model_split` (78.8 mV, transistors 53.5 mV, both at code 6) |
| guard_wrong_way | the controller's guard step taken as code + 1 | `logic_bench` (13 failures) |

The drawn cells and their own rows are listed below (C10, extracted).

| cell | size | DRC | LVS | row | value |
|------|------|-----|-----|-----|-------|
| precharge | 11.6 um^2 | clean | match | restore within 2.0 ns | 0.83 ns at tt, 1.23 ns at ss_cold, met |
| replica_column | 239 um^2 | clean | match | trip 30 to 400 ps | 39.9 ps at ff_hot to 104.1 ps at ss_cold, met |
| sae_gen | 151 um^2 | clean | match | trip to SAE at most 250 ps | 214.9 ps at tt, 314.1 ps at ss_cold, 257.9 ps at fs_cold, missed, pending |
| sense_amp | 7.19 x 14.9 um (107.1 um^2) | clean | match | 120 mV resolve at most 100 ps at tt | 232.7 ps at tt (201.4 to 308.4 ps over the corners), missed, pending |

![sense amplifier](doc/images/sense_amp.png)

Run times of C10 are listed below. Device bypass (R2) brought the march at
tt from about 23 to 17 CPU minutes, which still misses its run budget of 13
minutes on one core (listed). In C10 the machine also ran the draws of
`make model-codes` for its first 11 minutes, and the whole of `.ci/run`
misses its 30-minute aim (listed).

| bench | corners and samples | wall time per run | budget per run |
|-------|---------------------|-------------------|----------------|
| march | 5 corners, sharing eight cores with the column and offset runs | 23 to 26 minutes (C8, alone: 16.3 to 18.6) | 13 minutes on one core |
| fixed | tt | 16 minutes (C8: 13.8) | 60-minute time-out |
| column | 3 corners x 30 samples | 38 to 75 s (C8) | 15-minute time-out |
| sa_offset | the margin amplifier at 5 corners and over 30 samples at tt, the data amplifier over 30 samples at tt | 26 to 70 s (C8) | 6-minute time-out |
| model | tt: block decks, model and the short transistor read | 9 minutes (5.4 alone) | 16-minute time-out |
| flow | once | about 1.3 minutes | 5-minute time-out |
| logic | once | 2 s | 2-minute time-out |
| sram32x8 sign-off | whole, with its three planted faults (7.9 minutes) | 61.4 minutes | about 30 minutes for all of `.ci/run` |
| `make test` | build, unit tests and five configurations | 64.3 minutes | |

Counted from the schematic netlists by `make devices`, the macro holds 2844
transistors, 2724 in `sram_core` and 120 in the controller's kit output
buffers, under the limit of 3000.

## 3 Sign-off

The project needs `signoff`, the sign-off tool installed on the build
machines (`signoff help`). It judges every figure of the benches against the
locked limits in `signoff/sram32x8.limits.toml`. Only a run whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the list `signoff/pending`, each row with its reason.

## 4 Pins

The pins are listed below. Inputs are sampled at the rising edge of `clk`.

| pin      | direction | width | function |
|----------|-----------|-------|----------|
| clk      | in        | 1     | 100 MHz clock, 50% duty |
| addr     | in        | 5     | word address, with addr[0] selecting the column of the 2:1 mux and addr[4:1] the row |
| din      | in        | 8     | write data |
| we       | in        | 1     | high writes din to addr, low reads addr |
| reset    | in        | 1     | high restarts calibration, asserted asynchronously and released inside on a falling edge |
| dout     | out       | 8     | last word read, held through writes and undefined until the first read after cal_done |
| cal_done | out       | 1     | high once the code is calibrated (earlier accesses are ignored) |
| vdd, vss | supply    |       | 1.62 to 1.98 V, -40 to 125 C |

## 5 Build and test

The make targets are listed below. The recorded runs are kept outside CI,
and each writes its printed result to `records/`, failures too.

| command | what it does |
|---------|--------------|
| `make` | compiles `sram_cal`, types out the generated netlists and stimulus, draws the four drawn cells, and runs the march bench at tt with `signoff sim` |
| `make test` | the build, the unit tests of the project's measurement scripts, then `signoff run` whole on each configuration in `signoff/`, printing each one's wall time |
| `make column-codes` | split on data and reference inputs, margin result and bitline swing at every forced code and corner, with the ratio between adjacent codes (`records/column_codes.txt`) |
| `make energy-groups` | read energy of each block group at tt beside its budget (`records/energy_groups.txt`) |
| `make corner-crossings` | each block's shortest bench at the crossings of the ranges (`records/corner_crossings.txt`) |
| `make reset-near-edge` | reset 1.0, 0.5 and 0 ns before a write edge, recalibration, then all 32 words (`records/reset_near_edge.txt`) |
| `make power-up` | supply ramp of 1 us with no initial conditions, two mismatch samples (`records/power_up.txt`) |
| `make bit-swap` | the march on a copy with two data bits swapped between controller and core (`records/bit_swap.txt`) |
| `make bench-accuracy` | march, fixed and column at tt at half the step cap and at reltol 2e-3, beside the base run (`records/accuracy.txt`), or one variant with `ONLY=variant` |
| `make guard-directed` | crossing trimmed onto the margin threshold, then one guard step, at five corners and over 30 samples at tt (`records/guard_directed.txt`) |
| `make write-path` | word-line rise to cell flip of one column at five corners (`records/write_path.txt`) |
| `make setup-hold` | setup and hold of an input register against the clock pin at five corners (`records/setup_hold.txt`) |
| `make access-sweep` | the short read at the tt process over supply and temperature (`records/access_sweep.txt`) |
| `make snm-curves` | read butterflies of the bitcell at five corners, into `build/records/snm_curves.txt` (sweep output, not committed) |
| `make model-codes` | calibrated codes of the model over 1000 mismatch draws a corner (`records/model_codes.txt`) |
| `make model-drift` | the model calibrated at one end of supply and temperature and run at the other (`records/model_drift.txt`) |
| `make plots` | the datasheet's curves from the committed records and the butterfly curves of `make snm-curves`, and the drawn cells' pictures, in `doc/images/` (needs matplotlib and the klayout module) |
| `make logic` | the controller's logic bench around the model and its reset test, in Icarus |
| `make logic-cases` | the logic bench's parameter files, from the model's nominal values |
| `make flow` | `sram_cal` through the stock OpenROAD flow on sky130hd, then slow and fast timing after route |
| `make devices` | transistors of `sram_core` and `sram32x8` counted from the schematic netlists |
| `.ci/run` | installs what the build uses, runs `make test` and prints `signoff/pending` |

The controller is `rtl/sram_cal.sv`. Its self-checking logic bench and
reset test are in `benches/logic/`, and `flow/run.sh` takes it through the
stock OpenROAD flow with the settings in `flow/`. The flow's own `make lvs`
fails as installed, so the routed controller has no LVS. The real-number
model is `model/sram32x8_model.sv`, and the model bench in `benches/model/`
runs its block decks, the model and a short transistor read of the macro.

Circuits are in `spice/` (one leaf subcircuit a file) and `spice/levels/`
(bit slice, reference slice, array, column, core and macro). The array, the
column and the core are typed out by the scripts beside them. The drawn
cells come from `layout/cells.py` (gdstk) into `build/layout/`, and
`layout/plot_cell.py` draws their pictures in `doc/images/` with the klayout
module. Benches are plain ngspice decks in `benches/`, with Python scripts
that read their raw files and print the figures. `doc/design_review.rst`
holds the review findings and `doc/failures.rst` the design failures met
while building.
