* reset of the sram32x8 macro close to the clock edge of a write

* ============================================================================
* reset_edge.sp : reset ahead of a write edge, then recalibration
* ============================================================================

.include $ROOT/spice/levels/array.spice
.include $ROOT/spice/levels/bit_slice.spice
.include $ROOT/spice/levels/ref_slice.spice
.include $ROOT/spice/levels/sram_core.spice
.include $ROOT/spice/levels/sram32x8.spice
.include $ROOT/benches/reset_edge_stimulus.spice

.model sram_cal_logic d_cosim delay=10p simulation="ivlng" sim_args=["$ROOT/build/rtl/sram_cal.vvp"]

* time from the second reset's ramp to the clock source's ramp (ns)
.param advance=1.0

* supplies
vmacro vdd  0 {vdd}
vbench vddb 0 {vdd}

* clock through a kit buffer
xclk clk_src 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_4

* macro
xmacro clk reset a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 we
+      q7 q6 q5 q4 q3 q2 q1 q0 cal_done vdd 0 sram32x8

* dout loads
xl0 q0 0 0 vddb vddb l0 sky130_fd_sc_hd__inv_2
xl1 q1 0 0 vddb vddb l1 sky130_fd_sc_hd__inv_2
xl2 q2 0 0 vddb vddb l2 sky130_fd_sc_hd__inv_2
xl3 q3 0 0 vddb vddb l3 sky130_fd_sc_hd__inv_2
xl4 q4 0 0 vddb vddb l4 sky130_fd_sc_hd__inv_2
xl5 q5 0 0 vddb vddb l5 sky130_fd_sc_hd__inv_2
xl6 q6 0 0 vddb vddb l6 sky130_fd_sc_hd__inv_2
xl7 q7 0 0 vddb vddb l7 sky130_fd_sc_hd__inv_2
cw0 q0 0 15f
cw1 q1 0 15f
cw2 q2 0 15f
cw3 q3 0 15f
cw4 q4 0 15f
cw5 q5 0 15f
cw6 q6 0 15f
cw7 q7 0 15f

* pins and flags
.save v(clk) v(reset) v(cal_done) v(we)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.save v(xmacro.margin_ok) v(xmacro.ic0) v(xmacro.ic1) v(xmacro.ic2) v(xmacro.iref_we) v(xmacro.iwe)

.control
set num_threads=1
set filetype=binary
run
write reset_edge.raw
.endc

.end
