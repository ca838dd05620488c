* ----------------------------------------------------------------------------
* pf_vco.spice   LC VCO with varactors, tail and output squarers
* ----------------------------------------------------------------------------

.subckt pf_vco LP LN VCTRL PD OUTP OUTN VDDV VSS

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
* The coil's centre tap is tied to VDDV at the level above, so the tank sits at
* the supply and the pair is NMOS only. The varactors leave inversion where
* VCTRL nears the tank level less a threshold, which puts 2.44 GHz at 0.71 to
* 0.86 V across the corners. A complementary pair would hold the tank about a
* PMOS threshold lower, which moves that point toward VCTRL = 0 and adds the
* PMOS threshold's spread to the NMOS one. It would swing twice as far per mA,
* and XCT wins back part of that difference.
XM1     LP     LN     TAIL   VSS    sg13_lv_nmos w=150u l=0.13u ng=10  $ 2.7 uA/um at tt, weak inversion for gm
XM2     LN     LP     TAIL   VSS    sg13_lv_nmos w=150u l=0.13u ng=10  $ matches XM1

* tail
* The tail current is the tail voltage (the tank level less the pair's
* gate-source voltage) over XRT, so no reference branch is needed. XCT holds
* TAIL steady over a cycle, so the pair conducts in pulses near each peak,
* which gives about 30 % more swing at the same current.
XRT     TAIL   FOOT   VSS          rppd         w=4u   l=14.5u b=0    $ 3.6 squares, 0.82 mA at tt, 0.63 mA at ss_cold
XMSW    FOOT   PDB    VSS    VSS    sg13_lv_nmos w=20u  l=0.13u ng=2   $ 25 mV in series at 0.82 mA
XCT     TAIL   VSS    cap_cmim     w=30u  l=30u                        $ 1.35 pF, 1.3 ns with XRT against a 0.2 ns half period

* ----------------------------------------------------------------------------
* Tank capacitance
* ----------------------------------------------------------------------------
* MOS gate capacitance reads 4 % low at ss and 4 % high at ff, and cap_cmim
* 10 % high at wcs and 10 % low at bcs. With a third of the tank in cap_cmim
* the two cancel, and f(0) and f(VDD) stay within 1 % across the corners.
* Fingers stay under 20 um with the gate contacted at both ends, so the gate
* poly keeps each MOS capacitor's Q above 50.
XMVP    VCTRL  LP     VCTRL  VSS    sg13_lv_nmos w=68u  l=0.5u  ng=4   $ 0.45 pF inverted, 0.11 pF depleted, Kvco 0.5 to 0.7 GHz/V
XMVN    VCTRL  LN     VCTRL  VSS    sg13_lv_nmos w=68u  l=0.5u  ng=4   $ matches XMVP
XCFP    LP     VSS    cap_cmim     w=19u  l=19u                        $ 0.54 pF, a third of the tank
XCFN    LN     VSS    cap_cmim     w=19u  l=19u                        $ matches XCFP

* XMFP and XMFN return to CAPS, which is VSS when running and VDDV in
* power-down. Their oxide then carries no field while the tank idles at VDDV,
* which saves 0.3 uA of gate leakage at ff and 85 C. The two capacitors' RF
* currents cancel on CAPS, so XMCN carries only the common mode.
XMFP    CAPS   LP     CAPS   VSS    sg13_lv_nmos w=78u  l=0.5u  ng=6   $ 0.52 pF, inverted when running, sets the band
XMFN    CAPS   LN     CAPS   VSS    sg13_lv_nmos w=78u  l=0.5u  ng=6   $ matches XMFP

* ----------------------------------------------------------------------------
* Squarers
* ----------------------------------------------------------------------------
* Each side is AC coupled into a self-biased inverter, and three inverters
* follow. The tank swings only 0.18 V a side at ss_hot and ss_cold, so the
* first stage runs in class A (64 uA at tt, 29 uA at ss_cold) and the second
* stays light to keep its gain.

* OUTP, from LP
XCCP    LP     INP    cap_cmim     w=10u  l=10u                        $ 150 fF, passes 90 % of the tank swing
XRFP    INP    S1P    VSS          rppd         w=0.5u l=40u   b=0    $ 21 kohm, little load on the tank
XMP1P   S1P    INP    VDDV   VDDV   sg13_lv_pmos w=5u   l=0.13u ng=1   $ class A
XMN1P   S1P    INP    VBUF   VSS    sg13_lv_nmos w=2.5u l=0.13u ng=1   $ class A, gain near 2 at ss_cold
XMUP    S1P    PDB    VDDV   VDDV   sg13_lv_pmos w=0.3u l=0.13u ng=1   $ power-down hold only
XMP2P   S2P    S1P    VDDV   VDDV   sg13_lv_pmos w=2.5u l=0.13u ng=1   $ same ratio as the first stage, so both trip alike
XMN2P   S2P    S1P    VSS    VSS    sg13_lv_nmos w=1.25u l=0.13u ng=1
XMP3P   S3P    S2P    VDDV   VDDV   sg13_lv_pmos w=2.5u l=0.13u ng=1
XMN3P   S3P    S2P    VSS    VSS    sg13_lv_nmos w=1.25u l=0.13u ng=1
XMP4P   OUTP   S3P    VDDV   VDDV   sg13_lv_pmos w=5u   l=0.13u ng=1   $ 70 ps edges into 40 fF at tt
XMN4P   OUTP   S3P    VSS    VSS    sg13_lv_nmos w=2.5u l=0.13u ng=1

* OUTN, from LN
XCCN    LN     INN    cap_cmim     w=10u  l=10u                        $ matches XCCP
XRFN    INN    S1N    VSS          rppd         w=0.5u l=40u   b=0    $ matches XRFP
XMP1N   S1N    INN    VDDV   VDDV   sg13_lv_pmos w=5u   l=0.13u ng=1
XMN1N   S1N    INN    VBUF   VSS    sg13_lv_nmos w=2.5u l=0.13u ng=1
XMUN    S1N    PDB    VDDV   VDDV   sg13_lv_pmos w=0.3u l=0.13u ng=1
XMP2N   S2N    S1N    VDDV   VDDV   sg13_lv_pmos w=2.5u l=0.13u ng=1
XMN2N   S2N    S1N    VSS    VSS    sg13_lv_nmos w=1.25u l=0.13u ng=1
XMP3N   S3N    S2N    VDDV   VDDV   sg13_lv_pmos w=2.5u l=0.13u ng=1
XMN3N   S3N    S2N    VSS    VSS    sg13_lv_nmos w=1.25u l=0.13u ng=1
XMP4N   OUTN   S3N    VDDV   VDDV   sg13_lv_pmos w=5u   l=0.13u ng=1
XMN4N   OUTN   S3N    VSS    VSS    sg13_lv_nmos w=2.5u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* PDB opens the tail and the first stages' shared footer, XMUP and XMUN lift
* S1P and S1N, and every later stage rests at a rail with OUTP and OUTN low.
XMIP    PDB    PD     VDDV   VDDV   sg13_lv_pmos w=0.6u l=0.13u ng=1   $ drives 32 um of switch gate
XMIN    PDB    PD     VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u ng=1
XMFT    VBUF   PDB    VSS    VSS    sg13_lv_nmos w=8u   l=0.13u ng=1   $ 10 mV at the first stages' 128 uA
XMCP    CAPS   PDB    VDDV   VDDV   sg13_lv_pmos w=1u   l=0.13u ng=1
XMCN    CAPS   PDB    VSS    VSS    sg13_lv_nmos w=2u   l=0.13u ng=1   $ common-mode return of XMFP and XMFN

.ends pf_vco
