* ============================================================================
* sae_copy.spice : sense enable delay copy for the data word lines
* ============================================================================

* The input rises, while sae_gen sees a falling bitline, so one small inverter
* sets the polarity ahead of the copied stages. Its delay is about offset by
* the slower wl_en edge at the replica word-line gate in timing_ctl.

.subckt sae_copy in out vdd vss

* polarity
* wide, so the copied trip stage sees a sharp edge
xin_n inb    in     vss vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.87    as=0.87    pd=6.58   ps=6.58
xin_p inb    in     vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435   as=0.435   pd=3.58   ps=3.58

* stages copied from sae_gen
xtr_p trip   inb    vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9     as=2.9     pd=20.58  ps=20.58
xtr_n trip   inb    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xac_t inb    trip   acc vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58    as=0.29    pd=4.58   ps=2.29
xac_b acc    outb   vss vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.29    as=0.58    pd=2.29   ps=4.58
xpd_n trip_b trip   vss vss sky130_fd_pr__nfet_01v8 w=8.0  l=0.15 ad=2.32    as=2.32    pd=16.58  ps=16.58
xpd_p trip_b trip   vdd vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16    as=1.16    pd=8.58   ps=8.58
xen_n out    trip_b vss vss sky130_fd_pr__nfet_01v8 w=8.0  l=0.15 ad=2.32    as=2.32    pd=16.58  ps=16.58
xen_p out    trip_b vdd vdd sky130_fd_pr__pfet_01v8 w=54.0 l=0.15 ad=15.66   as=15.66   pd=108.58 ps=108.58
xeb_n outb   out    vss vss sky130_fd_pr__nfet_01v8 w=4.0  l=0.15 ad=1.16    as=1.16    pd=8.58   ps=8.58
xeb_p outb   out    vdd vdd sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.87    as=0.87    pd=6.58   ps=6.58

* ----------------------------------------------------------------------------
* Dummy loads
* ----------------------------------------------------------------------------

* These copy the sae and sae_b loads of the core, so they follow the
* amplifier enable devices and the wiring estimates there.

* sae: nine amplifiers (72 um N, 72 um P) and 6 fF of wire (4.7 um of N
* gate), less what timing_ctl puts on wl_en_d (9.26 um N, 11.84 um P) and
* its 2 fF of wire
xlo_n vss    out    vss vss sky130_fd_pr__nfet_01v8 w=65.8 l=0.15 ad=19.0820 as=19.0820 pd=132.18 ps=132.18
xlo_p vdd    out    vdd vdd sky130_fd_pr__pfet_01v8 w=60.2 l=0.15 ad=17.4580 as=17.4580 pd=120.98 ps=120.98

* sae_b: nine amplifiers (36 um P, 7.56 um N), the wl_en gate input (2 um P,
* 1.5 um N) and 6 fF of wire
xlb_n vss    outb   vss vss sky130_fd_pr__nfet_01v8 w=13.8 l=0.15 ad=4.002   as=4.002   pd=28.18  ps=28.18
xlb_p vdd    outb   vdd vdd sky130_fd_pr__pfet_01v8 w=38.0 l=0.15 ad=11.02   as=11.02   pd=76.58  ps=76.58

.ends sae_copy
