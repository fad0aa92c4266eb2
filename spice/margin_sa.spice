* ============================================================================
* margin_sa.spice : skewed gate-input latch for calibration reads
* ============================================================================

* outb high means sbl was below sblb by more than the built-in threshold,
* which is how the known 0 of the reference cell reads. Both outputs stay low
* while sae is low, and the latch never fires while cal is low.

.subckt margin_sa sbl sblb sae cal out outb vdd vss

* input pair
* Four times sense_amp's gate area. Three quarters of the sbl side is a
* low-threshold device, so the amplifier reads 1 unless sbl is about 95 mV
* below sblb. A threshold step holds the offset over the corners better than
* a size skew, which follows the overdrive and is undone by kickback. All
* low-threshold gives about 140 mV.
xin_a  da   sbl   tail vss sky130_fd_pr__nfet_01v8_lvt w=2.25 l=1.0  ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xin_s  da   sbl   tail vss sky130_fd_pr__nfet_01v8     w=0.75 l=1.0  ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xin_b  db   sblb  tail vss sky130_fd_pr__nfet_01v8     w=3.0  l=1.0  ad=0.870  as=0.870  pd=6.58 ps=6.58

* latch
* The latch NMOS stand in series with the input pair, so their threshold
* mismatch reaches the input almost undivided (0.8 to 0.9 of an input
* device's). Three times sense_amp's width cuts their share of the spread.
* Longer channels were tried and left the decision unresolved 0.6 ns after
* sae at ss_cold.
xln_a  a    ab    da   vss sky130_fd_pr__nfet_01v8     w=6.0  l=0.18 ad=1.740  as=1.740  pd=12.58 ps=12.58
xln_b  ab   a     db   vss sky130_fd_pr__nfet_01v8     w=6.0  l=0.18 ad=1.740  as=1.740  pd=12.58 ps=12.58
xlp_a  a    ab    vdd  vdd sky130_fd_pr__pfet_01v8     w=1.5  l=0.18 ad=0.435  as=0.435  pd=3.58 ps=3.58
xlp_b  ab   a     vdd  vdd sky130_fd_pr__pfet_01v8     w=1.5  l=0.18 ad=0.435  as=0.435  pd=3.58 ps=3.58

* precharge of latch and internal nodes
* same as sense_amp
xpc_a  a    sae   vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc_b  ab   sae   vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc_da da   sae   vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc_db db   sae   vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail
* cal gates the upper device, so xen has its source on vss and the same
* gate load on sae with cal high or low. Gate width on sae is 2.5 um of xen
* plus 4 x 0.42 um of precharge, as in sense_amp.
xcal   tail cal   mid  vss sky130_fd_pr__nfet_01v8     w=3.0  l=0.15 ad=0.870  as=0.435  pd=6.58 ps=3.29
xen    mid  sae   vss  vss sky130_fd_pr__nfet_01v8     w=2.5  l=0.15 ad=0.363  as=0.725  pd=2.79 ps=5.58

* outputs
* same as sense_amp
xo_p   out  a     vdd  vdd sky130_fd_pr__pfet_01v8     w=1.0  l=0.15 ad=0.290  as=0.290  pd=2.58 ps=2.58
xo_n   out  a     vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xob_p  outb ab    vdd  vdd sky130_fd_pr__pfet_01v8     w=1.0  l=0.15 ad=0.290  as=0.290  pd=2.58 ps=2.58
xob_n  outb ab    vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends margin_sa
