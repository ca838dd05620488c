pf_vco testbench
* ----------------------------------------------------------------------------
* vco.sp   VCO bands, tuning, control node, oxide and power-down
* ----------------------------------------------------------------------------
.include $ROOT/cells/pf_vco_coil.spice

* timing: PD falls at t_wake, the bias has settled by t_first, when the
* steps begin, and the assist lets go t_quiet before that
.param t_wake  = 0.5n
.param t_first = 48n
.param t_quiet = 8n
.param t_step  = 5.5n
.param t_lead  = 2.5n
.param t_edge  = 0.05n
.csparam vdd_level = {vdd}
.csparam t_first   = {t_first}
.csparam t_step    = {t_step}
.csparam t_lead    = {t_lead}
.csparam t_edge    = {t_edge}
.csparam t_wake    = {t_wake}
.csparam t_quiet   = {t_quiet}

* ----------------------------------------------------------------------------
* Supply, power-down, band code and kick
* ----------------------------------------------------------------------------
Vdd    vddv    0        {vdd}
Vpd    pd      0        PWL(0 {vdd}  {t_wake} {vdd}  {t_wake+t_edge} 0)

* The band code comes from logic, so each bit sees 1 kohm. Both sources are
* rewritten by the sequence in the control section.
Vband0 band0s  0        PWL(0 0  1 0)
Vband1 band1s  0        PWL(0 0  1 0)
Rband0 band0s  band0    1k
Rband1 band1s  band1    1k

Ikick  lp      ln       PULSE(0 1m 2n 20p 20p 150p 1)

* ----------------------------------------------------------------------------
* VTUNE at the pump node
* ----------------------------------------------------------------------------
* pf_lf hangs on the pump node, and the loop's third pole is the VCO's own XRV
* into its bypassed varactor node. An ideal source holds the pump node, so
* VTUNE settles through XRV in a time constant of about 2 ns. While ASSIST is
* high after each step, the source also pulls VTUNE onto GOAL, which lands it
* within a few mV in 2.5 ns. During every measurement ASSIST is low and the
* pump node sits still at GOAL, and every figure is read against VTUNE at the
* varactors. Vsense carries the VCO's control current alone.
Vgoal   goal    0        PWL(0 {vdd}  1 {vdd})
Vassist assist  0        PWL(0 0  1 0)
Bpump   pump    0        V = max(-1, min(2.2, v(goal) + 4*v(assist)*(v(goal) - v(xdut.tune))))
Xlf     pump    0        pf_lf
Vsense  pump    vctrl    0

* ----------------------------------------------------------------------------
* VCO, coil and loads
* ----------------------------------------------------------------------------
Xcoil  lp ln vddv  pf_vco_coil
Xdut   lp ln vctrl pd band0 band1 outp outn vddv 0  pf_vco
Cloadp outp    0        40f
Cloadn outn    0        40f

.options method=gear reltol=1e-3

.control
* larger and smaller of two values, point by point
define worse(x, y) 0.5*(x + y + abs(x - y))
define lesser(x, y) 0.5*(x + y - abs(x - y))

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
* Six VTUNE levels in every band, close around VDD/2, where the band search
* reads and the channels fall, and at each end 70 mV outside the window, so
* that the points still straddle 0.25 V and VDD - 0.25 V after the gate offset
* below is taken off. Bands 0 and 2 step down, 1 and 3 step up, so a band
* change keeps VTUNE where it is.
let v_mid  = vdd_level/2
let levels = 6
let level  = 0*vector(levels)
let level[0] = 0.18
let level[1] = v_mid - 0.12
let level[2] = v_mid - 0.04
let level[3] = v_mid + 0.04
let level[4] = v_mid + 0.12
let level[5] = vdd_level - 0.18

let points = 4*levels
let target = 0*vector(points)
let k = 0
while k < points
  let b = floor(k/levels)
  let j = k - b*levels
  if b = 0 | b = 2
    let target[k] = level[levels - 1 - j]
  else
    let target[k] = level[j]
  end
  let k = k + 1
end

* goal: VDD through the wake, then one level a step
let goal_pwl = 0*vector(2 + 4*points)
let goal_pwl[1] = vdd_level
let last = vdd_level
let k = 0
while k < points
  let t_k = t_first + k*t_step
  let n = 2 + 4*k
  let goal_pwl[n]   = t_k
  let goal_pwl[n+1] = last
  let goal_pwl[n+2] = t_k + t_edge
  let goal_pwl[n+3] = target[k]
  let last = target[k]
  let k = k + 1
