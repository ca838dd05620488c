* ----------------------------------------------------------------------------
* pf_pfdcp.spice   PFD, current-steering charge pump and VCTRL preset
* ----------------------------------------------------------------------------

.subckt pf_pfdcp REF DIV IBCP PD VCTRL VDDP VSS

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
XMPDP   PDB        PD         VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ minimum inverter
XMPDN   PDB        PD         VSS        VSS   sg13_lv_nmos w=0.3u  l=0.13u        $ minimum inverter

* ----------------------------------------------------------------------------
* PFD, reference side
* ----------------------------------------------------------------------------
* Each side is a flip-flop with D tied high. The arm latch opens when REF is
* low and closes on reset, so a REF that is still high after a reset sets
* nothing. Every gate is a minimum NAND, ample for 20 MHz.

* ref_arm = NAND(REF, ref_clear)
XMRA1   ref_arm    REF        VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ minimum
XMRA2   ref_arm    ref_clear  VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ minimum
XMRA3   ref_arm    REF        ref_arm_s  VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ minimum
XMRA4   ref_arm_s  ref_clear  VSS        VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ minimum

* ref_clear = NAND(ref_arm, RSTN)
XMRC1   ref_clear  ref_arm    VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ minimum
XMRC2   ref_clear  RSTN       VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ minimum
XMRC3   ref_clear  ref_arm    ref_clr_s  VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ minimum
XMRC4   ref_clr_s  RSTN       VSS        VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ minimum

* ref_set = NAND(REF, ref_arm, RSTN)
XMRS1   ref_set    REF        VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ minimum
XMRS2   ref_set    ref_arm    VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ minimum
XMRS5   ref_set    RSTN       VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ minimum
XMRS3   ref_set    REF        ref_set_s  VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ minimum
XMRS4   ref_set_s  ref_arm    ref_set_t  VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ minimum
XMRS6   ref_set_t  RSTN       VSS        VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ minimum

* UP = NAND(ref_set, UPN)
XMRU1   UP         ref_set    VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ minimum
XMRU2   UP         UPN        VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ minimum
XMRU3   UP         ref_set    up_s       VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ minimum
XMRU4   up_s       UPN        VSS        VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ minimum

* UPN = NAND(UP, RSTN)
XMRN1   UPN        UP         VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ minimum
XMRN2   UPN        RSTN       VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ minimum
XMRN3   UPN        UP         upn_s      VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ minimum
XMRN4   upn_s      RSTN       VSS        VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ minimum

* ----------------------------------------------------------------------------
* PFD, divider side
* ----------------------------------------------------------------------------
XMDA1   div_arm    DIV        VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ matches XMRA1
XMDA2   div_arm    div_clear  VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ matches XMRA2
XMDA3   div_arm    DIV        div_arm_s  VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ matches XMRA3
XMDA4   div_arm_s  div_clear  VSS        VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ matches XMRA4

XMDC1   div_clear  div_arm    VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ matches XMRC1
XMDC2   div_clear  RSTN       VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ matches XMRC2
XMDC3   div_clear  div_arm    div_clr_s  VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ matches XMRC3
XMDC4   div_clr_s  RSTN       VSS        VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ matches XMRC4

XMDS1   div_set    DIV        VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ matches XMRS1
XMDS2   div_set    div_arm    VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ matches XMRS2
XMDS5   div_set    RSTN       VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ matches XMRS5
XMDS3   div_set    DIV        div_set_s  VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ matches XMRS3
XMDS4   div_set_s  div_arm    div_set_t  VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ matches XMRS4
XMDS6   div_set_t  RSTN       VSS        VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ matches XMRS6

XMDU1   DN         div_set    VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ matches XMRU1
XMDU2   DN         DNN        VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ matches XMRU2
XMDU3   DN         div_set    dn_s       VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ matches XMRU3
XMDU4   dn_s       DNN        VSS        VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ matches XMRU4

