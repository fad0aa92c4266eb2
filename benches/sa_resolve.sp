sa_resolve: sense amplifier decision on a 120 mV bitline split

* ============================================================================
* sa_resolve.sp : sense amplifier resolve time on a floating split
* ============================================================================

.include $ROOT/spice/bitcell.spice
.include $ROOT/spice/precharge.spice
.include $ROOT/spice/col_mux.spice
.include $ROOT/spice/read_sel.spice
.include $ROOT/spice/dout_latch.spice

.param split    = 0.12
.param t_cut    = 0.4n
.param t_sae    = 0.5n
.param t_edge   = 100p
.param t_stop   = 1.5n
.param max_step = 1p

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ----------------------------------------------------------------------------
* Sense enable through kit buffers
* ----------------------------------------------------------------------------

* buf_2 into buf_16, as in sa_offset, gives the 65 ps edge of sae_gen's own
* driver in sae_delay. A lone buf_4 gave a 210 ps edge.
vsae   sae_src 0 pwl(0 0 {t_sae} 0 {t_sae + t_edge} {vdd})
xbsae1 sae_src vss vss vdd vdd sae_d sky130_fd_sc_hd__buf_2
xbsae2 sae_d   vss vss vdd vdd sae   sky130_fd_sc_hd__buf_16

* one amplifier's gate load on sae
.include $ROOT/benches/sae_load.spice

* seven other sense amplifiers, the margin amplifier and the sae wire
xsa1  sae vdd vss sae_load
xsa2  sae vdd vss sae_load
xsa3  sae vdd vss sae_load
xsa4  sae vdd vss sae_load
xsa5  sae vdd vss sae_load
xsa6  sae vdd vss sae_load
xsa7  sae vdd vss sae_load
xsa8  sae vdd vss sae_load
csae  sae vss 6f

* ----------------------------------------------------------------------------
* Settled bitline pair behind the mux
* ----------------------------------------------------------------------------

* The sources set the split until the cut, then switches leave both
* bitlines floating through the decision, as the replica trip leaves them.
vbl    bl_src  0 {vdd}
vblb   blb_src 0 {vdd - split}
vcut   cut 0 pwl(0 0 {t_cut} 0 {t_cut + t_edge} {vdd})
scut_bl  bl_src  bl  cut 0 bitline_switch
scut_blb blb_src blb cut 0 bitline_switch
.model bitline_switch sw vt={vdd/2} vh=0.1 ron=1k roff=1e15

* 16 cells, word line off, precharge off
vwl   wl_off 0 0
xcell0  bl blb wl_off q0  qb0  vdd vss bitcell
xcell1  bl blb wl_off q1  qb1  vdd vss bitcell
xcell2  bl blb wl_off q2  qb2  vdd vss bitcell
xcell3  bl blb wl_off q3  qb3  vdd vss bitcell
xcell4  bl blb wl_off q4  qb4  vdd vss bitcell
xcell5  bl blb wl_off q5  qb5  vdd vss bitcell
xcell6  bl blb wl_off q6  qb6  vdd vss bitcell
xcell7  bl blb wl_off q7  qb7  vdd vss bitcell
xcell8  bl blb wl_off q8  qb8  vdd vss bitcell
xcell9  bl blb wl_off q9  qb9  vdd vss bitcell
xcell10 bl blb wl_off q10 qb10 vdd vss bitcell
xcell11 bl blb wl_off q11 qb11 vdd vss bitcell
xcell12 bl blb wl_off q12 qb12 vdd vss bitcell
xcell13 bl blb wl_off q13 qb13 vdd vss bitcell
xcell14 bl blb wl_off q14 qb14 vdd vss bitcell
xcell15 bl blb wl_off q15 qb15 vdd vss bitcell
xpre    bl blb vdd vdd vss precharge

* bitline wire
cbl   bl   vss 6.4f
cblb  blb  vss 6.4f

