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
multiplexer; in transistor benches it runs in Icarus through ngspice's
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

RESULTS_TABLE

## 3 Sign-off

The project needs `signoff`, the sign-off tool installed on the build
machines (`signoff help`). It judges every figure of the benches against the
locked limits in `signoff/sram32x8.limits.toml`. Only a run whose last line
is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is on the list `signoff/pending`, each row with its reason.

## 4 Pins

The pins are listed below. Inputs are sampled at the rising edge of `clk`.

| pin      | direction | width | function |
|----------|-----------|-------|----------|
| clk      | in        | 1     | 100 MHz clock, 50% duty |
| addr     | in        | 5     | word address; addr[0] selects the column of the 2:1 mux, addr[4:1] the row |
| din      | in        | 8     | write data |
| we       | in        | 1     | high writes din to addr, low reads addr |
| reset    | in        | 1     | high restarts calibration; asserted asynchronously, released on a falling edge inside |
| dout     | out       | 8     | last word read; holds through writes; undefined until the first read after cal_done |
| cal_done | out       | 1     | high once the code is calibrated; accesses before that are ignored |
| vdd, vss | supply    |       | 1.62 to 1.98 V, -40 to 125 C |

## 5 Build and test

| command | what it does |
|---------|--------------|
| `make` | compiles `sram_cal`, types out the generated netlists and stimulus, and runs the march bench at tt with `signoff sim` |
| `make test` | the build, the unit tests of the project's measurement scripts, then `signoff run` whole on each configuration in `signoff/`, printing each one's wall time |
| `make column-codes` | the recorded sweep of the column at every forced code (outside CI) |
| `.ci/run` | installs what the build uses, runs `make test` and prints `signoff/pending` |

Circuits are in `spice/` (one leaf subcircuit a file) and `spice/levels/`
(bit slice, reference slice, array, column, core and macro; the array, the
column and the core are typed out by the scripts beside them). Benches are
plain ngspice decks in `benches/`, with Python scripts that read their raw
files and print the figures. `doc/design_review.rst` holds the review
findings and `doc/failures.rst` the design failures met while building.
