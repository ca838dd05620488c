* ----------------------------------------------------------------------------
* pf_vco.spice   LC VCO with band bank, varactors and squarers
* ----------------------------------------------------------------------------

.subckt pf_vco LP LN VCTRL PD BAND0 BAND1 OUTP OUTN VDDV VSS

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
* The coil's centre tap is tied to VDDV at the level above, so the tank sits at
* the supply and peaks up to 0.35 V above it. No thin oxide is therefore
* returned from LP or LN to a rail or to VCTRL: the fixed and bank capacitance
* is cap_cmim, and the varactors hang from the tank through coupling caps.
XM1     LP     LN     TAIL   VSS    sg13_lv_nmos w=150u l=0.13u ng=10  $ 2.7 uA/um at tt, weak inversion for gm
XM2     LN     LP     TAIL   VSS    sg13_lv_nmos w=150u l=0.13u ng=10  $ matches XM1

* tail
* The tail current is the tail voltage (the tank level less the pair's
* gate-source voltage) over XRT, so no reference branch is needed. XCT holds
* TAIL steady over a cycle, so the pair conducts in pulses near each peak.
XRT     TAIL   FOOT   VSS          rppd         w=4u   l=14.5u b=0    $ 0.96 kohm, 0.82 mA at tt
XMSW    FOOT   PDB    VSS    VSS    sg13_lv_nmos w=20u  l=0.13u ng=2   $ 25 mV in series at 0.82 mA
XCT     TAIL   VSS    cap_cmim     w=30u  l=30u                        $ 1.35 pF, 1.3 ns with XRT against a 0.2 ns half period

* fixed capacitance
XCFP    LP     VSS    cap_cmim     w=24.8u l=24.8u                     $ 0.92 pF, band 0 tops out at 2.57 GHz at tt
XCFN    LN     VSS    cap_cmim     w=24.8u l=24.8u                     $ matches XCFP

* ----------------------------------------------------------------------------
* Varactors and control node
* ----------------------------------------------------------------------------
* Each varactor's gate hangs from the tank through XCAP or XCAN and returns to
* VBIAS, 0.86 V at tt, so its oxide sees the gate's swing around VBIAS less
* VTUNE, under 0.8 V in the window, and the steep part of its curve falls
* near VDD/2.
XCAP    LP     GATEP  cap_cmim     w=33u  l=33u                        $ 1.6 pF, twice the inverted varactor
XCAN    LN     GATEN  cap_cmim     w=33u  l=33u                        $ matches XCAP
XMVP    TUNE   GATEP  TUNE   VSS    sg13_lv_nmos w=100u l=0.5u  ng=6   $ 17 um fingers, 0.8 pF inverted, Kvco 0.47 to 0.70 GHz/V
XMVN    TUNE   GATEN  TUNE   VSS    sg13_lv_nmos w=100u l=0.5u  ng=6   $ matches XMVP
XRGP    GATEP  VBIAS  VSS          rppd         w=0.5u l=4.5u  b=0    $ 2.4 kohm, gates back on VBIAS within 15 ns of a step
XRGN    GATEN  VBIAS  VSS          rppd         w=0.5u l=4.5u  b=0    $ matches XRGP

* VTUNE reaches the varactors through XRV, and XCVB bypasses their even-order
* current at twice the LO. Both are part of the loop filter's third pole.
XRV     VCTRL  TUNE   VSS          rppd         w=1u   l=7.7u  b=0    $ 2 kohm, pole near 70 MHz with XCVB and the varactors
XCVB    TUNE   VSS    cap_cmim     w=18.3u l=18.3u                     $ 0.5 pF

* varactor bias
* A follower drives VBIAS so that the charge a VTUNE step couples into the
* gates drains within tens of ns. In power-down XMSD opens the divider, VSET
* rises to VDDV, the follower turns off and VBIAS rests at VDDV through XRSF,
* so nothing draws current. After PD falls the frequency settles within
* 0.1 % in 60 ns, so a band search must start no sooner.
XRS1    VDDV   VSET   VSS          rppd         w=0.5u l=66u   b=5    $ 203 kohm
XRS2    VSET   VSETF  VSS          rppd         w=0.5u l=28u   b=5    $ 87 kohm, VSET 0.36 V at tt, 4 uA
XMSD    VSETF  PDB    VSS    VSS    sg13_lv_nmos w=1u   l=0.13u ng=1
XRSF    VDDV   VBIAS  VSS          rppd         w=0.5u l=14u   b=1    $ 15 kohm, 22 uA through the follower
XMSF    VSS    VSET   VBIAS  VDDV   sg13_lv_pmos w=32u  l=0.5u  ng=4   $ its threshold moves with the varactors', so VBIAS tracks them

