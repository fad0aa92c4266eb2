* ============================================================================
* precharge.spice : bitline precharge and equalizer
* ============================================================================

.subckt precharge bl blb pch_b vdd vss

* pull-ups
* 1.0 um brings a written bitline and the amplifier behind the mux back to
* within 50 mV of vdd in about 1 ns at ss_cold, half the allowed time.
xup_bl  bl  pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xup_blb blb pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* equalizer
* shares the pair's charge first, so each pull-up lifts only half the swing
xeq     bl  pch_b blb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends precharge
