pf_divider count from a clock above the VCO's fastest
* ----------------------------------------------------------------------------
* div.sp   Divider chain count at its fastest input
* ----------------------------------------------------------------------------

.include $ROOT/cells/pf_divider.spice

.param ch0    = 0
.param ch1    = 1
.param t_on   = 0.5n
.param t_stop = 70n
.csparam ch0  = {ch0}
.csparam ch1  = {ch1}

* The chain counts from a clock a few per cent above the VCO's fastest at
* every corner and crossing (the vco bench holds f_b0_vdd_ghz under 2.75 GHz),
* so every frequency that an acquisition can reach is counted.
.param f_clock = 2.85e9
.param t_edge  = 50p

* ----------------------------------------------------------------------------
* Supplies, code and power-down
* ----------------------------------------------------------------------------
Vdiv   vddd   0  {vdd}
Vch0   ch0    0  {ch0*vdd}
Vch1   ch1    0  {ch1*vdd}
Vpd    pd     0  PWL(0 {vdd}  {t_on} {vdd}  {t_on+50p} 0)

* ----------------------------------------------------------------------------
* Clock and chain
* ----------------------------------------------------------------------------
* 50 ps edges through 200 ohm stand for the squarer's last inverter, whose
* edges into the chain are 50 to 70 ps.
Vck    cks    0  PULSE(0 {vdd} 0.2n {t_edge} {t_edge} {0.5/f_clock-t_edge} {1/f_clock})
Rck    cks    ck 200
Xdiv   ck ch0 ch1 pd divout vddd 0        pf_divider
Cpfd   divout 0  10f

.tran 5p {t_stop} 0 5p

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
save v(vddd) v(ck) v(divout) i(vdiv)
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
    meas tran t_edge when v(ck)=$&vmid rise=$&k td=$&t_a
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
