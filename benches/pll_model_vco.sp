pll_model_vco tuning curve for the loop model
* ----------------------------------------------------------------------------
* pll_model_vco.sp   VCO frequency on a dense VCTRL staircase
* ----------------------------------------------------------------------------
.include $ROOT/cells/pf_vco_coil.spice

.param tfirst = 60n
.param tseg   = 22n
.param tramp  = 0.3n
.param band   = 1
.csparam t_first = tfirst
.csparam t_seg   = tseg

* ----------------------------------------------------------------------------
* Supply, power-down, kick and VCTRL steps
* ----------------------------------------------------------------------------
Vdd    vddv   0  {vdd}
Vpd    pd     0  PWL(0 {vdd}  1n {vdd}  1.05n 0)
Ikick  lp     ln  PULSE(0 1m 2.5n 20p 20p 150p 1)

* The varactors' gates are AC coupled and their bias settles about 60 ns
* after PD falls, so the staircase starts there. Each step leaves the gates
* behind VTUNE for about 15 ns, so every point is read over the last 5 ns of
* its 22 ns. The steps are 0.05 V apart where 2.44 GHz falls in its band.
Vctrl  vctrl  0  PWL(0 {vdd/2}  {tfirst} {vdd/2}  {tfirst+tramp} 0
+  {tfirst+1*tseg} 0      {tfirst+1*tseg+tramp} 0.2
+  {tfirst+2*tseg} 0.2    {tfirst+2*tseg+tramp} 0.4
+  {tfirst+3*tseg} 0.4    {tfirst+3*tseg+tramp} 0.5
+  {tfirst+4*tseg} 0.5    {tfirst+4*tseg+tramp} 0.55
+  {tfirst+5*tseg} 0.55   {tfirst+5*tseg+tramp} 0.6
+  {tfirst+6*tseg} 0.6    {tfirst+6*tseg+tramp} 0.65
+  {tfirst+7*tseg} 0.65   {tfirst+7*tseg+tramp} 0.7
+  {tfirst+8*tseg} 0.7    {tfirst+8*tseg+tramp} 0.8
+  {tfirst+9*tseg} 0.8    {tfirst+9*tseg+tramp} 0.9
+  {tfirst+10*tseg} 0.9   {tfirst+10*tseg+tramp} 1.0
+  {tfirst+11*tseg} 1.0   {tfirst+11*tseg+tramp} {vdd})

Xcoil  lp ln vddv  pf_vco_coil
Vband0 band0  0  {vdd*(band - 2*floor(band/2))}
Vband1 band1  0  {vdd*floor(band/2)}
Xdut   lp ln vctrl pd band0 band1 outp outn vddv 0  pf_vco
Cloadp outp   0  40f
Cloadn outn   0  40f

.options method=gear reltol=1e-4
.tran 4p {tfirst+12*tseg} 0 4p

.control
save v(vddv) v(vctrl) v(outp) v(lp) v(ln)
run
let v_mid    = 0.5*v(vddv)[0]
let t_settle = 17e-9
let points   = 12

* frequency at each step over ten OUTP periods, each inside its own window
let k = 0
while k < points
  let t_from = t_first + k*t_seg + t_settle
  let t_to   = t_first + (k + 1)*t_seg
  meas tran t_one when v(outp)=$&v_mid rise=1 from=$&t_from to=$&t_to
  meas tran t_eleven when v(outp)=$&v_mid rise=11 from=$&t_from to=$&t_to
  meas tran v_step avg v(vctrl) from=$&t_from to=$&t_to
  let f_step = 10/(t_eleven - t_one)
  if k < 10
    echo "v_0$&k = $&v_step"
    echo "f_0$&k = $&f_step"
  else
    echo "v_$&k = $&v_step"
    echo "f_$&k = $&f_step"
  end
  let k = k + 1
end

* tank amplitude at 0.8 V, near the locked point, for the noise estimate
let t_from = t_first + 8*t_seg + t_settle
let t_to   = t_first + 9*t_seg
let tank = v(lp) - v(ln)
meas tran tank_peak max tank from=$&t_from to=$&t_to
meas tran tank_trough min tank from=$&t_from to=$&t_to
let tank_amp_v = 0.5*(tank_peak - tank_trough)
echo "tank_amp_v = $&tank_amp_v"
.endc
.end
