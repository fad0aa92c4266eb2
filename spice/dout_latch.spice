* ============================================================================
* dout_latch.spice : set/reset output latch and pin driver
* ============================================================================

* s and r come from one amplifier, which never raises both.

.subckt dout_latch s r q vdd vss

* set and reset
* s pulls n low directly and r pulls it high through rb, each a single
* device against the keeper, so both edges reach q in two or three stages.
xset   n   s   vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xrst   n   rb  vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
xrb_p  rb  r   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrb_n  rb  r   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* keeper
* long and narrow, so set and reset overpower it at every corner
xkp    n   q   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
xkn    n   q   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42

* pin driver
* 2.0/1.0 um drives 20 fF about 110 ps after s and 145 ps after r at tt
xpq    q   n   vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
xnq    q   n   vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

.ends dout_latch
