* ============================================================================
* sae_copy.spice : quarter-scale copy of the word-line cut path
* ============================================================================

* The data word line rises through this copy, so it opens one cut delay after
* the replica word line, and stays open for the replica's trip time alone.
* The copy's polarity stage and its heavier last stage, less the word-line
* fall of the real driver, make the one-signed lag of 5 to 35 ps.

.subckt sae_copy in out vdd vss

* polarity
* stands for the falling replica bitline; wide, so the detector copy sees
* a sharp edge
xpo_n inb    in     vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29    as=0.29    pd=2.58  ps=2.58
xpo_p inb    in     vdd vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145   as=0.145   pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* Copied stages, a quarter of sae_gen, half of one enable gate, one driver
* ----------------------------------------------------------------------------

* detector
xtr_p trip   inb    vdd vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725   as=0.725   pd=5.58  ps=5.58
xtr_n trip   inb    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* cut inverter
xcu_n cut_b  trip   vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175  as=0.2175  pd=2.08  ps=2.08
xcu_p cut_b  trip   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* enable gate cut input, with four drivers' NOR inputs as load
* Each half enable gate in timing_ctl drives eight drivers with a 7 um cut P,
* so this stage is half of one.
xen_p enc    cut_b  vdd vdd sky130_fd_pr__pfet_01v8 w=3.5  l=0.15 ad=1.015   as=1.015   pd=7.58  ps=7.58
xen_n enc    cut_b  vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145   as=0.145   pd=1.58  ps=1.58
xel_p vdd    enc    vdd vdd sky130_fd_pr__pfet_01v8 w=8.8  l=0.15 ad=2.552   as=2.552   pd=18.18 ps=18.18
xel_n vss    enc    vss vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.87    as=0.87    pd=6.58  ps=6.58

* driver NOR, enable input
xnr_n nrc    enc    vss vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58    as=0.58    pd=4.58  ps=4.58
xnr_p nrc    enc    vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595  as=0.1595  pd=1.65  ps=1.65

* reset, a separate inverter so that inb stays light
xrs_n inr    in     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xrs_p inr    in     vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29    as=0.29    pd=2.58  ps=2.58

* driver output gate, out = nor(nrc, inr)
* It drives both wlg_b gates in timing_ctl itself, so its P is several times
* the driver's, and that is the copy's lag. inr turns the series P off at
* once when wl_en falls, so the reset never fights the pull-up.
xgt_p1 sgt   nrc    vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=1.45    as=2.9     pd=10.29 ps=20.58
xgt_p2 out   inr    sgt vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9     as=1.45    pd=20.58 ps=10.29
xgt_n1 out   nrc    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42  ps=1.42
xgt_n2 out   inr    vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29    as=0.29    pd=2.58  ps=2.58

.ends sae_copy
