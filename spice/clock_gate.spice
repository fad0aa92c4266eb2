* ============================================================================
* clock_gate.spice : latch and AND clock gate for a register group
* ============================================================================

* The enable is latched while clk is low and ANDed with clk, as in the kit's
* sdlclkp, so a gated edge is never clipped. en and te are ORed, so the code
* group can run one rising edge past cal. While the group is stopped gckb
* stays high and gck low, and only clkb, the latch gates and the NAND's clk
* input toggle.
* The two gates add about 16 um of gate to the clk pin, and in the write
* bench at ss_cold the pin's edge came 45 ps later through the bench's
* clkbuf_4. The clk-side NAND devices stay at 3 um anyway, because a slow
* gck fall would hold the slave open as new data arrives.

.subckt clock_gate clk en te gck gckb vdd vss

* enable, enb = nor(en, te)
xen_p1 sen    en    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xen_p2 enb    te    sen  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xen_n1 enb    en    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_n2 enb    te    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* local clkb
xcb_n  clkb   clk   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcb_p  clkb   clk   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* latch, open while clk is low
xla_tn lb     clkb  enb  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xla_tp lb     clk   enb  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xla_in enl    lb    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xla_ip enl    lb    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* latch keeper, on while clk is high
xkp_p1 lk1    enl   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xkp_p2 lb     clkb  lk1  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xkp_n2 lb     clk   lk0  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
xkp_n1 lk0    enl   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42

* ----------------------------------------------------------------------------
* Group clock drivers
* ----------------------------------------------------------------------------

* Sized for the din group. Node by node at 1.2 fF per um of gate and 0.7 fF
* per um of drain, gck carries 8 registers of 2.1 um (20 fF), 6 fF of wire
* and 4 fF of its own drain, 30 fF. gckb carries the same 26 fF of registers
* and wire, the 6 um inverter (7 fF) and 6 fF of NAND drain, 39 fF. A write
* cycle moves 69 fF through 1.8 V, 0.22 pJ; a read moves none.
* The code group has half the registers. It runs only while calibrating, so
* the same drivers cost it nothing in reads.

* gckb = nand(clk, enl), clk next to the output so the edge follows clk
xnd_nc gckb   clk   snd  vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.87   as=0.435  pd=6.58 ps=3.29
xnd_ne snd    enl   vss  vss sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.435  as=0.87   pd=3.29 ps=6.58
xnd_pc gckb   clk   vdd  vdd sky130_fd_pr__pfet_01v8 w=3.0  l=0.15 ad=0.435  as=0.87   pd=3.29 ps=6.58
xnd_pe gckb   enl   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.145  as=0.29   pd=1.29 ps=2.58

* gck
xck_n  gck    gckb  vss  vss sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xck_p  gck    gckb  vdd  vdd sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58

.ends clock_gate
