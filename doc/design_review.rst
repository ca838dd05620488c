.. ---------------------------------------------------------------------------
.. design_review.rst   Plan review findings and their coverage
.. ---------------------------------------------------------------------------

========================
Potash-Front plan review
========================

1. Findings
===========

The plan was reviewed against the specification before any circuit was
designed. Each finding was worked as a concrete failing case, and the plan
was fixed without easing a requirement. A second reading of the plan and the
specification added case R1, found without simulation and then checked
against this design. The table below gives each finding, its severity, the
fix and what covers it in this project.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A noise source resistor given an instance temperature is noisy at
       317 K, because ngspice adds 27 K to it. A true 3.50 dB reads 3.68 dB.
     - serious
     - The source is put at 290 K with dtemp, computed in the deck from the
       corner temperature.
     - lna bench, row nf_calibration: the 50 ohm source alone reads 0.00 dB
       at -20, 27 and 85 C
   * - DR2
     - At ss_hot the constant-gm bias raises I RL, so the IF node fell to
       0.68 V and the follower output below the sink's VDSAT. Headroom had
       been checked at ss_cold only.
     - serious
     - Transconductors at gm/ID near 17. IF node at least 0.85 V and
       follower output at least 0.25 V at both slow corners.
     - lna bench, rows headroom_lna, headroom_if, headroom_switch and
       headroom_baseband at every corner
   * - DR3
     - k of 0.7 between every pair of balun windings gives 0.76 from the
       primary to the whole secondary, 0.7 dB of gain the balun lacks.
     - minor
     - 0.645 from the primary to each half, 0.7 between the halves,
       series-aiding.
     - coils bench, rows coil_k, coil_q_balun and coil_q_gate
   * - DR4
     - A settle time read against one final sample with the tone on leaves
       the band on every RF cycle. A final taken too early hides a drift.
     - serious
     - Moving mean over whole LO periods. The final is the mean of the last
       100 ns and counts only if it agrees with the 100 ns before.
     - tests/test_measure.py, on an exponential with 5 % ripple and on a
       drifting record that gives no value
   * - DR5
     - REF parked at mid-rail in power-down reaches every flip-flop clock
       inverter, tens of uA at ff and 85 C.
     - serious
     - REF enters through an OR2 with PD, and each LO chain starts with a
       NOR with PD.
     - pdcurrent bench, REF and LO parked at VSS, VDD/2 and VDD, worst
       reported (row pd_current)
   * - DR6
     - The flip-flops have no power-on reset. With PD low during the supply
       ramp the sequencer can start with RDY high.
     - serious
     - PD must be high while the supply ramps and for 100 ns after.
     - powerup bench, rows powerup_state and powerup_current
   * - DR7
     - A start-up ratio against an operating point that contains the same
       start-up cancels a kick that never turns off.
     - serious
     - Denominator from .op with .nodeset at the running state, start-up
       branch under 1 % of the reference, ratio read after bias_en and after
       fast and slow ramps.
     - bias_start bench, rows bias_startup, bias_kick_off, bias_overshoot
       and bias_settle
   * - DR8
     - With the drain switches on bias_en each follower drives 2 to 5 mA
       into its clamp for 150 ns of every wake.
     - minor
     - Drain switches follow the clamp signal, sinks follow bias_en.
     - receive bench, figure bb_peak_ma (VDDBB current during the wake)
   * - DR9
     - The ss_hot gain left out balun detuning. At Q 8 the cap corner moves
       the tank to 2.33 GHz and costs 2.3 dB.
     - serious
     - Tank de-Qed by an rppd to a loaded Q near 3.
     - receive bench at ss_hot (conversion_gain), and the crossing runs
   * - DR10
     - The CPU plan left out planted faults. Rerunning a receive row at
       every corner takes over 45 minutes on 2 cores.
     - serious
     - receive shortened to 0.75 us with the tone from the start, faults on
       short benches, CPU time of one receive run recorded.
     - CI prints the time of each configuration
   * - DR11
     - A 4 pF DC block with tau at most 30 ns forces a gate resistor under
       6.8 kohm, whose noise costs up to 0.49 dB.
     - serious
     - About 30 kohm with a precharge switch closed for the first 100 ns
       after bias_en.
     - rows lna_nf and wake_settle
   * - DR12
     - The LO buffer budget left out the drivers' own capacitance and
       crowbar current.
     - minor
     - Budget raised to 1.6 mA, total 7.3 mW.
     - lobuf bench (idd_ma) and row active_power
   * - DR13
     - The plan said the LNA gain keeps the mixer from limiting IIP3, yet
       the mixer sets about 90 % of the cascade.
     - minor
     - Wording fixed, allocation unchanged.
     - row iip3 (model)
   * - R1
     - A wake-up bench that takes its finals from the same record accepts a
       current that still drifts. With a 10 pF block and tau 300 ns the LNA
       current is 2.4 % below its true final at the end, so a wake that
       reaches 3 % only 588 ns after PD falls passes both wake-up rows.
     - serious
     - Finals come from a reference copy in the same run and corner that
       starts at the settled operating point with the LO running. The DC
       block is 2 pF and the LNA bias diode carries 600 uA, so the
       precharge leaves no slow tail.
     - receive bench, rows wake_settle and wake_lna_current, and
       tests/test_receive_post.py, which replays the case with a 150 ns
       tail that fits the shorter record and reads 393 ns

