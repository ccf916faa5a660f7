# Jorna datasheet

Jorna is a concurrent dual-band low-noise amplifier for 2.45 GHz and 6 GHz on IHP SG13G2. One 50 ohm input
feeds an inductively degenerated npn13G2. Its current is split between two NMOS cascodes that drive the
primary and the secondary of a magnetically coupled tank, and the output is taken from the primary through
an NMOS source follower. A 5-bit DAC sets the second cascode's gate, so the split moves gain from 6 GHz to
2.45 GHz. A production tester trims the 6 GHz gain to 12 dB with the on-chip detector, comparator and SAR.

Every figure here is still from the schematic of the first cut (first-cut transistors, estimated wire
loads, lumped coils, reset code 18), as it stood before the core was drawn; this sheet is rewritten on the
extracted core and the model in the next step. The figures of the drawn and extracted core, and the tester's
threshold that now follows the test temperature, are in the README's results and the review table.

## Pins

| pin | type | direction | range | function |
|---|---|---|---|---|
| rfin | RF | in | DC 0 V (L1 to gnd) | 50 ohm input, matched at 2.45 and 6 GHz |
| out | RF | out | DC 0 V (AC-coupled) | into a mixer input of 500 ohm in parallel with 100 fF |
| vdd | supply | in | 1.08 to 1.32 V | |
| gnd | supply | in | 0 V | also the substrate |
| d0..d4 | digital | in | 0 / vdd | trim code from the SAR (d4 is the MSB) |
| ten | digital | in | 0 / vdd | test mode: detector and its sinks on when high |
| det_rst | digital | in | 0 / vdd | one clock high before each trial, from the SAR |
| vbd | analog | in | vdd - 0.1 V | detector base bias, forced by the tester through 10 kohm; tie to vdd when not under test |
| vbr | analog | in | vbd + vthr | replica base bias, forced by the tester through 10 kohm; tie to vdd when not under test |
| clk | digital | in | 20 to 25 MHz | tester clock, comparator and SAR |
| cmp | digital | out | 0 / vdd | comparator decision, det > rep |

The SAR (rtl/jorna_sar.sv) sits beside the IP: clk, rst_n, start, cmp, load and code_in[4:0] in;
code[4:0] (to d0..d4), done, range_err and det_rst out. Its reset code is 18, the code that the trim
finds at tt.

## Conditions

Supply 1.08 to 1.32 V, temperature -40 to 85 C. The corners of the sign-off are tt (1.2 V, 27 C),
ss_cold (1.08 V, -40 C, slow MOS, slow passives and HBT), ss_hot (1.08 V, 85 C, slow) and
ff_cold (1.32 V, -40 C, fast). Gain is the voltage gain from the source's EMF to `out` loaded by
500 ohm || 100 fF. Noise figure is from .noise, referred to a 50 ohm source at 290 K.

## Performance

From the CI runs of commits 1817ff8 and a9696ac, which gave the same figures (docs/ci-times.md):
`signoff run signoff/jorna.toml`, netlist circuit/jorna.spice with the schematic cells, at the four
locked corners. Gains are from the source's EMF
to `out` loaded by 500 ohm || 100 fF, at the code that the on-chip trim found.

| row (bench) | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| main: two-tone gain after the trim, lesser band (system) | >= 9 dB | 12.08 | 11.36 | 12.64 | 11.35 |
| gain_2g45 at the trimmed code (system) | >= 9 dB | 19.72 | 17.18 | 16.89 | 18.75 |
| gain_6g at the trimmed code (system) | >= 9 dB | 12.20 | 11.98 | 13.29 | 11.19 |
| trim code found by the SAR (system) | | 18 | 16 | 9 | 20 |
| trim: distance of G6 from 12 dB (system) | <= 1.5 dB | 0.20 | 0.02 | 1.29 | 0.81 |
| s11_2g45, worst over 2.35-2.55 GHz and 32 codes (sweep) | <= -8 dB | -11.23 | -11.86 | -12.74 | -9.15 |
| s11_6g, worst over 5.9-6.1 GHz and 32 codes (sweep) | <= -8 dB | -12.37 | -13.55 | -13.11 | -11.13 |
| nf_2g45 (system, .noise) | <= 4.5 dB | 2.62 | 2.48 | 3.32 | 2.25 |
| nf_6g (system, .noise) | <= 5.5 dB | 5.48 | 5.41 | **6.14 (unmet, pending)** | 4.28 |
| balance_range: travel of G6 - G2.45 over 32 codes (sweep) | >= 6 dB | 17.84 | 15.80 | 16.03 | 18.24 |
| balance_monotonic: reversals (sweep) | 0 | 0 | 0 | 0 | 0 |
| balance range and reversals, 10 mismatch samples at tt (sweep) | >= 6 dB, 0 | 17.67 to 17.96, 0 | | | |
| stability: least mu, 0.1-20 GHz, 32 codes (stability) | >= 1 | 1.0081 | 1.0106 | 1.0093 | 1.0073 |
| startup: reference current after 10 ns and 10 us ramps (startup) | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 |
| power, test mode off (power, transient) | <= 15 mW | 11.20 | | | |
| spread_before_trim: G6 at the reset code 18 (system, printed) | none | 12.20 | 11.38 | 10.53 | 11.85 |
| dac_settle: vb2 after a search's worst change (dac_settling, own row) | <= 80 ns | 54.8 | 62.4 | 69.0 | 47.4 |
| detector_settle after det_rst (detector_step, own row) | <= 40 ns | 13.1 | 15.8 | 6.8 | 18.3 |

The rows of the model, the logic bench and the logic's flow are not built yet and are on the pending list.
The planted fault c1_behind_lb (C1 behind Lb) is caught by s11_6g: -3.77 to -2.79 dB over the corners.

## Tester procedure

1. Tie vbd and vbr through 10 kohm lines to the tester: vbd = vdd - 0.1 V and vbr = vbd + vthr, with
   vthr = 86.07 mV at every corner and for every part. Raise ten.
2. Drive rfin with a 6 GHz tone of -25 dBm from 50 ohm (35.6 mV peak EMF). At the 12 dB target, `out`
   carries 142 mV peak.
3. Run clk at 20 to 25 MHz, never faster: the DAC is sized to settle in two clocks and the detector in
   one at 25 MHz. Pulse rst_n low, then hold start high for one clock.
4. The SAR tries each bit from the MSB for four clocks (det_rst, settle, settle, strobe) and keeps it when
   cmp = 1. After 20 clocks done rises and code holds.
5. Read code[4:0] and store it outside the IP. A part with range_err high can't be trimmed within the
   range. Lower ten and tie vbd and vbr to vdd.
6. At power-up the system applies the stored code on code_in and pulses load.

## Plots

jorna/plots.py made the first three plots from the CI run of commit 1817ff8 (`python3 -m jorna.plots
RUN`); each title names its bench and netlist. jorna/tables.py made the sizing tables (`make tables`).

![gain against code](gain_vs_code.png)
![gain against frequency](gain_vs_frequency.png)
![trim transient](trim.png)
![sizing tables](tables_mos.png)
![npn13G2 fT](tables_npn.png)
