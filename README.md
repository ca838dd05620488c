# Potash-Front

Potash-Front is a 2.4 GHz low-IF receive front end, delivered as a hard macro on IHP SG13G2 with
sg13_lv MOS at 1.2 V. It takes a 50 ohm antenna signal from 2.40 to 2.48 GHz and a 2.44 GHz
differential LO, and drives a 10 MHz differential IF into 2 kohm and 1 pF a side. It powers down
between bursts and is ready within 500 ns after PD falls.

## 1. Block diagram

The antenna signal passes an inductively degenerated cascode LNA whose load is a centre-tapped
balun. The balun drives a double-balanced switched-transconductor mixer with its LO switches at the
ground rail, and the IF leaves through NMOS source followers with a power-down clamp. An inverter
chain squares and gates the LO, a beta-multiplier feeds every bias, and a sequencer clocked by the
gated reference brings the blocks up and then raises RDY.

```
 RFIN -- Lg --+-- Cdc -- M1 -- M2 --+ primary      secondary +-- gm quad -- IF -- followers -- IFP, IFN
              |          |          |        BALUN (CT)      |      |                 + clamps
              |          Ls       VDDLNA           CT bias --+   switch quad -- LO buffer -- LOP, LON
 REF -- OR2(PD) -- pf_seq -- bias_en, pre, clamp, RDY               pf_bias -- every block
```

The cells are listed below. pf_core is drawn and every bench simulates its extraction. The other
blocks are simulated as schematics with estimated wire capacitance.

| Cell | File | Content |
|---|---|---|
| pf_core | cells/pf_core.spice, layout/pf_core.py | LNA M1 and M2, DC block, gate bias mirror with 30 kohm rppd and precharge switch, tank de-Q rppd, transconductors, switch quad, loads, IF capacitors, gain trim |
| pf_lobuf | cells/pf_lobuf.spice | Two inverter chains, each opened by a NOR with PD |
| pf_bbsf | cells/pf_bbsf.spice | NMOS followers, sinks, PMOS drain switches and output clamps |
| pf_bias | cells/pf_bias.spice | Beta-multiplier with start-up, power-down switches and output mirrors |
| pf_coils | cells/pf_coils.spice | Lumped gate coil (10 nH), degeneration coil and balun, outside the drawn core |
| pf_analog, pf_top | cells/ | Levels: the analog blocks, then the reference OR2 and the sequencer |
| pf_seq | rtl/pf_seq.sv | Wake-up sequencer, co-simulated by ngspice's d_cosim and synthesised to sg13g2 cells |

## 2. Results

The figures below come from `.ci/run` in a clean clone of commit 473ca61 beside a copy of the
shared folder, with an empty HOME (pf_core SIGNOFF PASS, potash_front SIGNOFF OPEN, 914 s on 8
cores). pf_core is simulated as its Magic extraction (capacitance only, one device a finger, the RF
model on M1) in every bench, and the other blocks as schematics with estimated wire capacitance.
signoff's own table calls these rows "met on the schematic", because the other blocks are
schematics. Where a row is run at both REF phases, the tt column gives pd_to_ref_ns = 2 and 48.

The specification's rows are listed first.

| Row | Bench | Limit | tt | Worst | Worst at |
|---|---|---|---|---|---|
| function_tt | receive | at least 14 dB | 21.46 / 21.46 dB | 21.46 dB | tt |
| conversion_gain | receive | at least 14 dB | 21.46 / 21.46 dB | 18.77 dB | ss_cold, 48 ns |
| wake_settle | receive | at most 500 ns | 205.9 / 251.9 ns | 287.7 ns | ss_cold, 48 ns |
| rdy_after_settle | receive | at least 0 ns | 197.2 / 197.2 ns | 161.1 ns | ss_cold, 2 ns |
| rdy_by | receive | at most 500 ns | 403.1 / 449.1 ns | 449.1 ns | ss_hot, 48 ns |
| active_power | receive | at most 12 mW | 9.03 mW | 9.03 mW | tt |
| pd_current | pdcurrent (85 C) | at most 5 uA | 0.170 uA | 0.936 uA | ff_cold |
| s11 | lna | at most -7 dB | -18.3 dB | -15.4 dB | ss_cold |
| s11_stretch | lna | at most -10 dB | -18.3 dB | -15.4 dB | ss_cold |
| lna_nf | lna | at most 3.5 dB | 2.19 dB | 2.57 dB | ss_hot |
| lna_stability | lna | mu at least 1 | 1.024 | 1.023 | ss_hot |
| bias_startup | bias_start | at least 0.97 | 0.9997 | 0.9966 | ss_hot |
| bb_offset_sigma | offset (30 samples) | stretch, no limit | 4.77 mV | | tt |
| seq_bench | seq_sim | 0 failures | 0 | 0 | |
| seq_reset | seq_sim | 0 unknown | 0 | 0 | |
| model_agreement, iip3, cascade_nf | model | | not built | | |
| seq_setup_slack, seq_hold_slack, seq_route | seq_flow | | not built | | |

