.. ---------------------------------------------------------------------------
.. failures.rst   Design failures met and how each was fixed
.. ---------------------------------------------------------------------------

============================
Potash-Front design failures
============================

Each entry gives what failed, its cause and the fix. Entries are grouped by
block, in the order they were met. The figures come from `signoff sim` runs
of the bench named, on the schematic netlists, made between commits 3b9b630
and 620c6ff. Those in sections 3 and 4 come from the block benches
bias_start, lobuf and bbsf in scratch configurations that list only their own
cell, some of them at ff with 85 C. Sections 1.4 to 1.7, 3.5 and 6.3 come
from runs on the working tree after commit 85d1edf, on the finger-split
schematic and then on the extracted core, as each entry says. Sections
1.9, 3.6 to 3.9, 4.4 to 4.6, 6.6, 7.5 and 8 come from `signoff sim` runs on
the working tree between commits 9b58cc1 and c23984f, each on the netlist
it names.

1. LNA and mixer core
=====================

1.1 LNA gate at 0 V
-------------------
The first core bench showed M1's gate at 30 mV and 1 mA of supply current.
The bias diode had been drawn on an inner net instead of the IB_LNA port, so
no current reached it. The diode, gate resistor and precharge switch now sit
on IB_LNA.

1.2 DC block too slow to precharge
----------------------------------
With a 10 pF DC block and a 30 uA bias diode, the 100 ns precharge cannot
bring M1's gate within 1 % of its final value. The diode's current alone
needs about 60 ns to move the charge, and the diode's 3 kohm in series with
the block gives a 40 ns time constant. This was found by hand calculation
before the wake-up was simulated. The block was cut to 2 pF, which the gate
resonance absorbs, and the LNA mirror was raised to 100 uA at 1:30.

1.3 Tight headroom at ss_hot
----------------------------
The lna bench at ss_hot reads 0.852 V on the IF node against the 0.85 V
limit and 46 mV across the switches against 50 mV. The constant-gm bias
raises the transconductor current at hot, where gm/ID falls. Both rows are
met, but with little margin, and the load or the transconductor ratio will
need trimming when the corners are closed. Section 1.4 gives the fix.

1.4 IF node short at the hot low-supply crossing
------------------------------------------------
At ff, 1.14 V and 85 C with bcs resistors, which no corner of the
specification reaches, the lna bench read 0.816 V on the IF node and 57 mV
across the switches. The constant-gm bias gives the most current there,
because I RL grows as 1/(beta R). The transconductor current was cut by about
a fifth and the loads went from 630 to 590 ohm, and each switch half was
widened from 8 to 12 um. The same crossing now reads 0.879 V and 29 mV (rows
headroom_if_hot_low and headroom_switch_hot_low), at a cost of about 1.5 dB
of conversion gain (receive at tt, 21.27 dB against 22.78 dB).

1.5 Input match moved by the RF model
-------------------------------------
With the kit's RF model on M1, written as ten fingers of 20 um, the lna bench
read S11 of -9.5, -10.2, -11.2 and -8.9 dB at tt, ss_hot, ss_cold and ff_cold,
and -8.4 dB at the hot low-supply crossing. The RF model adds gate-drain and
gate-source charge that the default model lacks. A sweep of the gate coil and
of Cgs on copies of the lna deck put the match at Lg = 11.75 nH and Cgs of
10.5 um a side, which reads -13.3 to -15.1 dB over the same five cases. The
noise figure at ss_hot stayed at 2.50 dB.

1.6 Mixer replica with narrower fingers
---------------------------------------
Splitting the transconductors into few long fingers left the centre-tap
replica at 5 um against fingers of 25 um, so the mixer current would move
with the width-dependent threshold. The replica is now one finger of the
transconductors' 12.5 um at a ratio of 1 to 6, fed by two units of the bias
mirror. A first try with 25 um fingers needed four units, whose gate load
slowed the bias settling to 105.9 ns at ss_hot against 100 ns. With two
units it reads 89.3 ns.

1.7 Match shifted by the extraction
-----------------------------------
The first extraction of the drawn core read S11 of -14.9, -13.4, -12.6 and
-15.6 dB at tt, ss_hot, ss_cold and ff_cold with Cgs of 10.5 um a side. The
gate wiring adds capacitance from the gate to the source and to ground, which
lowers the real part of the input. A sweep of Cgs on copies of the extracted
lna decks centred the match at 9.75 um, and the layout script and the
schematic were changed to it. The extraction then read -16.6, -15.9, -15.1
and -15.8 dB, and -15.1 dB at ff with 1.14 V and 85 C.

