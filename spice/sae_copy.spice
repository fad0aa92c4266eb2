* ============================================================================
* sae_copy.spice : sense enable delay copy for the data word lines
* ============================================================================

* The input rises, while sae_gen sees a falling bitline, so one small inverter
* sets the polarity ahead of the copied stages. Its delay is balanced by the
* extra load on rwl_enb in timing_ctl.

.subckt sae_copy in out vdd vss

* polarity
xin_n  inb   in    vss  vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xin_p  inb   in    vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* stages copied from sae_gen
xtr_p  trip  inb   vdd  vdd sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
xtr_n  trip  inb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xac_t  inb   trip  acc  vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.145  pd=2.58  ps=1.29
xac_b  acc   outb  vss  vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.145  as=0.29   pd=1.29  ps=2.58
xpd_n  trip_b trip vss  vss sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
xpd_p  trip_b trip vdd  vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xen_n  out   trip_b vss vss sky130_fd_pr__nfet_01v8 w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
xen_p  out   trip_b vdd vdd sky130_fd_pr__pfet_01v8 w=16.0 l=0.15 ad=4.64   as=4.64   pd=32.58 ps=32.58
xeb_n  outb  out   vss  vss sky130_fd_pr__nfet_01v8 w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
xeb_p  outb  out   vdd  vdd sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58

* ----------------------------------------------------------------------------
* Dummy loads
* ----------------------------------------------------------------------------

* sae copy: nine amplifiers (36 um N, 18 um P) and 6 fF of wire as 4.7 um of
* N gate, less what timing_ctl hangs on wl_en_d (6.5 um N, 7.5 um P, 2 fF of
* wire)
xlo_n  vss   out   vss  vss sky130_fd_pr__nfet_01v8 w=32.6 l=0.15 ad=9.454  as=9.454  pd=65.78 ps=65.78
xlo_p  vdd   out   vdd  vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=3.045  as=3.045  pd=21.58 ps=21.58

* sae_b copy: nine amplifiers (18 um P, 7.56 um N), the wl_en gate input
* (1 um P, 1.5 um N) and 6 fF of wire
xlb_n  vss   outb  vss  vss sky130_fd_pr__nfet_01v8 w=13.8 l=0.15 ad=4.002  as=4.002  pd=28.18 ps=28.18
xlb_p  vdd   outb  vdd  vdd sky130_fd_pr__pfet_01v8 w=19.0 l=0.15 ad=5.51   as=5.51   pd=38.58 ps=38.58

.ends sae_copy
