* ----------------------------------------------------------------------------
* pf_bias.spice   Beta-multiplier bias with start-up and power-down
* ----------------------------------------------------------------------------

.subckt pf_bias EN IB_LNA IB_MX IB_BB IB_CP VDDA VSS

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
* XMTAIL opens the rppd in power-down, because XM2 alone leaks about 0.2 uA at
* ff and 85 C with PG at VDDA. Short lv devices have the higher threshold and
* leak less than long ones, so every switch is drawn at 0.13 um.
* The PMOS units are 0.5 um long to keep PG light for a fast start. The NMOS
* units stay at 1 um, because their offset sets most of the reference spread.
XM1     NG     NG   VSS    VSS    sg13_lv_nmos w=4u   l=1u   ng=1    $ unit finger, long for low lambda and offset
XM2     PG     NG   NR     VSS    sg13_lv_nmos w=16u  l=1u   ng=4    $ four unit fingers, K = 4
XR1     NR     TAIL VSS           rppd         w=1u   l=18u  b=0     $ 18 squares, about 20 uA at tt
XMTAIL  TAIL   EN   VSS    VSS    sg13_lv_nmos w=4u   l=0.13u        $ under 200 ohm in series with XR1
XM3     NG     PG   VDDA   VDDA   sg13_lv_pmos w=4u   l=0.5u ng=1    $ unit finger, about 0.2 V overdrive
XM4     PG     PG   VDDA   VDDA   sg13_lv_pmos w=4u   l=0.5u ng=1    $ unit finger, about 0.2 V overdrive

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
XMMX    IB_MX  PG   VDDA   VDDA   sg13_lv_pmos w=8u   l=0.5u ng=2    $ two units, the mixer replica runs at 1/6
XMBB    IB_BB  PG   VDDA   VDDA   sg13_lv_pmos w=12u  l=0.5u ng=3    $ three units, one sink finger of five
XMCP    IB_CP  PG   VDDA   VDDA   sg13_lv_pmos w=4u   l=0.5u ng=1    $ one unit, the PLL's charge pump reference

* LNA mirror, 600 uA into one of M1's five fingers
* A second mirror from NG keeps 30 more PMOS units off PG, which would slow
* the start-up. Both mirrors read about 8 % high against their diodes, so
* 4 x 7 units stand for the nominal 30.
XMLN    PL     NG   VSS    VSS    sg13_lv_nmos w=16u  l=1u   ng=4    $ four XM1 fingers, 80 uA
XMLD    PL     PL   VDDA   VDDA   sg13_lv_pmos w=20u  l=0.5u ng=1    $ about 0.25 V overdrive
XMLNA   IB_LNA PL   VDDA   VDDA   sg13_lv_pmos w=140u l=0.5u ng=7    $ seven XMLD fingers

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* START is preset to VDDA in power-down and follows VDDA through XCKICK during
* a supply ramp, so the kick needs no standing current. Once NG rises, XMSENSE
* holds START low against a pull-up that mirrors a small fraction of the reference.
* The kick runs from PG into NG, so it lowers PG and lifts NG together. A kick
* into VSS strong enough for this speed dragged PG below its final value, and
* the PMOS outputs overshot by up to 40 % at ff_cold. An XCKICK of 4.5 um or
* more ends the kick too late, and the outputs overshoot at ff_cold.
XMPRESET START  EN    VDDA VDDA   sg13_lv_pmos w=0.3u  l=0.13u    $ preset only
XCKICK   VDDA   START cap_cmim    w=3u l=3u                       $ 13.5 fF
XMPULLUP START  PG    VDDA VDDA   sg13_lv_pmos w=0.15u l=8u       $ 0.3 to 0.5 % of the reference
XMSENSE  START  NG    FOOT VSS    sg13_lv_nmos w=3u    l=1u       $ long for low threshold, ends the kick early
XMKICK   PG     START KICK VSS    sg13_lv_nmos w=0.6u  l=1u       $ 25 to 48 uA at its peak
XMKSW    KICK   EN    NG   VSS    sg13_lv_nmos w=0.5u  l=0.13u    $ switch, opens the kick path in power-down
XMFOOT   FOOT   EN    VSS  VSS    sg13_lv_nmos w=0.5u  l=0.13u    $ switch

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
XMINVP  ENB    EN   VDDA   VDDA   sg13_lv_pmos w=0.3u l=0.13u     $ minimum inverter
XMINVN  ENB    EN   VSS    VSS    sg13_lv_nmos w=0.3u l=0.13u     $ minimum inverter
XMOFFP  PG     EN   VDDA   VDDA   sg13_lv_pmos w=0.5u l=0.13u     $ switch
XMOFFL  PL     EN   VDDA   VDDA   sg13_lv_pmos w=0.5u l=0.13u     $ switch
XMOFFN  NG     ENB  VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u     $ switch

.ends pf_bias
