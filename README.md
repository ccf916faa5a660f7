# Jorna

Jorna is a concurrent dual-band low-noise amplifier for the receiver of a multi-standard radio, on IHP
SG13G2. One input is matched to 50 ohm at 2.45 GHz and 6 GHz, and one output carries both bands into a
mixer input of 500 ohm in parallel with 100 fF. A production tester trims the balance between the bands
on chip.

The input is an inductively degenerated npn13G2 with a second-order match (a series resonator through the
device and a shunt resonator at the pad). Its collector current is split between two NMOS cascodes. One
drives the primary of a magnetically coupled tank (6 GHz pole), the other its secondary (2.45 GHz pole),
and the output is taken from the primary through a source follower. A 5-bit rppd string DAC, hung from VDD
and sunk by a PTAT current, sets the second cascode's gate: steering current into the secondary lowers the
6 GHz gain and keeps the 2.45 GHz gain. In test mode an emitter-follower peak detector, a matched replica
and a PMOS-input StrongARM comparator let a SystemVerilog SAR find the code that puts the 6 GHz gain at
12 dB.

```
 rfin ─┬─ Cdc ─ Lb ─┬─ Q1 (npn13G2, Le to gnd) ── x ─┬─ Mc1 (gate VDD) ── primary  L11 ∥ C11 ─┐
       │            Cx                               └─ Mc2 (gate vb2) ── secondary L22 ∥ C22   k = 0.6
    L1 ∥ C1                                                                                  │
      gnd     PTAT bias ─► Q1 mirror, DAC sink, detector, buffer          primary ─ follower ─ Cout ─ out
 SAR (d_cosim) ─ code ─► DAC ─ vb2          out ─ Cc ─ detector ─ det ─┐
 tester: vbd, vbr = vbd + vthr ─ replica ─ rep ────────────────── StrongARM ─ cmp ─► SAR
```

## Results

All figures are from the schematic: first-cut transistors with estimated wire loads and lumped coils of
Q = 10. The core is not drawn yet. Each row names the bench of signoff/jorna.toml that made it; the
netlist is circuit/jorna.spice with the cells of signoff/jorna.toml.

RESULTS_TABLE

The specification's figures that are not met yet, and the parts not built yet, are in signoff/pending,
which CI prints.

## Using it

Two commands set everything up, on a machine with ngspice, Icarus Verilog, Yosys, the IHP SG13G2 kit under
PDK_ROOT and the sign-off command `signoff`:

| command | what it does |
|---|---|
| `make` | the main job: builds the SAR for ngspice's d_cosim, runs the system bench at tt (trim with the SAR acting, the two-tone window, AC and .noise) and prints its table |
| `make test` | the tests: pytest, then `signoff run` whole on each configuration in signoff/, then prints signoff/pending |

Python needs numpy, scipy, scikit-rf, matplotlib and pytest (`python3 -m pip install numpy scipy
scikit-rf matplotlib pytest`). `make tables` rebuilds the gm/ID and fT tables (build/tables) and their
plots, and `python3 -m jorna.plots` the datasheet's plots from the last sign-off run.

## Sign-off

The project needs the sign-off tool `signoff`, which is installed on the machine and is not part of this
repository. signoff/jorna.toml includes the locked limits (signoff/jorna.limits.toml) and lists the leaf
cells, the benches and the planted faults. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, which is the state of this first
cut.

## Layout of the repository

| folder | contents |
|---|---|
| circuit/ | one block a file: jorna_input, jorna_cascode, jorna_tank, jorna_bias, jorna_buffer (together jorna_core), jorna_dac (typed out by jorna_dac.py), jorna_detector, jorna_comparator, coils.spice, jorna.spice (top level), jorna_sar.spice (the logic in ngspice) |
| rtl/ | the SAR in SystemVerilog and its d_cosim wrapper |
| benches/ | system, sweep, stability, startup and power; blocks/ for the block benches |
| jorna/ | Python: RF figures (rf.py), sizing tables (tables.py), datasheet plots (plots.py) |
| signoff/ | the configuration, the copied locked limits, the pending list |
| tests/ | pytest with known answers; faults/ holds the planted faults |
| docs/ | datasheet, design failures, the review table, CI times, plots |
| doc/ | the second review of the plan |

## References

- M. A. Martins, "Multi-band and Wideband Low Noise Amplifiers", doctoral thesis, Instituto Superior
  Técnico, Technical University of Lisbon, 2008, chapter 5 (the concurrent dual-band LNA with magnetically
  coupled inductors and current steering).
- M. Kamiyama et al., "Multi-Band CMOS Low Noise Amplifiers Utilizing Transformers" (slides, Gunma
  University).
