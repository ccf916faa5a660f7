# Jorna datasheet

Jorna is a concurrent dual-band low-noise amplifier for 2.45 GHz and 6 GHz on IHP SG13G2. One 50 ohm input
feeds an inductively degenerated npn13G2 whose collector current is split between two NMOS cascodes. They
drive the primary and the secondary of a magnetically coupled tank, and the output is taken from the primary
through an NMOS source follower into a mixer input of 500 ohm in parallel with 100 fF. A 5-bit DAC sets the
second cascode's gate, so the split moves gain from 6 GHz to 2.45 GHz. A production tester trims the 6 GHz
gain to 12 dB once, with the on-chip peak detector, replica, comparator and SAR, and stores the code; the
system loads it at power-up.

```
 rfin ─┬─ Cdc ─ Lb ─┬─ Q1 (npn13G2, Le to vss) ── x ─┬─ Mc1 (gate VDD) ── primary  L11 ∥ C11 ─┐
       │            Cx                               └─ Mc2 (gate vb2) ── secondary L22 ∥ C22   k = 0.6
    L1 ∥ C1                                                                                  │
      vss     PTAT bias ─► Q1 mirror, DAC sink, detector, buffer          primary ─ follower ─ Rout ─ Cout ─ out
 SAR ─ code[4:0] ─► DAC ─ vb2               out ─ Cc ─ detector ─ det ─┐
 tester: vbd, vbr = vbd + vthr ─ replica ─ rep ────────────────── StrongARM ─ cmp ─► SAR
```

The coils (L1, Lb, Le, L11, L22) are lumped models outside the drawn core, each with Q = 10 at 2.45 and
6 GHz; L11 and L22 are coupled with k = 0.6. The drawn core (input device, cascodes, tank capacitors, bias,
buffer, the supply decoupling and the ground rail under it) is 404.09 by 234.61 um, as `make layout` draws it
(docs/layout.png, `make picture`).

## Pins

| pin | type | direction | range | function |
|---|---|---|---|---|
| rfin | RF | in | DC 0 V (L1 to vss) | 50 ohm input, matched at 2.45 and 6 GHz |
| out | RF | out | DC 0 V (AC-coupled) | into a mixer input of 500 ohm in parallel with 100 fF |
| vdd | supply | in | 1.08 to 1.32 V | |
| vss | supply | in | 0 V | ground and substrate; on the board through the package's down-bonds |
| d0..d4 | digital | in | 0 / vdd | trim code from the SAR, d4 the MSB |
| ten | digital | in | 0 / vdd | test mode: detector and its sinks on when high |
| det_rst | digital | in | 0 / vdd | from the SAR, one clock high before each trial |
| vbd | analog | in | vdd - 0.1 V | detector base bias, forced by the tester through 10 kohm; tie to vdd outside test |
| vbr | analog | in | vbd + vthr | replica base bias, forced by the tester through 10 kohm; tie to vdd outside test |
| clk | digital | in | 20 to 25 MHz | tester clock, for the comparator and the SAR |
| cmp | digital | out | 0 / vdd | comparator decision, det > rep |

The SAR (rtl/jorna_sar.sv) sits beside the IP:

| port | direction | function |
|---|---|---|
| clk, rst_n | in | tester clock; asynchronous reset, active low |
| start | in | starts a search when idle |
| cmp | in | from the comparator |
| load, code_in[4:0] | in | loads a stored code when idle (power-up) |
| code[4:0] | out | to d0..d4; 14 after reset (the code that the trim finds at tt) |
| done | out | high when a search has ended, until the next start or load |
| range_err | out | the search ended at 0 or 31 against its last decision: the part is outside the trim range |
| det_rst | out | to the detector |

## Operating conditions

Supply 1.08 to 1.32 V, temperature -40 to 85 C. The sign-off corners are tt (1.2 V, 27 C), ss_cold (1.08 V,
-40 C, slow MOS, slow passives and HBT), ss_hot (1.08 V, 85 C, slow) and ff_cold (1.32 V, -40 C, fast). Gain
is the voltage gain from the source's EMF to `out` loaded by 500 ohm || 100 fF. Noise figure is from
.noise, referred to a 50 ohm source at 290 K. Test mode is off except during the trim.

