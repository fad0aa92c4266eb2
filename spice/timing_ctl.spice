* ============================================================================
* timing_ctl.spice : clock tree, word-line enables, precharge and write enables
* ============================================================================

.subckt timing_ctl clk we_q ref_we_q a0_q a4_q a4_qb wl_en_d cut_b ck ckb pch_b
+ wl_en rwl_enb wlg0_b wlg1_b wr wen_data wen_ref wsel0 wsel1 wsel_ref vdd vss

* ----------------------------------------------------------------------------
* Clock tree
* ----------------------------------------------------------------------------

* Seven registers (a0 to a4, we, cal) and the dummy register. The din and
* code groups have their own gated drivers in clock_gate.
* Node by node at 1.2 fF per um of gate and 0.7 fF per um of drain, ck
* carries 14.7 um of registers, 7.3 um of dummy, enable and precharge gates,
* 12 fF of wire and 6 um of drain, 42 fF. ckb carries 16 um of registers and
* dummy, the 6 um ck inverter, 12 fF of wire and 6 um of drain, 42 fF. Each
* read moves 84 fF through 1.8 V, 0.27 pJ, against 160 fF with all 18
* registers. At 3 um and 6 um the word line rose only 8 ps earlier at
* ss_cold.
xckb_n ckb      clk      vss vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xckb_p ckb      clk      vdd vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
xck_n  ck       ckb      vss vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xck_p  ck       ckb      vdd vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* Dummy decode path
* ----------------------------------------------------------------------------

* A copy of the slowest address path: register slave node, q, qb, predecode
* gate and line, row gate and driver input, each with its real load. Its
* gates are the same as in input_reg and row_decoder, with the constant
* input on the fast position, so clk_dly rises just after every row has
* settled at every corner. It is reset while ck is low.

* slave node, charged through a copy of the slave pass gate
xd_tn  ds       ck       vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xd_tp  ds       ckb      vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xd_rst ds       ckb      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* q and qb
xd_qn  dq       ds       vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xd_qp  dq       ds       vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xd_qbn dqb      dq       vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xd_qbp dqb      dq       vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* fanout of q and qb into the predecoders
xd_lqn vss      dq       vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xd_lqp vdd      dq       vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xd_lbn vss      dqb      vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xd_lbp vdd      dqb      vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* predecode gate, switching input on the bottom of the stack
xd_at  dna      vdd      dsa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26  ps=1.13
xd_ab  dsa      dqb      vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13  ps=2.26
xd_ap1 dna      vdd      vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13  ps=2.26
xd_ap2 dna      dqb      vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13  ps=2.26
xd_pn  dpa      dna      vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xd_pp  dpa      dna      vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* three more row gates and 6 fF of line wiring (4.7 um of gate)
xd_lpn vss      dpa      vss vss sky130_fd_pr__nfet_01v8 w=7.2  l=0.15 ad=2.088  as=2.088  pd=14.98 ps=14.98
xd_lpp vdd      dpa      vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62  ps=5.62

* row gate, switching input on the bottom of the stack
xd_rt  drow     vdd      dsr vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26  ps=1.13
xd_rb  dsr      dpa      vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13  ps=2.26
xd_rp1 drow     vdd      vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13  ps=2.26
xd_rp2 drow     dpa      vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13  ps=2.26

* driver input copy, which also gives clk_dly its polarity
xd_yn  clk_dly  drow     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xd_yp  clk_dly  drow     vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94

* ----------------------------------------------------------------------------
* Word-line enable
* ----------------------------------------------------------------------------

