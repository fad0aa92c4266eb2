* ============================================================================
* input_reg.spice : static master-slave input flip-flop
* ============================================================================

* Both latches are static, so the state holds with the clock stopped either
* way. The register is transparent for the ck to ckb skew at each clock edge,
* so data must hold for that long after either edge.

.subckt input_reg d ck ckb q qb vdd vss

* master pass gate, open while ck is low
* minimum, it drives only the master inverter
xm_tn  m1  ckb d   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_tp  m1  ck  d   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master inverter
* drives the slave node through the slave pass gate
xm_in  m2  m1  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_ip  m2  m1  vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1

* master keeper, clocked inverter on while ck is high
* minimum, it only holds the node
xm_kp1 mk1 m2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xm_kp2 m1  ckb mk1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xm_kn2 m1  ck  mk0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xm_kn1 mk0 m2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

* slave pass gate, open while ck is high
* wide because clock to q runs through it
xs_tn  s1  ck  m2  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs_tp  s1  ckb m2  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output q
* four gates of fanout plus the qb inverter
xq_n   q   s1  vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xq_p   q   s1  vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* output qb
* same load as q
xqb_n  qb  q   vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xqb_p  qb  q   vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* slave keeper, qb fed back to the slave node while ck is low
* minimum, it only holds the node
xs_kn  s1  ckb qb  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs_kp  s1  ck  qb  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends input_reg
