pf_divider count from the VCO at its fastest
* ----------------------------------------------------------------------------
* div.sp   Divider chain count at the VCO's top frequency
* ----------------------------------------------------------------------------

.include $ROOT/cells/pf_divider.spice
.include $ROOT/cells/pf_vco_coil.spice

.param ch0    = 0
.param ch1    = 1
.param t_on   = 0.5n
.param t_stop = 75n
.csparam ch0  = {ch0}
.csparam ch1  = {ch1}

* ----------------------------------------------------------------------------
* Supplies, code and power-down
* ----------------------------------------------------------------------------
Vvco   vddv   0  {vdd}
Vdiv   vddd   0  {vdd}
Vctrl  vctrl  0  {vdd}
Vvpd   vco_pd 0  0
Vch0   ch0    0  {ch0*vdd}
Vch1   ch1    0  {ch1*vdd}
Vpd    pd     0  PWL(0 {vdd}  {t_on} {vdd}  {t_on+50p} 0)

* ----------------------------------------------------------------------------
* VCO and chain
* ----------------------------------------------------------------------------
Xcoil  lp ln vddv                         pf_vco_coil
Xvco   lp ln vctrl vco_pd outp outn vddv 0 pf_vco
Xdiv   outp ch0 ch1 pd divout vddd 0      pf_divider
Coutn  outn   0  40f
Cpfd   divout 0  10f

* A kick of 1 mA for 100 ps left the squarers idle for 5 ns at ss_cold, so the
* kick is 3 mA for 150 ps. The chain leaves power-down with the kick, as it
* does in the PLL, and sees the VCO's first runt edges.
Ikick  0 lp  PULSE(0 3m 0.1n 20p 20p 150p 1)

* A 5 ps step with reltol 1e-3 counts the same and reads the VCO 0.14 % low
* against a 3 ps step with reltol 1e-4, at half the CPU.
.tran 5p {t_stop} 0 5p

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
save v(vddd) v(outp) v(divout) i(vdiv)
option reltol=1e-3
run

let vmid   = v(vddd)[0]/2
let n_code = 120 + 2*ch1 + ch0

* one chain cycle
* The first DIVOUT rise comes about 58 input periods after power-down, once
* cells 5 to 3 have each sent their first MODOUT pulse.
let t_a = -1
let t_b = -1
meas tran t_a when v(divout)=$&vmid rise=1
meas tran t_b when v(divout)=$&vmid rise=2

* A failed meas keeps the sentinel, and a clock edge that repeats or runs
* past the data ends the loop with the window marked as missed.
let count   = 0
let missed  = 1
let t_first = 0
let t_last  = 0
if t_a > 0 & t_b > t_a
  let k      = 1
  let t_prev = t_a
  while k < 1000
    let t_edge = -1
    meas tran t_edge when v(outp)=$&vmid rise=$&k td=$&t_a
    if t_edge <= t_prev
      break
    end
    if t_edge > t_b
      let missed = 0
      break
    end
    if k = 1
      let t_first = t_edge
    end
    let t_last = t_edge
    let t_prev = t_edge
    let count  = count + 1
    let k      = k + 1
  end
end

if missed = 1
  echo "div: no complete chain cycle, count set to 0"
  let count = 0
end
let count_error = count - n_code
let fin_ghz     = 0
if count > 1
  let fin_ghz = (count - 1)/(t_last - t_first)/1e9
end

* chain supply over the counted cycle
let idd_ma = 0
if missed = 0
  meas tran i_div avg i(vdiv) from=$&t_a to=$&t_b
  let idd_ma = -i_div*1e3
end

print count count_error n_code fin_ghz idd_ma
.endc

.end
