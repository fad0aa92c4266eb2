replica_trip: replica bitline trip at code 3

* ============================================================================
* replica_trip.sp : replica column discharge into the trip detector
* ============================================================================

.param t_release = 0.3n
.param t_launch  = 0.8n

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ----------------------------------------------------------------------------
* Drivers through kit buffers
* ----------------------------------------------------------------------------

* precharge releases, then the replica word line rises, both on 100 ps edges
vpch  pch_src 0 pwl(0 0 {t_release - 0.1n} 0 {t_release} {vdd})
xbpch pch_src vss vss vdd vdd pch_b sky130_fd_sc_hd__buf_4
vrwl  rwl_src 0 pwl(0 0 {t_launch - 0.1n} 0 {t_launch} {vdd})
xbrwl rwl_src vss vss vdd vdd rwl sky130_fd_sc_hd__buf_4

* code 3 from the register side, 4 cells on rbl at the crossing of tt
vhi   code_hi 0 {vdd}
vlo   code_lo 0 0
xbc0  code_hi vss vss vdd vdd c0  sky130_fd_sc_hd__buf_4
xbc0b code_lo vss vss vdd vdd c0b sky130_fd_sc_hd__buf_4
xbc1  code_hi vss vss vdd vdd c1  sky130_fd_sc_hd__buf_4
xbc1b code_lo vss vss vdd vdd c1b sky130_fd_sc_hd__buf_4
xbc2  code_lo vss vss vdd vdd c2  sky130_fd_sc_hd__buf_4
xbc2b code_hi vss vss vdd vdd c2b sky130_fd_sc_hd__buf_4

* ----------------------------------------------------------------------------
* Replica column with the detector on rbl
* ----------------------------------------------------------------------------

xdut  rbl rwl pch_b c0 c0b c1 c1b c2 c2b vdd vss replica_column

* detector inverter gates and the rbl wire
xdp   trip rbl vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
xdn   trip rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
crbl  rbl  vss 8f

* ----------------------------------------------------------------------------
* Trip time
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
let t_rwl = -1
let t_rbl = -1
meas tran t_rwl when v(rwl)=$vh rise=1
meas tran t_rbl when v(rbl)=$vt fall=1
if t_rwl > 0 and t_rbl > t_rwl
  let trip_ps = 1e12*(t_rbl - t_rwl)
  echo trip_ps = $&trip_ps
else
  echo replica_trip: rbl did not fall to vdd - 0.6 V after rwl rose
end
.endc

.end
