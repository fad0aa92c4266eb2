write_path: word-line rise to cell flip in the column's real write sequence

* ============================================================================
* write_path.sp : write time of one data column
* ============================================================================

.include $ROOT/spice/levels/bit_slice.spice
.include $ROOT/spice/levels/ref_slice.spice

* supplies
vcore  vdd  0 {vdd}
vbench vddb 0 {vdd}
vhalf  half 0 {vdd/2}

* clock and inputs through kit buffers
* A read of word 0, then one write to each cell of rows 0 and 1, each from
* the opposite state, then a read of word 3 with the code stepped from 6 to 7.
* Inputs move 2 ns before each rising edge.
vclk  clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
xclk  clk_src 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_4
vwe   we_src 0 pwl(0 0 13n 0 13.1n {vdd} 53n {vdd} 53.1n 0)
vc0   c0_src 0 pwl(0 0 53n 0 53.1n {vdd})
va0   a0_src 0 pwl(0 0 23n 0 23.1n {vdd} 33n {vdd} 33.1n 0 43n 0 43.1n {vdd})
va1   a1_src 0 pwl(0 0 33n 0 33.1n {vdd})
vd0   d0_src 0 pwl(0 0 13n 0 13.1n {vdd} 23n {vdd} 23.1n 0 43n 0 43.1n {vdd})
xbwe   we_src 0 0 vddb vddb we sky130_fd_sc_hd__buf_2
xba0   a0_src 0 0 vddb vddb a0 sky130_fd_sc_hd__buf_2
xba1   a1_src 0 0 vddb vddb a1 sky130_fd_sc_hd__buf_2
xbd0   d0_src 0 0 vddb vddb d0 sky130_fd_sc_hd__buf_2
xbc0   c0_src 0 0 vddb vddb c0 sky130_fd_sc_hd__buf_2

* input registers and clock gates as in the core, with cal held high
xgate_d    clk    we 0 ck_d ckb_d vdd 0 clock_gate
xgate_c    clk    vdd calq ck_c ckb_c vdd 0 clock_gate
xr_a0      a0     ck ckb a0q a0qb vdd 0 input_reg
xr_a1      a1     ck ckb a1q a1qb vdd 0 input_reg
xr_a2      0      ck ckb a2q a2qb vdd 0 input_reg
xr_a3      0      ck ckb a3q a3qb vdd 0 input_reg
xr_a4      0      ck ckb a4q a4qb vdd 0 input_reg
xr_we      we     ck ckb weq weqb vdd 0 input_reg
xr_cal     vdd    ck ckb calq calqb vdd 0 input_reg
xr_d0      d0     ck_d ckb_d d0q d0qb vdd 0 input_reg
xr_d1      0      ck_d ckb_d d1q d1qb vdd 0 input_reg
xr_d2      0      ck_d ckb_d d2q d2qb vdd 0 input_reg
xr_d3      0      ck_d ckb_d d3q d3qb vdd 0 input_reg
xr_d4      0      ck_d ckb_d d4q d4qb vdd 0 input_reg
xr_d5      0      ck_d ckb_d d5q d5qb vdd 0 input_reg
xr_d6      0      ck_d ckb_d d6q d6qb vdd 0 input_reg
xr_d7      0      ck_d ckb_d d7q d7qb vdd 0 input_reg
xr_c0      c0     ck_c ckb_c c0q c0qb vdd 0 input_reg
xr_c1      vdd    ck_c ckb_c c1q c1qb vdd 0 input_reg
xr_c2      vdd    ck_c ckb_c c2q c2qb vdd 0 input_reg
xr_ref_we  0      ck_c ckb_c ref_weq ref_weqb vdd 0 input_reg

