sa_offset: sense amplifier offset and margin threshold on a loaded column

* ============================================================================
* sa_offset.sp : amplifier offset search in the column's read sequence
* ============================================================================

* Every read used to be parsed again and run to 2.5 ns under a 2 ps step cap,
* about 1280 points and 4 s of CPU, 50 s a search at tt. The reads now move
* the word-line edges by alter, stop at 2.3 ns, which is 0.1 ns after the
* decision at ss_cold, and leave the step to the truncation error under a
* 5 ps cap, about 1.7 s a read and 23 s a search. Each sample's figure still
* moves by about 1.2 mV rms against a 1 ps cap, as it did with the old cap.
* A 10 ps cap took 15 s a search but moved the margin sigma over 30 samples
* by 7.6%.

* margin = 0 puts sense_amp under test and prints offset_mv, margin = 1 puts
* margin_sa under test with cal high and prints margin_mv. Both figures are
* sblb minus sbl at the mux outputs when sae crosses vdd/2, at the trim where
* the decision flips. The mux closes just after that crossing, so the inputs
* float through the decision and take the latch's kick themselves. input_skew is a series source in the sbl input, zero
* here, which only the search's own tests set.
.param margin     = 0
.param input_skew = 0

* read timing at the sources
.param t_release  = 0.3n
.param t_sae      = 1.2n
.param t_edge     = 100p

* Row 0 reads a 0 onto bl and row 1 a 1 onto blb. For the offset, row 0
* opens 50 ps before the cut and trim moves row 1 across it. Above a trim
* of 0.5 row 0 also opens earlier, by up to 50 ps, because with row 0 at
* 50 ps alone the range ended at +20 mV, inside 2 sigma of the resized
* amplifier. Opening row 0 earlier over the whole range pulled both inputs
* so low at the lower end that the latch no longer decided. For the margin,
* one row opens alone, so a bitline slopes through the decision as in a
* calibration read: row 1 below a trim of 0.5 and row 0 above it. A
* threshold of the wrong sign is then measured instead of lost. The search
* sets both opening times by alter, so the deck is parsed once.
.csparam margin_mode = {margin}
.csparam t_sae_level = {t_sae}
.csparam t_edge_time = {t_edge}
.csparam vdd_level   = {vdd}

* supplies
vdd   vdd  0 {vdd}
vss   vss  0 0
vhalf half 0 {vdd/2}
vmode mode_level 0 {margin}

* ----------------------------------------------------------------------------
* Controls through kit buffers
* ----------------------------------------------------------------------------

* precharge
vpch   pch_src 0 pwl(0 0 {t_release} 0 {t_release + t_edge} {vdd})
xbpch  pch_src vss vss vdd vdd pch_b sky130_fd_sc_hd__buf_4

* word lines, each loaded by its other 15 cells and 8.5 fF of wire
* Both word lines end before sae rises, as the replica trip ends them in the
* column, so the amplifier decides on a split that no longer moves.
vcut   cut_src 0 pwl(0 0 {t_sae - 60p} 0 {t_sae - 60p + t_edge} {vdd})
xbcut  cut_src vss vss vdd vdd cut sky130_fd_sc_hd__buf_2
vwla   wla_src 0 pulse(0 {vdd} 5n {t_edge} {t_edge} 10n 20n)
xbwla  cut wla_src vss vss vdd vdd wla sky130_fd_sc_hd__and2b_4
vwlb   wlb_src 0 pulse(0 {vdd} 5n {t_edge} {t_edge} 10n 20n)
xbwlb  cut wlb_src vss vss vdd vdd wlb sky130_fd_sc_hd__and2b_4

