* ============================================================================
* precharge.spice : bitline precharge and equalizer
* ============================================================================

.subckt precharge bl blb pch_b vdd vss

* pch_b charge, every cycle
*   2 pull-ups of 0.8 um and the 0.6 um equalizer, about 4.0 fF of gate a
*   pair, 72 fF for 18 pairs, 0.23 pJ at 1.8 V (0.30 pJ at the earlier
*   1.0 and 0.84 um)

* pull-ups
* A written pair is the slowest case, and 0.8 um brings it back to within
* 50 mV of vdd in 1.66 ns at ss_cold. Reads now swing the pair far less.
xup_bl  bl  pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.8  l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xup_blb blb pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.8  l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18

* equalizer
* shares the pair's charge first, so each pull-up lifts only half the swing
xeq     bl  pch_b blb vdd sky130_fd_pr__pfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

.ends precharge
