* ============================================================================
* sense_amp.spice : latch sense amplifier with bitline isolation
* ============================================================================

* out high means sbl was above sblb (a stored 1). Both outputs stay low
* while sae is low, in write cycles too.

.subckt sense_amp sbl sblb sae sae_b out outb vdd vss

* input load
* Gate capacitors bring each input up to the 24 fF input of margin_sa, so
* data and reference bitlines split alike at the same replica code.
xld_a   vss  sbl   vss  vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.76 ad=0.580 as=0.580 pd=4.58 ps=4.58
xld_b   vss  sblb  vss  vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.76 ad=0.580 as=0.580 pd=4.58 ps=4.58

* isolation, off while sae is high
* 4 um, so the latch nodes follow the inputs within a short split time
xiso_a  a    sae   sbl  vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
xiso_b  ab   sae   sblb vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58

* latch
* The pull-down pair sets the offset. L=0.25 keeps it near 6 mV sigma,
* where the kit's minimum length would give about twice as much, and nf=2
* halves the drain load on the latch nodes. The pull-ups are off until the
* nodes have split, so minimum length does no harm there.
xup_a   a    ab    vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xup_b   ab   a     vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xdn_a   a    ab    cs   vss sky130_fd_pr__nfet_01v8 w=4.0  l=0.25 nf=2 ad=0.580 as=1.160 pd=4.58 ps=9.16
xdn_b   ab   a     cs   vss sky130_fd_pr__nfet_01v8 w=4.0  l=0.25 nf=2 ad=0.580 as=1.160 pd=4.58 ps=9.16

* tail
* xtail stands where margin_sa has its cal gate. 8 um each resolves
* 120 mV in about 90 ps at tt.
xtail   cs   vdd   mid  vss sky130_fd_pr__nfet_01v8 w=8.0  l=0.15 ad=1.160 as=1.160 pd=8.29 ps=8.29
xen     mid  sae   vss  vss sky130_fd_pr__nfet_01v8 w=8.0  l=0.15 ad=1.160 as=2.320 pd=8.29 ps=16.58

* outputs
* 2.0 um series pull-ups keep the edge into dout_latch inside the budget
xop_o1  po   sae_b vdd  vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.290 as=0.580 pd=2.29 ps=4.58
xop_o2  out  ab    po   vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.580 as=0.290 pd=4.58 ps=2.29
xon_o1  out  sae_b vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xon_o2  out  ab    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xop_b1  pb   sae_b vdd  vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.290 as=0.580 pd=2.29 ps=4.58
xop_b2  outb a     pb   vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.580 as=0.290 pd=4.58 ps=2.29
xon_b1  outb sae_b vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xon_b2  outb a     vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends sense_amp