* The access gates of the 15 other cells stand as two devices, the side at 0
* with its channel on and the side at 1 with its channel off.
xwla_0 vss wla vss vss sky130_fd_pr__nfet_01v8 w=9.0 l=0.15 ad=2.61 as=1.305 pd=26.7 ps=13.35
xwla_1 vdd wla vdd vss sky130_fd_pr__nfet_01v8 w=9.0 l=0.15 ad=2.61 as=1.305 pd=26.7 ps=13.35
xwlb_0 vss wlb vss vss sky130_fd_pr__nfet_01v8 w=9.0 l=0.15 ad=2.61 as=1.305 pd=26.7 ps=13.35
xwlb_1 vdd wlb vdd vss sky130_fd_pr__nfet_01v8 w=9.0 l=0.15 ad=2.61 as=1.305 pd=26.7 ps=13.35
cwla   wla 0 8.5f
cwlb   wlb 0 8.5f

* sense enable, loaded by the other eight amplifiers and 6 fF of wire
vsae   sae_src 0 pwl(0 0 {t_sae} 0 {t_sae + t_edge} {vdd})
xbsae1 sae_src vss vss vdd vdd sae_d sky130_fd_sc_hd__buf_2
xbsae2 sae_d   vss vss vdd vdd sae   sky130_fd_sc_hd__buf_16
csae   sae 0 6f

* ----------------------------------------------------------------------------
* Column
* ----------------------------------------------------------------------------

* 16 cells on each bitline pair, wire estimated at 6.4 fF a bitline
xr0c0    bl0 blb0 wla    q_r0c0   qb_r0c0   vdd vss bitcell
xr1c0    bl0 blb0 wlb    q_r1c0   qb_r1c0   vdd vss bitcell
xr2c0    bl0 blb0 vss    q_r2c0   qb_r2c0   vdd vss bitcell
xr3c0    bl0 blb0 vss    q_r3c0   qb_r3c0   vdd vss bitcell
xr4c0    bl0 blb0 vss    q_r4c0   qb_r4c0   vdd vss bitcell
xr5c0    bl0 blb0 vss    q_r5c0   qb_r5c0   vdd vss bitcell
xr6c0    bl0 blb0 vss    q_r6c0   qb_r6c0   vdd vss bitcell
xr7c0    bl0 blb0 vss    q_r7c0   qb_r7c0   vdd vss bitcell
xr8c0    bl0 blb0 vss    q_r8c0   qb_r8c0   vdd vss bitcell
xr9c0    bl0 blb0 vss    q_r9c0   qb_r9c0   vdd vss bitcell
xr10c0   bl0 blb0 vss    q_r10c0  qb_r10c0  vdd vss bitcell
xr11c0   bl0 blb0 vss    q_r11c0  qb_r11c0  vdd vss bitcell
xr12c0   bl0 blb0 vss    q_r12c0  qb_r12c0  vdd vss bitcell
xr13c0   bl0 blb0 vss    q_r13c0  qb_r13c0  vdd vss bitcell
xr14c0   bl0 blb0 vss    q_r14c0  qb_r14c0  vdd vss bitcell
xr15c0   bl0 blb0 vss    q_r15c0  qb_r15c0  vdd vss bitcell
xr0c1    bl1 blb1 wla    q_r0c1   qb_r0c1   vdd vss bitcell
xr1c1    bl1 blb1 wlb    q_r1c1   qb_r1c1   vdd vss bitcell
xr2c1    bl1 blb1 vss    q_r2c1   qb_r2c1   vdd vss bitcell
xr3c1    bl1 blb1 vss    q_r3c1   qb_r3c1   vdd vss bitcell
xr4c1    bl1 blb1 vss    q_r4c1   qb_r4c1   vdd vss bitcell
xr5c1    bl1 blb1 vss    q_r5c1   qb_r5c1   vdd vss bitcell
xr6c1    bl1 blb1 vss    q_r6c1   qb_r6c1   vdd vss bitcell
xr7c1    bl1 blb1 vss    q_r7c1   qb_r7c1   vdd vss bitcell
xr8c1    bl1 blb1 vss    q_r8c1   qb_r8c1   vdd vss bitcell
xr9c1    bl1 blb1 vss    q_r9c1   qb_r9c1   vdd vss bitcell
xr10c1   bl1 blb1 vss    q_r10c1  qb_r10c1  vdd vss bitcell
xr11c1   bl1 blb1 vss    q_r11c1  qb_r11c1  vdd vss bitcell
xr12c1   bl1 blb1 vss    q_r12c1  qb_r12c1  vdd vss bitcell
xr13c1   bl1 blb1 vss    q_r13c1  qb_r13c1  vdd vss bitcell
xr14c1   bl1 blb1 vss    q_r14c1  qb_r14c1  vdd vss bitcell
xr15c1   bl1 blb1 vss    q_r15c1  qb_r15c1  vdd vss bitcell

