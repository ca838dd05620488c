* ----------------------------------------------------------------------------
* pf_lf.spice   Passive loop filter, pump node to ground
* ----------------------------------------------------------------------------

.subckt pf_lf CP VSS

* zero and integrating capacitor
* The loop crosses near 0.65 MHz, so the half REF period that the pump holds
* its charge costs about 6 degrees.
XR2   CP     mid    VSS   rppd     w=1u l=11.9u b=10     $ 37 kohm, 0.65 MHz at 21 uA and 0.69 GHz/V
XC1   mid    VSS          cap_cmim w=128u l=128u         $ 24.6 pF, zero at a quarter of the crossover

* ripple capacitor
* The third pole is the VCO's own: its 2 kohm series resistor into the
* bypassed varactor node, near 70 MHz, so the filter has no R3 and C3.
XC2   CP     VSS          cap_cmim w=22.6u l=22.6u       $ 0.77 pF, pole at eight times the crossover

.ends pf_lf