* timing, decoder and word-line drivers
* Typed out as in sram_core, so a change to the timing path in gen_core.py
* must be repeated here.
xtiming   clk weq ref_weq a0q a4q a4qb wl_en_d cut_b ck ckb pch_b wl_en rwl_enb
+         wlg0_b wlg1_b wr wen_data wen_ref wsel0 wsel1 wsel_ref vdd 0 timing_ctl
xsae_copy wl_en wl_en_d vdd 0 sae_copy
xdecoder  a1q a1qb a2q a2qb a3q a3qb a4q a4qb rowb0 rowb1 rowb2 rowb3 rowb4 rowb5 rowb6 rowb7 rowb8 rowb9 rowb10 rowb11 rowb12 rowb13 rowb14 rowb15 vdd 0 row_decoder
xwl0      rowb0 wlg0_b wl0 vdd 0 wl_driver
xwl1      rowb1 wlg0_b wl1 vdd 0 wl_driver
xwl2      rowb2 wlg0_b wl2 vdd 0 wl_driver
xwl3      rowb3 wlg0_b wl3 vdd 0 wl_driver
xwl4      rowb4 wlg0_b wl4 vdd 0 wl_driver
xwl5      rowb5 wlg0_b wl5 vdd 0 wl_driver
xwl6      rowb6 wlg0_b wl6 vdd 0 wl_driver
xwl7      rowb7 wlg0_b wl7 vdd 0 wl_driver
xwl8      rowb8 wlg1_b wl8 vdd 0 wl_driver
xwl9      rowb9 wlg1_b wl9 vdd 0 wl_driver
xwl10     rowb10 wlg1_b wl10 vdd 0 wl_driver
xwl11     rowb11 wlg1_b wl11 vdd 0 wl_driver
xwl12     rowb12 wlg1_b wl12 vdd 0 wl_driver
xwl13     rowb13 wlg1_b wl13 vdd 0 wl_driver
xwl14     rowb14 wlg1_b wl14 vdd 0 wl_driver
xwl15     rowb15 wlg1_b wl15 vdd 0 wl_driver
xrwl      wr rwl_enb rwl vdd 0 wl_driver

* replica bitline and sense enable
xreplica  rbl rwl pch_b c0q c0qb c1q c1qb c2q c2qb vdd 0 replica_column
xsae_gen  rbl pch_b sae cut_b wlf vdd 0 sae_gen

