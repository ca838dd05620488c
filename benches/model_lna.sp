* Potash-Front model LNA run: two tones at RFIN, products at the gates
* ----------------------------------------------------------------------------
* model_lna.sp   LNA alone at RF: third-order term, RFIN to the gates
* ----------------------------------------------------------------------------
* M1's static curve leaves out the degeneration at RF. The source coil feeds
* the drain current's products back to the gate, and its second-order
* products at 2f cancel part of M1's expansive cubic term, so the two-tone
* intercept stands 2 to 8 dB above the static one. The LNA's third-order term
* is therefore read from two tones through the match.
*
* The LO is parked with the LO+ switches on, as in the block runs. Running it
* lowered the intercept by 0.2 dB at tt and 0.8 dB at ss_hot, where the
* running mixer adds products of its own on the tank. Trap rings on the LO
* edges, though, and gear then needs a 2.5 ps step, which would cost about
* five times this run.
*
* Tones 20 MHz apart put the products at 2.42 and 2.48 GHz, and every tone at
* the gates completes whole periods in the last 50 ns: the tones (122 and
* 123), the products (121 and 124) and the fifth-order products (120 and 125).
.include $ROOT/cells/pf_coils.spice
.include $ROOT/cells/pf_analog.spice

* The products stand 70 dB under the tones. Gear at a 10 ps step damps the
* match and the tank and leaves products of its own as large as the LNA's, so
* this run integrates with trap. In 250 ns runs at ss_hot, trap at 5 ps and
* gear at 1.25 ps agreed within 0.01 dB, and a 5 ps step moved this run by
* 0.03 dB.
.options method=trap reltol=1e-4
* 20 mV EMF a tone is -30 dBm available, 15 dB over the chain's two-tone run
* and still on the third-order slope
.param tone     = 20m
.param f1       = 2.44e9
.param f2       = 2.46e9

* ============================================================================
* Analog blocks, enabled, precharge off, clamps released, LO parked
* ============================================================================
Vlna     vddlna   0        {vdd}
Vmx      vddmx    0        {vdd}
Vlo      vddlo    0        {vdd}
Vbb      vddbb    0        {vdd}
Va       vdda     0        {vdd}

Vtone1   rfs1     0        sin(0 {tone} {f1})
Vtone2   rfs      rfs1     sin(0 {tone} {f2})
Rsrc     rfs      rfin     50

Vlop     lop      0        {vdd}
Vlon     lon      0        0
Ven      en       0        {vdd}
Vpre     pre      0        0
Vclamp   clamp    0        0
Vpd      pd       0        0
Vgt0     gt0      0        0
Vgt1     gt1      0        {vdd}

Xch      rfin lop lon pd gt0 gt1 en pre clamp ifp ifn
+        vddlna vddmx vddlo vddbb vdda 0                          pf_analog
Rload    ifp      ifn      2k
Cloadp   ifp      0        1p
Cloadn   ifn      0        1p

.control
save xch.secp xch.secn
* 20 ns for the match and the tank to settle, then the 50 ns window
tran 10p 70n 15n
linearize
let gates = v(xch.secp) - v(xch.secn)
set wr_singlescale
set wr_vecnames
wrdata model_lna.txt gates
.endc
.end
