* bitcell read static noise margin
* ============================================================================
* snm.sp : read static noise margin of the bitcell
* ============================================================================

* read condition
vdd   vdd 0 {vdd}
vss   vss 0 0
vbl   bl  0 {vdd}
vblb  blb 0 {vdd}
vwl   wl  0 {vdd}

xdut bl blb wl q qb vdd vss bitcell

* node forcing
* Each storage node is driven through a resistor that alter switches between
* 1 ohm (forced) and 1 Tohm (released), so both halves of the butterfly come
* from the same instance and the same mismatch draw.
vforce_q  force_q  0 0
vforce_qb force_qb 0 0
rforce_q  force_q  q  1
rforce_qb force_qb qb 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

op
let vmax = v(vdd)
set vtop = $&vmax

* qb against q
dc vforce_q 0 $vtop 0.005
wrdata snm_qb_of_q.txt v(q) v(qb)

* q against qb
alter rforce_q  1e12
alter rforce_qb 1
dc vforce_qb 0 $vtop 0.005
wrdata snm_q_of_qb.txt v(q) v(qb)
.endc

.end
