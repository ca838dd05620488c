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

RESULTS_HERE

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
