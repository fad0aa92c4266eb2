* ============================================================================
* write_driver.spice : data-selected bitline pull-down
* ============================================================================

.subckt write_driver d db en wbl wblb vdd vss

* data pull-downs
xpd_bl  wbl  db tail vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.580 as=0.290 pd=4.58 ps=2.29
xpd_blb wblb d  tail vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.580 as=0.290 pd=4.58 ps=2.29

* enable
xen     tail en vss  vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.435 as=0.870 pd=3.29 ps=6.58

.ends write_driver
