pf_bias start-up from an enable edge and from supply ramps
* ----------------------------------------------------------------------------
* bias_start.sp   pf_bias start-up, enable edge and supply ramps
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param tfall = 200n
.param tedge = 2u
.param tfast = 10n
.param tslow = 10u
.param tread = 100n
.csparam tedge = {tedge}
.csparam tfast = {tfast}
.csparam tslow = {tslow}
.csparam tread = {tread}

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xen   en    lna_en mx_en bb_en cp_en vdd_en 0 pf_bias
xfast vdd_f lna_f  mx_f  bb_f  cp_f  vdd_f  0 pf_bias
xslow vdd_s lna_s  mx_s  bb_s  cp_s  vdd_s  0 pf_bias

* ----------------------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------------------
* xen starts enabled, is powered down at tfall and enabled again at tedge.
* The ramped blocks have EN tied to their own supply.
vsupply_en vdd_en 0 {vdd}
ven        en     0 pwl(0 {vdd} {tfall} {vdd} {tfall+1n} 0 {tedge} 0 {tedge+1n} {vdd})
* The dc values serve .op alone, which gives each ramped copy its own
* denominator. Under mismatch the three copies draw different devices.
vsupply_f  vdd_f  0 dc {vdd} pwl(0 0 {tfast} {vdd})
vsupply_s  vdd_s  0 dc {vdd} pwl(0 0 {tslow} {vdd})

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
.subckt loads lna mx bb
xlna lna lna 0 0 sg13_lv_nmos w=40u l=0.13u
xmx  mx  mx  0 0 sg13_lv_nmos w=12.5u l=0.13u
xbb  bb  bb  0 0 sg13_lv_nmos w=2u l=0.5u
cwlna lna 0 5f
cwmx  mx  0 5f
cwbb  bb  0 5f
.ends

vlna_en lna_en lna_en_load 0
vmx_en  mx_en  mx_en_load  0
vbb_en  bb_en  bb_en_load  0
vbb_f   bb_f   bb_f_load   0
vbb_s   bb_s   bb_s_load   0
xload_en   lna_en_load mx_en_load bb_en_load loads
xload_fast lna_f       mx_f       bb_f_load  loads
xload_slow lna_s       mx_s       bb_s_load  loads

* ----------------------------------------------------------------------------
* Start-up branch replicas
* ----------------------------------------------------------------------------
* The extraction renames every device, so the kick and pull-up currents are
* read from copies of XMKICK and XMPULLUP held at the voltages of the labelled
* nets PG, START and KICK. The copies load nothing, and their sizes must follow
* cells/pf_bias.spice.
.subckt probe pg start source vdda kick pullup
ekd kd   0 pg     0 1
ekg kg   0 start  0 1
eks ks   0 source 0 1
epd pd   0 start  0 1
epg pgc  0 pg     0 1
vkick  kd kdm 0
vpull  vdda vs 0
xkick   kdm kg  ks 0    sg13_lv_nmos w=0.6u  l=1u
xpullup pd  pgc vs vdda sg13_lv_pmos w=0.15u l=8u
bkick   kick   0 v = i(vkick)
bpullup pullup 0 v = i(vpull)
.ends

xprobe_en   xen.pg   xen.start   xen.kick   vdd_en kick_en   pullup_en   probe
xprobe_fast xfast.pg xfast.start xfast.kick vdd_f  kick_fast pullup_fast probe
xprobe_slow xslow.pg xslow.start xslow.kick vdd_s  kick_slow pullup_slow probe

* ----------------------------------------------------------------------------
* Simulation
* ----------------------------------------------------------------------------
* The reference current is read as a third of IB_BB, three PG units whose
* drain sits near the voltage of the XM4 diode. Its operating point comes from
* .op with .nodeset at the running state, never from a start-up transient, so
* a starved core shows in the ratio. A kick that stays on shows in startup_pct.
.nodeset v(xen.pg)={vdd-0.6} v(xen.ng)=0.4 v(xen.start)=0
.nodeset v(xfast.pg)={vdd-0.6} v(xfast.ng)=0.4 v(xfast.start)=0
.nodeset v(xslow.pg)={vdd-0.6} v(xslow.ng)=0.4 v(xslow.start)=0
.options method=gear reltol=1e-4