When M1 went to five fingers of 40 um (section 6.3) the extraction read
-14.1, -14.5, -14.3 and -12.7 dB, and -12.5 dB at the crossing. A sweep of
the gate coil and Cgs on the extracted decks showed that a smaller coil with
a larger Cgs widens the match, and put it at Lg = 10 nH and Cgs of 13 um a
side. The extraction now reads -18.3, -16.2, -15.3 and -16.1 dB, and -15.8 dB
at the crossing, with a noise figure of 2.57 dB at ss_hot.

1.8 LNA current above its budget
--------------------------------
The LNA current at tt rose from 3.4 mA on the first schematic to 4.1 mA with
M1 as ten fingers of 20 um and 4.8 mA with five of 40 um (receive runs,
final_lna), against 3.0 mA in the power budget. The 1:30 mirror's diode is
one finger of 6.6 um, and narrow and wide fingers differ in threshold, so the
ratio follows M1's finger width. Every row holds with the higher current, and
active power at tt is 9.03 mW against 12 mW (CI run of commit 473ca61). The
mirror was first left as it was. Section 1.9 gives the fix.

1.9 LNA mirror with M1's finger geometry
----------------------------------------
The diode is now one 40 um finger of M1's geometry, so the ratio is five by
finger count and needs about 600 uA. Taken from PG as 30 more PMOS units,
that current would have tripled PG's gate load and slowed the start-up past
its 100 ns row. It comes from a second mirror on NG instead (XMLN, XMLD,
XMLNA in pf_bias). Both mirrors read about 8 % high against their diodes, so
the first cut of 5 x 6 units gave 3.29 mA at tt, and 4 x 7 units give
3.13 mA (lna bench, i_lna_ma). The LNA current follows the constant-gm
reference with the corner, 2.0 mA at ss_cold and 3.7 mA at ff_cold.

2. Coils
========

2.1 Balun secondary Q of 13.6
-----------------------------
Each secondary half was given Q 8 on its own inductance. The halves couple
with k = 0.7, so the whole secondary has 3.4 times the half inductance with
only twice its resistance, and read Q 13.6. Each half's resistance now
includes its mutual share, and the coils bench reads Q 8.0.

3. Bias
=======

3.1 Start-up overshoot
----------------------
The first start-up gave 44 % overshoot. Its pull-up was gated from NG, so
NG's rise coupled the start node up and held the kick on. The pull-up now
mirrors a small share of the reference from PG, and the kick device was cut
to 0.15/2 um. A 54 fF coupling cap later gave 6.7 to 7.9 % overshoot at the
cold corners, because the sense device discharged the start node too slowly.
The cap was cut to 24 fF and the sense device widened.

3.2 Start-up branch above 1 %
-----------------------------
The NG-gated pull-up carried 1.9 % of the reference at ff_cold. The
PG-mirrored pull-up carries 0.26 to 0.45 %. Because it cannot restart from
zero current, the start node is preset high in power-down and held high by a
24 fF cap from VDDA during a supply ramp.

3.3 Sense device stuck in subthreshold
--------------------------------------
A short 1/0.13 um sense device has the higher threshold and stayed
subthreshold with NG at 0.40 V, so the start node decayed over 60 ns and
the reference overshot by 23 %. A 3/1 um device, which has the low
threshold, switches cleanly.

3.4 Power-down leakage near its budget
--------------------------------------
Long lv NMOS devices have a low threshold, and the core device leaked
0.22 uA at ff and 85 C with PG at VDDA, against 0.3 uA for the block. A
short switch now opens the rppd foot in power-down, and the start-up
devices share a switched foot. The block reads 0.010 uA.

3.5 Start-up ratio wrong under mismatch
---------------------------------------
A first 30-sample run of bias_start at tt read ratios from 0.914 to 0.9998,
with 6 samples under 0.97. Every low value came from the ramped copies, whose
currents were divided by the operating point of the enable copy. Under
mismatch the three copies draw different devices, so the ratio showed their
mismatch and no start-up fault. Each copy now has its own operating point,
from the ramp sources' dc values with .nodeset at the running state, and the
30 samples read 0.99965 to 0.99984.

3.6 Output overshoot hidden by the probe
----------------------------------------
To start faster, the kick device was widened, and it sank PG into VSS. It
pulled PG below its final value before NG followed, so IB_BB overshot by up
to 40 % at ff_cold while XM2's current, the bench's old probe, showed under
0.1 %. The kick now runs from PG into NG through the switch XMKSW, and the
bench reads the reference at the IB_BB port.

3.7 Kick capacitor size
-----------------------
XCKICK sets when the kick ends. At 4.5 um a side the outputs overshot 3.3 %
at ff_cold, and at 5 um 11 %. It was cut to 3 um, which held with 4 fF more
on START and 20 fF more on PG and NG. With the PG units as single 4/0.5 um
fingers, the reference settles in 17 to 32 ns after bias_en at the four
corners on the extraction, against 42 to 79 ns before.

