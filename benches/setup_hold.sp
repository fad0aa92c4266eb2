setup_hold: input register setup and hold against the clock pin

* ============================================================================
* setup_hold.sp : input register setup and hold search
* ============================================================================

* hold = 0 searches the setup time, hold = 1 the hold time; rising = 1 takes
* the register from 0 to 1, rising = 0 from 1 to 0
.param hold    = 0
.param rising  = 1
.param offset  = 2n
.param t_clk   = 4n
.param t_new   = {hold > 0.5 ? t_clk - 3.5n : t_clk - offset}
.param t_back  = {hold > 0.5 ? t_clk + offset : t_clk + 20n}
.param v_old   = {rising > 0.5 ? 0 : vdd}
.param v_new   = {rising > 0.5 ? vdd : 0}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vmode mode_level 0 {hold}

* ----------------------------------------------------------------------------
* Clock and data through kit buffers
* ----------------------------------------------------------------------------

* clock as the benches give it, one rising edge
vclk  clk_src 0 pwl(0 0 {t_clk - 0.1n} 0 {t_clk} {vdd} {t_clk + 5n} {vdd} {t_clk + 5.1n} 0)
xclk  clk_src vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* data as the controller's output stage drives it: a 100 ps edge into buf_2
vdat  d_src 0 pwl(0 {v_old} {t_new - 0.1n} {v_old} {t_new} {v_new}
+                 {t_back - 0.1n} {v_new} {t_back} {v_old})
xdat  d_src vss vss vdd vdd d sky130_fd_sc_hd__buf_2
cwd   d vss 3f

* ----------------------------------------------------------------------------
* Clock tree with its seven registers, and the two stopped gates on clk
* ----------------------------------------------------------------------------

xtim  clk vss vss vss vss vdd vss vdd ck ckb pch_b wl_en rwl_enb wlg0_b wlg1_b wr
+     wen_data wen_ref wsel0 wsel1 wsel_ref vdd vss timing_ctl
cwck  ck  vss 12f
cwckb ckb vss 12f

xdut  d   ck ckb q  qb  vdd vss input_reg
cwq   q   vss 5f
cwqb  qb  vss 5f
.ic v(xdut.s1)={vdd - v_old} v(q)={v_old} v(qb)={vdd - v_old}

xr1   vss ck ckb q1  qb1  vdd vss input_reg
xr2   vss ck ckb q2  qb2  vdd vss input_reg
xr3   vss ck ckb q3  qb3  vdd vss input_reg
xr4   vss ck ckb q4  qb4  vdd vss input_reg
xr5   vss ck ckb q5  qb5  vdd vss input_reg
xr6   vss ck ckb q6  qb6  vdd vss input_reg

xgate_d clk vss vss ck_d ckb_d vdd vss clock_gate
xgate_c clk vss vss ck_c ckb_c vdd vss clock_gate

.save v(clk) v(d_src) v(d) v(q) v(mode_level)

* ----------------------------------------------------------------------------
* Binary search on the data offset
* ----------------------------------------------------------------------------

* A read passes when q ends on the new value with its clock-to-q delay within
* 10% of the delay at 2 ns of margin. The first two reads check that the ends
* of the range decide opposite ways, then the range is halved ten times. The
* figure is the measured offset between the data source and clk at 50%.
.control
set num_threads = 1

let lo     = -1n
let hi     = 2n
let failed = 0
let ref_cq = 0
let best   = 0
let step   = 0
let mode   = 0

while step < 12
  let target = (lo + hi)/2
  if step = 0
    let target = 2n
  end
  if step = 1
    let target = -1n
  end
  alterparam offset = $&target
  reset
  tran 2p 8.5n

  let vh = 0.5*vecmax(v(clk))
  let mode = v(mode_level)[0]
  let going_up = 0
  if v(d_src)[0] < vh
    let going_up = 1
  end
  meas tran t_clock when v(clk)=vh rise=1
  meas tran v_end find v(q) at=8n
  if going_up = 1
    meas tran t_data when v(d_src)=vh rise=1
  else
    meas tran t_data when v(d_src)=vh fall=1
  end
  if mode > 0.5 and going_up = 1
    meas tran t_last when v(d_src)=vh fall=1
  end
  if mode > 0.5 and going_up = 0
    meas tran t_last when v(d_src)=vh rise=1
  end

  * The read at 2 ns of margin must capture, so its crossing is measured
  * outright and a miss voids the run. Later reads look at q one reference
  * delay plus 10% after the clock.
  if step = 0
    if going_up = 1
      meas tran t_q when v(q)=vh rise=1
    else
      meas tran t_q when v(q)=vh fall=1
    end
    let ref_cq = t_q - t_clock
  end
  let t_check = t_clock + 1.1*ref_cq
  meas tran v_check find v(q) at=$&t_check

  let pass = 0
  if going_up = 1 and v_end > vh and v_check > vh
    let pass = 1
  end
  if going_up = 0 and v_end < vh and v_check < vh
    let pass = 1
  end

  if step = 0 and pass = 0
    let failed = 1
    echo setup_hold: no capture at 2 ns of margin
    break
  end
  if step = 1 and pass = 1
    let failed = 1
    echo setup_hold: capture at -1 ns of margin
    break
  end

  * measured margin of this read
  let margin = t_clock - t_data
  if mode > 0.5
    let margin = t_last - t_clock
  end
  if step > 1 and pass = 1
    let hi   = target
    let best = margin
  end
  if step > 1 and pass = 0
    let lo = target
  end
  if step = 0
    let best = margin
  end
  destroy all
  let step = step + 1
end

if failed = 0
  let figure = best*1e9
  if mode < 0.5
    echo setup_ns = $&figure
  else
    echo hold_ns = $&figure
  end
end
.endc

.end