### Supply, ground and package

Every figure assumes the IP in a package, as every RF bench feeds it (benches/package.spice): vdd comes from
the board's ideal supply through one bond wire of 1 nH in series with 0.1 ohm, and vss returns to the board's
ground through four down-bonds to the paddle, 0.1 nH in series with 0.05 ohm in all. The RF source, the mixer
load and the tester's lines return to the board's ground, and the coils L1 and Le return to vss, so the match
and the noise count the down-bonds. The drawn core carries its own decoupling, 57.5 pF of MIM from vdd to vss
(jorna_decap) in four groups: over the cascodes' gates and the vb2 bypass, at the coils' tap beside tank_p and
tank_s, over the follower's drain, and over the input. No capacitor is needed on the board at the vdd pin.
The load's current returns through the down-bonds, whose drop the input loop sees, so the follower drives
`out` through 25 ohm (Rout) in series with Cout; this keeps mu above 1.5 from 1 to 20 GHz.

## Specification

From the CI run on a clean clone of commit a5cde6d (`signoff run signoff/jorna.toml`, docs/ci-times.md).
Netlist **extracted**: circuit/jorna.spice with the drawn core as extracted (capacitance, Q1's drawn base and
emitter wiring as resistors), lumped coils, the pad loads, and the schematic DAC, detector and comparator,
which are not drawn. **model**: model/jorna_lna.va with the cards that the model bench fits at each corner.
Min and max are over the four corners (with mismatch where the row says so); typ is tt. Gains are at the code
that the on-chip trim found.

| parameter (bench) | netlist | min | typ | max | limit | unit |
|---|---|---|---|---|---|---|
| gain at 2.45 GHz, trimmed code (system) | extracted | 15.77 (ff_cold) | 17.06 | 17.06 | >= 9 | dB |
| gain at 6 GHz, trimmed code (system) | extracted | 11.57 (ff_cold) | 11.90 | 12.70 (ss_cold) | >= 9 | dB |
| lesser band of a two-tone transient after the trim, -35 dBm each (system) | extracted | 11.84 (ff_cold) | 11.97 | 12.20 (ss_cold) | >= 9 | dB |
| S11, worst over 2.35 to 2.55 GHz and 32 codes (sweep) | extracted | | -16.20 | -13.11 (ss_cold, ss_hot) | <= -8 | dB |
| S11, worst over 5.9 to 6.1 GHz and 32 codes (sweep) | extracted | | -12.40 | -11.82 (ss_hot) | <= -8 | dB |
| noise figure at 2.45 GHz, trimmed code (system) | extracted | 1.31 (ff_cold) | 1.73 | 2.26 (ss_hot) | <= 4.5 | dB |
| noise figure at 6 GHz, trimmed code (system) | extracted | 3.11 (ff_cold) | 4.38 | 5.16 (ss_hot) | <= 5.5 | dB |
| travel of G6 - G2.45 over the 32 codes (sweep) | extracted | 14.78 (ss_hot) | 16.66 | 17.46 (ff_cold) | >= 6 | dB |
| the same, 10 mismatch samples at tt (sweep) | extracted | 16.51 | | 16.96 | >= 6 | dB |
| steps of G6 - G2.45 against its direction (sweep) | extracted | | 0 | 0 | 0 | |
| G6 after the trim, distance from 12 dB (system) | extracted | 0.10 (tt) | 0.10 | 0.70 (ss_cold) | <= 1.5 | dB |
| the same in the model, 12 mismatch samples a corner (model_trim) | model | | 0.52 (tt, worst sample) | 0.67 (ss_cold) | <= 1.5 | dB |
| G6 at the reset code 14, before trim (system) | extracted | 10.55 (ss_hot) | 11.90 | 11.90 | printed | dB |
| the same over mismatch (model_trim) | model | 9.96 (ss_hot) | 11.34 to 11.90 | 11.90 (tt) | printed | dB |
| least Edwards-Sinsky mu, 0.1 to 20 GHz, 32 codes (stability) | extracted | 1.0073 (ff_cold) | 1.0081 | 1.0106 | >= 1 | |
| supply power, test mode off (power) | extracted | | 11.11 | | <= 15 | mW |
| bias reference after 10 ns and 10 us supply ramps (startup) | schematic bias | 1.000 | 1.000 | 1.000 | 0.95 to 1.05 | |
| vb2 settled after the worst code change (dac_settling) | schematic DAC | 47.4 | 54.8 | 69.0 | <= 80 | ns |
| detector settled after det_rst (detector_step) | schematic detector | 6.8 | 13.1 | 18.3 | <= 40 | ns |
| model against transistors, worst over both bands and 32 codes (model) | model | 0.34 (ff_cold) | 0.49 | 0.67 (ss_cold) | <= 1 | dB |
| model against transistors, output under the trim tone, code 14 (model) | model | 0.019 (ss_hot) | 0.315 | 0.372 (ff_cold) | <= 0.1, unmet | dB |
| model against transistors, det - rep under the trim tone (model) | model | 1.7 (ss_hot) | 5.9 | 6.2 (ff_cold) | <= 1, unmet | mV |
| input P1dB at 2.45 GHz (model) | model | -19.19 (ss_cold) | -17.69 | -16.22 (ff_cold) | >= -20, stretch | dBm |
| input P1dB at 6 GHz (model) | model | -18.83 (ss_cold) | -17.42 | -16.84 (ff_cold) | >= -20, stretch | dBm |
| SAR self-checking bench: failed checks of 4502 (logic) | RTL, Icarus | | 0 | | 0 | |
| SAR outputs unknown after reset (logic) | RTL, Icarus | | 0 | | 0 | |
| SAR routed at 25 MHz, worst setup slack, slow and fast, 5 % derate (flow) | ORFS, ihp-sg13g2 | | 31.02 | | >= 0 | ns |
| the same, worst hold slack (flow) | ORFS, ihp-sg13g2 | | 0.193 | | >= 0 | ns |
| router violations (flow) | ORFS, ihp-sg13g2 | | 0 | | 0 | |

