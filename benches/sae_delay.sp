sae_delay: replica trip to sense enable, word-line cut and copy delay

* ============================================================================
* sae_delay.sp : sense enable and cut from a replica discharge
* ============================================================================

.include $ROOT/spice/replica_column.spice
.include $ROOT/spice/wl_driver.spice
.include $ROOT/spice/timing_ctl.spice
.include $ROOT/spice/tied_cell.spice
.include $ROOT/spice/sae_copy.spice

.param t_release = 0.3n
.param t_launch  = 0.8n

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ----------------------------------------------------------------------------
* Sense amplifier gates on sae
* ----------------------------------------------------------------------------

* one amplifier's gate load on sae
.include $ROOT/benches/sae_load.spice

* ----------------------------------------------------------------------------
* Drivers through kit buffers
* ----------------------------------------------------------------------------

* precharge releases, then the replica word line rises, both on 100 ps edges
vpch  pch_src 0 pwl(0 0 {t_release - 0.1n} 0 {t_release} {vdd})
xbpch pch_src vss vss vdd vdd pch_b sky130_fd_sc_hd__buf_4
vrwl  rwl_src 0 pwl(0 0 {t_launch - 0.1n} 0 {t_launch} {vdd})
xbrwl rwl_src vss vss vdd vdd rwl sky130_fd_sc_hd__buf_4

* code 5 from the register side
vhi   code_hi 0 {vdd}
vlo   code_lo 0 0
xbc0  code_hi vss vss vdd vdd c0  sky130_fd_sc_hd__buf_4
xbc0b code_lo vss vss vdd vdd c0b sky130_fd_sc_hd__buf_4
xbc1  code_lo vss vss vdd vdd c1  sky130_fd_sc_hd__buf_4
xbc1b code_hi vss vss vdd vdd c1b sky130_fd_sc_hd__buf_4
xbc2  code_hi vss vss vdd vdd c2  sky130_fd_sc_hd__buf_4
xbc2b code_lo vss vss vdd vdd c2b sky130_fd_sc_hd__buf_4

* ----------------------------------------------------------------------------
* Replica discharge into the generator
* ----------------------------------------------------------------------------

xrep  rbl rwl pch_b c0 c0b c1 c1b c2 c2b vdd vss replica_column
crbl  rbl vss 8f

xdut  rbl pch_b sae cut_b wlf vdd vss sae_gen

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* eight sense amplifiers and the margin amplifier, and the sae wire
xsa0  sae vdd vss sae_load
xsa1  sae vdd vss sae_load
xsa2  sae vdd vss sae_load
xsa3  sae vdd vss sae_load
xsa4  sae vdd vss sae_load
xsa5  sae vdd vss sae_load
xsa6  sae vdd vss sae_load
xsa7  sae vdd vss sae_load
xsa8  sae vdd vss sae_load
csae  sae vss 6f

* enables, with clk and wl_en_d held high so that only cut_b moves wlg0_b
xtim  vdd vss vss vss vss vdd vdd cut_b ck ckb pch_t wl_en rwl_enb wlg0_b wlg1_b wr
+     wen_data wen_ref wsel0 wsel1 wsel_ref vdd vss timing_ctl
ccut  cut_b vss 5f
cwlg0 wlg0_b vss 4f
cwlg1 wlg1_b vss 4f

* seventeen word-line drivers, row 0 selected and open
* Row 0 carries its 17 cells and strap, the others are deselected, and the
* replica driver loads rwl_enb only.
xwl0   vss wlg0_b wl0   vdd vss wl_driver
xwl1   vdd wlg0_b wl1   vdd vss wl_driver
xwl2   vdd wlg0_b wl2   vdd vss wl_driver
xwl3   vdd wlg0_b wl3   vdd vss wl_driver
xwl4   vdd wlg0_b wl4   vdd vss wl_driver
xwl5   vdd wlg0_b wl5   vdd vss wl_driver
xwl6   vdd wlg0_b wl6   vdd vss wl_driver
xwl7   vdd wlg0_b wl7   vdd vss wl_driver
xwl8   vdd wlg1_b wl8   vdd vss wl_driver
xwl9   vdd wlg1_b wl9   vdd vss wl_driver
xwl10  vdd wlg1_b wl10  vdd vss wl_driver
xwl11  vdd wlg1_b wl11  vdd vss wl_driver
xwl12  vdd wlg1_b wl12  vdd vss wl_driver
xwl13  vdd wlg1_b wl13  vdd vss wl_driver
xwl14  vdd wlg1_b wl14  vdd vss wl_driver
xwl15  vdd wlg1_b wl15  vdd vss wl_driver
xrwl   vss rwl_enb rwl_d vdd vss wl_driver
xrow0   vdd vdd wl0 vdd vss tied_cell
xrow1   vdd vdd wl0 vdd vss tied_cell
xrow2   vdd vdd wl0 vdd vss tied_cell
xrow3   vdd vdd wl0 vdd vss tied_cell
xrow4   vdd vdd wl0 vdd vss tied_cell
xrow5   vdd vdd wl0 vdd vss tied_cell
xrow6   vdd vdd wl0 vdd vss tied_cell
xrow7   vdd vdd wl0 vdd vss tied_cell
xrow8   vdd vdd wl0 vdd vss tied_cell
xrow9   vdd vdd wl0 vdd vss tied_cell
xrow10  vdd vdd wl0 vdd vss tied_cell
xrow11  vdd vdd wl0 vdd vss tied_cell
xrow12  vdd vdd wl0 vdd vss tied_cell
xrow13  vdd vdd wl0 vdd vss tied_cell
xrow14  vdd vdd wl0 vdd vss tied_cell
xrow15  vdd vdd wl0 vdd vss tied_cell
xrow16  vdd vdd wl0 vdd vss tied_cell
cwl0  wl0 vss 8.5f

