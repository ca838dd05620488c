* ----------------------------------------------------------------------------
* pf_pllctl_cosim.spice   PLL control as an Icarus co-simulation with kit drivers
* ----------------------------------------------------------------------------

.subckt pf_pllctl_x REFG DIV UP DN PLLPD BAND0 BAND1 HOLD LOCK TIMEOUT VDDA VSS

* Input bridges
* Equal thresholds leave no unknown band, because an X on refg or div would
* be a second rising edge in Verilog. UP and DN pulses last 0.28 to 0.53 ns
* and are sampled about 1 ns and 2 ns after their edge inside the logic, so
* every input gets the same 2 ps delay.
.model pf_pllctl_sense adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd}
+                                  rise_delay=2p fall_delay=2p)
Asense [REFG DIV UP DN PLLPD] [refg_s div_s up_s dn_s pllpd_s] pf_pllctl_sense

* Start-up kick
* The Icarus shim drops input levels that it receives at time zero. Every
* input is therefore inverted for the first 2 ns, so its level arrives as a
* change at 2 ns.
.model pf_pllctl_flip d_xor (rise_delay=1p fall_delay=1p input_load=1f)
Vkick kick 0 PWL(0 {vdd} 1.9n {vdd} 2n 0)
Akick [kick] [kick_d] pf_pllctl_sense
Aflip_refg  [refg_s kick_d]  refg_d  pf_pllctl_flip
Aflip_div   [div_s kick_d]   div_d   pf_pllctl_flip
Aflip_up    [up_s kick_d]    up_d    pf_pllctl_flip
Aflip_dn    [dn_s kick_d]    dn_d    pf_pllctl_flip
Aflip_pllpd [pllpd_s kick_d] pllpd_d pf_pllctl_flip

* Control logic
* Keep the output delay at 1 ps, as in the sequencer's wrapper.
.model pf_pllctl_logic d_cosim (simulation="ivlng" sim_args=["$ROOT/build/pf_pllctl.vvp"]
+                               delay=1p)
Alogic [refg_d div_d up_d dn_d pllpd_d] [band0_d band1_d hold_d lock_d timeout_d]
+      pf_pllctl_logic

* Output bridges
.model pf_pllctl_level dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd}
+                                  input_load=1f t_rise=50p t_fall=50p)
Alevel [band0_d band1_d hold_d lock_d timeout_d] [band0_a band1_a hold_a lock_a timeout_a]
+      pf_pllctl_level

* Output drivers
Xdrive_band0   BAND0   band0_a   VDDA VSS sg13g2_buf_2
Xdrive_band1   BAND1   band1_a   VDDA VSS sg13g2_buf_2
Xdrive_hold    HOLD    hold_a    VDDA VSS sg13g2_buf_2
Xdrive_lock    LOCK    lock_a    VDDA VSS sg13g2_buf_2
Xdrive_timeout TIMEOUT timeout_a VDDA VSS sg13g2_buf_2

.ends pf_pllctl_x
