* ============================================================================
* sae_gen.spice : replica trip detector, sense enable and word-line cut
* ============================================================================

* sae_copy holds a quarter-scale copy of the detector and the cut stages, so
* any change to those here must be made there too.

.subckt sae_gen rbl pch_b sae cut_b wlf vdd vss

* trip detector
* Strong P, so it trips high on the falling bitline, about 0.6 V below vdd.
* Its gate is part of the replica bitline load.
xtr_p  trip   rbl    vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
xtr_n  trip   rbl    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* trip accelerator
* Once trip starts to rise it pulls rbl down, so the detector snaps over at
* much the same rate whether one cell or sixteen discharge the bitline. pch_b
* turns it off before the precharge returns, so the two never fight.
xac_t  rbl    trip   acc vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.29   pd=4.58  ps=2.29
xac_b  acc    pch_b  vss vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.29   as=0.58   pd=2.29  ps=4.58

* ----------------------------------------------------------------------------
* Word-line cut
* ----------------------------------------------------------------------------

* cut_b runs to the bottom input of the three enable NAND3 gates in
* timing_ctl, about 27 um of gate and 5 fF of wire, and to the first SAE
* stage below.
xcu_n  cut_b  trip   vss vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
xcu_p  cut_b  trip   vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Sense enable
* ----------------------------------------------------------------------------

* SAE follows cut_b through five stages, one more than the word lines'
* four, so the amplifiers fire just after the word lines have fallen.

* Charge per read, node by node at 1.2 fF per um of gate and 0.7 fF per um
* of drain, all full swing at 1.8 V:
*   trip   detector and cut drains, cut and accelerator gates, wire  15 fF
*   cut_b  enable NAND inputs 21 um, wlf stage, drains, wire         38 fF
*   wlf    drains, delay gates 3 um, wire                             7 fF
*   sae_d1 drains, delay gates 3 um                                   6 fF
*   sae_d2 drains, predriver gates 4.5 um                             7 fF
*   sae_b  predriver drains, driver gates 15 um                      20 fF
*   sae    as below                                                   75 fF
* 168 fF, 0.54 pJ. With the replica bitline (33 fF) and the copy (about
* 25 fF) the group comes to about 0.70 pJ, against about 0.95 pJ when cut_b
* carried a 2 um P in each of the seventeen drivers and wlf their footer.

* first stage
xft_n  wlf    cut_b  vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xft_p  wlf    cut_b  vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* delay pair
* The word lines fall four stages after cut_b and SAE would follow it by
* three, so SAE fired while the word line was still open and the split kept
* growing after the decision. Two more stages put SAE just after the fall.
xd1_n  sae_d1 wlf    vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xd1_p  sae_d1 wlf    vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xd2_n  sae_d2 sae_d1 vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xd2_p  sae_d2 sae_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* predriver
xpd_n  sae_b  sae_d2 vss vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
xpd_p  sae_b  sae_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58

* driver
* SAE load, gate by gate: 8 sense_amp at 5.6 fF each (tail 2.0 um N, four
* 0.42 um precharge P), 1 margin_sa at 6.4 fF (tail 2.5 um N), the read_sel
* inverter at 3.7 fF (2.0 um N, 0.42 um P), 1.4 fF of wiring inside each
* drawn sense_amp, 4.4 fF of run between cells, 1.6 fF inside this cell and
* 2.4 fF of this driver's own drain, about 75 fF in all.
xen_n  sae    sae_b  vss vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
xen_p  sae    sae_b  vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=1.74   as=3.48   pd=12.29 ps=24.58

.ends sae_gen