cbl0   bl0  0 6.4f
cblb0  blb0 0 6.4f
cbl1   bl1  0 6.4f
cblb1  blb1 0 6.4f

* precharge, write driver idle
xpch0  bl0 blb0 pch_b vdd vss precharge
xpch1  bl1 blb1 pch_b vdd vss precharge
xwd    vss vdd vss wbl wblb vdd vss write_driver

cwbl   wbl  0 1.0f
cwblb  wblb 0 1.0f

* row 0 reads 0, row 1 reads 1, every other cell holds 1
.ic v(q_r0c0)=0 v(qb_r0c0)={vdd}
.ic v(q_r1c0)={vdd} v(qb_r1c0)=0
.ic v(q_r2c0)={vdd} v(qb_r2c0)=0
.ic v(q_r3c0)={vdd} v(qb_r3c0)=0
.ic v(q_r4c0)={vdd} v(qb_r4c0)=0
.ic v(q_r5c0)={vdd} v(qb_r5c0)=0
.ic v(q_r6c0)={vdd} v(qb_r6c0)=0
.ic v(q_r7c0)={vdd} v(qb_r7c0)=0
.ic v(q_r8c0)={vdd} v(qb_r8c0)=0
.ic v(q_r9c0)={vdd} v(qb_r9c0)=0
.ic v(q_r10c0)={vdd} v(qb_r10c0)=0
.ic v(q_r11c0)={vdd} v(qb_r11c0)=0
.ic v(q_r12c0)={vdd} v(qb_r12c0)=0
.ic v(q_r13c0)={vdd} v(qb_r13c0)=0
.ic v(q_r14c0)={vdd} v(qb_r14c0)=0
.ic v(q_r15c0)={vdd} v(qb_r15c0)=0
.ic v(q_r0c1)=0 v(qb_r0c1)={vdd}
.ic v(q_r1c1)={vdd} v(qb_r1c1)=0
.ic v(q_r2c1)={vdd} v(qb_r2c1)=0
.ic v(q_r3c1)={vdd} v(qb_r3c1)=0
.ic v(q_r4c1)={vdd} v(qb_r4c1)=0
.ic v(q_r5c1)={vdd} v(qb_r5c1)=0
.ic v(q_r6c1)={vdd} v(qb_r6c1)=0
.ic v(q_r7c1)={vdd} v(qb_r7c1)=0
.ic v(q_r8c1)={vdd} v(qb_r8c1)=0
.ic v(q_r9c1)={vdd} v(qb_r9c1)=0
.ic v(q_r10c1)={vdd} v(qb_r10c1)=0
.ic v(q_r11c1)={vdd} v(qb_r11c1)=0
.ic v(q_r12c1)={vdd} v(qb_r12c1)=0
.ic v(q_r13c1)={vdd} v(qb_r13c1)=0
.ic v(q_r14c1)={vdd} v(qb_r14c1)=0
.ic v(q_r15c1)={vdd} v(qb_r15c1)=0

* ----------------------------------------------------------------------------
* Amplifier under test and the other eight on sae
* ----------------------------------------------------------------------------

