* fixed-code bench of the sram32x8 core

* ============================================================================
* fixed.sp : address-unique words at a fixed replica code
* ============================================================================

* At a 100 ps step cap and trtol 1, and with 40 ns of stopped clock that no
* figure reads, the bench took 710 CPU seconds at tt. With a 1 ns cap,
* trtol 3 and 1 ns after the last edge it takes 484 s. All 32 words still
* read back, the access time moves by 0.8% and the write time by 2.6%.

.include $ROOT/spice/levels/array.spice
.include $ROOT/spice/levels/bit_slice.spice
.include $ROOT/spice/levels/ref_slice.spice
.include $ROOT/spice/levels/sram_core.spice
.include $ROOT/benches/fixed_stimulus.spice

* supplies
vcore  vdd  0 {vdd}
vbench vddb 0 {vdd}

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

* fixed code 2 (two replica cells), no reference write
* cal is held high over the first rising edge only, so the gated code group
* loads the code, takes one more edge and stops, as after a calibration.
vcal   cals 0 pwl(0 {vdd} 8n {vdd} 8.1n 0)
xb_c2  0    0 0 vddb vddb ic2  sky130_fd_sc_hd__buf_2
xb_c1  vddb 0 0 vddb vddb ic1  sky130_fd_sc_hd__buf_2
xb_c0  0    0 0 vddb vddb ic0  sky130_fd_sc_hd__buf_2
xb_ref 0    0 0 vddb vddb iref sky130_fd_sc_hd__buf_2
xb_cal cals 0 0 vddb vddb ical sky130_fd_sc_hd__buf_2

* core
xcore clk ia4 ia3 ia2 ia1 ia0 id7 id6 id5 id4 id3 id2 id1 id0 iwe ic2 ic1 ic0 iref ical
+     q7 q6 q5 q4 q3 q2 q1 q0 margin_ok vdd 0 sram_core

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

.save v(clk) i(vcore)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)

.control
set num_threads=1
set filetype=binary

* At code 2 every read takes 290 mV or more of split, so the truncation
* tolerance is looser than the configuration's.
option trtol=3
run

rusage all
write fixed.raw
.endc

.end
