* march bench of the sram32x8 macro

* ============================================================================
* march.sp : calibration, checkerboard and distinct words
* ============================================================================

* At a 100 ps step cap and trtol 1 the march took 929 CPU seconds at tt for
* 23,902 accepted points, and 1034 s at ss_cold, where the initial operating
* point alone took 98 s of gmin stepping. A fifth of the points sat at the
* cap in the quiet part of each cycle, and one idle cycle came before the
* first write. The first write now takes edge 9, and after the calibration
* the cap is lifted and trtol is 3. The run takes 648 s at tt for 14,060
* points and 746 s at ss_cold. Every count is unchanged at five corners and
* every figure lies within 3.5%, the standby current aside (sram32x8 design
* failures, sections 2.14 to 2.16).

.include $ROOT/spice/levels/array.spice
.include $ROOT/spice/levels/bit_slice.spice
.include $ROOT/spice/levels/ref_slice.spice
.include $ROOT/spice/levels/sram_core.spice
.include $ROOT/spice/levels/sram32x8.spice
.include $ROOT/benches/march_stimulus.spice

.model sram_cal_logic d_cosim delay=10p simulation="ivlng" sim_args=["$ROOT/build/rtl/sram_cal.vvp"]

* supplies
* The macro has its own source, so its energy and standby current exclude
* the bench's buffers and loads.
vmacro vdd  0 {vdd}
vbench vddb 0 {vdd}

* clock through a kit buffer
xclk clk_src 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_4

* macro
xmacro clk reset a4 a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 we
+      q7 q6 q5 q4 q3 q2 q1 q0 cal_done vdd 0 sram32x8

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

* figures and flags
.save v(clk) v(reset) v(cal_done) i(vmacro)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.save v(xmacro.margin_ok) v(xmacro.ic0) v(xmacro.ic1) v(xmacro.ic2) v(xmacro.iref_we)
.save v(xmacro.xcore.c0q) v(xmacro.xcore.c1q) v(xmacro.xcore.c2q)

.control
set num_threads=1
set filetype=binary

* calibration at the configuration's trtol and the plan's 100 ps step cap
stop when time = 92n
stop when time = 865n
run

* The search has decided by 92 ns (cal_done rises near 90.3 ns), and the
* first user inputs move at 93 ns. The reads after it take 180 mV or more
* of split at the calibrated code, so the truncation tolerance is loosened
* and the step cap lifted to a fiftieth of the run from there on. ngspice
* caps trtol at xtrtol (1 by default) on every run or resume of a deck with
* XSPICE devices, so both are set.
set nostepsizelimit
set xtrtol=3
option trtol=3
resume

* The clock stopped at 860 ns. Trapezoidal steps leave a ringing of some
* 40 uA from point to point in the supply current, so gear integration
* takes the stopped-clock stretch that the standby current is read from.
option method=gear
resume

rusage all
write march.raw
.endc

.end
