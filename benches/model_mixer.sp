* Potash-Front model mixer run: gates to IF, LO leakage, 2.48 GHz tone
* ----------------------------------------------------------------------------
* model_mixer.sp   Mixer conversion and LO leakage in the chain
* ----------------------------------------------------------------------------
* A 2.48 GHz tone puts the IF at 40 MHz, so 25 ns hold whole periods of the
* tone (62), the LO (61) and the IF (1). The mixer figure is the IF over the
* gate voltage, so the LNA in front only sets the drive.
.include $ROOT/cells/pf_coils.spice
.include $ROOT/cells/pf_analog.spice

* as in the receive bench, and half the steps of 1e-4
.options reltol=1e-3
.param tlo      = {1/2.44e9}
.param tedge_lo = 30p
.param tone     = 2m

* ============================================================================
* Analog blocks, enabled, precharge off, clamps released
* ============================================================================
Vlna     vddlna   0        {vdd}
Vmx      vddmx    0        {vdd}
Vlo      vddlo    0        {vdd}
Vbb      vddbb    0        {vdd}
Va       vdda     0        {vdd}

Vrf      rfs      0        sin(0 {tone} 2.48e9)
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
save xch.secp xch.secn xch.ifxp xch.ifxn ifp ifn rfin
tran 10p 45n
linearize
let gates = v(xch.secp) - v(xch.secn)
let mixer_out = v(xch.ifxp) - v(xch.ifxn)
let bb_out = v(ifp) - v(ifn)
let port = v(rfin)
set wr_singlescale
set wr_vecnames
wrdata model_mixer.txt gates mixer_out bb_out port
.endc
.end
