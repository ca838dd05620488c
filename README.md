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

The cells are listed below.

| Cell | File | Content |
|---|---|---|
| pf_core | cells/pf_core.spice | LNA M1 and M2, DC block, gate bias mirror with 30 kohm rppd and precharge switch, tank de-Q rppd, transconductors, switch quad, loads, IF capacitors, gain trim |
| pf_lobuf | cells/pf_lobuf.spice | Two inverter chains, each opened by a NOR with PD |
| pf_bbsf | cells/pf_bbsf.spice | NMOS followers, sinks, PMOS drain switches and output clamps |
| pf_bias | cells/pf_bias.spice | Beta-multiplier with start-up, power-down switches and output mirrors |
| pf_coils | cells/pf_coils.spice | Lumped gate coil, degeneration coil and balun, outside the drawn core |
| pf_analog, pf_top | cells/ | Levels: the analog blocks, then the reference OR2 and the sequencer |
| pf_seq | rtl/pf_seq.sv | Wake-up sequencer, co-simulated by ngspice's d_cosim and synthesised to sg13g2 cells |

## 2. Results

The figures below come from `signoff run signoff/potash_front.toml` as CI runs it, in a clean clone
of commit 8b11c34 with an empty HOME (SIGNOFF OPEN, 1354 s on 8 cores). An earlier run on commit
696c13c gave the same value for every row the two share. Every figure is simulated on the schematic
netlists with estimated wire capacitance, since no block is drawn yet. Where a row is run at both REF
phases, the tt column gives pd_to_ref_ns = 2 and 48.

The specification's rows are listed first.

| Row | Bench | Limit | tt | Worst | Worst at |
|---|---|---|---|---|---|
| function_tt | receive | at least 14 dB | 22.78 / 22.78 dB | 22.78 dB | tt |
| conversion_gain | receive | at least 14 dB | 22.78 / 22.78 dB | 20.35 dB | ss_cold |
| wake_settle | receive | at most 500 ns | 205.7 / 251.7 ns | 272.3 ns | ss_cold, 48 ns |
| rdy_after_settle | receive | at least 0 ns | 197.3 / 197.3 ns | 176.8 ns | ss_cold |
| rdy_by | receive | at most 500 ns | 403.1 / 449.1 ns | 449.1 ns | ss_hot, 48 ns |
| active_power | receive | at most 12 mW | 7.36 mW | 7.36 mW | tt |
| pd_current | pdcurrent (85 C) | at most 5 uA | 0.135 uA | 0.790 uA | ff_cold |
| s11 | lna | at most -7 dB | -19.5 dB | -17.6 dB | ff_cold |
| s11_stretch | lna | at most -10 dB | -19.5 dB | -17.6 dB | ff_cold |
| lna_nf | lna | at most 3.5 dB | 2.04 dB | 2.39 dB | ss_hot |
| lna_stability | lna | mu at least 1 | 1.023 | 1.023 | ss_hot |
| bias_startup | bias_start | at least 0.97 | 0.9999 | 0.9986 | ss_hot |
| bb_offset_sigma | offset (30 samples) | stretch, no limit | 7.45 mV | | tt |
| seq_bench | seq_sim | 0 failures | 0 | 0 | |
| seq_reset | seq_sim | 0 unknown | 0 | 0 | |
| model_agreement, iip3, cascade_nf | model | | not built | | |
| seq_setup_slack, seq_hold_slack, seq_route | seq_flow | | not built | | |

The project's own rows follow. They hold the headroom, calibration, start-up and power-up cases of
the plan review (doc/design_review.rst).

