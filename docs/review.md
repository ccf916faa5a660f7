# Review findings and how they are handled

The plan's design review found R1 to R14. Each row below names the run that shows the finding handled, or
says plainly that it is still open. All figures are from the schematic (circuit/jorna.spice with the cells of
signoff/jorna.toml: first-cut transistors, estimated wire loads, lumped coils).

Two kinds of run are named:
- **CI**: the whole sign-off of the last CI run on a clean clone (`signoff run signoff/jorna.toml`; the
  commit and its times are in docs/ci-times.md). It runs the benches that carry rows: system, sweep, stability, startup,
  power, dac_settling and detector_step.
- **block**: `signoff sim signoff/jorna.toml BENCH --corner C` on the same netlists, outside CI (`make
  sweeps` runs them all). The block benches op, split, passives, bias_op, comparator_offset and sar_cosim
  carry no row, so the sign-off run does not run them.
  These runs were made on 2026-12-23/24 with the cells as committed here: op and split
  after the DAC's last change (commit 1817ff8), bias_op with its jorna_dac load (commit a9696ac), and
  comparator_offset, detector_step, passives and sar_cosim, whose cells and benches did not change
  after them, on commit ce5f096.

| id | finding | how it is handled | shown by |
|---|---|---|---|
| R1 | headroom of Q1 under the cascode | The plan's VGS budget of 0.52 V can't be met by any width on this kit (0.67 V at 400 um, ss_cold). We budget VCE(Q1) >= 0.3 V instead, from a measured fT knee (docs/failures.md), with cascodes at L = 0.2 um. | block op: tt VBC 0.32 V, VCE 0.53 V, VBE + VGS 1.52 V; ss_cold VBC 0.50 V, VCE 0.40 V, VBE + VGS 1.58 V; ss_hot VCE 0.37 V; ff_cold VCE 0.68 V |
| R2 | steering law referred to VDD | DAC string hung from VDD and sunk by a PTAT current, tap 31 = VDD; the off tap lies at least 447 mV below VDD (ss_cold). The split follows the drop more softly than the UT law, so the k table was set from the gain sweep. | block split at code 16: alpha6 0.246 (tt, 27 C), 0.250 (ss_cold, -40 C), 0.254 (ss_hot, 85 C), 0.244 (ff_cold); CI dac_settling (off tap 593 mV below VDD at tt, 447 at ss_cold, 672 at ss_hot, 489 at ff_cold); CI sweep rows balance_range and balance_monotonic |
| R3 | supply ripple moves the split | vb2 bypassed to VDD by 1.0 pF in jorna_cascode | block split: G6 moves -0.015 dB (tt), -0.031 dB (ss_cold), -0.038 dB (ss_hot) and -0.007 dB (ff_cold) for a 10 mV supply step at code 16 |
| R4 | C1 had no pad port | C1 sits at rfin in jorna_input, pad capacitance counted | CI sweep rows s11_2g45 and s11_6g at every corner (worst -9.15 dB at 2.45 GHz and -11.13 dB at 6 GHz, both ff_cold); the planted fault c1_behind_lb fails s11_6g (CI faults: -3.77 to -2.79 dB over the corners) |
| R5 | cascode node capacitance | C_x counted in the sizing runs and in the NF budget | block op: C_x 0.41 pF (tt), 0.50 (ss_cold), 0.52 (ss_hot), 0.35 (ff_cold), budget 1.2 pF; CI system row nf_6g at every corner (5.48 dB tt, 5.41 ss_cold, 6.14 ss_hot, 4.28 ff_cold; unmet at ss_hot, pending) |
| R6 | noise figure formula | one form, noiseless source, F = 1 + S_in / (4 k 290 K 50 ohm), in jorna/rf.py | tests/test_rf.py (CI pytest): a 6.02 dB pad simulated with .noise at 27, -40 and 85 C reads 1 + (L - 1) T / 290 K within 0.01 dB |
| R7 | detector levels too low for the comparator | PMOS-input StrongARM; vbd = VDD - 0.1 V | block comparator_offset at the real det and rep levels: 0.065 mV at ss_cold (rep 0.30 V), -0.062 mV at ff_cold (rep 0.55 V); block detector_step: det 0.22 V (ss_cold) to 0.47 V (ff_cold); block runs with 10 mismatch samples at tt (`--samples 10`): comparator offset sigma 1.40 mV (-1.96 to 2.89 mV), detector against replica sigma 1.78 mV (-3.00 to 2.07 mV) |
| R8 | threshold written twice | cmp = (det > rep); vthr lives only in vbr, set once in benches/system.py | read in the sources: rtl/jorna_sar.sv takes cmp as it is, circuit/jorna_comparator.spice compares det with rep; the SV and Verilog-A models that could add it again are not built yet (pending) |
| R9 | detector too slow for the SAR | det_rst before each trial, 4 clocks a bit, DAC in 2 clocks, detector in 1, at 25 MHz | CI rows dac_settle (47.4 to 69.0 ns) and detector_settle (6.8 to 18.3 ns) at every corner; CI system bench trim at every corner (codes 18, 16, 9, 20 at tt, ss_cold, ss_hot, ff_cold; G6 within 0.02 to 1.29 dB of 12 dB) |
| R10 | model took alpha from DC currents | not built yet: the model comes in the next step; the split bench already reads alpha from AC drain currents | pending (jorna-model) |
| R11 | passive corners detune the tanks | G2.45 budget at the trimmed code; the slow and fast corners carry the cap and rppd corners | CI system rows main, gain_2g45 and gain_6g at every corner (two-tone 11.35 to 12.64 dB, G2.45 16.89 to 19.72 dB, G6 11.19 to 13.29 dB) |
| R12 | trimmed code volatile and unflagged | load/code_in and range_err in rtl/jorna_sar.sv, reset code a parameter | block sar_cosim at every corner: reset code 18, load takes 21, a search ends at 13, range_err at 0 and at 31, done after 820 ns; the logic's self-checking bench is not built yet (pending) |
| R13 | reference could not fit 1.08 V at -40 C | no bipolar under a diode PMOS; weak-inversion NMOS pair under a PMOS mirror | block bias_op: headroom 372 mV (tt), 169 mV (ss_cold), 201 mV (ss_hot), 555 mV (ff_cold); CI startup row at every corner (1.000 at every corner) |
| R14 | trim budget left out the Cc divider | Cc = 400 fF, 14 to 17 times the follower's input | block detector_step: Cc divider -0.50 dB at every corner (-0.498 to -0.496 dB), input 23 to 28 fF; model_trim with mismatch is not built yet (pending) |

