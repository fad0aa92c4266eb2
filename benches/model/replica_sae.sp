replica_sae: replica trip, sense enable and word-line cut at every code

* ============================================================================
* replica_sae.sp : replica trip, sense enable and cut per code
* ============================================================================

* Run by benches/model/model_run.py, which includes the corner header and cells.
* The replica bitline carries the whole of sae_gen, whose accelerator pulls
* it down once trip starts to rise, so the trip, SAE and cut are timed in the
* one circuit. The data word line opens through timing_ctl and sae_copy as
* in the core, because at the high codes the cut arrives while it is still
* rising and ends it early. Where it never reaches vdd/2, the cut is timed
* to its peak.

.param code    = 4
.param t_clock = 0.4n
.csparam vdd_level = {vdd}

* supplies
vcore  vdd  0 {vdd}
vbench vddb 0 {vdd}
vhalf  half 0 {vdd/2}

* one amplifier's gate load on sae
.include $ROOT/benches/sae_load.spice

* ----------------------------------------------------------------------------
* Clock and code through kit buffers
* ----------------------------------------------------------------------------

vclk   clk_src 0 pwl(0 0 {t_clock} 0 {t_clock + 100p} {vdd})
xclk   clk_src 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_4

* code from the register side
vc0    c0_src 0 {vdd*(code - 2*floor(code/2))}
vc1    c1_src 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc2    c2_src 0 {vdd*floor(code/4)}
xbc0   c0_src 0 0 vddb vddb c0  sky130_fd_sc_hd__buf_2
xbc1   c1_src 0 0 vddb vddb c1  sky130_fd_sc_hd__buf_2
xbc2   c2_src 0 0 vddb vddb c2  sky130_fd_sc_hd__buf_2
xic0   c0_src 0 0 vddb vddb c0b sky130_fd_sc_hd__inv_2
xic1   c1_src 0 0 vddb vddb c1b sky130_fd_sc_hd__inv_2
xic2   c2_src 0 0 vddb vddb c2b sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Timing control, replica column and sense enable
* ----------------------------------------------------------------------------

* a read: we, ref_we and a0 low
xtiming   clk 0 0 0 0 vdd wl_en_d cut_b ck ckb pch_b wl_en rwl_enb wlg0_b wlg1_b wr
+         wen_data wen_ref wsel0 wsel1 wsel_ref vdd 0 timing_ctl
xsae_copy wl_en wl_en_d vdd 0 sae_copy
xrwl      wr rwl_enb rwl vdd 0 wl_driver
xreplica  rbl rwl pch_b c0 c0b c1 c1b c2 c2b vdd 0 replica_column
xsae_gen  rbl pch_b sae cut_b wlf vdd 0 sae_gen
xsa0      sae vdd 0 sae_load
xsa1      sae vdd 0 sae_load
xsa2      sae vdd 0 sae_load
xsa3      sae vdd 0 sae_load
xsa4      sae vdd 0 sae_load
xsa5      sae vdd 0 sae_load
xsa6      sae vdd 0 sae_load
xsa7      sae vdd 0 sae_load
xsa8      sae vdd 0 sae_load

* ----------------------------------------------------------------------------
* Data word-line drivers, row 0 selected
* ----------------------------------------------------------------------------

xwl0      0   wlg0_b wl0 vdd 0 wl_driver
xwl1      vdd wlg0_b wl1 vdd 0 wl_driver
xwl2      vdd wlg0_b wl2 vdd 0 wl_driver
xwl3      vdd wlg0_b wl3 vdd 0 wl_driver
xwl4      vdd wlg0_b wl4 vdd 0 wl_driver
xwl5      vdd wlg0_b wl5 vdd 0 wl_driver
xwl6      vdd wlg0_b wl6 vdd 0 wl_driver
xwl7      vdd wlg0_b wl7 vdd 0 wl_driver
xwl8      vdd wlg1_b wl8 vdd 0 wl_driver
xwl9      vdd wlg1_b wl9 vdd 0 wl_driver
xwl10     vdd wlg1_b wl10 vdd 0 wl_driver
xwl11     vdd wlg1_b wl11 vdd 0 wl_driver
xwl12     vdd wlg1_b wl12 vdd 0 wl_driver
xwl13     vdd wlg1_b wl13 vdd 0 wl_driver
xwl14     vdd wlg1_b wl14 vdd 0 wl_driver
xwl15     vdd wlg1_b wl15 vdd 0 wl_driver

