front_end: clock to address register, replica word line and data word line

* ============================================================================
* front_end.sp : clock, register, decode and word-line launch
* ============================================================================

* Run by benches/model/model_run.py, which includes the corner header and cells.
* One read at code 4 from row 12 to row 3: a1 and a2 rise, a3 and a4 fall.
* The core's wiring comes from spice/levels/front_end.spice, typed by the
* core's own generator.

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
* Core's registers, timing path, replica and sense enable
* ----------------------------------------------------------------------------

* A read of row 12 to row 3 at code 4: din stopped with we low, the code
* group clocked with cal high.
.include $ROOT/spice/levels/front_end.spice

xfe  clk 0 0 vdd vdd 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 vdd
+    a0q a0qb a1q a2q a3q a4q pch_b sae rbl rwl
+    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 front_end

* each amplifier's share of sae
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

* word-line wiring, as in the array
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

.ic v(xfe.xr_a0.s1)={vdd}   v(a0q)=0                v(a0qb)={vdd}
.ic v(xfe.xr_a1.s1)={vdd}   v(a1q)=0                v(xfe.a1qb)={vdd}
.ic v(xfe.xr_a2.s1)={vdd}   v(a2q)=0                v(xfe.a2qb)={vdd}
.ic v(xfe.xr_a3.s1)=0       v(a3q)={vdd}            v(xfe.a3qb)=0
.ic v(xfe.xr_a4.s1)=0       v(a4q)={vdd}            v(xfe.a4qb)=0
.ic v(xfe.xr_d0.s1)={vdd}   v(xfe.d0q)=0            v(xfe.d0qb)={vdd}
.ic v(xfe.xr_d1.s1)={vdd}   v(xfe.d1q)=0            v(xfe.d1qb)={vdd}
.ic v(xfe.xr_d2.s1)={vdd}   v(xfe.d2q)=0            v(xfe.d2qb)={vdd}
.ic v(xfe.xr_d3.s1)={vdd}   v(xfe.d3q)=0            v(xfe.d3qb)={vdd}
.ic v(xfe.xr_d4.s1)={vdd}   v(xfe.d4q)=0            v(xfe.d4qb)={vdd}
.ic v(xfe.xr_d5.s1)={vdd}   v(xfe.d5q)=0            v(xfe.d5qb)={vdd}
.ic v(xfe.xr_d6.s1)={vdd}   v(xfe.d6q)=0            v(xfe.d6qb)={vdd}
.ic v(xfe.xr_d7.s1)={vdd}   v(xfe.d7q)=0            v(xfe.d7qb)={vdd}
.ic v(xfe.xr_we.s1)={vdd}   v(xfe.weq)=0            v(xfe.weqb)={vdd}
.ic v(xfe.xr_c0.s1)={vdd}   v(xfe.c0q)=0            v(xfe.c0qb)={vdd}
.ic v(xfe.xr_c1.s1)={vdd}   v(xfe.c1q)=0            v(xfe.c1qb)={vdd}
.ic v(xfe.xr_c2.s1)=0       v(xfe.c2q)={vdd}        v(xfe.c2qb)=0
.ic v(xfe.xr_ref_we.s1)={vdd} v(xfe.ref_weq)=0       v(xfe.ref_weqb)={vdd}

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