* data column pair and reference column
xr0c0     bl0 blb0 wl0 q_r0c0 qb_r0c0 vdd 0 bitcell
xr0c1     bl1 blb1 wl0 q_r0c1 qb_r0c1 vdd 0 bitcell
xr1c0     bl0 blb0 wl1 q_r1c0 qb_r1c0 vdd 0 bitcell
xr1c1     bl1 blb1 wl1 q_r1c1 qb_r1c1 vdd 0 bitcell
xr2c0     bl0 blb0 wl2 q_r2c0 qb_r2c0 vdd 0 bitcell
xr2c1     bl1 blb1 wl2 q_r2c1 qb_r2c1 vdd 0 bitcell
xr3c0     bl0 blb0 wl3 q_r3c0 qb_r3c0 vdd 0 bitcell
xr3c1     bl1 blb1 wl3 q_r3c1 qb_r3c1 vdd 0 bitcell
xr4c0     bl0 blb0 wl4 q_r4c0 qb_r4c0 vdd 0 bitcell
xr4c1     bl1 blb1 wl4 q_r4c1 qb_r4c1 vdd 0 bitcell
xr5c0     bl0 blb0 wl5 q_r5c0 qb_r5c0 vdd 0 bitcell
xr5c1     bl1 blb1 wl5 q_r5c1 qb_r5c1 vdd 0 bitcell
xr6c0     bl0 blb0 wl6 q_r6c0 qb_r6c0 vdd 0 bitcell
xr6c1     bl1 blb1 wl6 q_r6c1 qb_r6c1 vdd 0 bitcell
xr7c0     bl0 blb0 wl7 q_r7c0 qb_r7c0 vdd 0 bitcell
xr7c1     bl1 blb1 wl7 q_r7c1 qb_r7c1 vdd 0 bitcell
xr8c0     bl0 blb0 wl8 q_r8c0 qb_r8c0 vdd 0 bitcell
xr8c1     bl1 blb1 wl8 q_r8c1 qb_r8c1 vdd 0 bitcell
xr9c0     bl0 blb0 wl9 q_r9c0 qb_r9c0 vdd 0 bitcell
xr9c1     bl1 blb1 wl9 q_r9c1 qb_r9c1 vdd 0 bitcell
xr10c0     bl0 blb0 wl10 q_r10c0 qb_r10c0 vdd 0 bitcell
xr10c1     bl1 blb1 wl10 q_r10c1 qb_r10c1 vdd 0 bitcell
xr11c0     bl0 blb0 wl11 q_r11c0 qb_r11c0 vdd 0 bitcell
xr11c1     bl1 blb1 wl11 q_r11c1 qb_r11c1 vdd 0 bitcell
xr12c0     bl0 blb0 wl12 q_r12c0 qb_r12c0 vdd 0 bitcell
xr12c1     bl1 blb1 wl12 q_r12c1 qb_r12c1 vdd 0 bitcell
xr13c0     bl0 blb0 wl13 q_r13c0 qb_r13c0 vdd 0 bitcell
xr13c1     bl1 blb1 wl13 q_r13c1 qb_r13c1 vdd 0 bitcell
xr14c0     bl0 blb0 wl14 q_r14c0 qb_r14c0 vdd 0 bitcell
xr14c1     bl1 blb1 wl14 q_r14c1 qb_r14c1 vdd 0 bitcell
xr15c0     bl0 blb0 wl15 q_r15c0 qb_r15c0 vdd 0 bitcell
xr15c1     bl1 blb1 wl15 q_r15c1 qb_r15c1 vdd 0 bitcell
xr0c16    refbl refblb wl0 q_r0c16 qb_r0c16 vdd 0 ref_cell
xr1c16    refbl refblb wl1 vdd 0 tied_cell
xr2c16    refbl refblb wl2 vdd 0 tied_cell
xr3c16    refbl refblb wl3 vdd 0 tied_cell
xr4c16    refbl refblb wl4 vdd 0 tied_cell
xr5c16    refbl refblb wl5 vdd 0 tied_cell
xr6c16    refbl refblb wl6 vdd 0 tied_cell
xr7c16    refbl refblb wl7 vdd 0 tied_cell
xr8c16    refbl refblb wl8 vdd 0 tied_cell
xr9c16    refbl refblb wl9 vdd 0 tied_cell
xr10c16    refbl refblb wl10 vdd 0 tied_cell
xr11c16    refbl refblb wl11 vdd 0 tied_cell
xr12c16    refbl refblb wl12 vdd 0 tied_cell
xr13c16    refbl refblb wl13 vdd 0 tied_cell
xr14c16    refbl refblb wl14 vdd 0 tied_cell
xr15c16    refbl refblb wl15 vdd 0 tied_cell

* the other 14 cells on rows 0 and 1, as word-line load
xload0_2   vdd vdd wl0 vdd 0 tied_cell
xload0_3   vdd vdd wl0 vdd 0 tied_cell
xload0_4   vdd vdd wl0 vdd 0 tied_cell
xload0_5   vdd vdd wl0 vdd 0 tied_cell
xload0_6   vdd vdd wl0 vdd 0 tied_cell
xload0_7   vdd vdd wl0 vdd 0 tied_cell
xload0_8   vdd vdd wl0 vdd 0 tied_cell
xload0_9   vdd vdd wl0 vdd 0 tied_cell
xload0_10  vdd vdd wl0 vdd 0 tied_cell
xload0_11  vdd vdd wl0 vdd 0 tied_cell
xload0_12  vdd vdd wl0 vdd 0 tied_cell
xload0_13  vdd vdd wl0 vdd 0 tied_cell
xload0_14  vdd vdd wl0 vdd 0 tied_cell
xload0_15  vdd vdd wl0 vdd 0 tied_cell
xload1_2   vdd vdd wl1 vdd 0 tied_cell
xload1_3   vdd vdd wl1 vdd 0 tied_cell
xload1_4   vdd vdd wl1 vdd 0 tied_cell
xload1_5   vdd vdd wl1 vdd 0 tied_cell
xload1_6   vdd vdd wl1 vdd 0 tied_cell
xload1_7   vdd vdd wl1 vdd 0 tied_cell
xload1_8   vdd vdd wl1 vdd 0 tied_cell
xload1_9   vdd vdd wl1 vdd 0 tied_cell
xload1_10  vdd vdd wl1 vdd 0 tied_cell
xload1_11  vdd vdd wl1 vdd 0 tied_cell
xload1_12  vdd vdd wl1 vdd 0 tied_cell
xload1_13  vdd vdd wl1 vdd 0 tied_cell
xload1_14  vdd vdd wl1 vdd 0 tied_cell
xload1_15  vdd vdd wl1 vdd 0 tied_cell

