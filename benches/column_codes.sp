* column at a forced replica code: data and reference split, margin result

* ============================================================================
* column_codes.sp : split against code, no calibration
* ============================================================================

.include $ROOT/spice/levels/bit_slice.spice
.include $ROOT/spice/levels/ref_slice.spice
.include $ROOT/spice/levels/column.spice

.param code=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* supplies
vcol   vdd  0 {vdd}
vbench vddb 0 {vdd}

* clock, code and mode through kit buffers; every cycle reads word 0
vclk   clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
xclk   clk_src 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_4
vc2    c2s 0 {vdd*bit2}
vc1    c1s 0 {vdd*bit1}
vc0    c0s 0 {vdd*bit0}
xb_c2  c2s  0 0 vddb vddb ic2  sky130_fd_sc_hd__buf_2
xb_c1  c1s  0 0 vddb vddb ic1  sky130_fd_sc_hd__buf_2
xb_c0  c0s  0 0 vddb vddb ic0  sky130_fd_sc_hd__buf_2
xb_lo  0    0 0 vddb vddb ilo  sky130_fd_sc_hd__buf_2
xb_cal vddb 0 0 vddb vddb ical sky130_fd_sc_hd__buf_2

xcol clk ilo ilo ilo ilo ilo ilo ic2 ic1 ic0 ilo ical q margin_ok vdd 0 column
xl0  q 0 0 vddb vddb l0 sky130_fd_sc_hd__inv_2
cw0  q 0 15f

* data and reference cells of row 0 hold the known value 0
.ic v(xcol.q_r0c0)=0 v(xcol.qb_r0c0)={vdd} v(xcol.q_r0c16)=0 v(xcol.qb_r0c16)={vdd}

* the second read ends the figures at 20 ns
.save v(vdd) v(xcol.sae) v(xcol.xslice.sbl) v(xcol.xslice.sblb) v(xcol.xref.sbl)
.save v(xcol.xref.sblb) v(margin_ok) v(xcol.bl0)
.tran 100p 20n

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
meas tran tsae when v(xcol.sae)=$&half rise=2
meas tran data_high find v(xcol.xslice.sblb) when v(xcol.sae)=$&half rise=2
meas tran data_low  find v(xcol.xslice.sbl)  when v(xcol.sae)=$&half rise=2
meas tran ref_high  find v(xcol.xref.sblb)   when v(xcol.sae)=$&half rise=2
meas tran ref_low   find v(xcol.xref.sbl)    when v(xcol.sae)=$&half rise=2
* margin_ok is cleared at the next precharge, so it is read before the
* falling clock edge
meas tran margin    find v(margin_ok) at=19.5n
meas tran bl_min    min v(xcol.bl0) from=15n to=20n
let split = (data_high - data_low) * 1000
let ref_split = (ref_high - ref_low) * 1000
let passed = 0
if margin > half
  let passed = 1
end
echo "split_mv = $&split"
echo "ref_split_mv = $&ref_split"
echo "margin_pass = $&passed"
let swing = (v(vdd)[0] - bl_min) * 1000
echo "bitline_swing_mv = $&swing"
.endc

.end
