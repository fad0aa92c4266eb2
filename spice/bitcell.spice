* ============================================================================
* bitcell.spice : 6T storage cell of the data array
* ============================================================================

* The q and qb diffusions are shared by the access and pull-down devices of
* each side, so those junctions carry the shared-stack area and perimeter.

.subckt bitcell bl blb wl q qb vdd vss

* pull-up
* L=0.3 cuts the off-state leakage at ff_hot from 15 nA to 0.1 nA and keeps
* the pull-up weak enough to lose a write at fs_cold.
xpu_q  q  qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_qb qb q  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down
* twice the access width for read margin, and off minimum size for matching
xpd_q  q  qb vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.174  as=0.348  pd=1.49 ps=2.98
xpd_qb qb q  vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.174  as=0.348  pd=1.49 ps=2.98

* access
* 1.4 times minimum width to narrow the read margin spread
xpg_q  bl  wl q  vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.087  pd=1.78 ps=0.89
xpg_qb blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.087  pd=1.78 ps=0.89

.ends bitcell