* bit slice under test, seven loading slices, reference slice
* The loading slices carry the real enable, select, precharge and sense-enable
* gates, with bitline wire in place of their columns.
xslice0   bl0 blb0 bl1 blb1 pch_b a0q a0qb wsel0 wsel1 d0q d0qb wen_data sae dout0 vdd 0 bit_slice
xslice1   lbl1a lblb1a lbl1b lblb1b pch_b a0q a0qb wsel0 wsel1 d1q d1qb wen_data sae dout1 vdd 0 bit_slice
xslice2   lbl2a lblb2a lbl2b lblb2b pch_b a0q a0qb wsel0 wsel1 d2q d2qb wen_data sae dout2 vdd 0 bit_slice
xslice3   lbl3a lblb3a lbl3b lblb3b pch_b a0q a0qb wsel0 wsel1 d3q d3qb wen_data sae dout3 vdd 0 bit_slice
xslice4   lbl4a lblb4a lbl4b lblb4b pch_b a0q a0qb wsel0 wsel1 d4q d4qb wen_data sae dout4 vdd 0 bit_slice
xslice5   lbl5a lblb5a lbl5b lblb5b pch_b a0q a0qb wsel0 wsel1 d5q d5qb wen_data sae dout5 vdd 0 bit_slice
xslice6   lbl6a lblb6a lbl6b lblb6b pch_b a0q a0qb wsel0 wsel1 d6q d6qb wen_data sae dout6 vdd 0 bit_slice
xslice7   lbl7a lblb7a lbl7b lblb7b pch_b a0q a0qb wsel0 wsel1 d7q d7qb wen_data sae dout7 vdd 0 bit_slice
xref      refbl refblb pch_b 0 wsel_ref wen_ref sae 0 margin_ok vdd 0 ref_slice

* wiring estimates, as in the core
cw_bl0       bl0       0 6.40f
cw_blb0      blb0      0 6.40f
cw_bl1       bl1       0 6.40f
cw_blb1      blb1      0 6.40f
cw_refbl     refbl     0 6.40f
cw_refblb    refblb    0 6.40f
cw_lbl1a     lbl1a     0 6.40f
cw_lblb1a    lblb1a    0 6.40f
cw_lbl1b     lbl1b     0 6.40f
cw_lblb1b    lblb1b    0 6.40f
cw_lbl2a     lbl2a     0 6.40f
cw_lblb2a    lblb2a    0 6.40f
cw_lbl2b     lbl2b     0 6.40f
cw_lblb2b    lblb2b    0 6.40f
cw_lbl3a     lbl3a     0 6.40f
cw_lblb3a    lblb3a    0 6.40f
cw_lbl3b     lbl3b     0 6.40f
cw_lblb3b    lblb3b    0 6.40f
cw_lbl4a     lbl4a     0 6.40f
cw_lblb4a    lblb4a    0 6.40f
cw_lbl4b     lbl4b     0 6.40f
cw_lblb4b    lblb4b    0 6.40f
cw_lbl5a     lbl5a     0 6.40f
cw_lblb5a    lblb5a    0 6.40f
cw_lbl5b     lbl5b     0 6.40f
cw_lblb5b    lblb5b    0 6.40f
cw_lbl6a     lbl6a     0 6.40f
cw_lblb6a    lblb6a    0 6.40f
cw_lbl6b     lbl6b     0 6.40f
cw_lblb6b    lblb6b    0 6.40f
cw_lbl7a     lbl7a     0 6.40f
cw_lblb7a    lblb7a    0 6.40f
cw_lbl7b     lbl7b     0 6.40f
cw_lblb7b    lblb7b    0 6.40f
cw_wl0       wl0       0 8.50f
cw_wl1       wl1       0 8.50f
cw_wl2       wl2       0 8.50f
cw_wl3       wl3       0 8.50f
cw_wl4       wl4       0 8.50f
cw_wl5       wl5       0 8.50f
cw_wl6       wl6       0 8.50f
cw_wl7       wl7       0 8.50f
cw_wl8       wl8       0 8.50f
cw_wl9       wl9       0 8.50f
cw_wl10      wl10      0 8.50f
cw_wl11      wl11      0 8.50f
cw_wl12      wl12      0 8.50f
cw_wl13      wl13      0 8.50f
cw_wl14      wl14      0 8.50f
cw_wl15      wl15      0 8.50f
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
cw_d0q       d0q       0 2.0f
cw_d0qb      d0qb      0 2.0f
cw_d1q       d1q       0 2.0f
cw_d1qb      d1qb      0 2.0f
cw_d2q       d2q       0 2.0f
cw_d2qb      d2qb      0 2.0f
cw_d3q       d3q       0 2.0f
cw_d3qb      d3qb      0 2.0f
cw_d4q       d4q       0 2.0f
cw_d4qb      d4qb      0 2.0f
cw_d5q       d5q       0 2.0f
cw_d5qb      d5qb      0 2.0f
cw_d6q       d6q       0 2.0f
cw_d6qb      d6qb      0 2.0f
cw_d7q       d7q       0 2.0f
cw_d7qb      d7qb      0 2.0f

