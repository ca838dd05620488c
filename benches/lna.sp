* Potash-Front lna bench: match, noise, stability and headroom, LO static
* ----------------------------------------------------------------------------
* lna.sp   LNA match, noise, stability and headroom
* ----------------------------------------------------------------------------
.include $ROOT/cells/pf_coils.spice
.include $ROOT/cells/pf_analog.spice

* ============================================================================
* Supplies and static controls
* ============================================================================
Vsup     vdd      0        {vdd}
Ven      en       0        {vdd}
Vpre     pre      0        0
Vclamp   clamp    0        0
Vpd      pd       0        0
Vgt0     gt0      0        0
Vgt1     gt1      0        {vdd}
* LO parked with the LO+ switches on
Vlop     lop      0        {vdd}
Vlon     lon      0        0

* ============================================================================
* Copy for S-parameters, port 2 across the mixer gates: the two-port gives mu,
* and S11 is read from it with port 2 open, as the mixer gates load the balun
* ============================================================================
Vport1   rfs      0        dc 0 ac 1 portnum 1 z0 50
Xsp      rfs lop lon pd gt0 gt1 en pre clamp ifps ifns vdd vdd vdd vdd vdd 0 pf_analog
Vport2   xsp.secp xsp.secn dc 0 portnum 2 z0 50
Rlsp     ifps     ifns     2k
Clsp     ifps     0        1p
Clsn     ifns     0        1p

* ============================================================================
* Copy for gain, noise and headroom
* ============================================================================
Vrf      rfn      0        dc 0 ac 1
Rsrc     rfn      rfin     50
Vsupl    vddl     0        {vdd}
Xlna     rfin lop lon pd gt0 gt1 en pre clamp ifp ifn vddl vdd vdd vdd vdd 0 pf_analog
Rload    ifp      ifn      2k
Cloadp   ifp      0        1p
Cloadn   ifn      0        1p

* ============================================================================
* Source calibration, the 50 ohm source alone into a noiseless load
* ============================================================================
Vcal     calsrc   0        dc 0 ac 1
Rcal     calsrc   cal      50
Rcalload cal      0        1e12

* corner temperature, read back to put both sources at 290 K
Btemp    tcorner  0        V=temper

.control
option sparse
op
let vds_m1 = v(xlna.xcore.casc) - v(xlna.ls)
let v_if_min = min(v(xlna.ifxp), v(xlna.ifxn))
let vds_sw = v(xlna.xcore.srcp)
let vcm_out = (v(ifp) + v(ifn))/2
echo "vds_m1 = $&vds_m1"
echo "v_if_min = $&v_if_min"
echo "vds_sw = $&vds_sw"
let i_lna_ma = -1e3*i(vsupl)
echo "vcm_out = $&vcm_out"
echo "i_lna_ma = $&i_lna_ma"

* ngspice adds 27 K to a resistor given temp, so dtemp puts both sources at 290 K
let dt = 16.85 - v(tcorner)
alter rsrc dtemp = dt
alter rcal dtemp = dt

sp dec 40 0.1e9 20e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - abs(s_1_1)^2)/(abs(s_2_2 - delta*conj(s_1_1)) + abs(s_1_2*s_2_1))
let mu_min = vecmin(mu)
echo "mu_min = $&mu_min"

sp lin 41 2.40e9 2.48e9
* port 2 open: S11 + S12 S21 / (1 - S22), which is (z11 - 50)/(z11 + 50)
let s11_open = s_1_1 + s_1_2*s_2_1/(1 - s_2_2)
let s11_db = vecmax(db(s11_open))
echo "s11_db = $&s11_db"

ac lin 1 2.44e9 2.44e9
let gain_db = db(abs(v(xlna.secp) - v(xlna.secn))/0.5)
echo "gain_db = $&gain_db"

noise v(xlna.secp,xlna.secn) vrf lin 1 2.44e9 2.44e9
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "nf_db = $&nf_db"

noise v(cal) vcal lin 1 2.44e9 2.44e9
let nf_cal_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "nf_cal_db = $&nf_cal_db"
.endc
.end
