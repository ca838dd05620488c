.. ---------------------------------------------------------------------------
.. datasheet.rst   Potash-Front receive front end datasheet
.. ---------------------------------------------------------------------------

======================
Potash-Front datasheet
======================

1. Description
==============

Potash-Front is a 2.4 GHz low-IF receive front end, delivered as a hard
macro on IHP SG13G2 with sg13_lv MOS at 1.2 V. It takes a 50 ohm antenna
signal from 2.40 to 2.48 GHz and a 2.44 GHz differential LO, and drives a
10 MHz differential IF into 2 kohm and 1 pF a side. It powers down between
bursts and raises RDY within 500 ns after PD falls.

The antenna signal passes an inductively degenerated cascode LNA whose load
is a centre-tapped balun. The balun drives a double-balanced
switched-transconductor mixer whose LO switches sit at the ground rail under
the transconductors, so the stack fits 1.2 V. The IF leaves through NMOS
source followers with a power-down clamp. An inverter chain squares and gates
the LO, a beta-multiplier feeds every bias, and a sequencer clocked by the
gated reference enables the bias, releases the clamp and then raises RDY.

::

   RFIN -- Lg --+-- Cdc -- M1 -- M2 --+ primary     secondary +-- gm quad -- IF -- followers -- IFP, IFN
                |          |          |       BALUN (CT)      |      |                 + clamps
                |          Ls       VDDLNA          CT bias --+   switch quad -- LO buffer -- LOP, LON
   REF -- OR2(PD) -- pf_seq -- bias_en, pre, clamp, RDY              pf_bias -- every block

The cells are listed below. The four analog leaf cells are drawn, and every
bench simulates their extractions. The wires between them carry estimated
capacitance in the level pf_analog until a drawn top joins the blocks.

====================  ===============================================================
Cell                  Content
====================  ===============================================================
pf_core               LNA M1 and M2, DC block, gate bias mirror, 30 kohm gate resistor
                      and precharge switch, tank de-Q resistor, transconductors, switch
                      quad, loads, IF capacitors and gain trim
pf_lobuf              Two inverter chains, each opened by a NOR with PD
pf_bbsf               NMOS followers, sinks, PMOS drain switches and output clamps
pf_bias               Beta-multiplier with start-up, power-down switches and mirrors,
                      and a second mirror for the LNA bias
pf_coils              Lumped gate coil (10 nH, Q 10), degeneration coil and balun
                      (Q 8, k 0.7), outside the drawn core
pf_seq                Wake-up sequencer in SystemVerilog
====================  ===============================================================

2. Pins
=======

Every supply pin is at the same voltage. The supplies are kept apart so that
each block's current can be measured.

==================================  =========  ================================================
Pin                                 Direction  Function
==================================  =========  ================================================
RFIN                                input      50 ohm antenna port, 2.40 to 2.48 GHz
LOP, LON                            input      2.44 GHz differential LO, VSS to VDD square wave
REF                                 input      20 MHz reference clock
PD                                  input      Power-down, high turns the macro off
GT[1:0]                             input      Static gain trim, code 2 is the default
IFP, IFN                            output     10 MHz IF into 2 kohm differential, 1 pF a side
RDY                                 output     High once the outputs are valid
VDDLNA, VDDMX, VDDLO, VDDBB, VDDA   supply     LNA, mixer loads, LO buffer, followers, bias
                                               and logic, 1.14 to 1.26 V
VSS                                 ground     Common ground
==================================  =========  ================================================

PD must be high while the supply ramps and for 100 ns after it reaches
1.14 V, because the sequencer's flip-flops have no power-on reset.

3. Electrical characteristics
=============================

Every row is run at the four corners below unless the row names fewer. The
wake-up rows are run with PD falling 2 ns and 48 ns before a REF edge, which
gives the earliest and the latest RDY.

=======  =======  ======  ==========  ============================
Corner   Process  Supply  Temp        Resistors, capacitors, HBT
=======  =======  ======  ==========  ============================
tt       tt       1.20 V  27 C        typical
ss_hot   ss       1.14 V  85 C        wcs
ss_cold  ss       1.14 V  -20 C       wcs
ff_cold  ff       1.26 V  -20 C       bcs
=======  =======  ======  ==========  ============================

3.1 Specification rows
----------------------

Conversion gain is a voltage gain, the 10 MHz differential amplitude at IFP
and IFN over half the EMF of the 50 ohm source, which is the RF amplitude at a
matched RFIN. S11 is read at RFIN with the mixer gates as the balun's only
load. The rows of the specification are listed below. The tt column gives both
REF phases where a row runs at both. The source column says whether a figure
comes from the model or from transistors, and which blocks were simulated as
their extractions.

.. generated: specification

.. Written by tools/datasheet_tables.py from the clean-clone CI run of 00909f5.

