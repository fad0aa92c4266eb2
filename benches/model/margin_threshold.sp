margin_threshold: reference split that the margin amplifier needs in the column

* ============================================================================
* margin_threshold.sp : margin amplifier threshold in the column's read
* ============================================================================

* Run by benches/model/model_run.py, which includes the corner header and cells.
* The column reads the known 0 at code 7, which fails at every corner, and a
* kit MIM capacitor on rbl delays the trip until the margin read just passes.
* The reference split at that trim is the threshold as the amplifier acts in
* its own read sequence, with the word line, the copy's lag and the kick of
* the firing latch all present, which puts it above the static offset.

.include $ROOT/spice/levels/bit_slice.spice
.include $ROOT/spice/levels/ref_slice.spice
.include $ROOT/spice/levels/column.spice

* trim is the capacitor's side in um (about 2 fF/um^2)
.param trim = 0.1

* supplies
vcol   vdd  0 {vdd}
vbench vddb 0 {vdd}

* clock, code 7 and calibration mode through kit buffers; every cycle reads word 0
vclk   clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
xclk   clk_src 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_4
xb_hi  vddb 0 0 vddb vddb ihi  sky130_fd_sc_hd__buf_2
xb_lo  0    0 0 vddb vddb ilo  sky130_fd_sc_hd__buf_2
xb_cal vddb 0 0 vddb vddb ical sky130_fd_sc_hd__buf_2

xcol clk ilo ilo ilo ilo ilo ilo ihi ihi ihi ilo ical q margin_ok vdd 0 column
xl0  q 0 0 vddb vddb l0 sky130_fd_sc_hd__inv_2
cw0  q 0 15f

* replica bitline trim
xtrim  xcol.rbl 0 sky130_fd_pr__cap_mim_m3_1 w={trim} l={trim}

* data and reference cells of row 0 hold the known value 0
.ic v(xcol.q_r0c0)=0 v(xcol.qb_r0c0)={vdd} v(xcol.q_r0c16)=0 v(xcol.qb_r0c16)={vdd}

* the second read's margin_ok, read at 19.5 ns, is the last figure
.save v(vdd) v(xcol.sae) v(xcol.xref.sbl) v(xcol.xref.sblb) v(margin_ok)
.tran 100p 20n

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Trim search
* ----------------------------------------------------------------------------

* The first run at the largest trim must pass and every later run halves the
* trim interval. margin_ok is cleared at the next precharge, so it is read
* before the falling clock edge. Vectors that the loop changes are made here,
* because destroy all removes those made in a simulation's plot.
let failed   = 0
let step     = 0
let trim_lo  = 0.1
let trim_hi  = 7
let trim_now = 7
let crossing = -1
while failed = 0 and step < 8
  if step > 0
    let trim_now = (trim_lo + trim_hi) / 2
  end
  alterparam trim = $&trim_now
  reset
  run
  let half = v(vdd)[0] / 2
  let ref_high = -100
  let ref_low  = -100
  let margin   = -100
  meas tran ref_high find v(xcol.xref.sblb) when v(xcol.sae)=$&half rise=2
  meas tran ref_low  find v(xcol.xref.sbl)  when v(xcol.sae)=$&half rise=2
  meas tran margin   find v(margin_ok) at=19.5n
  * a failed measure keeps the -100 set here; margin_ok may settle a few uV
  * below zero, so zero is no sentinel
  if ref_high < -50 or ref_low < -50 or margin < -50
    echo margin_threshold: measure missing at trim $&trim_now
    let failed = 1
    break
  end
  let split_now = (ref_high - ref_low) * 1000
  echo "trim $&trim_now um: ref_split $&split_now mV, margin_ok $&margin V"
  if step = 0 and margin < half
    echo margin_threshold: code 7 still fails at the largest trim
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

if failed = 0
  echo "threshold_trim_um = $&trim_hi"
  echo "threshold_mv = $&crossing"
else
  quit 1
end
.endc

.end
