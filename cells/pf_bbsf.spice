* ----------------------------------------------------------------------------
* pf_bbsf.spice   Baseband source followers with drain switches and clamps
* ----------------------------------------------------------------------------

.subckt pf_bbsf INP INN OUTP OUTN IB EN CLAMP VDDBB VSS

* ----------------------------------------------------------------------------
* Sink bias
* ----------------------------------------------------------------------------

* enable inverter
XMPE   en_n   EN     VDDBB  VDDBB  sg13_lv_pmos w=0.5u l=0.13u ng=1   $ static, leakage only
XMNE   en_n   EN     VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1   $ static, leakage only

* mirror input
* XMOFF pulls the IB net itself to VSS, so it also sinks any current the bias
* mirror still delivers while EN is low. Both are driven from bias_en.
XMB    IB     IB     VSS    VSS    sg13_lv_nmos w=8u   l=0.26u ng=2   $ one fifteenth of a sink, same finger
XMOFF  IB     en_n   VSS    VSS    sg13_lv_nmos w=1u   l=0.13u ng=1   $ holds the sinks off in power-down

* ----------------------------------------------------------------------------
* Followers and sinks
* ----------------------------------------------------------------------------

XMFP   drainp INP    OUTP   VSS    sg13_lv_nmos w=60u  l=0.13u ng=12  $ low VGS keeps the output above 0.25 V at ss
XMFN   drainn INN    OUTN   VSS    sg13_lv_nmos w=60u  l=0.13u ng=12  $ matches XMFP
XMSP   OUTP   IB     VSS    VSS    sg13_lv_nmos w=120u l=0.26u ng=30  $ 0.3 mA, wide for a low saturation voltage
XMSN   OUTN   IB     VSS    VSS    sg13_lv_nmos w=120u l=0.26u ng=30  $ matches XMSP

* ----------------------------------------------------------------------------
* Drain switches and output clamps
* ----------------------------------------------------------------------------

XMDP   drainp CLAMP  VDDBB  VDDBB  sg13_lv_pmos w=6u   l=0.13u ng=3   $ 0.14 V drop at 0.3 mA at ss_hot
XMDN   drainn CLAMP  VDDBB  VDDBB  sg13_lv_pmos w=6u   l=0.13u ng=3   $ matches XMDP
XMCP   OUTP   CLAMP  VSS    VSS    sg13_lv_nmos w=1u   l=0.13u ng=1   $ holds the output against leakage only
XMCN   OUTN   CLAMP  VSS    VSS    sg13_lv_nmos w=1u   l=0.13u ng=1   $ matches XMCP

* ----------------------------------------------------------------------------
* Wire estimate
* ----------------------------------------------------------------------------

Cw1  IB      VSS  10f
Cw2  drainp  VSS  5f
Cw3  drainn  VSS  5f
Cw4  OUTP    VSS  10f
Cw5  OUTN    VSS  10f

.ends pf_bbsf
