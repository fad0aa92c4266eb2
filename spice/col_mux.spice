* ============================================================================
* col_mux.spice : 2:1 read and write column select
* ============================================================================

.subckt col_mux bl0 blb0 bl1 blb1 sbl sblb wbl wblb rsel0_b rsel1_b wsel0 wsel1 vdd vss

* read pass
* 1.0 um charges the 24 fF amplifier input in under 0.1 ns, short against
* the bitline split time, while adding little junction to the bitline.
xr_bl0  sbl  rsel0_b bl0  vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
xr_blb0 sblb rsel0_b blb0 vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
xr_bl1  sbl  rsel1_b bl1  vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
xr_blb1 sblb rsel1_b blb1 vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58

* write pass
* 1.0 um in series with write_driver flips a cell about 0.27 ns after the
* word line at fs_cold. The select must be up before we_en rises.
xw_bl0  bl0  wsel0 wbl  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xw_blb0 blb0 wsel0 wblb vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xw_bl1  bl1  wsel1 wbl  vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xw_blb1 blb1 wsel1 wblb vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

.ends col_mux
