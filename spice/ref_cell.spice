* ============================================================================
* ref_cell.spice : reference cell with weakened access devices
* ============================================================================

* The q and qb diffusions are shared by the access and pull-down devices of
* each side, so those junctions carry the shared-stack area and perimeter.

.subckt ref_cell bl blb wl q qb vdd vss

* pull-up
* same as bitcell
xpu_q  q  qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_qb qb q  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down
* same as bitcell
xpd_q  q  qb vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.174  as=0.348  pd=1.49 ps=2.98
xpd_qb qb q  vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.174  as=0.348  pd=1.49 ps=2.98

* access
* Narrower and longer than the bitcell's for 0.78 to 0.82 of its read current.
* The longer channel alone lowers the ratio at hot corners and the narrower
* width alone lowers it at cold ones, so the two are combined.
xpg_q  bl  wl q  vss sky130_fd_pr__nfet_01v8 w=0.51 l=0.2  ad=0.1479 as=0.074  pd=1.6   ps=0.8
xpg_qb blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.51 l=0.2  ad=0.1479 as=0.074  pd=1.6   ps=0.8

.ends ref_cell
