* ============================================================================
* dout_latch.spice : set/reset output latch and pin driver
* ============================================================================

.subckt dout_latch s r q vdd vss

* set side: m = nor(s, k)
xps1  p1  s   vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.290 as=0.145 pd=2.58 ps=1.29
xps2  m   k   p1  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.145 as=0.290 pd=1.29 ps=2.58
xns1  m   s   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xns2  m   k   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset side: k = nor(r, m)
xpr1  p2  r   vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.290 as=0.145 pd=2.58 ps=1.29
xpr2  k   m   p2  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.145 as=0.290 pd=1.29 ps=2.58
xnr1  k   r   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr2  k   m   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pin driver
xpq   q   m   vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
xnq   q   m   vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

.ends dout_latch
