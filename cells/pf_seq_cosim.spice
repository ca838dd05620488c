* ----------------------------------------------------------------------------
* pf_seq_cosim.spice   Sequencer as an Icarus co-simulation with kit drivers
* ----------------------------------------------------------------------------

.subckt pf_seq_x REFG PD EN PRE CLAMP RDY VDDA VSS

* Input bridges
* Equal thresholds leave no unknown band, because an X on refg would be a
* second rising edge in Verilog and clock the flip-flops twice.
.model pf_seq_sense adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd}
+                               rise_delay=10p fall_delay=10p)
Asense [REFG PD] [refg_s pd_s] pf_seq_sense

* Start-up kick
* The Icarus shim drops input levels that it receives at time zero. Every
* input is therefore inverted for the first 2 ns, so its level arrives as a
* change after the first 1 ns Verilog tick.
.model pf_seq_flip d_xor (rise_delay=1p fall_delay=1p input_load=1f)
Vkick kick 0 PWL(0 {vdd} 1.9n {vdd} 2n 0)
Akick [kick] [kick_d] pf_seq_sense
Aflip_refg [refg_s kick_d] refg_d pf_seq_flip
Aflip_pd   [pd_s kick_d]   pd_d   pf_seq_flip

* Sequencer logic
* Keep the output delay at 1 ps. At 10 ps the shim stopped with a time
* reversal at ss_cold, on the truncated steps that follow each output event.
.model pf_seq_logic d_cosim (simulation="ivlng" sim_args=["$ROOT/build/pf_seq.vvp"]
+                            delay=1p)
Alogic [refg_d pd_d] [en_d pre_d clamp_d rdy_d] pf_seq_logic

* Output bridges
.model pf_seq_level dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd}
+                               input_load=1f t_rise=50p t_fall=50p)
Alevel [en_d pre_d clamp_d rdy_d] [en_a pre_a clamp_a rdy_a] pf_seq_level

* Output drivers
Xdrive_en    EN    en_a    VDDA VSS sg13g2_buf_2
Xdrive_pre   PRE   pre_a   VDDA VSS sg13g2_buf_2
Xdrive_clamp CLAMP clamp_a VDDA VSS sg13g2_buf_2
Xdrive_rdy   RDY   rdy_a   VDDA VSS sg13g2_buf_2

.ends pf_seq_x
