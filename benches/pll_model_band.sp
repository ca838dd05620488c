pll_model_band VCO frequency of each band at the preset VTUNE
* ----------------------------------------------------------------------------
* pll_model_band.sp   VCO bands at the search point
* ----------------------------------------------------------------------------
.include $ROOT/cells/pf_vco_coil.spice

* v_preset is the pump's power-down preset, written in by benches/pll_model.py
.param v_preset = 0.6
.param tfirst   = 60n
.param tseg     = 20n
.param tedge    = 50p
.csparam t_first = tfirst
.csparam t_seg   = tseg

* ----------------------------------------------------------------------------
* Supply, power-down, kick, VTUNE and band code
* ----------------------------------------------------------------------------
Vdd    vddv   0  {vdd}
Vpd    pd     0  PWL(0 {vdd}  1n {vdd}  1.05n 0)
Ikick  lp     ln  PULSE(0 1m 2.5n 20p 20p 150p 1)
Vtune  vts    0  {v_preset}
Rtune  vts    vtune  1k

* The varactors' bias settles about 60 ns after PD falls, and a bank switch
* that opens lets its nodes drift back to mid-supply, so each code is read
* over the last 6 ns of its 20 ns.
* codes 0, 1, 2, 3 in turn, one every tseg from tfirst
Vband0 band0  0  PWL(0 0  {tfirst+tseg} 0  {tfirst+tseg+tedge} {vdd}
+  {tfirst+2*tseg} {vdd}  {tfirst+2*tseg+tedge} 0
+  {tfirst+3*tseg} 0      {tfirst+3*tseg+tedge} {vdd})
Vband1 band1  0  PWL(0 0  {tfirst+2*tseg} 0  {tfirst+2*tseg+tedge} {vdd})

Xcoil  lp ln vddv  pf_vco_coil
Xdut   lp ln vtune pd band0 band1 outp outn vddv 0  pf_vco
Cloadp outp   0  40f
Cloadn outn   0  40f

.options method=gear reltol=1e-4
.tran 4p {tfirst+4*tseg} 0 4p

.control
save v(vddv) v(outp)
run
let v_mid    = 0.5*v(vddv)[0]
let t_settle = 14e-9

* frequency of each code over ten OUTP periods, each inside its own window
* A failed search keeps the sentinel, so a band that stops prints nan.
let k = 0
while k < 4
  let t_from = t_first + k*t_seg + t_settle
  let t_to   = t_first + (k + 1)*t_seg
  let t_one    = -1
  let t_eleven = -1
  meas tran t_one when v(outp)=$&v_mid rise=1 from=$&t_from to=$&t_to
  meas tran t_eleven when v(outp)=$&v_mid rise=11 from=$&t_from to=$&t_to
  if t_one > 0 & t_eleven > t_one
    let f_band = 10/(t_eleven - t_one)
    echo "f_band$&k = $&f_band"
  else
    echo "f_band$&k = nan"
  end
  let k = k + 1
end
.endc
.end