2. Review before the core was drawn
===================================

The first circuit was reviewed again before layout, with lna and receive runs
in the device state that the extraction writes (pre_layout = 0, one device a
finger, rfmode = 1 where the schematic's gate net has it). The table below
gives the five findings and what covers each in this project.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR14
     - pre_layout = 0 on one ng = 20 instance of M1 moved S11 at ff_cold
       from -17.6 to -6.8 dB. Written one device a finger, as extracted, the
       shift is small, because each finger carries its own junctions.
     - minor
     - The match is judged on the extraction, and the schematic writes
       every multi-finger device as ng = 1 with m equal to its fingers.
     - row s11 on the extracted core at the four corners (lna bench)
   * - DR15
     - The RF model on one ng = 20 instance gives NF 3.65 dB at ss_hot,
       because the model multiplies the gate resistance by the finger
       count. Written finger by finger it reads 2.47 dB, but S11 moves to
       -9.7 dB at ff_cold before any wiring.
     - serious
     - rfmode = 1 on M1, written as five fingers of 40 um. The input was
       retuned on the schematic and again on the extraction, to Lg = 10 nH
       and Cgs of 13 um a side (doc/failures.rst, sections 1.5 and 1.7).
       M2 and the transconductors stay on the default model.
     - rows s11 and lna_nf on the extracted core at the four corners
   * - DR16
     - The IF node and the switch bind at 1.14 V and 85 C with bcs
       resistors, which no corner of the specification reaches: 0.816 V and
       57 mV at ff.
     - serious
     - Transconductor current cut by a fifth, loads 590 ohm, switch halves
       12 um (doc/failures.rst, section 1.4).
     - rows headroom_if_hot_low and headroom_switch_hot_low, and the
       crossing table doc/crossings.rst
   * - DR17
     - With every finger simulated as its own device, and the RF model on
       M1 and M2, one receive run took 1504 CPU s at tt, and eight such
       runs take CI past 30 minutes.
     - serious
     - M1 five fingers with the RF model, M2 five, each transconductor six,
       each switch half one. The settled reference is a short run of its
       own, and every record is cut to what its rows need
       (doc/failures.rst, section 6.3).
     - CPU time of the whole signoff run, printed by CI for each
       configuration
   * - DR18
     - A layout fault aimed at an lna row crashes instead of being caught,
       because only nets labelled in the top cell can be probed, and a
       fault without a build step keeps the clean GDS.
     - serious
     - casc, gate, srcp and srcn are labelled in the top cell. The layout
       fault is aimed at LVS and remakes the GDS.
     - [[fault]] lo_gates_swapped in signoff/pf_core.toml

3. Review of the built specification
====================================

The built circuit was reviewed again by reading its netlists, benches,
waveforms and datasheet, by a clean-clone CI run and by runs of its own
benches with other stimuli. The findings that concern the front end are
listed below. The others concern the PLL and are listed in section 4,
where DR25 appears again for the PLL's share of the CPU time.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR19
     - The model's cascade IIP3 was -14.46 dBm at tt where the two-tone
       transistor run read -17.68 dBm, 3.2 dB optimistic on a row that is
       judged on the model. Its stage figures came from static DC sweeps.
     - serious
     - Two-tone runs of each stage alone located the error in the running
       mixer, whose products stand 3 dB above its static transfer and
       10 dB above its single-tone compression. The model now takes the
       mixer's third-order term from a short two-tone run of the running
       mixer (doc/failures.rst, section 7.5). The LNA's term comes from a
       short two-tone run of the chain with the LO parked, because the
       static M1 term left out the degeneration at RF (section 7.6).
     - ``make twotone`` at tt and ss_hot (doc/twotone.rst), the model
       within 1 dB of the transistors at both
   * - DR20
     - The LNA drew 4.8 mA at tt against its 3.0 mA budget, because the
       6.6 um mirror diode did not share M1's 40 um finger geometry.
     - serious
     - The diode is one of M1's fingers, so the ratio is set by finger
       count, fed with about 600 uA from a second bias mirror on NG that
       keeps PG's load and start-up time unchanged.
     - row lna_current at tt (2.7 to 3.3 mA), the LNA current printed by
       the lna bench at every corner, row active_power
   * - DR25
     - The receive record cuts save about 20 CPU minutes, which three new
       extractions may eat, in a CI run that already took 143 to 161 CPU
       minutes.
     - serious
     - RDY at s + 150 ns instead of s + 350 ns and one IF period for the
       gain, so the wake-up record ends at 370 ns instead of 670 ns.
       Few wide fingers in the three new blocks. Each configuration's CPU
       time is written down from one clean-clone run.
     - CPU time of each configuration in the README, and the ci_cpu line
       of signoff/pending while the budget is not met
   * - DR37
     - S11 was read with 50 ohm across the balun secondary, which the macro
       lacks: 3 to 4 dB better than the macro at tt.
     - minor
     - S11 is read with port 2 open, from the same two-port.
     - rows s11 and s11_stretch (lna bench)


4. Review of the PLL plan
=========================

The same review read the plan for the PLL that is to make the LO from REF
and found the faults below in its first version, which used a
current-starved ring. The plan now answers them with an LC VCO, a separate
PLLPD pin and a loop model that steps through measured block data. The
first cut of the PLL is built on schematics and locks at tt. The table
below gives what covers each finding, or that it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR21
     - A current-starved ring moves 1.9 times in frequency from ss_cold to
       ff_cold at one control voltage, so no single band covers every
       corner.
     - serious
     - LC VCO (pf_vco) with a lumped 5 nH coil of Q 10. A third of the
       tank is cap_cmim, whose corner moves against the MOS capacitance,
       so one varactor band covers every corner without a capacitor bank.
     - rows vco_range_low and vco_range_high at the four corners (vco
       bench). The crossings are not run for the PLL yet
       (signoff/pending).
   * - DR22
     - The ring's Kvco of 4 to 11.5 GHz/V leaves 8.5 to 37 degrees of
       phase margin with the fixed filter.
     - serious
     - Kvco of the LC tank, 0.4 to 1 GHz/V, and a filter sized for about
       1 MHz and 60 degrees at the typical Icp and Kvco. The model takes
       Icp, Kvco at the locked VCTRL and the fitted filter from block runs
       at each corner.
     - rows vco_gain and loop_phase_margin at the four corners (vco and
       pll_model benches). The sampled loop's margin, less half a REF
       period of delay, is printed beside it.
   * - DR23
     - In PLL mode RDY waited for a lock count of up to 10 us, and a fixed
       count raises RDY at a corner that has not locked.
     - serious
     - PLLPD powers the PLL on its own, so it can lock ahead of the front
       end. A lock detector gates RDY in PLL mode.
     - pf_pll has its own PLLPD pin. The lock detector pf_lock, the PLL
       mode of pf_seq and the PLL-mode wake run are not built yet
       (signoff/pending).
   * - DR24
     - During acquisition the VCO overshoots, a divider tested only near
       2.48 GHz drops counts, and VCTRL stays at the rail.
     - serious
     - VCTRL is preset to mid-supply in power-down. The divider is driven
       by the VCO at VCTRL = VDD, its fastest, and must count exactly N.
       The model steps the loop in time through the measured f(VCTRL) and
       pump currents, which fall off at the rails.
     - rows divider_count and lock_time at the four corners (div and
       pll_model benches), ``make pll_lock`` at tt (doc/pll_lock.rst).
       Acquisition on transistors at the other corners is not built yet.
   * - DR25
     - A closed-loop run and the divider at every code cost as much as
       several receive runs, in a CI run that is already over its CPU
       budget.
     - serious
     - Few wide fingers, short block benches, and the closed loop and the
       divider codes as make targets outside CI.
     - CPU time of each PLL bench in the README, section 5
   * - DR26
     - N = 120 + CH with CH up to 4 puts the channel at 2.49 GHz.
     - minor
     - CH[1:0], N = 120 to 123, an LO of 2.40 to 2.46 GHz.
     - ``make pll_codes`` at tt (doc/pll_codes.rst)
   * - DR27
     - LO paths gated by PD alone: in PLL mode a parked or floating LO pin
       holds the unused NOR at mid-rail or toggles the switches.
     - minor
     - Each LO path of pf_lobuf gated by PD and LOSEL.
     - Not built yet: pf_lobuf has no LOSEL path (signoff/pending).
   * - DR28
     - A closed-loop run started at the locked VCTRL begins at an arbitrary
       divider phase, and a noiseless tank may not start.
     - minor
     - The closed-loop run starts from PLLPD falling and is judged on its
       tail. The VCO benches and the closed-loop run start the tank with a
       short current pulse.
     - ``make pll_lock`` (doc/pll_lock.rst), vco bench

5. Review of the PLL's first cut
================================

The first cut of the PLL was read as built and its cells were run on their
own with other loads and at other corners. The plan for joining it to the
front end was read with it. The table below gives what covers each finding
in this project, or that it is not built yet. The joining itself (the
LOSEL path, the PLL mode of pf_seq and the macro pins) is the next step of
the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR29
     - The loop's margin left out the VCO's control node, 0.44 to 0.88 pF
       beside a 0.4 pF C3, so the sampled loop had 36 to 38 degrees where
       the row read 57.
     - serious
     - The filter's AC run carries the VCO at its locked VTUNE, so the
       fitted C3 holds the control node. The filter was resized and the row
       holds the margin less half a REF period.
     - row loop_phase_margin on pm_sampled_deg at the four corners
       (pll_model bench), vtune_cap_pf printed by the vco bench
   * - DR30
     - With the pump node held still, VTUNE carried 60 mV peak to peak of
       the tank's even-order swing through the varactors.
     - serious
     - VTUNE is bypassed at the varactors inside pf_vco.
     - row vco_tune_ripple on vtune_rf_mv at the four corners (vco bench).
       The reference spur of the closed loop is not measured yet
       (signoff/pending).
   * - DR31
     - The fixed MOS capacitors carried the whole tank peak to VSS, 1.46 V
       at tt and 1.58 V at ff_cold, on 1.2 V oxide.
     - serious
     - The fixed capacitance is cap_cmim, the bank is cap_cmim with its
       open switches' nodes held at mid-supply, and the varactors are
       coupled to the tank through cap_cmim with their gates biased near
       0.86 V. The worst oxide voltage is then the squarers' own logic
       overshoot, 1.30 V at ff_cold.
     - row vco_oxide on oxide_peak_v at the four corners (vco bench), and
       at the crossings (doc/crossings.rst)
   * - DR32
     - The CI budget does not close: cutting the receive bench to one REF
       phase saves about 2,500 of 11,167 CPU s, and the plan adds benches.
     - serious
     - Each bench's CPU is measured in a clean-clone run and written in the
       README. The divider counts from an ideal clock. The REF phases
       cannot be cut, because the locked rows name both phases at every
       corner (doc/failures.rst, 6.8).
     - README, section 5, and ci_cpu in signoff/pending
   * - DR33
     - A PLL-mode bench started at the locked VTUNE begins out of phase and
       reads its gain during a re-acquisition.
     - serious
     - The PLL-mode bench starts the loop in phase.
     - Not built yet: the PLL-mode bench comes with the joining
       (signoff/pending).
   * - DR34
     - One varactor band did not cover the passive crossings: 2.503 GHz at
       VTUNE = VDD at ff, 1.26 V, -20 C, wcs, and 2.412 GHz at VTUNE = 0 at
       ss, 1.14 V, 85 C, bcs.
     - serious
     - A 2-bit cap_cmim bank BAND[1:0] in pf_vco, and a binary band search
       in pf_pllctl at each PLL wake with VTUNE at its preset.
     - rows vco_range_low, vco_range_high and vco_band_overlap at the four
       corners (vco bench) and at the crossings (doc/crossings.rst); the
       search in the pll_sim bench and in the loop model's lock_time. At
       ff, 1.26 V, -20 C, wcs with CH = 3 the model keeps band 0 and locks
       in 12.0 us on the varactors' flat top (signoff/pending).
   * - DR35
     - LOCK could not fall without REF, and a time-out counted on REF never
       fires when REF stops.
     - serious
     - PLLPD clears LOCK at once. A REF-loss check clocked by the divider
       clears LOCK, and the time-out counts divider periods.
     - pll_sim bench cases: REF stopped high and low while locked, PLLPD
       raised while locked, no lock, rows pllctl_bench and pllctl_reset
   * - DR36
     - DN sampled at a delayed REF edge reads a leading divider as clean.
       pf_bias feeds the sleeping front end while only the PLL is awake,
       and the lock logic has no power-on reset.
     - minor
     - DN is sampled at a delayed divider edge. PLLPD is held high through
       the supply ramp. pf_bias's gating comes with the joining.
     - pll_sim bench, divider leading and lagging. The PLL-only current is
       not built yet (signoff/pending).
