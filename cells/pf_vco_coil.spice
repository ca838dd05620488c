* ----------------------------------------------------------------------------
* pf_vco_coil.spice   Lumped VCO tank coil with centre tap
* ----------------------------------------------------------------------------
* 5 nH between LP and LN, as two halves coupled by 0.7, each with series R so
* the whole coil has Q 10 at 2.44 GHz. The coil stays outside the drawn PLL, so
* this model is included by the levels above it.

.subckt pf_vco_coil LP LN CT
.param omega = {2*3.14159265*2.44e9}
.param ltank = 5n     qtank = 10
.param ktank = 0.7
.param lhalf = {ltank/(2*(1+ktank))}

* halves, each R counts its mutual share
Lhalfp  LP      nhalfp  {lhalf}
Rhalfp  nhalfp  CT      {omega*lhalf*(1+ktank)/qtank}
Lhalfn  CT      nhalfn  {lhalf}
Rhalfn  nhalfn  LN      {omega*lhalf*(1+ktank)/qtank}

* coupling
Khalf   Lhalfp  Lhalfn  {ktank}
.ends pf_vco_coil
