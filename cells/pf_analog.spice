* ----------------------------------------------------------------------------
* pf_analog.spice   Analog blocks and coils with enables as pins
* ----------------------------------------------------------------------------

.subckt pf_analog RFIN LOP LON PD GT0 GT1 EN PRE CLAMP IFP IFN
+ VDDLNA VDDMX VDDLO VDDBB VDDA VSS

Xcoils   RFIN lg ls drn VDDLNA secp secn ct VSS                  pf_coils
Xcore    lg ls drn secp secn ct swp swn ifxp ifxn GT0 GT1 iblna ibmx EN PRE
+        VDDLNA VDDMX VSS                                          pf_core
Xlobuf   LOP LON PD swp swn VDDLO VSS                             pf_lobuf
Xbbsf    ifxp ifxn IFP IFN ibbb EN CLAMP VDDBB VSS                pf_bbsf
Xbias    EN iblna ibmx ibbb ibcp VDDA VSS                         pf_bias

* ibcp, the charge pump's reference, stays open until pf_pll joins the macro

* wiring between blocks
Cwswp    swp      VSS  20f
Cwswn    swn      VSS  20f
Cwifxp   ifxp     VSS  15f
Cwifxn   ifxn     VSS  15f
Cwiblna  iblna    VSS  30f
Cwibmx   ibmx     VSS  30f
Cwibbb   ibbb     VSS  30f
.ends pf_analog