* row 0 with its 16 cells and the reference cell on precharged bitlines
xc0_0     vdd vdd wl0 q0_0  qb0_0  vdd 0 bitcell
xc0_1     vdd vdd wl0 q0_1  qb0_1  vdd 0 bitcell
xc0_2     vdd vdd wl0 q0_2  qb0_2  vdd 0 bitcell
xc0_3     vdd vdd wl0 q0_3  qb0_3  vdd 0 bitcell
xc0_4     vdd vdd wl0 q0_4  qb0_4  vdd 0 bitcell
xc0_5     vdd vdd wl0 q0_5  qb0_5  vdd 0 bitcell
xc0_6     vdd vdd wl0 q0_6  qb0_6  vdd 0 bitcell
xc0_7     vdd vdd wl0 q0_7  qb0_7  vdd 0 bitcell
xc0_8     vdd vdd wl0 q0_8  qb0_8  vdd 0 bitcell
xc0_9     vdd vdd wl0 q0_9  qb0_9  vdd 0 bitcell
xc0_10    vdd vdd wl0 q0_10 qb0_10 vdd 0 bitcell
xc0_11    vdd vdd wl0 q0_11 qb0_11 vdd 0 bitcell
xc0_12    vdd vdd wl0 q0_12 qb0_12 vdd 0 bitcell
xc0_13    vdd vdd wl0 q0_13 qb0_13 vdd 0 bitcell
xc0_14    vdd vdd wl0 q0_14 qb0_14 vdd 0 bitcell
xc0_15    vdd vdd wl0 q0_15 qb0_15 vdd 0 bitcell
xc0_ref   vdd vdd wl0 qr qbr vdd 0 ref_cell

* gates of the 19 precharge slices on pch_b
xpch_pre  vdd pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=54.0 l=0.15 ad=15.66 as=15.66 pd=110.6 ps=110.6

* wiring estimates, as in the core
cw_ck     ck    0 12f
cw_ckb    ckb   0 12f
cw_wlg0_b wlg0_b 0 4f
cw_wlg1_b wlg1_b 0 4f
cw_wl_en  wl_en 0 2f
cw_wl_en_d wl_en_d 0 2f
cw_wsel0  wsel0 0 5f
cw_wsel1  wsel1 0 5f
cw_wen    wen_data 0 5f
cw_pch_b  pch_b 0 1f
cw_sae    sae   0 4.4f
cw_cut_b  cut_b 0 5f
cw_rwl    rwl   0 4.8f
cw_rbl    rbl   0 2f
cw_wl0    wl0   0 8.5f

.ic v(q0_0)=0  v(qb0_0)={vdd}  v(q0_1)=0  v(qb0_1)={vdd}  v(q0_2)=0  v(qb0_2)={vdd}
.ic v(q0_3)=0  v(qb0_3)={vdd}  v(q0_4)=0  v(qb0_4)={vdd}  v(q0_5)=0  v(qb0_5)={vdd}
.ic v(q0_6)=0  v(qb0_6)={vdd}  v(q0_7)=0  v(qb0_7)={vdd}  v(q0_8)=0  v(qb0_8)={vdd}
.ic v(q0_9)=0  v(qb0_9)={vdd}  v(q0_10)=0 v(qb0_10)={vdd} v(q0_11)=0 v(qb0_11)={vdd}
.ic v(q0_12)=0 v(qb0_12)={vdd} v(q0_13)=0 v(qb0_13)={vdd} v(q0_14)=0 v(qb0_14)={vdd}
.ic v(q0_15)=0 v(qb0_15)={vdd} v(qr)=0    v(qbr)={vdd}

* ----------------------------------------------------------------------------
* Delays at each code
* ----------------------------------------------------------------------------

.save v(half) v(rwl) v(rbl) v(sae) v(wl0) v(cut_b)

.control
set num_threads=1

* The code sources are set by alter, so the deck is parsed once. The last
* edge, SAE at code 0, comes at 1.65 ns at tt and 2.21 ns at ss_cold. A 5 ps
* step cap moved every delay by under 0.4% from a 2 ps cap at tt.
let step = 0
while step < 8
  let c0_level = vdd_level*(step - 2*floor(step/2))
  let c1_level = vdd_level*(floor(step/2) - 2*floor(step/4))
  let c2_level = vdd_level*floor(step/4)
  alter vc0 dc = $&c0_level
  alter vc1 dc = $&c1_level
  alter vc2 dc = $&c2_level
  tran 1p 2.8n 0 5p

  let vh = v(half)[0]
  let vt = 2*vh - 0.6
  * a failed measure keeps the -1 set here
  let t_rwl = -1
  let t_rbl = -1
  let t_sae = -1
  let t_cut = -1
  let t_top = -1
  meas tran t_rwl when v(rwl)=vh rise=1
  meas tran t_rbl when v(rbl)=vt fall=1
  meas tran t_sae when v(sae)=vh rise=1
  meas tran t_cut when v(wl0)=vh fall=1
  meas tran wl_top max v(wl0)
  if wl_top < vh
    meas tran t_top max_at v(wl0)
    let t_cut = t_top
  end
  if t_rwl > 0 and t_rbl > t_rwl and t_sae > t_rbl and t_cut > t_rbl
    let trip_ps = 1e12*(t_rbl - t_rwl)
    let sae_ps  = 1e12*(t_sae - t_rbl)
    let cut_ps  = 1e12*(t_cut - t_rbl)
    echo trip_ps_$&step = $&trip_ps
    echo sae_ps_$&step = $&sae_ps
    echo cut_ps_$&step = $&cut_ps
  else
    echo replica_sae: code $&step gave no trip, SAE or cut in order
    quit 1
  end
  destroy all
  let step = step + 1
end
.endc

.end
