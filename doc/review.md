# Review findings and how they are handled

The longer evidence of the reviews' findings R1 to R34, and of R44 and R48. Every review's table, with each
finding's severity and the run that covers it, is the design review (design_review.rst in this folder); the
findings R35 to R48 stand there, with the longer evidence of R46 in CI times (section The 2-core sign-off).

The plan's design review found R1 to R14; the review of the first cut on transistors found R15 to R26:
R15 to R22 and R25 are in the second table, and R18, R23, R24 and R26 of the model and the trim in the third.
The review of the drawn core, the model and the logic found R27 to R34; R27, R32, R33 and R34 are in the
fourth table; R28 is held by the own row nf_6g_in_use, unmet (design review), and R29 to R31 are not taken up
yet. Each row names the run that shows the finding handled, or says plainly that it is still open. The
figures of the first table are from the schematic of the first cut (circuit/jorna.spice with the cells of
signoff/jorna.toml: first-cut transistors, estimated wire loads, lumped coils), as it stood when they were run;
the core has changed since (Design failures, section Core).

Two kinds of run are named:
- **CI**: the whole sign-off of a CI run on a clean clone (`signoff run signoff/jorna.toml`; each table
  names its commit, and the times are in CI times). It runs the benches that carry rows: system, sweep,
  stability, startup, power, dac_settling, detector_step, model, model_trim, replica, logic and flow. In the
  first table, CI is the run of commit f7a9128 (before the package) unless a row names commit 713ec5e, the
  last CI run, on the package.
- **block**: `signoff sim signoff/jorna.toml BENCH --corner C` on the same netlists, outside CI (`make
  sweeps` runs them all). The block benches op, split, passives, bias_op, comparator_offset and sar_cosim
  carry no row, so the sign-off run does not run them.
  These runs were made on 2026-12-23/24 with the cells as committed here: op and split
  after the DAC's last change (commit 1817ff8), bias_op with its jorna_dac load (commit a9696ac), and
  comparator_offset, detector_step, passives and sar_cosim, whose cells and benches did not change
  after them, on commit ce5f096.