end
alter @vgoal[pwl] = goal_pwl

* assist: through the wake until t_quiet before the first reading, then for
* t_lead after each step
let assist_pwl = 0*vector(2 + 8*(points + 1))
let pulse = 0
while pulse < points + 1
  if pulse = 0
    let t_on  = t_wake
    let t_off = t_first - t_quiet
  else
    let t_on  = t_first + (pulse - 1)*t_step
    let t_off = t_on + t_lead
  end
  let n = 2 + 8*pulse
  let assist_pwl[n]   = t_on
  let assist_pwl[n+2] = t_on + t_edge
  let assist_pwl[n+3] = 1
  let assist_pwl[n+4] = t_off
  let assist_pwl[n+5] = 1
  let assist_pwl[n+6] = t_off + t_edge
  let pulse = pulse + 1
end
alter @vassist[pwl] = assist_pwl

* band code, changed at the first step of each band
let bit0_pwl = 0*vector(2 + 4*3)
let bit1_pwl = 0*vector(2 + 4*3)
let b = 1
while b < 4
  let t_b = t_first + b*levels*t_step
  let n = 2 + 4*(b - 1)
  let bit0_pwl[n]   = t_b
  let bit0_pwl[n+1] = vdd_level*((b - 1) - 2*floor((b - 1)/2))
  let bit0_pwl[n+2] = t_b + t_edge
  let bit0_pwl[n+3] = vdd_level*(b - 2*floor(b/2))
  let bit1_pwl[n]   = t_b
  let bit1_pwl[n+1] = vdd_level*floor((b - 1)/2)
  let bit1_pwl[n+2] = t_b + t_edge
  let bit1_pwl[n+3] = vdd_level*floor(b/2)
  let b = b + 1
end
alter @vband0[pwl] = bit0_pwl
alter @vband1[pwl] = bit1_pwl

let t_stop = t_first + points*t_step
save v(vddv) v(pd) v(band0) v(band1) v(vctrl) v(outp) v(outn) i(vdd) i(vsense)
save v(lp) v(ln) v(xdut.tail) v(xdut.foot) v(xdut.pdb) v(xdut.vbuf) v(xdut.tune)
save v(xdut.gatep) v(xdut.gaten) v(xdut.vbias) v(xdut.vset) v(xdut.vsetf)
save v(xdut.bank0p) v(xdut.bank0n) v(xdut.bank1p) v(xdut.bank1n)
save v(xdut.off0) v(xdut.off1) v(xdut.off0s) v(xdut.off1s) v(xdut.on0) v(xdut.on1)
save v(xdut.inp) v(xdut.inn) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n)
save v(xdut.s3p) v(xdut.s3n)
* a 5 ps step with reltol 1e-3 reads every frequency 0.2 % (5 MHz) below a
* 1 ps step with reltol 1e-4, at a fifth of its CPU
tran 5p $&t_stop 0 5p

* ----------------------------------------------------------------------------
* Power-down and the fastest frequency
* ----------------------------------------------------------------------------
let v_half = v(vddv)[0]/2
meas tran i_pd avg i(vdd) from=0.1n to=0.5n
let idd_pd_ua = -i_pd*1e6

* band 0 at VTUNE = VDD, once the wake has settled
let t_from = t_first - 5n
meas tran edge_a when v(outp)=$&v_half rise=1 from=$&t_from to=$&t_first
meas tran edge_b when v(outp)=$&v_half rise=4 from=$&t_from to=$&t_first
let f_b0_vdd_ghz = 3e-9/(edge_b - edge_a)

