* Potash-Front model wake run: enables stepped with the LO static
* ----------------------------------------------------------------------------
* model_wake.sp   Bias, precharge and clamp time constants
* ----------------------------------------------------------------------------
* The enables follow the sequencer from s = 10 ns: precharge for 100 ns and
* the clamp released at s + 50 ns. With the LO static the run costs little,
* and the time constants are those of the running circuit.
.include $ROOT/cells/pf_coils.spice
.include $ROOT/cells/pf_analog.spice

.param ts = 10n

* ============================================================================
* Analog blocks from power-down
* ============================================================================
Vlna     vddlna   0        {vdd}
Vmx      vddmx    0        {vdd}
Vlo      vddlo    0        {vdd}
Vbb      vddbb    0        {vdd}
Va       vdda     0        {vdd}

Rrf      0        rfin     50
Vlops    lops     0        {vdd}
Rlop     lops     lop      50
Rlon     0        lon      50
Vpd      pds      0        pwl(0 {vdd} {ts-1n} {vdd} {ts} 0)
Rpd      pds      pd       50
Ven      ens      0        pwl(0 0 {ts} 0 {ts+1n} {vdd})
Ren      ens      en       50
Vpre     pres     0        pwl(0 0 {ts} 0 {ts+1n} {vdd} {ts+100n} {vdd} {ts+101n} 0)
Rpre     pres     pre      50
Vclamp   clamps   0        pwl(0 {vdd} {ts+50n} {vdd} {ts+51n} 0)
Rclamp   clamps   clamp    50
Vgt0     gt0s     0        0
Rgt0     gt0s     gt0      50
Vgt1     gt1s     0        {vdd}
Rgt1     gt1s     gt1      50

Xch      rfin lop lon pd gt0 gt1 en pre clamp ifp ifn
+        vddlna vddmx vddlo vddbb vdda 0                          pf_analog
Rload    ifp      ifn      2k
Cloadp   ifp      0        1p
Cloadn   ifn      0        1p

.control
save @vlna[i] @vmx[i] ifp ifn
tran 100p 310n
linearize
let i_lna = -@vlna[i]
let i_mx  = -@vmx[i]
let out_cm = (v(ifp) + v(ifn))/2
set wr_singlescale
set wr_vecnames
wrdata model_wake.txt i_lna i_mx out_cm
.endc
.end
