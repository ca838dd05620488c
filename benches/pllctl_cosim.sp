pllctl_cosim PLL control co-simulation from PLLPD falling through search and lock
* ----------------------------------------------------------------------------
* pllctl_cosim.sp   Co-simulated PLL control, band search and lock
* ----------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include $ROOT/cells/pf_pllctl_cosim.spice

.param vdd        = 1.2
.temp 27

.param t_release  = 20n
.param period     = 50n
.param t_ref      = {t_release + 12.5n}
.param edge       = 100p
.param t_run      = 7u

* DIV runs 5 % slow while HOLD is high, so a trial counts 47 or 48 edges
* against the 49 that pass, and the search steps from band 2 through 1 to 0.
.param div_period = {period / 0.95}

* UP and DN pulse width after HOLD falls, 3 ns for the error case
* (ngspice -b -D pulse_width=3n)
.param pulse_width = 0.4n

.csparam t_release = {t_release}
.csparam t_stop    = {t_release + t_run}
.csparam period    = {period}
.csparam half      = {vdd/2}

* ============================================================================
* Sources
* ============================================================================
Vdd       vdd        0   {vdd}

Vpd       pllpd_s    0   PWL(0 {vdd} {t_release - 0.25n} {vdd} {t_release + 0.25n} 0)
Rpd       pllpd_s    pllpd  50
Vref      ref_s      0   PULSE(0 {vdd} {t_ref} {edge} {edge} {period/2 - edge} {period})
Rref      ref_s      ref    50

* DIV starts a whole cycle after PLLPD falls. Once HOLD falls it is locked,
* with its edges on REF's.
Vdivs     divs_s     0   PULSE(0 {vdd} {t_release + div_period} {edge} {edge}
+                              {div_period/2 - edge} {div_period})
Rdivs     divs_s     div_search  50
Vdivl     divl_s     0   PULSE(0 {vdd} {t_ref} {edge} {edge} {period/2 - edge} {period})
Rdivl     divl_s     div_lock    50

* Inverted PFD pulses on every REF and DIV rising edge, passed while HOLD is
* low
Vupb      upb_s      0   PULSE({vdd} 0 {t_ref} {edge} {edge} {pulse_width - edge} {period})
Rupb      upb_s      up_b   50
Vdnb      dnb_s      0   PULSE({vdd} 0 {t_ref} {edge} {edge} {pulse_width - edge} {period})
Rdnb      dnb_s      dn_b   50

* ============================================================================
* Kit gates and control
* ============================================================================
Xrefg     refg  ref  pllpd                 vdd 0  sg13g2_or2_1
Xdiv      div   div_lock  div_search  hold vdd 0  sg13g2_mux2_1
Xup       up    hold  up_b                 vdd 0  sg13g2_nor2_1
Xdn       dn    hold  dn_b                 vdd 0  sg13g2_nor2_1

Xctl      refg div up dn pllpd band0 band1 hold lock timeout vdd 0  pf_pllctl_x
Cband0    band0    0  10f
Cband1    band1    0  10f
Chold     hold     0  10f
Clock     lock     0  10f
Ctimeout  timeout  0  10f

.control
set num_threads=1
if $?pulse_width
  alterparam pulse_width = $pulse_width
  reset
end

save v(pllpd) v(band0) v(band1) v(hold) v(lock) v(timeout)
tran 1n $&t_stop

* Search
meas tran pllpd_fall when v(pllpd)=$&half fall=1
meas tran hold_fall  when v(hold)=$&half fall=1 td=$&t_release
meas tran band_step  when v(band1)=$&half cross=1 td=$&t_release
let start_at = t_release + 5*period
let step_at  = band_step + 2*period
meas tran band0_start find v(band0) at=$&start_at
meas tran band1_start find v(band1) at=$&start_at
meas tran band0_step  find v(band0) at=$&step_at
meas tran band1_step  find v(band1) at=$&step_at
meas tran band0_end   find v(band0) at=$&t_stop
meas tran band1_end   find v(band1) at=$&t_stop

* Lock
meas tran lock_max_v    max v(lock)    from=$&hold_fall to=$&t_stop
meas tran timeout_max_v max v(timeout) from=$&t_release to=$&t_stop

let band_start   = 2*(band1_start gt half) + (band0_start gt half)
let band_mid     = 2*(band1_step gt half) + (band0_step gt half)
let band_end     = 2*(band1_end gt half) + (band0_end gt half)
let band_step_us = (band_step - pllpd_fall)/1u
let hold_fall_us = (hold_fall - pllpd_fall)/1u
print band_start band_step_us band_mid band_end hold_fall_us lock_max_v timeout_max_v

* LOCK must not rise with 3 ns pulses, so its time is read only if it did
if lock_max_v gt half
  meas tran lock_rise when v(lock)=$&half rise=1 td=$&hold_fall
  let lock_rise_us = (lock_rise - pllpd_fall)/1u
  let lock_periods = (lock_rise - hold_fall)/period
  print lock_rise_us lock_periods
end
.endc
.end