* ----------------------------------------------------------------------------
* Band bank
* ----------------------------------------------------------------------------
* A set bit closes the switch between its two capacitors. An open switch's
* nodes are held at VDD/2 by their resistor pairs, so the swing on them keeps
* the drain junctions reverse-biased and the off gate within 0.9 V of them.
* OFFn is high only when bit n is clear and the VCO runs, so the pairs draw
* 4 uA a node then and nothing in power-down. Without XMB0P and XMB0N a
* closing switch would start from VDD/2 and lose the tank for 5 ns at
* ss_cold while its resistors discharged the nodes.

* bit 0
XCB0P   LP     BANK0P cap_cmim     w=8.2u l=8.2u                       $ 0.1 pF, 40 to 60 MHz a step at tt
XCB0N   LN     BANK0N cap_cmim     w=8.2u l=8.2u                       $ matches XCB0P
XMB0    BANK0P ON0    BANK0N VSS    sg13_lv_nmos w=34u  l=0.13u ng=2   $ 17 ohm, Q near 75 with XCB0P closed
XMB0P   BANK0P ON0    VSS    VSS    sg13_lv_nmos w=2u   l=0.13u ng=1   $ pulls the nodes to VSS as it closes, so XMB0 is fully on
XMB0N   BANK0N ON0    VSS    VSS    sg13_lv_nmos w=2u   l=0.13u ng=1
XRB0PU  OFF0   BANK0P VSS          rppd         w=0.5u l=72u   b=3    $ 148 kohm
XRB0PD  BANK0P VSS    VSS          rppd         w=0.5u l=72u   b=3
XRB0NU  OFF0   BANK0N VSS          rppd         w=0.5u l=72u   b=3
XRB0ND  BANK0N VSS    VSS          rppd         w=0.5u l=72u   b=3
XMO0P1  OFF0S  BAND0  VDDV   VDDV   sg13_lv_pmos w=1u   l=0.13u ng=1
XMO0P2  OFF0   PD     OFF0S  VDDV   sg13_lv_pmos w=1u   l=0.13u ng=1
XMO0N1  OFF0   BAND0  VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
XMO0N2  OFF0   PD     VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS0P   ON0    OFF0   VDDV   VDDV   sg13_lv_pmos w=2u   l=0.13u ng=1
XMS0N   ON0    OFF0   VSS    VSS    sg13_lv_nmos w=1u   l=0.13u ng=1

* bit 1
XCB1P   LP     BANK1P cap_cmim     w=11.6u l=11.6u                     $ 0.2 pF, twice bit 0
XCB1N   LN     BANK1N cap_cmim     w=11.6u l=11.6u                     $ matches XCB1P
XMB1    BANK1P ON1    BANK1N VSS    sg13_lv_nmos w=68u  l=0.13u ng=4   $ twice XMB0
XMB1P   BANK1P ON1    VSS    VSS    sg13_lv_nmos w=4u   l=0.13u ng=1
XMB1N   BANK1N ON1    VSS    VSS    sg13_lv_nmos w=4u   l=0.13u ng=1
XRB1PU  OFF1   BANK1P VSS          rppd         w=0.5u l=72u   b=3
XRB1PD  BANK1P VSS    VSS          rppd         w=0.5u l=72u   b=3
XRB1NU  OFF1   BANK1N VSS          rppd         w=0.5u l=72u   b=3
XRB1ND  BANK1N VSS    VSS          rppd         w=0.5u l=72u   b=3
XMO1P1  OFF1S  BAND1  VDDV   VDDV   sg13_lv_pmos w=1u   l=0.13u ng=1
XMO1P2  OFF1   PD     OFF1S  VDDV   sg13_lv_pmos w=1u   l=0.13u ng=1
XMO1N1  OFF1   BAND1  VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
XMO1N2  OFF1   PD     VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS1P   ON1    OFF1   VDDV   VDDV   sg13_lv_pmos w=2u   l=0.13u ng=1
XMS1N   ON1    OFF1   VSS    VSS    sg13_lv_nmos w=1u   l=0.13u ng=1