* initial state, the inverse of a physical checkerboard
.ic v(q_r0c0)=0          v(qb_r0c0)={vdd}
.ic v(q_r0c1)={vdd}      v(qb_r0c1)=0
.ic v(q_r1c0)={vdd}      v(qb_r1c0)=0
.ic v(q_r1c1)=0          v(qb_r1c1)={vdd}
.ic v(q_r2c0)=0          v(qb_r2c0)={vdd}
.ic v(q_r2c1)={vdd}      v(qb_r2c1)=0
.ic v(q_r3c0)={vdd}      v(qb_r3c0)=0
.ic v(q_r3c1)=0          v(qb_r3c1)={vdd}
.ic v(q_r4c0)=0          v(qb_r4c0)={vdd}
.ic v(q_r4c1)={vdd}      v(qb_r4c1)=0
.ic v(q_r5c0)={vdd}      v(qb_r5c0)=0
.ic v(q_r5c1)=0          v(qb_r5c1)={vdd}
.ic v(q_r6c0)=0          v(qb_r6c0)={vdd}
.ic v(q_r6c1)={vdd}      v(qb_r6c1)=0
.ic v(q_r7c0)={vdd}      v(qb_r7c0)=0
.ic v(q_r7c1)=0          v(qb_r7c1)={vdd}
.ic v(q_r8c0)=0          v(qb_r8c0)={vdd}
.ic v(q_r8c1)={vdd}      v(qb_r8c1)=0
.ic v(q_r9c0)={vdd}      v(qb_r9c0)=0
.ic v(q_r9c1)=0          v(qb_r9c1)={vdd}
.ic v(q_r10c0)=0         v(qb_r10c0)={vdd}
.ic v(q_r10c1)={vdd}     v(qb_r10c1)=0
.ic v(q_r11c0)={vdd}     v(qb_r11c0)=0
.ic v(q_r11c1)=0         v(qb_r11c1)={vdd}
.ic v(q_r12c0)=0         v(qb_r12c0)={vdd}
.ic v(q_r12c1)={vdd}     v(qb_r12c1)=0
.ic v(q_r13c0)={vdd}     v(qb_r13c0)=0
.ic v(q_r13c1)=0         v(qb_r13c1)={vdd}
.ic v(q_r14c0)=0         v(qb_r14c0)={vdd}
.ic v(q_r14c1)={vdd}     v(qb_r14c1)=0
.ic v(q_r15c0)={vdd}     v(qb_r15c0)=0
.ic v(q_r15c1)=0         v(qb_r15c1)={vdd}
.ic v(q_r0c16)=0         v(qb_r0c16)={vdd}
.ic v(xr_d0.s1)={vdd}    v(d0q)=0   v(d0qb)={vdd}

* ============================================================================
* Analysis
* ============================================================================