| Row | Bench | Limit | tt | Worst | Worst at |
|---|---|---|---|---|---|
| nf_calibration | lna | within 0.01 dB of 0 | 0.0000 dB | 0.0000 dB | every corner |
| headroom_lna | lna | at least 0.40 V | 0.572 V | 0.487 V | ss_cold |
| headroom_if | lna | at least 0.85 V | 0.924 V | 0.852 V | ss_hot |
| headroom_switch | lna | at most 50 mV | 37.3 mV | 45.9 mV | ss_hot |
| headroom_baseband | lna | at least 0.25 V | 0.417 V | 0.336 V | ss_hot |
| coil_k, coil_q_balun, coil_q_gate | coils | 0.70, 8 and 10 | 0.700, 8.0, 10.0 | | tt only |
| bias_kick_off | bias_start | at most 1 % | 0.33 % | 0.45 % | ff_cold |
| bias_overshoot | bias_start | at most 3 % | 0 % | 0.0001 % | ff_cold |
| bias_settle | bias_start | at most 100 ns | 60.2 ns | 81.1 ns | ss_hot |
| wake_lna_current | receive | at most 500 ns | 115.5 / 161.3 ns | 253.0 ns | ss_cold, 48 ns |
| powerup_state | powerup | 0 wrong outputs | 0 | 0 | |
| powerup_current | powerup | at most 5 uA | 0.025 uA | 0.048 uA | ff_cold |
| lo_buffer_current | lobuf | at most 1.6 mA | 0.99 mA | 1.08 mA | ff_cold |
| follower_release | bbsf | at most 20 ns | 4.65 ns | 5.33 ns | ss_hot |

The wake-up at tt is plotted below from the run on commit 696c13c (receive bench, pd_to_ref_ns = 2),
made by tools/plot_receive.py. The dashed lines are the reference copy, which starts at its settled
operating point with the LO running and gives the final values.

![Wake-up at tt](doc/wake_tt.png)

One receive run takes about 15 minutes of one core at tt (879 s for pd_to_ref_ns = 2 in the CI run,
with eight runs sharing the eight cores), above the 4 minutes the plan allows. The whole CI run took 1365 s on
8 cores.

## 3. Use

Two commands set up and run everything on a machine of this project's kind, which carries
ngspice 45, Icarus Verilog, Yosys, the IHP SG13G2 kit in $PDK_ROOT and `signoff`.

| Command | What it does |
|---|---|
| `make receive` | Installs the Python packages, builds the sequencer, and runs the whole front end from power-down at the typical corner, printing its figures |
| `make test` | The same set-up, the unit tests, and `signoff run` on each configuration in signoff/, with the time each took |

`.ci/run` installs the system packages and calls `make test`. The Python packages are numpy, scipy,
scikit-rf, matplotlib and pytest (requirements.txt).

## 4. Sign-off

`signoff` is a tool this project needs. It judges the benches against the locked specification
rows in signoff/potash_front.limits.toml, and its last line is the verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is on the pending list, signoff/pending, which
holds every unmet row and every part not built yet with its reason.

## 5. Simulation notes

The sequencer runs in the transient benches as an Icarus Verilog image under ngspice's d_cosim, with
bridges whose delays and edges are set and a kit sg13g2_buf_2 driving each output into the analog
blocks. Its logic therefore draws no supply current there, and active power counts only the OR2 and
the four output buffers of the logic. The wrapper inverts its two inputs for the first 2 ns through
an internal source that drives only a digital gate, because the co-simulation drops levels it
receives at time zero. The power-down and power-up benches use the Yosys netlist on sg13g2 cells
instead, so their flip-flops leak and power up as transistors.

The noise figure comes from .noise on the LNA with the LO static, and the 50 ohm source is held at
290 K at every corner through dtemp.

## 6. Open items

The parts not built yet are the Python model and its bench, the sequencer's stock OpenROAD flow, the
drawn and extracted pf_core, the planted faults, the crossing runs and the datasheet. They and the
rows that depend on them stand in signoff/pending with their reasons, and CI prints that list. The
receive run's CPU time is above the plan's 4 minutes, and the IF node and switch headroom at ss_hot
have less than 5 mV of margin.
