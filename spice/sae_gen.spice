* ============================================================================
* sae_gen.spice : replica bitline trip detector and sense enable driver
* ============================================================================

* sae_copy holds the same stages into an equal load, so any change here must
* be made there too.

.subckt sae_gen rbl sae sae_b vdd vss

* trip detector
* Strong pull-up, so it trips high on the falling bitline.
xtr_p trip   rbl    vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58
xtr_n trip   rbl    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* trip accelerator
* Once trip starts to rise it pulls rbl down, so the detector snaps over in
* about the same time whether one cell or sixteen discharge the bitline. It is
* cut off by sae_b, so it never fights the precharge.
xac_t rbl    trip   acc vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.29   pd=4.58   ps=2.29
xac_b acc    sae_b  vss vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.29   as=0.58   pd=2.29   ps=4.58

* predriver and sae driver
* sized for about 175 fF of amplifier enables and wire
xpd_n trip_b trip   vss vss sky130_fd_pr__nfet_01v8 w=8.0  l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58
xpd_p trip_b trip   vdd vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58

* sae
xen_n sae    trip_b vss vss sky130_fd_pr__nfet_01v8 w=8.0  l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58
xen_p sae    trip_b vdd vdd sky130_fd_pr__pfet_01v8 w=54.0 l=0.15 ad=15.66  as=15.66  pd=108.58 ps=108.58

* sae_b, nine amplifier output gates and the word-line enable gate
* Taken from sae and kept small, because only the sae edge fires the amplifiers.
xeb_n sae_b  sae    vss vss sky130_fd_pr__nfet_01v8 w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xeb_p sae_b  sae    vdd vdd sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58

.ends sae_gen