3.8 Device probes lost in the extraction
----------------------------------------
The extraction renames every device (X0, X1 and so on) and lowers the case of
inner nets, so the bias bench's probes of XM2, XMKICK and XMPULLUP by name
gave no value, and the run failed. The bench now reads a third of the IB_BB
port current for the reference, and copies of XMKICK and XMPULLUP in the
bench, held at the labelled nets PG, START and KICK, for the start-up
branch. Both read the same on the schematic and the extraction, to four
digits for the reference and 0.0002 % of it for the branch.

3.9 First bias layout
---------------------
The first drawing failed DRC with Metal2, Metal3 and Via2 spacing where
risers met, and LVS because the kick capacitor's bottom plate was reached
from Metal3 rather than through a full stack to Metal5. The PMOS output row
also lay more than 20 um from a well tap (LU.a). The script now stops when
two risers would clash, the PMOS drop on Metal4, the plate has its full
stack, and a second ntap1 serves the row.

4. LO buffer and followers
==========================

4.1 LO duty cycle at 61 %
-------------------------
The first chain sized every stage to speed the output's rising edge, and the
three tilts added up to 61 % duty and 45 ps of overlap. The stages were
balanced and the NOR's LO-input device set to 2 um, which gives 50.8 %.

4.2 Sink VDSAT above 0.12 V
---------------------------
The headroom table asks for sink VDSAT at most 0.12 V. In weak and moderate
inversion the model's VDSAT floors near 4.5 to 5 kT/q, and even 240/0.5 um
sinks read 124 mV at tt and 144 mV at ss_hot. The sinks are 120/0.26 um and
keep at least 179 mV between VDS and VDSAT at every corner. The output
common mode, which the row holds, stays at least 0.29 V.

4.3 Sink current drifts with the corner
---------------------------------------
The follower sinks carry 0.50 mA at ss_cold and 0.71 mA at ff and 85 C
against 0.60 mA. The mirror diode sits at a higher VDS than the sinks, and
DIBL turns the difference into a ratio error. There is no headroom for a
cascode, and gain and common mode hold at every corner, so it stays.

4.4 Sink ratio error grows with finger width
-------------------------------------------
Redrawn with one diode finger to five sink fingers of the same size, and
60 uA into the diode, the sinks carry about 9 % more than five times their
input at tt, 0.657 mA for both sides against 0.6 mA. The diode's drain sits
near 0.31 V against the outputs' 0.39 V, and the error grows with the finger
width: 16 % with 60 um fingers, while VDSAT falls only from 127 to 121 mV.
Fingers of 30 um were kept as the compromise, because there is no headroom
for a cascode. This extends section 4.3.

4.5 Sink VDSAT probe lost in the extraction
-------------------------------------------
The bbsf bench read the sinks' VDSAT by device name, which the extraction
renames, so the measure failed and voided the run with its gain row. The
bench now holds a copy of one sink finger at the sinks' gate and drain
voltages, and reads the same figure on both netlists (127.11 mV at tt,
143.46 mV at ss_hot).

4.6 Driver NMOS as one finger
-----------------------------
Drawn as one 10 um finger, the LO driver's NMOS kept its whole drain as an
outer diffusion, 3.4 um2 against 1.9 um2. On the schematic this slowed the
SWP rise by 2 ps and added 3 % current at tt. Two 5 um fingers share the
drain and give the original edges back.

5. Sequencer and co-simulation
==============================

5.1 Input levels lost at time zero
----------------------------------
With PD high from the start, the Icarus shim never passed PD or REFG to the
logic, so PRE, CLAMP and RDY stayed unknown and CLAMP sat low through
power-down. The shim drops levels it receives at time zero. The wrapper now
inverts each input for the first 20 ps, so its level arrives as a change.

5.2 Time reversal in the Icarus shim
------------------------------------
With a 10 ps output delay, and again with reltol = 1e-4 in the receive
bench, ngspice stopped with a time reversal in the Icarus shim. No root
cause was found. The output delay is 1 ps and the receive bench runs at
reltol = 1e-3.

5.3 RDY high during a fast supply ramp
--------------------------------------
The powerup bench at ss_cold, with the supply ramped in 100 ns and PD
following it, saw RDY reach 0.42 V while the supply was at 0.67 V. At that
supply the flip-flops' asynchronous reset cannot yet hold their state. Every
output is now also gated by PD itself (RDY, bias_en and pre ANDed with its
inverse, clamp ORed with it), and RDY stays below 0.3 mV on both ramps at
every corner.

5.4 Start-up kick lost at 1 ns precision
----------------------------------------
After the sequencer image moved to 1 ns precision, the whole-circuit run
never raised PRE or RDY, and the LNA current crept up over 400 ns without
its precharge. The 20 ps start-up kick now fell inside the first Verilog
tick, so the shim dropped it again and the counter was never reset. The kick
lasts 2 ns, and the wrapper's own deck shows PRE for 100 ns from s and RDY
403 and 449 ns after PD at tt and ss_cold.