* wl_en = clk_dly.ck, with clk_dly next to the output for a fast rise.
* The trip ends the word lines in their drivers, so wl_en holds until the
* falling clock edge. The inverter drives the rwl_enb gate and sae_copy.
* wl_en carries 5.7 um of the rwl_enb gate, 2.9 um of sae_copy inputs, 2 fF
* of wire and 2.5 um of drain, 14 fF. The inverter is sized to that load so
* the wl_en edge into rwl_enb and the copy stays as it was at 31 fF.
xe_n1  wlnb     clk_dly  se1 vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.2175 pd=3.58  ps=1.79
xe_n2  se1      ck       vss vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.2175 as=0.435  pd=1.79  ps=3.58
xe_p1  wlnb     clk_dly  vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.29   as=0.58   pd=2.29  ps=4.58
xe_p2  wlnb     ck       vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.29   as=0.58   pd=2.29  ps=4.58
xe_in  wl_en    wlnb     vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xe_ip  wl_en    wlnb     vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58

* half enables, en0 = wl_en./a4_q and en1 = wl_en.a4_q
* Each is a NOR on wlnb, one stage from wlnb like wl_en, so it rises and
* falls with it. a4_q settles a register delay after the clock edge, long
* before clk_dly, so its P sits on the supply side.
* Each carries 7.75 um of its half's NAND3, 1 fF of wire and 4 um of
* drain, 13 fF. Only the selected one swings in a read.
xh0_pa sh0      a4_q     vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.29   as=0.58   pd=2.29  ps=4.58
xh0_pe en0      wlnb     sh0 vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.29   pd=4.58  ps=2.29
xh0_na en0      a4_q     vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.145  as=0.29   pd=1.29  ps=2.58
xh0_ne en0      wlnb     vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.145  as=0.29   pd=1.29  ps=2.58
xh1_pa sh1      a4_qb    vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.29   as=0.58   pd=2.29  ps=4.58
xh1_pe en1      wlnb     sh1 vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.29   pd=4.58  ps=2.29
xh1_na en1      a4_qb    vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.145  as=0.29   pd=1.29  ps=2.58
xh1_ne en1      wlnb     vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.145  as=0.29   pd=1.29  ps=2.58

* ----------------------------------------------------------------------------
* Word-line driver enables
* ----------------------------------------------------------------------------

* rwl_enb and the two wlg_b halves come from the same NAND3 scaled to their
* loads, so the replica and data word lines pass the same gates after wl_en
* and wl_en_d. The replica's copy has its spare input tied high in the middle. Its wl_en
* edge is slower than the wl_en_d edge, which about offsets the polarity
* inverter at the input of sae_copy.
* cut_b on the bottom input ends both word lines at the trip, through the
* enables that fall at the clock edge anyway, so the cut adds no device to
* the drivers. cut_b rises only after precharge has started, by when wl_en_d
* is low, so it never reopens a word line.
* It is sized for four drivers and carries three dummy enable inputs. At one
* driver's size its mismatch gave the replica word line a sigma of 11 ps at
* ss_cold, which moved every code's split with it.
xr_nt  rwl_enb  wl_en    sr  vss sky130_fd_pr__nfet_01v8 w=2.3  l=0.15 ad=0.667  as=0.3335 pd=5.18  ps=2.59
xr_nm  sr       vdd      sr2 vss sky130_fd_pr__nfet_01v8 w=2.3  l=0.15 ad=0.3335 as=0.3335 pd=2.59  ps=2.59
xr_nb  sr2      cut_b    vss vss sky130_fd_pr__nfet_01v8 w=2.3  l=0.15 ad=0.3335 as=0.667  pd=2.59  ps=5.18
xr_p1  rwl_enb  wl_en    vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.4872 as=0.9744 pd=3.65  ps=7.30
xr_p2  rwl_enb  vdd      vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.4872 as=0.9744 pd=3.65  ps=7.30
xr_p3  rwl_enb  cut_b    vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.4872 as=0.9744 pd=3.65  ps=7.30

* dummy enable inputs, three drivers' NOR gates
xr_dp  vdd      rwl_enb  vdd vdd sky130_fd_pr__pfet_01v8 w=6.6  l=0.15 ad=1.914  as=1.914  pd=13.78 ps=13.78
xr_dn  vss      rwl_enb  vss vss sky130_fd_pr__nfet_01v8 w=1.8  l=0.15 ad=0.522  as=0.522  pd=4.18  ps=4.18

