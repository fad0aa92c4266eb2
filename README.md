# compacttimedsram

`sram32x8` is a 32-word by 8-bit single-port SRAM macro for the register and
scratchpad banks of a small processor core, on the SkyWater sky130A PDK with
1.8 V devices. Every rising clock edge starts one access. A read fires its
sense amplifiers from a replica bitline, and the number of replica cells
that discharge that bitline is a 3-bit code which the macro calibrates by
itself after every reset, with a margin sense amplifier reading a known
value from a reference column.

`sram_core` is hand-written SPICE and holds every analog block and its
timing. `sram_cal` is synthesisable SystemVerilog that holds the reset
synchroniser, the calibration sequencer and the input multiplexer. In the
transistor benches it runs in Icarus through ngspice's d_cosim.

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
 |  input_reg x19, clock_gate x2 --> timing_ctl --> pch_b wl_en     |
 |  row_decoder --> wl_driver x16 --> WL[15:0] (behind sae_copy)    |
 |  wl_driver --> RWL --> replica_column --> RBL --> sae_gen --> SAE |
 |  array 16 x 16 bitcell | reference column (ref_cell, tied_cell)  |
 |  read_sel --> bit_slice x8: precharge, col_mux, write_driver,    |
 |                sense_amp, dout_latch --> dout[7:0]               |
 |  ref_slice: precharge, col_mux, write_driver, margin_sa --> ok   |
 +------------------------------------------------------------------+