5.5 Co-simulation deadlock on the first step
--------------------------------------------
In a CI run of commit 7e93fd2, one of the eight receive runs (tt,
pd_to_ref_ns = 2) stopped on its first transient step after the operating
point and used no CPU for 25 minutes. gdb showed ngspice's main thread in
cr_yield_to_sim and the shim's run_vvp thread each waiting on a condition,
a lost wake-up in the Icarus shim of d_cosim. The other seven runs, and
about 30 receive runs before it, went through. No root cause in the project
was found, and the shim is part of ngspice. benches/receive.sh now stops a
run whose CPU time does not move over three polls 20 s apart and starts it
again, three tries at most, and says so on its error output.

6. Benches
==========

6.1 Receive run too slow
------------------------
A first receive run had not finished after 8 minutes. ngspice reduces trtol
to 1 across the whole circuit once an XSPICE device is present, the 10 ps
print step also capped the time step, and reltol was 1e-4. The bench now
sets xtrtol to 7, leaves the time step free and uses reltol = 1e-3. The
wake-up and reference copies still take several minutes for 750 ns, because
each of about 190 PSP devices is evaluated at about 5,000 points for every
40 ns. Section 6.3 gives the later changes.

6.2 Measures that failed silently
---------------------------------
Several bench measures first gave no value: `setplot previous` after a
single-frequency noise run selected the wrong plot, control-mode `meas`
does not accept `par()`, and a measure window named a parameter. Each one
voided its run rather than passing, and each was rewritten with plain
vectors.

6.3 Receive and offset runs too slow on the extracted core
----------------------------------------------------------
With the core extracted, one finger a device and the RF model on ten fingers
of M1, one receive run at tt took 777 CPU s (634 s for the wake-up, 143 s for
the settled reference), against 485 s on the finger-split schematic. A whole
run of signoff/potash_front.toml took 7,856 CPU s, above the 7,200 s that the
project allows for the whole signoff run of CI. The cost was cut in three
steps. The settled reference became a 250 ns run of its own beside the wake
record, instead of a second copy over the whole record. The records were cut
to what the rows need (PD at 10 ns, the wake-up record 660 ns after PD, the
reference 220 ns, the offset runs 24 ns). M1 went from ten fingers of 20 um to
five of 40 um, because the RF model adds internal nodes to every finger, and
a 150 ns part of the wake-up run took 174, 155 and 138 CPU s with ten RF
fingers, five RF fingers and ten default fingers.

6.4 Sequencer image not found from a clone with capitals in its path
--------------------------------------------------------------------
Once the receive bench assembled its own decks, a CI run in a clone under
/tmp/ci.PO4O logged that /tmp/ci.po4o/main/build/pf_seq.vvp could not be
opened, and d_cosim ran with no inputs or outputs. ngspice lowercases the
strings of a .model line. benches/receive.sh now links the image into the
run folder and names it there without a path.


6.5 Step controls tried on the receive runs
-------------------------------------------
To bring the CPU sum of CI back under its budget once the model bench was
added, the settled reference run at tt was repeated by hand (the deck that
``signoff sim`` assembled from commit 5c53c54, on the extracted core) with the
truncation tolerance raised from 7 to 15 and to 30, and with trapezoidal
integration in place of Gear. It took 29,011 time points with the deck's own
settings, 27,933 with trtol at 15 or 30 and 27,933 with trapezoidal
integration, and between 101 and 117 CPU s in each case. The step is held by
the LO edges and not by the truncation error, so none of these settings was
kept.

6.6 CPU of the extracted blocks
-------------------------------
The wake-up record was cut from 670 ns to 410 ns after PD at the latest REF
phase (RDY at s + 150 ns, the gain over one IF period, each phase stopping
one IF period after its own RDY). One receive run at tt and PD 48 ns before
REF, with pf_core the only extraction, then took 567 CPU s (commit 0475cc4
with RDY still at s + 200 ns, eight other receive runs on the machine),
against 701 CPU s in the CI run of 8530513. With the LO buffer, followers and
bias extracted as well, the settled reference at tt took 205 to 246 s of
ngspice analysis against 119 s with pf_core alone, at the same 28,000 time
points, because every extracted finger is a device that is evaluated at
every step. A 60 ns cut of the same reference took 51.1 s with the four
blocks extracted, and 41.5 s, 46.4 s and 49.4 s with pf_bias, pf_lobuf or
pf_bbsf as schematic. The new blocks were drawn with few wide fingers (32,
22 and 40 extracted devices) and the LO buffer bench runs at a 2 ps step,
but the whole CI run still exceeds its CPU budget (README, section 5).