| id | finding | how it is handled | shown by |
|---|---|---|---|
| R1 | headroom of Q1 under the cascode | The plan's VGS budget of 0.52 V can't be met by any width on this kit (0.67 V at 400 um, ss_cold). We budget VCE(Q1) >= 0.3 V instead, from a measured fT knee (doc/failures.md), with cascodes at L = 0.2 um. | block op: tt VBC 0.32 V, VCE 0.53 V, VBE + VGS 1.52 V; ss_cold VBC 0.50 V, VCE 0.40 V, VBE + VGS 1.58 V; ss_hot VCE 0.37 V; ff_cold VCE 0.68 V |
| R2 | steering law referred to VDD | DAC string hung from VDD and sunk by a PTAT current, tap 31 = VDD; the off tap lies at least 447 mV below VDD (ss_cold). The split follows the drop more softly than the UT law, so the k table was set from the gain sweep. | block split at code 16: alpha6 0.246 (tt, 27 C), 0.250 (ss_cold, -40 C), 0.254 (ss_hot, 85 C), 0.244 (ff_cold); CI dac_settling (off tap 593 mV below VDD at tt, 447 at ss_cold, 672 at ss_hot, 489 at ff_cold); CI sweep rows balance_range and balance_monotonic |
| R3 | supply ripple moves the split | vb2 bypassed to VDD by 1.0 pF in jorna_cascode | block split: G6 moves -0.015 dB (tt), -0.031 dB (ss_cold), -0.038 dB (ss_hot) and -0.007 dB (ff_cold) for a 10 mV supply step at code 16 |
| R4 | C1 had no pad port | C1 sits at rfin in jorna_input, pad capacitance counted | CI sweep rows s11_2g45 and s11_6g at every corner (worst -9.15 dB at 2.45 GHz and -11.13 dB at 6 GHz, both ff_cold); the planted fault c1_behind_lb fails s11_6g (CI faults: -3.77 to -2.79 dB over the corners) |
| R5 | cascode node capacitance | C_x counted in the sizing runs and in the NF budget | block op: C_x 0.41 pF (tt), 0.50 (ss_cold), 0.52 (ss_hot), 0.35 (ff_cold), budget 1.2 pF; CI system row nf_6g at every corner (5.48 dB tt, 5.41 ss_cold, 6.14 ss_hot, 4.28 ff_cold; unmet at ss_hot, pending) |
| R6 | noise figure formula | one form, noiseless source, F = 1 + S_in / (4 k 290 K 50 ohm), in jorna/rf.py | tests/test_rf.py (CI pytest): a 6.02 dB pad simulated with .noise at 27, -40 and 85 C reads 1 + (L - 1) T / 290 K within 0.01 dB |
| R7 | detector levels too low for the comparator | PMOS-input StrongARM; vbd = VDD - 0.1 V | block comparator_offset at the real det and rep levels: 0.065 mV at ss_cold (rep 0.30 V), -0.062 mV at ff_cold (rep 0.55 V); block detector_step: det 0.22 V (ss_cold) to 0.47 V (ff_cold); block runs with 10 mismatch samples at tt (`--samples 10`): comparator offset sigma 1.40 mV (-1.96 to 2.89 mV), detector against replica sigma 1.78 mV (-3.00 to 2.07 mV) |
| R8 | threshold written twice | cmp = (det > rep); vthr lives only in vbr, set once in benches/system.py | read in the sources: rtl/jorna_sar.sv takes cmp as it is, circuit/jorna_comparator.spice compares det with rep; the SV model of tb/jorna_sar_tb.sv writes vthr once, in rep, and CI logic (logic_bench 0 failures of 4502 checks) finds the answer at every target; the Verilog-A model puts vthr in rep alone (V(rep) = vthr + voff) and CI model holds its det - rep to the transistors' at the trim tone (5.9 mV at tt, 1.7 mV at ss_hot: the row model_detector is unmet on the amplitude error, not on a second vthr, which would show as 86 mV) |
| R9 | detector too slow for the SAR | det_rst with each new code, three clocks a bit (det_rst with the DAC's change, one clock to settle, strobe), DAC in 2 clocks, detector in 1, at 25 MHz | CI of commit 713ec5e: rows dac_settle (46.4 to 66.5 ns) and detector_settle (6.8 to 18.3 ns) at every corner; the system bench's trim at every corner (codes 13, 6, 3 and 13 at tt, ss_cold, ss_hot and ff_cold; G6 within 0.05 to 0.94 dB of 12 dB) |
| R10 | model took alpha from DC currents | the model takes the split from AC runs of the core with the DAC at every code: a current injected at x with the tank nodes held (complex drain currents), then 1 V on each tank node (benches/model.py, jorna/model.py fit_cascode) | CI model: model_error_db 0.49 (tt), 0.67 (ss_cold), 0.38 (ss_hot), 0.34 dB (ff_cold) over both bands and 32 codes, limit 1 dB |
| R11 | passive corners detune the tanks | G2.45 budget at the trimmed code; the slow and fast corners carry the cap and rppd corners | CI system rows main, gain_2g45 and gain_6g at every corner (two-tone 11.35 to 12.64 dB, G2.45 16.89 to 19.72 dB, G6 11.19 to 13.29 dB) |
| R12 | trimmed code volatile and unflagged | load/code_in and range_err in rtl/jorna_sar.sv, reset code a parameter | block sar_cosim (reset code, reload, range_err, done); CI logic: the self-checking bench's reload of 0, 31, 5, 26, 14 and 19, range_err at 0 and at 31 and never elsewhere, reset code 14 and a second instance at 21, with 0 failures; the planted fault sar_keeps_bit_on_low fails it (938 failed checks of 3687 in the CI run of commit 713ec5e); the reset test counts 0 unknown outputs; the datasheet's procedure reads, stores and reloads the code |
| R13 | reference could not fit 1.08 V at -40 C | no bipolar under a diode PMOS; weak-inversion NMOS pair under a PMOS mirror | block bias_op: headroom 372 mV (tt), 169 mV (ss_cold), 201 mV (ss_hot), 555 mV (ff_cold); CI startup row at every corner (1.000 at every corner) |
| R14 | trim budget left out the Cc divider | Cc = 400 fF, 14 to 17 times the follower's input | block detector_step: Cc divider -0.50 dB at every corner (-0.498 to -0.496 dB), input 23 to 28 fF; CI model_trim with 12 mismatch samples a corner: worst 0.67 dB (ss_cold) |

## The first cut on transistors: R15 to R22 and R25

Netlist of these rows, unless a row says otherwise: circuit/jorna.spice with the drawn and extracted core
(Magic's extraction through `signoff extract`, parallel fingers merged by layout/merge.py, capacitance only,
Q1's base and emitter wiring as resistors from layout/core.py), lumped coils of Q = 10, the bondpad loads,
and the schematic DAC, detector and comparator. Runs named **system** are `signoff sim signoff/jorna.toml
system --corner C` outside CI, on the circuit of commit 916ac18 (with the trim threshold law of benches/system.py;
the tt run on the fixed 27 C threshold, which the law equals at 27 C). **CI** names the clean-clone CI run
of commit f7a9128, recorded in CI times.

| id | finding | how it is handled | shown by |
|---|---|---|---|
| R15 | nf_6g unmet at ss_hot (6.14 dB); Q1's rb and re, its collector shot noise and the cascodes carry most of the 6 GHz noise | Four Nx = 10 devices for Q1 (a quarter of the base and emitter resistance), L11 1.9 nH so that G6 at code 0 sits near 14 dB and the trim steers little, tank re-centred on the extracted core. Three recorded attempts in Design failures, section Core. Met at every corner on the extracted core; 0.34 dB to spare at ss_hot, less than the 0.5 dB asked of the schematic, but the figure is now the extracted one | system: nf_6g 4.38 dB (tt, code 14), 4.07 (ss_cold, code 9), 5.16 (ss_hot, code 6), 3.11 (ff_cold, code 13). Breakdown of the 6 GHz output noise (noise bench, extracted, devices named by their nets): tt code 14: cascode Mc1 18.8 %, Q1 collector shot 16.9 %, Q1 base resistance 15.7 %, Lb 12.6 %, Mc2 12.3 %, tank coils 7.0 %, Q1 emitter resistance 3.3 %, L1 3.1 %, Le 2.3 %, follower sink 1.9 %, pads 1.8 %, Q1 wiring 0.6 %; ss_hot code 6: Q1 collector shot 20.9 %, Q1 base resistance 20.2 %, Mc1 17.3 %, Lb 13.1 %, tank coils 6.3 %, Mc2 4.4 %, Q1 emitter resistance 4.1 %, L1 2.8 %, Le 2.2 %, pads 1.6 %, follower 1.6 %, sink 1.3 %, Q1 wiring 0.6 % |
| R16 | the follower's sink carried the bias mirror's noise to out (5 to 6.5 %) | the sink's gate fed through 20 kohm (rppd) with 1 pF (cap_cmim) to gnd, corner 8 MHz | noise bench (extracted): sink 1.9 % at tt code 14, 1.3 % at ss_hot code 6; CI startup row (reference within 0.95 to 1.05 after 10 ns and 10 us ramps) and power row; crossings below: startup 1.000 at every crossing |
| R17 | ideal 60 fF Cpad inside jorna_input | Cpad left the core; circuit/jorna.spice has jorna_pad at rfin and out: the kit's bondpad instance (an empty placeholder) with 30.7 fF (TopMetal2 80 um pad: area and fringe figures of the kit's Magic extraction rules, nominal) through 865 ohm of substrate (lossiest at 6 GHz, as the kit gives no resistivity) | tests/test_layout.py::test_pad_capacitance_at_rfin (CI pytest): an AC run at 2.45 GHz reads 30.7 fF and 865 ohm at rfin, so an empty pad fails; C1 kept at 0.774 pF: S11 below |
| R18 | trim systematic error 1.29 dB at ss_hot | The tester's vthr follows its test temperature (benches/system.py: 86.07 mV at 27 C, -0.107 mV/K, through the detector's mean step at -40, 27 and 85 C; the process spreads it by 0.3 mV, 0.03 dB); the fixed 27 C threshold had put G6 0.45 dB high at 85 C and 0.55 dB low at -40 C. Compression at -25 dBm (R22) is left in the budget. Mismatch: see the runs with five samples below | system: trim_error 0.10 dB (tt, code 14), 0.70 (ss_cold, code 9), 0.60 (ss_hot, code 6), 0.43 (ff_cold, code 13), all under 0.8 dB; the fixed threshold gave 0.01, 1.00 and 0.73 dB at ss_cold, ss_hot and ff_cold (same bench, same netlist) |
| R19 | S11 at ff_cold -9.15 dB at 2.45 GHz | pads and the drawn core's capacitance on b and e; C1 unchanged | CI sweep rows, extracted: s11_2g45 -16.20 (tt), -13.11 (ss_cold), -13.11 (ss_hot), -14.49 dB (ff_cold); s11_6g -12.40, -12.08, -11.82, -12.05 dB: at most -10 dB at every corner |
| R20 | system bench 15 to 18 min a corner | Taken up with R33 (fourth table): three clocks a bit, KLU, the two tones in their own transient and the trim transient stopping after done. Three earlier attempts on the trim transient at tt, each on the extracted core: a 16 ps step limit in place of 8 ps (no faster: past 19 min of CPU unfinished, stopped), trtol = 20 (done never rose: the logic's search broke), reltol = 3e-3 (the same); merging the extraction's 533 MOS fingers into 36 devices (layout/merge.py) shortened a 5 ns 6 GHz transient of the core from 10.0 s to 5.8 s | the system bench at tt alone: 9 min 39 s (CI times, section System bench); in the CI run of commit 713ec5e, with eight runs sharing the eight cores, 14.9 to 17.6 min a corner: still open against 12 minutes |
| R21 | least mu sat at 0.1 GHz | benches/stability.py also prints mu_min_1to20ghz and its code; the locked row is unchanged | CI stability bench, extracted: least mu from 1 to 20 GHz 1.413 (tt), 1.578 (ss_cold), 1.500 (ss_hot), 1.353 (ff_cold), all at code 31; the locked row (0.1 to 20 GHz) 1.0081, 1.0106, 1.0093, 1.0073 |
| R22 | compression at ss_hot and 6 GHz desense | Found, not yet given room (open). The output follower clips first at 1.08 V: its sink leaves saturation at -33.5 dBm (6 GHz, ss_hot) and -26.5 dBm (ss_cold), and at ss_cold the follower's PTAT current (1.93 mA, 2.96 at ss_hot) runs out of signal current near -21.7 dBm. Two what-ifs on the extracted netlist: a sink three times wider on the same current moved 6 GHz P1dB from -19.48 to -19.98 dBm (worse); a 3.47 mA follower at ss_cold moved it from -21.18 to -19.82 dBm for 0.18 dB of gain and about 2.6 mW at tt (estimated, not run). The fix, a larger follower on a current that does not fall at cold with C11 re-centred, is left for the next step | compression bench (benches/compression.toml, outside CI), extracted: ss_hot code 8: 6 GHz -0.25 dB at -25 dBm, -0.85 at -20, P1dB -19.5 dBm; 2.45 GHz -0.27 and -1.34 dB, P1dB -21.0 dBm; desense of 6 GHz by a -35 dBm 2.45 GHz tone -0.09 dB. ss_cold code 10: 6 GHz -0.36 and -1.31 dB, P1dB -21.2 dBm; 2.45 GHz -0.26 and -1.85 dB, P1dB -21.5 dBm; desense -0.08 dB. At the code the trim finds at ss_hot (6), after the bench took the system bench's deck head and threshold law: 6 GHz -0.28 dB at -25 dBm and -0.96 at -20; 2.45 GHz -0.26 and -1.30 dB, P1dB -20.9 dBm |
| R25 | Q1's b and e wiring resistance in no row | layout/input_stage.py draws b and e wide, stacked and many-via; layout/core.py computes both from the drawn shapes with the kit's sheet and via figures (layout/wiring.py, typical ITF values) and writes build/gds/jorna_core.wiring.json; circuit/jorna.spice carries Rwire_b 0.085 ohm and Rwire_e 0.174 ohm at the core's b and e ports, under the 0.5 ohm bound | tests/test_layout.py (CI pytest): known answers on straps and via arrays of known size, and the two resistors equal to the drawn figures; noise bench: Q1 wiring 0.6 % of the 6 GHz output noise (tt and ss_hot) |


## The model and the logic: R8, R10, R12 above, and R18, R23, R24, R26

Runs named **CI** are those of the clean-clone CI run recorded in CI times (model, model_trim, logic and flow
benches); **drift** is `make drift` (benches/datasheet.toml, bench drift, tt, extracted core), outside CI.

| id | finding | how it is handled | shown by |
|---|---|---|---|
| R18 | the trim's systematic error against mismatch | The systematic part is at most 0.70 dB (system, CI). model_trim draws each sample's detector, replica and comparator offsets from its own block runs and runs the SAR's search on the model fitted to that sample | CI model_trim, 12 samples a corner (45 of 48 ran in the first CI run; 3 stopped at an operating point, mended with rshunt): trim_error worst 0.52 dB (tt), 0.67 (ss_cold), 0.65 (ss_hot), 0.39 dB (ff_cold); offsets over the samples: detector against replica sigma 1.58 mV, comparator sigma 1.69 mV |
| R23 | a part trimmed at 27 C and used from -40 to 85 C | The trim row stays as it is; the datasheet shows G6 at the code trimmed at 27 C, reloaded through load/code_in, over temperature and supply. It is larger than the review's estimate: the code alone leaves G6 from 10.91 to 12.26 dB over the nine points | drift: reload of 17 then 14 by the SAR in d_cosim (bits 14, vb2 within 0.003 mV of static sources); G6 11.69 / 12.02 / 12.26 dB at -40 C, 11.57 / 11.90 / 12.14 at 27 C, 10.91 / 11.34 / 11.60 at 85 C (1.08 / 1.2 / 1.32 V); worst 1.09 dB from 12 dB at 85 C and 1.08 V. Not mended: a part used hot at low supply loses about 1 dB of G6 against its trim, which the datasheet states |
| R24 | the model compared in small signal only | The model bench also runs the -25 dBm 6 GHz tone through the transistors at code 14 and the model, and holds the output amplitude (0.1 dB, row model_trim_tone) and det - rep (1 mV, row model_detector) to it. The model carries the follower's cut-off and Q1's exponential core. Both rows are unmet and on the pending list (four attempts in Design failures, section Model) | CI model: amplitude 0.315 (tt), 0.167 (ss_cold), 0.019 (ss_hot), 0.372 dB (ff_cold); det - rep 5.9, 4.2, 1.7, 6.2 mV; P1dB of the model -17.7 / -17.4 dBm (tt, 2.45 / 6 GHz), -19.2 / -18.8 (ss_cold), -17.8 / -17.2 (ss_hot), -16.2 / -16.8 (ff_cold) |
| R26 | the trim budget left out the tester | The datasheet's procedure applies vthr as one floating source between vbd and vbr (within 0.5 mV, 0.03 dB) and asks for the tone within 0.2 dB at the pad; the budget below takes that room from the systematic part | budget, worst case with signs: systematic (search, detector law, compression) 0.70 dB (system, ss_cold, CI), offsets 3 sigma 0.39 dB (sqrt(1.58^2 + 1.69^2) mV x 3 at 17.7 mV/dB, CI model_trim), tester 0.23 dB: 1.32 dB against 1.5 dB |

### Crossings, outside CI, once

Corners that the specification's ranges allow and the locked set does not hold, run once with
`signoff sim benches/crossings.toml BENCH --corner C` (benches/crossings.toml, kind analog, not under signoff/)
on the circuit of commit 7bf8cd9: fast_hot_low (ff, 1.08 V, 85 C, passives and HBT bcs), slow_bcs (ss devices
with bcs passives, 1.08 V, 85 C), fast_wcs (ff devices with wcs passives, 1.32 V, -40 C). Slow and cold at
1.08 V is the locked ss_cold and was not repeated. op, split, bias_op, dac_settling and startup run the core's
blocks as schematics (they wire them in the deck); power ran on Magic's extraction of the drawn core before its
fingers were merged; the DAC, detector and comparator are schematics. passives could not run there: signoff
refuses a kind-analog bench that instantiates no listed cell; its figures came from a scratch kind-models
configuration with the same deck (not kept). Nothing stopped working and no row was missed.

| figure (bench) | row | tt | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| VCE of Q1, V (op) | >= 0.3 V budget (R1) | 0.520 | 0.437 | 0.344 | 0.690 |
| VBC of Q1, V (op) | | 0.282 | 0.310 | 0.401 | 0.172 |
| Q1 current, mA (op) | | 5.48 | 7.15 | 6.88 | 4.10 |
| reference headroom, mV (bias_op) | > 0 | 372 | 347 | 182 | 566 |
| G6 change for a 10 mV supply step at code 16, dB (split) | | -0.020 | -0.037 | -0.049 | -0.014 |
| dac_settle, ns (dac_settling) | <= 80 | 54.8 | 54.7 | 57.9 | 56.6 |
| detector_settle, ns (detector_step) | <= 40 | 13.1 | 14.1 | 13.6 | 12.6 |
| detector step at 142 mV peak, mV (detector_step) | | 86.07 | 80.28 | 80.26 | 93.47 |
| comparator offset, mV (comparator_offset) | | 0.063 | 0.061 | 0.061 | -0.058 |
| startup: reference after 10 ns and 10 us ramps (startup) | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 |
| supply power, mW (power, extracted core) | <= 15 (tt) | 11.11 | 12.84 | 12.10 | 9.41 |
| rppd unit, ohm (passives) | | 2984 | 2720 | 2720 | 3247 |

The detector's step is set by temperature, not by the process or passive corner (80.3 mV at both 85 C
crossings, 79.9 mV at ss_hot), which is what the tester's threshold law of R18 rests on. slow_bcs gives Q1 its
least VCE so far (0.344 V, above the 0.3 V budget), with the most current of the slow corners.

