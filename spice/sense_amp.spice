* ============================================================================
* sense_amp.spice : gate-input latch sense amplifier
* ============================================================================

* out high means sbl was above sblb (a stored 1). Both outputs stay low
* while sae is low, in write cycles too.

.subckt sense_amp sbl sblb sae out outb vdd vss

* input pair
* L=0.5 keeps the pair's own share of the offset near 5 mV. Each device is
* drawn as two 1.5 um fingers.
xin_a  da   sbl   tail vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.5  ad=0.870  as=0.870  pd=6.58 ps=6.58
xin_b  db   sblb  tail vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.5  ad=0.870  as=0.870  pd=6.58 ps=6.58

* dummy gates
* They bring each input up to margin_sa's input while the bitlines split
* (4.6 fF each with sae low, the tail floating).
* Source and drain sit on vss, because on the tail they would kick the
* inputs down as it falls.
xdm_a  vss  sbl   vss  vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.3  ad=0.145  as=0.145  pd=1.58 ps=1.58
xdm_b  vss  sblb  vss  vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.3  ad=0.145  as=0.145  pd=1.58 ps=1.58

* latch
* The N pair's mismatch reaches the input almost undivided (0.9 of a gate
* offset), because the input pair has little time to build a split on da
* and db before the latch turns on. Its area is sized for the offset for
* that reason. The P pair's share is below 0.03 and stays small.
xln_a  a    ab    da   vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.3  ad=0.870  as=0.870  pd=6.58 ps=6.58
xln_b  ab   a     db   vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.3  ad=0.870  as=0.870  pd=6.58 ps=6.58
xlp_a  a    ab    vdd  vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.18 ad=0.435  as=0.435  pd=3.58 ps=3.58
xlp_b  ab   a     vdd  vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.18 ad=0.435  as=0.435  pd=3.58 ps=3.58

* precharge of latch and internal nodes
* minimum size, to keep the load on sae small
xpc_a  a    sae   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc_b  ab   sae   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc_da da   sae   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc_db db   sae   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail
* xon stands where margin_sa has its cal gate, so both amplifiers fire
* alike. Gate width on sae is 2.5 um of xen plus 4 x 0.42 um of precharge.
xon    tail vdd   mid  vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.870  as=0.435  pd=6.58 ps=3.29
xen    mid  sae   vss  vss sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.363  as=0.725  pd=2.79 ps=5.58

* outputs
* the rising edge sets dout_latch, so the pull-up is the wider device
xo_p   out  a     vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.290  as=0.290  pd=2.58 ps=2.58
xo_n   out  a     vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xob_p  outb ab    vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.290  as=0.290  pd=2.58 ps=2.58
xob_n  outb ab    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sense_amp
