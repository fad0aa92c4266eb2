* ============================================================================
* col_mux.spice : 2:1 read and write column select
* ============================================================================

.subckt col_mux bl0 blb0 bl1 blb1 sbl sblb wbl wblb rsel0_b rsel1_b wsel0 wsel1 vdd vss

* read pass
* The select now rises and falls on every read (closed at sae), so its
* gate load is paid each time. 16 gates of 1.0/0.15 um at about 1.8 fF
* each, 3 fF of read_sel drain and 5 fF of wire give 37 fF on rsel0_b or
* rsel1_b, 0.12 pJ a read at 1.8 V. The amplifier input then trails the
* bitline by about 0.2 V at sae at tt, and the reference input trails its
* own by about 0.1 V, so the calibration sees the lag on both.
xr_bl0  sbl  rsel0_b bl0  vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xr_blb0 sblb rsel0_b blb0 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xr_bl1  sbl  rsel1_b bl1  vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xr_blb1 sblb rsel1_b blb1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* write pass
* 1.0 um in series with write_driver flips a cell about 0.27 ns after the
* word line at fs_cold. The select must be up before we_en rises.
xw_bl0  bl0  wsel0 wbl  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xw_blb0 blb0 wsel0 wblb vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xw_bl1  bl1  wsel1 wbl  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xw_blb1 blb1 wsel1 wblb vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

.ends col_mux
