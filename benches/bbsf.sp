bbsf testbench
* ----------------------------------------------------------------------------
* bbsf.sp   Baseband follower gain, headroom, release and leakage
* ----------------------------------------------------------------------------

.param vin_cm  = 0.85
.param tone    = 10e6
.param tone_pk = 10m
.param ib_ref  = 60u

* ----------------------------------------------------------------------------
* Supplies, bias current and control
* ----------------------------------------------------------------------------

Vddbb  vddbb  0  {vdd}
Vbias  vbias  0  {vdd}
Iib    vbias  ib  PWL(0 0  10n 0  11n {ib_ref}  610n {ib_ref}  611n 0)
Ven    en     0   PWL(0 0  10n 0  11n {vdd}  610n {vdd}  611n 0)
Vclamp clamp  0   PWL(0 {vdd}  160n {vdd}  161n 0  600n 0  601n {vdd})

* ----------------------------------------------------------------------------
* Mixer IF nodes, 600 ohm and 2 pF a side
* ----------------------------------------------------------------------------

* The IF nodes sit at VDD in power-down and come down to their operating
* level after the bias is enabled, as the mixer loads do.
Vcm    cm     0   PWL(0 {vdd}  11n {vdd}  40n {vin_cm}  610n {vin_cm}  640n {vdd})
Vtonep ifp_s  cm  SIN(0 {tone_pk} {tone} 300n)
Vtonen ifn_s  cm  SIN(0 {-tone_pk} {tone} 300n)
Rifp   ifp_s  inp  600
Rifn   ifn_s  inn  600
Cifp   inp    0    2p
Cifn   inn    0    2p

* ----------------------------------------------------------------------------
* Followers and load
* ----------------------------------------------------------------------------

Xdut   inp inn outp outn ib en clamp vddbb 0  pf_bbsf

Rload  outp   outn  2k
Cloadp outp   0     1p
Cloadn outn   0     1p

* ----------------------------------------------------------------------------
* Sink replicas
* ----------------------------------------------------------------------------

* The extraction renumbers the sink fingers, so VDSAT is read from one copy of
* a sink finger held at the sinks' own VGS and VDS through ideal sources. The
* copy must keep the finger size of cells/pf_bbsf.spice.
Egate  sg     0     ib    0  1
Edrnp  sdp    0     outp  0  1
Edrnn  sdn    0     outn  0  1
Xsinkp sdp    sg    0     0  sg13_lv_nmos w=30u l=0.26u ng=1
Xsinkn sdn    sg    0     0  sg13_lv_nmos w=30u l=0.26u ng=1

.options method=gear reltol=1e-4
.tran 0.1n 760n

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
save v(inp) v(inn) v(outp) v(outn) i(vddbb)
save @n.xsinkp.nsg13_lv_nmos[vdss] @n.xsinkn.nsg13_lv_nmos[vdss]
run

let t_release = 160.5e-9
let t_final   = 280e-9
let t_tone    = 300e-9
let t_start   = 400e-9
let t_stop    = 600e-9
let band      = 2e-3
let omega     = 2*pi*1e7

* gain at 10 MHz, two whole periods
let out_diff = v(outp) - v(outn)
let in_diff  = v(inp) - v(inn)
let out_sin  = out_diff*sin(omega*time)
let out_cos  = out_diff*cos(omega*time)
let in_sin   = in_diff*sin(omega*time)
let in_cos   = in_diff*cos(omega*time)
meas tran out_s integ out_sin from=$&t_start to=$&t_stop
meas tran out_c integ out_cos from=$&t_start to=$&t_stop
meas tran in_s integ in_sin from=$&t_start to=$&t_stop
meas tran in_c integ in_cos from=$&t_start to=$&t_stop
let gain_db = 10*log10((out_s^2 + out_c^2)/(in_s^2 + in_c^2))

* output common mode and supply current
let out_cm = (v(outp) + v(outn))/2
meas tran vcm_out avg out_cm from=$&t_start to=$&t_stop
meas tran idd_avg avg i(vddbb) from=$&t_start to=$&t_stop
let idd_ma = -idd_avg*1e3

* sink saturation, VDS minus the model's VDSAT
meas tran vds_p avg v(outp) from=$&t_start to=$&t_stop
meas tran vds_n avg v(outn) from=$&t_start to=$&t_stop
meas tran vdsat_p avg @n.xsinkp.nsg13_lv_nmos[vdss] from=$&t_start to=$&t_stop
meas tran vdsat_n avg @n.xsinkn.nsg13_lv_nmos[vdss] from=$&t_start to=$&t_stop
let vdsat_margin_mv = 1e3*min(vds_p - vdsat_p, vds_n - vdsat_n)
let sink_vdsat_mv = 1e3*max(vdsat_p, vdsat_n)

* release settling, last exit from a 2 mV band
meas tran final_p avg v(outp) from=$&t_final to=$&t_tone
meas tran final_n avg v(outn) from=$&t_final to=$&t_tone
let error_p = abs(v(outp) - final_p)
let error_n = abs(v(outn) - final_n)
meas tran exit_p when error_p=$&band fall=last from=$&t_release to=$&t_tone
meas tran exit_n when error_n=$&band fall=last from=$&t_release to=$&t_tone
let release_settle_ns = 1e9*(max(exit_p, exit_n) - t_release)

* power-down current, inputs at VDD
meas tran idd_pd avg i(vddbb) from=740n to=760n
let idd_pd_ua = -idd_pd*1e6

print gain_db vcm_out vdsat_margin_mv sink_vdsat_mv idd_ma release_settle_ns idd_pd_ua
.endc

.end