* column 0 selected for read, column 1 idle at vdd, write passes off
* The select closes the mux at sae, as in the core, so the inputs float
* through the decision. Seven more slices' pass gates load the selects.
xrsel rsel_a0 vdd sae rsel0_b rsel1_b rsel_ref_b vdd vss read_sel
vrsel rsel_a0 0 0
xmux  bl blb vdd vdd sbl sblb wbl wblb rsel0_b rsel1_b vss vss vdd vss col_mux
xsl1  vdd vdd vdd vdd vdd vdd vdd vdd rsel0_b rsel1_b vss vss vdd vss col_mux
xsl2  vdd vdd vdd vdd vdd vdd vdd vdd rsel0_b rsel1_b vss vss vdd vss col_mux
xsl3  vdd vdd vdd vdd vdd vdd vdd vdd rsel0_b rsel1_b vss vss vdd vss col_mux
xsl4  vdd vdd vdd vdd vdd vdd vdd vdd rsel0_b rsel1_b vss vss vdd vss col_mux
xsl5  vdd vdd vdd vdd vdd vdd vdd vdd rsel0_b rsel1_b vss vss vdd vss col_mux
xsl6  vdd vdd vdd vdd vdd vdd vdd vdd rsel0_b rsel1_b vss vss vdd vss col_mux
xsl7  vdd vdd vdd vdd vdd vdd vdd vdd rsel0_b rsel1_b vss vss vdd vss col_mux
crsel0 rsel0_b    vss 5f
crsel1 rsel1_b    vss 5f
crselr rsel_ref_b vss 2f
cwbl  wbl  vss 1f
cwblb wblb vss 1f

* ----------------------------------------------------------------------------
* Amplifier under test with its output latch
* ----------------------------------------------------------------------------

xdut  sbl sblb sae out outb vdd vss sense_amp
xdl   out outb q vdd vss dout_latch
xql   q vss vss vdd vdd q_load sky130_fd_sc_hd__inv_2

* slice wiring and pin load
csbl  sbl  vss 1.5f
csblb sblb vss 1.5f
cout  out  vss 0.5f
coutb outb vss 0.5f
cq    q    vss 15f

* every cell holds 1
.ic v(q0)={vdd}  v(qb0)=0
.ic v(q1)={vdd}  v(qb1)=0
.ic v(q2)={vdd}  v(qb2)=0
.ic v(q3)={vdd}  v(qb3)=0
.ic v(q4)={vdd}  v(qb4)=0
.ic v(q5)={vdd}  v(qb5)=0
.ic v(q6)={vdd}  v(qb6)=0
.ic v(q7)={vdd}  v(qb7)=0
.ic v(q8)={vdd}  v(qb8)=0
.ic v(q9)={vdd}  v(qb9)=0
.ic v(q10)={vdd} v(qb10)=0
.ic v(q11)={vdd} v(qb11)=0
.ic v(q12)={vdd} v(qb12)=0
.ic v(q13)={vdd} v(qb13)=0
.ic v(q14)={vdd} v(qb14)=0
.ic v(q15)={vdd} v(qb15)=0

* ----------------------------------------------------------------------------
* Resolve time
* ----------------------------------------------------------------------------

.tran 1p {t_stop} 0 {max_step}

.control
set num_threads = 1
run

let vtop  = v(vdd)[0]
let vhalf = vtop/2
let t_end = time[length(time) - 1]
set vh = "$&vhalf"

* a failed measure keeps the value set here
let t_sae    = -1
let t_out    = -1
let outb_max = -1
let sbl_at   = -1
let sblb_at  = -1
meas tran t_sae when v(sae)=$vh rise=1
meas tran t_out when v(out)=$vh rise=1
if t_sae > 0
  meas tran sbl_at   find v(sbl)  at=$&t_sae
  meas tran sblb_at  find v(sblb) at=$&t_sae
  meas tran outb_max max  v(outb) from=$&t_sae to=$&t_end
end

* sbl is the high side, so out must rise and outb must stay low
let split_mv = 1000*(sbl_at - sblb_at)
if t_sae > 0 and t_out > t_sae and outb_max >= 0 and outb_max < vhalf and split_mv > 110 and split_mv < 130
  echo split_mv = $&split_mv
  let resolve_ps = 1e12*(t_out - t_sae)
  echo resolve_ps = $&resolve_ps
else
  echo sa_resolve: no clean out rise after sae crossed vdd/2 on a 120 mV split
end
.endc

.end