### Trim with mismatch, outside CI

`signoff sim signoff/jorna.toml system --corner C --samples 5` (fixed seeds 1 to 5), extracted core, on the
circuit of commit 916ac18 (the tester threshold law; before rshunt on the trim deck), with the SAR acting at
every sample. The model's trim with 12 samples a corner, which judges this in the next step, is not built yet.

| corner | nominal | sample 1 | sample 2 | sample 3 | sample 4 | sample 5 | worst |
|---|---|---|---|---|---|---|---|
| ss_hot: trim code, trim_error dB | 6, 0.60 | 5, 0.86 | 5, 0.87 | not run: past the 45 min limit (machine shared by 10 to 12 runs) | 5, 0.83 | 8, 0.41 | 0.87 dB |
| ss_hot: nf_6g dB | 5.16 | 5.13 | 5.02 | | 5.12 | 5.28 | 5.28 dB |
| ff_cold: trim code, trim_error dB | 13, 0.43 | 12, 0.15 | 13, 0.12 (second run, with rshunt) | 12, 0.22 | 12, 0.09 | 14, 0.47 | 0.47 dB |
| ff_cold: nf_6g dB | 3.11 | 3.06 | 3.03 | 3.07 | 3.04 | 3.14 | 3.14 dB |

Sample 2 at ff_cold first stopped at the trim transient's operating point; it was run again with rshunt =
1e12 on the trim deck (benches/system.py run in that sample's folder, with the same header and seed), which
every later run carries; the nominal figures did not move with it (CI). Sample 3 at ss_hot was not run again.
Every sample that ran lands within 1.5 dB of the target, the worst 0.87 dB at ss_hot, where the detector,
replica and comparator offsets of the sample add to the systematic 0.60 dB of the nominal run.

## The drawn core on the package, the CI times and the edges: R27, R32, R33 and R34

Runs named **CI** here are the clean-clone CI run of commit 713ec5e (`HOME=$(mktemp -d) CI=true bash .ci/run`,
recorded in CI times), extracted core, every bench on the package. R28 to R31 of the same review are not taken
up here.

| id | finding | how it is handled | shown by |
|---|---|---|---|
| R27 | the IP worked on an ideal supply only | The IP's ground port is vss in every cell, layout label, bench and planted fault, so that a bench can return it through an impedance (ngspice takes gnd as its global ground). Every RF bench (system, sweep, stability, core, model, model_trim, power, startup, and the Touchstone and drift runs) feeds vdd through benches/package.spice: a 1 nH bond wire with 0.1 ohm from the ideal source, and vss to the board's ground through 0.1 nH with 0.05 ohm; the source, the load and the tester's lines return to the board. Startup and DAC settling load vb2 with the real cascode, and no bench holds an ideal capacitor on vdd, vss or a bias node. The drawn core carries 57.5 pF of MIM from vdd to vss (circuit/jorna_decap.spice, layout/decap.py) in four groups: over the cascodes' gates and the vb2 bypass, at the coils' tap beside tank_p and tank_s, over the follower's drain, and over the input; the core is 404.09 by 234.61 um. Le was re-centred to 0.25 nH for the down-bond in the input loop, and a 25 ohm rppd in series with Cout keeps the load's current, which returns through the down-bond, from closing a loop to the input (Design failures, section Supply and ground). The model carries the package too (Design failures, section Model). | CI: signoff/core.toml SIGNOFF PASS (DRC, LVS and extraction of the core with its decoupling, core_gain at four corners); every locked row on the extracted core met at the four corners: main 12.02 to 12.76 dB, G2.45 15.75 to 17.14, G6 12.05 to 12.94, S11 at most -12.24 (2.45 GHz) and -12.71 dB (6 GHz), nf_2g45 at most 2.25 and nf_6g at most 4.91 dB (ss_hot), trim 0.05 to 0.94 dB, balance_range 14.40 to 17.17 dB, power 11.13 mW, startup 1.000; least mu from 1 to 20 GHz over the 32 codes 1.600 (tt), 1.755 (ss_cold), 1.723 (ss_hot) and 1.328 (ff_cold), all at least 1.2, and the locked 0.1 to 20 GHz row 1.0103 to 1.0158. The model row model_agreement then read 1.037 dB at ff_cold on the package (pending, four attempts); it is met since the model followed the returns of R44 (0.05 to 0.14 dB, CI of commit 3ee9a22; design review, R10 and G3) |
| R32 | the datasheet named plots that were not there | jorna/plots.py draws every plot that the datasheet names from a named sign-off run (`make plots`): gain against frequency and code, worst S11 over the codes, the noise figures, the trim transient, and the trim error over the model's mismatch samples beside the transistors' trim; doc/layout.png (`make picture`, layout/picture.py) names the five blocks, the four decoupling groups with their pF and the ports, with a 50 um scale bar, and fails if two labels overlap. The datasheet's model table has every corner | the committed doc/*.png, drawn from the CI run; tests/test_plots.py (CI pytest: the values reader on a known file and a garbled one, and the core's netlist for the titles read from a run's cells file); the datasheet's model table, CI |
| R33 | the sign-off took twice its aim | The trim transient was profiled (ngspice's rusage: device evaluation three quarters of it, the DAC's 536 rppd units 43 % of that) and cut: three clocks a bit, KLU on the decks without .noise, the two tones in their own transient at the trimmed code, the trim transient stopping after done, coarser print steps on DAC settling and start-up, the sweep at 50 MHz points, model_trim one code at a time, the fault replica_sink_doubled on its own seconds-long bench; each against a finer run, every figure within 0.02 dB (CI times, section Cuts). The Touchstone bench runs beside the sign-off. Where KLU's operating point fails, the model benches run the deck again with the default solver | CI: .ci/run 33.6 min (2014 s, exit 0) on 8 cores; the sign-off's runs 214.8 core-minutes (each run's first to last file time; 166.6 min of CPU where the bench writes it); the system bench 14.9 to 17.6 min a corner, 9 min 39 s at tt alone. The CI run of commit f219be3 (the same figures): 30.7 min, 193.7 core-minutes, the system bench 15.2 to 16.9 min a corner. The CI run of commit 75dd87d (the same figures): 32.0 min, 205.0 core-minutes, 14.8 to 16.7 min a corner. Still open: all three aims are missed in CI, where eight runs share the eight cores (CI times) |
| R34 | the steering law and the two-tone window had edges | The sweep prints the travel of G6 - G2.45 over codes 0 to 30 beside the locked row over 32. The two tones run in their own transient at the trimmed code from its operating point (no switch), window 20 to 40 ns, 2 ps step limit: against a window from 40 to 60 ns the rows moved by at most 0.002 dB, against 1 ps by at most 0.012 dB (CI times, section System bench) | CI sweep, travel over codes 0 to 30: 8.82 (tt), 7.63 (ss_cold), 7.56 (ss_hot) and 9.25 dB (ff_cold), against 16.37, 14.62, 14.40 and 17.17 dB over 32 codes; code 31 stays the steep end. CI system, two-tone G6 against the AC G6 at the same code: 12.266 / 12.322 (tt), 12.763 / 12.942 (ss_cold), 12.528 / 12.704 (ss_hot), 12.023 / 12.051 dB (ff_cold): the two-tone reading 0.03 to 0.18 dB under the AC figure at every corner (the review found -0.52 to +0.27 dB with the former window, before the package); the cause of the remaining difference is not traced |

## The package's spread: R44 and R48

Runs of the drawn core of commit 6362aa2 (the circuit as landed; later commits change the model, docs and
tests), `signoff sim` of the benches named, on this machine. The returns' change and its review (G1 to G4)
are in the design review.

The stability deck at the stated package and the spread deck at the spread's four ends (stability and
stability_spread, all four corners; the spread deck at codes 0, 1, 8, 14, 20, 28, 30 and 31):

| corner | stated: least mu 1-20 GHz (code, GHz, S12 there) | spread: least mu 1-20 GHz, its end | least mu 0.1-20 GHz, stated and spread |
|---|---|---|---|
| tt | 1.647 (0, 1.0, -43.2 dB) | 1.630 (ground 0.2 nH, supply 0.5 nH) | 1.012 |
| ss_cold | 1.786 (0, 1.0, -44.4 dB) | 1.766 (0.2 / 0.5 nH) | 1.016 |
| ss_hot | 1.776 (0, 1.0, -42.5 dB) | 1.751 (0.2 / 2 nH) | 1.014 |
| ff_cold | 1.531 (0, 1.0, -43.7 dB) | 1.515 (0.2 / 0.5 nH, S12 -33.5 dB) | 1.010 |

Every least mu from 1 GHz up falls at the 1 GHz edge, code 0, where mu still rises toward the bands; from
0.1 GHz up the least is at 0.1 GHz, where both ports reflect almost fully. Before the change the same stated
deck read 1.333 at 6.32 GHz (ff_cold, S12 -28.7 dB), and with the down-bond at 0.2 nH 0.413 at 6.32 GHz and
-0.11 at 0.563 GHz (code 28).

`make package` at ff_cold (benches/kick.sp and benches/stability_100g.sp through benches/datasheet.toml, run
on the same circuit):

- Stability to 100 GHz, stated package, 32 codes: least mu from 1 to 100 GHz 1.523 (code 31, at 100 GHz,
  S12 -59.6 dB); from 0.1 GHz 1.0103. R48's run before the change read 1.34 at 6.3 GHz.
- Kick: 2 mA drawn from vdd to vss on the die, rising in 1 ns at 20 ns, codes 0 and 28, the input open
  (1 Gohm to the board), shorted (1 mohm) and on 50 ohm:

| code, input | supply dip (mV) | settled within 1 mV after the step (ns) | out peak-to-peak, 22-42 / 42-62 / 80-100 ns (mV) | rfin peak-to-peak, 22-42 / 80-100 ns (mV) |
|---|---|---|---|---|
| 0, open | 3.52 | 1.84 | 0.733 / 0.0001 / 0.00001 | 0.096 / 0.00002 |
| 0, shorted | 3.36 | 1.81 | 0.730 / 0.061 / 0.0063 | 0.00001 / 0.0000001 |
| 0, 50 ohm | 3.50 | 1.84 | 0.780 / 0.061 / 0.0063 | 0.109 / 0.0002 |
| 28, open | 3.51 | 1.84 | 0.730 / 0.059 / 0.0061 | 0.095 / 0.0002 |
| 28, shorted | 3.36 | 1.81 | 0.725 / 0.059 / 0.0061 | 0.00001 / 0.0000001 |
| 28, 50 ohm | 3.50 | 1.84 | 0.772 / 0.059 / 0.0061 | 0.109 / 0.0002 |

The swing falls from window to window in every case, by ten times or more: no ringing grows. The second
window holds 0.06 mV with the input shorted or on 50 ohm at code 0, and at code 28 whatever the input, but
0.0001 mV with the input open at code 0; that difference is not traced.
