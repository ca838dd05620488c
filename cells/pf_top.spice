* ----------------------------------------------------------------------------
* pf_top.spice   Front end with reference gate and wake-up sequencer
* ----------------------------------------------------------------------------
* The sequencer subcircuit pf_seq_x comes from the deck: the d_cosim wrapper
* in transients, the synthesised cells for leakage.

.subckt pf_top RFIN LOP LON REF PD GT0 GT1 IFP IFN RDY
+ VDDLNA VDDMX VDDLO VDDBB VDDA VSS

* a parked REF draws nothing through the OR2 while PD is high
Xrefg    refg REF PD VDDA VSS                                     sg13g2_or2_1
Xseq     refg PD en pre clamp RDY VDDA VSS                        pf_seq_x
Xana     RFIN LOP LON PD GT0 GT1 en pre clamp IFP IFN
+        VDDLNA VDDMX VDDLO VDDBB VDDA VSS                        pf_analog

Cwrefg   refg     VSS  5f
Cwen     en       VSS  40f
Cwpre    pre      VSS  20f
Cwclamp  clamp    VSS  30f
.ends pf_top
