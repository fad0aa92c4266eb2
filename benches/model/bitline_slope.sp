bitline_slope: data and reference split growth at the amplifier inputs

* ============================================================================
* bitline_slope.sp : split growth of a data cell and of ref_cell
* ============================================================================

* Run by benches/model/model_run.py, which includes the corner header and cells.
* Row 0 opens through its own driver and stays open, with SAE low, so both
* splits grow at the cells' read currents into the loaded bitlines. Row 0 of
* column 0 and ref_cell hold 0, every other cell on the read bitlines 1.

.include $ROOT/spice/levels/bit_slice.spice
.include $ROOT/spice/levels/ref_slice.spice

.param t_release = 0.3n
.param t_open    = 0.6n
.param t_stop    = 2.0n

* data split window, mV
.param data_low  = 100
.param data_high = 400

* reference split window, mV
.param ref_low   = 50
.param ref_high  = 200

* supplies
vcore  vdd  0 {vdd}
vbench vddb 0 {vdd}
vhalf  half 0 {vdd/2}
vdlo   data_low_level  0 {data_low/1000}
vdhi   data_high_level 0 {data_high/1000}
vrlo   ref_low_level   0 {ref_low/1000}
vrhi   ref_high_level  0 {ref_high/1000}

* ----------------------------------------------------------------------------
* Controls through kit buffers
* ----------------------------------------------------------------------------

vpch   pch_src 0 pwl(0 0 {t_release - 0.1n} 0 {t_release} {vdd})
xbpch  pch_src 0 0 vddb vddb pch_b sky130_fd_sc_hd__buf_4
vwlg   wlg_src 0 pwl(0 {vdd} {t_open - 0.1n} {vdd} {t_open} 0)
xbwlg  wlg_src 0 0 vddb vddb wlg_b sky130_fd_sc_hd__buf_4

* ----------------------------------------------------------------------------
* Word line 0 through its driver
* ----------------------------------------------------------------------------

* row selected, no cut
xwl0      0 wlg_b wl0 vdd 0 wl_driver
cw_wl0    wl0 0 8.5f

* ----------------------------------------------------------------------------
* Columns
* ----------------------------------------------------------------------------

* data column pair of bit 0, column 0 read
xr0c0     bl0   blb0   wl0  q_r0c0   qb_r0c0   vdd 0 bitcell
xr1c0     bl0   blb0   0    q_r1c0   qb_r1c0   vdd 0 bitcell
xr2c0     bl0   blb0   0    q_r2c0   qb_r2c0   vdd 0 bitcell
xr3c0     bl0   blb0   0    q_r3c0   qb_r3c0   vdd 0 bitcell
xr4c0     bl0   blb0   0    q_r4c0   qb_r4c0   vdd 0 bitcell
xr5c0     bl0   blb0   0    q_r5c0   qb_r5c0   vdd 0 bitcell
xr6c0     bl0   blb0   0    q_r6c0   qb_r6c0   vdd 0 bitcell
xr7c0     bl0   blb0   0    q_r7c0   qb_r7c0   vdd 0 bitcell
xr8c0     bl0   blb0   0    q_r8c0   qb_r8c0   vdd 0 bitcell
xr9c0     bl0   blb0   0    q_r9c0   qb_r9c0   vdd 0 bitcell
xr10c0    bl0   blb0   0    q_r10c0  qb_r10c0  vdd 0 bitcell
xr11c0    bl0   blb0   0    q_r11c0  qb_r11c0  vdd 0 bitcell
xr12c0    bl0   blb0   0    q_r12c0  qb_r12c0  vdd 0 bitcell
xr13c0    bl0   blb0   0    q_r13c0  qb_r13c0  vdd 0 bitcell
xr14c0    bl0   blb0   0    q_r14c0  qb_r14c0  vdd 0 bitcell
xr15c0    bl0   blb0   0    q_r15c0  qb_r15c0  vdd 0 bitcell
xr0c1     bl1   blb1   wl0  q_r0c1   qb_r0c1   vdd 0 bitcell
xr1c1     bl1   blb1   0    q_r1c1   qb_r1c1   vdd 0 bitcell
xr2c1     bl1   blb1   0    q_r2c1   qb_r2c1   vdd 0 bitcell
xr3c1     bl1   blb1   0    q_r3c1   qb_r3c1   vdd 0 bitcell
xr4c1     bl1   blb1   0    q_r4c1   qb_r4c1   vdd 0 bitcell
xr5c1     bl1   blb1   0    q_r5c1   qb_r5c1   vdd 0 bitcell
xr6c1     bl1   blb1   0    q_r6c1   qb_r6c1   vdd 0 bitcell
xr7c1     bl1   blb1   0    q_r7c1   qb_r7c1   vdd 0 bitcell
xr8c1     bl1   blb1   0    q_r8c1   qb_r8c1   vdd 0 bitcell
xr9c1     bl1   blb1   0    q_r9c1   qb_r9c1   vdd 0 bitcell
xr10c1    bl1   blb1   0    q_r10c1  qb_r10c1  vdd 0 bitcell
xr11c1    bl1   blb1   0    q_r11c1  qb_r11c1  vdd 0 bitcell
xr12c1    bl1   blb1   0    q_r12c1  qb_r12c1  vdd 0 bitcell
xr13c1    bl1   blb1   0    q_r13c1  qb_r13c1  vdd 0 bitcell
xr14c1    bl1   blb1   0    q_r14c1  qb_r14c1  vdd 0 bitcell
xr15c1    bl1   blb1   0    q_r15c1  qb_r15c1  vdd 0 bitcell

