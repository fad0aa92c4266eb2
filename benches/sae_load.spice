* ============================================================================
* sae_load.spice : one amplifier's gate load on sae, for block benches
* ============================================================================

* the 2.0 um tail and four 0.42 um precharge P of one sense_amp
.subckt sae_load sae vdd vss
xtail vss sae vss vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.290  as=0.580  pd=2.29 ps=4.58
xpre1 vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre2 vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre3 vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre4 vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sae_load
