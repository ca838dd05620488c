* Potash-Front pdcurrent bench: power-down supply current, clocks parked
* ----------------------------------------------------------------------------
* pdcurrent.sp   Power-down current, REF and LO parked at three levels
* ----------------------------------------------------------------------------
.include $ROOT/cells/pf_coils.spice
.include $ROOT/cells/pf_analog.spice
.include $ROOT/cells/pf_top.spice
.include $ROOT/build/pf_seq_cells.spice

* one copy a parking level: VSS, VDD/2 and VDD
.subckt parked SUP LEVEL
Rrf      rfin     0        50
Rref     LEVEL    ref      50
Rlop     LEVEL    lop      50
Rlon     LEVEL    lon      50
Rpd      SUP      pd       50
Rgt0     0        gt0      50
Rgt1     SUP      gt1      50
Xdut     rfin lop lon ref pd gt0 gt1 ifp ifn rdy SUP SUP SUP SUP SUP 0 pf_top
Rload    ifp      ifn      2k
Cloadp   ifp      0        1p
Cloadn   ifn      0        1p
.ends parked

Vlow     suplow   0        {vdd}
Vmid     supmid   0        {vdd}
Vhigh    suphigh  0        {vdd}
Vlevmid  levmid   0        {vdd/2}
Vlevhigh levhigh  0        {vdd}
Xlow     suplow   0        parked
Xmid     supmid   levmid   parked
Xhigh    suphigh  levhigh  parked

.control
* a failed operating point becomes a transient one, so read the current late
tran 1n 400n
let ilow = -i(vlow)
let imid = -i(vmid)
let ihigh = -i(vhigh)
meas tran idd_vss avg ilow from=300n to=400n
meas tran idd_mid avg imid from=300n to=400n
meas tran idd_vdd avg ihigh from=300n to=400n
let idd_vss_ua = 1e6*idd_vss
let idd_mid_ua = 1e6*idd_mid
let idd_vdd_ua = 1e6*idd_vdd

* worst of the three levels
let idd_ua = idd_vss_ua
if idd_mid_ua > idd_ua
  let idd_ua = idd_mid_ua
end
if idd_vdd_ua > idd_ua
  let idd_ua = idd_vdd_ua
end
echo "idd_vss_ua = $&idd_vss_ua"
echo "idd_mid_ua = $&idd_mid_ua"
echo "idd_vdd_ua = $&idd_vdd_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
