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
(doc/layout.png, `make picture`).

## Pins

| pin | type | direction | range | function |
|---|---|---|---|---|
| rfin | RF | in | DC 0 V (L1 to vss) | 50 ohm input, matched at 2.45 and 6 GHz. The package has no wire on rfin: every figure has the 50 ohm source straight on the rfin pad. A bond wire in series with rfin detunes the 6 GHz match and is not covered by these figures |
| out | RF | out | DC 0 V (AC-coupled) | on-die net, no pad: into the mixer's input on the same die (500 ohm in parallel with 100 fF), which returns to vss |
| vdd | supply | in | 1.08 to 1.32 V | |
| vss | supply | in | 0 V | ground and substrate, and the mixer input's return; on the board through the package's down-bonds |
| d0..d4 | digital | in | 0 / vdd | trim code from the SAR, d4 the MSB |
| ten | digital | in | 0 / vdd | test mode: detector and its sinks on when high; low parks the comparator in reset with cmp = 0 (no static current at either clock level) |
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
| code[4:0] | out | to d0..d4; 14 after reset (the trim finds 15 at tt, system bench, the 2-core CI run of commit 3ee9a22) |
| done | out | high when a search has ended, until the next start or load |
| range_err | out | the search ended at 0 or 31 against its last decision: the part is outside the trim range |
| det_rst | out | to the detector |

## Operating conditions

Supply 1.08 to 1.32 V, temperature -40 to 85 C. The sign-off corners are tt (1.2 V, 27 C), ss_cold (1.08 V,
-40 C, slow MOS, slow passives and HBT), ss_hot (1.08 V, 85 C, slow) and ff_cold (1.32 V, -40 C, fast). Gain
is the voltage gain from the source's EMF to `out` loaded by 500 ohm || 100 fF. Noise figure is from
.noise, referred to a 50 ohm source at 290 K. Test mode is off except during the trim.

### Supply, ground and package

Every figure assumes the IP in a package, as every RF bench feeds it (benches/package.spice). The stated
package: vdd from the board's ideal supply through one bond wire of 1 nH in series with 0.1 ohm, and vss to the
board's ground through four down-bonds to the paddle, 0.1 nH in series with 0.05 ohm in all. The package has no
wire on rfin: every figure has the 50 ohm source straight on the rfin pad. A bond wire in series with rfin
detunes the 6 GHz match and is not covered by these figures. Its spread, which
the IP is judged over: half to twice each inductance, the supply wire 0.5 to 2 nH and the down-bonds 0.05 to
0.2 nH (mutual coupling between down-bonds, fewer or longer wires).

The RF source and the tester's lines return to the board's ground; the coils L1 and Le return to vss, so the
match and the noise count the down-bonds. The mixer is the next block on the same die, straight on out with no
pad: its input returns to vss, so the load's current closes on the die and never crosses the down-bonds through
which Q1's input loop closes (with the load returned to the board, a down-bond of 0.2 nH took mu to 0.39 at
6.7 GHz). The drawn core carries its own decoupling, 57.5 pF of MIM from vdd to vss (jorna_decap): 7.8 pF
straight across over the cascodes' gates and at the coils' tap, and 49.7 pF (over the follower's drain and the
input) through two rsil resistors, 4 ohm in all, which damp the decoupling's resonance with the wires: a Q,
from its bandwidth, of 0.5 to 1.8 over the supply's spread, an estimate on a lumped model alone (the
decoupling in parallel with the wires and 0.15 ohm of wire, in numpy, not a run of the IP; it is no project
file), against about 30 undamped; the runs of the IP are the stability figures below. The tank capacitors
return to vdd beside the coils' tap, so the tanks' circulating currents never cross the resistors. No capacitor is needed on the board at the vdd pin.

At the stated package and at the spread's four ends, at every corner (stability and stability_spread benches,
drawn core of commit 6362aa2, 50 ohm ports with port 2 from out to vss; S11 and gains into the mixer's input
from the same two-ports, the gains at code 14):

