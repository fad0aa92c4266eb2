* column bench: split at sense enable after calibration

* ============================================================================
* column.sp : calibration and one read of a data column
* ============================================================================

* Run time. Every clock cycle costs about 275 time points, most of them in
* the 2 ns after each edge, whether a figure is read in it or not. The
* previous deck held reset over two rising clock edges and ran on for 20 ns
* after the edge that ends the measured read, 125 ns with 12 rising edges and
* 16,591 Newton iterations at tt. Reset now rises and falls before the first
* edge and the run stops just after the edge that ends the read, 85.5 ns with
* 9 rising edges and 11,501 iterations. Beside five other runs on the
* machine, one run at tt took 33 to 46 CPU s where the previous deck took 47
* to 54 s. The 100 ps step cap is kept, because a 200 ps cap saved only 7% of
* the iterations and moved a bitline's fall at ff_hot from 6.0 to 7.7 mV.

.include $ROOT/spice/levels/bit_slice.spice
.include $ROOT/spice/levels/ref_slice.spice
.include $ROOT/spice/levels/column.spice

.model sram_cal_logic d_cosim delay=10p simulation="ivlng" sim_args=["$ROOT/build/rtl/sram_cal.vvp"]
* The input bridges switch 1 ps after the crossing. With a 10 ps delay and
* trtol restored, the solver stepped back behind a clock event that d_cosim
* had already run, and the run was void (time reversal).
.model pin_in  adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model pin_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* supplies
vcol   vdd  0 {vdd}
vbench vddb 0 {vdd}

* clock through a kit buffer, reset, and a user who only reads word 0
vclk   clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
xclk   clk_src 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_4
* The controller resets at once and counts its synchroniser edges from the
* release, so no clock edge is needed while reset is high.
vreset reset 0 pwl(0 0 0.5n 0 0.6n {vdd} 2.5n {vdd} 2.6n 0)

* controller and its output stage
ain   [clk reset margin_ok] [lclk lreset lmargin] pin_in
acal  [lclk lreset zero zero zero zero zero zero zero zero zero zero zero zero zero zero lmargin]
+     [ka4 ka3 ka2 ka1 ka0 kd7 kd6 kd5 kd4 kd3 kd2 kd1 kd0 kwe kc2 kc1 kc0 kref_we kcal kdone]
+     sram_cal_logic
azero [vss_logic] [zero] pin_in
vzero vss_logic 0 0
aout  [ka4 ka3 ka2 ka1 ka0 kwe kc2 kc1 kc0 kref_we kcal kdone]
+     [ba4 ba3 ba2 ba1 ba0 bwe bc2 bc1 bc0 bref_we bcal bdone] pin_out
xo_a4     ba4     0 0 vdd vdd ia4     sky130_fd_sc_hd__buf_2
xo_a3     ba3     0 0 vdd vdd ia3     sky130_fd_sc_hd__buf_2
xo_a2     ba2     0 0 vdd vdd ia2     sky130_fd_sc_hd__buf_2
xo_a1     ba1     0 0 vdd vdd ia1     sky130_fd_sc_hd__buf_2
xo_a0     ba0     0 0 vdd vdd ia0     sky130_fd_sc_hd__buf_2
xo_we     bwe     0 0 vdd vdd iwe     sky130_fd_sc_hd__buf_2
xo_c2     bc2     0 0 vdd vdd ic2     sky130_fd_sc_hd__buf_2
xo_c1     bc1     0 0 vdd vdd ic1     sky130_fd_sc_hd__buf_2
xo_c0     bc0     0 0 vdd vdd ic0     sky130_fd_sc_hd__buf_2
xo_ref_we bref_we 0 0 vdd vdd iref_we sky130_fd_sc_hd__buf_2
xo_cal    bcal    0 0 vdd vdd ical    sky130_fd_sc_hd__buf_2
xo_done   bdone   0 0 vdd vdd cal_done sky130_fd_sc_hd__buf_2

* column under test
xcol clk ia4 ia3 ia2 ia1 ia0 iwe ic2 ic1 ic0 iref_we ical q margin_ok vdd 0 column
xl0  q 0 0 vddb vddb l0 sky130_fd_sc_hd__inv_2
cw0  q 0 15f