* ----------------------------------------------------------------------------
* Every step
* ----------------------------------------------------------------------------
* Each search is held inside its own window, so a step that stops the
* oscillation fails its measurement instead of reading the next step's edges.
* A step leaves the varactor gates up to 45 mV off their rest, relaxing over
* about 15 ns through XRGP, XRGN and the bias follower. The varactors follow
* their gate-channel voltage, so each point is placed at VTUNE less the gates'
* offset from their rest before the first step. Against a run that holds
* every point 14 ns, this reads within 2 MHz near VDD/2 and 10 MHz at the
* window's ends, at 40 % of its CPU.
let gates  = 0.5*(v(xdut.gatep) + v(xdut.gaten))
let t_from = t_first - 5n
meas tran gate_rest avg gates from=$&t_from to=$&t_first
let charge = integ(i(vsense))
let freq   = 0*vector(points)
let tune   = 0*vector(points)
let pin    = 0*vector(points)
let held   = 0*vector(points)
let ripple = 0*vector(points)
let k = 0
while k < points
  let t_from = t_first + k*t_step + t_lead + 0.8n
  let t_to   = t_first + (k + 1)*t_step
  meas tran edge_a when v(outp)=$&v_half rise=1 from=$&t_from to=$&t_to
  meas tran edge_b when v(outp)=$&v_half rise=4 from=$&t_from to=$&t_to
  meas tran tune_avg avg v(xdut.tune) from=$&edge_a to=$&edge_b
  meas tran gate_avg avg gates from=$&edge_a to=$&edge_b
  meas tran pin_avg avg v(vctrl) from=$&edge_a to=$&edge_b
  meas tran held_avg avg charge from=$&edge_a to=$&edge_b
  let t_late = edge_b - 1n
  meas tran tune_pp pp v(xdut.tune) from=$&t_late to=$&edge_b
  let freq[k]       = 3e-9/(edge_b - edge_a)
  let tune[k]       = tune_avg - (gate_avg - gate_rest)
  let pin[k]        = pin_avg
  let held[k]       = held_avg
  let ripple[k]     = tune_pp
  let k = k + 1
end

* current, swing and duty cycle in band 2 across VDD/2, over its two middle points
let k_mid  = 2*levels + 2
let t_from = t_first + k_mid*t_step + t_lead + 0.8n
let t_to   = t_first + (k_mid + 2)*t_step
meas tran i_mid avg i(vdd) from=$&t_from to=$&t_to
let idd_ma = -i_mid*1e3
let t_to   = t_first + (k_mid + 1)*t_step
meas tran edge_a when v(outp)=$&v_half rise=1 from=$&t_from to=$&t_to
meas tran edge_b when v(outp)=$&v_half rise=4 from=$&t_from to=$&t_to
meas tran edge_fall when v(outp)=$&v_half fall=3 from=$&edge_a to=$&t_to
let t_period = (edge_b - edge_a)/3
let duty_pct = 100*(edge_fall - edge_a - 2*t_period)/t_period
meas tran outp_high max v(outp) from=$&edge_a to=$&edge_b
meas tran outp_low min v(outp) from=$&edge_a to=$&edge_b
meas tran outn_high max v(outn) from=$&edge_a to=$&edge_b
meas tran outn_low min v(outn) from=$&edge_a to=$&edge_b
let swing_v = lesser(outp_high, outn_high) - worse(outp_low, outn_low)

* ----------------------------------------------------------------------------
* Bands
* ----------------------------------------------------------------------------
* the points of every band in rising VTUNE
let order = 0*vector(points)
let k = 0
while k < points
  let b = floor(k/levels)
  let j = k - b*levels
  if b = 0 | b = 2
    let order[k] = b*levels + levels - 1 - j
  else
    let order[k] = k
  end
  let k = k + 1
end

* frequency at 0.25 V, VDD/2 and VDD - 0.25 V, from the two nearest points
let at_v = 0*vector(3)
let at_v[0] = 0.25
let at_v[1] = v_mid
let at_v[2] = vdd_level - 0.25
let f_at = 0*vector(12)
let b = 0
while b < 4
  let m = 0
  while m < 3
    let i = 0
    while i < levels - 2 & tune[order[b*levels + i + 1]] < at_v[m]
      let i = i + 1
    end
    let ka = order[b*levels + i]
    let kb = order[b*levels + i + 1]
    let f_at[3*b + m] = freq[ka] + (at_v[m] - tune[ka])*(freq[kb] - freq[ka])/(tune[kb] - tune[ka])
    let m = m + 1
  end
  let b = b + 1
end

* least overlap of two neighbours, as a fraction of the narrower band
let band_overlap = 1e3
let b = 0
while b < 3
  let span_fast = f_at[3*b + 2] - f_at[3*b]
  let span_slow = f_at[3*b + 5] - f_at[3*b + 3]
  let overlap = (f_at[3*b + 5] - f_at[3*b])/lesser(span_fast, span_slow)
  let band_overlap = lesser(band_overlap, overlap)
  let b = b + 1
end

* control node capacitance of a band between two points, from the charge into
* VCTRL with the tank running; at VDD/2 it spans the two middle levels
let cap_band = 0*vector(4)
let b = 0
while b < 4
  let ka = order[b*levels + 2]
  let kb = order[b*levels + 3]
  let cap_band[b] = (held[kb] - held[ka])/(pin[kb] - pin[ka])
  let b = b + 1
