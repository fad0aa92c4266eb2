front_end: clock to address register, replica word line and data word line

* ============================================================================
* front_end.sp : clock, register, decode and word-line launch
* ============================================================================

* Run by benches/model/model_run.py, which includes the corner header and cells.
* One read at code 4 from row 12 to row 3: a1 and a2 rise, a3 and a4 fall.

.param t_clock = 0.4n
* The word line crosses at 1.38 ns at tt and 2.01 ns at ss_cold.
.param t_stop  = 2.8n

* supplies
vcore  vdd  0 {vdd}
vbench vddb 0 {vdd}
vhalf  half 0 {vdd/2}

* one amplifier's gate load on sae
.include $ROOT/benches/sae_load.spice

* access gates of an idle row of 17 cells, half with the channel on
.subckt row_load wl vdd vss
xon  vss wl vss vss sky130_fd_pr__nfet_01v8 w=10.2 l=0.15 ad=2.958 as=1.479 pd=30.26 ps=15.13
xoff vdd wl vdd vss sky130_fd_pr__nfet_01v8 w=10.2 l=0.15 ad=2.958 as=1.479 pd=30.26 ps=15.13
.ends row_load

* ----------------------------------------------------------------------------
* Clock through a kit buffer
* ----------------------------------------------------------------------------

vclk clk_src 0 pwl(0 0 {t_clock} 0 {t_clock + 100p} {vdd})
xclk clk_src 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_4

* ----------------------------------------------------------------------------
* Input registers, state set below
* ----------------------------------------------------------------------------

* The din group is stopped, as in a read. The code group is clocked, as in a
* calibration read, and loads code 4.
xgate_d   clk  0   0    ck_d ckb_d vdd 0 clock_gate
xgate_c   clk  vdd calq ck_c ckb_c vdd 0 clock_gate

xr_a0     0    ck ckb a0q a0qb vdd 0 input_reg
xr_a1     vdd  ck ckb a1q a1qb vdd 0 input_reg
xr_a2     vdd  ck ckb a2q a2qb vdd 0 input_reg
xr_a3     0    ck ckb a3q a3qb vdd 0 input_reg
xr_a4     0    ck ckb a4q a4qb vdd 0 input_reg
xr_d0     0    ck_d ckb_d d0q d0qb vdd 0 input_reg
xr_d1     0    ck_d ckb_d d1q d1qb vdd 0 input_reg
xr_d2     0    ck_d ckb_d d2q d2qb vdd 0 input_reg
xr_d3     0    ck_d ckb_d d3q d3qb vdd 0 input_reg
xr_d4     0    ck_d ckb_d d4q d4qb vdd 0 input_reg
xr_d5     0    ck_d ckb_d d5q d5qb vdd 0 input_reg
xr_d6     0    ck_d ckb_d d6q d6qb vdd 0 input_reg
xr_d7     0    ck_d ckb_d d7q d7qb vdd 0 input_reg
xr_we     0    ck ckb weq weqb vdd 0 input_reg
xr_cal    vdd  ck ckb calq calqb vdd 0 input_reg
xr_c0     0    ck_c ckb_c c0q c0qb vdd 0 input_reg
xr_c1     0    ck_c ckb_c c1q c1qb vdd 0 input_reg
xr_c2     vdd  ck_c ckb_c c2q c2qb vdd 0 input_reg
xr_ref_we 0    ck_c ckb_c ref_weq ref_weqb vdd 0 input_reg

* ----------------------------------------------------------------------------
* Timing path as in sram_core
* ----------------------------------------------------------------------------