* initial state
* The cell read (row 0, column 0) holds 0 and the other data cells hold 1. The
* reference cell starts at 1, so only a reference write that takes clears it.
.ic v(xcol.q_r0c0)=0     v(xcol.qb_r0c0)={vdd}
.ic v(xcol.q_r0c1)={vdd}  v(xcol.qb_r0c1)=0
.ic v(xcol.q_r1c0)={vdd}  v(xcol.qb_r1c0)=0
.ic v(xcol.q_r1c1)={vdd}  v(xcol.qb_r1c1)=0
.ic v(xcol.q_r2c0)={vdd}  v(xcol.qb_r2c0)=0
.ic v(xcol.q_r2c1)={vdd}  v(xcol.qb_r2c1)=0
.ic v(xcol.q_r3c0)={vdd}  v(xcol.qb_r3c0)=0
.ic v(xcol.q_r3c1)={vdd}  v(xcol.qb_r3c1)=0
.ic v(xcol.q_r4c0)={vdd}  v(xcol.qb_r4c0)=0
.ic v(xcol.q_r4c1)={vdd}  v(xcol.qb_r4c1)=0
.ic v(xcol.q_r5c0)={vdd}  v(xcol.qb_r5c0)=0
.ic v(xcol.q_r5c1)={vdd}  v(xcol.qb_r5c1)=0
.ic v(xcol.q_r6c0)={vdd}  v(xcol.qb_r6c0)=0
.ic v(xcol.q_r6c1)={vdd}  v(xcol.qb_r6c1)=0
.ic v(xcol.q_r7c0)={vdd}  v(xcol.qb_r7c0)=0
.ic v(xcol.q_r7c1)={vdd}  v(xcol.qb_r7c1)=0
.ic v(xcol.q_r8c0)={vdd}  v(xcol.qb_r8c0)=0
.ic v(xcol.q_r8c1)={vdd}  v(xcol.qb_r8c1)=0
.ic v(xcol.q_r9c0)={vdd}  v(xcol.qb_r9c0)=0
.ic v(xcol.q_r9c1)={vdd}  v(xcol.qb_r9c1)=0
.ic v(xcol.q_r10c0)={vdd} v(xcol.qb_r10c0)=0
.ic v(xcol.q_r10c1)={vdd} v(xcol.qb_r10c1)=0
.ic v(xcol.q_r11c0)={vdd} v(xcol.qb_r11c0)=0
.ic v(xcol.q_r11c1)={vdd} v(xcol.qb_r11c1)=0
.ic v(xcol.q_r12c0)={vdd} v(xcol.qb_r12c0)=0
.ic v(xcol.q_r12c1)={vdd} v(xcol.qb_r12c1)=0
.ic v(xcol.q_r13c0)={vdd} v(xcol.qb_r13c0)=0
.ic v(xcol.q_r13c1)={vdd} v(xcol.qb_r13c1)=0
.ic v(xcol.q_r14c0)={vdd} v(xcol.qb_r14c0)=0
.ic v(xcol.q_r14c1)={vdd} v(xcol.qb_r14c1)=0
.ic v(xcol.q_r15c0)={vdd} v(xcol.qb_r15c0)=0
.ic v(xcol.q_r15c1)={vdd} v(xcol.qb_r15c1)=0
.ic v(xcol.q_r0c16)={vdd} v(xcol.qb_r0c16)=0

.save v(clk) v(reset) v(cal_done) v(q) v(margin_ok) v(ic0) v(ic1) v(ic2) v(iref_we)
.save v(xcol.sae) v(xcol.xslice.sbl) v(xcol.xslice.sblb) v(xcol.xref.sbl) v(xcol.xref.sblb)
.save v(xcol.q_r0c16) v(xcol.bl0) v(xcol.blb0) v(xcol.refbl) v(xcol.refblb)
.save v(xcol.rsel0_b) v(xcol.rsel_ref_b) v(xcol.wl0)

.tran 100p 85.5n

.control
set num_threads=1
set filetype=binary
run
rusage all
write column.raw
.endc

.end
