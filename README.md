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

`.ci/run` in a clean clone of commit 00909f5 beside a copy of the shared folder, with an empty HOME,
passed in 1,679 s (28.0 minutes) on this project's 8-core development machine, which also runs its
CI, with nothing else running. It used 10,313 CPU s (172 CPU minutes, user and system time from
/usr/bin/time around `.ci/run`, the build and the unit tests included). That is within the
30 minutes on 8 cores and over the budget of 120 CPU minutes, so ci_cpu is open in
signoff/pending. Each configuration's `signoff run` is listed below, as `make test` prints it from
/usr/bin/time.

| Configuration | Verdict | Wall | CPU (user and system) |
|---|---|---|---|
| signoff/pf_bbsf.toml | SIGNOFF PASS | 12.2 s | 43.7 s |
| signoff/pf_bias.toml | SIGNOFF PASS | 12.2 s | 58.5 s |
| signoff/pf_core.toml | SIGNOFF PASS | 105.8 s | 412.5 s |
| signoff/pf_lobuf.toml | SIGNOFF PASS | 17.2 s | 83.9 s |
| signoff/potash_front.toml | SIGNOFF PASS | 1,501.0 s | 9,696.3 s |

CPU time depends on the machine. The clean-clone run of f1738da, with the same benches and corners,
took 5,060 CPU s and 946 s on a faster machine, where pf_core.toml took 208 CPU s against 413 s
here and the receive bench's 16 runs 2,513 s of ngspice analysis time against 4,794 s here. The
clean-clone run of bc52b6d took 11,167 CPU s and 1,881 s on the machine of an earlier session. On
a machine as slow as this one, a 2-core machine would need about 86 minutes of wall time.

The table below gives each bench of potash_front.toml at its own corners and samples, the planted
faults apart, on the faster machine. The receive bench is ngspice's analysis time of its 16 runs in
the CI run of f1738da. The others were timed after it in the same clone with /usr/bin/time around
`signoff sim` of that bench alone, three benches at a time and the `make pll_lock` run beside them.

| Bench | CPU s | Runs |
|---|---|---|
| receive | 2,513 | 8 wake-up runs of 183 to 257 s and 8 settled runs of 87 to 111 s, both REF phases at four corners |
| offset | 591 | 30 mismatch samples at tt |
| model | 403 | four corners |
| pll_model | 370 | four corners, the band search, the kept band's staircase and the filter's AC run |
| div | 205 | four corners, from a 2.85 GHz clock |
| bias_start | 118 | four corners and 30 mismatch samples |
| seq_flow | 108 | pf_seq and pf_pllctl through the stock flow |
| vco | 101 | four corners, four bands |
| powerup, pdcurrent | 143 | four corners each |
| cp, lobuf, lna, bbsf, coils | 99 | four corners each (coils at tt) |
| pll_sim, seq_sim | 10 | no corners |

The PLL's benches (vco, div, cp, pll_model and pll_sim) take 720 CPU s on the faster machine,
within their share of 15 CPU minutes; on a machine as slow as this one they would take about twice
that. The planted faults took 204 s of wall time in the CI run of f1738da and 312 s in that of
00909f5. The locked rows conversion_gain, wake_settle, rdy_after_settle and rdy_by name both REF
phases at every corner, so the receive bench keeps both phases at every corner in CI
(doc/failures.rst, section 6.8).
