* Potash-Front model blocks: LNA two-port, noise and static transfers
* ----------------------------------------------------------------------------
* model_blocks.sp   Small-signal and DC runs of each stage
* ----------------------------------------------------------------------------
.include $ROOT/cells/pf_coils.spice
.include $ROOT/cells/pf_analog.spice

* ============================================================================
* Supplies and static controls, LO parked with the LO+ switches on
* ============================================================================
Vsup     vdd      0        {vdd}
Ven      en       0        {vdd}
Vpre     pre      0        0
Vclamp   clamp    0        0
Vpd      pd       0        0
Vgt0     gt0      0        0
Vgt1     gt1      0        {vdd}
Vlop     lop      0        {vdd}
Vlon     lon      0        0

* ============================================================================
* LNA two-port, port 2 across the mixer gates
* ============================================================================
Vport1   rfs      0        dc 0 ac 1 portnum 1 z0 50
Xsp      rfs lop lon pd gt0 gt1 en pre clamp ifps ifns vdd vdd vdd vdd vdd 0 pf_analog
Vport2   xsp.secp xsp.secn dc 0 portnum 2 z0 50
Rlsp     ifps     ifns     2k
Clsp     ifps     0        1p
Clsn     ifns     0        1p

* ============================================================================
* Chain for noise and drive, 50 ohm source
* ============================================================================
Vrf      rfn      0        dc 0 ac 1
Rsrc     rfn      rfin     50
Xch      rfin lop lon pd gt0 gt1 en pre clamp ifp ifn vdd vdd vdd vdd vdd 0 pf_analog
Rload    ifp      ifn      2k
Cloadp   ifp      0        1p
Cloadn   ifn      0        1p

* corner temperature, read back to put the source at 290 K
Btemp    tcorner  0        V=temper

* ============================================================================
* LNA with its gate driven at DC through the bias port
* ============================================================================
* M1's gate takes the IB_LNA voltage through Rg, which carries no DC current.
Vlna     vddl     0        {vdd}
Vgate    gl       0        0.5
Xcl      0 lgl lsl drnl vddl secpl secnl ctl 0                    pf_coils
Xcorel   lgl lsl drnl secpl secnl ctl lop lon ifxpl ifxnl gt0 gt1 gl ibmxl en pre
+        vddl vdd 0                                               pf_core
Xbiasl   en iblnal ibmxl ibbbl ibcpl vdd 0                        pf_bias
Rdumpl   iblnal   0        1k

* ============================================================================
* Mixer with its gates driven about the centre tap
* ============================================================================
Vdiff    vdm      0        0
Xcorem   lgm lsm drnm secpm secnm ctm lop lon ifxpm ifxnm gt0 gt1 iblnam ibmxm en pre
+        vdd vdd 0                                                pf_core
Xbiasm   en iblnam ibmxm ibbbm ibcpm vdd 0                        pf_bias
Xbbsfm   ifxpm ifxnm ifpm ifnm ibbbm en clamp vdd 0               pf_bbsf
Rloadm   ifpm     ifnm     2k
Rlgm     lgm      0        1k
Rlsm     lsm      0        1
Rdrnm    drnm     vdd      10
Iifm     ifxpm    ifxnm    dc 0 ac 1
Epos     secpm    ctm      vdm      0        0.5
Eneg     secnm    ctm      vdm      0        -0.5

* ============================================================================
* Followers with their inputs driven about the IF common mode
* ============================================================================
Vbbcm    bbcm     0        0.9
Vbbd     vdb      0        0 ac 1
Epb      inpb     bbcm     vdb      0        0.5
Enb      innb     bbcm     vdb      0        -0.5
Xbbsfb   inpb innb outpb outnb ibbbb en clamp vdd 0               pf_bbsf
Xbiasb   en iblnab ibmxb ibbbb ibcpb vdd 0                        pf_bias
Rloadb   outpb    outnb    2k
Cloadpb  outpb    0        1p
Cloadnb  outnb    0        1p
Rdumpb1  iblnab   0        1k
Rdumpb2  ibmxb    0        1k

.control
option sparse
op
let vg_op   = v(xch.xcore.gate)
let vif_cm  = (v(xch.ifxp) + v(xch.ifxn))/2
let vos_mix = v(xch.ifxp) - v(xch.ifxn)
let vos_bb  = v(ifp) - v(ifn)
echo "op_gate = $&vg_op"
echo "op_if_cm = $&vif_cm"
echo "op_mix_offset = $&vos_mix"
echo "op_bb_offset = $&vos_bb"
set vg_op = "$&vg_op"
set vif_cm = "$&vif_cm"

* ngspice adds 27 K to a resistor given temp, so dtemp puts the source at 290 K
let dt = 16.85 - v(tcorner)
alter rsrc dtemp = dt

* LNA two-port
sp lin 31 2.30e9 2.60e9
let s11r = real(s_1_1)
let s11i = imag(s_1_1)
let s21r = real(s_2_1)
let s21i = imag(s_2_1)
let s12r = real(s_1_2)
let s12i = imag(s_1_2)
let s22r = real(s_2_2)
let s22i = imag(s_2_2)
set wr_singlescale
set wr_vecnames
wrdata model_lna_sp.txt s11r s11i s21r s21i s12r s12i s22r s22i

* gate-source drive of M1 and the LO leak path
ac lin 31 2.30e9 2.60e9
let vgs_gain = abs(v(xch.xcore.gate) - v(xch.ls))
wrdata model_lna_ac.txt vgs_gain

* LNA noise at the mixer gates
noise v(xch.secp,xch.secn) vrf lin 31 2.30e9 2.60e9
setplot previous
let lna_in_noise = inoise_spectrum
wrdata model_lna_noise.txt lna_in_noise

* noise at the outputs at the IF, one transconductor pair on
noise v(ifp,ifn) vrf lin 1 10e6 10e6
let out_noise = onoise_spectrum
echo "if_out_noise = $&out_noise"

* IF node impedance at the receive IF and at the mixer run's tones
ac lin 16 10e6 160e6
let z_if = abs(v(ifxpm) - v(ifxnm))
let z_if_10 = z_if[0]
let z_if_40 = z_if[3]
let z_if_80 = z_if[7]
let z_if_120 = z_if[11]
let z_if_160 = z_if[15]
echo "z_if_10 = $&z_if_10"
echo "z_if_40 = $&z_if_40"
echo "z_if_80 = $&z_if_80"
echo "z_if_120 = $&z_if_120"
echo "z_if_160 = $&z_if_160"

* followers: gain at the IF and at the LO
ac lin 1 10e6 10e6
let bb_gain_if = abs(v(outpb) - v(outnb))
echo "bb_gain_if = $&bb_gain_if"
ac lin 1 2.44e9 2.44e9
let bb_gain_lo = abs(v(outpb) - v(outnb))
echo "bb_gain_lo = $&bb_gain_lo"

* static transfers about each operating point
alter vgate dc = $vg_op
alter vbbcm dc = $vif_cm
let lo = $vg_op - 0.05
let hi = $vg_op + 0.05
dc vgate $&lo $&hi 1m
let i_lna = -i(vlna)
wrdata model_lna_dc.txt i_lna
dc vdiff -0.2 0.2 2m
let v_mix = v(ifxpm) - v(ifxnm)
wrdata model_mix_dc.txt v_mix
dc vbbd -0.4 0.4 4m
let v_bb = v(outpb) - v(outnb)
wrdata model_bb_dc.txt v_bb
.endc
.end
