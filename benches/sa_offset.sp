sa_offset: sense amplifier input offset by binary search on a loaded column

* ============================================================================
* sa_offset.sp : sense amplifier offset search on its column
* ============================================================================

* input_skew is a series source in the sbl input, zero here. The measurement's
* own tests set it through their corner parameters to plant a known offset.
.param input_skew = 0
.param dv_set     = 0
.param c_bitline  = 15f
.param c_input    = 31f
.param t_split    = 0.5n

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* ----------------------------------------------------------------------------
* Controls through kit buffers
* ----------------------------------------------------------------------------

* precharge released at 0.4 ns, sense enable at 1.1 ns, 100 ps source edges
vpch  pch_src 0 pwl(0 0 0.3n 0 0.4n {vdd})
xbpch pch_src vss vss vdd vdd pch_b sky130_fd_sc_hd__buf_4
vsae  sae_src 0 pwl(0 0 1.0n 0 1.1n {vdd})
xisae sae_src vss vss vdd vdd sae_b sky130_fd_sc_hd__inv_4
xbsae sae_b   vss vss vdd vdd sae   sky130_fd_sc_hd__inv_8

* the other eight amplifiers (13.9 fF and 5.5 fF each at tt) and wire
csae   sae   0 125f
csaeb  sae_b 0 55f

* ----------------------------------------------------------------------------
* Column
* ----------------------------------------------------------------------------

* Bitline capacitance of 16 cells and wire, estimated
cbl0  bl0  0 {c_bitline}
cblb0 blb0 0 {c_bitline}
cbl1  bl1  0 {c_bitline}
cblb1 blb1 0 {c_bitline}

xpch0 bl0 blb0 pch_b vdd vss precharge
xpch1 bl1 blb1 pch_b vdd vss precharge

* column 0 selected for read, write pass off
xmux  bl0 blb0 bl1 blb1 sbl sblb wbl wblb vss vdd vss vss vdd vss col_mux
xwd   vss vdd vss wbl wblb vdd vss write_driver

* Cell read current stand-in: the lower bitline discharges by about dv_set
* before sense enable and stops, as the word line would. c_input estimates
* the mux and amplifier load behind the bitline. The search reports the
* split it measures, so this estimate only sets the search range.
ibl0  bl0  0 pwl(0 0 0.45n 0 0.47n {max(-dv_set, 0)*(c_bitline+c_input)/t_split}
+                  {0.45n+t_split} {max(-dv_set, 0)*(c_bitline+c_input)/t_split} {0.47n+t_split} 0)
iblb0 blb0 0 pwl(0 0 0.45n 0 0.47n {max(dv_set, 0)*(c_bitline+c_input)/t_split}
+                  {0.45n+t_split} {max(dv_set, 0)*(c_bitline+c_input)/t_split} {0.47n+t_split} 0)

* ----------------------------------------------------------------------------
* Amplifier and its output latch
* ----------------------------------------------------------------------------

vskew sbl_in sbl dc {input_skew}
xsa   sbl_in sblb sae sae_b out outb vdd vss sense_amp
xdl   out outb q vdd vss dout_latch
xload q vss vss vdd vdd q_load sky130_fd_sc_hd__inv_2
cq    q 0 15f

* ----------------------------------------------------------------------------
* Binary search
* ----------------------------------------------------------------------------

.control
set num_threads = 1

op
let vhalf = v(vdd)/2
set vh = "$&vhalf"
destroy all

* The search first reads both ends of the range, then bisects. A read that
* gives no decision inside the range is taken as the balance point.
let target   = -0.1
let lo       = -0.1
let hi       = 0.1
let meas_lo  = 0
let meas_hi  = 0
let decision = 0
let failed   = 0
let step     = 0

while step < 12
  if step = 0
    let target = lo
  end
  if step = 1
    let target = hi
  end
  if step > 1
    let target = (lo + hi)/2
  end
  alterparam dv_set = $&target
  reset
  tran 5p 2.4n
  let input = v(sbl) - v(sblb)
  meas tran split  find input when v(sae)=$vh rise=1
  meas tran v_out  find v(out)  at=2.3n
  meas tran v_outb find v(outb) at=2.3n
  set split_now = "$&split"
  set out_now   = "$&v_out"
  set outb_now  = "$&v_outb"
  destroy all

  * read 1 means the amplifier saw sbl above sblb
  let decision = 0
  if $out_now > $vh and $outb_now < $vh
    let decision = 1
  end
  if $outb_now > $vh and $out_now < $vh
    let decision = -1
  end

  if step = 0 and decision <> -1
    let failed = 1
    break
  end
  if step = 1 and decision <> 1
    let failed = 1
    break
  end
  if decision = 1
    let hi      = target
    let meas_hi = $split_now
  end
  if decision = -1
    let lo      = target
    let meas_lo = $split_now
  end
  if decision = 0
    let meas_lo  = $split_now
    let meas_hi  = $split_now
    break
  end
  let step = step + 1
end

if failed = 0
  let offset_mv = 500*(meas_lo + meas_hi)
  echo offset_mv = $&offset_mv
else
  echo sa_offset: no decision at the ends of the search range
end
.endc

.end
