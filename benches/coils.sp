* Potash-Front coils bench: Q and coupling of the lumped coils at 2.44 GHz
* ----------------------------------------------------------------------------
* coils.sp   Coil model Q and balun coupling
* ----------------------------------------------------------------------------
.include $ROOT/cells/pf_coils.spice

* ============================================================================
* Gate and degeneration coils, primary driven
* ============================================================================
* 1 A into a node reads its impedance as a voltage
Igate    0        rfa      dc 0 ac 1
Ideg     0        lsa      dc 0 ac 1
Ipri     0        drna     dc 0 ac 1
Xcoila   rfa 0 lsa drna 0 secpa secna cta 0 pf_coils
Rcta     cta      0        1e9

* ============================================================================
* Secondary driven, primary open
* ============================================================================
Isec     secnb    secpb    dc 0 ac 1
Xcoilb   rfb 0 lsb drnb 0 secpb secnb ctb 0 pf_coils
Rrfb     rfb      0        1e9
Rlsb     lsb      0        1e9
Rdrnb    drnb     0        1e9
Rctb     ctb      0        1e9
Rsecb    secnb    0        1e9

.control
ac lin 1 2.44e9 2.44e9
let q_gate = imag(v(rfa))/real(v(rfa))
let q_deg = imag(v(lsa))/real(v(lsa))
let q_pri = imag(v(drna))/real(v(drna))
let q_sec = imag(v(secpb) - v(secnb))/real(v(secpb) - v(secnb))
let z11 = imag(v(drna))
let z21 = imag(v(secpa) - v(secna))
let z22 = imag(v(secpb) - v(secnb))
let k_balun = abs(z21)/sqrt(z11*z22)
echo "q_gate = $&q_gate"
echo "q_deg = $&q_deg"
echo "q_pri = $&q_pri"
echo "q_sec = $&q_sec"
echo "k_balun = $&k_balun"
.endc
.end
