lobuf testbench
* ----------------------------------------------------------------------------
* lobuf.sp   LO buffer drive and power-down testbench
* ----------------------------------------------------------------------------

.param period = '1/2.44g'
.param edge   = 30p
.param park   = '22*period + period/4'

* ----------------------------------------------------------------------------
* Supplies and power-down
* ----------------------------------------------------------------------------

Vdd   vddlo  0  {vdd}
Vpd   pd     0  PWL(0 0  7.5n 0  8.5n {vdd})

* ----------------------------------------------------------------------------
* LO source, 50 ohm, parked after power-down
* ----------------------------------------------------------------------------

* The running square wave is handed over to the park levels a quarter period
* into a cycle, where LOP is high and LON is low, so the hand-over is smooth.
Vrunp  runp   0  PULSE(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
Vrunn  runn   0  PULSE({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
Vparkp parkp  0  PWL(0 {vdd}  {park} {vdd}  {park+1n} 0  20n 0  21n {vdd/2}  30n {vdd/2}  31n {vdd})
Vparkn parkn  0  PWL(0 0      {park} 0      {park+1n} 0  20n 0  21n {vdd/2}  30n {vdd/2}  31n {vdd})
Blop   lop_s  0  V = time < {park} ? v(runp) : v(parkp)
Blon   lon_s  0  V = time < {park} ? v(runn) : v(parkn)
Rlop   lop_s  lop  50
Rlon   lon_s  lon  50

* ----------------------------------------------------------------------------
* Buffer and mixer switch loads
* ----------------------------------------------------------------------------

Xdut  lop lon pd swp swn vddlo 0  pf_lobuf

XMswp1  0 swp 0 0  sg13_lv_nmos w=12u l=0.13u ng=1
XMswp2  0 swp 0 0  sg13_lv_nmos w=12u l=0.13u ng=1
XMswn1  0 swn 0 0  sg13_lv_nmos w=12u l=0.13u ng=1
XMswn2  0 swn 0 0  sg13_lv_nmos w=12u l=0.13u ng=1
Cwswp   swp  0  20f
Cwswn   swn  0  20f

.options method=gear reltol=1e-4
* a 2 ps step moved the edges by 0.2 ps and the current by 0.1 % against 0.5 ps,
* at a third of the CPU
.tran 2p 40n

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
save v(vddlo) v(swp) v(swn) i(vdd)
run

let vdd_level = v(vddlo)[0]
let period    = 1/2.44e9
let t_start   = 4e-9
let t_stop    = t_start + 8*period
let v_low     = 0.1*vdd_level
let v_mid     = 0.5*vdd_level
let v_high    = 0.9*vdd_level

* supply current, LO running
meas tran idd_avg avg i(vdd) from=$&t_start to=$&t_stop
let idd_ma = -idd_avg*1e3

* edges at SWP
meas tran t_rise_low when v(swp)=$&v_low rise=1 td=$&t_start
meas tran t_rise_high when v(swp)=$&v_high rise=1 td=$&t_rise_low
meas tran t_fall_high when v(swp)=$&v_high fall=1 td=$&t_start
meas tran t_fall_low when v(swp)=$&v_low fall=1 td=$&t_fall_high
let rise_ps = (t_rise_high - t_rise_low)*1e12
let fall_ps = (t_fall_low - t_fall_high)*1e12

* duty cycle of SWP over four periods
meas tran t_up1 when v(swp)=$&v_mid rise=1 td=$&t_start
meas tran t_up5 when v(swp)=$&v_mid rise=5 td=$&t_start
meas tran t_down1 when v(swp)=$&v_mid fall=1 td=$&t_up1
meas tran t_down2 when v(swp)=$&v_mid fall=2 td=$&t_up1
meas tran t_down3 when v(swp)=$&v_mid fall=3 td=$&t_up1
meas tran t_down4 when v(swp)=$&v_mid fall=4 td=$&t_up1
let t_cycle  = (t_up5 - t_up1)/4
let t_high   = (t_down1 + t_down2 + t_down3 + t_down4 - 4*t_up1 - 6*t_cycle)/4
let duty_pct = 100*t_high/t_cycle

* SWN falling after SWP rising, positive for overlap
let t_search = t_up1 - period/4
meas tran t_swn_fall when v(swn)=$&v_mid fall=1 td=$&t_search
meas tran t_cross when v(swp)=v(swn) cross=1 td=$&t_search
meas tran cross_v find v(swp) at=$&t_cross
let skew_ps = (t_swn_fall - t_up1)*1e12

* power-down current, LO parked at VSS, VDD/2 and VDD
meas tran i_pd_vss avg i(vdd) from=18n to=20n
meas tran i_pd_mid avg i(vdd) from=28n to=30n
meas tran i_pd_vdd avg i(vdd) from=38n to=40n
let idd_pd_vss_ua = -i_pd_vss*1e6
let idd_pd_mid_ua = -i_pd_mid*1e6
let idd_pd_vdd_ua = -i_pd_vdd*1e6

* switch gates held low in power-down
meas tran swp_pd_max max v(swp) from=10n to=40n
meas tran swn_pd_max max v(swn) from=10n to=40n
let pd_out_max_mv = 1e3*max(swp_pd_max, swn_pd_max)

print idd_ma rise_ps fall_ps duty_pct skew_ps
print idd_pd_vss_ua idd_pd_mid_ua idd_pd_vdd_ua pd_out_max_mv
.endc

.end
