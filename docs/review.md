# Review findings and how they are handled

The plan's design review found R1 to R14. Each row below names the run that shows the finding handled, or
says plainly that it is still open. Figures are from the schematic (first-cut transistors, estimated wire
loads); the corner and bench are named with each one.

| id | finding | how it is handled | shown by |
|---|---|---|---|
| R1 | headroom of Q1 under the cascode | The plan's VGS budget of 0.52 V can't be met by any width on this kit (0.67 V at 400 um, ss_cold). We budget VCE(Q1) >= 0.3 V instead, from a measured fT knee (docs/failures.md), with cascodes at L = 0.2 um. | op bench: tt VBC 0.27 V, VCE 0.58 V, VBE + VGS 1.47 V; ss_cold in the CI run (report.json, bench op) |
| R2 | steering law referred to VDD | DAC string hung from VDD and sunk by a PTAT current, tap 31 = VDD, off tap 446 mV below VDD at ss_cold and 695 mV at ss_hot. The split follows the drop more softly than the UT law, so the k table was set from the gain sweep. | split bench at tt, ss_cold (-40 C) and ss_hot (85 C) in the CI run; dac_settling; sweep rows balance_range and balance_monotonic |
| R3 | supply ripple moves the split | vb2 bypassed to VDD by 1.0 pF in jorna_cascode | split bench, tt: G6 moves -0.010 dB for a 10 mV supply step at code 16 |
| R4 | C1 had no pad port | C1 sits at rfin in jorna_input, pad capacitance counted | sweep rows s11_2g45, s11_6g; the planted fault c1_behind_lb moves s11_6g from -12.4 to -3.2 dB (sweep, tt) |
| R5 | cascode node capacitance | C_x counted in the sizing runs and in the NF budget | op bench, tt: C_x 0.55 pF (budget 1.2 pF); system row nf_6g at every corner |
| R6 | noise figure formula | one form, noiseless source, F = 1 + S_in / (4 k 290 K 50 ohm), in jorna/rf.py | tests/test_rf.py: a 6.02 dB pad simulated with .noise at 27, -40 and 85 C reads 1 + (L - 1) T / 290 K within 0.01 dB |
| R7 | detector levels too low for the comparator | PMOS-input StrongARM; vbd = VDD - 0.1 V; det sits at 0.22 V at ss_cold | comparator_offset at ss_cold (0.06 mV nominal) and ff_cold (-0.06 mV); sigma 1.40 mV over 10 samples at tt; detector_step det_level_v at every corner |
| R8 | threshold written twice | cmp = (det > rep); vthr lives only in vbr, set once by the system bench | benches/system.py holds the only vthr; the SV and Verilog-A models that could add it again are not built yet (pending) |
| R9 | detector too slow for the SAR | det_rst before each trial, 4 clocks a bit, DAC in 2 clocks, detector in 1, at 25 MHz | rows dac_settle and detector_settle at every corner; system bench trim at every corner |
| R10 | model took alpha from DC currents | not built yet: the model comes in the next step; the split bench already reads alpha from AC drain currents | pending (jorna-model) |
| R11 | passive corners detune the tanks | G2.45 budget at the trimmed code; the slow and fast corners carry the cap and rppd corners | system rows gain_2g45, gain_6g, main at every corner |
| R12 | trimmed code volatile and unflagged | load/code_in and range_err in rtl/jorna_sar.sv, reset code a parameter | sar_cosim bench at every corner (reload, range ends 0 and 31); the logic's self-checking bench is not built yet (pending) |
| R13 | reference could not fit 1.08 V at -40 C | no bipolar under a diode PMOS; weak-inversion NMOS pair under a PMOS mirror | bias_op: headroom 169 mV at ss_cold; startup row at every corner |
| R14 | trim budget left out the Cc divider | Cc 15 times the follower's input | detector_step: Cc divider -0.50 dB, spread +-0.002 dB over corners; model_trim with mismatch is not built yet (pending) |