================  ========================  ================  ==========  =======================  ==============================
Row               Limit                     tt                Worst       Worst at                 Source
================  ========================  ================  ==========  =======================  ==============================
function_tt       at least 14 dB            20.27 dB          20.27 dB    tt pd_to_ref_ns=2        transistors, blocks extracted
conversion_gain   at least 14 dB            20.27 dB          16.88 dB    ss_cold pd_to_ref_ns=48  transistors, blocks extracted
wake_settle       at most 500 ns            107.9 / 153.9 ns  180.3 ns    ss_cold pd_to_ref_ns=48  transistors, blocks extracted
rdy_after_settle  at least 0 ns             95.18 ns          68.81 ns    ss_cold pd_to_ref_ns=48  transistors, blocks extracted
rdy_by            at most 500 ns            203.1 / 249.1 ns  249.1 ns    ss_hot pd_to_ref_ns=48   transistors, blocks extracted
active_power      at most 12 mW             7.926 / 7.927 mW  7.927 mW    tt pd_to_ref_ns=48       transistors, blocks extracted
pd_current        at most 5 uA              0.2483 uA         1.174 uA    ff_cold temp=85          transistors, blocks extracted
s11               at most -7 dB             -17.82 dB         -14.17 dB   ss_cold                  transistors, blocks extracted
s11_stretch       at most -10 dB (stretch)  -17.82 dB         -14.17 dB   ss_cold                  transistors, blocks extracted
lna_nf            at most 3.5 dB            2.358 dB          2.805 dB    ss_hot                   transistors, blocks extracted
lna_stability     at least 1                1.024             1.023       ss_hot                   transistors, blocks extracted
bias_startup      at least 0.97             1                 1           ss_hot                   transistors, pf_bias extracted
bb_offset_sigma   none (stretch)                              3.733 mV    tt, sigma of 30 samples  transistors, blocks extracted
model_agreement   at most 1 dB              0.2123 dB         0.2931 dB   ss_hot                   model, blocks extracted
iip3              at least -20 dBm          -15.9 dBm         -16.55 dBm  ff_cold                  model, blocks extracted
cascade_nf        at most 7 dB (stretch)    7.29 dB           8.72 dB     ss_hot                   model, blocks extracted
seq_bench         at most 0                 0                 0           tt                       RTL in Icarus
seq_reset         at most 0                 0                 0           tt                       RTL in Icarus
seq_setup_slack   at least 0 ns             8.798 ns          8.798 ns    tt                       stock OpenROAD flow
seq_hold_slack    at least 0 ns             0.0966 ns         0.0966 ns   tt                       stock OpenROAD flow
seq_route         at most 0                 0                 0           tt                       stock OpenROAD flow
================  ========================  ================  ==========  =======================  ==============================

.. end generated

3.2 Design rows
---------------

The design's own rows hold the headroom, calibration, start-up, mismatch and
power-up cases of the plan review (doc/design_review.rst), the LNA
current of the power budget, and the PLL's rows (section 10). The last four rows are judged in each drawn
block's own configuration (signoff/pf_core.toml, pf_lobuf.toml, pf_bbsf.toml
and pf_bias.toml) on that block alone.

.. generated: own

.. Written by tools/datasheet_tables.py from the clean-clone CI run of 00909f5.