xtiming   clk weq ref_weq a0q a4q a4qb wl_en_d cut_b ck ckb pch_b wl_en rwl_enb
+         wlg0_b wlg1_b wr wen_data wen_ref wsel0 wsel1 wsel_ref vdd 0 timing_ctl
xsae_copy wl_en wl_en_d vdd 0 sae_copy
xdecoder  a1q a1qb a2q a2qb a3q a3qb a4q a4qb rowb0 rowb1 rowb2 rowb3 rowb4 rowb5 rowb6 rowb7
+         rowb8 rowb9 rowb10 rowb11 rowb12 rowb13 rowb14 rowb15 vdd 0 row_decoder
xwl0      rowb0  wlg0_b wl0  vdd 0 wl_driver
xwl1      rowb1  wlg0_b wl1  vdd 0 wl_driver
xwl2      rowb2  wlg0_b wl2  vdd 0 wl_driver
xwl3      rowb3  wlg0_b wl3  vdd 0 wl_driver
xwl4      rowb4  wlg0_b wl4  vdd 0 wl_driver
xwl5      rowb5  wlg0_b wl5  vdd 0 wl_driver
xwl6      rowb6  wlg0_b wl6  vdd 0 wl_driver
xwl7      rowb7  wlg0_b wl7  vdd 0 wl_driver
xwl8      rowb8  wlg1_b wl8  vdd 0 wl_driver
xwl9      rowb9  wlg1_b wl9  vdd 0 wl_driver
xwl10     rowb10 wlg1_b wl10 vdd 0 wl_driver
xwl11     rowb11 wlg1_b wl11 vdd 0 wl_driver
xwl12     rowb12 wlg1_b wl12 vdd 0 wl_driver
xwl13     rowb13 wlg1_b wl13 vdd 0 wl_driver
xwl14     rowb14 wlg1_b wl14 vdd 0 wl_driver
xwl15     rowb15 wlg1_b wl15 vdd 0 wl_driver
xrwl      wr     rwl_enb rwl vdd 0 wl_driver

* replica bitline and sense enable, each amplifier's share of sae
xreplica  rbl rwl pch_b c0q c0qb c1q c1qb c2q c2qb vdd 0 replica_column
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
* Word-line loads
* ----------------------------------------------------------------------------

* Row 3 is read with its 16 cells and reference filler on precharged
* bitlines. The other rows carry their access gates as two devices.
xc3_0     vdd vdd wl3 q3_0  qb3_0  vdd 0 bitcell
xc3_1     vdd vdd wl3 q3_1  qb3_1  vdd 0 bitcell
xc3_2     vdd vdd wl3 q3_2  qb3_2  vdd 0 bitcell
xc3_3     vdd vdd wl3 q3_3  qb3_3  vdd 0 bitcell
xc3_4     vdd vdd wl3 q3_4  qb3_4  vdd 0 bitcell
xc3_5     vdd vdd wl3 q3_5  qb3_5  vdd 0 bitcell
xc3_6     vdd vdd wl3 q3_6  qb3_6  vdd 0 bitcell
xc3_7     vdd vdd wl3 q3_7  qb3_7  vdd 0 bitcell
xc3_8     vdd vdd wl3 q3_8  qb3_8  vdd 0 bitcell
xc3_9     vdd vdd wl3 q3_9  qb3_9  vdd 0 bitcell
xc3_10    vdd vdd wl3 q3_10 qb3_10 vdd 0 bitcell
xc3_11    vdd vdd wl3 q3_11 qb3_11 vdd 0 bitcell
xc3_12    vdd vdd wl3 q3_12 qb3_12 vdd 0 bitcell
xc3_13    vdd vdd wl3 q3_13 qb3_13 vdd 0 bitcell
xc3_14    vdd vdd wl3 q3_14 qb3_14 vdd 0 bitcell
xc3_15    vdd vdd wl3 q3_15 qb3_15 vdd 0 bitcell
xc3_ref   vdd vdd wl3 vdd 0 tied_cell
xrow0     wl0  vdd 0 row_load
xrow1     wl1  vdd 0 row_load
xrow2     wl2  vdd 0 row_load
xrow4     wl4  vdd 0 row_load
xrow5     wl5  vdd 0 row_load
xrow6     wl6  vdd 0 row_load
xrow7     wl7  vdd 0 row_load
xrow8     wl8  vdd 0 row_load
xrow9     wl9  vdd 0 row_load
xrow10    wl10 vdd 0 row_load
xrow11    wl11 vdd 0 row_load
xrow12    wl12 vdd 0 row_load
xrow13    wl13 vdd 0 row_load
xrow14    wl14 vdd 0 row_load
xrow15    wl15 vdd 0 row_load

