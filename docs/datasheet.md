# Jorna datasheet

Jorna is a concurrent dual-band low-noise amplifier for 2.45 GHz and 6 GHz on IHP SG13G2. One 50 ohm input
feeds an inductively degenerated npn13G2. Its current is split between two NMOS cascodes that drive the
primary and the secondary of a magnetically coupled tank, and the output is taken from the primary through
an NMOS source follower. A 5-bit DAC sets the second cascode's gate, so the split moves gain from 6 GHz to
2.45 GHz. A production tester trims the 6 GHz gain to 12 dB with the on-chip detector, comparator and SAR.

Every figure here is from the schematic (first-cut transistors, estimated wire loads, lumped coils). The
core is not drawn yet, and no figure is from an extracted layout or from a model.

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

RESULTS_TABLE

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

The plots are made by jorna/plots.py from the sign-off run named in each title.

![gain against code](gain_vs_code.png)
![gain against frequency](gain_vs_frequency.png)
![trim transient](trim.png)
![sizing tables](tables_mos.png)
![npn13G2 fT](tables_npn.png)
