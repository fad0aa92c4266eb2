* ============================================================================
* wl_driver.spice : gated word-line driver
* ============================================================================

* The trip cut reaches the driver through enb, which timing_ctl raises on
* cut_b, so no device in the driver sits on a cut line.

.subckt wl_driver rowb enb wl vdd vss

* nor of row select and enable
* Series P at 2.2 um for the enable rise. enb arrives last, so its device
* sits next to the output. Its N ends the word line in a cut.
xnr_pr nrp rowb  vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.319 as=0.638 pd=2.49  ps=4.98
xnr_pe nr  enb   nrp vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.319 pd=4.98  ps=2.49
xnr_nr nr  rowb  vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89  ps=1.78
xnr_ne nr  enb   vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.145 as=0.29  pd=1.29  ps=2.58

* output gate
* 2 um N for the word-line rise, 3.5 um P for the cut
xgt_n  wlb nr    vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xgt_p  wlb nr    vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58  ps=7.58

* output
* P for the word-line rise into 34 access gates and the strap, N for the cut
xdr_n  wl  wlb   vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xdr_p  wl  wlb   vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58

.ends wl_driver
