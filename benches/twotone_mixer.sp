* Potash-Front mixer two-tone bench: tone currents into the LNA tank, LO on
* ----------------------------------------------------------------------------
* twotone_mixer.sp   Two-tone intercept of the running mixer alone
* ----------------------------------------------------------------------------
.include $ROOT/cells/pf_coils.spice
.include $ROOT/cells/pf_analog.spice

* The cascode drain is a current source, so tone currents into DRN drive
* the mixer gates through the tank and the balun, the LNA's own source
* impedance, while RFIN rests on 50 ohm. What distorts is the mixer alone.
.options reltol=1e-4

* Tones, LO and window as in twotone.sp
.param flo      = 2.44e9
.param tlo      = {1/flo}
.param tedge_lo = 30p
.param f1       = 2.455e9
.param f2       = 2.460e9
* 100 uA a tone gives about 12 mV at the gates at tt, as -45 dBm at RFIN does
.param tone_ua  = 100
.param tone     = {tone_ua*1e-6}
.csparam tone_f1  = {f1}
.csparam tone_f2  = {f2}
.csparam tone_flo = {flo}

* ============================================================================
* Analog blocks, enabled, precharge off, clamps released
* ============================================================================
Vlna     vddlna   0        {vdd}
Vmx      vddmx    0        {vdd}
Vlo      vddlo    0        {vdd}
Vbb      vddbb    0        {vdd}
Va       vdda     0        {vdd}

Rsrc     0        rfin     50
Itone1   xdut.drn 0        sin(0 {tone} {f1})
Itone2   xdut.drn 0        sin(0 {tone} {f2})

Vlop     lops     0        pulse(0 {vdd} 0 {tedge_lo} {tedge_lo} {tlo/2-tedge_lo} {tlo})
Rlop     lops     lop      50
Vlon     lons     0        pulse({vdd} 0 0 {tedge_lo} {tedge_lo} {tlo/2-tedge_lo} {tlo})
Rlon     lons     lon      50
Ven      ens      0        {vdd}
Ren      ens      en       50
Rpre     0        pre      50
Rclamp   0        clamp    50
Rpd      0        pd       50
Vgt0     gt0s     0        0
Rgt0     gt0s     gt0      50
Vgt1     gt1s     0        {vdd}
Rgt1     gt1s     gt1      50

Xdut     rfin lop lon pd gt0 gt1 en pre clamp ifp ifn
+        vddlna vddmx vddlo vddbb vdda 0                          pf_analog
Rload    ifp      ifn      2k
Cloadp   ifp      0        1p
Cloadn   ifn      0        1p

.control
save ifp ifn xdut.secp xdut.secn xdut.ifxp xdut.ifxn
tran 10p 250n 50n
rusage time tranpoints traniter
linearize
let vout = ifp - ifn
let vif = v(xdut.ifxp) - v(xdut.ifxn)
let vgates = v(xdut.secp) - v(xdut.secn)
set wr_singlescale
set wr_vecnames
wrdata twotone_mixer.txt vout vif vgates
echo "$&tone_f1 $&tone_f2 $&tone_flo" > twotone_tones.txt
.endc
.end
