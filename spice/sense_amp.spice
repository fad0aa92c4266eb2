* ============================================================================
* sense_amp.spice : gate-input latch sense amplifier
* ============================================================================

* out high means sbl was above sblb (a stored 1). Both outputs stay low
* while sae is low, in write cycles too.

.subckt sense_amp sbl sblb sae out outb vdd vss

* Charge a read at tt, vdd 1.8 V, hand count before extraction
*   falling latch node   9.5 fF  latch gates 5.6, output gates 1.1, drains 0.8, wire 2   31 fJ
*   other latch node     9.5 fF  dips about 0.4 V before it recovers                      7 fJ
*   da and db            2 x 1.8 fF  both fall to vss                                    12 fJ
*   tail and mid         3.5 fF  about 1.1 V, from vdd less a threshold                   7 fJ
*   rising output        3 fF    drains, dout_latch input, wire                           10 fJ
* about 67 fJ (80 fJ with the 2.5 um latch NMOS and 1.0 um latch PMOS), and
* the drawn wiring adds to it. sae's own gates are counted with the
* sense-enable driver.

* input pair
* 1.0 um^2 a device keeps the pair's own share of the offset near 6 mV.
* Each device is drawn as two 1.0 um fingers.
xin_a  da   sbl   tail vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.5  ad=0.580  as=0.580  pd=4.58 ps=4.58
xin_b  db   sblb  tail vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.5  ad=0.580  as=0.580  pd=4.58 ps=4.58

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
* that reason. At 0.51 um^2 a device the drawn cell gave 12.1 mV of sigma
* over 29 of 30 samples at tt (limit 15), the 30th outside the trim range.
* The P pair's share is below 0.03, so it is at two minimum fingers.
xln_a  a    ab    da   vss sky130_fd_pr__nfet_01v8 w=1.7  l=0.3  ad=0.493  as=0.493  pd=3.98 ps=3.98
xln_b  ab   a     db   vss sky130_fd_pr__nfet_01v8 w=1.7  l=0.3  ad=0.493  as=0.493  pd=3.98 ps=3.98
xlp_a  a    ab    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlp_b  ab   a     vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* precharge of latch and internal nodes
* minimum size, to keep the load on sae small
xpc_a  a    sae   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc_b  ab   sae   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc_da da   sae   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc_db db   sae   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail
* xon stands where margin_sa has its cal gate, so both amplifiers fire
* alike. Gate width on sae is 2.0 um of xen plus 4 x 0.42 um of precharge.
xon    tail vdd   mid  vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.580  as=0.290  pd=4.58 ps=2.29
xen    mid  sae   vss  vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.290  as=0.580  pd=2.29 ps=4.58

* outputs
* minimum size, since every gate on a and ab adds to the swinging charge
xo_p   out  a     vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo_n   out  a     vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xob_p  outb ab    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xob_n  outb ab    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sense_amp