end

* ----------------------------------------------------------------------------
* Channels
* ----------------------------------------------------------------------------
* The search picks the band whose frequency at VDD/2 is nearest the channel.
* A channel outside that band's points is extrapolated from the end segment,
* so its VTUNE lands out of range instead of going missing.
let channel = 0*vector(4)
let channel[0] = 2.40
let channel[1] = 2.42
let channel[2] = 2.44
let channel[3] = 2.46
let v_chan = 0*vector(4)
let k_chan = 0*vector(4)
let c_chan = 0*vector(4)
let b_chan = 0*vector(4)
let c = 0
while c < 4
  let best = 0
  let b = 1
  while b < 4
    if abs(f_at[3*b + 1] - channel[c]) < abs(f_at[3*best + 1] - channel[c])
      let best = b
    end
    let b = b + 1
  end
  let i = 0
  while i < levels - 2 & freq[order[best*levels + i + 1]] < channel[c]
    let i = i + 1
  end
  let ka = order[best*levels + i]
  let kb = order[best*levels + i + 1]
  let slope = (freq[kb] - freq[ka])/(tune[kb] - tune[ka])
  let v_chan[c] = tune[ka] + (channel[c] - freq[ka])/slope
  let c_chan[c] = (held[kb] - held[ka])/(pin[kb] - pin[ka])
  let b_chan[c] = best

  * slope at the crossing from a parabola through three of the inner points,
  * the pair around it and the next nearest, since a chord across the knee
  * of the curve reads low
  let k_chan[c] = slope
  if i > 0 & i < levels - 2
    let first = i
    if v_chan[c] < 0.5*(tune[ka] + tune[kb])
      let first = i - 1
    end
    let first = worse(1, lesser(levels - 4, first))
    let k0 = order[best*levels + first]
    let k1 = order[best*levels + first + 1]
    let k2 = order[best*levels + first + 2]
    let x  = v_chan[c]
    let d0 = (tune[k0] - tune[k1])*(tune[k0] - tune[k2])
    let d1 = (tune[k1] - tune[k0])*(tune[k1] - tune[k2])
    let d2 = (tune[k2] - tune[k0])*(tune[k2] - tune[k1])
    let k_chan[c] = freq[k0]*(2*x - tune[k1] - tune[k2])/d0 + freq[k1]*(2*x - tune[k0] - tune[k2])/d1 + freq[k2]*(2*x - tune[k0] - tune[k1])/d2
  end
  let c = c + 1
end
let v_low       = v_chan[0]
let v_high      = v_chan[0]
let c = 1
while c < 4
  let v_low  = lesser(v_low, v_chan[c])
  let v_high = worse(v_high, v_chan[c])
  let c = c + 1
end
let margin_high = vdd_level - v_high
let v_f240      = v_chan[0]
let margin_f246 = vdd_level - v_chan[3]
let kvco_ghz_v  = k_chan[2]
let band_2440   = b_chan[2]

* 2.44 GHz in every band that reaches it, VDD/2 in the others
let b = 0
while b < 4
  if f_at[3*b] <= 2.44 & f_at[3*b + 2] >= 2.44
    let i = 0
    while i < levels - 2 & freq[order[b*levels + i + 1]] < 2.44
      let i = i + 1
    end
    let ka = order[b*levels + i]
    let kb = order[b*levels + i + 1]
    let cap_band[b] = (held[kb] - held[ka])/(pin[kb] - pin[ka])
  end
  let b = b + 1
end
let vtune_cap_pf = c_chan[2]*1e12

* ----------------------------------------------------------------------------
* RF on the control node
* ----------------------------------------------------------------------------
* peak to peak at the varactors over the last ns of each point
* The ripple is the varactors' own even-order current at twice the LO, the
* same every cycle, so it adds no reference spur and no offset, and XRV into
* the pump node's 0.77 pF passes it on at about 1/50. Held under 100 mV, its
* troughs stay 0.2 V above VSS at the bottom of the window, so the varactors'
* channel junctions never forward-bias and pull VTUNE off the pump's level.
let vtune_rf_mv = vecmax(ripple)*1e3