| corner | least mu 1 to 20 GHz, stated / spread | S11 at 2.45 GHz, stated / spread's worst (dB) | S11 at 6 GHz, stated / spread's worst (dB) | G2.45 over the spread (dB) | G6 over the spread (dB) |
|---|---|---|---|---|---|
| tt | 1.647 / 1.630 | -18.3 / -14.9 | -21.2 / -19.8 | 17.01 to 17.33 | 12.16 to 12.25 |
| ss_cold | 1.786 / 1.766 | -14.7 / -13.4 | -21.0 / -19.4 | 15.82 to 16.08 | 11.18 to 11.26 |
| ss_hot | 1.776 / 1.751 | -14.0 / -12.0 | -19.8 / -18.4 | 15.29 to 15.63 | 10.34 to 10.43 |
| ff_cold | 1.531 / 1.515 | -14.2 / -13.6 | -19.7 / -18.5 | 16.35 to 16.49 | 12.09 to 12.12 |

From 0.1 GHz up the least mu is 1.010 to 1.016, at 0.1 GHz, where both ports reflect almost fully and mu
tends to 1/|S22|; S12 at the least mu from 1 GHz up is -33.5 dB at worst (ff_cold, ground 0.2 nH, supply
0.5 nH, code 0). To 100 GHz at ff_cold on the stated package the least mu is 1.523 (make package, commit
6362aa2). A 2 mA step into vdd (make package, ff_cold, codes 0 and 28, input open, shorted or on 50 ohm) dips
the supply by 3.5 mV at most, which settles within 1 mV 1.8 ns after the step, with no ringing that grows.

## Specification

From the CI run on a clean clone of commit 3ee9a22 pinned to two cores (`signoff run signoff/jorna.toml`, CI
times), every bench on the package of section Supply, ground and package.
Netlist **extracted**: circuit/jorna.spice with the drawn core as extracted (capacitance, Q1's drawn base and
emitter wiring as resistors), lumped coils, the input pad's load, and the schematic DAC, detector and
comparator, which are not drawn. **model**: model/jorna_lna.va with the cards that the model bench fits at each
corner. Min and max are over the four corners (with mismatch where the row says so); typ is tt. Gains are at
the code that the on-chip trim found.

