* Potash-Front cp bench: PFD and charge pump currents, buffer loop, power-down
* ----------------------------------------------------------------------------
* cp.sp   Pump currents against VCTRL, reset overlap, preset
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param tref    = 50n
.param edge    = 50p
.param tclk    = 20n
.param ncycle  = 3
.param tclkend = {tclk + ncycle*tref}
.param tlast   = {tclkend - tref}
.param twake   = 100n
.param twend   = 2.1u
.param tfree   = 1u
.param tstop   = 80u
.csparam vsup    = {vdd}
.csparam tref    = {tref}
.csparam tclkend = {tclkend}
.csparam tlast   = {tlast}
.csparam twake   = {twake}
.csparam twend   = {twend}
.csparam tfree   = {tfree}
.csparam tstop   = {tstop}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vsup     vdd      0        {vdd}
Vddp     vddp     0        {vdd}
Ven      en       0        {vdd}
Xbias    en iblna ibmx ibbb ibcp vdd 0 pf_bias
Vibcp    ibcp     ibcpd    0

* ----------------------------------------------------------------------------
* Pump
* ----------------------------------------------------------------------------
Xdut     ref div ibcpd pd vctrl vddp 0 pf_pfdcp
Vpd      pd       0        dc 0 pwl(0 0 1 0)

* REF and DIV rise together, once per period
Vref     ref      0        pulse(0 {vdd} {tclk} {edge} {edge} {tref/2} {tref} {ncycle})
Vdiv     div      0        pulse(0 {vdd} {tclk} {edge} {edge} 0.5n {tref} {ncycle})

* VCTRL source, let go at tfree in the power-down run
Vctrl    vsrc     0        dc 0.6 ac 1
Sfree    vsrc     vctrl    free 0    opened
Vfree    free     0        pwl(0 1 {tfree} 1 {tfree+1n} 0)
.model opened sw vt=0.5 vh=0 ron=1 roff=1e14
Cfilter  vctrl    0        15p

* The PFD latches let an operating point settle in any state, even a
* metastable one, so each latch output is tied to a hold source through a
* switch that is closed in DC and AC and opens before the first clock edge.
* A held state is one the latch keeps by itself, so the hold current stays
* at leakage level and is printed. A 1 GH choke in place of the switch held
* the state too, but stopped the transient at its first step.
Sholdup  xdut.up  holdup   hold 0  opened
Sholddn  xdut.dn  holddn   hold 0  opened
Vholdup  holdup   0        0
Vholddn  holddn   0        0
Vhold    hold     0        pwl(0 1 1n 1 2n 0)

.nodeset v(xbias.pg)={vdd-0.6} v(xbias.ng)=0.4 v(xbias.start)=0

.control
save i(vctrl) i(vddp) i(vibcp) i(vholdup) i(vholddn) vctrl xdut.up xdut.dn xdut.idle

* ----------------------------------------------------------------------------
* Buffer loop
* ----------------------------------------------------------------------------
* The buffer's feedback closes inside the cell, so its loop gain is taken
* from the closed-loop response of IDLE to VCTRL as T = H / (1 - H), with
* the pump idle and both branches on IDLE. On a copy of the cell with the
* loop broken at both pairs' IDLE inputs (1 GH in, 1 GF out), the crossover
* was the same and the margin 1.0 to 1.2 degrees lower.
ac dec 20 1k 10g
let h      = v(xdut.idle) / v(vctrl)
let loop   = h / (1 - h)
let loopdb = db(loop)
let loopph = 180 / pi * cph(loop)
meas ac f_unity when loopdb=0 fall=1
meas ac ph_unity find loopph at=f_unity
let buffer_pm_deg  = 180 + ph_unity
let buffer_gain_db = loopdb[0]
print buffer_pm_deg buffer_gain_db

* ----------------------------------------------------------------------------
* Currents against VCTRL
* ----------------------------------------------------------------------------
dc vctrl 0 $&vsup 0.01
let err = v(xdut.idle) - v(vctrl)

alter vholdup dc=$&vsup
dc vctrl 0 $&vsup 0.01
let i_up     = i(vctrl)
let err_up   = v(xdut.idle) - v(vctrl)
let hold_up  = vecmax(abs(i(vholdup)))

alter vholdup dc=0
alter vholddn dc=$&vsup
dc vctrl 0 $&vsup 0.01
let i_dn     = -i(vctrl)
let err_dn   = v(xdut.idle) - v(vctrl)
let hold_dn  = vecmax(abs(i(vholddn)))
alter vholddn dc=0

* both sweeps for the loop model
let i_up_sweep = dc2.i_up
set wr_singlescale
set wr_vecnames
wrdata cp_sweep.txt i_up_sweep i_dn

