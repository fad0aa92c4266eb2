* ============================================================================
* margin_sa.spice : skewed sense amplifier for calibration reads
* ============================================================================

* outb high (out low) means sbl was below sblb by more than the built-in
* margin of 85 to 105 mV, which is how the known 0 of the reference cell
* reads. Both outputs stay low while sae or cal is low.

.subckt margin_sa sbl sblb sae sae_b cal out outb vdd vss

* isolation, off while sae is high
* same as sense_amp
xiso_a  a    sae   sbl  vdd sky130_fd_pr__pfet_01v8     w=4.0  l=0.15 ad=1.160 as=1.160 pd=8.58  ps=8.58
xiso_b  ab   sae   sblb vdd sky130_fd_pr__pfet_01v8     w=4.0  l=0.15 ad=1.160 as=1.160 pd=8.58  ps=8.58

* latch
* The ab pull-down is a low-threshold device, so ab falls first and the
* amplifier reads 1 unless sbl is well below sblb. The threshold step holds
* the offset within 85 to 105 mV over the corners, where a size skew alone
* would follow the overdrive. Its width trims the offset, wider giving less.
* The pair has 3.2 times the area of sense_amp's pair, for a random sigma
* near 3.2 mV. The pull-ups are 3 times sense_amp's, so the wider pair
* still resolves cleanly at ss_cold.
xup_a   a    ab    vdd  vdd sky130_fd_pr__pfet_01v8     w=3.0  l=0.15 ad=0.870 as=0.870 pd=6.58  ps=6.58
xup_b   ab   a     vdd  vdd sky130_fd_pr__pfet_01v8     w=3.0  l=0.15 ad=0.870 as=0.870 pd=6.58  ps=6.58
xdn_a   a    ab    cs   vss sky130_fd_pr__nfet_01v8     w=10.0 l=0.25 nf=2 ad=1.450 as=2.900 pd=10.58 ps=21.16
xdn_b   ab   a     cs   vss sky130_fd_pr__nfet_01v8_lvt w=15.5 l=0.25 nf=2 ad=2.248 as=4.495 pd=16.08 ps=32.16

* tail
* cal gates the series device, so the amplifier fires only in calibration
* reads. The sae device equals sense_amp's, for the same load on sae.
xtail   cs   cal   mid  vss sky130_fd_pr__nfet_01v8     w=8.0  l=0.15 ad=1.160 as=1.160 pd=8.29  ps=8.29
xen     mid  sae   vss  vss sky130_fd_pr__nfet_01v8     w=8.0  l=0.15 ad=1.160 as=2.320 pd=8.29  ps=16.58

* outputs
* The sae_b devices equal sense_amp's, for the same load on sae_b. The
* latch-side pull-ups are 0.84 um to keep the input load near 24 fF.
xop_o1  po   sae_b vdd  vdd sky130_fd_pr__pfet_01v8     w=2.0  l=0.15 ad=0.290 as=0.580 pd=2.29  ps=4.58
xop_o2  out  ab    po   vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26  ps=1.13
xon_o1  out  sae_b vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xon_o2  out  ab    vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xop_b1  pb   sae_b vdd  vdd sky130_fd_pr__pfet_01v8     w=2.0  l=0.15 ad=0.290 as=0.580 pd=2.29  ps=4.58
xop_b2  outb a     pb   vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26  ps=1.13
xon_b1  outb sae_b vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xon_b2  outb a     vss  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

.ends margin_sa
