pll_lock band search and lock on transistors from PLLPD falling
* ----------------------------------------------------------------------------
* pll_lock.sp   PLL search and acquisition, pf_pllctl co-simulated
* ----------------------------------------------------------------------------
.include $ROOT/cells/pf_vco_coil.spice
.include $ROOT/cells/pf_divider.spice
.include $ROOT/cells/pf_pll.spice
.include $ROOT/cells/pf_pllctl_cosim.spice

.param t_release = 20n
.param t_run     = 10.5u
.param ch        = 2
.param ch0       = {ch - 2*floor(ch/2)}
.param ch1       = {floor(ch/2)}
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

* ----------------------------------------------------------------------------
* PLL and its LO loads
* ----------------------------------------------------------------------------
Xpll   ref    pllpd  ch0   ch1   band0 band1 hold ibcp lop lon vdd 0  pf_pll
Clop   lop    0      40f
Clon   lon    0      40f

* The control logic samples the PFD's own UP and DN inside pf_pfdcp.
Xctl   xpll.refg xpll.div xpll.xpfdcp.up xpll.xpfdcp.dn pllpd
+      band0 band1 hold lock timeout vdd 0                         pf_pllctl_x
Clock  lock   0      10f
Ctime  timeout 0     10f

* A noiseless tank does not leave its balanced point, so a short current
* pulse across the coil starts it once the tail has come on.
Ikick  xpll.lp xpll.ln PULSE(0 1m {t_release + 2.5n} 20p 20p 150p 1)

.control
save v(ref) v(xpll.div) v(xpll.xvco.tune) v(hold) v(lock) v(timeout) v(band0) v(band1)
option reltol=1e-3
* An XSPICE device makes ngspice cut trtol to 1 for the whole circuit.
set xtrtol=7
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

* control outputs, from PLLPD falling
* A failed search leaves the sentinel, so a missing edge reads -1.
let hold_at = -1
let lock_at = -1
meas tran hold_at when v(hold)=$&half fall=1 td=$&t_release
meas tran lock_at when v(lock)=$&half rise=1 td=$&t_release
let t_end = t_stop - 10n
meas tran band0_end avg v(band0) from=$&t_end to=$&t_stop
meas tran band1_end avg v(band1) from=$&t_end to=$&t_stop
meas tran timeout_max max v(timeout) from=$&t_release to=$&t_stop
let hold_us = 1e6*(hold_at - t_release)*(hold_at gt 0) - (hold_at le 0)
let lock_flag_us = 1e6*(lock_at - t_release)*(lock_at gt 0) - (lock_at le 0)
let band_end = (band0_end gt half) + 2*(band1_end gt half)
let timeout_seen = timeout_max gt half
print hold_us lock_flag_us band_end timeout_seen

* VCTRL every 5 ns
linearize v(xpll.xvco.tune)
wrdata pll_vctrl.txt v(xpll.xvco.tune)
.endc
.end
