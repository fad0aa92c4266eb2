* ============================================================================
* write_driver.spice : data-selected bitline pull-down
* ============================================================================

.subckt write_driver d db en wbl wblb vdd vss

* data pull-downs
* Only one side conducts, so both share the enable device. The enable leads
* the word line by only about 0.1 ns, so most of the pull happens after it:
* at fs_cold the driven bitline passes 0.1 vdd about 0.23 ns after the word
* line crosses vdd/2.
xpd_bl  wbl  db  tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.218 pd=3.58 ps=1.79
xpd_blb wblb d   tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.218 pd=3.58 ps=1.79

* enable
xen     tail en  vss  vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.290 as=0.580 pd=2.29 ps=4.58

.ends write_driver
