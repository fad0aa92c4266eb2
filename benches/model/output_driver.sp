output_driver: amplifier output to dout pin, rising and falling

* ============================================================================
* output_driver.sp : dout_latch and pin driver into its load
* ============================================================================

* Run by benches/model/model_run.py, which includes the corner header and cells.
* A read of row 0 (a 0) with the output latch holding 1, then a read of
* row 1 (a 1) with it holding 0, each on a split of several hundred mV. The
* pin carries an inv_2 input and 15 fF of wire, as in the march.

.param row       = 0
.param t_release = 0.3n
.param t_sae     = 1.2n
.param t_edge    = 100p
.param t_open_a  = {row < 0.5 ? t_sae - 200p : 5n}
.param t_open_b  = {row < 0.5 ? 5n : t_sae - 200p}

* supplies
vcore  vdd  0 {vdd}
vbench vddb 0 {vdd}
vhalf  half 0 {vdd/2}

* ----------------------------------------------------------------------------
* Controls through kit buffers
* ----------------------------------------------------------------------------

* precharge
vpch   pch_src 0 pwl(0 0 {t_release} 0 {t_release + t_edge} {vdd})
xbpch  pch_src 0 0 vddb vddb pch_b sky130_fd_sc_hd__buf_4

* word lines, each loaded by its other 15 cells and 8.5 fF of wire
* Both end 60 ps before sae rises, as the replica trip ends them in the
* column, so the amplifiers decide on a split that no longer moves.
vcut   cut_src 0 pwl(0 0 {t_sae - 60p} 0 {t_sae - 60p + t_edge} {vdd})
xbcut  cut_src 0 0 vddb vddb cut sky130_fd_sc_hd__buf_2
vwla   wla_src 0 pwl(0 0 {t_open_a} 0 {t_open_a + t_edge} {vdd})
xbwla  cut wla_src 0 0 vddb vddb wla sky130_fd_sc_hd__and2b_4
vwlb   wlb_src 0 pwl(0 0 {t_open_b} 0 {t_open_b + t_edge} {vdd})
xbwlb  cut wlb_src 0 0 vddb vddb wlb sky130_fd_sc_hd__and2b_4

* The access gates of the 15 other cells stand as two devices, the side at 0
* with its channel on and the side at 1 with its channel off.
xwla_0 vss wla vss vss sky130_fd_pr__nfet_01v8 w=9.0 l=0.15 ad=2.61 as=1.305 pd=26.7 ps=13.35
xwla_1 vdd wla vdd vss sky130_fd_pr__nfet_01v8 w=9.0 l=0.15 ad=2.61 as=1.305 pd=26.7 ps=13.35
xwlb_0 vss wlb vss vss sky130_fd_pr__nfet_01v8 w=9.0 l=0.15 ad=2.61 as=1.305 pd=26.7 ps=13.35
xwlb_1 vdd wlb vdd vss sky130_fd_pr__nfet_01v8 w=9.0 l=0.15 ad=2.61 as=1.305 pd=26.7 ps=13.35
cwla   wla 0 8.5f
cwlb   wlb 0 8.5f

* sense enable through buf_2 into buf_16, the 65 ps edge of sae_gen's own
* driver, loaded by the other amplifiers and 6 fF of wire
vsae   sae_src 0 pwl(0 0 {t_sae} 0 {t_sae + t_edge} {vdd})
xbsae1 sae_src 0 0 vddb vddb sae_d sky130_fd_sc_hd__buf_2
xbsae2 sae_d   0 0 vddb vddb sae   sky130_fd_sc_hd__buf_16
csae   sae 0 6f
vss    vss 0 0

* ----------------------------------------------------------------------------
* Column
* ----------------------------------------------------------------------------

