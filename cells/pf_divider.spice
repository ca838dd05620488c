* ----------------------------------------------------------------------------
* pf_divider.spice   Six 2/3 cells, N = 120 + CH
* ----------------------------------------------------------------------------

.subckt pf_divider CKIN CH0 CH1 PD DIVOUT VDDD VSS

* ----------------------------------------------------------------------------
* Chain
* ----------------------------------------------------------------------------
* N = 64 + 32 P5 + 16 P4 + 8 P3 + 4 P2 + 2 P1 + P0, with P5 to P2 tied to 1110
XDIV0  CKIN   mod1  CH0   PD  ck1   mod0  VDDD VSS  pf_div23
XDIV1  ck1    mod2  CH1   PD  ck2   mod1  VDDD VSS  pf_div23
XDIV2  ck2    mod3  VSS   PD  ck3   mod2  VDDD VSS  pf_div23
XDIV3  ck3    mod4  VDDD  PD  ck4   mod3  VDDD VSS  pf_div23
XDIV4  ck4    mod5  VDDD  PD  ck5   mod4  VDDD VSS  pf_div23
XDIV5  ck5    VDDD  VDDD  PD  ck6   mod5  VDDD VSS  pf_div23

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
* DIVOUT is cell 2's MODOUT, high for four to six input periods once a cycle.
* Cell 0's pulse lasts one input period, too short for the PFD's flip-flop.
XMB1P  div_b  mod2  VDDD  VDDD  sg13_lv_pmos w=0.6u l=0.13u ng=1  $ light load on the cell's dynamic output
XMB1N  div_b  mod2  VSS   VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1
XMB2P  DIVOUT div_b VDDD  VDDD  sg13_lv_pmos w=2u   l=0.13u ng=1  $ PFD input and its wire
XMB2N  DIVOUT div_b VSS   VSS   sg13_lv_nmos w=1u   l=0.13u ng=1

.ends pf_divider