* two halves of eight drivers, rows 0 to 7 on wlg0_b and 8 to 15 on wlg1_b
* Each wlg_b carries 8 NOR inputs of 3.2 um (31 fF), 4 fF of wire and about
* 7 fF of its own drains, 42 fF. The unselected half holds high on its en
* input, so a read swings 42 fF here and 13 fF on en against 83 fF on one
* enable for all sixteen and 17 fF more on wl_en.
* The gates are exactly half the former single one, so sae_copy, which copies
* half of one of them, stays in step. The cut P is the widest, because its
* rise starts the word-line fall.
xg0_nt wlg0_b   wl_en_d  sg0 vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=0.5438 pd=8.08  ps=4.04
xg0_nm sg0      en0      sh2 vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=0.5438 as=0.5438 pd=4.04  ps=4.04
xg0_nb sh2      cut_b    vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=0.5438 as=1.0875 pd=4.04  ps=8.08
xg0_p1 wlg0_b   wl_en_d  vdd vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=0.58   as=1.16   pd=4.29  ps=8.58
xg0_p2 wlg0_b   en0      vdd vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=0.58   as=1.16   pd=4.29  ps=8.58
xg0_p3 wlg0_b   cut_b    vdd vdd sky130_fd_pr__pfet_01v8 w=7.0  l=0.15 ad=1.015  as=2.03   pd=7.29  ps=14.58

xg1_nt wlg1_b   wl_en_d  sg1 vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=0.5438 pd=8.08  ps=4.04
xg1_nm sg1      en1      sh3 vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=0.5438 as=0.5438 pd=4.04  ps=4.04
xg1_nb sh3      cut_b    vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=0.5438 as=1.0875 pd=4.04  ps=8.08
xg1_p1 wlg1_b   wl_en_d  vdd vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=0.58   as=1.16   pd=4.29  ps=8.58
xg1_p2 wlg1_b   en1      vdd vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=0.58   as=1.16   pd=4.29  ps=8.58
xg1_p3 wlg1_b   cut_b    vdd vdd sky130_fd_pr__pfet_01v8 w=7.0  l=0.15 ad=1.015  as=2.03   pd=7.29  ps=14.58

* ----------------------------------------------------------------------------
* Precharge
* ----------------------------------------------------------------------------

* late_b goes high only after ck and wl_en_d are both low. In a write the
* word line falls before wl_en_d does, so precharge comes back only after the
* word line is off. The series P is small because the precharge start is not
* timing critical.
xl_p1  slp      ck       vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.29   as=0.58   pd=2.29  ps=4.58
xl_p2  late_b   wl_en_d  slp vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.29   pd=4.58  ps=2.29
xl_n1  late_b   ck       vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.145  as=0.29   pd=1.29  ps=2.58
xl_n2  late_b   wl_en_d  vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.145  as=0.29   pd=1.29  ps=2.58

* 19 precharge slices
xp_n   pch_b    late_b   vss vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
xp_p   pch_b    late_b   vdd vdd sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58

* ----------------------------------------------------------------------------
* Write enables and column selects
* ----------------------------------------------------------------------------

* The write enables follow wl_en_d. It rises well after the column select and
* data registers have settled, so a write never drives a column with the last
* cycle's select or data, and the enables still lead the word line by two of
* its four gates. It falls only after the word line is off, so the write
* drivers release last.

* inverted register outputs
* we_qb feeds wsel0, ref_qb the enables and wsel1
xw_wn  we_qb    we_q     vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xw_wp  we_qb    we_q     vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xw_rn  ref_qb   ref_we_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xw_rp  ref_qb   ref_we_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* wsel_ref = ref_we_q
xs_rn  wsel_ref ref_qb   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xs_rp  wsel_ref ref_qb   vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94

