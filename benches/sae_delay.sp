sae_delay: replica trip to sense enable and word-line cut

* ============================================================================
* sae_delay.sp : sense enable and cut from a replica discharge
* ============================================================================

.include $ROOT/spice/replica_column.spice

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

* cut P of seventeen word-line drivers and the cut_b wire
* The footer that cut_b also drives is part of sae_gen itself.
xcp0  vdd cut_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xcp1  vdd cut_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xcp2  vdd cut_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xcp3  vdd cut_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xcp4  vdd cut_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xcp5  vdd cut_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xcp6  vdd cut_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xcp7  vdd cut_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xcp8  vdd cut_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xcp9  vdd cut_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xcp10 vdd cut_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xcp11 vdd cut_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xcp12 vdd cut_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xcp13 vdd cut_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xcp14 vdd cut_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xcp15 vdd cut_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xcp16 vdd cut_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
ccut  cut_b vss 8f

* footer junctions of seventeen word-line drivers, each off with its
* output gate high, and the wlf wire
xwf0  wlf vss vdd vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwf1  wlf vss vdd vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwf2  wlf vss vdd vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwf3  wlf vss vdd vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwf4  wlf vss vdd vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwf5  wlf vss vdd vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwf6  wlf vss vdd vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwf7  wlf vss vdd vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwf8  wlf vss vdd vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwf9  wlf vss vdd vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwf10 wlf vss vdd vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwf11 wlf vss vdd vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwf12 wlf vss vdd vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwf13 wlf vss vdd vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwf14 wlf vss vdd vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwf15 wlf vss vdd vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwf16 wlf vss vdd vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwlf  wlf vss 4f

* ----------------------------------------------------------------------------
* Delays from the trip point
* ----------------------------------------------------------------------------

.control
set num_threads = 1

tran 1p 2n
let vtop  = v(vdd)[0]
let vhalf = vtop/2
let vtrip = vtop - 0.6
set vh = "$&vhalf"
set vt = "$&vtrip"

* a failed measure keeps the value set here
let t_rbl = -1
let t_sae = -1
let t_cut = -1
meas tran t_rbl when v(rbl)=$vt fall=1
meas tran t_sae when v(sae)=$vh rise=1
meas tran t_cut when v(cut_b)=$vh fall=1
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
.endc

.end
