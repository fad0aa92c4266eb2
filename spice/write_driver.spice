* ============================================================================
* write_driver.spice : data-selected bitline pull-down
* ============================================================================

.subckt write_driver d db en wbl wblb vdd vss

* data pull-downs
* Only one side conducts, so both share the enable device. 1.5 um each
* with 2.0 um below pulls a bitline through the mux to about 25 mV before
* the word line rises at fs_cold.
xpd_bl  wbl  db  tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.218 pd=3.58 ps=1.79
xpd_blb wblb d   tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.218 pd=3.58 ps=1.79

* enable
xen     tail en  vss  vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.290 as=0.580 pd=2.29 ps=4.58

.ends write_driver