* sae_copy from a sharp edge, into its load in timing_ctl (the two wlg_b
* NAND gates, late_b and the two write-enable gates) and 2 fF of wire
vcin  cin_src 0 pwl(0 0 {t_launch - 0.1n} 0 {t_launch} {vdd})
xbcin cin_src vss vss vdd vdd cin sky130_fd_sc_hd__buf_4
xcopy cin cout vdd vss sae_copy
xln1  vss cout vss vss sky130_fd_pr__nfet_01v8 w=5.5  l=0.15 ad=1.595  as=1.595  pd=11.58 ps=11.58
xlp1  vdd cout vdd vdd sky130_fd_pr__pfet_01v8 w=8.0  l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58
xln2  vss cout vss vss sky130_fd_pr__nfet_01v8 w=3.34 l=0.15 ad=0.9686 as=0.9686 pd=8.86  ps=8.86
xlp2  vdd cout vdd vdd sky130_fd_pr__pfet_01v8 w=3.42 l=0.15 ad=0.9918 as=0.9918 pd=8.74  ps=8.74
ccout cout vss 2f

* ----------------------------------------------------------------------------
* Delays from the trip point
* ----------------------------------------------------------------------------

.control
set num_threads = 1

tran 1p 2.5n
let vtop  = v(vdd)[0]
let vhalf = vtop/2
let vtrip = vtop - 0.6
set vh = "$&vhalf"
set vt = "$&vtrip"

* a failed measure keeps the value set here
let t_rbl = -1
let t_sae = -1
let t_cut = -1
let t_wl  = -1
let t_cin = -1
let t_out = -1
meas tran t_rbl when v(rbl)=$vt fall=1
meas tran t_sae when v(sae)=$vh rise=1
meas tran t_cut when v(cut_b)=$vh fall=1
meas tran t_wl  when v(wl0)=$vh fall=1
meas tran t_cin when v(cin)=$vh rise=1
meas tran t_out when v(cout)=$vh rise=1
if t_rbl > 0 and t_sae > t_rbl
  let sae_ps = 1e12*(t_sae - t_rbl)
  echo sae_ps = $&sae_ps
else
  echo sae_delay: no sae rise after rbl fell to vdd - 0.6 V
end
if t_rbl > 0 and t_cut > t_rbl
  let cut_ps = 1e12*(t_cut - t_rbl)
  echo cut_ps = $&cut_ps
else
  echo sae_delay: no cut_b fall after rbl fell to vdd - 0.6 V
end

* The word line must be below vdd/2 within 80 ps of SAE. cut_to_wl_ps is the
* stretch of the cut path after cut_b, which the copy's last stage stands
* for, and copy_ps the copy's own delay from its input.
if t_wl > t_rbl and t_sae > 0 and t_cut > 0
  let wl_off_ps    = 1e12*(t_wl - t_rbl)
  let wl_after_sae = 1e12*(t_wl - t_sae)
  let cut_to_wl_ps = 1e12*(t_wl - t_cut)
  echo wl_off_ps = $&wl_off_ps
  echo wl_after_sae_ps = $&wl_after_sae
  echo cut_to_wl_ps = $&cut_to_wl_ps
else
  echo sae_delay: word line 0 did not fall after the trip
end
if t_cin > 0 and t_out > t_cin
  let copy_ps = 1e12*(t_out - t_cin)
  echo copy_ps = $&copy_ps
else
  echo sae_delay: the copy's output never rose
end
.endc

.end
