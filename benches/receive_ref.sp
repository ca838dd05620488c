* Potash-Front receive reference: analog blocks settled, LO and tone on
* ----------------------------------------------------------------------------
* receive_ref.sp   Settled copy that gives the receive finals
* ----------------------------------------------------------------------------

* receive.sh runs this deck on its own, so the wake-up run carries no second
* copy. The copy starts at its enabled operating point with the LO static. At
* tt its mixer current and output common mode came within 0.06 % and 0.2 mV
* of their finals 50 ns after the LO started. 220 ns holds both final
* windows: cut to it, the 250 ns records of ss_cold, ss_hot and ff_cold gave
* the same finals. A corner that still drifts fails the finals check.
.include $ROOT/cells/pf_coils.spice
.include $ROOT/cells/pf_analog.spice

* same options and step as the wake-up run, so both carry the same error
.options reltol=1e-3
.param tlo      = {1/2.44e9}
.param tedge_lo = 30p
.param tone     = 2m

* ============================================================================
* Analog blocks, enabled, precharge off, clamps released
* ============================================================================
Vlnar    vddlnar  0        {vdd}
Vmxr     vddmxr   0        {vdd}
Vlor     vddlor   0        {vdd}
Vbbr     vddbbr   0        {vdd}
Var      vddar    0        {vdd}

Vrfr     rfsr     0        sin(0 {tone} 2.45e9)
Rrfr     rfsr     rfinr    50
Vlopr    lopsr    0        pulse(0 {vdd} 0 {tedge_lo} {tedge_lo} {tlo/2-tedge_lo} {tlo})
Rlopr    lopsr    lopr     50
Vlonr    lonsr    0        pulse({vdd} 0 0 {tedge_lo} {tedge_lo} {tlo/2-tedge_lo} {tlo})
Rlonr    lonsr    lonr     50
Vctlr    ens      0        {vdd}
Renr     ens      enr      50
Rprer    0        prer     50
Rclampr  0        clampr   50
Rpdr     0        pdr      50
Vgt0r    gt0sr    0        0
Rgt0r    gt0sr    gt0r     50
Vgt1r    gt1sr    0        {vdd}
Rgt1r    gt1sr    gt1r     50

Xref     rfinr lopr lonr pdr gt0r gt1r enr prer clampr ifpr ifnr
+        vddlnar vddmxr vddlor vddbbr vddar 0                     pf_analog
Rloadr   ifpr     ifnr     2k
Cloadpr  ifpr     0        1p
Cloadnr  ifnr     0        1p

.control
save @vlnar[i] @vmxr[i] ifpr ifnr
tran 10p 220n
rusage time tranpoints traniter
linearize
let r_lna = -@vlnar[i]
let r_mx  = -@vmxr[i]
set wr_singlescale
set wr_vecnames
wrdata receive_ref.txt r_lna r_mx ifpr ifnr
.endc
.end
