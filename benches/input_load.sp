input_load: gate load of the data and margin amplifier inputs on their bitlines

* ============================================================================
* input_load.sp : amplifier input capacitance while the bitlines split
* ============================================================================

* Each input is pulled from vdd down by the split while its partner holds
* at vdd, sae low, as on a bitline before sense enable. The charge that the
* source delivers over the step gives the input's load. The margin
* amplifier has cal high, as in a calibration read.

.param step   = 0.3
.param t_fall = 200p
.param t_stop = 600p

vdd  vdd 0 {vdd}
vss  vss 0 0
vsae sae 0 0
vcal cal 0 {vdd}

* one input stepped at a time
vd_a  d_sbl   0 pwl(0 {vdd} 100p {vdd} {100p + t_fall} {vdd - step})
vd_b  d_sblb  0 {vdd}
vd_c  d2_sbl  0 {vdd}
vd_d  d2_sblb 0 pwl(0 {vdd} 100p {vdd} {100p + t_fall} {vdd - step})
vm_a  m_sbl   0 pwl(0 {vdd} 100p {vdd} {100p + t_fall} {vdd - step})
vm_b  m_sblb  0 {vdd}
vm_c  m2_sbl  0 {vdd}
vm_d  m2_sblb 0 pwl(0 {vdd} 100p {vdd} {100p + t_fall} {vdd - step})

xdata   d_sbl  d_sblb  sae d_out  d_outb  vdd vss sense_amp
xdata2  d2_sbl d2_sblb sae d2_out d2_outb vdd vss sense_amp
xmargin  m_sbl  m_sblb  sae cal m_out  m_outb  vdd vss margin_sa
xmargin2 m2_sbl m2_sblb sae cal m2_out m2_outb vdd vss margin_sa

.tran 1p {t_stop} 0 2p

.control
set num_threads=1
run

* charge into each stepped input, from its source's current
let q_data_sbl    = -integ(i(vd_a))
let q_data_sblb   = -integ(i(vd_d))
let q_margin_sbl  = -integ(i(vm_a))
let q_margin_sblb = -integ(i(vm_d))
let dv = v(d_sbl)[length(time)-1] - v(d_sbl)[0]
let data_sbl_ff    = 1e15*q_data_sbl[length(time)-1]/dv
let data_sblb_ff   = 1e15*q_data_sblb[length(time)-1]/dv
let margin_sbl_ff  = 1e15*q_margin_sbl[length(time)-1]/dv
let margin_sblb_ff = 1e15*q_margin_sblb[length(time)-1]/dv
let mismatch_pct   = 100*(0.5*(data_sbl_ff + data_sblb_ff)/(0.5*(margin_sbl_ff + margin_sblb_ff)) - 1)
echo data_sbl_ff = $&data_sbl_ff
echo data_sblb_ff = $&data_sblb_ff
echo margin_sbl_ff = $&margin_sbl_ff
echo margin_sblb_ff = $&margin_sblb_ff
echo mismatch_pct = $&mismatch_pct
.endc

.end
