* ----------------------------------------------------------------------------
* pf_bbsf.spice   Baseband source followers with drain switches and clamps
* ----------------------------------------------------------------------------

.subckt pf_bbsf INP INN OUTP OUTN IB EN CLAMP VDDBB VSS

* ----------------------------------------------------------------------------
* Sink bias
* ----------------------------------------------------------------------------

* enable inverter
XMPE   en_n   EN     VDDBB  VDDBB  sg13_lv_pmos w=0.5u l=0.13u ng=1       $ static, leakage only
XMNE   en_n   EN     VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1       $ static, leakage only

* mirror input
* XMOFF pulls the IB net itself to VSS, so it also sinks any current the bias
* mirror still delivers while EN is low. Both are driven from bias_en.
XMB    IB     IB     VSS    VSS    sg13_lv_nmos w=30u  l=0.26u ng=1       $ one sink finger, 60 uA
XMOFF  IB     en_n   VSS    VSS    sg13_lv_nmos w=1u   l=0.13u ng=1       $ holds the sinks off in power-down

* ----------------------------------------------------------------------------
* Followers and sinks
* ----------------------------------------------------------------------------

* The sinks copy XMB finger for finger. XMB's drain sits near 0.31 V against
* the outputs' 0.39 V at tt, so each sink runs about 9 % above 0.3 mA.
XMFP   drainp INP    OUTP   VSS    sg13_lv_nmos w=30u  l=0.13u ng=1 m=2   $ low VGS keeps the output above 0.25 V at ss
XMFN   drainn INN    OUTN   VSS    sg13_lv_nmos w=30u  l=0.13u ng=1 m=2   $ matches XMFP
XMSP   OUTP   IB     VSS    VSS    sg13_lv_nmos w=30u  l=0.26u ng=1 m=5   $ five XMB fingers, 0.3 mA
XMSN   OUTN   IB     VSS    VSS    sg13_lv_nmos w=30u  l=0.26u ng=1 m=5   $ matches XMSP

* ----------------------------------------------------------------------------
* Drain switches and output clamps
* ----------------------------------------------------------------------------

XMDP   drainp CLAMP  VDDBB  VDDBB  sg13_lv_pmos w=6u   l=0.13u ng=1       $ 0.16 V drop at 0.32 mA at ss_hot
XMDN   drainn CLAMP  VDDBB  VDDBB  sg13_lv_pmos w=6u   l=0.13u ng=1       $ matches XMDP
XMCP   OUTP   CLAMP  VSS    VSS    sg13_lv_nmos w=1u   l=0.13u ng=1       $ holds the output against leakage only
XMCN   OUTN   CLAMP  VSS    VSS    sg13_lv_nmos w=1u   l=0.13u ng=1       $ matches XMCP

.ends pf_bbsf