=======================  ===================================  ================  ============  ========================  ==================================================
Row                      Limit                                tt                Worst         Worst at                  Source
=======================  ===================================  ================  ============  ========================  ==================================================
nf_calibration           at least -0.01 dB, at most 0.01 dB   -1.51e-06 dB      -1.51e-06 dB  ss_cold                   transistors, blocks extracted
headroom_lna             at least 0.4 V                       0.6058 V          0.5232 V      ss_cold                   transistors, blocks extracted
headroom_if              at least 0.85 V                      0.9836 V          0.9162 V      ss_hot                    transistors, blocks extracted
headroom_switch          at most 0.05 V                       0.01826 V         0.02163 V     ss_hot                    transistors, blocks extracted
headroom_if_hot_low      at least 0.85 V                      0.8953 V          0.8786 V      ff_cold temp=85 vdd=1.14  transistors, blocks extracted
headroom_switch_hot_low  at most 0.05 V                       0.02477 V         0.02912 V     ff_cold temp=85 vdd=1.14  transistors, blocks extracted
lna_current              at least 2.7 mA, at most 3.3 mA      3.144 mA          3.144 mA      tt                        transistors, blocks extracted
headroom_baseband        at least 0.25 V                      0.4966 V          0.4196 V      ss_hot                    transistors, blocks extracted
coil_k                   at least 0.69, at most 0.71          0.6996            0.6996        tt                        lumped coil models
coil_q_balun             at least 7.9, at most 8.1            8                 8             tt                        lumped coil models
coil_q_gate              at least 9.9, at most 10.1           10                10            tt                        lumped coil models
lo_buffer_current        at most 1.6 mA                       1.081 mA          1.166 mA      ff_cold                   transistors, pf_lobuf extracted
follower_release         at most 20 ns                        3.938 ns          4.071 ns      ss_cold                   transistors, pf_bbsf extracted
bias_kick_off            at most 1 %                          0.3643 %          0.498 %       ff_cold                   transistors, pf_bias extracted
bias_overshoot           at most 3 %                          0.1089 %          0.11 %        ff_cold                   transistors, pf_bias extracted
bias_settle              at most 100 ns                       25.79 ns          35.39 ns      ss_hot                    transistors, pf_bias extracted
bias_startup_mismatch    at least 0.97                                          0.9999        tt sample 4               transistors, pf_bias extracted
wake_lna_current         at most 500 ns                       78.32 / 124.2 ns  161.2 ns      ss_cold pd_to_ref_ns=48   transistors, blocks extracted
powerup_state            at most 0                            0                 0             tt                        transistors, blocks extracted
powerup_current          at most 5 uA                         0.02784 uA        0.04622 uA    ff_cold                   transistors, blocks extracted
vco_range_low            at least 0.25 V                      0.5555 V          0.5555 V      tt                        transistors, PLL schematics
vco_range_high           at least 0.25 V                      0.5827 V          0.5216 V      ss_hot                    transistors, PLL schematics
vco_band_overlap         at least 0.333                       0.7344            0.7019        ss_hot                    transistors, PLL schematics
vco_fastest              at most 2.75 GHz                     2.574 GHz         2.64 GHz      ff_cold                   transistors, PLL schematics
vco_gain                 at least 0.4 GHz/V, at most 1 GHz/V  0.6317 GHz/V      0.5702 GHz/V  ff_cold                   transistors, PLL schematics
vco_tune_ripple          at most 100 mV                       42.99 mV          68.71 mV      ff_cold                   transistors, PLL schematics
vco_oxide                at most 1.32 V                       1.242 V           1.302 V       ff_cold                   transistors, PLL schematics
vco_current              at most 1.5 mA                       1.363 mA          1.363 mA      tt                        transistors, PLL schematics
divider_count            at least 0, at most 0                0                 0             tt                        transistors, PLL schematics
divider_current          at most 0.8 mA                       0.4382 mA         0.4382 mA     tt                        transistors, PLL schematics
pump_match               at most 5 %                          1.562 %           1.802 %       ff_cold                   transistors, pf_pfdcp schematic, pf_bias extracted
pump_current             at least 10 uA, at most 40 uA        21.08 uA          14.29 uA      ss_cold                   transistors, pf_pfdcp schematic, pf_bias extracted
pump_buffer_margin       at least 45 deg                      70.4 deg          66.47 deg     ff_cold                   transistors, pf_pfdcp schematic, pf_bias extracted
loop_phase_margin        at least 45 deg                      54.76 deg         52.76 deg     ff_cold                   model from PLL block runs
lock_time                at most 10 us                        9.075 us          9.475 us      ss_hot                    model from PLL block runs
filter_capacitance       at most 40 pF                        26.37 pF          28.93 pF      ss_hot                    model from PLL block runs
pllctl_bench             at most 0                            0                 0             tt                        pll_sim
pllctl_reset             at most 0                            0                 0             tt                        pll_sim
core_conversion_gain     at least 18 dB                       23.4 dB           20.24 dB      ss_cold                   transistors, pf_core extracted
lobuf_current            at most 1.6 mA                       1.081 mA          1.166 mA      ff_cold                   transistors, pf_lobuf extracted
follower_gain            at least -4 dB                       -3.062 dB         -3.35 dB      ss_hot                    transistors, pf_bbsf extracted
reference_current        at least 12 uA, at most 23 uA        20.3 uA           13.79 uA      ss_cold                   transistors, pf_bias extracted
=======================  ===================================  ================  ============  ========================  ==================================================

.. end generated

The LNA current follows the constant-gm reference with the corner. The lna
bench prints it at every corner: 3.14 mA at tt, 2.84 mA at ss_hot, 1.92 mA at
ss_cold and 3.60 mA at ff_cold (clean-clone CI run of commit 22e12fd). Its
row holds the power budget's 3.0 mA within 10 % at tt.

3.3 Curves
----------

The LNA's input match and noise figure at tt are plotted below from the
model bench's block run, which holds the extracted core.

.. image:: lna_s11_nf.png

The conversion gain against RF frequency is taken from the model with the LO
tuned 10 MHz below each frequency, and against the input level from the
model's cascade IIP3 with a third-order characteristic.

.. image:: cg_frequency.png

.. image:: cg_level.png

The three plots are made by tools/plot_datasheet.py (``make plots``), here
from the model run at tt of the clean-clone CI run of commit 00909f5.

4. Model
========

The model in potash/model.py describes the chain as three stages, each with a
voltage gain, a noise factor, an input IP3 and an offset, all referred to
50 ohm. The gains multiply, the noise factors cascade by Friis, and the
inverse squares of the IP3 amplitudes add at the input. The bench ``model``
(benches/model.py) takes each stage's figures from short block runs at the
corner that signoff gives:

* the LNA as a two-port from RFIN to the mixer gates (S-parameters read into
  scikit-rf, with the mixer inside), its S11 from the two-port's z11 with
  port 2 open, its noise from .noise, and its IIP3 from
  a 70 ns two-tone run of the chain at 2.44 and 2.46 GHz with the LO parked,
  read at the gates, because the static odd-order terms of M1 leave out the
  degeneration's feedback at RF (doc/failures.rst, section 7.6),
