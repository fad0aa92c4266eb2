* ============================================================================
* read_sel.spice : read mux selects that close at sense enable
* ============================================================================

.subckt read_sel a0q a0qb sae rsel0_b rsel1_b rsel_ref_b vdd vss

* sae inverter
* Only the fall of sae_b is timed, so the pull-up stays at minimum. Gate
* load on sae is 2.0 um of N and 0.42 um of P, about 4 fF.
xinv_n  sae_b sae   vss  vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.580  as=0.580  pd=4.58 ps=4.58
xinv_p  sae_b sae   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Charge a read at tt, vdd 1.8 V
*   sae_b     21 fF   two 5.0 + 1.0 um gates, reference gate, drains   0.07 pJ
*   rsel0_b   37 fF   16 pass gates, drains, wire (see col_mux)        0.12 pJ
*   rsel_ref  7 fF    2 pass gates, drains, wire                       0.02 pJ
* Only the selected column's line toggles, the other stays high.

* column 0 select, a0q or sae
xs0_ps  rsel0_b sae_b vdd vdd sky130_fd_pr__pfet_01v8 w=5.0  l=0.15 ad=1.450  as=1.450  pd=10.58 ps=10.58
xs0_pa  rsel0_b a0qb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26 ps=2.26
xs0_na  rsel0_b a0qb  s0m vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.290  as=0.145  pd=2.58 ps=1.29
xs0_ns  s0m     sae_b vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.145  as=0.290  pd=1.29 ps=2.58

* column 1 select, a0qb or sae
xs1_ps  rsel1_b sae_b vdd vdd sky130_fd_pr__pfet_01v8 w=5.0  l=0.15 ad=1.450  as=1.450  pd=10.58 ps=10.58
xs1_pa  rsel1_b a0q   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26 ps=2.26
xs1_na  rsel1_b a0q   s1m vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.290  as=0.145  pd=2.58 ps=1.29
xs1_ns  s1m     sae_b vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.145  as=0.290  pd=1.29 ps=2.58

* reference select, sae alone
* The same gate as the data selects at about a sixth of their drive, for
* about a sixth of their load (2 pass gates against 16 and their wire), so
* the reference mux closes at the same time after sae as the data muxes.
xsr_ps  rsel_ref_b sae_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26 ps=2.26
xsr_pa  rsel_ref_b vdd   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr_na  rsel_ref_b vdd   srm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xsr_ns  srm        sae_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

.ends read_sel