6.7 Receive runs at a 20 ps print step
--------------------------------------
Both receive decks take their largest step from the 10 ps print step of
their transient. With 20 ps in both, one receive run at tt and PD 48 ns
before REF (commit 9066a0d, two runs side by side on the machine) took
351 CPU s against 302 s at 10 ps, and its conversion gain read 20.06 dB
against 20.27 dB. The step is set by the LO edges, as in 6.5, and the
coarser print grid only moved the gain, so 10 ps was kept.

6.8 Both REF phases at every corner
-----------------------------------
The binding wake and gain figures sit at the later REF phase at every
corner but tt, so the earlier phase at ss_hot, ss_cold and ff_cold (about
1,500 CPU s of a CI run) could leave CI for a make target. The
specification's locked rows conversion_gain, wake_settle, rdy_after_settle
and rdy_by each name both phases at every corner, so signoff runs them all,
and the cut was not made.

7. Model bench
==============

7.1 Comparison run at the header's tolerance
--------------------------------------------
The first model bench ran its chain and mixer runs at the reltol of 1e-4 that
signoff's header sets for every deck. The figures below come from hand runs
of benches/model.py at tt on the working tree after commit 5c53c54, with the
header and extracted netlist of a ``signoff sim`` of that commit. The 130 ns
chain run took 31,303 time points, and the whole bench 284 CPU s at tt. With
the receive bench's reltol of 1e-3, the chain run took 17,151 points and
71 CPU s, and the chain's conversion gain read 21.46 dB, as in the receive
bench, against 21.58 dB at 1e-4. The model's own gain moved from 21.63 to
21.65 dB. A read of the same record over windows starting at 5, 15 and 20 ns
showed the LO start gone by 20 ns, so the chain run was cut to 120 ns.

7.2 Block files written into the project's root
-----------------------------------------------
signoff starts a command bench in the project's root. The first model bench
wrote its decks, logs and records there, where the runs of the four corners
would have overwritten each other's files. This was seen when the datasheet
plot script looked for the records in the run folder and found none. The
bench now changes into $SIGNOFF_DIR before it writes anything, and fails if
that is not set.

7.3 S-parameters and operating-point values in ngspice control
--------------------------------------------------------------
ngspice's wrs2p stopped with "No Rbase vector given" after an sp analysis
with port sources, so the block run writes the real and imaginary parts of
each S-parameter with wrdata and the model builds the scikit-rf network
itself. Vectors made in the operating-point plot cannot be read once an AC
or noise plot is current, so the gate and IF operating points that set the
DC sweeps are kept as control variables.

7.4 Model IIP3 above the transistors
------------------------------------
The two-tone transistor run at tt (``make twotone`` on eaf3519, -45 dBm a
tone) gave an IIP3 of -17.68 dBm, where the model gives -14.46 dBm, so the
model is 3.2 dB optimistic. Two causes were ruled out on the model's own DC
sweeps at tt. The mixer's third-order term moved the mixer IIP3 by under
0.1 dB for fit ranges from 20 mV to 0.2 V and fit orders from 3 to 7. The LNA
term is expansive where the mixer term is compressive, so the coherent sum of
the cascade is already the larger of the two ways to add them. The cause was
not found. The model's static terms leave out the reactive and switching
nonlinearities of the running mixer, which are the likely place to look. The
transistors meet the iip3 row at tt with 2.3 dB to spare, and were not run at
the other corners. Section 7.5 gives the cause and the fix.

7.5 Running mixer against its static transfer
---------------------------------------------
With the LNA at 3.1 mA, the chain's two-tone run at tt read -15.89 dBm and
the model -13.21 dBm (working tree after commit 1ff9452, with the LO buffer,
followers and bias still schematics). The same run read at the mixer gates gave the LNA alone
-1.66 and -2.13 dBm on its two sides, against the model's -0.08 dBm. The
running mixer alone, driven by two tone currents into the LNA's drain node,
gave 470 and 483 mV at the gates, against 699 mV from the static transfer
with one LO phase on. The mixer sets about 95 % of the cascade, so it held
the error. Its products rose against the tones by 18.8 dB for 9.5 dB of
input, where a cubic term gives 19.1 dB, and read the same with tones 20 MHz
apart as 5 MHz apart, so the beat frequency does not matter. Its single-tone compression, though, was
only 0.04 % at 48 mV and 0.5 % at 96 mV at the gates, where a memoryless
cubic with the same products compresses by 1 % and 4 %. A static sweep or a
stepped-level run therefore cannot give the intercept. The model bench's
mixer run now drives two tones at LO + 80 and LO + 120 MHz into the drain
node and takes the low side, whose product falls at 40 MHz. Referred to the
IF currents, that run gives 498 mV at tt, and the model's cascade -15.98 dBm
against the transistors' -15.89 dBm. The high side, whose product lies at
160 MHz far down the IF node's roll-off, reads 446 mV and is printed for
comparison only. In ``make twotone`` on ebb679f the model's cascade is
within 0.06 dB of the transistors at tt and 0.42 dB at ss_hot
(doc/twotone.rst). The LNA's term is the subject of 7.6.