* the mixer's conversion gain and IIP3 from a 45 ns run of the running mixer
  alone, driven by two tone currents at 2.52 and 2.56 GHz into the LNA's
  drain node, so that the gates see the tank and the balun as their source.
  Each IF tone is referred to its IF current through the IF node's
  impedance. The IIP3 is the side whose product falls at 40 MHz. The
  transconductors' static odd-order terms are printed for comparison,
  because the running mixer's products stand about 3 dB above them
  (doc/failures.rst, section 7.5),
* the followers' gain from an AC run and their compression from a DC sweep,
* the LO at the gates and at the IF nodes from the mixer run, carried to the
  outputs by the followers' gain at 2.44 GHz and back to RFIN by the LNA's
  reverse transfer,
* the wake-up from the time constants of the LNA and mixer currents and the
  output common mode in a run with the enables stepped and the LO static.

The same bench runs the whole analog chain for 120 ns with a 2.45 GHz tone
and compares its conversion gain with the model's (row model_agreement). The
mixer is clocked and ngspice has no periodic noise analysis, so the cascade
noise figure is an estimate: the output noise density at 10 MHz with the LO
static is referred to the gates by the conversion gain. The image band at
2.43 GHz reaches the IF too, because the macro has no image rejection, and
the figure of row cascade_nf includes it.

The stage figures at tt are listed below.

.. generated: model

.. Written by tools/datasheet_tables.py from the clean-clone CI run of 00909f5.

===============================================================  ============
Figure (tt)                                                      Value
===============================================================  ============
LNA voltage gain, port EMF to mixer gates                        13.71 dB
LNA noise figure                                                 2.358 dB
LNA IIP3, from a two-tone run with the LO parked                 5.539 dBm
S11 at 2.45 GHz, mixer gates as the only load                    -20.24 dB
Mixer conversion gain, gates to IF nodes                         3.771 dB
Mixer and followers, noise figure at the gates                   16.5 dB
Mixer IIP3 at the gates, two-tone run, differential peak         498.2 mV
Mixer IIP3 from the static transfer, for comparison              700 mV
Follower gain at 10 MHz, loaded                                  -3.029 dB
Follower IIP3, differential peak                                 5549 mV
Follower 1 dB compression, differential peak                     1830 mV
Conversion gain, model, over half the source EMF                 20.48 dB
Conversion gain, chain on transistors, over half the source EMF  20.26 dB
Cascade IIP3                                                     -15.9 dBm
Cascade noise figure, double side band                           5.538 dB
Cascade noise figure, image folded in                            7.29 dB
Output offset, nominal devices                                   -2.93e-10 mV
LO at the outputs, differential peak                             0.003227 mV
LO back at RFIN                                                  -140.2 dBm
Wake-up from time constants, latest REF phase                    151.3 ns
===============================================================  ============

.. end generated

The LNA's gain is referred to the source EMF and the chain's conversion gain
to half of it, so the three stage gains add up to 6.02 dB less than the
chain's. With nominal devices the double-balanced mixer cancels its LO
feedthrough, so the LO figures above sit at the numerical floor. The offset with mismatch
is the offset bench's (row bb_offset_sigma).

Two-tone transistor runs are too long for CI. ``make twotone`` runs the
chain, the LNA alone (read at the mixer gates) and the running mixer alone
at tt and ss_hot, and records each beside the model's figure in
doc/twotone.rst. The results on commit ebb679f are listed below, with two
tones of -45 dBm a tone at 2.455 and 2.460 GHz at RFIN.

=======================================  ============  ============
Figure                                   tt            ss_hot
=======================================  ============  ============
Chain IIP3, transistors                  -15.92 dBm    -14.15 dBm
Chain IIP3, model                        -15.98 dBm    -14.56 dBm
LNA IIP3 alone, transistors              -3.73 dBm     -4.76 dBm
LNA IIP3, model from M1's static terms   -0.03 dBm     +1.29 dBm
Mixer IIP3 alone at the gates            485 mV        488 mV
Mixer IIP3, model from its two-tone run  498 mV        500 mV
=======================================  ============  ============

The model's chain IIP3 is within 0.42 dB of the transistors at both
corners, and the transistors meet the row's -20 dBm with 4 dB to spare at
tt. The LNA's static term is 3.7 to 6.1 dB optimistic, but the LNA sets only
6 to 12 % of the cascade. That is listed in section 13.

5. Gain trim
============

GT[1:0] switch two rppd branches across the mixer IF nodes. A branch is on
while its bit is low. The conversion gain of each code at tt is listed below,
from ``make gain_trim`` on commit ebb679f (doc/gain_trim.rst), on
transistors with the analog blocks extracted.

====  ===  ===  ==================  ======================
Code  GT1  GT0  Conversion gain     Step from code 2
====  ===  ===  ==================  ======================
0     0    0    18.96 dB            -1.30 dB
1     0    1    19.56 dB            -0.71 dB
2     1    0    20.27 dB            0 (default)
3     1    1    20.97 dB            +0.70 dB
====  ===  ===  ==================  ======================