* Both amplifiers under test sit behind their own mux on the same bitlines,
* and the mode selects which mux reads. The other costs the bitlines one
* mux junction, about 2% of their load.
vsel   sel_src 0 {margin > 0.5 ? vdd : 0}
xbsel  sel_src vss vss vdd vdd sel_sa_b sky130_fd_sc_hd__buf_2
xisel  sel_src vss vss vdd vdd sel_ms_b sky130_fd_sc_hd__inv_2
xbcal  sel_ms_b vss vss vdd vdd cal sky130_fd_sc_hd__inv_2

* read selects, closing both muxes at sae as in the column
* The mode takes the place of a0, so each amplifier reads through a data
* select with the other seven slices' pass gates on it. The reference
* select is sized to close at the same time and stays unloaded here.
xrsel  sel_sa_b sel_ms_b sae rsel_sa_b rsel_ms_b rsel_ref_b vdd vss read_sel
xsl1   vdd vdd vdd vdd vdd vdd vdd vdd rsel_sa_b rsel_ms_b vss vss vdd vss col_mux
xsl2   vdd vdd vdd vdd vdd vdd vdd vdd rsel_sa_b rsel_ms_b vss vss vdd vss col_mux
xsl3   vdd vdd vdd vdd vdd vdd vdd vdd rsel_sa_b rsel_ms_b vss vss vdd vss col_mux
xsl4   vdd vdd vdd vdd vdd vdd vdd vdd rsel_sa_b rsel_ms_b vss vss vdd vss col_mux
xsl5   vdd vdd vdd vdd vdd vdd vdd vdd rsel_sa_b rsel_ms_b vss vss vdd vss col_mux
xsl6   vdd vdd vdd vdd vdd vdd vdd vdd rsel_sa_b rsel_ms_b vss vss vdd vss col_mux
xsl7   vdd vdd vdd vdd vdd vdd vdd vdd rsel_sa_b rsel_ms_b vss vss vdd vss col_mux
cwsa   rsel_sa_b  0 5f
cwms   rsel_ms_b  0 5f
cwref  rsel_ref_b 0 2f

* sense_amp with its output latch and pin load
xmux   bl0 blb0 bl1 blb1 sbl sblb wbl wblb rsel_sa_b vdd vss vss vdd vss col_mux
vskew  sbl_in sbl dc {input_skew}
xsa    sbl_in sblb sae out outb vdd vss sense_amp
xdl    out outb q vdd vss dout_latch
xql    q vss vss vdd vdd q_load sky130_fd_sc_hd__inv_2
cq     q    0 15f
csbl   sbl  0 1.5f
csblb  sblb 0 1.5f
cout   out  0 0.5f
coutb  outb 0 0.5f

* margin_sa, its outb driving margin_ok
xmuxm  bl0 blb0 bl1 blb1 msbl msblb wbl wblb rsel_ms_b vdd vss vss vdd vss col_mux
vskewm msbl_in msbl dc {input_skew}
xms    msbl_in msblb sae cal mout moutb vdd vss margin_sa
cmsbl  msbl  0 1.5f
cmsblb msblb 0 1.5f
cmout  mout  0 0.5f
cmoutb moutb 0 5f

* Load amplifiers hold a full split on their inputs, so each resolves cleanly.
xld1   vdd vss sae ld_o1 ld_b1 vdd vss sense_amp
xld2   vdd vss sae ld_o2 ld_b2 vdd vss sense_amp
xld3   vdd vss sae ld_o3 ld_b3 vdd vss sense_amp
xld4   vdd vss sae ld_o4 ld_b4 vdd vss sense_amp
xld5   vdd vss sae ld_o5 ld_b5 vdd vss sense_amp
xld6   vdd vss sae ld_o6 ld_b6 vdd vss sense_amp
xld7   vdd vss sae ld_o7 ld_b7 vdd vss sense_amp