7.6 LNA term against the LNA alone
----------------------------------
The model's LNA IIP3 from M1's static odd-order terms read 3.7 dB above the
LNA alone at tt and 6.1 dB at ss_hot. Most of that gap was in the
transistor figure. At -45 dBm a tone the chain run's products at the gates
lay in the floor that gear integration at 10 ps leaves on the resonant
match and tank, and at -30 dBm gear at 10 ps read 4.0 dBm with the LO
parked against 5.66 dBm at 2.5 ps, where 2.5 ps and 1.25 ps agree within
0.01 dB. The static term itself is pessimistic, because the source coil
feeds M1's drain-current products back to the gate at RF. With the LO
running, the mixer's own products reach the gates through its switched
sources and lower the RFIN-to-gates figure by about 1.5 dB, and those are
counted with the mixer. The model bench now takes the LNA's term from a
short two-tone run of the chain with the LO parked (benches/model_lna.sp,
trapezoidal at 10 ps, which matches gear at 2.5 ps there), refused when its
products stand less than 10 dB over the fifth-order ones. ``make twotone``
checks it against a gear 2.5 ps run of the LNA (benches/twotone_lna.sp):
the parked LNA agrees within 0.5 dB at tt and ss_hot, and with the LO
running the model reads 0.95 and 1.14 dB high (signoff/pending). With the
LO running, trapezoidal integration at 10 ps rings and gear at 10 ps reads
-3.7 dBm, so only gear at 2.5 ps or finer is clean there.

8. Layout
=========

8.1 pSD space between PMOS
--------------------------
Each pmos PCell draws its own pSD 0.18 um past its Activ, so PMOS placed 0.4
to 0.45 um apart in the LO buffer left pSD gaps of 0.07 to 0.24 um against
the 0.31 um of rule pSD.b (six errors). One pSD rectangle now covers the
whole PMOS row, so the implants merge.

8.2 Metal2 notch at short drain joins
-------------------------------------
A 0.38 um drain landing joined by a 0.3 um wire to a via landing 0.16 um
away left a 0.04 um step on each side, which the deck reads as a notch under
rule M2.b (eight errors). Those short joins are now 0.38 um wide, like the
landings.

8.3 Two layout scripts racing in the temporary folder
-----------------------------------------------------
The CI run of 5abb90d failed its deq_left_out fault: the fault's build of
pf_core.gds and the kick_cap_to_ground build of pf_bias.gds ran at the same
time, and the kit's PCell library, which writes each preprocessed PCell
module to a fixed name in the temporary folder and deletes it after loading,
found its file already deleted by the other script. ``signoff run --only
faults`` in a clean clone of the same commit then failed the other build,
pf_bias.gds, with FileNotFoundError on /tmp/SVaricap_code_pre.py. The same race can hit ``make -j`` over the layouts. Each
layout script now runs with a temporary folder of its own (Makefile, rule
for build/gds/%.gds).

9. PLL
======

9.1 VCO tank at 7.45 GHz
------------------------
The first varactors were about a tenth of the capacitance that a 5 nH coil
needs at 2.44 GHz (1.7 pF a side). The tank was resized for it.

9.2 VCO tuning curve too steep and moved by the corner
------------------------------------------------------
With cap_cmim at 56 % of the tank, its corner overcompensated the MOS
capacitance corner, and ff_cold sat 2 % high, while the variable part gave
a Kvco near 1 GHz/V. Fixed MOS capacitors now carry most of the constant
part, cap_cmim a third of the tank, and smaller varactors give 0.5 to
0.7 GHz/V.

9.3 VCO squarer stuck at ss_hot and ss_cold
-------------------------------------------
A first squarer stage with a series power-down PMOS tripped below the
second stage, and three stages had too little gain for the 0.12 V a side
that the tank swings at ss_hot. At ss_cold OUTP had no edges from VCTRL = 0
to 0.75 V. The squarer is now a plain self-biased first stage on a shared
power-down footer with four stages, and a tail capacitor, a wider pair and
a larger feedback resistor raised the swing to 0.18 V a side.

9.4 VCO power-down current from gate tunnelling
-----------------------------------------------
At ff, 1.26 V and 85 C the fixed MOS capacitors drew 0.69 uA through their
gates in power-down. Their source and drain are now switched to VDDV in
power-down, which gives 0.16 uA.

