pf_vco testbench
* ----------------------------------------------------------------------------
* vco.sp   VCO tuning curve, current, squarer output and power-down
* ----------------------------------------------------------------------------
.include $ROOT/cells/pf_vco_coil.spice

.param tfirst = 6n
.param tseg   = 7n
.param tramp  = 0.3n
.csparam t_first = tfirst
.csparam t_seg   = tseg

* ----------------------------------------------------------------------------
* Supply, power-down and kick
* ----------------------------------------------------------------------------

Vdd    vddv   0  {vdd}
Vpd    pd     0  PWL(0 {vdd}  1n {vdd}  1.05n 0)

* The tank wakes exactly balanced, so a 150 ps pulse of 1 mA across it starts
* the oscillation. It comes 1.5 ns after the wake, once TAIL has settled.
Ikick  lp     ln  PULSE(0 1m 2.5n 20p 20p 150p 1)

* ----------------------------------------------------------------------------
* VCTRL steps, one every tseg from tfirst
* ----------------------------------------------------------------------------

* The charge pump presets VCTRL to mid-supply in power-down, so the run starts
* there and drops to 0 V as the VCO wakes. The steps are closer from 0.6 to
* 0.85 V, where 2.44 GHz falls at every corner, so the slope there comes from
* one short segment.
Vctrl  vctrl  0  PWL(0 {vdd/2}  1n {vdd/2}  1.3n 0
+  {tfirst+1*tseg} 0            {tfirst+1*tseg+tramp} 0.25
+  {tfirst+2*tseg} 0.25         {tfirst+2*tseg+tramp} 0.45
+  {tfirst+3*tseg} 0.45         {tfirst+3*tseg+tramp} 0.6
+  {tfirst+4*tseg} 0.6          {tfirst+4*tseg+tramp} 0.7
+  {tfirst+5*tseg} 0.7          {tfirst+5*tseg+tramp} 0.75
+  {tfirst+6*tseg} 0.75         {tfirst+6*tseg+tramp} 0.8
+  {tfirst+7*tseg} 0.8          {tfirst+7*tseg+tramp} 0.85
+  {tfirst+8*tseg} 0.85         {tfirst+8*tseg+tramp} {vdd-0.25}
+  {tfirst+9*tseg} {vdd-0.25}   {tfirst+9*tseg+tramp} {vdd})

* ----------------------------------------------------------------------------
* VCO, coil and loads
* ----------------------------------------------------------------------------

Xcoil  lp ln vddv  pf_vco_coil
Xdut   lp ln vctrl pd outp outn vddv 0  pf_vco
Cloadp outp   0  40f
Cloadn outn   0  40f

.options method=gear reltol=1e-4
* a 4 ps step reads every frequency 0.12 % (3 MHz) below a 1 ps step, at a
* quarter of its CPU
.tran 4p {tfirst+10*tseg} 0 4p

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
save v(vddv) v(vctrl) v(outp) v(outn) i(vdd)
run

let vdd_level = v(vddv)[0]
let v_mid     = 0.5*vdd_level
let t_settle  = 2e-9
let points    = 10

* power-down current, before the tail wakes
meas tran i_pd avg i(vdd) from=0.2n to=1n
let idd_pd_ua = -i_pd*1e6

* frequency at each step, ten OUTP periods
* Each search is held inside its own window, so a step that stops the
* oscillation fails its measurement instead of reading the next step's edges.
let vc = 0*vector(points)
let fg = 0*vector(points)
let k = 0
while k < points
  let t_from = t_first + k*t_seg + t_settle
  let t_to   = t_first + (k + 1)*t_seg
  meas tran t_one when v(outp)=$&v_mid rise=1 from=$&t_from to=$&t_to
  meas tran t_eleven when v(outp)=$&v_mid rise=11 from=$&t_from to=$&t_to
  meas tran v_step avg v(vctrl) from=$&t_from to=$&t_to
  let fg[k] = 1e-8/(t_eleven - t_one)
  let vc[k] = v_step
  let k = k + 1
end
let f_v0_ghz   = fg[0]
let f_v025_ghz = fg[1]
let f_mid_ghz  = fg[3]
let f_vhi_ghz  = fg[8]
let f_vdd_ghz  = fg[9]

* crossings and slope
* A target outside the curve is extrapolated from the end segment, so its
* figure lands out of range instead of going missing.
let v_f240 = vc[0] + (2.40 - fg[0])*(vc[1] - vc[0])/(fg[1] - fg[0])
let v_f246 = vc[8] + (2.46 - fg[8])*(vc[9] - vc[8])/(fg[9] - fg[8])
let kvco_ghz_v = 0
let k = 0
while k < points - 1
  let slope = (fg[k+1] - fg[k])/(vc[k+1] - vc[k])
  if fg[k] <= 2.40 & fg[k+1] > 2.40
    let v_f240 = vc[k] + (2.40 - fg[k])/slope
  end
  if fg[k] <= 2.46 & fg[k+1] > 2.46
    let v_f246 = vc[k] + (2.46 - fg[k])/slope
  end
  if fg[k] <= 2.44 & fg[k+1] > 2.44
    let kvco_ghz_v = slope
  end
  let k = k + 1
end
let margin_f246 = vdd_level - v_f246

* current, swing and duty cycle at VCTRL = 0.6 V
let t_from = t_first + 3*t_seg + t_settle
let t_to   = t_first + 4*t_seg
meas tran t_mid_one when v(outp)=$&v_mid rise=1 from=$&t_from to=$&t_to
meas tran t_mid_eleven when v(outp)=$&v_mid rise=11 from=$&t_from to=$&t_to
meas tran t_mid_fall when v(outp)=$&v_mid fall=10 from=$&t_mid_one to=$&t_to
meas tran i_mid avg i(vdd) from=$&t_mid_one to=$&t_mid_eleven
let idd_ma   = -i_mid*1e3
let t_period = (t_mid_eleven - t_mid_one)/10
let duty_pct = 100*(t_mid_fall - t_mid_one - 9*t_period)/t_period

meas tran outp_high max v(outp) from=$&t_mid_one to=$&t_mid_eleven
meas tran outp_low min v(outp) from=$&t_mid_one to=$&t_mid_eleven
meas tran outn_high max v(outn) from=$&t_mid_one to=$&t_mid_eleven
meas tran outn_low min v(outn) from=$&t_mid_one to=$&t_mid_eleven
let swing_v = min(outp_high, outn_high) - max(outp_low, outn_low)

echo "f_v0_ghz = $&f_v0_ghz"
echo "f_v025_ghz = $&f_v025_ghz"
echo "f_mid_ghz = $&f_mid_ghz"
echo "f_vhi_ghz = $&f_vhi_ghz"
echo "f_vdd_ghz = $&f_vdd_ghz"
echo "v_f240 = $&v_f240"
echo "margin_f246 = $&margin_f246"
echo "kvco_ghz_v = $&kvco_ghz_v"
echo "idd_ma = $&idd_ma"
echo "swing_v = $&swing_v"
echo "duty_pct = $&duty_pct"
echo "idd_pd_ua = $&idd_pd_ua"
.endc

.end