6. Power-down and wake-up
=========================

In power-down the bias is off, the LNA gate, the cascode gate and the centre
tap are pulled to VSS, the LO switches are held off, and the follower outputs
are clamped to VSS. REF enters through an OR2 with PD and each LO chain
starts with a NOR with PD, so a clock parked at any level draws nothing.

PD falling is synchronised by two flip-flops on the gated REF, so bias_en
rises at s, 50 to 100 ns after PD falls. The sequence is given below.

==========  ==================================================
Time        Event
==========  ==================================================
s           bias_en rises, LNA gate precharge starts
s + 50 ns   clamp released
s + 100 ns  precharge ends
s + 150 ns  RDY rises
==========  ==================================================

The settled point follows the clamp release by a few nanoseconds at every
corner, 179 ns after PD at the latest (ss_cold, PD 48 ns before a REF edge),
and RDY rises 70 to 97 ns after it. The wake-up at tt is plotted below
(receive bench, PD 2 ns before a REF edge), made by tools/plot_receive.py
from the clean-clone CI run of commit 22e12fd. The dashed lines are the
finals of the settled reference run.

.. image:: wake_tt.png

7. Sequencer
============

The sequencer (rtl/pf_seq.sv) is checked by a self-checking Icarus bench
(benches/seq_sim.sh) and taken through the kit's stock OpenROAD flow by
flow/seq_flow.sh with the slow and fast Liberty corners in one run and a 5 %
derate. REF is a 50 ns clock on refg. PD is asynchronous: its release reaches
only the synchroniser's first stage, so it is bounded by a 20 ns maximum delay
in place of a recovery check, and it has no hold relation to REF. The
outputs are constrained 10 ns before the next REF edge. The slack and route
figures are rows seq_setup_slack, seq_hold_slack and seq_route above.

8. Crossings and mismatch
=========================

Each block's shortest bench was run once at eleven crossings that the CI
corners leave out, ten at 1.14 V and one at ff, 1.26 V, -20 C with wcs
passives (doc/crossings.rst, ``make crossings`` on commit 4ac41ae with
uncommitted changes, with the four front-end blocks extracted and the PLL's
leaves as schematics). Every row that signoff judged there was met, except
lna_current, which holds the power budget at tt alone: at the crossings the
LNA follows the constant-gm reference from 1.92 mA (ss, wcs, -20 C) to
4.38 mA (ff, bcs, 85 C). The closest figures are listed below.

==================  =================  =====================  ====================
Row                 Limit              Closest at a crossing  Where
==================  =================  =====================  ====================
headroom_if         at least 0.85 V    0.879 V                ff, bcs, 85 C
headroom_switch     at most 50 mV      29.1 mV                ff, bcs, 85 C
headroom_lna        at least 0.40 V    0.508 V                ss, bcs, -20 C
headroom_baseband   at least 0.25 V    0.399 V                ss, bcs, 85 C
s11                 at most -7 dB      -14.3 dB               ff, wcs, -20 C
lna_nf              at most 3.5 dB     2.80 dB                ss, wcs, 85 C
bias_settle         at most 100 ns     35.4 ns                ss, wcs, 85 C
bias_kick_off       at most 1 %        0.53 %                 ff, wcs, -20 C
vco_range_low       at least 0.25 V    0.482 V                ss, bcs, -20 C
vco_range_high      at least 0.25 V    0.445 V                ff, wcs, 85 C
vco_band_overlap    at least 0.333     0.702                  ss, wcs, 85 C
vco_fastest         at most 2.75 GHz   2.677 GHz              ss, bcs, 85 C
vco_gain            0.4 to 1 GHz/V     0.419 GHz/V            ss, typ, -20 C
vco_tune_ripple     at most 100 mV     56.7 mV                ff, bcs, -20 C
vco_oxide           at most 1.32 V     1.300 V                ff, wcs, -20 C, 1.26 V
pump_match          at most 5 %        2.04 %                 ss, bcs, 85 C
pump_current        10 to 40 uA        14.3 uA                ss, wcs, -20 C
pump_buffer_margin  at least 45 deg    67.3 deg               ff, bcs, -20 C
==================  =================  =====================  ====================

The divider counted exactly N from its 2.85 GHz clock at every crossing.
The loop model, run by hand at the same eleven crossings with CH = 2 on
commit 749b493 (``signoff sim signoff/crossings/potash_front.toml
pll_model --corner NAME``), gave a sampled phase margin of 52.4 to 57.3
degrees and a lock time of 7.4 to 9.5 us. The least margin is at ff,
1.14 V, -20 C with bcs passives, and the longest lock at ss, 1.14 V, 85 C
with wcs passives.

Mismatch is run with 30 fixed-seed samples at tt. The bias start-up holds in
every sample (row bias_startup_mismatch), and the baseband offset sigma before
trim is row bb_offset_sigma. Every finger of the extracted blocks draws its
own mismatch.

