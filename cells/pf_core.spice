* ----------------------------------------------------------------------------
* pf_core.spice   Cascode LNA and switched-transconductor mixer
* ----------------------------------------------------------------------------

.subckt pf_core LG LS DRN SECP SECN CT SWP SWN IFP IFN GT0 GT1 IB_LNA IB_MX
+ EN PRE VDDLNA VDDMX VSS

* ============================================================================
* Local enables
* ============================================================================
XMenbn   enb     EN      VSS     VSS     sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMenbp   enb     EN      VDDLNA  VDDLNA  sg13_lv_pmos w=1u    l=0.13u ng=1
XMpren   preb    PRE     VSS     VSS     sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMprep   preb    PRE     VDDLNA  VDDLNA  sg13_lv_pmos w=1u    l=0.13u ng=1

* cascode gate driver, at VDDLNA when enabled
XMcgn    cgate   enb     VSS     VSS     sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMcgp    cgate   enb     VDDLNA  VDDLNA  sg13_lv_pmos w=2u    l=0.13u ng=1
* RF ground for M2's gate
XCcg     cgate   VSS     cap_cmim w=26u l=26u

* ============================================================================
* LNA
* ============================================================================
* 2 pF DC block, 33 ohm at 2.44 GHz, absorbed into the gate resonance
XCdc     LG      gate    cap_cmim w=36.5u l=36.5u
* gate-source padding, lowers the Lg needed for the match
XCgs     gate    LS      cap_cmim w=8u l=8u
* 3 mA at gm/ID about 12, 10 um fingers
XM1      casc    gate    LS      VSS     sg13_lv_nmos w=200u l=0.13u ng=20
* smaller cascode keeps the drain capacitance down
XM2      DRN     cgate   casc    VSS     sg13_lv_nmos w=150u l=0.13u ng=15
Cwcasc   casc    VSS     10f

* tank, tuned with the balun primary and the reflected mixer gates
XCtun    DRN     VSS     cap_cmim w=29.5u l=29.5u
* de-Q to a loaded Q near 3, so a cap corner detunes the gain by a fraction of a dB
XRdq     DRN     VDDLNA  VSS     rppd w=5u l=4u b=0
Cwdrn    DRN     VSS     20f

* ============================================================================
* LNA bias
* ============================================================================
* 1:30 mirror of M1 fed by 100 uA, stiff enough to precharge the DC block
XMb      IB_LNA   IB_LNA   VSS     VSS     sg13_lv_nmos w=6.6u  l=0.13u ng=1
* 30 kohm keeps its noise below 0.1 dB
XRg      IB_LNA   gate    VSS     rppd w=0.5u l=59u b=0
* precharge gate across Rg for the first 100 ns
XMpcn    IB_LNA   PRE     gate    VSS     sg13_lv_nmos w=4u    l=0.13u ng=1
XMpcp    IB_LNA   preb    gate    VDDLNA  sg13_lv_pmos w=8u    l=0.13u ng=1
* power-down pull-down of the gate
XMgpd    gate    enb     VSS     VSS     sg13_lv_nmos w=0.5u  l=0.13u ng=1
Cwgate   gate    VSS     10f
Cwgbias  IB_LNA   VSS     5f

* ============================================================================
* Mixer transconductors
* ============================================================================
* 0.3 mA each while switched on, gm/ID near 17
XMtpp    IFP     SECP    srcp    VSS     sg13_lv_nmos w=75u   l=0.13u ng=10
XMtpn    IFN     SECN    srcp    VSS     sg13_lv_nmos w=75u   l=0.13u ng=10
XMtnp    IFN     SECP    srcn    VSS     sg13_lv_nmos w=75u   l=0.13u ng=10
XMtnn    IFP     SECN    srcn    VSS     sg13_lv_nmos w=75u   l=0.13u ng=10
Cwsecp   SECP    VSS     15f
Cwsecn   SECN    VSS     15f

* ============================================================================
* Switch quad at the ground rail
* ============================================================================
* two halves a phase, 16 um keeps VDS near 30 mV at 0.6 mA
XMsp1    srcp    SWP     VSS     VSS     sg13_lv_nmos w=8u    l=0.13u ng=4
XMsp2    srcp    SWP     VSS     VSS     sg13_lv_nmos w=8u    l=0.13u ng=4
XMsn1    srcn    SWN     VSS     VSS     sg13_lv_nmos w=8u    l=0.13u ng=4
XMsn2    srcn    SWN     VSS     VSS     sg13_lv_nmos w=8u    l=0.13u ng=4
Cwsrcp   srcp    VSS     10f
Cwsrcn   srcn    VSS     10f

* ============================================================================
* Centre tap bias
* ============================================================================
* replica of one transconductor and its switch half at 1/15
XMrep    IB_MX   IB_MX   srep    VSS     sg13_lv_nmos w=5u    l=0.13u ng=1
XMrsw    srep    cgate   VSS     VSS     sg13_lv_nmos w=0.55u l=0.13u ng=1
* 1 kohm keeps the LO-rate common mode out of the replica
XRct     IB_MX   CT      VSS     rppd w=1u l=3.5u b=0
* with the replica's 3 kohm the centre tap tau stays near 8 ns
XCct     CT      VSS     cap_cmim w=36.5u l=36.5u
XMctpd   CT      enb     VSS     VSS     sg13_lv_nmos w=1u    l=0.13u ng=1

* ============================================================================
* Loads and IF capacitors
* ============================================================================
* 630 ohm, I RL near 0.19 V at tt
XRlp     VDDMX   IFP     VSS     rppd w=2u l=4.6u b=0
XRln     VDDMX   IFN     VSS     rppd w=2u l=4.6u b=0
* 2 pF with 630 ohm rolls off near 125 MHz, well above the 10 MHz IF
XCifp    IFP     VSS     cap_cmim w=36.5u l=36.5u
XCifn    IFN     VSS     cap_cmim w=36.5u l=36.5u
Cwifp    IFP     VSS     10f
Cwifn    IFN     VSS     10f

* ============================================================================
* Gain trim
* ============================================================================
* a branch is on while its GT bit is low; code 3 is full gain, code 2 is 1 dB down
XRta1    IFP     ta1     VSS     rppd w=0.5u l=10u b=0
XMta     ta1     GT0     ta2     VDDMX   sg13_lv_pmos w=2u    l=0.13u ng=1
XRta2    ta2     IFN     VSS     rppd w=0.5u l=10u b=0
XRtb1    IFP     tb1     VSS     rppd w=0.5u l=4.6u b=0
XMtb     tb1     GT1     tb2     VDDMX   sg13_lv_pmos w=4u    l=0.13u ng=1
XRtb2    tb2     IFN     VSS     rppd w=0.5u l=4.6u b=0
.ends pf_core
