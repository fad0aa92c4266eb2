* read energy of the sram32x8 core by block group

* ============================================================================
* energy_groups.sp : one supply per block group, fixed code
* ============================================================================

.include $ROOT/spice/levels/array.spice
.include $ROOT/spice/levels/sram_core_groups.spice
.include $ROOT/benches/energy_stimulus.spice

.param code=3
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* supplies
vbitline  vdd_bitline  0 {vdd}
vsae      vdd_sae      0 {vdd}
vtiming   vdd_timing   0 {vdd}
vwordline vdd_wordline 0 {vdd}
vamp      vdd_amp      0 {vdd}
voutput   vdd_output   0 {vdd}
vregister vdd_register 0 {vdd}
vbench    vddb         0 {vdd}

* clock and inputs through kit buffers
xclk  clk_src 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_4
xb_a4 a4 0 0 vddb vddb ia4 sky130_fd_sc_hd__buf_2
xb_a3 a3 0 0 vddb vddb ia3 sky130_fd_sc_hd__buf_2
xb_a2 a2 0 0 vddb vddb ia2 sky130_fd_sc_hd__buf_2
xb_a1 a1 0 0 vddb vddb ia1 sky130_fd_sc_hd__buf_2
xb_a0 a0 0 0 vddb vddb ia0 sky130_fd_sc_hd__buf_2
xb_d7 d7 0 0 vddb vddb id7 sky130_fd_sc_hd__buf_2
xb_d6 d6 0 0 vddb vddb id6 sky130_fd_sc_hd__buf_2
xb_d5 d5 0 0 vddb vddb id5 sky130_fd_sc_hd__buf_2
xb_d4 d4 0 0 vddb vddb id4 sky130_fd_sc_hd__buf_2
xb_d3 d3 0 0 vddb vddb id3 sky130_fd_sc_hd__buf_2
xb_d2 d2 0 0 vddb vddb id2 sky130_fd_sc_hd__buf_2
xb_d1 d1 0 0 vddb vddb id1 sky130_fd_sc_hd__buf_2
xb_d0 d0 0 0 vddb vddb id0 sky130_fd_sc_hd__buf_2
xb_we we 0 0 vddb vddb iwe sky130_fd_sc_hd__buf_2

* fixed code, no reference write
* cal is held high over the first rising edge only, so the gated code group
* loads the code, takes one more edge and stops, as after a calibration.
vcal   cals 0 pwl(0 {vdd} 8n {vdd} 8.1n 0)
vc2    c2s 0 {vdd*bit2}
vc1    c1s 0 {vdd*bit1}
vc0    c0s 0 {vdd*bit0}
xb_c2  c2s 0 0 vddb vddb ic2  sky130_fd_sc_hd__buf_2
xb_c1  c1s 0 0 vddb vddb ic1  sky130_fd_sc_hd__buf_2
xb_c0  c0s 0 0 vddb vddb ic0  sky130_fd_sc_hd__buf_2
xb_ref 0   0 0 vddb vddb iref sky130_fd_sc_hd__buf_2
xb_cal cals 0 0 vddb vddb ical sky130_fd_sc_hd__buf_2

* core
xcore clk ia4 ia3 ia2 ia1 ia0 id7 id6 id5 id4 id3 id2 id1 id0 iwe ic2 ic1 ic0 iref ical
+     q7 q6 q5 q4 q3 q2 q1 q0 margin_ok
+     vdd_bitline vdd_sae vdd_timing vdd_wordline vdd_amp vdd_output vdd_register 0
+     sram_core_groups

* dout loads, an inv_2 input and 15 fF of wire each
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

.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.save i(vbitline) i(vsae) i(vtiming) i(vwordline) i(vamp) i(voutput) i(vregister)

.control
set num_threads=1
set filetype=binary
run
write energy_groups.raw
.endc

.end
