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
gated reference brings the blocks up and then raises RDY. A charge-pump PLL is to make the LO from
REF. It is built on schematics beside the front end, with its own PLLPD pin and its pump fed from
pf_bias. At each PLL wake its control logic searches the VCO's four bands with VTUNE at its preset,
then closes the loop and raises LOCK. It is not joined to the front end yet (the dashed path).

```
 RFIN -- Lg --+-- Cdc -- M1 -- M2 --+ primary      secondary +-- gm quad -- IF -- followers -- IFP, IFN
              |          |          |        BALUN (CT)      |      |                 + clamps
              |          Ls       VDDLNA           CT bias --+   switch quad -- LO buffer -- LOP, LON
 REF -- OR2(PD) -- pf_seq -- bias_en, pre, clamp, RDY               pf_bias -- every block
  |                                                                    |
  +-- OR2(PLLPD) -- PFD -- CP -- pf_lf -- VCTRL -- LC VCO -- squarers -+- - - LOSEL, not built
       |            ^    (IB_CP)    (HOLD)         (BAND)              |
       |            +------------ six 2/3 cells, N = 120 + CH ---------+
       +-- pf_pllctl: band search, HOLD, LOCK, TIMEOUT
```

The cells are listed below. The four analog leaf cells are drawn, each by one klayout.db script in
layout/ with the helpers of layout/draw.py, and every bench simulates their extractions. The wires
between blocks carry estimated capacitance in pf_analog.

| Cell | File | Content |
|---|---|---|
| pf_core | cells/pf_core.spice, layout/pf_core.py | LNA M1 and M2, DC block, gate bias mirror with 30 kohm rppd and precharge switch, tank de-Q rppd, transconductors, switch quad, loads, IF capacitors, gain trim |
| pf_lobuf | cells/pf_lobuf.spice, layout/pf_lobuf.py | Two inverter chains, each opened by a NOR with PD |
| pf_bbsf | cells/pf_bbsf.spice, layout/pf_bbsf.py | NMOS followers, sinks, PMOS drain switches and output clamps |
| pf_bias | cells/pf_bias.spice, layout/pf_bias.py | Beta-multiplier with start-up, power-down switches and output mirrors |
| pf_coils | cells/pf_coils.spice | Lumped gate coil (10 nH), degeneration coil and balun, outside the drawn blocks |
| pf_vco | cells/pf_vco.spice | NMOS cross-coupled LC VCO with resistor tail, AC-coupled MOS varactors on a bypassed control node, cap_cmim fixed capacitance and a 2-bit switched cap_cmim bank BAND[1:0], AC-coupled squarers |
| pf_vco_coil | cells/pf_vco_coil.spice | Lumped 5 nH centre-tapped tank coil, Q 10 at 2.44 GHz |
| pf_div23, pf_divider | cells/ | TSPC 2/3 cell, and the level that chains six of them for N = 120 + CH[1:0] |
| pf_pfdcp | cells/pf_pfdcp.spice | PFD with reset delay, current-steering pump with a unity-gain idle buffer, VCTRL preset in power-down |
| pf_lf | cells/pf_lf.spice | Passive loop filter, rppd and cap_cmim, 25.4 pF; the VCO's series resistor and control node are its third pole |
| pf_pll | cells/pf_pll.spice | Level: REF gate, PLL leaves and coil, with the PLLPD, BAND and HOLD pins |
| pf_pllctl | rtl/pf_pllctl.sv | Band search, lock detector with delay-gate sampling, REF-loss check and time-out, on the PLL's gated REF and the divider |
| pf_logic | rtl/pf_logic.sv | pf_seq and pf_pllctl as the one block that the stock flow routes |
| pf_analog, pf_top | cells/ | Levels: the analog blocks, then the reference OR2 and the sequencer |
| pf_seq | rtl/pf_seq.sv | Wake-up sequencer, co-simulated by ngspice's d_cosim and synthesised to sg13g2 cells |

## 2. Results

The datasheet, doc/datasheet.rst, gives the pins, every row of the specification with its limit,
typical and worst figure and where each comes from, the model's stage figures, the gain trim, the
wake-up timing, the crossing and mismatch results, the drawn blocks with their areas and every
unmet row. The other
documents are listed below.

| Document | Content |
|---|---|
| doc/datasheet.rst | Datasheet, with its tables written from the last signoff runs by tools/datasheet_tables.py |
| doc/design_review.rst | Plan review findings and what covers each |
| doc/failures.rst | Design failures met, with their causes and fixes |
| doc/crossings.rst | Block benches at the crossing corners (`make crossings`) |
| doc/twotone.rst | Two-tone IIP3 of the chain and of each stage on transistors at tt and ss_hot, beside the model's (`make twotone`) |
| doc/gain_trim.rst | Conversion gain of each gain-trim code at tt (`make gain_trim`) |
| doc/pll_lock.rst | The PLL on transistors from PLLPD falling, beside the loop model (`make pll_lock`) |
| doc/pll_codes.rst | The divider chain at every channel code at tt (`make pll_codes`) |

## 3. Use

