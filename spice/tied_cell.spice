* ============================================================================
* tied_cell.spice : reference column filler cell holding a fixed 1
* ============================================================================

* The bitcell's six devices with their gates tied to the supplies instead of
* cross-coupled, so q is always 1 and the bitlines, word line and supplies
* see the same devices, junctions and read current as a bitcell storing 1.

.subckt tied_cell bl blb wl vdd vss

* pull-up
* same as bitcell, q side on and qb side off
xpu_q  q  vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_qb qb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down
* same as bitcell, q side off and qb side on
xpd_q  q  vss vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.174  as=0.348  pd=1.49 ps=2.98
xpd_qb qb vdd vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.174  as=0.348  pd=1.49 ps=2.98

* access
* same as bitcell
xpg_q  bl  wl q  vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.087  pd=1.78 ps=0.89
xpg_qb blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.087  pd=1.78 ps=0.89

.ends tied_cell