9.5 PFD state arbitrary in a DC sweep
-------------------------------------
ngspice's operating point fell back to gmin stepping, which ignores
nodesets, so the PFD latches settled in any state and UP sat at 0.59 V. The
cp bench holds UP and DN through switches that are closed in DC and AC and
open before the first clock edge. Chokes of 1 GH in their place stopped the
transient with 'timestep too small'.

9.6 Pump up current moved by the buffer's tail
----------------------------------------------
A buffer tail on the up source's gate dumped channel charge into it as
VCTRL swept, and the up current moved by 2.8 %. The buffer's tails now have
their own bias legs.

9.7 Pump down current not flat
------------------------------
The lv NMOS current rises about 40 % per volt of drain even at 2 um, and a
short cascode lost 2 % at VCTRL = 0.25 V. The down source has a
self-biased cascode of 2 um devices in weak inversion.

9.8 Static phase offset from driver skew
----------------------------------------
With the UP switches one inverter short of DN, the pump read 150 ps of
static phase offset at ss_hot, and a 0.5 ns DIV pulse reset DN two gates
before UP. The idle-side switch of each branch now turns one inverter ahead
of its VCTRL-side switch, and the reset also enters the set gates.

9.9 VCTRL preset too slow
-------------------------
Two long devices switched fully on had not brought 15 pF to mid-supply after
150 us at ss_cold. Two long diodes in series now settle within 60 us and
draw 0.33 uA at ff_cold.

9.10 Loop gain with an extra factor of 2 pi
-------------------------------------------
The first loop model wrote the open loop as Icp Kvco Z 2 pi / (s N) with
Kvco in Hz/V, which double-counts the 2 pi of the phase detector and the
VCO. Its crossover came out 2.6 times the 1 MHz of the plan's worked
example (R2 = 55 kohm at 20 uA and 0.7 GHz/V). The closed-form test had been
derived with the same factor, so it passed. Both now write
G = (Icp / 2 pi) Z (2 pi Kvco / s) / N. The acquisition in time does not
use the open loop, and its first-order test passed before and after.

9.11 Pump current backwards at the rails
----------------------------------------
The loop model refused the pump's DC sweep, because each source leaks about
0.5 nA backwards at the far rail. It now refuses only a table that runs the
wrong way over most of its range.

9.12 Closed-loop run held in power-down at a 3 ps step
------------------------------------------------------
The first closed-loop deck held PLLPD high for 300 ns with a 3 ps maximum
step, and 400 ns of run had not finished after 12 CPU minutes, because each
step costs about 20 ms with every PLL device on transistors. The operating
point already holds VCTRL at the pump's preset, so PLLPD now falls at 20 ns,
and the run uses a 10 ps maximum step with reltol 1e-3. It still costs about
2 CPU s a simulated ns, mostly in the divider's edges.

9.13 Divider cell stopped by a weak clock gate
----------------------------------------------
The first clock gate of the 2/3 cell held its clock high only 38 % of the
period, q reached only 0.89 V, and cell 1 stopped after one toggle at 3 GHz
at ss_cold. The clock gate and the flip-flop stages were widened.

9.14 Divider end-of-cycle race
------------------------------
The end-of-cycle flip-flop's first stage reached only 0.8 V before the clock
edge, and the pull-down that CKOUT drives cut its precharged node off during
evaluation. The chain lost swallows at 3.4 GHz at ss_cold. A 2 um pull-up
stack and a stronger precharged stage fixed it.

9.15 Divider miscount from coupling onto q
------------------------------------------
q floats while the clock is low, and the next cell's clock gate hung on it.
That gate's slow swing coupled q up to 0.4 V, the next cell saw a half-swing
clock, and the chain counted 124 for 122 near 3.2 to 3.4 GHz at ss_cold.
q now drives only its own gate and a static CKOUT inverter, and each cell
has its own input inverter. The first miscount is now at 3.8 GHz for CH = 2
and 3.5 GHz for CH = 3 at ss_cold, with an ideal source.

9.16 Divider bench over its CPU share
-------------------------------------
With a 3 ps step at the project's reltol of 1e-4, the divider bench took
180 to 240 CPU s a corner, because each of its 254 devices costs about 9 us
an iteration over 71 ns. A 5 ps step with reltol 1e-3 in the bench's own
run counts the same at every corner in 105 s a corner, and reads the VCO
0.14 % lower.

9.17 Lock of the closed-loop run misjudged
------------------------------------------
The first judgement of ``make pll_lock`` on 7377d37 read the loop as
unlocked with a 50.26 ns phase error, because the record's last divider edge
fell after its last REF edge and was paired with the REF edge a period
earlier. Divider edges outside the REF record are now left out. The same run
had echoed its edge times to six digits, 10 ps at 3 us, which is 200 ppm of
one 50 ns period against the 100 ppm band, so the frequency of the lock
criterion is now taken over five divider periods, and the deck prints its
edges with twelve digits. The run's own logs were judged again, and it
locks 2.86 us after PLLPD falls.

