* ----------------------------------------------------------------------------
* pf_lf.spice   Third-order passive loop filter
* ----------------------------------------------------------------------------

.subckt pf_lf CP TUNE VSS

* zero and integrating capacitor
XR2   CP     mid    VSS   rppd     w=1u l=22.9u b=10     $ 68 kohm, 2 pi N fc / (Icp Kvco) for 1 MHz at 21 uA and 0.53 GHz/V
XC1   mid    VSS          cap_cmim w=85.6u l=85.6u       $ 11 pF, zero at a quarter of the crossover

* ripple capacitor
XC2   CP     VSS          cap_cmim w=16.3u l=16.3u       $ 0.4 pF, pole near 6 MHz

* third pole
* C3 stays well above the VCO's own VCTRL capacitance, which the filter's
* AC run does not see.
XR3   CP     TUNE   VSS   rppd     w=1u l=7.7u b=10      $ 25 kohm
XC3   TUNE   VSS          cap_cmim w=16.3u l=16.3u       $ 0.4 pF, pole near 16 MHz

.ends pf_lf