The project's own rows follow. They hold the headroom, calibration, start-up, mismatch and
power-up cases of the plan reviews (doc/design_review.rst).

| Row | Bench | Limit | tt | Worst | Worst at |
|---|---|---|---|---|---|
| nf_calibration | lna | within 0.01 dB of 0 | 0.0000 dB | 0.0000 dB | every corner |
| headroom_lna | lna | at least 0.40 V | 0.567 V | 0.480 V | ss_cold |
| headroom_if | lna | at least 0.85 V | 0.984 V | 0.915 V | ss_hot |
| headroom_switch | lna | at most 50 mV | 18.2 mV | 21.7 mV | ss_hot |
| headroom_if_hot_low | lna (1.14 V, 85 C) | at least 0.85 V | 0.895 V | 0.879 V | ff_cold corner |
| headroom_switch_hot_low | lna (1.14 V, 85 C) | at most 50 mV | 24.8 mV | 29.0 mV | ff_cold corner |
| headroom_baseband | lna | at least 0.25 V | 0.465 V | 0.387 V | ss_hot |
| coil_k, coil_q_balun, coil_q_gate | coils | 0.70, 8 and 10 | 0.700, 8.0, 10.0 | | tt only |
| bias_kick_off | bias_start | at most 1 % | 0.33 % | 0.45 % | ff_cold |
| bias_overshoot | bias_start | at most 3 % | 0 % | 0 % | every corner |
| bias_settle | bias_start | at most 100 ns | 67.4 ns | 89.3 ns | ss_hot |
| bias_startup_mismatch | bias_start (30 samples) | at least 0.97 | | 0.9997 | tt, every sample |
| wake_lna_current | receive | at most 500 ns | 120.4 / 166.3 ns | 287.7 ns | ss_cold, 48 ns |
| powerup_state | powerup | 0 wrong outputs | 0 | 0 | |
| powerup_current | powerup | at most 5 uA | 0.020 uA | 0.042 uA | ff_cold |
| lo_buffer_current | lobuf | at most 1.6 mA | 1.11 mA | 1.21 mA | ff_cold |
| follower_release | bbsf | at most 20 ns | 4.65 ns | 5.33 ns | ss_hot |
| core_conversion_gain | core (pf_core.toml) | at least 18 dB | 24.81 dB | 22.37 dB | ss_cold |

The wake-up at tt is plotted below from the same run (receive bench, pd_to_ref_ns = 2), made by
tools/plot_receive.py. The dashed lines are the finals of the settled reference run.

![Wake-up at tt](doc/wake_tt.png)

## 3. Time and CPU

The CI run above took 914 s on 8 cores, of which `signoff run` took 100 s on signoff/pf_core.toml
and 781 s on signoff/potash_front.toml. It used 6,497 CPU s in all (108 CPU minutes, from
/usr/bin/time around `.ci/run`, the unit tests and the build included). One receive run at tt took
549 CPU s there (437 s for the wake-up, 112 s for the settled reference). A second clean-clone run,
of commit 136dc3a with the same circuits and benches, gave every figure unchanged but took 1,023 s
and 7,239 CPU s (121 CPU minutes), and 640 CPU s for the same receive run. The project allows the
whole signoff run 120 CPU minutes, so that a 2-core machine also passes CI, and the CPU sum sits at
that budget. It stays on signoff/pending (ci_cpu). All times were measured on this project's 8-core
development machine, which also runs its CI.

## 4. Drawn core

pf_core is drawn by layout/pf_core.py, one klayout.db script that places the kit's PCells one at a
time and joins them with straight wires. `make` builds build/gds/pf_core.gds, and
signoff/pf_core.toml checks it with the kit's DRC deck, LVS and a capacitance extraction. The
floorplan is symmetric about the mixer's axis. The switch quad is one common-centroid ABBA row, each
transconductor is split into two halves of three fingers mirrored about the axis, and the LO enters
from the edge opposite the LNA with equal runs to each half of the quad. The LNA sits in its own
ptap ring on the coil edge. The probed inner nets (casc, gate, srcp, srcn) are labelled in the top
cell.

The figures of the drawn core are given below, from the same CI run.

| Figure | Value |
|---|---|
| Area | 22,027 um2 (198.4 um by 110.8 um) |
| Wiring capacitance, extracted | 394.6 fF |
| Extracted devices | 47 nmos fingers, 6 pmos, 9 rppd, 7 cap_cmim |
| core_conversion_gain, RF port to the IF nodes (at least 18 dB) | 24.81 dB at tt, 22.37 dB at ss_cold |
| Planted layout fault (two LO gate wires of the quad exchanged) | caught by LVS |