.save v(sae) v(sbl) v(sblb) v(out) v(outb) v(msbl) v(msblb) v(mout) v(moutb)
.save v(wla) v(wlb) v(half) v(mode_level)

* ----------------------------------------------------------------------------
* Binary search on the trim
* ----------------------------------------------------------------------------

.control
set num_threads = 1

* The first two reads check that the ends of the range decide opposite
* ways, then the range is halved ten times (eleven for the margin). A missing measure, or an end
* read with neither or both outputs high, ends the search with no figure.
let lo       = 0
let hi       = 1
let split_lo = 0
let split_hi = 0
let failed   = 0
set figure_name = offset_mv
let step     = 0
let steps    = 12

while step < steps
  let target = (lo + hi)/2
  if step = 0
    let target = 0
  end
  if step = 1
    let target = 1
  end

  * opening times at this trim, 5 ns meaning never
  if margin_mode > 0.5
    let t_open_a = 5n
    let t_open_b = 5n
    if target > 0.5
      let t_open_a = t_sae_level + 30p - (2*target - 1)*300p
    end
    if target < 0.5
      let t_open_b = t_sae_level + 30p - (1 - 2*target)*300p
    end
  else
    let t_open_a = t_sae_level - 110p
    if target > 0.5
      let t_open_a = t_sae_level - 110p - (target - 0.5)*100p
    end
    let t_open_b = t_sae_level - 210p + target*200p
  end
  alter @vwla[pulse] = [ 0 $&vdd_level $&t_open_a $&t_edge_time $&t_edge_time 10n 20n ]
  alter @vwlb[pulse] = [ 0 $&vdd_level $&t_open_b $&t_edge_time $&t_edge_time 10n 20n ]
  tran 2p 2.3n 0 5p

  let vh = v(half)[0]
  let mode = v(mode_level)[0]
  if mode > 0.5
    * the margin range spans both signs, so one more halving keeps the step
    let steps = 13
    set figure_name = margin_mv
    let in_split = v(msblb) - v(msbl)
    let dec_out  = v(mout)
    let dec_outb = v(moutb)
  else
    let in_split = v(sblb) - v(sbl)
    let dec_out  = v(out)
    let dec_outb = v(outb)
  end
  meas tran t_enable when v(sae)=vh rise=1
  meas tran split  find in_split when v(sae)=vh rise=1
  if length(t_enable) = 0
    let failed = 1
    echo sa_offset: no sense enable at trim $&target
    break
  end
  let t_decide = t_enable + 0.6n
  meas tran v_out  find dec_out  at=$&t_decide
  meas tran v_outb find dec_outb at=$&t_decide
  if length(split) = 0 or length(v_out) = 0 or length(v_outb) = 0
    let failed = 1
    echo sa_offset: measure missing at trim $&target
    break
  end

  * +1 means out high (sbl read above sblb), -1 outb high
  let decision = 0
  if v_out > vh and v_outb < vh
    let decision = 1
  end
  if v_outb > vh and v_out < vh
    let decision = -1
  end

  * Inside the range, a read still undecided is taken as the balance point.
  if decision = 0 and step < 2
    let failed = 1
    echo sa_offset: no decision at trim $&target
    break
  end
  if decision = 0
    let split_lo = split
    let split_hi = split
    break
  end
  if step = 0 and decision <> 1
    let failed = 1
    echo sa_offset: no decision change across the trim range
    break
  end
  if step = 1 and decision <> -1
    let failed = 1
    echo sa_offset: no decision change across the trim range
    break
  end
  if step > 1 and decision = 1
    let lo       = target
    let split_lo = split
  end
  if step > 1 and decision = -1
    let hi       = target
    let split_hi = split
  end
  if step = 0
    let split_lo = split
  end
  if step = 1
    let split_hi = split
  end
  destroy all
  let step = step + 1
end

if failed = 0
  let figure = 500*(split_lo + split_hi)
  echo $figure_name = $&figure
end
.endc

.end
