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
 rfin ─┬─ Cdc ─ Lb ─┬─ Q1 (npn13G2, Le to vss) ── x ─┬─ Mc1 (gate VDD) ── primary  L11 ∥ C11 ─┐
       │            Cx                               └─ Mc2 (gate vb2) ── secondary L22 ∥ C22   k = 0.6
    L1 ∥ C1                                                                                  │
      vss     PTAT bias ─► Q1 mirror, DAC sink, detector, buffer          primary ─ follower ─ Rout ─ Cout ─ out
 SAR (d_cosim) ─ code ─► DAC ─ vb2          out ─ Cc ─ detector ─ det ─┐
 tester: vbd, vbr = vbd + vthr ─ replica ─ rep ────────────────── StrongARM ─ cmp ─► SAR
```

## Results

The netlist that is signed off, **extracted**: circuit/jorna.spice with the drawn core as Magic extracts it
(capacitance only; parallel fingers merged by layout/merge.py; Q1's drawn base and emitter wiring as
resistors), lumped coils of Q = 10, the input's bondpad load, and the schematic DAC, detector and
comparator, which are not drawn yet (signoff's table therefore writes "met on the schematic" for every row).
Every RF bench feeds the IP through the package (benches/package.spice): vdd through a 1 nH, 0.1 ohm bond
wire, vss to the board through 0.1 nH and 0.05 ohm, each wire judged over half to twice its value by the row
stability_spread. The mixer sits on the same die, on out with no pad, and returns to vss; the core carries
57.5 pF of decoupling, 49.7 pF of it damped through 4 ohm, and the tank capacitors return to vdd (datasheet,
section Supply, ground and package).

Figures: the CI run on a clean clone of commit 3ee9a22 pinned to two cores (`taskset -c 0,1 bash .ci/run`,
46.9 minutes; `signoff run signoff/jorna.toml`; its times are in CI times). Gains are from the source's EMF to
`out` loaded by 500 ohm || 100 fF, at the code that the on-chip trim found.

| row (bench) | limit | netlist | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| main: two-tone gain after the trim, lesser band (system) | >= 9 dB | extracted | 12.13 | 12.75 | 12.63 | 11.94 |
| gain_2g45 at the trimmed code (system) | >= 9 dB | extracted | 17.69 | 16.81 | 16.30 | 16.44 |
| gain_6g at the trimmed code (system) | >= 9 dB | extracted | 12.19 | 12.92 | 12.80 | 11.97 |
| trim code found by the SAR (system) | | extracted | 15 | 8 | 5 | 15 |
| trim: distance of G6 from 12 dB (system) | <= 1.5 dB | extracted | 0.19 | 0.92 | 0.80 | 0.04 |
| s11_2g45, worst over 2.35-2.55 GHz and 32 codes (sweep) | <= -8 dB | extracted | -18.07 | -14.62 | -13.97 | -14.02 |
| s11_6g, worst over 5.9-6.1 GHz and 32 codes (sweep) | <= -8 dB | extracted | -21.71 | -19.76 | -18.83 | -20.00 |
| nf_2g45 (system, .noise) | <= 4.5 dB | extracted | 1.85 | 1.62 | 2.35 | 1.44 |
| nf_6g (system, .noise) | <= 5.5 dB | extracted | 4.37 | 3.93 | 5.04 | 3.19 |
| nf_6g_in_use: a slow part trimmed at 27 C and 1.2 V, nf_6g at 85 C and 1.08 V at its stored code, vthr as the procedure's / 6.98 mV lower (in_use, own row, unmet) | <= 5.5 dB | extracted | | | 5.44 / 5.59 | |
| balance_range: travel of G6 - G2.45 over 32 codes (sweep) | >= 6 dB | extracted | 16.43 | 14.68 | 14.56 | 17.46 |
| the same over codes 0 to 30 (sweep, printed) | | extracted | 8.94 | 7.82 | 7.84 | 9.54 |
| balance_monotonic: reversals (sweep) | 0 | extracted | 0 | 0 | 0 | 0 |
| balance range and reversals, 10 mismatch samples at tt (sweep) | >= 6 dB, 0 | extracted | 16.27 to 16.63, 0 | | | |
| stability: least mu, 0.1-20 GHz, 32 codes (stability) | >= 1 | extracted | 1.0120 | 1.0157 | 1.0144 | 1.0103 |
| least mu from 1 to 20 GHz, printed (stability) | | extracted | 1.647 | 1.786 | 1.776 | 1.531 |
| stability_spread: least mu, 0.1-20 GHz, 8 codes, four spread ends (stability_spread, own row) | >= 1 | extracted | 1.0120 | 1.0157 | 1.0144 | 1.0103 |
| least mu from 1 to 20 GHz at the spread ends, printed (stability_spread) | | extracted | 1.630 | 1.766 | 1.751 | 1.515 |
| startup: reference after 10 ns and 10 us ramps (startup) | 0.95 to 1.05 | schematic bias | 1.000 | 1.000 | 1.000 | 1.000 |
| power, test mode off (power, transient; the same at the operating point) | <= 15 mW | extracted | 11.13 | | | |
| spread_before_trim: G6 at the reset code 14 (system, printed) | none | extracted | 12.52 | 11.46 | 10.59 | 12.27 |
| dac_settle (dac_settling, own row) | <= 80 ns | schematic DAC | 52.2 | 59.2 | 65.7 | 45.3 |
| detector_settle (detector_step, own row) | <= 40 ns | schematic detector | 13.3 | 15.9 | 7.3 | 18.3 |
| model_agreement: worst model - transistors over both bands and 32 codes (model) | <= 1 dB | model, extracted | 0.05 | 0.06 | 0.09 | 0.14 |
| model_fit_bounds: the model's input fit values on a bound of their range (model, own row) | 0 | model | 0 | 0 | 0 | 0 |
| model_trim: trim error in the model, worst of 12 mismatch samples (model_trim) | <= 1.5 dB | model | 0.53 | 0.81 | 0.75 | 0.40 |
| spread_before_trim_mismatch: G6 at code 14 over the samples (model_trim, printed) | none | model | 12.06 to 12.63 | 10.88 to 11.62 | 10.23 to 10.76 | 11.70 to 12.40 |
| model_trim_tone: output under the -25 dBm 6 GHz tone, model against transistors, code 14 (model, own row) | <= 0.1 dB | model, extracted | 0.098 | 0.553 | 0.482 | 0.149 |
| model_detector: det - rep under that tone, model against transistors (model, own row) | <= 1 mV | model, extracted | 1.65 | 3.43 | 2.71 | 4.96 |
| model_replica: det - rep with no signal, detector block (replica, own row) | <= 5 mV | schematic detector | 0.000 | 0.000 | 0.000 | 0.000 |
| p1db_2g45 / p1db_6g of the model (model, stretch). These are the model's figures. The drawn circuit compresses earlier: on transistors its input P1dB at 2.45 GHz fails -20 dBm at tt and at the slow corners (design review R31): -21.29 (tt, code 14), -21.85 (ss_cold, code 8) and -21.41 dBm (ss_hot, code 5), compression bench outside CI, drawn core of commit b47582a | >= -20 dBm | model | -16.9 / -18.0 | -18.4 / -19.6 | -17.3 / -17.7 | -14.6 / -17.6 |
| logic_bench: failed checks of the SAR's bench, of 3687 (logic) | 0 | RTL | 0 | | | |
| logic_reset: outputs unknown after reset (logic) | 0 | RTL | 0 | | | |
| flow_setup / flow_hold: worst slack, slow and fast, 5 % derate, 25 MHz (flow) | >= 0 ns | routed SAR | 30.77 / 0.176 | | | |
| flow_violations: router violations (flow) | 0 | routed SAR | 0 | | | |

signoff/core.toml (the drawn core alone: DRC, LVS, extraction and core_gain at the four corners, and the
planted layout fault iref_via_missing, caught by LVS) ends in SIGNOFF PASS in the same CI run. The planted
circuit fault c1_behind_lb (C1 behind Lb, in the drawing and the schematic alike) is caught by s11_6g:
-3.04 to -2.44 dB over the corners. The second circuit fault, replica_sink_doubled (the replica's sink drawn
at twice the detector's), moves the model's detector offset and is caught by model_replica on the replica
bench (14.1 to 22.7 mV, seconds a corner); the logic fault sar_keeps_bit_on_low (the SAR keeps a bit on
cmp = 0) is caught by logic_bench (938 failed checks). Every locked row is built, run in CI and met at the four
corners on the extracted core with the package, model_agreement included. Three of the project's own rows are
unmet and on the pending list, so signoff/jorna.toml ends in SIGNOFF OPEN: model_trim_tone and
model_detector, the model's large-signal rows under the trim tone (Design failures, section Model), and
nf_6g_in_use, the 6 GHz noise figure at 85 C and 1.08 V of a slow part trimmed at 27 C (datasheet, section G6
in use; three attempts in Design failures, section Core).

The trim with five mismatch samples at ss_hot and ff_cold, the crossings, the compression runs and the noise
breakdowns are in doc/review.md; they were run before the package and are named there with their commit.
The specification's figures that are not met yet, and the parts not built yet, are in signoff/pending, which
CI prints.

## Using it

Two commands set everything up, on a machine with ngspice, Icarus Verilog, Yosys, OpenVAF, OpenROAD with its
flow scripts (ORFS) under FLOW_HOME, KLayout, the IHP SG13G2 kit under PDK_ROOT and the sign-off command
`signoff`:

| command | what it does |
|---|---|
| `make` | the main job: builds the SAR for ngspice's d_cosim, the model (OpenVAF) and the drawn core, runs the system bench at tt on the extracted core (trim with the SAR acting, then both tones at the trimmed code, AC and .noise there; about 8 minutes on one core, said before it starts) and prints its table and where its run folder is |
| `make test` | the tests: builds the drawn core, then two jobs side by side: the Touchstone files and pytest, and `signoff run` whole on each configuration in signoff/ (signoff/core.toml: the drawn core alone; signoff/jorna.toml: the whole circuit on the extracted core, the model, the logic and its flow), which then prints signoff/pending |

Python needs numpy, scipy, scikit-rf, matplotlib, pytest and gdstk (`python3 -m pip install numpy scipy
scikit-rf matplotlib pytest gdstk`). `make layout` draws the core (build/gds/jorna_core.gds, never committed):
layout/core.py places the blocks that layout/input_stage.py, cascode.py, tank.py, bias.py and buffer.py draw
from the kit's PCells (KLayout's Python, library SG13_dev), writes Q1's drawn base and emitter wiring
resistance (build/gds/jorna_core.wiring.json, which tests/test_layout.py holds circuit/jorna.spice to).
`make extracted` then takes Magic's extraction through `signoff extract` (which matches it to the schematic
first) and merges its parallel fingers (layout/merge.py) into the netlist that every row simulates. `make picture` redraws doc/layout.png. `make tables` rebuilds the gm/ID and fT tables (build/tables) and their
plots, and `make plots` the datasheet's plots from the last sign-off run. `make flow` takes the SAR
through the kit's stock OpenROAD flow (the flow's own `make lvs` fails as installed and is left out), `make
touchstone` writes the whole circuit's S-parameters at every code into build/touchstone, `make drift` runs
G6 at the reloaded code over temperature and supply, and `make package` the package's two checks at ff_cold, a
current step into vdd and mu to 100 GHz (all three through benches/datasheet.toml, outside CI). The datasheet,
doc/datasheet.md, has the tester procedure and the model's use.

## Sign-off

The project needs the sign-off tool `signoff`, which is installed on the machine and is not part of this
repository. signoff/jorna.toml includes the locked limits (signoff/jorna.limits.toml) and lists the leaf
cells, the benches and the planted faults. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, which is the state of
signoff/jorna.toml while the model's two large-signal rows and nf_6g_in_use are unmet;
signoff/core.toml ends in SIGNOFF PASS.

## Layout of the repository

| folder | contents |
|---|---|
| circuit/ | one block a file: jorna_input, jorna_cascode, jorna_tank, jorna_bias, jorna_buffer (together jorna_core), jorna_dac (typed out by jorna_dac.py), jorna_detector, jorna_comparator, coils.spice, jorna.spice (top level), jorna_sar.spice (the logic in ngspice) |
| rtl/ | the SAR in SystemVerilog and its d_cosim wrapper |
| tb/ | the SAR's self-checking testbench and its reset test |
| flow/ | the SAR's ORFS configuration, timing constraints and the one script (run.py) |
| model/ | the Verilog-A model (jorna_lna.va) |
| benches/ | system, in_use (the trim at 27 C, then noise at the corner), sweep, stability, stability_spread, startup, power, core, model, model_trim, replica and logic; blocks/ for the block benches; crossings.toml, compression.toml and datasheet.toml (touchstone, drift), run outside CI |
| layout/ | the drawn core: kit PCells and drawing primitives (kit.py), one script a block, core.py, the wiring resistance (wiring.py), the extraction's finger merge (merge.py) |
| jorna/ | Python: RF figures (rf.py), the model's parameter fit (model.py), sizing tables (tables.py), datasheet plots (plots.py) |
| signoff/ | the configuration, the copied locked limits, the pending list |
| tests/ | pytest with known answers; faults/ holds the planted faults |
| doc/ | the design review's tables (design_review.rst), the datasheet, design failures, the reviews' longer evidence (review.md), CI times, plots |

## References

- M. A. Martins, "Multi-band and Wideband Low Noise Amplifiers", doctoral thesis, Instituto Superior
  Técnico, Technical University of Lisbon, 2008, chapter 5 (the concurrent dual-band LNA with magnetically
  coupled inductors and current steering).
- M. Kamiyama et al., "Multi-Band CMOS Low Noise Amplifiers Utilizing Transformers" (slides, Gunma
  University).