Two commands set up and run everything on a machine of this project's kind, which carries
ngspice 45, Icarus Verilog, Yosys, OpenROAD with its flow scripts in $FLOW_HOME, KLayout, Magic,
Netgen, the IHP SG13G2 kit in $PDK_ROOT and `signoff`.

| Command | What it does |
|---|---|
| `make receive` | Installs the Python packages, builds the sequencer and the blocks' GDS, and runs the whole front end from power-down at the typical corner, printing its figures |
| `make test` | The same set-up, the unit tests, and `signoff run` on each configuration in signoff/, with the time each took |
| `make crossings` | The block benches at the crossing corners, outside CI, into doc/crossings.rst |
| `make twotone` | The two-tone transistor runs of the chain and of each stage at tt and ss_hot, beside the model's, into doc/twotone.rst |
| `make gain_trim` | The conversion gain of each gain-trim code at tt, into doc/gain_trim.rst |
| `make plots` | The model's curves for the datasheet, from a model run at tt |
| `make pll_lock` | The PLL on transistors with pf_pllctl co-simulated, from PLLPD falling through the band search to LOCK, at tt and at ff, 1.26 V, -20 C with wcs passives, beside the loop model, into doc/pll_lock.rst |
| `make pll_codes` | The divider chain at each code of CH[1:0] at tt, into doc/pll_codes.rst |

`.ci/run` installs the system packages and calls `make test`. The last six commands are not part
of CI, because their runs are too long for it. The Python packages are numpy, scipy, scikit-rf,
matplotlib, pytest and klayout (requirements.txt).

## 4. Sign-off

`signoff` is a tool this project needs. It judges the benches against the locked specification
rows in signoff/potash_front.limits.toml, and its last line is the verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is on the pending list, signoff/pending, which
holds every unmet row and every part not built yet with its reason.

## 5. Time and CPU

`.ci/run` in a clean clone of commit 5d5dedd beside a copy of the shared folder, with an empty HOME,
passed in 1,928 s (32 minutes) on this project's 8-core development machine, which also runs its
CI. One ngspice run of `make pll_lock` held one core of the machine for the whole time. The CI run
used 10,571 CPU s (176 CPU minutes, user and system time from /usr/bin/time around `.ci/run`, the
build and the unit tests included). Each configuration's `signoff run` is listed below, as
`make test` prints it from /usr/bin/time.

| Configuration | Verdict | Wall | CPU (user and system) |
|---|---|---|---|
| signoff/pf_bbsf.toml | SIGNOFF PASS | 13.4 s | 47.6 s |
| signoff/pf_bias.toml | SIGNOFF PASS | 10.6 s | 51.6 s |
| signoff/pf_core.toml | SIGNOFF PASS | 114.7 s | 450.0 s |
| signoff/pf_lobuf.toml | SIGNOFF PASS | 20.4 s | 92.8 s |
| signoff/potash_front.toml | SIGNOFF PASS | 1,731.1 s | 9,903.5 s |

A second clean-clone run, of commit bc52b6d (the same circuits and benches, with the lock
document and the edge reader changed) and with no other job on the machine, passed in 1,881 s and
11,167 CPU s: potash_front.toml took 1,678 s and 10,463 CPU s, pf_core.toml 124 s and 469 CPU s.
In the run of 5d5dedd the rows of potash_front.toml took 1,322 s and its four planted faults 408 s
of wall time. The
clean-clone run of 22e12fd, before the PLL and with no other job on the machine, took 1,707 s and
9,869 CPU s, and one of c23984f took 8,595 CPU s for the same work as 22e12fd, so CPU time varies
by about 15 % on this machine, and more while other jobs run.

The PLL's benches were timed in the same clone after the CI run, each at the four corners on one
core with /usr/bin/time around `signoff sim`, while the `make pll_lock` run still held one core.
The table below gives their CPU time. The planted fault pump_down_wide runs the cp bench once more
at the four corners.

| Bench | CPU at four corners | Earlier run of the same decks |
|---|---|---|
| vco | 85.1 s | 52.4 s |
| div | 583.1 s | 396.7 s |
| cp | 89.3 s | 50.9 s |
| pll_model | 216.5 s | 128.2 s |
| In all | 974.0 s | 628.2 s |

The earlier column is a run of the same decks in the working tree before commit e8e8cce, four
benches at once on the same machine. The PLL's share of CI is 15 CPU minutes. It was met in the
earlier run (10.5 minutes, 11.3 with the fault's cp runs) and missed in the clean-clone run (16.2
minutes, about 17.7 with them), and it stays on signoff/pending with the whole CI's time.

The project allows the whole signoff run 120 CPU minutes and CI 30 minutes on 8 cores, so neither is
met, and both stay on signoff/pending (ci_cpu). The receive bench dominates: in the run of 22e12fd
its 16 ngspice runs reported 5,430 s of analysis time, 10 to 13 minutes a corner and REF phase. The
wake-up record ends 360 ns after PD at the latest phase, against 660 ns before, but with the LO
buffer, followers and bias extracted every time step costs about 1.7 times as much as with the core
alone (doc/failures.rst, section 6.6). On a 2-core machine the same CPU time would take about 90
minutes. No single run is longer there than on 8 cores, so no time-out is reached, but CI was not
run on such a machine.
