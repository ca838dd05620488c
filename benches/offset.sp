* Potash-Front offset bench: baseband differential offset, LO running
* ----------------------------------------------------------------------------
* offset.sp   Baseband offset with the LO running, RF terminated
* ----------------------------------------------------------------------------
.include $ROOT/cells/pf_coils.spice
.include $ROOT/cells/pf_analog.spice

.param tlo      = {1/2.44e9}
.param tedge_lo = 30p

Vsup     vdd      0        {vdd}
Rrf      rfin     0        50
Vlop     lops     0        pulse(0 {vdd} 0 {tedge_lo} {tedge_lo} {tlo/2-tedge_lo} {tlo})
Rlop     lops     lop      50
Vlon     lons     0        pulse({vdd} 0 0 {tedge_lo} {tedge_lo} {tlo/2-tedge_lo} {tlo})
Rlon     lons     lon      50
Vens     ens      0        {vdd}
Ren      ens      en       50
Rpre     0        pre      50
Rclamp   0        clamp    50
Rpd      0        pd       50
Rgt0     0        gt0      50
Vgt1s    gt1s     0        {vdd}
Rgt1     gt1s     gt1      50

Xdut     rfin lop lon pd gt0 gt1 en pre clamp ifp ifn vdd vdd vdd vdd vdd 0 pf_analog
Rload    ifp      ifn      2k
Cloadp   ifp      0        1p
Cloadn   ifn      0        1p

.control
save ifp ifn
* Mean over the last 29 LO periods of 24 ns. In an 80 ns run of one sample
* this window read 0.025 mV below the last 100 periods, at 30 % of the
* CPU. The offset's sigma is several mV.
tran 10p 24n
let vdiff = v(ifp) - v(ifn)
meas tran vos_v avg vdiff from=12.115n to=24n
let vos_mv = 1e3*vos_v
echo "vos_mv = $&vos_mv"
.endc
.end