* wr = we_q+ref_we_q, the write cycle that keeps the replica word line off
* A reference write needs no we, so a reset that drops ref_we near a clock
* edge can only turn it into a read.
xo_n1  wrb      we_q     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xo_n2  wrb      ref_we_q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xo_p1  swr      we_q     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13  ps=2.26
xo_p2  wrb      ref_we_q swr vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26  ps=1.13
xo_in  wr       wrb      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xo_ip  wr       wrb      vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* wen_data = we_q./ref_we_q.wl_en_d, eight write drivers
* 4 um P for the enable rise into 24 um of driver gates
xd_n1  wdb      wl_en_d  sd1 vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.2175 pd=3.58  ps=1.79
xd_n2  sd1      we_q     sd2 vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.2175 as=0.2175 pd=1.79  ps=1.79
xd_n3  sd2      ref_qb   vss vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.2175 as=0.435  pd=1.79  ps=3.58
xd_p1  wdb      wl_en_d  vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.145  as=0.29   pd=1.29  ps=2.58
xd_p2  wdb      we_q     vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.145  as=0.29   pd=1.29  ps=2.58
xd_p3  wdb      ref_qb   vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.145  as=0.29   pd=1.29  ps=2.58
xd_in  wen_data wdb      vss vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
xd_ip  wen_data wdb      vdd vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58

* wen_ref = ref_we_q.wl_en_d, one write driver
xf_n1  wfb      wl_en_d  sf1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26  ps=1.13
xf_n2  sf1      ref_we_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13  ps=2.26
xf_p1  wfb      wl_en_d  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71  ps=1.42
xf_p2  wfb      ref_we_q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71  ps=1.42
xf_in  wen_ref  wfb      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xf_ip  wen_ref  wfb      vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* wsel0 = we_q./ref_we_q./a0_q, eight column muxes
* Series P at 3 um, the select has the register-to-word-line time to rise.
xs0_p1 s01      we_qb    vdd vdd sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.435  as=0.87   pd=3.29  ps=6.58
xs0_p2 s02      ref_we_q s01 vdd sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.435  as=0.435  pd=3.29  ps=3.29
xs0_p3 wsel0    a0_q     s02 vdd sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.87   as=0.435  pd=6.58  ps=3.29
xs0_n1 wsel0    we_qb    vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.145  as=0.29   pd=1.29  ps=2.58
xs0_n2 wsel0    ref_we_q vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.145  as=0.29   pd=1.29  ps=2.58
xs0_n3 wsel0    a0_q     vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.145  as=0.29   pd=1.29  ps=2.58

* wsel1 = we_q./ref_we_q.a0_q, NAND and inverter
* Taken from a0_q, not a0_qb. Both carry the read pass gates of eight muxes,
* and a select that waited for a0_qb rose with the word line, so the
* selected cell discharged the bitline that should stay high.
* The P devices sit at L=0.2, where an off device leaks about 1 nA at ff_hot
* against 0.5 uA at L=0.15.
xs1_n1 ws1b     a0_q     s11 vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.145  pd=2.58  ps=1.29
xs1_n2 s11      we_q     s12 vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.145  as=0.145  pd=1.29  ps=1.29
xs1_n3 s12      ref_qb   vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.145  as=0.29   pd=1.29  ps=2.58
xs1_p1 ws1b     a0_q     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2  ad=0.1218 as=0.2436 pd=1.13  ps=2.26
xs1_p2 ws1b     we_q     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2  ad=0.1218 as=0.2436 pd=1.13  ps=2.26
xs1_p3 ws1b     ref_qb   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2  ad=0.1218 as=0.2436 pd=1.13  ps=2.26
xs1_in wsel1    ws1b     vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs1_ip wsel1    ws1b     vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.2  ad=0.58   as=0.58   pd=4.58  ps=4.58

.ends timing_ctl
