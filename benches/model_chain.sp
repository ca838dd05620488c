* Potash-Front model comparison run: whole analog chain, 2.45 GHz tone
* ----------------------------------------------------------------------------
* model_chain.sp   Chain conversion gain on transistors
* ----------------------------------------------------------------------------
* Started at its enabled operating point with the LO static. The gain is read
* over the last IF period. After 20 ns the LO start no longer moves it: at tt
* a window from 15 ns read 0.002 dB low and one from 5 ns 0.03 dB low.
.include $ROOT/cells/pf_coils.spice
.include $ROOT/cells/pf_analog.spice

* as in the receive bench, and half the steps of 1e-4
.options reltol=1e-3
.param tlo      = {1/2.44e9}
.param tedge_lo = 30p
* 2 mV EMF is -50 dBm available from 50 ohm
.param tone     = 2m

* ============================================================================
* Analog blocks, enabled, precharge off, clamps released
* ============================================================================
Vlna     vddlna   0        {vdd}
Vmx      vddmx    0        {vdd}
Vlo      vddlo    0        {vdd}
Vbb      vddbb    0        {vdd}
Va       vdda     0        {vdd}

Vrf      rfs      0        sin(0 {tone} 2.45e9)
Rrf      rfs      rfin     50
Vlop     lops     0        pulse(0 {vdd} 0 {tedge_lo} {tedge_lo} {tlo/2-tedge_lo} {tlo})
Rlop     lops     lop      50
Vlon     lons     0        pulse({vdd} 0 0 {tedge_lo} {tedge_lo} {tlo/2-tedge_lo} {tlo})
Rlon     lons     lon      50
Vens     ens      0        {vdd}
Ren      ens      en       50
Rpre     0        pre      50
Rclamp   0        clamp    50
Rpd      0        pd       50
Vgt0     gt0s     0        0
Rgt0     gt0s     gt0      50
Vgt1     gt1s     0        {vdd}
Rgt1     gt1s     gt1      50

Xch      rfin lop lon pd gt0 gt1 en pre clamp ifp ifn
+        vddlna vddmx vddlo vddbb vdda 0                          pf_analog
Rload    ifp      ifn      2k
Cloadp   ifp      0        1p
Cloadn   ifn      0        1p

.control
save ifp ifn
tran 10p 120n
linearize
let bb_out = v(ifp) - v(ifn)
set wr_singlescale
set wr_vecnames
wrdata model_chain.txt bb_out
.endc
.end
