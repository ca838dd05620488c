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
* gate-source padding, sets the real part of the match with the RF model on M1.
* Centred with Lg on the extracted core. A larger Cgs with a smaller Lg cuts
* the coil's loss and widens the match over the corners.
XCgs     gate    LS      cap_cmim w=13u l=13u
* 3 mA at gm/ID about 12. RF model, written finger by finger as the extraction
* sees it, because one ng=5 instance gets five times the gate resistance.
* Five 40 um fingers cost 0.25 dB of noise at ss_hot against ten of 20 um,
* and halve the RF model's internal nodes in every transient.
XM1      casc    gate    LS      VSS     sg13_lv_nmos w=40u l=0.13u ng=1 m=5 rfmode=1 pre_layout=0
* smaller cascode keeps the drain capacitance down. 30 um fingers and no RF
* model: it moved the noise figure under 0.1 dB and costs CPU in every transient.
XM2      DRN     cgate   casc    VSS     sg13_lv_nmos w=30u l=0.13u ng=1 m=5

* tank, tuned with the balun primary and the reflected mixer gates
XCtun    DRN     VSS     cap_cmim w=29.5u l=29.5u
* de-Q to a loaded Q near 3, so a cap corner detunes the gain by a fraction of a dB
XRdq     DRN     VDDLNA  VSS     rppd w=5u l=4u b=0

* ============================================================================
* LNA bias
* ============================================================================
* one of M1's fingers, so the 1:5 ratio holds at every corner. Its 600 uA
* also precharges the DC block fast.
XMb      IB_LNA   IB_LNA   VSS     VSS     sg13_lv_nmos w=40u   l=0.13u ng=1
* 30 kohm keeps its noise below 0.1 dB
XRg      IB_LNA   gate    VSS     rppd w=0.5u l=59u b=0
* precharge gate across Rg for the first 100 ns
XMpcn    IB_LNA   PRE     gate    VSS     sg13_lv_nmos w=4u    l=0.13u ng=1
XMpcp    IB_LNA   preb    gate    VDDLNA  sg13_lv_pmos w=8u    l=0.13u ng=1
* power-down pull-down of the gate
XMgpd    gate    enb     VSS     VSS     sg13_lv_nmos w=0.5u  l=0.13u ng=1

* ============================================================================
* Mixer transconductors
* ============================================================================
* six times the replica, near 0.37 mA each while on at tt (higher VDS than the
* replica). 12.5 um fingers keep the count low for transients. No RF model,
* which moved the gain by 0.05 dB and adds nodes.
XMtpp    IFP     SECP    srcp    VSS     sg13_lv_nmos w=12.5u l=0.13u ng=1 m=6
XMtpn    IFN     SECN    srcp    VSS     sg13_lv_nmos w=12.5u l=0.13u ng=1 m=6
XMtnp    IFN     SECP    srcn    VSS     sg13_lv_nmos w=12.5u l=0.13u ng=1 m=6
XMtnn    IFP     SECN    srcn    VSS     sg13_lv_nmos w=12.5u l=0.13u ng=1 m=6

* ============================================================================
* Switch quad at the ground rail
* ============================================================================
* two halves a phase, one finger each. 24 um a phase keeps VDS under 30 mV at
* ff, 1.14 V, 85 C with bcs resistors, where the constant-gm bias gives the most current.
XMsp1    srcp    SWP     VSS     VSS     sg13_lv_nmos w=12u   l=0.13u ng=1
XMsp2    srcp    SWP     VSS     VSS     sg13_lv_nmos w=12u   l=0.13u ng=1
XMsn1    srcn    SWN     VSS     VSS     sg13_lv_nmos w=12u   l=0.13u ng=1
XMsn2    srcn    SWN     VSS     VSS     sg13_lv_nmos w=12u   l=0.13u ng=1

* ============================================================================
* Centre tap bias
* ============================================================================
* replica of one transconductor and its switch share at 1/6, one finger of
* the transconductor's width, so the current does not move with finger width
XMrep    IB_MX   IB_MX   srep    VSS     sg13_lv_nmos w=12.5u l=0.13u ng=1
XMrsw    srep    cgate   VSS     VSS     sg13_lv_nmos w=2u    l=0.13u ng=1
* 1 kohm keeps the LO-rate common mode out of the replica
XRct     IB_MX   CT      VSS     rppd w=1u l=3.5u b=0
* with the replica's 1/gm the centre tap tau stays under 20 ns
XCct     CT      VSS     cap_cmim w=36.5u l=36.5u
XMctpd   CT      enb     VSS     VSS     sg13_lv_nmos w=1u    l=0.13u ng=1

* ============================================================================
* Loads and IF capacitors
* ============================================================================
* 590 ohm, I RL near 0.22 V at tt. The IF node binds at ff, 1.14 V, 85 C, bcs.
XRlp     VDDMX   IFP     VSS     rppd w=2u l=4.3u b=0
XRln     VDDMX   IFN     VSS     rppd w=2u l=4.3u b=0
* 2 pF with 590 ohm rolls off near 135 MHz, well above the 10 MHz IF
XCifp    IFP     VSS     cap_cmim w=36.5u l=36.5u
XCifn    IFN     VSS     cap_cmim w=36.5u l=36.5u

* ============================================================================
* Gain trim
* ============================================================================
* a branch is on while its GT bit is low. Code 3 is full gain, code 2 is 0.7 dB down.
XRta1    IFP     ta1     VSS     rppd w=0.5u l=10u b=0
XMta     ta1     GT0     ta2     VDDMX   sg13_lv_pmos w=2u    l=0.13u ng=1
XRta2    ta2     IFN     VSS     rppd w=0.5u l=10u b=0
XRtb1    IFP     tb1     VSS     rppd w=0.5u l=4.6u b=0
XMtb     tb1     GT1     tb2     VDDMX   sg13_lv_pmos w=4u    l=0.13u ng=1
XRtb2    tb2     IFN     VSS     rppd w=0.5u l=4.6u b=0
.ends pf_core