* 16 cells on each bitline pair, wire estimated at 6.4 fF a bitline
xr0c0    bl0 blb0 wla    q_r0c0   qb_r0c0   vdd vss bitcell
xr1c0    bl0 blb0 wlb    q_r1c0   qb_r1c0   vdd vss bitcell
xr2c0    bl0 blb0 vss    q_r2c0   qb_r2c0   vdd vss bitcell
xr3c0    bl0 blb0 vss    q_r3c0   qb_r3c0   vdd vss bitcell
xr4c0    bl0 blb0 vss    q_r4c0   qb_r4c0   vdd vss bitcell
xr5c0    bl0 blb0 vss    q_r5c0   qb_r5c0   vdd vss bitcell
xr6c0    bl0 blb0 vss    q_r6c0   qb_r6c0   vdd vss bitcell
xr7c0    bl0 blb0 vss    q_r7c0   qb_r7c0   vdd vss bitcell
xr8c0    bl0 blb0 vss    q_r8c0   qb_r8c0   vdd vss bitcell
xr9c0    bl0 blb0 vss    q_r9c0   qb_r9c0   vdd vss bitcell
xr10c0   bl0 blb0 vss    q_r10c0  qb_r10c0  vdd vss bitcell
xr11c0   bl0 blb0 vss    q_r11c0  qb_r11c0  vdd vss bitcell
xr12c0   bl0 blb0 vss    q_r12c0  qb_r12c0  vdd vss bitcell
xr13c0   bl0 blb0 vss    q_r13c0  qb_r13c0  vdd vss bitcell
xr14c0   bl0 blb0 vss    q_r14c0  qb_r14c0  vdd vss bitcell
xr15c0   bl0 blb0 vss    q_r15c0  qb_r15c0  vdd vss bitcell
xr0c1    bl1 blb1 wla    q_r0c1   qb_r0c1   vdd vss bitcell
xr1c1    bl1 blb1 wlb    q_r1c1   qb_r1c1   vdd vss bitcell
xr2c1    bl1 blb1 vss    q_r2c1   qb_r2c1   vdd vss bitcell
xr3c1    bl1 blb1 vss    q_r3c1   qb_r3c1   vdd vss bitcell
xr4c1    bl1 blb1 vss    q_r4c1   qb_r4c1   vdd vss bitcell
xr5c1    bl1 blb1 vss    q_r5c1   qb_r5c1   vdd vss bitcell
xr6c1    bl1 blb1 vss    q_r6c1   qb_r6c1   vdd vss bitcell
xr7c1    bl1 blb1 vss    q_r7c1   qb_r7c1   vdd vss bitcell
xr8c1    bl1 blb1 vss    q_r8c1   qb_r8c1   vdd vss bitcell
xr9c1    bl1 blb1 vss    q_r9c1   qb_r9c1   vdd vss bitcell
xr10c1   bl1 blb1 vss    q_r10c1  qb_r10c1  vdd vss bitcell
xr11c1   bl1 blb1 vss    q_r11c1  qb_r11c1  vdd vss bitcell
xr12c1   bl1 blb1 vss    q_r12c1  qb_r12c1  vdd vss bitcell
xr13c1   bl1 blb1 vss    q_r13c1  qb_r13c1  vdd vss bitcell
xr14c1   bl1 blb1 vss    q_r14c1  qb_r14c1  vdd vss bitcell
xr15c1   bl1 blb1 vss    q_r15c1  qb_r15c1  vdd vss bitcell

cbl0   bl0  0 6.4f
cblb0  blb0 0 6.4f
cbl1   bl1  0 6.4f
cblb1  blb1 0 6.4f

* precharge, write driver idle
xpch0  bl0 blb0 pch_b vdd vss precharge
xpch1  bl1 blb1 pch_b vdd vss precharge
xwd    vss vdd vss wbl wblb vdd vss write_driver

cwbl   wbl  0 1.0f
cwblb  wblb 0 1.0f

