* ----------------------------------------------------------------------------
* pf_pll.spice   Charge-pump PLL from REF to the LO
* ----------------------------------------------------------------------------
* A level: its leaves are listed cells, and the deck includes the VCO coil,
* the divider chain and this file.

.subckt pf_pll REF PLLPD CH0 CH1 BAND0 BAND1 HOLD IBCP LOP LON VDDPLL VSS

* a parked REF draws nothing through the OR2 while PLLPD is high
Xrefg    refg REF PLLPD VDDPLL VSS                                sg13g2_or2_1

* The band search holds the pump in its power-down state, with VCTRL at its
* preset, while the VCO and divider run.
Xhold    pump_pd HOLD PLLPD VDDPLL VSS                            sg13g2_or2_1

* loop
Xpfdcp   refg div IBCP pump_pd vctrl VDDPLL VSS                   pf_pfdcp
Xlf      vctrl VSS                                                pf_lf
Xcoil    lp ln VDDPLL                                             pf_vco_coil
Xvco     lp ln vctrl PLLPD BAND0 BAND1 LOP LON VDDPLL VSS         pf_vco
Xdiv     LOP CH0 CH1 PLLPD div VDDPLL VSS                         pf_divider

* wiring between blocks
Cwdiv    div      VSS  10f
Cwvctrl  vctrl    VSS  10f
.ends pf_pll