* ----------------------------------------------------------------------------
* Other loads
* ----------------------------------------------------------------------------

* Each register output sees its own gates in the slices, the replica and the
* timing control. Those of a0 and the data are wire and mux gates here.
xa0_mux   vdd a0q  vdd vdd sky130_fd_pr__pfet_01v8 w=48.0 l=0.15 ad=13.92 as=13.92 pd=98.6 ps=98.6
xa0b_mux  vdd a0qb vdd vdd sky130_fd_pr__pfet_01v8 w=48.0 l=0.15 ad=13.92 as=13.92 pd=98.6 ps=98.6
xpch_pre  vdd pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=54.0 l=0.15 ad=15.66 as=15.66 pd=110.6 ps=110.6

* wiring estimates, as in the core
cw_ck        ck        0 12f
cw_ckb       ckb       0 12f
cw_ck_d      ck_d      0 6f
cw_ckb_d     ckb_d     0 6f
cw_ck_c      ck_c      0 4f
cw_ckb_c     ckb_c     0 4f
cw_pch_b     pch_b     0 1f
cw_sae       sae       0 4.4f
cw_cut_b     cut_b     0 5f
cw_wlg0_b    wlg0_b    0 4f
cw_wlg1_b    wlg1_b    0 4f
cw_rwl       rwl       0 4.8f
cw_rbl       rbl       0 2f
cw_a0q       a0q       0 5f
cw_a0qb      a0qb      0 5f
cw_wsel0     wsel0     0 5f
cw_wsel1     wsel1     0 5f
cw_wen_data  wen_data  0 5f
cw_wl_en     wl_en     0 2f
cw_wl_en_d   wl_en_d   0 2f
cw_rowb0     rowb0     0 1.0f
cw_rowb1     rowb1     0 1.0f
cw_rowb2     rowb2     0 1.0f
cw_rowb3     rowb3     0 1.0f
cw_rowb4     rowb4     0 1.0f
cw_rowb5     rowb5     0 1.0f
cw_rowb6     rowb6     0 1.0f
cw_rowb7     rowb7     0 1.0f
cw_rowb8     rowb8     0 1.0f
cw_rowb9     rowb9     0 1.0f
cw_rowb10    rowb10    0 1.0f
cw_rowb11    rowb11    0 1.0f
cw_rowb12    rowb12    0 1.0f
cw_rowb13    rowb13    0 1.0f
cw_rowb14    rowb14    0 1.0f
cw_rowb15    rowb15    0 1.0f
cw_wl0       wl0       0 8.5f
cw_wl1       wl1       0 8.5f
cw_wl2       wl2       0 8.5f
cw_wl3       wl3       0 8.5f
cw_wl4       wl4       0 8.5f
cw_wl5       wl5       0 8.5f
cw_wl6       wl6       0 8.5f
cw_wl7       wl7       0 8.5f
cw_wl8       wl8       0 8.5f
cw_wl9       wl9       0 8.5f
cw_wl10      wl10      0 8.5f
cw_wl11      wl11      0 8.5f
cw_wl12      wl12      0 8.5f
cw_wl13      wl13      0 8.5f
cw_wl14      wl14      0 8.5f
cw_wl15      wl15      0 8.5f

* ----------------------------------------------------------------------------
* State before the edge
* ----------------------------------------------------------------------------