* ----------------------------------------------------------------------------
* Squarers
* ----------------------------------------------------------------------------
* Each side is AC coupled into a self-biased inverter, and three inverters
* follow. The tank swings only 0.12 V a side in band 3 at ss_hot, so the
* first stage runs in class A. The third stage is a fifth of the last: a
* larger one lifts S3P and S3N 60 mV past the rails at ff_cold, and with
* them the last stage's gate oxide past 1.32 V.

* OUTP, from LP
XCCP    LP     INP    cap_cmim     w=10u  l=10u                        $ 150 fF, passes 90 % of the tank swing
XRFP    INP    S1P    VSS          rppd         w=0.5u l=40u   b=0    $ 21 kohm, little load on the tank
XMP1P   S1P    INP    VDDV   VDDV   sg13_lv_pmos w=5u   l=0.13u ng=1   $ class A
XMN1P   S1P    INP    VBUF   VSS    sg13_lv_nmos w=2.5u l=0.13u ng=1   $ class A, gain near 2 at ss_cold
XMUP    S1P    PDB    VDDV   VDDV   sg13_lv_pmos w=0.3u l=0.13u ng=1   $ power-down hold only
XMP2P   S2P    S1P    VDDV   VDDV   sg13_lv_pmos w=1.5u l=0.13u ng=1   $ light, keeps the first stage's gain
XMN2P   S2P    S1P    VSS    VSS    sg13_lv_nmos w=0.75u l=0.13u ng=1
XMP3P   S3P    S2P    VDDV   VDDV   sg13_lv_pmos w=1u   l=0.13u ng=1   $ fan-out 5, holds S3P's overshoot to 40 mV
XMN3P   S3P    S2P    VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP4P   OUTP   S3P    VDDV   VDDV   sg13_lv_pmos w=5u   l=0.13u ng=1   $ 60 ps edges into 40 fF at tt
XMN4P   OUTP   S3P    VSS    VSS    sg13_lv_nmos w=2.5u l=0.13u ng=1

* OUTN, from LN
XCCN    LN     INN    cap_cmim     w=10u  l=10u                        $ matches XCCP
XRFN    INN    S1N    VSS          rppd         w=0.5u l=40u   b=0    $ matches XRFP
XMP1N   S1N    INN    VDDV   VDDV   sg13_lv_pmos w=5u   l=0.13u ng=1
XMN1N   S1N    INN    VBUF   VSS    sg13_lv_nmos w=2.5u l=0.13u ng=1
XMUN    S1N    PDB    VDDV   VDDV   sg13_lv_pmos w=0.3u l=0.13u ng=1
XMP2N   S2N    S1N    VDDV   VDDV   sg13_lv_pmos w=1.5u l=0.13u ng=1
XMN2N   S2N    S1N    VSS    VSS    sg13_lv_nmos w=0.75u l=0.13u ng=1
XMP3N   S3N    S2N    VDDV   VDDV   sg13_lv_pmos w=1u   l=0.13u ng=1
XMN3N   S3N    S2N    VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP4N   OUTN   S3N    VDDV   VDDV   sg13_lv_pmos w=5u   l=0.13u ng=1
XMN4N   OUTN   S3N    VSS    VSS    sg13_lv_nmos w=2.5u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* PDB opens the tail, the first stages' shared footer and the bias divider,
* XMUP and XMUN lift S1P and S1N, and every later stage rests at a rail with
* OUTP and OUTN low.
XMIP    PDB    PD     VDDV   VDDV   sg13_lv_pmos w=0.6u l=0.13u ng=1   $ drives 30 um of switch gate
XMIN    PDB    PD     VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1
XMFT    VBUF   PDB    VSS    VSS    sg13_lv_nmos w=8u   l=0.13u ng=1   $ 10 mV at the first stages' 128 uA

.ends pf_vco
