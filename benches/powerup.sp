* Potash-Front powerup bench: supply ramps with PD high and REF stopped
* ----------------------------------------------------------------------------
* powerup.sp   Supply ramp with PD high, outputs held off
* ----------------------------------------------------------------------------
.include $ROOT/cells/pf_coils.spice
.include $ROOT/cells/pf_analog.spice
.include $ROOT/cells/pf_top.spice
.include $ROOT/build/pf_seq_cells.spice

.param tfast = 100n
.param tslow = 2u

* one copy a ramp; PD follows the supply, REF and LO stay at VSS
.subckt ramped SUP
Rrf      rfin     0        50
Rref     0        ref      50
Rlop     0        lop      50
Rlon     0        lon      50
Rpd      SUP      pd       50
Rgt0     0        gt0      50
Rgt1     SUP      gt1      50
Xdut     rfin lop lon ref pd gt0 gt1 ifp ifn rdy SUP SUP SUP SUP SUP 0 pf_top
Rload    ifp      ifn      2k
Cloadp   ifp      0        1p
Cloadn   ifn      0        1p
.ends ramped

Vfast    supfast  0        pwl(0 0 {tfast} {vdd})
Vslow    supslow  0        pwl(0 0 {tslow} {vdd})
Xfast    supfast  ramped
Xslow    supslow  ramped

.control
tran 5n 2.4u
let vfinal = v(supslow)[length(v(supslow)) - 1]

* From 0.6 V of supply, about half, to the end of the record. Control-mode
* meas cannot read a parameter, so 2u below is tslow written out.
meas tran tfast_half when v(supfast)=0.6 rise=1
meas tran tslow_half when v(supslow)=0.6 rise=1
meas tran rdy_fast max v(xfast.rdy) from=tfast_half to=2.4u
meas tran rdy_slow max v(xslow.rdy) from=tslow_half to=2.4u
meas tran en_fast max v(xfast.xdut.en) from=tfast_half to=2.4u
meas tran en_slow max v(xslow.xdut.en) from=tslow_half to=2.4u
meas tran clamp_fast min v(xfast.xdut.clamp) from=2u to=2.4u
meas tran clamp_slow min v(xslow.xdut.clamp) from=2u to=2.4u

* a wrong output is RDY or bias_en above a tenth of the supply, or the
* clamp released below nine tenths of it once the supply is up
let wrong_outputs = 0
if rdy_fast > 0.1*vfinal
  let wrong_outputs = wrong_outputs + 1
end
if rdy_slow > 0.1*vfinal
  let wrong_outputs = wrong_outputs + 1
end
if en_fast > 0.1*vfinal
  let wrong_outputs = wrong_outputs + 1
end
if en_slow > 0.1*vfinal
  let wrong_outputs = wrong_outputs + 1
end
if clamp_fast < 0.9*vfinal
  let wrong_outputs = wrong_outputs + 1
end
if clamp_slow < 0.9*vfinal
  let wrong_outputs = wrong_outputs + 1
end

let islow = -i(vslow)
let ifast = -i(vfast)
meas tran idd_slow avg islow from=2.2u to=2.4u
meas tran idd_fast avg ifast from=2.2u to=2.4u
let idd_ua = 1e6*idd_slow
if idd_fast > idd_slow
  let idd_ua = 1e6*idd_fast
end
echo "wrong_outputs = $&wrong_outputs"
echo "idd_ua = $&idd_ua"
.endc
.end