* sample k of a sweep sits at k x 10 mV
let lo  = 25
let hi  = floor(100 * vsup - 25 + 0.5)
let mid = 60
let up    = dc2.i_up[lo, hi]
let dn    = i_dn[lo, hi]
let ratio = abs(up - dn) / ((up + dn) / 2)

let i_up_ua      = 1e6 * dc2.i_up[mid]
let i_dn_ua      = 1e6 * i_dn[mid]
let icp_ua       = (i_up_ua + i_dn_ua) / 2
let mismatch_pct = 100 * vecmax(ratio)
let i_up_min_ua  = 1e6 * vecmin(up)
let i_dn_min_ua  = 1e6 * vecmin(dn)
let hold_na      = 1e9 * max(dc2.hold_up, hold_dn)
print i_up_ua i_dn_ua icp_ua mismatch_pct i_up_min_ua i_dn_min_ua hold_na

* IDLE against VCTRL, with the pump idle and with one branch held on VCTRL
let idle_mv      = 1e3 * vecmax(abs(dc1.err[lo, hi]))
let idle_held_mv = 1e3 * max(vecmax(abs(dc2.err_up[lo, hi])), vecmax(abs(err_dn[lo, hi])))
print idle_mv idle_held_mv

* ----------------------------------------------------------------------------
* Clocked pump
* ----------------------------------------------------------------------------
* The step stays under 0.25 ns. With 1 us steps the third UP pulse was lost
* at ff_cold and the running current was read between the edges.
tran 1p $&tclkend 0 0.25n

* reset overlap on the last edge pair
let half = vsup / 2
meas tran t_up_rise when v(xdut.up)=$&half rise=1 from=$&tlast
meas tran t_dn_rise when v(xdut.dn)=$&half rise=1 from=$&tlast
meas tran t_up_fall when v(xdut.up)=$&half fall=1 from=$&tlast
meas tran t_dn_fall when v(xdut.dn)=$&half fall=1 from=$&tlast
let reset_ps = 1e12 * (min(t_up_fall, t_dn_fall) - max(t_up_rise, t_dn_rise))

* running current over the last two periods
let tavg = tlast - tref
meas tran idd_run avg i(vddp) from=$&tavg to=$&tclkend
let idd_ua = -1e6 * idd_run

* net charge into VCTRL over the last period, as a static phase offset
meas tran q_last integ i(vctrl) from=$&tlast to=$&tclkend
let offset_ps = 1e12 * q_last / (1e-6 * dc3.icp_ua)
print reset_ps idd_ua offset_ps

* ----------------------------------------------------------------------------
* Wake from power-down
* ----------------------------------------------------------------------------
* PD falls at twake and the UP hold closes right after, as a REF edge would
* set UP. VCTRL stays on its source.
let tpd_off  = twake + 1n
let tset     = twake + 2n
alter vholdup dc=$&vsup
alter @vhold[pwl] = [ 0 0 $&tpd_off 0 $&tset 1 ]
alter @vfree[pwl] = [ 0 1 1 1 ]
alter @vpd[pwl] = [ 0 $&vsup $&twake $&vsup $&tpd_off 0 ]
tran 1n $&twend 0 10n

let i_final = 0.99e-6 * dc3.i_up_ua
meas tran t_awake when i(vctrl)=$&i_final rise=1 from=$&twake
let wake_ns = 1e9 * (t_awake - twake)
print wake_ns

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* PD is high from the start and VCTRL is let go from 0 V at tfree.
let tfree_off = tfree + 1n
alter vholdup dc=0
alter @vhold[pwl] = [ 0 1 1n 1 2n 0 ]
alter @vfree[pwl] = [ 0 1 $&tfree 1 $&tfree_off 0 ]
alter @vpd[pwl] = [ 0 $&vsup 1 $&vsup ]
alter vctrl dc=0
tran 10n $&tstop 0 1u

let tread = tstop - 5u
let tprev = tstop - 15u
let tnext = tstop - 10u
meas tran preset_v avg v(vctrl) from=$&tread to=$&tstop
meas tran preset_prev avg v(vctrl) from=$&tprev to=$&tnext
meas tran idd_pd avg i(vddp) from=$&tread to=$&tstop
meas tran ibcp_pd avg i(vibcp) from=$&tread to=$&tstop
let preset_drift_mv = 1e3 * (preset_v - preset_prev)
let pd_ua           = -1e6 * idd_pd
let ibcp_pd_ua      = 1e6 * ibcp_pd
print preset_v preset_drift_mv pd_ua ibcp_pd_ua
.endc
.end
