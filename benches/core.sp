* Potash-Front core bench: LNA and mixer conversion gain to the IF nodes
* ----------------------------------------------------------------------------
* core.sp   Drawn core with its coils, bias and followers
* ----------------------------------------------------------------------------
.include $ROOT/cells/pf_coils.spice
.include $ROOT/cells/pf_bias.spice
.include $ROOT/cells/pf_bbsf.spice

.param tlo      = {1/2.44e9}
.param tedge_lo = 30p
* 2 mV EMF is -50 dBm available from 50 ohm
.param tone     = 2m

* ============================================================================
* Supplies and controls
* ============================================================================
Vsup     vdd      0        {vdd}
Ven      en       0        {vdd}
Vpre     pre      0        0
Vclamp   clamp    0        0
Vgt0     gt0      0        0
Vgt1     gt1      0        {vdd}

* ============================================================================
* Tone and LO, the LO through the buffer's output resistance
* ============================================================================
Vrf      rfs      0        sin(0 {tone} 2.45e9)
Rrf      rfs      rfin     50
Vswp     swps     0        pulse(0 {vdd} 0 {tedge_lo} {tedge_lo} {tlo/2-tedge_lo} {tlo})
Rswp     swps     swp      100
Vswn     swns     0        pulse({vdd} 0 0 {tedge_lo} {tedge_lo} {tlo/2-tedge_lo} {tlo})
Rswn     swns     swn      100

* ============================================================================
* Core, coils, bias and followers
* ============================================================================
Xcoils   rfin lg ls drn vdd secp secn ct 0                       pf_coils
Xcore    lg ls drn secp secn ct swp swn ifxp ifxn gt0 gt1 iblna ibmx en pre
+        vdd vdd 0                                               pf_core
Xbias    en iblna ibmx ibbb ibcp vdd 0                           pf_bias
Xbbsf    ifxp ifxn ifp ifn ibbb en clamp vdd 0                   pf_bbsf
Rload    ifp      ifn      2k
Cloadp   ifp      0        1p
Cloadn   ifn      0        1p

* wiring between blocks, as in pf_analog
Cwswp    swp      0        20f
Cwswn    swn      0        20f
Cwifxp   ifxp     0        15f
Cwifxn   ifxn     0        15f
Cwiblna  iblna    0        30f
Cwibmx   ibmx     0        30f
Cwibbb   ibbb     0        30f

.control
save ifxp ifxn
* 40 ns for the centre tap to settle, then one 10 MHz period
tran 10p 140n
linearize
let vd = v(ifxp) - v(ifxn)
let vi = vd*cos(2*pi*10e6*time)
let vq = vd*sin(2*pi*10e6*time)
meas tran ii integ vi from=40n to=140n
meas tran qq integ vq from=40n to=140n
let amplitude = 2/100n*sqrt(ii^2 + qq^2)
let core_cg_db = 20*log10(amplitude/1e-3)
echo "core_cg_db = $&core_cg_db"
.endc
.end