* ----------------------------------------------------------------------------
* Oxide
* ----------------------------------------------------------------------------
* oxide_peak_v is the worst of |Vgs| and |Vgd| of every MOS in pf_vco, and of
* |Vgb| where the gate sits beyond its bulk (below VSS for NMOS, above VDDV
* for PMOS), over every band's steps. Their end points lie 70 mV outside the
* window, so the figure errs high.
let vsup  = v(vddv)
let oxide = abs(v(lp) - v(ln))
let oxide = worse(oxide, abs(v(ln) - v(xdut.tail)))
let oxide = worse(oxide, abs(v(lp) - v(xdut.tail)))
let oxide = worse(oxide, abs(v(xdut.pdb) - v(xdut.foot)))
let oxide = worse(oxide, abs(v(xdut.pdb)))
let oxide = worse(oxide, abs(v(xdut.gatep) - v(xdut.tune)))
let oxide = worse(oxide, abs(v(xdut.gaten) - v(xdut.tune)))
let oxide = worse(oxide, abs(v(xdut.vset) - v(xdut.vbias)))
let oxide = worse(oxide, abs(v(xdut.vset)))
let oxide = worse(oxide, abs(v(xdut.pdb) - v(xdut.vsetf)))
let oxide = worse(oxide, abs(v(xdut.on0) - v(xdut.bank0p)))
let oxide = worse(oxide, abs(v(xdut.on0) - v(xdut.bank0n)))
let oxide = worse(oxide, abs(v(xdut.on1) - v(xdut.bank1p)))
let oxide = worse(oxide, abs(v(xdut.on1) - v(xdut.bank1n)))
let oxide = worse(oxide, abs(v(xdut.on0)))
let oxide = worse(oxide, abs(v(xdut.on1)))
let oxide = worse(oxide, abs(v(band0) - v(xdut.off0s)))
let oxide = worse(oxide, abs(v(band0) - vsup))
let oxide = worse(oxide, abs(v(band0) - v(xdut.off0)))
let oxide = worse(oxide, abs(v(band0)))
let oxide = worse(oxide, abs(v(band1) - v(xdut.off1s)))
let oxide = worse(oxide, abs(v(band1) - vsup))
let oxide = worse(oxide, abs(v(band1) - v(xdut.off1)))
let oxide = worse(oxide, abs(v(band1)))
let oxide = worse(oxide, abs(v(pd) - v(xdut.off0)))
let oxide = worse(oxide, abs(v(pd) - v(xdut.off0s)))
let oxide = worse(oxide, abs(v(pd) - v(xdut.off1)))
let oxide = worse(oxide, abs(v(pd) - v(xdut.off1s)))
let oxide = worse(oxide, abs(v(pd) - v(xdut.pdb)))
let oxide = worse(oxide, abs(v(pd) - vsup))
let oxide = worse(oxide, abs(v(pd)))
let oxide = worse(oxide, abs(v(xdut.off0) - v(xdut.on0)))
let oxide = worse(oxide, abs(v(xdut.off0) - vsup))
let oxide = worse(oxide, abs(v(xdut.off0)))
let oxide = worse(oxide, abs(v(xdut.off1) - v(xdut.on1)))
let oxide = worse(oxide, abs(v(xdut.off1) - vsup))
let oxide = worse(oxide, abs(v(xdut.off1)))
let oxide = worse(oxide, abs(v(xdut.pdb) - v(xdut.vbuf)))
let oxide = worse(oxide, abs(v(xdut.pdb) - v(xdut.s1p)))
let oxide = worse(oxide, abs(v(xdut.pdb) - v(xdut.s1n)))
let oxide = worse(oxide, abs(v(xdut.pdb) - vsup))
let oxide = worse(oxide, abs(v(xdut.inp) - v(xdut.s1p)))
let oxide = worse(oxide, abs(v(xdut.inp) - v(xdut.vbuf)))
let oxide = worse(oxide, abs(v(xdut.inp) - vsup))
let oxide = worse(oxide, abs(v(xdut.inn) - v(xdut.s1n)))
let oxide = worse(oxide, abs(v(xdut.inn) - v(xdut.vbuf)))
let oxide = worse(oxide, abs(v(xdut.inn) - vsup))
let oxide = worse(oxide, abs(v(xdut.s1p) - v(xdut.s2p)))
let oxide = worse(oxide, abs(v(xdut.s1p) - vsup))
let oxide = worse(oxide, abs(v(xdut.s1p)))
let oxide = worse(oxide, abs(v(xdut.s1n) - v(xdut.s2n)))
let oxide = worse(oxide, abs(v(xdut.s1n) - vsup))
let oxide = worse(oxide, abs(v(xdut.s1n)))
let oxide = worse(oxide, abs(v(xdut.s2p) - v(xdut.s3p)))
let oxide = worse(oxide, abs(v(xdut.s2p) - vsup))
let oxide = worse(oxide, abs(v(xdut.s2p)))
let oxide = worse(oxide, abs(v(xdut.s2n) - v(xdut.s3n)))
let oxide = worse(oxide, abs(v(xdut.s2n) - vsup))
let oxide = worse(oxide, abs(v(xdut.s2n)))
let oxide = worse(oxide, abs(v(xdut.s3p) - v(outp)))
let oxide = worse(oxide, abs(v(xdut.s3p) - vsup))
let oxide = worse(oxide, abs(v(xdut.s3p)))
let oxide = worse(oxide, abs(v(xdut.s3n) - v(outn)))
let oxide = worse(oxide, abs(v(xdut.s3n) - vsup))
let oxide = worse(oxide, abs(v(xdut.s3n)))