9. Drawn blocks
===============

Each analog leaf cell is drawn by one klayout.db script in layout/, which
places the kit's PCells one at a time and joins them with straight wires
through the helpers of layout/draw.py. Each is checked in its own
configuration by the kit's DRC deck, LVS and a capacitance extraction, and
judged there on one row of its own.

In pf_core the switch quad is one common-centroid ABBA row, each
transconductor is split into two halves mirrored about the mixer's axis,
and the LO enters from the edge opposite the LNA with equal runs to each
half of the quad. The LNA bias diode is one of M1's fingers inside M1's tap
ring. In pf_lobuf the two chains are mirrored about one axis, with equal
wires from each driver to its output. In pf_bbsf the sinks of the two sides
stand in one interdigitated row with the mirror diode in the middle, and the
followers in an ABBA row above them. In pf_bias the beta-multiplier's K
devices flank its unit device, and the PMOS mirrors on PG stand in one
common-centroid row with dummies at the ends.

The areas and the extracted wiring capacitance are listed below. Their sum
is the macro's drawn area until a top level joins the blocks and adds the
wiring between them.

.. generated: drawn

.. Written by tools/datasheet_tables.py from the clean-clone CI run of 00909f5.

===================  ==========  ==================
Block                Area        Wiring capacitance
===================  ==========  ==================
pf_core              22,027 um2  399.3 fF
pf_lobuf             349 um2     35.7 fF
pf_bbsf              2,110 um2   116.8 fF
pf_bias              2,607 um2   137.6 fF
Drawn blocks in all  27,094 um2
===================  ==========  ==================

.. end generated

.. image:: pf_core_layout.png

.. image:: pf_lobuf_layout.png

.. image:: pf_bbsf_layout.png

.. image:: pf_bias_layout.png

10. PLL
=======

A charge-pump PLL is to make the 2.44 GHz LO from the 20 MHz REF. It is
built on schematics and simulated beside the front end. It is not joined to
the front end yet, so the macro still takes its LO from LOP and LON.

REF passes an OR2 with PLLPD into a phase-frequency detector whose reset
runs through a delay of three inverters, so UP and DN overlap by 280 to
530 ps and the pump has no dead zone. The current-steering pump mirrors
IB_CP, one PMOS unit of pf_bias, at a ratio of one, and a unity-gain buffer
with NMOS and PMOS input pairs holds the idle branch at VCTRL. The filter on
the pump node (R2 37 kohm in series with C1 24.6 pF, and C2 0.77 pF) drives
an NMOS cross-coupled LC VCO, whose coil is a lumped 5 nH model of Q 10 with
its centre tap on the supply. VCTRL reaches the VCO's varactors through
2 kohm into a node bypassed by 0.5 pF, and that resistor and the node's 0.8
to 1.4 pF are the loop's third pole near 70 MHz. The varactors are coupled
to the tank through cap_cmim, with their gates biased by a follower, so no
thin oxide carries the tank's peak. The fixed capacitance is cap_cmim, and a
2-bit bank of cap_cmim with NMOS switches, 0.1 and 0.2 pF a side, moves the
tank by 40 to 60 MHz a step. AC-coupled self-biased inverters square each
side of the tank. A chain of six TSPC 2/3 cells divides OUTP by
N = 120 + CH[1:0]. While PLLPD is high the pump, the buffer, the VCO and the
divider are off, and two long diodes in series preset VCTRL to near
mid-supply.

The control logic pf_pllctl runs on the PLL's gated REF and the divider's
output. At each PLL wake it holds the pump off with HOLD, so VTUNE stays at
its preset, and searches the band from code 2 by two counts of the divider's
edges over 40 REF periods each. A code passes when its count reaches 40,
which keeps the slowest band at or just above the channel. HOLD then falls
4.45 us after PLLPD and the loop closes. LOCK rises after 16 consecutive REF
periods whose UP and DN pulses end before a delay of about 1 ns (0.65 to
1.57 ns over the Liberty corners after routing), and one period beyond
about 2 ns drops it. PLLPD clears LOCK at once, two divider edges with no
REF edge between them clear it, and TIMEOUT rises when LOCK has not risen
400 divider periods after PLLPD falls. The logic passes its own bench around
a loop model at the slow, typical and fast gate delays (rows pllctl_bench
and pllctl_reset), and is routed with pf_seq as one block (rows seq_setup_slack,
seq_hold_slack and seq_route).

The level pf_pll has the pins below.

==========  =========  ===========================================================
Pin         Direction  Function
==========  =========  ===========================================================
REF         input      20 MHz reference clock
PLLPD       input      Power-down of the PLL alone, high turns it off
CH0, CH1    input      Channel code, N = 120 + 2 CH1 + CH0, code 2 gives 2.44 GHz
BAND0/1     input      VCO band code from pf_pllctl, a higher code is slower
HOLD        input      High holds the pump off and VTUNE at its preset
IBCP        input      Pump reference current from IB_CP of pf_bias
LOP, LON    output     Squared VCO outputs, VSS to VDD
VDDPLL      supply     1.14 to 1.26 V
VSS         ground     Common ground
==========  =========  ===========================================================

