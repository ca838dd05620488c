* Potash-Front two-tone bench: analog blocks settled, LO and two tones on
* ----------------------------------------------------------------------------
* twotone.sp   Two-tone intercept of the receive chain
* ----------------------------------------------------------------------------
.include $ROOT/cells/pf_coils.spice
.include $ROOT/cells/pf_analog.spice

* The products sit 55 dB under the fundamentals, so the error control is held
* at reltol 1e-4 rather than the 1e-3 of the receive runs. At -35 dBm a tone,
* reltol 1e-5 moved the products by 0.02 dB.
.options reltol=1e-4

* Tones at 2.455 and 2.460 GHz give IF 15 and 20 MHz and put the products at
* 10 and 25 MHz, clear of the 5 MHz beat of any even-order term. The 200 ns
* window holds 491 and 492 RF periods, 488 LO periods and 2 to 5 periods of
* every IF tone.
.param flo      = 2.44e9
.param tlo      = {1/flo}
.param tedge_lo = 30p
.param f1       = 2.455e9
.param f2       = 2.460e9
* From -40 to -35 dBm a tone the products grew by only 13.0 and 13.2 dB,
* because higher-order terms already bend them there. Between -50 and -40 dBm
* they grew by 14.3 to 15.0 dB for each 5 dB step.
.param tone_dbm = -45
* Keep this expression free of spaces, or signoff no longer sees that
* --at tone_dbm reaches the deck.
.param tone     = {sqrt(8*50*1e-3*pow(10,tone_dbm/10))}
.csparam tone_emf = {tone}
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

* two tones of equal EMF in series behind the 50 ohm source
Vtone1   rfs1     0        sin(0 {tone} {f1})
Vtone2   rfs      rfs1     sin(0 {tone} {f2})
Rsrc     rfs      rfin     50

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
save ifp ifn xdut.secp xdut.secn
* 50 ns for the LO start to settle, then the 200 ns window
tran 10p 250n 50n
rusage time tranpoints traniter
linearize
let vout = ifp - ifn
let vgates = v(xdut.secp) - v(xdut.secn)
set wr_singlescale
set wr_vecnames
wrdata twotone.txt vout
wrdata twotone_gates.txt vgates
echo "$&tone_emf $&tone_f1 $&tone_f2 $&tone_flo" > twotone_tones.txt
.endc
.end