![pf_core layout](doc/pf_core_layout.png)

The picture is made by tools/plot_layout.py from the GDS.

## 5. Crossings and mismatch

Each block's shortest bench was run once at ten crossings that the CI corners leave out: ss and ff,
each with bcs and wcs passives, hot and cold, plus ss cold and ff hot with typical passives, all at
1.14 V. `make crossings` runs them from signoff/crossings/potash_front.toml, which CI does not run,
and writes doc/crossings.rst. On commit cb64f9c, with pf_core extracted, every row that signoff
judged there was met. The closest figures are listed below.

| Row | Limit | Closest at a crossing | Where |
|---|---|---|---|
| headroom_if | at least 0.85 V | 0.879 V | ff, bcs, 85 C |
| headroom_switch | at most 50 mV | 29.0 mV | ff, bcs, 85 C |
| headroom_lna | at least 0.40 V | 0.463 V | ss, bcs, -20 C |
| s11 | at most -7 dB | -14.7 dB | ff, wcs, -20 C |
| lna_nf | at most 3.5 dB | 2.57 dB | ss, wcs, 85 C |
| bias_settle | at most 100 ns | 89.3 ns | ss, wcs, 85 C |

The binding crossing (ff, bcs, 1.14 V, 85 C) is also held in CI by the rows headroom_if_hot_low and
headroom_switch_hot_low, which run the lna bench at 1.14 V and 85 C at every corner.

Mismatch is run with 30 fixed-seed samples at tt. The bias start-up holds in every sample (row
bias_startup_mismatch). The baseband offset sigma before trim is 4.77 mV on the extracted core,
where every finger draws its own mismatch. On the schematic, whose multi-finger devices share one
draw, it read 6.83 mV (a `signoff sim` of the offset bench at tt on the finger-split schematic
before the layout, 80 ns records).

## 6. Use

Two commands set up and run everything on a machine of this project's kind, which carries
ngspice 45, Icarus Verilog, Yosys, KLayout, Magic, Netgen, the IHP SG13G2 kit in $PDK_ROOT and
`signoff`.

| Command | What it does |
|---|---|
| `make receive` | Installs the Python packages, builds the sequencer and the core's GDS, and runs the whole front end from power-down at the typical corner, printing its figures |
| `make test` | The same set-up, the unit tests, and `signoff run` on each configuration in signoff/, with the time each took |
| `make crossings` | The block benches at the crossing corners, outside CI, into doc/crossings.rst |

`.ci/run` installs the system packages and calls `make test`. The Python packages are numpy, scipy,
scikit-rf, matplotlib, pytest and klayout (requirements.txt).

## 7. Sign-off

`signoff` is a tool this project needs. It judges the benches against the locked specification
rows in signoff/potash_front.limits.toml, and its last line is the verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is on the pending list, signoff/pending, which
holds every unmet row and every part not built yet with its reason.

## 8. Simulation notes

The sequencer runs in the transient benches as an Icarus Verilog image under ngspice's d_cosim, with
bridges whose delays and edges are set and a kit sg13g2_buf_2 driving each output into the analog
blocks. Its logic therefore draws no supply current there, and active power counts only the OR2 and
the four output buffers of the logic. The wrapper inverts its two inputs for the first 2 ns through
an internal source that drives only a digital gate, because the co-simulation drops levels it
receives at time zero. The power-down and power-up benches use the Yosys netlist on sg13g2 cells
instead, so their flip-flops leak and power up as transistors.

The receive bench is two ngspice runs at each corner and REF phase, driven by benches/receive.sh.
The wake-up run holds pf_top from power-down (PD falls at 10 ns) and ends 660 ns after PD, two IF
periods after the latest RDY. The settled reference is a 220 ns run of pf_analog alone, enabled
with the LO running, whose last two 100 ns windows give the finals. The script restarts a run that
uses no CPU over three polls 20 s apart (three tries at most), because the Icarus shim can deadlock
on its first step.

The noise figure comes from .noise on the LNA with the LO static, and the 50 ohm source is held at
290 K at every corner through dtemp. The conversion gain and the wake-up come from transients, in
which ngspice's devices make no noise.

## 9. Open items

The parts not built yet are the Python model and its bench, the sequencer's stock OpenROAD flow, the
circuit and logic faults and the datasheet. They and the rows that depend on them stand in
signoff/pending with their reasons, and CI prints that list. The follower sinks' VDSAT is above the
headroom budget's 0.12 V, which is also listed there. The LNA draws 4.8 mA at tt against the power
budget's 3.0 mA, because its 6.6 um mirror device no longer matches the 40 um fingers of M1
(doc/failures.rst, section 1.8). Every row holds with it, and active power is 9.0 mW against 12 mW.
The CPU sum of CI sits at the project's 120-minute budget (section 3).
