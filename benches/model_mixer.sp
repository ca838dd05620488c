* Potash-Front model mixer run: two tones at the gates, LO leakage
* ----------------------------------------------------------------------------
* model_mixer.sp   Running mixer alone: conversion, intercept and LO leakage
* ----------------------------------------------------------------------------
* Tone currents into DRN drive the gates through the tank and the balun, the
* source impedance that M2's drain gives them, while RFIN rests on 50 ohm.
* So the gates carry clean tones, and what distorts is the running mixer
* alone. Its third-order term is read from two tones, because the running
* mixer's two-tone products stand 3 dB above what its static transfer
* predicts and 10 dB above its single-tone compression (doc/failures.rst).
*
* Tones at LO + 80 and LO + 120 MHz put the products at LO + 40 and
* LO + 160 MHz, so every tone at the gates and at the IF nodes completes
* whole periods in 25 ns: the tones (63 and 64), the products (62 and 65), the
* LO (61) and the IFs (1 to 4).
.include $ROOT/cells/pf_coils.spice
.include $ROOT/cells/pf_analog.spice

* as in the receive bench, and half the steps of 1e-4
.options reltol=1e-3
.param flo      = 2.44e9
.param tlo      = {1/flo}
.param tedge_lo = 30p
* 300 uA a tone gives about 35 mV at the gates at tt, where the products
* stand 45 dB down and still grow by 3 dB for each dB
.param tone     = 300u

* ============================================================================
* Analog blocks, enabled, precharge off, clamps released
* ============================================================================
Vlna     vddlna   0        {vdd}
Vmx      vddmx    0        {vdd}
Vlo      vddlo    0        {vdd}
Vbb      vddbb    0        {vdd}
Va       vdda     0        {vdd}

Rrf      0        rfin     50
Itone1   xch.drn  0        sin(0 {tone} {flo+80e6})
Itone2   xch.drn  0        sin(0 {tone} {flo+120e6})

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
