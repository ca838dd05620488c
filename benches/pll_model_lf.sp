pll_model_lf loop filter and VCO coil impedance
* ----------------------------------------------------------------------------
* pll_model_lf.sp   Loop filter and tank coil on an AC run
* ----------------------------------------------------------------------------
.include $ROOT/cells/pf_vco_coil.spice

* filter, driven by a unit current at the pump node
* Rleak only gives the capacitive node a DC path.
Iin    0      cp     dc 0 ac 1
Rleak  cp     0      1T
Xlf    cp     tune   0      pf_lf

* coil, driven across its ends
Icoil  0      lp     dc 0 ac 1
Xcoil  lp     0      ct     pf_vco_coil

.control
set wr_singlescale
set wr_vecnames
ac dec 20 10k 100meg
wrdata model_lf.txt real(v(cp)) imag(v(cp)) real(v(tune)) imag(v(tune))
ac lin 1 2.44g 2.44g
let coil_l_nh = imag(v(lp))/(2*pi*2.44e9)*1e9
let coil_q = imag(v(lp))/real(v(lp))
print coil_l_nh coil_q
.endc
.end