The block benches (vco, div, cp) and the loop model bench (pll_model) run
at the four corners in CI, and their rows are listed in section 3.2. The
vco bench steps every band through six VTUNE levels and reads each channel
in the band whose frequency at VDD/2 lies nearest it. The divider counts
from an ideal 2.85 GHz clock, above the VCO's fastest at every corner and
crossing. The loop model reads the four bands at the pump's preset, steps
the logic's search with its own parameters, and takes the kept band's
f(VTUNE) from a staircase, the pump's up and down currents from its DC
sweep, and R2, C1, C2 and the VCO's series resistor and control node fitted
to an AC run of the filter with the VCO at the locked VTUNE, all at the same
corner. It steps the loop in time from the preset with the pump currents as
measured, which fall off at the rails, and the lock time counts the search.
Its phase noise is an estimate from Leeson's formula with an assumed noise
factor of 2 and the pump's white noise, without flicker, reference or
divider noise. The table below gives the main figures at each corner.

.. generated: pll

.. Written by tools/datasheet_tables.py from the clean-clone CI run of 00909f5.

======================================================  ========  ========  =========  =======
Figure                                                  tt        ss_hot    ss_cold    ff_cold
======================================================  ========  ========  =========  =======
VCO band 0 at VTUNE = 0.25 V (GHz)                      2.345     2.297     2.289      2.396
VCO band 0 at VTUNE = VDD, the fastest (GHz)            2.574     2.508     2.504      2.64
VCO band 3 at VTUNE = 0.25 V (GHz)                      2.221     2.165     2.159      2.283
VCO band 3 at VTUNE = VDD - 0.25 V (GHz)                2.406     2.333     2.332      2.482
Band nearest 2.44 GHz at VTUNE = VDD/2                  1         0         0          2
Lowest VTUNE of the channels, each in its band (V)      0.5555    0.5557    0.5564     0.5944
VDD less the highest VTUNE of the channels (V)          0.5827    0.5216    0.5307     0.6248
Least overlap of adjacent bands, share of a band        0.7344    0.7019    0.7089     0.761
Kvco at 2.44 GHz in its band (GHz/V)                    0.6317    0.6479    0.7021     0.5702
Control-node capacitance at the locked VTUNE (pF)       1.133     1.041     0.9979     1.14
RF at the varactors, pump node held, peak to peak (mV)  42.99     23.76     27.51      68.71
Worst oxide voltage of the VCO's devices (V)            1.242     1.166     1.163      1.302
VCO and squarers, supply current (mA)                   1.363     1.088     1.024      1.665
Squarer output swing (V)                                1.251     1.121     1.146      1.317
Squarer duty cycle (%)                                  48.22     47.06     50.24      48.31
VCO power-down current (uA)                             0.007012  0.004863  0.0006188  0.02011
Divider count, CH = 2, 2.85 GHz clock                   122       122       122        122
Divider input during the count (GHz)                    2.85      2.85      2.85       2.85
Divider chain, supply current (mA)                      0.4382    0.396     0.3972     0.4774
Pump current at VCTRL = 0.6 V (uA)                      21.08     21.14     14.29      21.88
Up and down apart, 0.25 V to VDD - 0.25 V (%)           1.562     1.678     1.584      1.802
Idle buffer phase margin (deg)                          70.4      73        72.77      66.47
PFD reset overlap (ps)                                  388.3     525.1     516.2      282.6
VCTRL preset in power-down (V)                          0.6003    0.5704    0.553      0.6354
PFD and pump, supply current (uA)                       78.61     75.82     48.94      84.19
PFD and pump, power-down current (uA)                   0.1904    0.121     0.102      0.3334
Band kept by the search, CH = 2                         1         0         0          3
Search, PLLPD falling to the loop closing (us)          4.425     4.425     4.425      4.425
Locked VTUNE, CH = 2 (V)                                0.5839    0.5689    0.5464     0.6731
Kvco at the locked VTUNE (GHz/V)                        0.6754    0.6942    0.914      0.4622
VCO control node, fitted as C3 (pF)                     1.174     1.146     1.045      0.8131
Filter and control node capacitance, fitted (pF)        26.37     28.93     28.86      23.59
Loop crossover (MHz)                                    0.6434    0.7135    0.6375     0.4505
Phase margin, continuous time (deg)                     60.55     60.36     61.45      56.81
Phase margin less half a REF period (deg)               54.76     53.94     55.72      52.76
Lock time from PLLPD falling, search included (us)      9.075     9.475     9.325      9.425
Phase noise estimate at 100 kHz (dBc/Hz)                -103.7    -102.4    -100.7     -104.9
Phase noise estimate at 1 MHz (dBc/Hz)                  -106.9    -104.5    -104.1     -111.6
======================================================  ========  ========  =========  =======

.. end generated

