* Potash-Front gain trim: conversion gain of one GT code, analog blocks settled
* ----------------------------------------------------------------------------
* gain_trim.sp   Conversion gain at one gain-trim code
* ----------------------------------------------------------------------------
.include $ROOT/cells/pf_coils.spice
.include $ROOT/cells/pf_analog.spice

* Same start, options and step as the settled copy of the receive bench, so
* code 2 here is comparable with its gain.
.options reltol=1e-3
.param tlo      = {1/2.44e9}
.param tedge_lo = 30p
.param tone     = 2m

* ============================================================================
* Gain-trim code
* ============================================================================
* gt_code comes from signoff sim --at gt_code=0,1,2,3
* code = 2 GT1 + GT0, and a trim branch is on while its bit is low
.param gt1_v    = {vdd*floor(gt_code/2)}
.param gt0_v    = {vdd*(gt_code-2*floor(gt_code/2))}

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
Ven      ens      0        {vdd}
Ren      ens      en       50
Rpre     0        pre      50
Rclamp   0        clamp    50
Rpd      0        pd       50
Vgt0     gt0s     0        {gt0_v}
Rgt0     gt0s     gt0      50
Vgt1     gt1s     0        {gt1_v}
Rgt1     gt1s     gt1      50

Xdut     rfin lop lon pd gt0 gt1 en pre clamp ifp ifn
+        vddlna vddmx vddlo vddbb vdda 0                          pf_analog
Rload    ifp      ifn      2k
Cloadp   ifp      0        1p
Cloadn   ifn      0        1p

* ============================================================================
* Record
* ============================================================================
* The gain window is the last 200 ns. At tt and code 2, records of 205, 210
* and 220 ns read 0.018, 0.005 and 0.001 dB below a 420 ns one.
.control
save ifp ifn
tran 10p 220n
linearize
set wr_singlescale
set wr_vecnames
wrdata gain_trim.txt ifp ifn
.endc
.end