XMDN1   DNN        DN         VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ matches XMRN1
XMDN2   DNN        RSTN       VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ matches XMRN2
XMDN3   DNN        DN         dnn_s      VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ matches XMRN3
XMDN4   dnn_s      RSTN       VSS        VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ matches XMRN4

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------
* From UP and DN both high to both low takes seven gates, 280 to 530 ps over
* the corners, which covers the switches' turn-on, so the pump has no dead
* zone. RSTN also enters each set gate, so UP and DN fall two gates after
* RSTN whether or not REF or DIV is still high. PD holds RSTN low.

* both_n = NAND(UP, DN)
XMBA1   both_n     UP         VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ minimum
XMBA2   both_n     DN         VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ minimum
XMBA3   both_n     UP         both_s     VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ minimum
XMBA4   both_s     DN         VSS        VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ minimum

* delay
XMD1P   delay1     both_n     VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ minimum
XMD1N   delay1     both_n     VSS        VSS   sg13_lv_nmos w=0.3u  l=0.13u        $ minimum
XMD2P   delay2     delay1     VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ minimum
XMD2N   delay2     delay1     VSS        VSS   sg13_lv_nmos w=0.3u  l=0.13u        $ minimum
XMD3P   delay3     delay2     VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ minimum
XMD3N   delay3     delay2     VSS        VSS   sg13_lv_nmos w=0.3u  l=0.13u        $ minimum

* RSTN = NOR(delay3, PD)
XMRT1   rstn_s     delay3     VDDP       VDDP  sg13_lv_pmos w=1u    l=0.13u        $ twice the NMOS, stacked
XMRT2   RSTN       PD         rstn_s     VDDP  sg13_lv_pmos w=1u    l=0.13u        $ twice the NMOS, stacked
XMRT3   RSTN       delay3     VSS        VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ drives three gates a side
XMRT4   RSTN       PD         VSS        VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ drives three gates a side

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------
* The idle-side switch of each branch turns one inverter ahead of its
* VCTRL-side switch, on UP and on DN alike. The gap or overlap that this
* leaves then costs both branches the same charge. With UP one inverter
* short of DN the pump read 150 ps of static phase offset at ss_hot.
XMW1P   up_inv     UP         VDDP       VDDP  sg13_lv_pmos w=1u    l=0.13u        $ about twice the NMOS
XMW1N   up_inv     UP         VSS        VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ light load on UP
XMW2P   up_idle    up_inv     VDDP       VDDP  sg13_lv_pmos w=1u    l=0.13u        $ drives XMUI and XMW3
XMW2N   up_idle    up_inv     VSS        VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ drives XMUI and XMW3
XMW3P   up_ctrl_n  up_idle    VDDP       VDDP  sg13_lv_pmos w=1u    l=0.13u        $ drives XMUV
XMW3N   up_ctrl_n  up_idle    VSS        VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ drives XMUV
XMW4P   dn_idle_n  DN         VDDP       VDDP  sg13_lv_pmos w=1u    l=0.13u        $ drives XMDI and XMW5
XMW4N   dn_idle_n  DN         VSS        VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ drives XMDI and XMW5
XMW5P   dn_ctrl    dn_idle_n  VDDP       VDDP  sg13_lv_pmos w=1u    l=0.13u        $ drives XMDV
XMW5N   dn_ctrl    dn_idle_n  VSS        VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ drives XMDV

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
* IBCP feeds a self-biased cascode: the drop on XRC (about 0.08 V) keeps the
* source devices just in saturation, so a cascoded sink still works with
* 0.25 V at its drain. The PMOS reference sees the pump's own switch in
* series, so its drain sits inside the range that XMUS sees.
XMEN    IBCP       PDB        NC         VSS   sg13_lv_nmos w=2u    l=0.13u        $ opens the bias leg in power-down
XRC     NC         NG         VSS              rppd         w=1u    l=16u   b=0    $ 16 squares, 4.2 kohm
XMRFC   NG         NC         ref_src    VSS   sg13_lv_nmos w=160u  l=2u    ng=4   $ matches XMDC
XMRFS   ref_src    NG         VSS        VSS   sg13_lv_nmos w=80u   l=2u    ng=4   $ matches XMDS, weak inversion
XMLGE   PG         PDB        leg_top    VSS   sg13_lv_nmos w=2u    l=0.13u        $ opens the leg in power-down
XMLGC   leg_top    NC         leg_src    VSS   sg13_lv_nmos w=40u   l=2u    ng=1   $ one XMRFC finger, Icp / 4
XMLGS   leg_src    NG         VSS        VSS   sg13_lv_nmos w=20u   l=2u    ng=1   $ one XMRFS finger, Icp / 4
XMPR    pref_d     PG         VDDP       VDDP  sg13_lv_pmos w=20u   l=4u    ng=1   $ one XMUS finger
XMPRS   PG         VSS        pref_d     VDDP  sg13_lv_pmos w=2u    l=0.13u ng=1   $ a quarter of XMUV, always on
XMCN    NG         PD         VSS        VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ clamp in power-down
XMCP    PG         PDB        VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ clamp in power-down