```

## 2 Results

Every row below comes from the clean-clone run C18, `CI=true HOME= bash
.ci/run` in a fresh clone of commit afb221e on 2026-12-26, which ended with
exit 0 after 50.0 minutes on 8 cores and gave the same figures as C17
(40.0 minutes), C16 (34.0 minutes) and C13 (commit 863253d, 27.2
minutes). Its sign-off verdicts were PASS for
`precharge` and `replica_column` and OPEN for `sae_gen`, `sense_amp` and
`sram32x8`, whose failed rows are all on `signoff/pending`. The four planted
faults were caught. In the source column, "extracted" means a bench of the
whole core or column in which the four drawn cells (`precharge`,
`replica_column`, `sae_gen` and `sense_amp`) are simulated from their
extracted layouts, capacitance only, and every other block from its
schematic with estimated wire loads.

The calibrated code is 3 at tt, ff_hot and fs_cold and 2 at ss_cold and
sf_hot in the march, and varies from 0 to 4 between the column's mismatch
samples.

| row | limit | worst figure | corner | source | status | run |
|-----|-------|--------------|--------|--------|--------|-----|
| access_time | at most 5.0 ns | 2.213 ns | ss_cold | extracted | met | C18 |
| bitline_split | at least 120 mV, every sample | 146.0 mV | ss_cold, 30 samples | extracted | met | C18 |
| sa_offset_sigma | at most 15 mV | 11.6 mV | tt, 30 samples | extracted | met | C18 |
| read_snm | at least 120 mV, every sample | 236.4 mV | sf_hot, 30 samples | schematic | met | C18 |
| write_time | at most 1.0 ns | 0.209 ns | ss_cold | extracted | met | C18 |
| calibration_cycles | at most 16 | 7 rising edges before cal_done rises | every corner, with reset released while clk is low as in every bench; the count depends on the clock phase of the release | extracted | met | C18 |
| checkerboard | 32 words | 32 | every corner | extracted | met | C18 |
| fixed_code | 32 words | 32 | tt | extracted | met | C18 |
| read_energy | at most 4 pJ | 4.47 pJ | tt | extracted | missed, pending | C18 |
| model_agreement | at most 15% | 1.16% | tt | model against extracted | met | C18 |
| logic_bench | 0 failures | 0 | none (Icarus) | logic with the model | met | C18 |
| logic_reset | 0 unknown outputs | 0 | none (Icarus) | logic | met | C18 |
| logic_setup_slack | at least 0 ns | 0.166 ns | slow sky130hd, 5% derate | routed controller | met | C18 |
| logic_hold_slack | at least 0 ns | 0.102 ns | fast sky130hd, 5% derate | routed controller | met | C18 |
| logic_route | 0 violations | 0 | | routed controller | met | C18 |
| standby_leakage (stretch) | at most 1 uA | 41.2 uA | ff_hot | extracted | missed, printed only | C18 |
| access_time_typical (stretch) | at most 3.5 ns | 1.479 ns | tt | extracted | met | C18 |
| CI time (aim) | 30 minutes on 8 cores | 50.0 minutes | | `.ci/run` | missed, pending | C18 (40.0 in C17, 34.0 in C16 and 27.2 in C13 on the same benches) |
| model_split (own) | at least 120 mV | 240.4 mV at code 3 | tt | model | met | C18 |
| bitline_hold (own) | at most 150 mV, every sample | 106.0 mV | ff_hot, 30 samples | extracted | met | C18 |
| calibration_search, column_search (own) | a pass and a fail in every search | 1 | every corner, 90 samples | extracted | met | C18 |
| margin_threshold (own) | 80 to 110 mV | 48.9 to 73.6 mV | every corner | extracted | missed, pending | C18 |
| margin_sigma (own) | at most 4 mV | 7.09 mV | tt, 30 samples | extracted | missed, pending | C18 |
| sense_enable_delay of `sae_gen` (own) | at most 250 ps | 359.8 ps | ss_cold | extracted | missed, pending | C18 |
| resolve_time of `sense_amp` (own) | at most 100 ps | 266.5 ps | tt | extracted | missed, pending | C18 |
| restore_time of `precharge` (own) | at most 2 ns | 1.656 ns | ss_cold | extracted | met | C18 |
| trip_time of `replica_column` (own) | 30 to 400 ps | 34.6 to 94.1 ps | every corner | extracted | met | C18 |

The datasheet, `doc/datasheet.rst`, gives every figure by corner with its
curves, the read energy by block group, the calibrated-code distribution of
the model and the runs that made them. The recorded runs outside CI write
their printed results to `records/`, failures too.

## 3 Use

| command | what it does |
|---------|--------------|
| `make` | builds the controller, the generated netlists and the drawn cells, then runs the march at tt (`CORNER=ss_cold` for another corner) and prints its figures and every missed row |
| `make test` | the build, then the unit tests beside `signoff run` on every configuration in `signoff/`; this is CI |
| `.ci/run` | installs what the build uses, runs `make test`, prints `signoff/pending` and its own wall time |

The project needs `signoff`, the sign-off tool installed on the build
machines (`signoff help`). It judges every bench figure against the locked
limits in `signoff/sram32x8.limits.toml`. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the list `signoff/pending`, each row with its reason, and the macro is
not signed off. `make` ends with 0 whenever the march ran, even with rows
missed, and leaves the verdict to `make test`.

The recorded runs are make targets whose output goes to `records/`:
`column-codes`, `energy-groups`, `model-codes`, `model-drift`,
`bench-accuracy`, `reset-near-edge`, `power-up`, `input-load`,
`corner-crossings`, `guard-directed`, `write-path`, `setup-hold`,
`access-sweep` and `bit-swap`. The datasheet's section 11 says what each
one runs.

## 4 Pins

Inputs are sampled at the rising edge of `clk`.

| pin      | direction | width | function |
|----------|-----------|-------|----------|
| clk      | in        | 1     | 100 MHz clock, 50% duty |
| addr     | in        | 5     | word address, with addr[0] selecting the column of the 2:1 mux and addr[4:1] the row |
| din      | in        | 8     | write data |
| we       | in        | 1     | high writes din to addr, low reads addr |
| reset    | in        | 1     | high restarts calibration, asserted asynchronously and released inside on a falling edge. Reset must be held high while the supply ramps, because the controller has no power-on reset; until the first reset, cal_done and the code are undefined |
| dout     | out       | 8     | last word read, held through writes and undefined until the first read after cal_done |
| cal_done | out       | 1     | high once the code is calibrated; earlier accesses are ignored, and the first access is taken at the first rising edge at which cal_done is high |
| vdd, vss | supply    |       | 1.62 to 1.98 V, -40 to 125 C |

## 5 Sources

Circuits are in `spice/` (one leaf subcircuit a file) and `spice/levels/`
(bit slice, reference slice, array, column, core, macro and the core's
front end for the model's block deck). The array, the column, the core and
the front end are typed out by the scripts beside them. The four drawn
cells come from `layout/cells.py` (gdstk). Benches are plain ngspice decks
in `benches/`, with Python scripts that read their raw files. The
controller is `rtl/sram_cal.sv`, its logic bench is in `benches/logic/`, and
`flow/run.sh` takes it through the stock OpenROAD flow. The flow's own
`make lvs` fails as installed, so the routed controller has no LVS. The
real-number model is `model/sram32x8_model.sv`, and its benches in
`benches/model/` run the block decks, the model and a short transistor read
of the macro. `doc/design_review.rst` holds the review findings and
`doc/failures.rst` the design failures met while building.