.ic v(xr_a0.s1)={vdd}     v(a0q)=0         v(a0qb)={vdd}
.ic v(xr_a1.s1)={vdd}     v(a1q)=0         v(a1qb)={vdd}
.ic v(xr_a2.s1)={vdd}     v(a2q)=0         v(a2qb)={vdd}
.ic v(xr_a3.s1)=0         v(a3q)={vdd}     v(a3qb)=0
.ic v(xr_a4.s1)=0         v(a4q)={vdd}     v(a4qb)=0
.ic v(xr_d0.s1)={vdd}     v(d0q)=0         v(d0qb)={vdd}
.ic v(xr_d1.s1)={vdd}     v(d1q)=0         v(d1qb)={vdd}
.ic v(xr_d2.s1)={vdd}     v(d2q)=0         v(d2qb)={vdd}
.ic v(xr_d3.s1)={vdd}     v(d3q)=0         v(d3qb)={vdd}
.ic v(xr_d4.s1)={vdd}     v(d4q)=0         v(d4qb)={vdd}
.ic v(xr_d5.s1)={vdd}     v(d5q)=0         v(d5qb)={vdd}
.ic v(xr_d6.s1)={vdd}     v(d6q)=0         v(d6qb)={vdd}
.ic v(xr_d7.s1)={vdd}     v(d7q)=0         v(d7qb)={vdd}
.ic v(xr_we.s1)={vdd}     v(weq)=0         v(weqb)={vdd}
.ic v(xr_c0.s1)={vdd}     v(c0q)=0         v(c0qb)={vdd}
.ic v(xr_c1.s1)={vdd}     v(c1q)=0         v(c1qb)={vdd}
.ic v(xr_c2.s1)=0         v(c2q)={vdd}     v(c2qb)=0
.ic v(xr_ref_we.s1)={vdd} v(ref_weq)=0     v(ref_weqb)={vdd}

* row 3 cells hold 0 on q
.ic v(q3_0)=0  v(qb3_0)={vdd}  v(q3_1)=0  v(qb3_1)={vdd}  v(q3_2)=0  v(qb3_2)={vdd}
.ic v(q3_3)=0  v(qb3_3)={vdd}  v(q3_4)=0  v(qb3_4)={vdd}  v(q3_5)=0  v(qb3_5)={vdd}
.ic v(q3_6)=0  v(qb3_6)={vdd}  v(q3_7)=0  v(qb3_7)={vdd}  v(q3_8)=0  v(qb3_8)={vdd}
.ic v(q3_9)=0  v(qb3_9)={vdd}  v(q3_10)=0 v(qb3_10)={vdd} v(q3_11)=0 v(qb3_11)={vdd}
.ic v(q3_12)=0 v(qb3_12)={vdd} v(q3_13)=0 v(qb3_13)={vdd} v(q3_14)=0 v(qb3_14)={vdd}
.ic v(q3_15)=0 v(qb3_15)={vdd}

* ----------------------------------------------------------------------------
* Delays
* ----------------------------------------------------------------------------

.save v(half) v(clk) v(a1q) v(a2q) v(a3q) v(a4q) v(rwl) v(wl3) v(wl12) v(sae) v(rbl)

* A 5 ps cap moved the delays by under 1 ps from a 2 ps cap at tt.
.tran 1p {t_stop} 0 5p

.control
set num_threads=1
run

let vh = v(half)[0]

* a failed measure keeps the -1 set here
let t_clk = -1
let t_a1  = -1
let t_a2  = -1
let t_a3  = -1
let t_a4  = -1
let t_rwl = -1
let t_wl  = -1
meas tran t_clk when v(clk)=vh rise=1
meas tran t_a1  when v(a1q)=vh rise=1
meas tran t_a2  when v(a2q)=vh rise=1
meas tran t_a3  when v(a3q)=vh fall=1
meas tran t_a4  when v(a4q)=vh fall=1
meas tran t_rwl when v(rwl)=vh rise=1
meas tran t_wl  when v(wl3)=vh rise=1

let t_q = t_a1
if t_a2 > t_q
  let t_q = t_a2
end
if t_a3 > t_q
  let t_q = t_a3
end
if t_a4 > t_q
  let t_q = t_a4
end
let first_q = t_a1
if t_a2 < first_q
  let first_q = t_a2
end
if t_a3 < first_q
  let first_q = t_a3
end
if t_a4 < first_q
  let first_q = t_a4
end

if t_clk > 0 and first_q > t_clk and t_rwl > t_q and t_wl > t_rwl
  let clock_q_ps = 1e12*(t_q - t_clk)
  let decode_ps  = 1e12*(t_rwl - t_q)
  let lead_ps    = 1e12*(t_wl - t_rwl)
  echo clock_q_ps = $&clock_q_ps
  echo decode_ps = $&decode_ps
  echo lead_ps = $&lead_ps
else
  echo front_end: a register output or a word line never crossed vdd/2 in order
  quit 1
end
.endc

.end