* ----------------------------------------------------------------------------
* Pump
* ----------------------------------------------------------------------------
* The lv NMOS current rises about 40 % per volt of drain even at l = 2 um,
* so the down source is cascoded. XMUS at l = 4 um moves 1.7 to 2.4 % over
* the VCTRL range. At l = 8 um it moved less, but its gate took about 2 us
* to settle after power-down at ss_cold.
XMUS    up_common  PG         VDDP       VDDP  sg13_lv_pmos w=80u   l=4u    ng=4   $ four XMPR fingers
XMUV    VCTRL      up_ctrl_n  up_common  VDDP  sg13_lv_pmos w=8u    l=0.13u ng=2   $ cascodes XMUS at low VCTRL
XMUI    IDLE       up_idle    up_common  VDDP  sg13_lv_pmos w=8u    l=0.13u ng=2   $ matches XMUV
XMDV    VCTRL      dn_ctrl    dn_common  VSS   sg13_lv_nmos w=4u    l=0.13u ng=1   $ 4 to 8 mV drop at VCTRL = 0.25 V
XMDI    IDLE       dn_idle_n  dn_common  VSS   sg13_lv_nmos w=4u    l=0.13u ng=1   $ matches XMDV
XMDC    dn_common  NC         dn_src     VSS   sg13_lv_nmos w=160u  l=2u    ng=4   $ weak inversion, 0.1 V saturation
XMDS    dn_src     NG         VSS        VSS   sg13_lv_nmos w=80u   l=2u    ng=4   $ weak inversion, 0.1 V saturation

* ----------------------------------------------------------------------------
* Idle buffer
* ----------------------------------------------------------------------------
* Unity-gain OTA with both input pairs, because at 1.14 V neither pair alone
* spans 0.25 V to 0.89 V. Both pairs' currents are summed by the mirrors into
* one output stage. The tails have their own bias legs, because a tail on PG
* dumped its channel charge into PG whenever VCTRL swept it out of
* saturation, and the up current followed.

* tail bias
XMTBP   n_bias     PG         VDDP       VDDP  sg13_lv_pmos w=8u    l=4u    ng=1   $ 1.6 to 2.4 uA
XMTBN   n_bias     n_bias     VSS        VSS   sg13_lv_nmos w=2u    l=1u    ng=1   $ diode for XMNT
XMTAN   p_bias     NG         p_bias_s   VSS   sg13_lv_nmos w=8u    l=2u    ng=1   $ 1.1 to 1.9 uA
XMTAE   p_bias_s   PDB        VSS        VSS   sg13_lv_nmos w=2u    l=0.13u        $ opens the leg in power-down
XMTAP   p_bias     p_bias     VDDP       VDDP  sg13_lv_pmos w=4u    l=1u    ng=1   $ diode for XMPT
XMCB    p_bias     PDB        VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ clamp in power-down

