pll_model_lf loop filter and VCO coil impedance
* ----------------------------------------------------------------------------
* pll_model_lf.sp   Loop filter and tank coil on an AC run
* ----------------------------------------------------------------------------
.include $ROOT/cells/pf_vco_coil.spice

* v_lock and band are written in by benches/pll_model.py
.param v_lock = 0.6
.param band   = 2

* filter and the VCO's control node, driven by a unit current at the pump node
* Lbias only sets the operating point at the locked VTUNE: at 10 kHz it is
* 60 Gohm, so the fit does not see it, and the varactors' gate leakage cannot
* pull the node as a resistor of that size would.
Iin    0      cp     dc 0 ac 1
Vlock  vlock  0      {v_lock}
Lbias  vlock  cp     1e6
Xlf    cp     0      pf_lf

* The VCO sits at rest at its operating point, so the AC run sees the
* varactors' small-signal capacitance at the locked VTUNE. Its series
* resistor and control node are the filter's third pole, read at the
* varactors.
Vdd    vddv   0      {vdd}
Vband0 band0  0      {vdd*(band - 2*floor(band/2))}
Vband1 band1  0      {vdd*floor(band/2)}
Xtank  vlp    vln    vddv   pf_vco_coil
Xvco   vlp    vln    cp     0  band0 band1 outp outn vddv 0  pf_vco
Cloadp outp   0      40f
Cloadn outn   0      40f

* coil, driven across its ends
Icoil  0      lp     dc 0 ac 1
Xcoil  lp     0      ct     pf_vco_coil

.control
set wr_singlescale
set wr_vecnames
ac dec 20 10k 100meg
wrdata model_lf.txt real(v(cp)) imag(v(cp)) real(v(xvco.tune)) imag(v(xvco.tune))
ac lin 1 2.44g 2.44g
let coil_l_nh = imag(v(lp))/(2*pi*2.44e9)*1e9
let coil_q = imag(v(lp))/real(v(lp))
print coil_l_nh coil_q
.endc
.end
