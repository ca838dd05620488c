* Potash-Front receive bench: wake-up from power-down and 2.45 GHz reception
* ----------------------------------------------------------------------------
* receive.sp   Whole front end from power-down, tone on
* ----------------------------------------------------------------------------

* receive.sh assembles and runs this deck after the settled copy, receive_ref.sp.
.include $ROOT/cells/pf_coils.spice
.include $ROOT/cells/pf_analog.spice
.include $ROOT/cells/pf_top.spice
.include $ROOT/cells/pf_seq_cosim.spice

* PD falls at tpd, pd_to_ref_ns before a rising REF edge. The operating
* point is the power-down state, so 10 ns in it is enough.
.param tpd      = 10n

* looser than the other benches: 1e-4 made the co-simulation report time reversal
.options reltol=1e-3
.param tlo      = {1/2.44e9}
.param tedge_lo = 30p
* 2 mV EMF is -50 dBm available from 50 ohm
.param tone     = 2m

* RDY rises pd_to_ref_ns + 200 ns after PD, and the gain and power windows
* (the last IF period) must start after it, so the run stops 112 ns later:
* 360 ns after PD at the latest phase. The post refuses a record that ends
* sooner.
.csparam tstop  = {tpd+pd_to_ref_ns*1n+312n}

* ============================================================================
* Front end from power-down
* ============================================================================
Vlna     vddlna   0        {vdd}
Vmx      vddmx    0        {vdd}
Vlo      vddlo    0        {vdd}
Vbb      vddbb    0        {vdd}
Va       vdda     0        {vdd}

Vrf      rfs      0        sin(0 {tone} 2.45e9)
Rrf      rfs      rfin     50
Vlop     lops     0        pulse(0 {vdd} 0 {tedge_lo} {tedge_lo} {tlo/2-tedge_lo} {tlo})
Rlop     lops     lop      50
Vlon     lons     0        pulse({vdd} 0 0 {tedge_lo} {tedge_lo} {tlo/2-tedge_lo} {tlo})
Rlon     lons     lon      50
Vref     refs     0        pulse(0 {vdd} {tpd+pd_to_ref_ns*1n-0.5n} 1n 1n 24n 50n)
Rref     refs     ref      50
Vpd      pds      0        pwl(0 {vdd} {tpd-0.5n} {vdd} {tpd+0.5n} 0)
Rpd      pds      pd       50
Vgt0     gt0s     0        0
Rgt0     gt0s     gt0      50
Vgt1     gt1s     0        {vdd}
Rgt1     gt1s     gt1      50

Xdut     rfin lop lon ref pd gt0 gt1 ifp ifn rdy
+        vddlna vddmx vddlo vddbb vdda 0                          pf_top
Rload    ifp      ifn      2k
Cloadp   ifp      0        1p
Cloadn   ifn      0        1p
Crdy     rdy      0        10f

.control
save @vlna[i] @vmx[i] @vlo[i] @vbb[i] @va[i] ifp ifn rdy pd
* An XSPICE device makes ngspice cut trtol to 1 for the whole circuit, which
* ran slower in a 40 ns test. Set it back to the usual 7.
set xtrtol=7

tran 10p $&tstop
rusage time tranpoints traniter
linearize
let i_lna = -@vlna[i]
let i_mx  = -@vmx[i]
let i_lo  = -@vlo[i]
let i_bb  = -@vbb[i]
let i_a   = -@va[i]
set wr_singlescale
set wr_vecnames
wrdata receive.txt i_lna i_mx i_lo i_bb i_a ifp ifn rdy pd
.endc
.end