The closed loop on transistors locks 2.86 us after PLLPD falls at tt,
against the model's 2.58 us, with VCTRL at about 0.81 V and a static phase
offset of 0.26 ns (doc/pll_lock.rst, ``make pll_lock`` on commit 7377d37).
The divider counts every code at tt (doc/pll_codes.rst, ``make pll_codes``).
The PLL's open items are listed in section 13.

11. Planted faults
==================

Each fault below is a patch that signoff applies to a copy of the project.
Each must fail its check, which passes without it.

==================  ============================================  ==================
Fault               Slip                                          Caught by
==================  ============================================  ==================
lo_gates_swapped    two LO gate wires of the quad exchanged       LVS (pf_core.toml)
deq_left_out        tank de-Q resistor left out of schematic      row iip3 (model)
                    and layout
kick_cap_to_ground  start-up kick capacitor tied to VSS, in         row bias_startup
                    schematic and layout
rdy_early           RDY one reference period early                row seq_bench
pump_down_wide      pump down source 10 % wider than its          row pump_match
                    reference
==================  ============================================  ==================

12. Simulation notes
====================

The sequencer runs in the transient benches as an Icarus Verilog image under
ngspice's d_cosim, with bridges whose delays and edges are set and a kit
sg13g2_buf_2 driving each output into the analog blocks. Its logic therefore
draws no supply current there, and active power counts only the OR2 and the
four output buffers of the logic. The wrapper inverts its two inputs for the
first 2 ns through an internal source that drives only a digital gate,
because the co-simulation drops levels it receives at time zero. The
power-down and power-up benches use the Yosys netlist on sg13g2 cells instead, so
their flip-flops leak and power up as transistors.

The receive bench is two ngspice runs at each corner and REF phase, driven by
benches/receive.sh. The wake-up run holds pf_top from power-down (PD falls at
10 ns) and ends 112 ns after its RDY, 360 ns after PD at the latest phase. The
conversion gain is the 10 MHz component over that last IF period, which
holds whole periods of the LO, the RF tone and their sum. The settled
reference is a 220 ns run of pf_analog alone, enabled with the LO running,
whose last two 100 ns windows give the finals. The script restarts a
run that uses no CPU over three polls 20 s apart (three tries at most),
because the Icarus shim can deadlock on its first step.

The noise figure comes from .noise on the LNA with the LO static, and the
50 ohm source is held at 290 K at every corner through dtemp. The conversion
gain and the wake-up come from transients, in which ngspice's devices make no
noise.

13. Unmet rows and open items
=============================

The rows that the last run did not meet are listed below with their figures.

.. generated: unmet

.. Written by tools/datasheet_tables.py from the clean-clone CI run of 00909f5.

* cascade_nf (stretch): missed 8.71973 dB (at most 7) at ss_hot; 4 values from 6.4089 to 8.7197, 3 outside

.. end generated

The stretch row cascade_nf gates nothing. Its estimate folds in the image
band, because the macro has no image rejection. Without the image the same
estimate reads 5.54 dB at tt (table of section 4). It stands in
signoff/pending with the items below, which are not rows of signoff.

* The follower sinks' VDSAT is 127 mV at tt and up to 149 mV at ff, 1.14 V,
  85 C, above the 0.12 V of the headroom budget. In moderate inversion it
  cannot fall much lower, and every sink's VDS stays at least 213 mV above it.
* The model's LNA IIP3 with the LO parked agrees with the LNA alone within
  0.5 dB at tt and ss_hot. Against the LNA with the LO running it reads
  0.95 dB high at tt and 1.14 dB at ss_hot, because the running mixer's own
  products reach the gates, and those are counted in the mixer's term
  (section 4 and doc/twotone.rst).
* On the loop model at ff, 1.26 V, -20 C with wcs passives and CH = 3, every
  band runs below 2.46 GHz at the preset, so the search keeps band 0 and the
  loop locks on the flat top of the varactors' curve (Kvco 0.22 GHz/V at
  VTUNE 0.72 V). The model then locks 12.0 us after PLLPD falls, against
  10 us, so the bank needs more reach above the channel. Band 0 at
  VTUNE = VDD/2 runs 2.393 to 2.430 GHz at the other wcs crossings as well,
  where the model was not run. With CH = 3 at ss_hot and ss_cold, whose
  presets sit lower, the model locks in 9.58 and 8.18 us. At ss, 1.14 V,
  -20 C, bcs with CH = 0 the model stops, because its filter fit misses the
  AC run by 1.66 % up to 10 MHz.
* The PLL is not joined to the front end: the LOSEL path of pf_lobuf, the
  PLLPD, CH and LOSEL pins of the macro, the PLL mode of the sequencer and
  the bias running while only the PLL is awake are not built. Its leaves are
  not drawn.
* ``make pll_lock`` runs the band search and lock on transistors with
  pf_pllctl co-simulated at tt and at ff, 1.26 V, -20 C with wcs passives,
  but neither run has been made on this design, because each takes several
  CPU hours. doc/pll_lock.rst still holds the first cut's run at tt, made
  without the logic and before the band bank, and the closed loop's
  reference spur is not measured. No row holds the PLL's power-down current
  yet.
