* guard step from a crossing trimmed onto the margin threshold

* ============================================================================
* guard_directed.sp : crossing trimmed to the threshold, then one guard step
* ============================================================================

.include $ROOT/spice/levels/bit_slice.spice
.include $ROOT/spice/levels/ref_slice.spice
.include $ROOT/spice/levels/column.spice

.param code=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* A kit MIM capacitor on rbl delays the trip, so it raises every code's
* split by the same factor. trim is its side in um (about 2 fF/um^2).
.param trim=0.1

* supplies
vcol   vdd  0 {vdd}
vbench vddb 0 {vdd}

* clock, code and mode through kit buffers; every cycle reads word 0
vclk   clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
xclk   clk_src 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_4
vc2    c2s 0 {vdd*bit2}
vc1    c1s 0 {vdd*bit1}
vc0    c0s 0 {vdd*bit0}
xb_c2  c2s  0 0 vddb vddb ic2  sky130_fd_sc_hd__buf_2
xb_c1  c1s  0 0 vddb vddb ic1  sky130_fd_sc_hd__buf_2
xb_c0  c0s  0 0 vddb vddb ic0  sky130_fd_sc_hd__buf_2
xb_lo  0    0 0 vddb vddb ilo  sky130_fd_sc_hd__buf_2
xb_cal vddb 0 0 vddb vddb ical sky130_fd_sc_hd__buf_2

xcol clk ilo ilo ilo ilo ilo ilo ic2 ic1 ic0 ilo ical q margin_ok vdd 0 column
xl0  q 0 0 vddb vddb l0 sky130_fd_sc_hd__inv_2
cw0  q 0 15f

* replica bitline trim
xtrim  xcol.rbl 0 sky130_fd_pr__cap_mim_m3_1 w={trim} l={trim}

* data and reference cells of row 0 hold the known value 0
.ic v(xcol.q_r0c0)=0 v(xcol.qb_r0c0)={vdd} v(xcol.q_r0c16)=0 v(xcol.qb_r0c16)={vdd}

.tran 100p 30n

.control
set num_threads=1

* ----------------------------------------------------------------------------
* First passing code from the top at the least trim
* ----------------------------------------------------------------------------

* Each read sets pass (margin_ok high before the falling edge), ref_split
* and data_split, in mV at the amplifier inputs when sae crosses vdd/2.
* Every vector the loops change is made here, before the first run,
* because destroy all removes those made in a simulation's plot.
let failed     = 0
let try_code   = 7
let first_pass = -1
let trim_now   = 0.1
let trim_lo    = 0.1
let trim_hi    = 8
let step       = 0
let edge       = 0
let crossing   = -1
let guard_code = 0
let split0     = 0
let split_now  = 0
while try_code >= 0
  alterparam code = $&try_code
  alterparam trim = $&trim_now
  reset
  run
  let half = v(vdd)[0] / 2
  meas tran ref_high  find v(xcol.xref.sblb) when v(xcol.sae)=$&half rise=2
  meas tran ref_low   find v(xcol.xref.sbl)  when v(xcol.sae)=$&half rise=2
  meas tran margin    find v(margin_ok) at=19.5n
  if length(ref_high) = 0 or length(ref_low) = 0 or length(margin) = 0
    let failed = 1
    echo guard_directed: measure missing at code $&try_code
    break
  end
  let split0 = (ref_high - ref_low) * 1000
  echo "code $&try_code least trim: ref_split $&split0 mV, margin_ok $&margin V"
  if margin > half
    let first_pass = try_code
    break
  end
  destroy all
  let try_code = try_code - 1
end

if failed = 0 and first_pass = 7
  echo guard_directed: code 7 passes at the least trim, so no crossing lies in range
  let failed = 1
end
if failed = 0 and first_pass < 0
  echo guard_directed: no code passes at the least trim
  let failed = 1
end

* ----------------------------------------------------------------------------
* Trim the first failing code onto the threshold
* ----------------------------------------------------------------------------

* The trim that makes code first_pass + 1 just pass puts its reference
* split on the margin amplifier's in-column threshold.
let edge = first_pass + 1
while failed = 0 and step < 8
  let trim_now = (trim_lo + trim_hi) / 2
  if step = 0
    let trim_now = trim_hi
  end
  alterparam code = $&edge
  alterparam trim = $&trim_now
  reset
  run
  let half = v(vdd)[0] / 2
  meas tran ref_high  find v(xcol.xref.sblb) when v(xcol.sae)=$&half rise=2
  meas tran ref_low   find v(xcol.xref.sbl)  when v(xcol.sae)=$&half rise=2
  meas tran margin    find v(margin_ok) at=19.5n
  if length(ref_high) = 0 or length(ref_low) = 0 or length(margin) = 0
    let failed = 1
    echo guard_directed: measure missing at trim $&trim_now
    break
  end
  let split_now = (ref_high - ref_low) * 1000
  if step = 0 and margin < half
    echo guard_directed: code $&edge still fails at the largest trim
    let failed = 1
    break
  end
  if margin > half
    let trim_hi  = trim_now
    let crossing = split_now
  else
    let trim_lo  = trim_now
  end
  destroy all
  let step = step + 1
end

* ----------------------------------------------------------------------------
* One guard step at the trim just above the threshold
* ----------------------------------------------------------------------------

if failed = 0
  let guard_code = edge - 1
  alterparam code = $&guard_code
  alterparam trim = $&trim_hi
  reset
  run
  let half = v(vdd)[0] / 2
  meas tran data_high find v(xcol.xslice.sblb) when v(xcol.sae)=$&half rise=2
  meas tran data_low  find v(xcol.xslice.sbl)  when v(xcol.sae)=$&half rise=2
  meas tran ref_high  find v(xcol.xref.sblb)   when v(xcol.sae)=$&half rise=2
  meas tran ref_low   find v(xcol.xref.sbl)    when v(xcol.sae)=$&half rise=2
  if length(data_high) = 0 or length(data_low) = 0 or length(ref_high) = 0 or length(ref_low) = 0
    let failed = 1
    echo guard_directed: measure missing at the guard code
  end
end

if failed = 0
  let guard_split = (data_high - data_low) * 1000
  let guard_ref   = (ref_high - ref_low) * 1000
  let guard_ratio = guard_ref / crossing
  echo "crossing_code = $&edge"
  echo "crossing_trim_um = $&trim_hi"
  echo "threshold_mv = $&crossing"
  echo "guard_ref_split_mv = $&guard_ref"
  echo "guard_split_mv = $&guard_split"
  echo "guard_ratio = $&guard_ratio"
end
.endc

.end