9.18 Slow varactor bias from a plain divider
--------------------------------------------
The AC-coupled varactors first took their gate bias from a 240 kohm
divider, which left a 300 to 400 ns tail after each VTUNE step and after the
wake, close to the loop's own time constants. A PMOS follower now drives
VBIAS and the gates return to it through 2.4 kohm, which settles in about
15 ns.

9.19 Tank swing lost at a band change
-------------------------------------
A bank switch that closed started from its mid-supply bias with only about
0.6 V of gate drive. At ss_cold the tank lost 40 % of its swing and OUTP
stopped for 5 ns. Each bank node now has a small pull-down, gated with its
switch.

9.20 Squarer overshoot on thin oxide
------------------------------------
The third squarer stage at 2.5/1.25 um drove its output 60 mV past the
rails, which put 1.323 V on the last stage's gate oxide at ff_cold. The
second and third stages were shrunk to a fan-out of five, which gives
1.302 V and saves about 75 uA.

9.21 Kvco low at ff_cold
------------------------
The steep part of the varactors' curve sat below VDD/2 at ff_cold, so Kvco
at 2.44 GHz was 0.35 GHz/V. The varactors' bias point VSET was raised from
0.33 to 0.36 V, which gives 0.57 GHz/V.

9.22 VCO staircase read against lagging gates
---------------------------------------------
The AC-coupled gates follow a VTUNE step in about 15 ns, so a staircase of
7 ns steps read each point up to 16 MHz toward the previous level, and the
loop model's staircase, started 1 ns after PD, read 67 MHz low at 0.6 V.
The vco bench refers each point to the gates' own offset, and the model's
staircase and band runs start 60 ns after PD and read each point over the
last 5 to 6 ns of 20 to 22 ns.

9.23 Filter fit with the VCO on its output
------------------------------------------
With the VCO's control node on the filter's output, the five-element fit
missed the AC run by 32 %, because the filter's own R3 and C3 and the VCO's
series resistor and bypass made a fourth-order network. R3 and C3 were
taken out, so the VCO's 2 kohm and its control node are the third pole.
The varactors' channel resistance still shows near 100 MHz, where the fit
misses by 5 to 13 %, so the fit is made and judged up to 10 MHz, ten times
the crossover, and the whole-range miss is printed (filter_fit_wide_pct).

9.24 Lock time over 10 us after the search
------------------------------------------
With a 50-period count and the pass level one edge below the ideal count,
the search kept the slowest band within 2 to 4 % below the channel, so the
loop closed at the flat top of the varactors' curve (Kvco 0.38 GHz/V at tt)
and locked 12.3 us after PLLPD fell. The pass level is now the ideal
count, so the kept band starts at or just above the channel, and the count
window is 40 periods, which ends the search at 4.45 us. The model then
locks in 9.1 to 9.5 us at the four corners.

9.25 Sampling chains in the clock tree
--------------------------------------
The first gate of each delay chain is a clock sink, and with the chain held
as dont_touch the clock-tree builder could not reconnect it (ODB-0370). A
tap that fed both a sampler and the next gate also had two sinks. Each
sampler now has a chain of its own, and the first gates are released for
the clock tree and held again after it.

9.26 Delay gates without delay in Icarus
----------------------------------------
The kit's Verilog models carry no delays, and Icarus rejects the whole cell
file under -gspecify. Only the delay gates' models are taken from it, and
each Liberty corner's delays are annotated through SDF (potash/liberty.py).
An SDF with a 1 ps timescale left the outputs unknown, and 1 ns works.

9.27 Fine threshold long after routing
--------------------------------------
Three dlygate4sd3 gates and two clock-tree buffers put the 1 ns sample at
1.2 ns at the typical corner after routing. The third gate is now a
dlygate4sd1, which gives 0.95 to 0.99 ns.

9.28 Lock on the varactors' flat top at the ff wcs crossing
-----------------------------------------------------------
On the loop model at ff, 1.26 V, -20 C with wcs passives and CH = 3, band 0
runs 2.423 GHz at the preset, below the 2.46 GHz channel, so the search
keeps band 0 and the loop locks at VTUNE 0.72 V, where Kvco is 0.22 GHz/V
and the crossover 0.22 MHz. The model locks 12.0 us after PLLPD falls. The
VCO's rows hold there, because 2.46 GHz is still reached inside the window,
but the bank lacks reach above the channel at that corner. Shifting the
whole tank up would put 2.40 GHz on the curve's flat bottom at the bcs
crossings instead, so the bank needs wider or more steps. It stands in
signoff/pending (pll_lock_crossing).