* reference column
xr0c16    refbl refblb wl0  q_ref    qb_ref    vdd 0 ref_cell
xr1c16    refbl refblb 0    vdd 0 tied_cell
xr2c16    refbl refblb 0    vdd 0 tied_cell
xr3c16    refbl refblb 0    vdd 0 tied_cell
xr4c16    refbl refblb 0    vdd 0 tied_cell
xr5c16    refbl refblb 0    vdd 0 tied_cell
xr6c16    refbl refblb 0    vdd 0 tied_cell
xr7c16    refbl refblb 0    vdd 0 tied_cell
xr8c16    refbl refblb 0    vdd 0 tied_cell
xr9c16    refbl refblb 0    vdd 0 tied_cell
xr10c16   refbl refblb 0    vdd 0 tied_cell
xr11c16   refbl refblb 0    vdd 0 tied_cell
xr12c16   refbl refblb 0    vdd 0 tied_cell
xr13c16   refbl refblb 0    vdd 0 tied_cell
xr14c16   refbl refblb 0    vdd 0 tied_cell
xr15c16   refbl refblb 0    vdd 0 tied_cell

* the other 14 cells of row 0
xload2    vdd   vdd    wl0  vdd 0 tied_cell
xload3    vdd   vdd    wl0  vdd 0 tied_cell
xload4    vdd   vdd    wl0  vdd 0 tied_cell
xload5    vdd   vdd    wl0  vdd 0 tied_cell
xload6    vdd   vdd    wl0  vdd 0 tied_cell
xload7    vdd   vdd    wl0  vdd 0 tied_cell
xload8    vdd   vdd    wl0  vdd 0 tied_cell
xload9    vdd   vdd    wl0  vdd 0 tied_cell
xload10   vdd   vdd    wl0  vdd 0 tied_cell
xload11   vdd   vdd    wl0  vdd 0 tied_cell
xload12   vdd   vdd    wl0  vdd 0 tied_cell
xload13   vdd   vdd    wl0  vdd 0 tied_cell
xload14   vdd   vdd    wl0  vdd 0 tied_cell
xload15   vdd   vdd    wl0  vdd 0 tied_cell

* bitline wire, as in the array
cbl0   bl0    0 6.4f
cblb0  blb0   0 6.4f
cbl1   bl1    0 6.4f
cblb1  blb1   0 6.4f
crbl   refbl  0 6.4f
crblb  refblb 0 6.4f

* ----------------------------------------------------------------------------
* Slices, amplifiers off
* ----------------------------------------------------------------------------

* column 0 selected for read (rsel0_b low), writes off, sae low
xslice0 bl0 blb0 bl1 blb1 pch_b 0 vdd 0 0 0 vdd 0 0 q0 vdd 0 bit_slice
xref    refbl refblb pch_b 0 0 0 0 vdd margin_ok vdd 0 ref_slice
xql     q0 0 0 vddb vddb q_load sky130_fd_sc_hd__inv_2
cq      q0 0 15f

.ic v(q_r0c0)=0     v(qb_r0c0)={vdd}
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
.ic v(q_r0c1)={vdd} v(qb_r0c1)=0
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
.ic v(q_ref)=0     v(qb_ref)={vdd}

* ----------------------------------------------------------------------------
* Split growth
* ----------------------------------------------------------------------------

.save v(half) v(wl0) v(xslice0.sbl) v(xslice0.sblb) v(xref.sbl) v(xref.sblb)
.save v(data_low_level) v(data_high_level) v(ref_low_level) v(ref_high_level)

.tran 1p {t_stop} 0 2p

.control
set num_threads=1
run

let vh     = v(half)[0]
let d_low  = v(data_low_level)[0]
let d_high = v(data_high_level)[0]
let r_low  = v(ref_low_level)[0]
let r_high = v(ref_high_level)[0]
let data_split = v(xslice0.sblb) - v(xslice0.sbl)
let ref_split  = v(xref.sblb) - v(xref.sbl)

* a failed measure keeps the -1 set here
let t_wl = -1
let t_d1 = -1
let t_d2 = -1
let t_r1 = -1
let t_r2 = -1
meas tran t_wl when v(wl0)=vh rise=1
meas tran t_d1 when data_split=d_low rise=1
meas tran t_d2 when data_split=d_high rise=1
meas tran t_r1 when ref_split=r_low rise=1
meas tran t_r2 when ref_split=r_high rise=1

* The straight line through the two crossings gives the slope, and its
* zero crossing after the word line gives the lag.
if t_wl > 0 and t_d1 > t_wl and t_d2 > t_d1 and t_r1 > t_wl and t_r2 > t_r1
  let data_slope = 1e-12*1000*(d_high - d_low)/(t_d2 - t_d1)
  let ref_slope  = 1e-12*1000*(r_high - r_low)/(t_r2 - t_r1)
  let data_lag   = 1e12*(t_d1 - t_wl) - 1000*d_low/data_slope
  let ref_lag    = 1e12*(t_r1 - t_wl) - 1000*r_low/ref_slope
  echo data_slope_mv_per_ps = $&data_slope
  echo data_lag_ps = $&data_lag
  echo ref_slope_mv_per_ps = $&ref_slope
  echo ref_lag_ps = $&ref_lag
else
  echo bitline_slope: a split never crossed its window after the word line rose
  quit 1
end
.endc

.end
