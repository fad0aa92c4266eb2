* ============================================================================
* ref_slice.spice : reference column periphery with margin amplifier
* ============================================================================

.subckt ref_slice bl blb pch_b rsel_b wsel wen sae cal margin_ok vdd vss

* precharge, dummy partner and mux
* The dummy pair stands for the unselected column of a data slice, so the
* amplifier inputs see the same junctions as on a data bit. rsel_b closes
* the read pass at sae, as on every data slice.
xpre0  bl blb pch_b vdd vss                                     precharge
xpre1  dbl dblb pch_b vdd vss                                   precharge
xmux   bl blb dbl dblb sbl sblb wbl wblb rsel_b vdd wsel vss vdd vss col_mux

* known value 0 on the write driver
xwd    vss vdd wen wbl wblb vdd vss                             write_driver

* margin amplifier
* margin_ok is the amplifier's own output, with no latch. It returns low in
* every precharge, so a trial whose amplifier never fires reads as a fail.
xsa    sbl sblb sae cal out margin_ok vdd vss                   margin_sa

* wiring estimates, as on a data slice
cdbl   dbl   vss  2.0f
cdblb  dblb  vss  2.0f
csbl   sbl   vss  1.5f
csblb  sblb  vss  1.5f
cwbl   wbl   vss  1.0f
cwblb  wblb  vss  1.0f
cout   out        vss  0.5f
cok    margin_ok  vss  5.0f

.ends ref_slice