.save i(vsupply_en) i(vlna_en) i(vmx_en) i(vbb_en) i(vbb_f) i(vbb_s)
.save v(kick_en) v(kick_fast) v(kick_slow) v(pullup_en) v(pullup_fast) v(pullup_slow)

.control
op
let iref_op      = i(vbb_en) / 3
let iref_op_fast = i(vbb_f) / 3
let iref_op_slow = i(vbb_s) / 3
let iref_ua   = 1e6 * iref_op
let ib_lna_ua = 1e6 * i(vlna_en)
let ib_mx_ua  = 1e6 * i(vmx_en)
let ib_bb_ua  = 1e6 * i(vbb_en)

* run a little past the last reading
let tstop = tslow + tread + 10n
tran 0.5n $&tstop 0 5n

* reference and start-up branch currents
let iref_en      = i(vbb_en) / 3
let iref_fast    = i(vbb_f) / 3
let iref_slow    = i(vbb_s) / 3
let startup_en   = abs(v(pullup_en)) + abs(v(kick_en))
let startup_fast = abs(v(pullup_fast)) + abs(v(kick_fast))
let startup_slow = abs(v(pullup_slow)) + abs(v(kick_slow))

* readings after each start
let read_en   = tedge + tread
let read_fast = tfast + tread
let read_slow = tslow + tread
meas tran m_iref_en      find iref_en      at=$&read_en
meas tran m_iref_fast    find iref_fast    at=$&read_fast
meas tran m_iref_slow    find iref_slow    at=$&read_slow
meas tran m_startup_en   find startup_en   at=$&read_en
meas tran m_startup_fast find startup_fast at=$&read_fast
meas tran m_startup_slow find startup_slow at=$&read_slow

* enable edge
let final_en = tedge + 1u
meas tran m_peak  max  iref_en from=$&tedge to=$&final_en
meas tran m_final find iref_en at=$&final_en
let error_en = abs(iref_en / op1.iref_op - 1)
* first sample after the last one outside the band, so a current that never
* settles reads the whole window
let outside      = (time ge tedge) * (time le final_en) * (error_en gt 0.01)
let last_outside = vecmax(outside * time)
let later        = (time gt last_outside) * time + (time le last_outside) * final_en
let settle_time  = vecmin(later)

* first sample with the kick above a tenth of the reference
let kicking    = (time ge tedge) * (time le final_en) * (abs(v(kick_en)) gt 0.1 * op1.iref_op)
let kick_times = kicking * time + (1 - kicking) * final_en
let kick_time  = vecmin(kick_times)

* power-down current
let read_pd = tedge - tread
meas tran m_idd_pd find i(vsupply_en) at=$&read_pd

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let ratio_en   = m_iref_en / op1.iref_op
let ratio_fast = m_iref_fast / op1.iref_op_fast
let ratio_slow = m_iref_slow / op1.iref_op_slow
compose ratios values ratio_en ratio_fast ratio_slow
let ratio = vecmin(ratios)

let share_en   = m_startup_en / m_iref_en
let share_fast = m_startup_fast / m_iref_fast
let share_slow = m_startup_slow / m_iref_slow
compose shares values share_en share_fast share_slow
let startup_pct = 100 * vecmax(shares)

let rise = 100 * (m_peak / m_final - 1)
compose rises values 0 rise
let overshoot_pct = vecmax(rises)

let kick_ns         = 1e9 * (kick_time - tedge)
let settle_ns       = 1e9 * (settle_time - tedge)
let idd_pd_ua       = -1e6 * m_idd_pd
let iref_ua         = op1.iref_ua
let iref_started_ua = 1e6 * m_iref_en
let ib_lna_ua       = op1.ib_lna_ua
let ib_mx_ua        = op1.ib_mx_ua
let ib_bb_ua        = op1.ib_bb_ua
print ratio ratio_en ratio_fast ratio_slow startup_pct overshoot_pct kick_ns settle_ns
print iref_ua iref_started_ua ib_lna_ua ib_mx_ua ib_bb_ua idd_pd_ua
.endc

.end