* row 0 reads 0, row 1 reads 1, every other cell holds 1
.ic v(q_r0c0)=0 v(qb_r0c0)={vdd}
.ic v(q_r1c0)={vdd} v(qb_r1c0)=0
.ic v(q_r2c0)={vdd} v(qb_r2c0)=0
.ic v(q_r3c0)={vdd} v(qb_r3c0)=0
.ic v(q_r4c0)={vdd} v(qb_r4c0)=0
.ic v(q_r5c0)={vdd} v(qb_r5c0)=0
.ic v(q_r6c0)={vdd} v(qb_r6c0)=0
.ic v(q_r7c0)={vdd} v(qb_r7c0)=0
.ic v(q_r8c0)={vdd} v(qb_r8c0)=0
.ic v(q_r9c0)={vdd} v(qb_r9c0)=0
.ic v(q_r10c0)={vdd} v(qb_r10c0)=0
.ic v(q_r11c0)={vdd} v(qb_r11c0)=0
.ic v(q_r12c0)={vdd} v(qb_r12c0)=0
.ic v(q_r13c0)={vdd} v(qb_r13c0)=0
.ic v(q_r14c0)={vdd} v(qb_r14c0)=0
.ic v(q_r15c0)={vdd} v(qb_r15c0)=0
.ic v(q_r0c1)=0 v(qb_r0c1)={vdd}
.ic v(q_r1c1)={vdd} v(qb_r1c1)=0
.ic v(q_r2c1)={vdd} v(qb_r2c1)=0
.ic v(q_r3c1)={vdd} v(qb_r3c1)=0
.ic v(q_r4c1)={vdd} v(qb_r4c1)=0
.ic v(q_r5c1)={vdd} v(qb_r5c1)=0
.ic v(q_r6c1)={vdd} v(qb_r6c1)=0
.ic v(q_r7c1)={vdd} v(qb_r7c1)=0
.ic v(q_r8c1)={vdd} v(qb_r8c1)=0
.ic v(q_r9c1)={vdd} v(qb_r9c1)=0
.ic v(q_r10c1)={vdd} v(qb_r10c1)=0
.ic v(q_r11c1)={vdd} v(qb_r11c1)=0
.ic v(q_r12c1)={vdd} v(qb_r12c1)=0
.ic v(q_r13c1)={vdd} v(qb_r13c1)=0
.ic v(q_r14c1)={vdd} v(qb_r14c1)=0
.ic v(q_r15c1)={vdd} v(qb_r15c1)=0


* ----------------------------------------------------------------------------
* Amplifier, output latch and pin load
* ----------------------------------------------------------------------------

xmux   bl0 blb0 bl1 blb1 sbl sblb wbl wblb vss vdd vss vss vdd vss col_mux
xsa    sbl sblb sae out outb vdd vss sense_amp
xdl    out outb q vdd vss dout_latch
xql    q 0 0 vddb vddb q_load sky130_fd_sc_hd__inv_2
cq     q    0 15f
csbl   sbl  0 1.5f
csblb  sblb 0 1.5f
cout   out  0 0.5f
coutb  outb 0 0.5f

* margin amplifier behind its mux, off
xmuxm  bl0 blb0 bl1 blb1 msbl msblb wbl wblb vss vdd vss vss vdd vss col_mux
xms    msbl msblb sae vss mout margin_ok vdd vss margin_sa
cmsbl  msbl  0 1.5f
cmsblb msblb 0 1.5f

* Load amplifiers hold a full split on their inputs, so each resolves cleanly.
xld1   vdd vss sae ld_o1 ld_b1 vdd vss sense_amp
xld2   vdd vss sae ld_o2 ld_b2 vdd vss sense_amp
xld3   vdd vss sae ld_o3 ld_b3 vdd vss sense_amp
xld4   vdd vss sae ld_o4 ld_b4 vdd vss sense_amp
xld5   vdd vss sae ld_o5 ld_b5 vdd vss sense_amp
xld6   vdd vss sae ld_o6 ld_b6 vdd vss sense_amp

* the latch starts at the other value
.ic v(q)={row < 0.5 ? vdd : 0} v(xdl.n)={row < 0.5 ? 0 : vdd}

* A 5 ps step cap moved both delays by under 0.2 ps from a 2 ps cap at tt.
.save v(half) v(sae) v(out) v(outb) v(q)

.control
set num_threads=1

alterparam row = 0
reset
tran 1p 3.2n 0 5p
let vh = v(half)[0]
let t_r = -1
let t_q = -1
meas tran t_r when v(outb)=vh rise=1
meas tran t_q when v(q)=vh fall=1
if t_r < 0 or t_q < t_r
  echo output_driver: no falling dout after outb rose
  quit 1
end
let out_fall_ps = 1e12*(t_q - t_r)
echo out_fall_ps = $&out_fall_ps
destroy all

alterparam row = 1
reset
tran 1p 3.2n 0 5p
let vh = v(half)[0]
let t_s = -1
let t_q = -1
meas tran t_s when v(out)=vh rise=1
meas tran t_q when v(q)=vh rise=1
if t_s < 0 or t_q < t_s
  echo output_driver: no rising dout after out rose
  quit 1
end
let out_rise_ps = 1e12*(t_q - t_s)
echo out_rise_ps = $&out_rise_ps
.endc

.end
