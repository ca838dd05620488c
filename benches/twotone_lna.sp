* Potash-Front LNA two-tone bench: chain with tones, products read at the gates
* ----------------------------------------------------------------------------
* twotone_lna.sp   Two-tone intercept of the LNA, RFIN to the gates
* ----------------------------------------------------------------------------
.include $ROOT/cells/pf_coils.spice
.include $ROOT/cells/pf_analog.spice

* The gate products stand 70 dB under the tones. With gear at a 10 ps step the
* input match and the tank are damped by the integrator itself, and the gates
* carried spurious products as large as the LNA's at -30 dBm a tone, so the
* step is 2.5 ps. Gear at 2.5 and 1.25 ps agreed within 0.01 dB, with the LO
* running at tt and parked at ss_hot. Trap rings on the LO edges, so gear is
* kept here.
.options reltol=1e-4

* Tones, LO and window as in twotone.sp
.param flo      = 2.44e9
.param tlo      = {1/flo}
.param tedge_lo = 30p
.param f1       = 2.455e9
.param f2       = 2.460e9
* At -45 dBm a tone the gate products fall into the run's own floor. From -40
* to -35 dBm they grow by 15 dB, and at -30 dBm the fifth order bends them.
.param tone_dbm = -40
* With lo_parked = 1 the LO+ switches stay on, as in the model's LNA run.
.param lo_parked = 0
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

Vlop     lops     0        pulse({vdd*lo_parked} {vdd} 0 {tedge_lo} {tedge_lo} {tlo/2-tedge_lo} {tlo})
Rlop     lops     lop      50
Vlon     lons     0        pulse({vdd*(1-lo_parked)} 0 0 {tedge_lo} {tedge_lo} {tlo/2-tedge_lo} {tlo})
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
save xdut.secp xdut.secn
* 50 ns for the LO start to settle, then the 200 ns window
tran 2.5p 250n 50n
rusage time tranpoints traniter
linearize
let vgates = v(xdut.secp) - v(xdut.secn)
set wr_singlescale
set wr_vecnames
wrdata twotone_lna.txt vgates
echo "$&tone_emf $&tone_f1 $&tone_f2 $&tone_flo" > twotone_tones.txt
.endc
.end