| parameter (bench) | netlist | min | typ | max | limit | unit |
|---|---|---|---|---|---|---|
| gain at 2.45 GHz, trimmed code (system) | extracted | 16.30 (ss_hot) | 17.69 | 17.69 | >= 9 | dB |
| gain at 6 GHz, trimmed code (system) | extracted | 11.97 (ff_cold) | 12.19 | 12.92 (ss_cold) | >= 9 | dB |
| lesser band of a two-tone transient after the trim, -35 dBm each (system) | extracted | 11.94 (ff_cold) | 12.13 | 12.75 (ss_cold) | >= 9 | dB |
| S11, worst over 2.35 to 2.55 GHz and 32 codes (sweep) | extracted | | -18.07 | -13.97 (ss_hot) | <= -8 | dB |
| S11, worst over 5.9 to 6.1 GHz and 32 codes (sweep) | extracted | | -21.71 | -18.83 (ss_hot) | <= -8 | dB |
| noise figure at 2.45 GHz, trimmed code (system) | extracted | 1.44 (ff_cold) | 1.85 | 2.35 (ss_hot) | <= 4.5 | dB |
| noise figure at 6 GHz, trimmed code (system) | extracted | 3.19 (ff_cold) | 4.37 | 5.04 (ss_hot) | <= 5.5 | dB |
| noise figure at 6 GHz in use: a slow part trimmed at 27 C and 1.2 V, at 85 C and 1.08 V at its stored code, at the procedure's vthr / 6.98 mV lower (in_use, own) | extracted | | | 5.44 / 5.59 (ss_hot) | <= 5.5, unmet | dB |
| travel of G6 - G2.45 over the 32 codes (sweep) | extracted | 14.56 (ss_hot) | 16.43 | 17.46 (ff_cold) | >= 6 | dB |
| the same over codes 0 to 30 (sweep, printed) | extracted | 7.82 (ss_cold) | 8.94 | 9.54 (ff_cold) | printed | dB |
| travel over the 32 codes, 10 mismatch samples at tt (sweep) | extracted | 16.27 | | 16.63 | >= 6 | dB |
| steps of G6 - G2.45 against its direction (sweep) | extracted | | 0 | 0 | 0 | |
| G6 after the trim, distance from 12 dB (system) | extracted | 0.04 (ff_cold) | 0.19 | 0.92 (ss_cold) | <= 1.5 | dB |
| the same in the model, 12 mismatch samples a corner (model_trim) | model | | 0.53 (tt, worst sample) | 0.81 (ss_cold) | <= 1.5 | dB |
| G6 at the reset code 14, before trim (system) | extracted | 10.59 (ss_hot) | 12.52 | 12.52 | printed | dB |
| the same over mismatch (model_trim) | model | 10.23 (ss_hot) | 12.06 to 12.63 | 12.63 (tt) | printed | dB |
| least Edwards-Sinsky mu, 0.1 to 20 GHz, 32 codes (stability) | extracted | 1.0103 (ff_cold) | 1.0120 | 1.0157 (ss_cold) | >= 1 | |
| least mu from 1 to 20 GHz, 32 codes (stability, printed) | extracted | 1.531 (ff_cold) | 1.647 | 1.786 (ss_cold) | printed | |
| least mu, 0.1 to 20 GHz, 8 codes, at the package's four spread ends (stability_spread, own) | extracted | 1.0103 (ff_cold) | 1.0120 | 1.0158 (ss_cold) | >= 1 | |
| least mu from 1 to 20 GHz at the spread ends (stability_spread, printed) | extracted | 1.515 (ff_cold) | 1.630 | 1.766 (ss_cold) | printed, aim >= 1.2 | |
| supply power, test mode off (power) | extracted | | 11.13 | | <= 15 | mW |
| bias reference after 10 ns and 10 us supply ramps (startup) | schematic bias | 1.000 | 1.000 | 1.000 | 0.95 to 1.05 | |
| vb2 settled after the worst code change (dac_settling) | schematic DAC | 45.3 | 52.2 | 65.7 | <= 80 | ns |
| detector settled after det_rst (detector_step) | schematic detector | 7.3 | 13.3 | 18.3 | <= 40 | ns |
| model against transistors, worst over both bands and 32 codes (model) | model | 0.05 (tt) | 0.05 | 0.14 (ff_cold) | <= 1 | dB |
| values of the model's input fit on a bound of their range (model, own) | model | 0 | 0 | 0 | 0 | |
| model against transistors, output under the trim tone, code 14 (model) | model | 0.098 (tt) | 0.098 | 0.553 (ss_cold) | <= 0.1, unmet | dB |
| model against transistors, det - rep under the trim tone (model) | model | 1.65 (tt) | 1.65 | 4.96 (ff_cold) | <= 1, unmet | mV |
| input P1dB at 2.45 GHz (model's figure; the drawn circuit compresses earlier and fails -20 dBm, below) | model | -18.35 (ss_cold) | -16.87 | -14.57 (ff_cold) | >= -20, stretch | dBm |
| input P1dB at 6 GHz (model's figure; the drawn circuit compresses earlier, below) | model | -19.55 (ss_cold) | -17.97 | -17.58 (ff_cold) | >= -20, stretch | dBm |
| SAR self-checking bench: failed checks of 3687 (logic) | RTL, Icarus | | 0 | | 0 | |
| SAR outputs unknown after reset (logic) | RTL, Icarus | | 0 | | 0 | |
| SAR routed at 25 MHz, worst setup slack, slow and fast, 5 % derate (flow) | ORFS, ihp-sg13g2 | | 30.77 | | >= 0 | ns |
| the same, worst hold slack (flow) | ORFS, ihp-sg13g2 | | 0.176 | | >= 0 | ns |
| router violations (flow) | ORFS, ihp-sg13g2 | | 0 | | 0 | |

The input P1dB rows are the model's figures. The drawn circuit compresses earlier: on transistors its input
P1dB at 2.45 GHz fails -20 dBm at tt and at the slow corners (design review R31). The compression bench
(benches/compression.toml, outside CI; the whole circuit on the package, drawn core of commit b47582a, one tone
at a time into the mixer load, the output's fundamental) gives -21.29 dBm at tt (code 14), -21.85 dBm at
ss_cold (code 8) and -21.41 dBm at ss_hot (code 5) at 2.45 GHz, and -19.02, -21.62 and -20.29 dBm at 6 GHz.

The three rows marked unmet are the project's own and are on signoff/pending; every locked row, model_agreement
included, is met at the four corners on the extracted core. The model's small-signal gain is within 0.05 to
0.14 dB of the transistors' at every code and corner, with its input network fitted inside the physical
ranges of its values; under the trim tone at 1.08 V the drawn circuit compresses where the model does not
(0.55 dB at ss_cold), and the detector follows the peak of out, whose second harmonic the model gets 1.5 times
too large (Design failures, section Model). The flow stops at its final report; its `make lvs` fails as
installed and is not run. The trim codes found by the SAR are 15 (tt), 8 (ss_cold), 5 (ss_hot) and 15
(ff_cold); the model's trim ends, over its 12 samples a corner, with errors of at most 0.53 (tt), 0.81
(ss_cold), 0.75 (ss_hot) and 0.40 dB (ff_cold) (model_trim). The noise figures are from .noise with the test
mode off; the clocked blocks are idle there.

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
| systematic: the one-sided search, the detector's law against the tester's vthr, compression at -25 dBm | 0.92 dB | system, ss_cold (the trim row; CI of commit 3ee9a22) |
| detector, replica and comparator offsets, 3 sigma | 0.39 dB | model_trim (CI of commit 3ee9a22): sigma 1.60 mV (detector against replica) and 1.69 mV (comparator) over its 48 samples, 17.7 mV a dB |
| tester: tone level at the pad, 0.2 dB; vthr, 0.5 mV | 0.23 dB | this procedure |
| sum | 1.54 dB | against 1.5 dB: over |

On the package the systematic part grew from 0.70 to 0.95 dB at ss_cold, and is 0.92 dB with the returns of
the datasheet's section Supply, ground and package; the worst-case sum exceeds the trim row's 1.5 dB by
0.04 dB; the trim row itself is met at every corner (0.92 dB at worst) and in the model's 12 mismatch samples a
corner (0.81 dB at worst, ss_cold). The budget's 17.7 mV a dB is also larger
than the detector's measured slope (design review R29), which would raise the offsets' part; both are taken
up with the tester's offset step of the architecture's trim procedure, not yet built.

The Cc divider's spread (under 0.05 dB) is inside the systematic part, since the transistor runs carry it.

### G6 in use, at the code trimmed at 27 C

A part is trimmed at 27 C and used at its stored code from -40 to 85 C and 1.08 to 1.32 V. G6 at code 14
(the code that the trim then found at tt), reloaded through load/code_in; `make drift` (benches/datasheet.toml,
bench drift, tt process and passives, extracted core, outside CI) on commit e4c71ab, before the benches fed the
IP through the package and the core carried its decoupling. It has not been run again since, so the table is
not yet that of the IP on the package:

| G6 (dB) at code 14 | 1.08 V | 1.20 V | 1.32 V |
|---|---|---|---|
| -40 C | 11.69 | 12.02 | 12.26 |
| 27 C | 11.57 | 11.90 | 12.14 |
| 85 C | 10.91 | 11.34 | 11.60 |

A part trimmed at 27 C loses up to 1.09 dB of G6 against the 12 dB target when it is used at 85 C and
1.08 V. This is outside the trim row, which is judged where the part is trimmed.

The noise figure in use does not meet the specification on the slow process. A slow part trimmed at 27 C and
1.2 V stores code 11 at the procedure's vthr, and code 13 when its detector, replica and comparator offsets
move the decision by 3 sigma (vthr 6.98 mV lower), where the hot corner's own trim stores code 5. At 85 C and
1.08 V its 6 GHz noise figure at the stored code is then 5.44 and 5.59 dB against the 5.5 dB limit (in_use
bench, own row nf_6g_in_use, ss_hot, extracted core, the trim with the SAR acting). The 2.45 GHz noise figure
there is 2.36 dB. Three attempts to mend the circuit are recorded in Design failures (section Core): each
lowered the figure, to 5.43 dB at best on the in_use bench, but worsened the model's detector agreement by
more than a tenth, so none was taken, and the row stands unmet on signoff/pending.

## The model

model/jorna_lna.va is a signal-level Verilog-A model of the whole IP (ports rfin, out, vss, det, rep), compiled by
OpenVAF (`make model` writes build/model/jorna_lna.osdi). It has the input network and Q1 (an exponential
core, so that it compresses), the two cascodes with their delay and drain-source admittance, the coupled tank
of Martins' thesis (section 5.3.2), the follower with its square-law cut-off, the input pad, and the detector as
an exponential peak detector against a replica that sits at vthr plus an offset. It carries the package as
every bench does: its ground (vss) returns to the ports' ground through the down-bond (lg, rg), its supply
(vdd) through the supply's bond wire (ls, rs), and the on-chip decoupling joins them, cu straight and cdamp
through its damping resistor rdamp; the input network returns to vss, and the coils, C11 and C22 and the
cascodes' gates hang from vdd. out has no pad: the mixer's load goes from out to the vss port, where its
current returns on the die, and the gain is v(out) - v(vss). Leave vss to that load alone; a card without the
package's values ties it to the ports' ground. The model bench fits one card a code from block runs at the
corner of its run (jorna/model.py), with the package's stated values from benches/package.spice and the
decoupling's from circuit/jorna_decap.spice. The follower is fitted with the swing of vdd and vss that its own
current makes through the package, and each card is closed on the split's runs with the tank nodes held: what
the lumped loads miss there, with the whole model around them, stands at each tank node as a conductance that
moves with frequency (a series R C where it rises; a two-pole high pass of 5 ps where it falls, at tank_p,
which the transient takes without a second derivative) and as a one-way transconductance from each tank node's
voltage into the other.

To use it in ngspice:

```spice
.model jorna_code14 jorna_lna ...            ; a card written by the model bench
Vs src 0 dc 0 ac 1 sin(0 35.6m 6g)
Rs src rfin 50
N1 rfin out vss det rep jorna_code14
Rl out vss 500                               ; the mixer's load, on the IP's ground
Cl out vss 100f
.control
pre_osdi build/model/jorna_lna.osdi
ac lin 3 2.45e9 6e9
.endc
```

The cards of a run are in the model bench's deck model_ac.sp of its run folder.

Model bench figures per corner (the 2-core CI run of commit 3ee9a22):

| corner | worst gain error, 32 codes (dB) | output under the trim tone, model / transistors (mV) | det - rep, model / transistors (mV) | P1dB 2.45 / 6 GHz (dBm) |
|---|---|---|---|---|
| tt | 0.05 | 150.3 / 148.6 | 6.2 / 7.8 | -16.87 / -17.97 |
| ss_cold | 0.06 | 130.4 / 122.4 | -10.8 / -14.3 | -18.35 / -19.55 |
| ss_hot | 0.09 | 119.2 / 112.8 | -18.3 / -21.0 | -17.31 / -17.66 |
| ff_cold | 0.14 | 147.6 / 150.1 | 4.7 / 9.7 | -14.57 / -17.58 |

## Touchstone files

`make touchstone` writes the two-port S-parameters of the whole circuit (rfin to out, 50 ohm on both ports,
port 1 against the board's ground and port 2 against vss, where the mixer returns on the die; test mode off,
0.5 to 10 GHz) at each of the 32 codes into build/touchstone (tt, extracted core);
tests/test_touchstone.py reads them back with scikit-rf.

## Plots

`make plots` redraws these from the whole sign-off run (build/signoff/jorna); the committed ones are drawn
from the 2-core CI run of commit 3ee9a22.

| plot | what |
|---|---|
| doc/gain_vs_frequency.png | gain against frequency at the trimmed code, four corners (system) |
| doc/gain_vs_code.png | G2.45 and G6 against code, four corners (sweep) |
| doc/s11.png | worst S11 over the 32 codes against frequency, four corners (sweep) |
| doc/noise.png | noise figure at 2.45 and 6 GHz, four corners (system) |
| doc/trim.png | the trim transient at tt: det, rep, vb2 and the code (system) |
| doc/trim_mismatch.png | trim error over the 12 mismatch samples of the model, and the transistors' trim (model_trim, system) |
| doc/layout.png | the drawn core (`make picture`) |