.save v(half) v(clk) v(ck) v(pch_b) v(wl_en) v(wl_en_d) v(wlg0_b) v(wlg1_b) v(wen_data) v(wsel0) v(wsel1)
.save v(wl0) v(wl1) v(bl0) v(blb0) v(bl1) v(blb1) v(cut_b) v(wlf) v(rbl)
.save v(xslice0.xwd.tail) v(a0q) v(a0qb) v(weq) v(rwl)
.save v(ck_d) v(ck_c) v(c0q) v(c0qb) v(sae)
.save v(xslice0.wbl) v(xslice0.wblb) v(xslice0.sbl) v(xslice0.sblb) v(d0q) v(d0qb)
.save v(q_r0c0) v(qb_r0c0) v(q_r0c1) v(qb_r0c1) v(q_r1c0) v(qb_r1c0) v(q_r1c1) v(qb_r1c1)

* Halving the step to 5 ps moves write_ns by less than 0.3% at tt and ss_cold.
.tran 10p 62n

.control
set num_threads=1
set filetype=binary
run
write write_path.raw

* Each write is timed from its word line crossing vdd/2 after the clock edge
* to the cell's q crossing vdd/2. A measure that fails keeps the -1 set here.
let vh      = v(half)[0]
let rise1   = -1
let rise2   = -1
let rise3   = -1
let rise4   = -1
let flip1   = -1
let flip2   = -1
let flip3   = -1
let flip4   = -1
meas tran rise1 when v(wl0)=vh rise=1 td=15n
meas tran flip1 when v(q_r0c0)=vh rise=1 td=15n
meas tran rise2 when v(wl0)=vh rise=1 td=25n
meas tran flip2 when v(q_r0c1)=vh fall=1 td=25n
meas tran rise3 when v(wl1)=vh rise=1 td=35n
meas tran flip3 when v(q_r1c0)=vh fall=1 td=35n
meas tran rise4 when v(wl1)=vh rise=1 td=45n
meas tran flip4 when v(q_r1c1)=vh rise=1 td=45n

let missing = 0
if rise1 < 0 or rise2 < 0 or rise3 < 0 or rise4 < 0
  let missing = 1
end
if flip1 < rise1 or flip2 < rise2 or flip3 < rise3 or flip4 < rise4
  let missing = 1
end
if missing = 0
  let one_ns  = 1e9*(flip1 - rise1)
  let zero_ns = 1e9*(flip2 - rise2)
  if 1e9*(flip4 - rise4) > one_ns
    let one_ns = 1e9*(flip4 - rise4)
  end
  if 1e9*(flip3 - rise3) > zero_ns
    let zero_ns = 1e9*(flip3 - rise3)
  end
  let write_ns = one_ns
  if zero_ns > one_ns
    let write_ns = zero_ns
  end
  echo write_one_ns = $&one_ns
  echo write_zero_ns = $&zero_ns
  echo write_ns = $&write_ns
else
  echo write_path: a word line or a cell never crossed vdd/2
  quit 1
end

* The gated din clock must bring d0 to the write driver before wen_data
* rises, and the gated code clock must bring the code step to the replica
* cell gate (c0q) before the replica word line rises.
let dset1 = -1
let dset2 = -1
let wen1  = -1
let wen2  = -1
let sel   = -1
let rrise = -1
meas tran dset1 when v(d0q)=vh rise=1 td=15n
meas tran wen1  when v(wen_data)=vh rise=1 td=15n
meas tran dset2 when v(d0q)=vh fall=1 td=25n
meas tran wen2  when v(wen_data)=vh rise=1 td=25n
meas tran sel   when v(c0q)=vh rise=1 td=55n
meas tran rrise when v(rwl)=vh rise=1 td=55n
if dset1 > 0 and dset2 > 0 and wen1 > 0 and wen2 > 0 and sel > 0 and rrise > 0
  let din_lead_ns = 1e9*(wen1 - dset1)
  if 1e9*(wen2 - dset2) < din_lead_ns
    let din_lead_ns = 1e9*(wen2 - dset2)
  end
  let code_lead_ns = 1e9*(rrise - sel)
  echo din_lead_ns = $&din_lead_ns
  echo code_lead_ns = $&code_lead_ns
else
  echo write_path: the din, enable, select or replica word line never crossed vdd/2
  quit 1
end
.endc

.end