* NMOS pair, working from VCTRL = 0.35 V up
XMNT    n_tail     n_bias     n_tail_s   VSS   sg13_lv_nmos w=6u    l=1u    ng=3   $ 4.3 to 7.3 uA
XMNE    n_tail_s   PDB        VSS        VSS   sg13_lv_nmos w=4u    l=0.13u        $ opens the tail in power-down
XMN1    n_ctrl     VCTRL      n_tail     VSS   sg13_lv_nmos w=10u   l=0.3u  ng=1   $ weak inversion, low Vgs
XMN2    n_idle     IDLE       n_tail     VSS   sg13_lv_nmos w=10u   l=0.3u  ng=1   $ matches XMN1
XMPA    n_ctrl     n_ctrl     VDDP       VDDP  sg13_lv_pmos w=8u    l=1u    ng=2   $ takes both pairs' current
XMPB    n_idle     n_idle     VDDP       VDDP  sg13_lv_pmos w=4u    l=1u    ng=1   $ one XMPA finger

* PMOS pair, working up to VCTRL = 0.55 V at ss_cold
XMPT    p_tail     p_bias     VDDP       VDDP  sg13_lv_pmos w=16u   l=1u    ng=4   $ 3.6 to 7.4 uA
XMP1    p_ctrl     VCTRL      p_tail     VDDP  sg13_lv_pmos w=20u   l=0.3u  ng=1   $ weak inversion, low Vsg
XMP2    p_idle     IDLE       p_tail     VDDP  sg13_lv_pmos w=20u   l=0.3u  ng=1   $ matches XMP1
XMNA    p_ctrl     p_ctrl     VSS        VSS   sg13_lv_nmos w=4u    l=1u    ng=2   $ takes both pairs' current
XMNB    p_idle     p_idle     VSS        VSS   sg13_lv_nmos w=2u    l=1u    ng=1   $ one XMNA finger

* current summing and output
XMLP    p_ctrl     n_idle     VDDP       VDDP  sg13_lv_pmos w=4u    l=1u    ng=1   $ copies XMPB into XMNA
XMLN    n_ctrl     p_idle     VSS        VSS   sg13_lv_nmos w=2u    l=1u    ng=1   $ copies XMNB into XMPA
XMOP    IDLE       n_ctrl     VDDP       VDDP  sg13_lv_pmos w=24u   l=1u    ng=6   $ three XMPA, l = 1 um for gain
XMON    IDLE       p_ctrl     VSS        VSS   sg13_lv_nmos w=12u   l=1u    ng=6   $ three XMNA, l = 1 um for gain
XCI     IDLE       VSS        cap_cmim         w=45u l=45u                         $ 3 pF, sets the loop's unity gain

* ----------------------------------------------------------------------------
* Preset
* ----------------------------------------------------------------------------
* Two long diodes in series settle near mid-supply at every corner, because
* their thresholds move together, and they draw 0.33 uA at ff_cold. Far from
* the midpoint they pull hard, so 15 pF settles from the rail within 60 us.
* Two long devices switched fully on, at a larger current, had not settled
* after 150 us at ss_cold.
XMSP1   preset_p   PDB        VDDP       VDDP  sg13_lv_pmos w=0.5u  l=0.13u        $ switch
XMSP2   VCTRL      VCTRL      preset_p   VDDP  sg13_lv_pmos w=0.55u l=10u          $ strength matched to XMSN2
XMSN2   VCTRL      VCTRL      preset_n   VSS   sg13_lv_nmos w=0.15u l=25u          $ sets the current
XMSN1   preset_n   PD         VSS        VSS   sg13_lv_nmos w=0.5u  l=0.13u        $ switch

.ends pf_pfdcp