The two rows marked unmet are the project's own, not the specification's: the model's 6 GHz gain sits
about 0.27 dB under the transistors' at every code (Design failures, section Model); they are on
signoff/pending. The flow stops at its final report; its `make lvs` fails as installed and is not run.
The trim codes found by the SAR are 14 (tt), 9 (ss_cold), 6 (ss_hot) and 13 (ff_cold). The noise figures are
from .noise with the test mode off; the clocked blocks are idle there.

## Tester procedure

The trim is run once per part, at the tester's temperature.

1. Power up, hold rst_n low, raise ten. Force vbd = vdd - 0.1 V through a 10 kohm line, and apply vthr as
   one floating source between vbd and vbr, so that vbr = vbd + vthr whatever vbd's own error. vthr follows
   the test temperature T (C): vthr = 86.07 mV - 0.10697 mV/K (T - 27) + 6.97e-5 mV/K^2 (T - 27)^2, the
   detector's mean step for 142 mV peak on `out` at -40, 27 and 85 C. Its error must stay within 0.5 mV.
2. Drive rfin with a 6 GHz tone of -25 dBm from 50 ohm (35.6 mV peak EMF), within 0.2 dB at the pad. At the
   12 dB target, `out` carries 142 mV peak.
3. Run clk at 20 to 25 MHz (never faster: the DAC settles in two clocks and the detector in one at 25 MHz).
   Release rst_n and raise start for one clock. The SAR tries each bit MSB first in three clocks (det_rst
   with the new code, one to settle, strobe) and keeps it when cmp = 1, that is when det > rep; vthr lives in
   vbr alone. The comparator decides from the falling edge before the strobe, two and a half clocks after the
   code changes and one and a half after det_rst falls.
4. After 15 clocks done rises and code[4:0] holds. Read code[4:0] and range_err. A part with range_err high
   is outside the trim range. Store the code in a fuse or register outside the IP.
5. Lower ten, and tie vbd and vbr to vdd. At every power-up the system holds rst_n low, releases it, and
   raises load with code_in = the stored code for one clock.

### Trim budget

The trim row holds G6 within 1.5 dB of 12 dB. Its parts, worst case with signs counted:

| part | worst | from |
|---|---|---|
| systematic: the one-sided search, the detector's law against the tester's vthr, compression at -25 dBm | 0.70 dB | system, ss_cold (the trim_error row) |
| detector, replica and comparator offsets, 3 sigma | 0.39 dB | model_trim: sigma 1.58 mV (detector against replica) and 1.69 mV (comparator) over 45 samples, 17.7 mV a dB |
| tester: tone level at the pad, 0.2 dB; vthr, 0.5 mV | 0.23 dB | this procedure |
| sum | 1.32 dB | against 1.5 dB |

The Cc divider's spread (under 0.05 dB) is inside the systematic part, since the transistor runs carry it.

### G6 in use, at the code trimmed at 27 C

A part is trimmed at 27 C and used at its stored code from -40 to 85 C and 1.08 to 1.32 V. G6 at code 14
(the code that the trim finds at tt), reloaded through load/code_in; run `make drift` (benches/datasheet.toml,
bench drift, tt process and passives, extracted core, outside CI):

| G6 (dB) at code 14 | 1.08 V | 1.20 V | 1.32 V |
|---|---|---|---|
| -40 C | 11.69 | 12.02 | 12.26 |
| 27 C | 11.57 | 11.90 | 12.14 |
| 85 C | 10.91 | 11.34 | 11.60 |

A part trimmed at 27 C loses up to 1.09 dB of G6 against the 12 dB target when it is used at 85 C and
1.08 V. This is outside the trim row, which is judged where the part is trimmed; a system that needs less
drift trims at its own temperature.

## The model

model/jorna_lna.va is a signal-level Verilog-A model of the whole IP (ports rfin, out, det, rep), compiled by
OpenVAF (`make model` writes build/model/jorna_lna.osdi). It has the input network and Q1 (an exponential
core, so that it compresses), the two cascodes with their delay and drain-source admittance, the coupled tank
of Martins' thesis (section 5.3.2), the follower with its square-law cut-off, the pads, and the detector as
an exponential peak detector against a replica that sits at vthr plus an offset. The model bench fits one
card a code from block runs at the corner of its run (jorna/model.py).

To use it in ngspice:

```spice
.model jorna_code14 jorna_lna ...            ; a card written by the model bench
Vs src 0 dc 0 ac 1 sin(0 35.6m 6g)
Rs src rfin 50
N1 rfin out det rep jorna_code14
Rl out 0 500
Cl out 0 100f
.control
pre_osdi build/model/jorna_lna.osdi
ac lin 3 2.45e9 6e9
.endc
```

The cards of a run are in the model bench's deck model_ac.sp of its run folder.

Model bench figures per corner (CI run of commit a5cde6d):

| corner | worst gain error, 32 codes (dB) | output under the trim tone, model / transistors (mV) | det - rep, model / transistors (mV) | P1dB 2.45 / 6 GHz (dBm) |
|---|---|---|---|---|
| tt | 0.49 | 135.7 / 140.7 | -4.7 / 1.2 | -17.69 / -17.42 |
| ss_cold | 0.67 | see run | see run | -19.19 / -18.83 |
| ss_hot | 0.38 | 114.1 / 113.9 | -21.9 / -20.2 | -17.82 / -17.20 |
| ff_cold | 0.34 | see run | see run | -16.22 / -16.84 |

## Touchstone files

`make touchstone` writes the two-port S-parameters of the whole circuit (rfin to out, 50 ohm on both ports,
test mode off, 0.5 to 10 GHz) at each of the 32 codes into build/touchstone (tt, extracted core);
tests/test_touchstone.py reads them back with scikit-rf.

## Plots

`make plots` redraws these from the whole sign-off run (build/signoff/jorna).

| plot | what |
|---|---|
| docs/gain_vs_frequency.png | gain against frequency at the trimmed code, four corners (system) |
| docs/gain_vs_code.png | G2.45 and G6 against code, four corners (sweep) |
| docs/s11.png | worst S11 over the 32 codes against frequency, four corners (sweep) |
| docs/noise.png | noise figure at 2.45 and 6 GHz, four corners (system) |
| docs/trim.png | the trim transient at tt: det, rep, vb2 and the code (system) |
| docs/trim_mismatch.png | trim error over the 12 mismatch samples of the model, and the transistors' trim (model_trim, system) |
| docs/layout.png | the drawn core (`make picture`) |