* accumulation: NMOS gates off the rails below VSS, the follower's gate above VDDV
let oxide = worse(oxide, 0 - v(lp))
let oxide = worse(oxide, 0 - v(ln))
let oxide = worse(oxide, 0 - v(xdut.gatep))
let oxide = worse(oxide, 0 - v(xdut.gaten))
let oxide = worse(oxide, 0 - v(xdut.inp))
let oxide = worse(oxide, 0 - v(xdut.inn))
let oxide = worse(oxide, v(xdut.vset) - vsup)
meas tran oxide_worst max oxide from=$&t_first to=$&t_stop
let oxide_peak_v = oxide_worst

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
echo "f_b0_vdd_ghz = $&f_b0_vdd_ghz"
let f_b0_low_ghz = f_at[0]
let f_b0_mid_ghz = f_at[1]
let f_b0_high_ghz = f_at[2]
let vtune_cap_b0_pf = cap_band[0]*1e12
let f_b1_low_ghz = f_at[3]
let f_b1_mid_ghz = f_at[4]
let f_b1_high_ghz = f_at[5]
let vtune_cap_b1_pf = cap_band[1]*1e12
let f_b2_low_ghz = f_at[6]
let f_b2_mid_ghz = f_at[7]
let f_b2_high_ghz = f_at[8]
let vtune_cap_b2_pf = cap_band[2]*1e12
let f_b3_low_ghz = f_at[9]
let f_b3_mid_ghz = f_at[10]
let f_b3_high_ghz = f_at[11]
let vtune_cap_b3_pf = cap_band[3]*1e12
echo "f_b0_low_ghz = $&f_b0_low_ghz"
echo "f_b0_mid_ghz = $&f_b0_mid_ghz"
echo "f_b0_high_ghz = $&f_b0_high_ghz"
echo "f_b1_low_ghz = $&f_b1_low_ghz"
echo "f_b1_mid_ghz = $&f_b1_mid_ghz"
echo "f_b1_high_ghz = $&f_b1_high_ghz"
echo "f_b2_low_ghz = $&f_b2_low_ghz"
echo "f_b2_mid_ghz = $&f_b2_mid_ghz"
echo "f_b2_high_ghz = $&f_b2_high_ghz"
echo "f_b3_low_ghz = $&f_b3_low_ghz"
echo "f_b3_mid_ghz = $&f_b3_mid_ghz"
echo "f_b3_high_ghz = $&f_b3_high_ghz"
echo "vtune_cap_b0_pf = $&vtune_cap_b0_pf"
echo "vtune_cap_b1_pf = $&vtune_cap_b1_pf"
echo "vtune_cap_b2_pf = $&vtune_cap_b2_pf"
echo "vtune_cap_b3_pf = $&vtune_cap_b3_pf"
echo "v_low = $&v_low"
echo "margin_high = $&margin_high"
echo "v_f240 = $&v_f240"
echo "margin_f246 = $&margin_f246"
echo "band_overlap = $&band_overlap"
echo "band_2440 = $&band_2440"
echo "kvco_ghz_v = $&kvco_ghz_v"
echo "vtune_cap_pf = $&vtune_cap_pf"
echo "vtune_rf_mv = $&vtune_rf_mv"
echo "oxide_peak_v = $&oxide_peak_v"
echo "idd_ma = $&idd_ma"
echo "swing_v = $&swing_v"
echo "duty_pct = $&duty_pct"
echo "idd_pd_ua = $&idd_pd_ua"
.endc

.end
