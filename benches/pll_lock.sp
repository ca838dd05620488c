pll_lock closed loop on transistors from PLLPD falling
* ----------------------------------------------------------------------------
* pll_lock.sp   PLL acquisition from power-down, divider and REF edges
* ----------------------------------------------------------------------------
.include $ROOT/cells/pf_vco_coil.spice
.include $ROOT/cells/pf_divider.spice
.include $ROOT/cells/pf_pll.spice

.param t_release = 20n
.param t_run     = 3.6u
.param ch0       = 0
.param ch1       = 1
.param band      = 1
.csparam t_release = {t_release}
.csparam t_stop    = {t_run + t_release}
.csparam half      = {vdd/2}

* ----------------------------------------------------------------------------
* Supply, bias and controls
* ----------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Xbias  vdd    iblna  ibmx  ibbb  ibcp  vdd  0                     pf_bias

* The operating point holds VCTRL at the pump's preset, so PLLPD can fall
* early. REF rises 12.5 ns after PLLPD falls, then every 50 ns.
Vref   ref    0      PULSE(0 {vdd} {t_release + 12.5n} 0.5n 0.5n 24.5n 50n)
Vpd    pllpd  0      PWL(0 {vdd}  {t_release} {vdd}  {t_release + 0.5n} 0)
Vch0   ch0    0      {ch0 * vdd}
Vch1   ch1    0      {ch1 * vdd}
Vband0 band0  0      {(band - 2*floor(band/2)) * vdd}
Vband1 band1  0      {floor(band/2) * vdd}

* ----------------------------------------------------------------------------
* PLL and its LO loads
* ----------------------------------------------------------------------------
Xpll   ref    pllpd  ch0   ch1   band0 band1 ibcp lop lon vdd 0  pf_pll
Clop   lop    0      40f
Clon   lon    0      40f

* A noiseless tank does not leave its balanced point, so a short current
* pulse across the coil starts it once the tail has come on.
Ikick  xpll.lp xpll.ln PULSE(0 1m {t_release + 2.5n} 20p 20p 150p 1)

.control
save v(ref) v(xpll.div) v(xpll.xvco.tune)
option reltol=1e-3
tran 5n $&t_stop 0 10p
let period = 50n
let count = floor((t_stop - t_release)/period) - 1

* REF and divider rising edges after the release
* echo keeps six digits, 10 ps at 3 us, so the edges are printed with twelve
set numdgt=12
let k = 1
while k <= count
  meas tran ref_at when v(ref)=$&half rise=$&k td=$&t_release
  print ref_at >> pll_edges.txt
  let k = k + 1
end
* a failed measure keeps its old value, which ends the loop
let k = 1
let last = t_release
let div_at = 0
let more = 1
while more
  meas tran div_at when v(xpll.div)=$&half rise=$&k td=$&t_release
  if div_at > last
    print div_at >> pll_edges.txt
    let last = div_at
    let k = k + 1
  else
    let more = 0
  end
end

* VCTRL every 5 ns
linearize v(xpll.xvco.tune)
wrdata pll_vctrl.txt v(xpll.xvco.tune)
.endc
.end
