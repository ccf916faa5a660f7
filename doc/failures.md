# Design failures

One entry a failure: what, where, cause, fix. Each was met in a run named in the entry.

## Core

- 2026-12-23 · cascode sizing at ss_cold (5 mA into one sg13_lv_nmos, gate at VDD) · VGS was 0.82 V at
  80 um and still 0.67 V at 400 um, against the plan's budget of 0.52 V, so x would sit at 0.26 V.
  Cause: with its source 0.3 to 0.5 V above the substrate, the device's threshold is near 0.6 V at -40 C
  in the slow corner, and no width reaches the budget. Fix: we budget Q1's VCE instead. A sweep of
  npn13G2 at ss_cold (5 mA, Nx = 8) showed fT at 95% of its VCE = 0.8 V value at VCE = 0.4 V, 91% at 0.25 V
  and 86% at 0.2 V,
  so the rule is VCE(Q1) >= 0.3 V at ss_cold. Cascodes at L = 0.2 um, 120 and 240 um: x = 0.35 V at
  ss_cold and 0.58 V at tt (op bench).
- 2026-12-23 · first AC run of the whole path, tt · G6 was -12 dB with the 6 GHz peak near 7 GHz.
  Cause: the tank capacitors were chosen for uncoupled resonances at the band centres, and k = 0.5 split
  the poles apart. Fix: C11 and C22 from the coupled-pole equation
  (1 - k^2) L11 C11 L22 C22 w^4 - (L11 C11 + L22 C22) w^2 + 1 = 0 with poles at 2.45 and 6 GHz,
  counting the drain loads read from an AC run (145 and 152 fF).
- 2026-12-23 · NF at 6 GHz, code 0, tt · 5.9 dB with Nx = 8 at 5 mA and a match optimised for S11
  alone (Cx = 1.84 pF). Cause: the large Ct lowered gm/Ct, and collector shot noise referred to the input
  grows as (w Ct)^2 / gm. Fix: match re-optimised for NF at 6 GHz under S11 <= -12 dB, Nx = 10, 6.5 mA:
  4.1 dB at code 0.
- 2026-12-23 · NF at 6 GHz at the trimmed code, tt · 6.3 dB where the limit is 5.5 dB, 2.3 dB above the
  code-0 figure. Cause: when both cascodes conduct, each one's channel noise returns through the other
  and reaches the two coils in antiphase, which the coupled tank passes at 6 GHz, where the secondary's
  signal current subtracts. The more G6 must be steered away, the worse it is. Fix: longer cascodes
  (less gm for the same current), and L11 reduced from 5 to 2.5 nH so that less steering reaches 12 dB:
  5.4 dB at tt in the sizing runs. At ss_hot the figure stays above the limit (open, see the pending list).
- 2026-12-23 · source follower into 500 ohm || 100 fF, tt · voltage gain 0.57. Cause: body effect of
  the follower, whose source sits 0.4 V above the substrate. Fix: 80 um wide at 3 mA, gain 0.62 to 0.65.
  The remaining loss is the body effect and stays.
- 2026-12-23 · DAC range against the trim point, sweep at tt · the first k table spanned drops of 0 to
  162 mV, but G6 = 12 dB needs 244 mV at tt. Cause: the cascodes work in strong inversion, so the split
  follows VDD - vb2 far more softly than the UT law of the plan. Fix: k from 6.75 down to 2.40 in steps of
  0.15 for codes 1 to 30; 12 dB now lies near code 19 at tt and code 17 at ff_cold.

- 2026-12-24 · nf_6g at ss_hot, system bench (schematic, CI run of commit 1817ff8) · 6.14 dB against at most
  5.5 dB. Cause: half of the 6 GHz output noise came from Q1's base and emitter resistances and its collector
  shot noise, and at ss_hot the trim steered hard (G6 16.5 dB at code 0 against the 12 dB target) so that both
  cascodes conducted and their channel noise (14 to 29 % of it) reached the tank. Attempt 1 (previous step):
  longer cascodes and L11 2.5 nH; no gain in nf_6g. Attempt 2: two Nx = 10 devices for Q1: 5.39 dB (noise
  bench, ss_hot, code 8, schematic). Attempt 3: four Nx = 10 devices, a quarter of one device's base and
  emitter resistance, and L11 1.9 nH so that G6 at code 0 sits near 14 dB and the trim steers little:
  4.94 dB (same run); on the extracted core 5.29 dB at ss_hot, code 8 (noise bench) and 4.38 dB at tt, code 14.
- 2026-12-24 · the first drawn core, core bench at tt, code 18 · G6 fell from 10.7 dB (schematic) to
  6.85 dB (extracted). Cause: the drawn wiring put 126 fF on tank_p, 150 fF on tank_s and 257 fF on x
  (Magic's extraction): the 6 GHz pole moved to 5.6 GHz. Of it, 105 fF from x to the tank nodes came from
  Metal2 source strips beside Metal2 drain strips in the cascode row, 34 fF from tank_p to tank_s from the
  two drain buses 0.6 um apart, and 66 fF from x to e from the emitter plates laid over the collector band.
  Fix: cascode sources on Metal1 alone (x to the tanks 52 fF), drain buses 2 um apart (25 fF), Metal3 to
  Metal5 emitter plates stopped short of the collector band (38 fF, r_e 0.163 to 0.174 ohm), then C11 0.51
  to 0.365 pF and C22 1.05 to 0.94 pF, centred on the extracted core: G6 at code 0 15.7 dB (tt), 14.1 dB
  (ss_hot), 14.7 dB (ff_cold) (core probe runs, extracted). The schematic alone is now detuned high at
  6 GHz, as the drawn core is what is judged.
- 2026-12-26 · nf_6g_in_use, in_use bench at ss_hot (drawn core of commit b47582a) · a slow part trimmed at
  27 C and 1.2 V with the SAR acting stored code 11, and code 13 with vthr 6.98 mV lower (3 sigma of the
  detector, replica and comparator offsets), and read nf_6g 5.44 and 5.59 dB at 85 C and 1.08 V against at most
  5.5 dB. Cause: on the slow process G6 at code 0 was 0.98 dB higher at 27 C and 1.2 V than at 85 C and 1.08 V
  (noise bench at ss_hot with temp and vdd set; a scratch probe deck put 0.70 dB of it before the follower, with
  Q1's collector x at 0.35 V at 1.08 V and 0.47 V at 1.2 V), so the room trim stored a code 6
  to 8 steps above the hot corner's own (5), and at 85 C nf_6g climbs about 0.1 dB a code as more of Q1's current
  is steered into the secondary (noise bench, ss_hot, codes 5, 12 and 14: 5.05, 5.51 and 5.70 dB; the cascodes
  carried 15 % of the noise at code 5 and 29 % at code 14). The attempts follow.
- 2026-12-26 · nf_6g_in_use, attempt 1 (drawn and extracted core, not landed) · Mc1 240 um (x at 85 C and
  1.08 V from 0.35 to 0.42 V), Mc2 160 um, Q1 at 6.6 mA (XMO1 144 fingers), C11 11.0 um so that the primary's
  pole sat near 6.4 GHz at tt and G6 at code 0 fell to 14.4 to 14.6 dB at tt and the slow corners, the DAC's
  table ten string units nearer vdd (code 30 at k = 0.905). Scratch copies of the extracted netlist, one change
  each, had led there (noise at 85 C and 1.08 V at the code where G6 at 27 C and 1.2 V reaches 12 dB): Mc2 at
  half its width gave back 0.5 dB of G6 at code 0 (less capacitance at x) and gained nothing at that code, as
  the gain had to be steered away; Q1 at 1.2 times its current gained 0.2 dB with G6 at code 0 held; a larger
  Rout cost its own noise; a wider Mc1 took the drift of G6 at code 0 from 27 C and 1.2 V to 85 C and 1.08 V
  from 1.05 to 0.82 dB. Result: G6 at code 0
  drifted 0.38 dB in place of 0.98 dB, but in_use stored codes 19 and 21 and read nf_6g 5.37 and 5.50 dB. Cause:
  every trim now ended 0.29 to 0.37 dB under 12 dB (system bench, four corners), likely because the detuned
  primary passes relatively more of the harmonics whose peak the detector reads (not run apart); and the model
  bench's model_detector
  grew from 4.96 to 8.53 mV (ss_cold), against the rule that a mend may not worsen a listed miss by a tenth.
  Left out. On the way, the smaller C11 narrowed the channel between the tank columns to 1.90 um, where
  layout/core.py needs 2.5 um beside the tap's plate; the tank's plate gap went from 1.0 to 2.8 um for it.
- 2026-12-26 · nf_6g_in_use, attempt 2 (scratch copy, drawn and extracted, not landed) · attempt 1 with the
  primary centred again (C11 17.0 um, its pole at 6.10 GHz at tt) and L11 from 1.9 to 1.45 nH to take G6 at
  code 0 down to 13.9 dB at ss_hot without detuning. nf_6g at 85 C and 1.08 V at the code where G6 at 27 C and
  1.2 V reaches 12.0 dB: 5.25 dB (code 15, noise bench at ss_hot with temp and vdd set). Model bench:
  model_detector 6.42 mV at ff_cold (3.70 tt, 2.09 ss_cold), model_trim_tone 0.444 dB at ss_cold; with Q1
  back at 5.5 mA, 6.26 mV at ff_cold. Cause: at code 14 under the trim tone the model's output came out 0.27 dB
  under the circuit's at ff_cold (140.0 against 144.3 mV): the circuit compressed less than the model's
  exponential Q1 and linear split predict, and det - rep follows that amplitude. Left out.
- 2026-12-26 · nf_6g_in_use, attempt 3 (scratch copy, drawn and extracted, not landed) · attempt 2 with Mc2 as
  wide as Mc1 (235 um, 94 fingers), L11 1.5 nH with C11 15.7 um and C22 25.2 um (poles at 2.50 and 6.15 GHz at
  tt), the DAC's table with code 1 at k = 5.88 and code 30 at k = 1.51. in_use at ss_hot: codes 16 and 18,
  nf_6g 5.27 and 5.43 dB, so the row was met. Model bench: model_detector 6.27 mV at ff_cold (4.23 tt, 0.60
  ss_cold, 0.92 ss_hot), model_trim_tone 0.344 dB at ss_cold. Cause: as in attempt 2, the model's output under
  the trim tone at code 14 came out 0.23 dB under the circuit's at ff_cold; an intermediate copy (Mc2 as wide
  as Mc1 on attempt 2's tank and table) had given 4.51 mV there, so the figure moves by 2 mV with where code 14
  falls. Left out. After three attempts (nf_6g_in_use 5.50 dB in attempt 1, 5.25 dB at the room trim's point in
  attempt 2's noise sweep, 5.43 dB in attempt 3), each of which worsened model_detector by more than a tenth, the
  circuit stays as it was and the row stays on the pending list with the landed circuit's figure, 5.59 dB. What
  blocks the mend is the model's large-signal agreement at the reference code, not the circuit's noise.

## Supply and ground

- 2026-12-24 · stability at tt, code 0, extracted core, vdd through the 1 nH bond wire and vss through the
  0.1 nH down-bond, nothing on chip from vdd to vss · least mu from 1 to 20 GHz 0.19 at 6.32 GHz (code 29
  worst). Cause: Mc1's gate, the coils' common end and the follower's drain ride on vdd. Fix: the core's
  own decoupling (jorna_decap).
- 2026-12-24 · the same run with an ideal 50 pF from vdd to vss · least mu 0.861 at 6.32 GHz (tt) and
  0.794 (ff_cold), code 0; 500 pF gave 0.882, so the decoupling was not what failed. With the two ports
  returned to vss instead of the board, mu was 1.374; with vss held at the board's ground, 1.373. Cause:
  the load's current comes back to the chip through the ground down-bond, and its drop (3.8 ohm at 6 GHz)
  stands in series with the input loop, whose source sits on the board: |S12| rose from 0.0013 to 0.051 at
  6.3 GHz. Fix: a 25 ohm rppd in series with Cout (XRout in jorna_buffer) lowers the output's current into
  a low-impedance load: least mu from 1 to 20 GHz 1.53 (ff_cold) to 1.76 (ss_cold), 0.1 to 20 GHz 1.0108
  to 1.0156 (stability bench, all 32 codes, four corners, with 50 pF ideal in place of the drawn
  decoupling). It costs about 0.45 dB of gain into the mixer at both bands.
- 2026-12-24 · sweep at tt and ss_hot with the package and the output resistor, Le = 0.307 nH · G6 at the
  reset code fell to 10.96 dB (tt) and 9.78 dB (ss_hot), 1 dB under the ideal supply. Cause: the 0.1 nH
  down-bond adds to Le in the input loop. Fix: Le re-centred to 0.25 nH: G6 at code 0 13.85 dB at ss_hot
  and S11 at most -12.36 dB over ss_hot, ss_cold and ff_cold (0.22 nH gave -11.09 dB at 2.45 GHz, ss_hot).
- 2026-12-25 · stability deck at ff_cold (extracted core of commit e0f2916, scratch copies with only the
  package's values, port 2's return and the decoupling's connection edited) · with the down-bond at 0.2 nH
  and port 2 on vss the least mu from 1 to 20 GHz was 1.497, but 0.26 at 0.563 GHz (code 31): the 57.5 pF
  still rang with the wires. Fix: part of the decoupling through a series resistor (below).
- 2026-12-25 · sweep deck at tt and ss_hot with the load on vss and 43.4 pF of the decoupling through 5 ohm ·
  G2.45 fell by 3.5 dB (tt, code 0: 16.77 to 13.34 dB; ss_hot 16.52 to 13.02 dB); the plan's reviewer saw
  3.1 to 3.4 dB at the code nearest G6 = 12 dB. Cause: C11 and C22 returned to vss while L11 and L22 hang from
  vdd, so each tank's circulating current, Q times the signal's, crossed the decoupling, and the damping
  resistor stood in series with L22's own 3.3 ohm of loss. Fix: the tank capacitors on vdd (jorna_tank),
  beside the coils' tap; the left and right arrays (49.7 pF) through 4 ohm, the cascode's and tap's plates
  (7.8 pF) straight: G2.45 at code 0 17.45 dB (tt) and 16.08 dB (ss_hot).
- 2026-12-25 · the plan's review, its load deck at ss_hot with the ground at 0.2 nH and the supply at 0.5 nH
  (damped, tanks still on vss) · worst S11 from 2.35 to 2.55 GHz -5.12 dB at code 31. Cause: the input's
  return to the board is the down-bond in parallel with the decoupling and the supply wire, which the damping
  changed. Fix: the tanks on vdd (above) took that point to -8.99 dB (stability_spread, drawn core of commit
  1d1984c), and L1 re-centred from 2.54 to 2.1 nH took it to -12.06 dB and the stated package's worst (ss_hot)
  from -11.1 to -14.0 dB (sweep deck copies on that core, only L1 and the package edited).
- 2026-12-25 · layout/core.py after the decoupling gained its damping resistors · the script stopped with
  "the arrays and groups must hold every plate of circuit/jorna_decap.spice once", and then with a TypeError
  while placing the arrays. Cause: the plates on dec_l and dec_r failed the old check that every plate runs
  from vdd to vss, and the arrays' data gained their net's name, which the placing code moved like a box.
  Fix: layout/decap.py takes plates and resistors apart and checks that each array's plates share one bottom
  net, vss or their own net with an rsil to vss; the placing code skips the name.

## Model

Every entry below is a run of the model bench at tt (`python3 benches/model.py` in a run folder made by
`signoff sim signoff/jorna.toml model --corner tt`, extracted core), unless it says otherwise.

- 2026-12-24 · model bench · every internal node of the first model floated: G at 2.45 GHz came out near 0 dB
  against 17 dB. Cause: `ground gnd;` in the Verilog-A file made an internal node, not ground, under
  OpenVAF, so the coils and the tank hung from a floating node. Fix: branches to the implicit ground,
  `branch (l1m)` and the like.
- 2026-12-24 · model bench, transient · ngspice stopped at 94 ps with "timestep too small" on the emitter
  coil's inner node. Cause: an inductor branch between two nodes of the model with its series resistor from
  the far node to ground (the AC runs were right). Fix: the resistor first, then the inductor to ground;
  the same series RL.
- 2026-12-24 · model bench · `ac lin 2 2.45e9 6e9` wrote one row, at 2.45 GHz alone. Cause: ngspice's linear
  sweep with two points. Fix: `ac lin 3` and the first and last rows, checked against 2.45 and 6 GHz.
- 2026-12-24 · model bench · the fixture's emitter current read 0 A. Cause: ngspice takes a node named gnd,
  inside a subcircuit too, as ground, so the coils' gnd port was no separate node to measure. Fix: a 0 V
  source between the core's e port and the wiring.
- 2026-12-24 · model bench · model_error_db 2.23 dB (2.45 GHz, code 0), the trim tone's amplitude 0.47 dB
  low, det - rep 5.2 mV off. Cause: the input network was fitted with x held at signal ground, so Q1 never
  saw its collector swing (about three times v(b, e) at 6 GHz), and the tank's voltages were taken to drive
  no current back through the cascodes. With the measured currents and admittances alone, that split of the
  circuit was 1.1 dB off at 6 GHz. Fix: the input fit takes EMF runs at six codes with the tank nodes held
  and x free; each code gets three more runs (a current into x, 1 V on tank_p, 1 V on tank_s), from which
  the model takes each cascode's drain-to-source admittance and a 26 fF coupling of tank_p to tank_s
  through the core's wiring. With the measured data that split closes within 0.04 dB.
- 2026-12-24 · model bench · 3.78 dB, then 2.39 dB. Cause: the first of those fits left out the coupling of
  the tank nodes, and the second took Q1's collector side twice (in the x load measured with Q1 present,
  and again through the model's own B-C capacitance). Fix: the coupling, Cx as its own capacitor across
  the core's b and e ports, and the x load taken less the collector side of the model's own input network
  (three passes). model_error_db 0.55 dB, tone 0.45 dB, det - rep 7.6 mV.
- 2026-12-24 · model bench, rows model_trim_tone (0.1 dB) and model_detector (1 mV) · unmet after the
  attempts below; model_agreement is met. Cause: a systematic -0.27 dB in G6 at every code; the fitted
  tank-node loads (g + j w c) miss a conductance that grows as w^2 (negative at tank_p, from the follower),
  and the model's collector side at x differs from Q1's. Attempts, each a whole bench run:
  (1) the cascodes' transconductance made complex (their channel delay, about 1 ps): model_error 0.49 dB,
  tone 0.315 dB, det - rep 5.9 mV, the best so far and the one committed; (2) a k w^2 conductance on the
  tank nodes through a double time derivative: right in AC, but the transient stopped at 100 ps with
  "timestep too small", so it was taken out; (3) fit weights narrowed to the two bands: 0.47 dB, 0.405 dB,
  7.1 mV; (4) the B-C capacitance left out with the collector side kept in the x load: 0.83 dB, 0.77 dB,
  11.5 mV. Both rows stay on signoff/pending with the best figure. A fix would model the follower's
  gate-source capacitance, the source of the negative conductance, and Q1's collector side as measured.
- 2026-12-24 · model bench at ss_hot and ss_cold (`signoff sim`, three runs at once) · ngspice was killed by the
  kernel's out-of-memory killer in the fit deck (8 GB at code 10 of 32), and ran slowly with "approaching max
  data size". Cause: every AC analysis of the 32-code loop kept all node vectors of the extracted core in
  memory. Fix: `save` of the few vectors the fit reads, and `destroy all` after each code's files are
  written; the fit deck then takes about 40 s at ss_hot.
- 2026-12-24 · model_trim, first clean-clone CI run (commit bb3dd50) · 3 of 48 samples gave no value (ss_cold
  sample 8, ss_hot samples 2 and 9): the follower fit's transient stopped at its operating point ("timestep
  too small" at one of Q1's devices). Cause: the mismatch draw of those samples, with no path to ground at
  some nodes during the operating point. Fix: rshunt = 1e12 on the fit decks and the comparator deck, as the
  system bench's trim deck carries; the failed sample ran with it (its follower runs completed).
- 2026-12-24 · model bench, first clean-clone CI run (commit bb3dd50) · the row model_replica was judged not
  printed in mV (0.046 against a 5 mV limit), and the planted fault replica_sink_doubled was refused because
  its row failed without the fault. Cause: a matched replica's offset is tens of microvolts, which signoff
  takes for a missing prefix. Fix: the figure listed in the bench's as_printed.

- 2026-12-25 · model bench at every corner on the package (the clean-clone CI run of commit 3b2f329, and
  `signoff sim signoff/jorna.toml model --corner C` on its tree) · model_agreement 0.793 (tt), 0.774 (ss_cold),
  1.359 (ss_hot, over the 1 dB limit) and 0.737 dB (ff_cold), each at 2.45 GHz, the model low at every code;
  on the ideal supply it had been 0.49 to 0.67 dB. Cause: the model took vdd, vss and the board's ground as
  one node, while the transistors' vss returns through the 0.1 nH down-bond, which carries the input's and
  the load's currents, and their coils hang from vdd, which the 57.5 pF decoupling joins to vss (with the
  down-bond in series, a resonance near 2.1 GHz). Attempts, each the model bench at the four corners:
  (1) the down-bond's 0.1 nH added to Le: 2.045 dB at ss_hot (input fit residual 0.84 from 0.20), since
  most of Q1's signal current closes through the decoupling, not the bond; (2) the model's ground g
  returned to the ports' ground through the down-bond (lg, rg) in the Verilog-A and in the fit's input
  network: 0.806, 0.689, 0.828 and 1.185 dB (ff_cold); (3) with the supply d as its own node as well (the
  supply's bond ls, rs to the board, the decoupling cd from d to g, the coils and the cascodes' gates on
  d), the tank nodes' loads to g: 2.075 dB at tt, as the decoupling then stood twice in the tank's loop
  (the fit measures those loads against vdd); (4) the same with the loads to d: 0.803, 0.671, 0.773 and
  1.037 dB (ff_cold, code 31; 0.89 dB at code 30), with the trim tone's amplitude within 0.057 dB at tt.
  Attempt 4 is committed, the best so far; model_agreement stays on signoff/pending with it. The model is
  low at 2.45 GHz by 0.6 to 0.9 dB at every code and corner; the input fit ends on the bounds of rb, re,
  cpi and cdc, so a part of the input loop is still missing from it.

- 2026-12-25 · model_trim at ss_cold (sample 2) and ss_hot (sample 1), the split by S-parameters · KLU's
  operating point failed at every code (a singular matrix at Q1's inner base and the DAC's noise nodes), and
  the deck ran again with the default solver: 27.0 s against 24.4 s before the change. Cause: tank_p and
  tank_s held at vdd through a 1 mH coil, the ports coupled through 1 uF. Fix: the ports straight on the tank
  nodes.
- 2026-12-25 · model_trim at ss_hot (sample 1, code 8 alone) · with tank ports of 1 mohm (and 10 mohm by
  hand) KLU's operating point failed again: 6.4 s lost, then 3.3 s on the default solver. Cause: the ports'
  large conductance at the tank nodes. Fix: 1 ohm ports with a -1 ohm current-controlled source in series;
  KLU converges in 1.6 s and the tank nodes sit at vdd within 1e-12 V.
- 2026-12-25 · model_trim's S-parameter deck at ss_hot (sample 1, hand run) · "no such vector S_1_1".
  Cause: the deck's save list also limits what `.sp` keeps. Fix: no save list in that deck.
- 2026-12-25 · the detector deck of the model benches (fit_detector, tt sample 1, no signal) · det - rep held
  at -0.927 mV until 12 ns, swung to -17.2 mV at 12.8 ns and was still 0.1 mV from settled in the 30 to 40 ns
  window, which read -0.888 mV as the sample's detector offset. Cause: with clk held low the comparator
  started in evaluation with its pair balanced (R47's start, which ten low does not reach while the deck's ten
  is high) and its first decision kicked det and rep through the input pair. Fix: the deck holds clk high, the
  comparator in reset; the nominal replica then reads det - rep flat at 1e-8 mV from 0 to 40 ns (replica
  bench, ss_hot).

- 2026-12-25 · model bench at tt, ss_cold, ss_hot and ff_cold (`signoff sim signoff/jorna.toml model --corner C`,
  -j 1, on the extracted core with the planned edits typed in by text: C11 and C22 on vdd, the left and right
  decoupling arrays through their rsil resistors) · after the change of the supply and ground returns the model
  no longer followed the circuit: the mixer's load returned to the board, out carried a pad, C11 and C22 sat in
  series with an undamped 57.5 pF, and the package's parse read no inductance from lines that now take lsup and
  lgnd. Fix: the model has a vss port where the mixer's load returns (module jorna_lna(rfin, out, vss, det,
  rep)), out has no pad, the decoupling is cu = 7.78 pF straight and cdamp = 49.69 pF through rdamp = 4.01 ohm
  (the two arrays' 27.76 pF through 7.19 ohm and 21.93 pF through 9.07 ohm, equal R C), the package's
  inductances are its stated defaults, and the benches' decks put the load on vss, read v(out) - v(vss) and
  drop Xpad_out. The fit decks also feed and read x against vdd (Ix from vdd, v(x, vdd); model_trim's port 2
  against vdd, port 5 against vss): against the board's ground the supply's swing through the package stood in
  the cascodes' drive, and the model's x load and Q1's collector side are taken to d. model_agreement
  (model.model_error_db) 0.421 (tt), 0.451 (ss_cold, 6 GHz, code 0), 0.366 (ss_hot) and 0.440 dB (ff_cold),
  met at all four corners (each at 2.45 GHz but ss_cold); model_trim_tone 0.027 (tt, met), 0.155, 0.456 and
  0.190 dB, missed at the other three; model_detector 2.41, 1.52, 2.44 and 5.05 mV, missed at all four.
  model_trim at tt (2 samples): trim error 0.23 and 0.27 dB, codes 14 and 15. The input fit still ends on a
  bound at every corner, a failure: cpi at its 10 fF floor (tt); cdc at 30 pF, rb, re and cpi at their floors
  (ss_cold); rb, re and cpi (ss_hot); re, cpi and nvt (ff_cold). Its residual is 0.091 at tt: the input
  impedance fits within 1 ohm from 1.74 to 7.07 GHz, while the drawn tank currents are 4 to 7 % low over the
  whole band at every fitted code, which the fit offsets with a larger gm behind less capacitance and
  resistance. This state is committed.
- 2026-12-25 · model bench at tt, the fit done again from the same run's files (attempt 2 on the input fit) · the
  cascodes' bulk, on vss: a body share eta of g1 and g2 driven by v(d, vss), which the EMF runs have and the
  split's runs (x fed from vdd) hardly see. The input fit came off the bounds of rb, re, cpi and cdc (rb 7.8
  ohm, re 1.04 ohm, cpi 0.27 pF, cdc 4.2 pF, eta 0.26) with its residual 0.078, but nvt went to its floor and
  model_error_db rose to 0.716 dB (the model low by 0.30 dB on average at 2.45 GHz). Cause: the same body
  term acts in the split's runs and in the whole circuit's tank loop, where the fit takes none. Not committed.
- 2026-12-25 · model bench at tt, the fit done again from the same run's files (attempt 3) · a delay on Q1's
  transconductance, gm (1 - s tq), tq free: tq 0.2 ps, residual 0.0911, the same bounds (rb, cpi) and 0.423 dB.
  Not committed. After three attempts the input fit's bounds stay a recorded failure; a fix would measure the
  cascodes' response to v(vss) against v(vdd) in the split's runs (a fourth run a code with vss driven), so that
  the body term is fitted where it acts, not taken from the input's runs.

- 2026-12-25 · model bench at tt (the same extracted core; attempt 4 on the input fit, the third suggested above)
  · a fourth run a code with vss driven against vdd (a current from vdd into vss, x open, the tank nodes held)
  at the input network's six codes, and v(vss, vdd) read in the x run: the two runs give, with x held, what 1 V
  of v(vss, vdd) does. At tt, code 14, 2.45 GHz: 3.9 - j1.3 mS drawn from tank_p (the body, 4.0 mS, and 84 fF
  from the tank node to vss), 11 + j3.7 mS into x less the body (Q1's collector current as the ground swings,
  and x's own capacitance to vss); in the EMF runs v(vss, vdd) is 15 to 21 % of v(x, vdd), and the tank
  currents follow A v(x) + B v(vss) of the two runs exactly. The model takes them: body gb1, gb2 on v(x, vss),
  cpv, csv from the tank nodes to vss, cxv from x to vss. Taken into each code's split alone (x's load to vss
  from the vss run less the model's Q1): the input fit's residual rose to 0.197 with cdc, rb, re and cpi on
  their bounds, and x's load to vss read 4.1 mS + 294 fF, the conductance being the model's Q1 answering the
  ground's swing 4 mS weaker than the drawn Q1 at 2.45 GHz. Fix: the input fit holds the model's x to the vss
  run too (x's current for 1 V of v(vss, vdd), less the body, against cxv less the model's Q1), with cxv one
  free value for all codes: residual 0.069, the tank currents within 1 % and the input impedance within 0.6
  ohm at every fitted code, all off their bounds but nvt, at its 22 mV floor. Cause of that: with re free, nvt
  and re trade along a flat valley (gm / (1 + gm re)); with nvt held at kT/q the residual was 0.0688 against
  0.0693 at the floor. Fix: nvt = kT/q at the corner's temperature (ideality 1), not fitted; re holds the
  emitter's and the high injection's share.
- 2026-12-25 · model bench at tt, ss_cold, ss_hot and ff_cold (`signoff sim signoff/jorna.toml model --corner
  C`, -j 1, the extracted core; commit 6048435) · the input fit is off its bounds at every corner with
  physical values: rb 3.50, 3.74, 4.02 and 2.88 ohm, re 0.40, 0.41, 0.74 and 0.15 ohm, cpi 0.43,
  0.36, 0.35 and 0.60 pF, cdc 4.07, 4.38, 4.81 and 3.59 pF, cxv 168, 178, 175 and 164 fF
  (tt, ss_cold, ss_hot, ff_cold), gb1 3.5 to 4.0 mS at code 14 (about a tenth of g1), cpv 82 to 88 fF; the
  fit's residual 0.069, 0.056, 0.104 and 0.090. model_agreement (model.model_error_db) 0.645, 0.385,
  0.439 and 0.650 dB: met at every corner, but worse than the 0.421 to 0.451 dB of the fit on its bounds.
  The model is low at 2.45 GHz, by 0.18 dB at code 0 to 0.65 dB at code 31 (tt), and at 6 GHz by 0.12 to 0.22
  dB. The tank nodes' and x's loads to vss each take gain (tt, the fit with nvt free, the model's AC run again
  with the one folded back to d: 0.13 and 0.11 dB at code 31, 2.45 GHz; folding the body back into g1 and g2
  loses 0.08 dB), and with all three folded code 31 is still 0.51 dB low at 2.45 GHz: what the fit on its
  bounds made up lies outside the input network, on the tank's side (the secondary's share grows with the code), and was not found in this session.
  model_trim_tone 0.107, 0.52, 0.412 and 0.407 dB; model_detector 4.28, 2.92, 1.98 and 8.18 mV:
  both missed at every corner, each after three or more recorded attempts, and stay missed (best figures: tone
  0.027 dB at tt and 0.155 dB at ss_cold, detector 1.52 mV at ss_cold, from the previous commit's fit). The
  fourth run costs six AC sweeps at tt's split deck of 39.7 s CPU (about 2.3 s); model_trim's sixth port costs
  no operating point. model_trim (2 samples) on this commit: ss_cold trim error 0.595 and 0.637 dB (codes 7 to
  9), ff_cold 0.05 and 0.316 dB (codes 12 and 13);
  the input fit's bounds in model_trim's samples were not read.

- 2026-12-25 · model bench at tt (the run's files of commit 0836f61's tt run, the fit and the model's runs done
  again from them) · where the model's 0.64 dB at 2.45 GHz comes from. The split's own runs close on the circuit:
  with the drawn coils' admittance, the measured EMF, primary and secondary runs put together give the circuit's
  gain within 0.07 dB at 2.45 GHz at codes 0 to 31 (the rest is out's reading, which only the primary run takes).
  The model's parts put in one at a time in place of the measured: the secondary run costs -0.16 dB (code 0) to
  -0.67 dB (code 31) at 2.45 GHz, the primary run +0.17 dB at 2.45 and -0.23 dB at 6 GHz, the EMF run and the
  follower 0.04 dB or less. Cause: at code 31, 2.45 GHz, tank_s's own conductance is 2.23 mS and rises to 2.45
  mS at 6 GHz, where the lumped loads give 2.34 and 2.38 mS; tank_p's current for 1 V on tank_s is 1.87 mS, the
  model's 1.63 mS, as the coupling was taken from the primary run alone and is not the same both ways; tank_p's
  own conductance falls by 0.15 mS from 2.45 to 6 GHz (code 0). With every lumped load exact at 2.45 GHz
  alone: 0.42 dB at 2.45 GHz and 0.57 dB at 6 GHz, so the lumps are not all of it.
- 2026-12-25 · model bench at tt, ss_cold, ss_hot and ff_cold (`signoff sim signoff/jorna.toml model --corner
  tt,ss_cold,ss_hot,ff_cold -j 3`, the extracted core; commit 92ae313), attempt 1 · each code's card closed on the
  split's held runs: the model's currents for 1 V on each tank node, from its lumped split with vss and vdd
  still, against the measured; at each tank node a conductance that moves with frequency (a series R C to vdd
  where it rises, a two-pole high pass where it falls, so that the transient has no second derivative) and a
  one-way transconductance from each tank node's voltage into the other. model_agreement 0.267, 0.267, 0.233 and
  0.319 dB; model_trim_tone 0.113, 0.518, 0.452 and 0.281 dB; model_detector 4.32, 2.89, 2.42 and 6.80 mV. The
  model was then flat 0.23 to 0.26 dB low at 2.45 GHz at tt. Cause, from the model run through the same held runs
  (a copy of the model with tank_p, tank_s, vdd and x as ports, outside the project): the primary run's v(out,
  vss) was 0.14 dB low at every code (0.6565 - j0.0752 against 0.6681 - j0.0717 at 2.45 GHz, tt). The follower
  was fitted with vdd and vss still, while the run's reading holds the swing that the follower's current makes
  through the package and the decoupling; the model made that swing once more. Fix: the follower fitted with the
  package (follower_gain solves vdd, vss, the damped decoupling, the follower and its load): its residual 0.0038
  to 0.0011, tt 0.135 dB, tone 0.050 dB, detector 2.28 mV; but ss_cold 0.418 dB (6 GHz, code 0, the model high),
  as the closure still took vdd and vss as still, and the model's tank_p drew 0.2 mS less than the drawn at
  2.45 GHz.
- 2026-12-25 · model bench at tt (the fit again from the files of commit 0836f61's tt run), attempts 2 and 3 · the closure computed
  with the whole model around the held tank nodes (held_tank: the input network, the package and the
  decoupling, the split, the follower and the output load, by nodal analysis; it agrees with the model's own held
  runs in ngspice to every printed digit). What the model then missed of tank_p's own conductance was 0.28 -
  0.008 f^2 mS (f in GHz, code 0). 0.259 dB, then 0.228 dB: the least-squares fit of the bases 1, w and w^2 was
  unscaled, gave zero for all three and took the rising branch for tank_p's falling conductance; with the
  columns scaled, the two-pole high pass of 20 ps did not follow w^2 over the band (w tau up to 0.9). Fix: 5 ps
  (w tau at most 0.22 in the fit's band): 0.051 dB, tone 0.098 dB, detector 1.65 mV.
- 2026-12-25 · model bench at the four corners (the fit again from the transistors' files of the runs of commit
  0836f61 at tt and ss_cold and of commit 92ae313 at ss_hot and ff_cold, the same extracted core), attempt 4 · the model's v(vss,
  vdd) in the split's ground run was high at 2.45 GHz (3.13 - j1.85 against 2.79 - j1.92 ohm per ampere, tt):
  the rest of the IP (the DAC, the detector, the comparator, the bias) puts about 1.6 pF from vdd to vss. An
  element cvd through rvd fitted to that run: 1.62 pF, 3.2 ohm at tt; but at ss_hot the difference is a negative
  conductance (-30 to -47 mS) and rvd ended on its 0.1 ohm floor, and ff_cold took 7.7 pF. model_agreement 0.081,
  0.140, 0.119 and 0.150 dB with it, 0.051, 0.064, 0.093 and 0.141 dB without. Taken out.
- 2026-12-25 · model bench at tt, ss_cold, ss_hot and ff_cold (`signoff sim signoff/jorna.toml model --corner
  tt,ss_cold,ss_hot,ff_cold -j 3`, the extracted core; commit 71d9370: the follower with the package, the closure
  with the whole model, 5 ps) · model_agreement (model.model_error_db) 0.051 (tt), 0.064 (ss_cold), 0.093 (ss_hot)
  and 0.141 dB (ff_cold, 2.45 GHz), from 0.641, 0.387, 0.440 and 0.664 dB; model_fit_bounds 0 at every corner;
  model_trim_tone 0.098 (tt, met), 0.553, 0.482 and 0.149 dB; model_detector 1.65, 3.43, 2.71 and 4.96 mV, missed at
  all four. tank_p's falling conductance takes gwp 8.9 to 12.3 mS over the codes and corners (5 ps), tank_s a rising one
  (a series R with 0.1 pF). The
  benches' ngspice CPU is as before (fit_split 35.0 against 38.1 s at tt; the model decks the same). Not fixed:
  (1) under the trim tone the model is 0.5 dB high at both ss corners (ss_cold 130.4 against 122.4 mV on out)
  while its small signal is within 0.07 dB there: the drawn circuit compresses at vdd = 1.08 V where the model
  does not, a headroom that no block run measures yet; (2) the detector reads the peak of out, not its
  fundamental: at tt (commit 0836f61's run) the drawn out had its second harmonic at 3.04 mV and 80 degrees from
  twice the fundamental's phase, the model's 4.41 mV at 110 degrees, and the peaks were 150.1 and 145.9 mV, the
  whole 4.2 mV of that run's detector error where the fundamentals differed by 1.8 mV. A fix would fit the
  follower's second harmonic from its own drive run (fit_follower) as well as its compression. model_trim (`signoff
  sim signoff/jorna.toml model_trim --corner ss_cold,ff_cold --samples 2 -j 2`, commit 71d9370): ss_cold trim
  error 0.525 and 0.614 dB (codes 7 to 9), ff_cold 0.001 and 0.264 dB (codes 13 and 14), against 0.595 and 0.637,
  0.05 and 0.316 dB before; tests/test_model.py and tests/test_split_sp.py pass (14).

## Blocks

- 2026-12-23 · detector, ss_hot · iptat_det read 10.4 uA instead of 11.9 uA. Cause: an NMOS-only enable
  switch had too little gate drive with the diode at 0.5 V. Fix: transmission gate.
- 2026-12-23 · detector, ss_cold, test mode off · the operating point failed with the follower emitters
  floating. Fix: small PMOS devices park det and rep at vdd while ten is low.
- 2026-12-23 · detector re-acquire, ss_hot · 30.6 ns. Cause: a strong det_rst switch pulled a large
  current, the follower base drooped and recovered over R times Cc. Fix: weak reset switch, 0.5 pF hold
  capacitor; 7 to 18 ns over the corners.
- 2026-12-23 · detector and replica, 10 mismatch samples at tt · offset sigma 3.3 mV. Cause: the kit draws
  its HBT area mismatch per instance whatever Nx is. Fix: four followers a side, sigma 1.8 mV.
- 2026-12-23 · comparator, 10 mismatch samples at tt · offset sigma 2.8 mV. Cause: minimum-length latch
  and reset devices. Fix: longer latch and reset devices, sigma 1.40 mV.
- 2026-12-23 · reference start-up, bias_op at tt · the start-up injector stayed on in the on state
  (sense node at 0.83 V). Cause: sense NMOS too small against its load. Fix: 40 um sense device; the node
  sits at 5 to 16 mV.
- 2026-12-23 · reference, bias_op over corners · slope factor 1.3 to 1.6, varying with corner. Cause:
  drain-induced barrier lowering from unequal drain voltages on the 1:8 pair, and moderate inversion.
  Fix: 8:1 cascodes on the pair and a lower current density; 1.14 to 1.20.
- 2026-12-23 · DAC sink, dac_settling over corners · k at code 16 spread by 12%. Cause: a plain 1:2 NMOS
  mirror with its drain between 0.37 and 0.85 V. Fix: a self-cascode mirror; spread now -5% / +6%, most
  of it from the reference's slope factor.
- 2026-12-23 · DAC settling, ss_hot · 106 ns to 1% of a step (limit 80 ns at 25 MHz). Cause: string
  resistance at the tap, the sink gate's 4 pF and the tree's capacitance. Fix: 80 uA string of paired
  units, smaller sink devices, 8 um PMOS in the tree: 60 ns.

- 2026-12-23 · DAC settling with the retuned k table, dac_settling · 87.7 ns at tt and 120 ns at ss_hot
  for the first trial from the off code (row dac_settle, 80 ns). Cause: the longer string of the new table
  raised the tap resistance, and 1% of an 8 mV step after a 350 mV change is nearly nine time constants.
  Attempt 1: a 160 uA string of four parallel units a step (same k, half the tap resistance): 75.7 ns at
  tt, 85.2 ns at ss_cold, 104 ns at ss_hot. Attempt 2: transmission gates twice as wide: 96 ns at ss_hot,
  tt unchanged at 76 ns. The tail that is left follows the sink's gate node: each code change kicks the
  bottom of the string by up to 38 mV (ss_hot), the kick reaches the shared gate through the gate-drain
  capacitance of the eight 32 um upper devices, and the 20 uA diode recovers it with a time constant of
  about 14 ns. Attempt 3: upper devices of the self-cascode 8 um wide instead of 32 um, a quarter of the
  overlap and of the gate's charge: 54.8 ns at tt, 62.4 ns at ss_cold, 69.0 ns at ss_hot and 47.4 ns at
  ff_cold (dac_settling, every corner: met). The cost: k at code 16 now spreads 4.24 to 4.90 over the
  corners (4.30 to 4.78 before), as the narrower upper device holds the sink's drain less well at
  ff_cold; the trim takes up the spread.

- 2026-12-25 · comparator, power bench at tt and ff_cold, test mode off · the operating point left the NOR
  latch at q = qb = 0.636 V (tt), cmp at mid-rail, 24 uA (tt) and 64 uA (ff_cold) above a resolved latch; in
  the power bench's transient it had resolved by 199 ns (a design review's finding; why it leaves the
  balance there was not traced). Cause: with ten low the detector parks det and rep both at vdd, the input pair is off, and the
  cross-coupled NOR latch with both inputs low has a symmetric solution. Fix: ten into the cell; ten low holds
  the StrongARM in reset through NOR2(clk, tenb) and sets qb high with a 1 um PMOS: 11.133 mW at the
  operating point and over the transient at tt.
- 2026-12-25 · comparator idle pull-up, the plan's review · a qb pull-up of 0.3 um could not flip a latch
  left at cmp = 1 when ten falls (34 to 109 uA over the corners), 0.5 um failed at ss_cold and in 2 of 4
  mismatch samples there. Cause: it fights XL8, which holds qb low while q is high. Fix: 1 um (0.7 um is the
  edge at ss_cold); 12 of 12 samples at ss_cold release. A NAND clock gate drew 0.14 uA with clk running;
  a NOR of clk and tenb draws leakage only.

- 2026-12-25 · DAC of one rppd a step (first cut, whole w = 4 um units), system at ss_cold and ss_hot ·
  trim_error rose from 0.942 to 1.012 dB (code 6) and from 0.704 to 0.756 dB (code 3). Cause: the former
  string's step between codes 11 and 12 was two thirds of an LSB (a rounding of its table), so with whole
  units codes 1 to 11 sat a third of an LSB deeper (3.3 mV at ss_hot). Fix: that step is one w = 6 um,
  l = 0.5 um unit (the same length, so it tracks): 0.948 and 0.708 dB, every tap within 0.29 mV of before.
- 2026-12-25 · DAC of one rppd a step (first cut), system at ss_cold · the trim deck's operating point failed
  under KLU (a singular matrix at tap 25 and at an rppd's internal node; gmin and source stepping and the
  transient operating point all failed), so no code. Cause: KLU's stepping, which is sensitive to the node
  order: the default solver converges on the same deck, and so does KLU with the string's instances in reverse
  order. Fix: the final string converges under KLU at the four corners; the trim and tones decks fall back to
  the default solver where KLU's operating point fails, as the model benches do.

## Benches

- 2026-12-23 · system bench, trim transient at tt · 60 ns of the 6 GHz trim took 6 minutes with gear
  at reltol 1e-4, so the whole trim would take about 90 minutes. Cause: the step is held near 2 ps by
  the truncation-error control at that tolerance, and the XSPICE bridges of the logic double the time
  points again (a run with plain XSPICE buffers in place of d_cosim gave the same count). Fix: the trim
  deck integrates with trap at reltol 1e-3. The bench still takes 15 to 18 minutes a corner on one core in CI,
  over the plan's 8 minutes; the times of the last CI run are in CI times.
- 2026-12-23 · startup and bias_op benches, after the DAC sink changed · both loaded iptat_dac with a
  scaled copy of the DAC's old diode (64/1 and 6/4 um), which no longer matched the 8 um sink. Cause: a
  stand-in of the next stage written out by hand. Fix: both benches load the reference with jorna_dac
  itself at its reset code, vb2 loaded as in jorna_cascode; bias_op meters the string's supply apart so
  that the reference's own current is still read (21.2 uA at tt, as before). startup: 1.000 at every
  corner (signoff sim startup, each corner, schematic).
- 2026-12-24 · the kit's PCells, drawn by two block scripts side by side · KLayout stopped with
  FileNotFoundError on /tmp/via_stack_code_pre.py. Cause: the kit's PCell library writes its pre-processed
  modules to the temporary folder under fixed names and removes them after loading, so runs at the same time
  removed each other's files. Fix: layout/kit.py gives each KLayout run its own TMPDIR.
- 2026-12-24 · noise bench on the extracted core · every device's share fell under "other". Cause: the
  extracted netlist numbers its devices (xcore.x691). Fix: benches/blocks/noise.py names each extracted
  device by its nets (Q1 from x to b and e, the cascodes from x to tank_p and tank_s, the blocks by the
  prefixes of their inner nets), then groups them as on the schematic.
- 2026-12-25 · sweep bench at the four corners by hand, four `signoff sim` calls at once (drawn core of commit
  e0f2916) · mismatch samples ended with "ngspice exit -9" (tt sample 2, ff_cold samples 1 to 4). Cause: the
  kernel's out-of-memory killer; each call ran its samples eight at a time, about 1 GB each, 32 together on a
  23 GB machine. Fix: hand runs with `-j` set and `--samples 0` where the samples are not what is asked; CI's
  single sign-off run is not affected.
- 2026-12-25 · stability post on the spread bench (40 points a decade) · "fewer than 2 points between 5.9e+09
  and 6.1e+09 Hz" for S11's window. Cause: the log sweep leaves two or three points in a 200 MHz window.
  Fix: the window's worst read on the curve interpolated at 41 points.
- 2026-12-25 · kick and 100 GHz stability decks at ff_cold (make package) · "vv equals what?", then
  "Transient op failed, timestep too small" (kick) and a failed operating point at one code (100 GHz deck).
  Cause: the deck read v(vdd) before any analysis; KLU's operating point fails at ff_cold on this netlist,
  as in the sweep's mismatch samples. Fix: an op first; both decks, which run once outside CI, on the default
  solver.
- 2026-12-24 · system bench with five mismatch samples at ff_cold (extracted core, outside CI) · sample 2
  stopped at the trim transient's operating point ("timestep too small; initial timepoint", Q1 named).
  Cause: the operating point with the logic's bridges did not converge in that sample; raising itl1,
  gminsteps and srcsteps did not help. Fix: rshunt = 1e12 on the trim deck (1 Tohm from every node to
  ground): the same sample's operating point then converged (a 1 ns run of its deck).
- 2026-12-24 · system bench with five mismatch samples at ss_hot (extracted core, outside CI) · sample 3 ran
  past the bench's 45 minute limit on the trim transient, with ten to twelve runs sharing the eight cores.
  Cause: the extracted core's transient takes about 20 minutes of one core. Fix: limits of 80 minutes on
  the transient and 90 on the bench; the sample was not run again.
- 2026-12-24 · system bench time (R20), trim transient at tt on the extracted core · three attempts to
  shorten it: a 16 ps step limit in place of 8 ps (no faster: past 19 minutes of CPU unfinished, stopped),
  trtol = 20 and reltol = 3e-3 (each broke the search: done never rose). Cause: the step follows the
  truncation error of the 6 GHz tone and the logic's events, not the limit. Not fixed; what did shorten the
  extracted run is the finger merge of layout/merge.py (a 5 ns transient of the core from 10.0 to 5.8 s).
- 2026-12-24 · planted fault c1_behind_lb, CI run of commit 02449f8 · the fault gave no value (faults
  check failed): it patched the schematic alone, and with the drawn core signed off the extracted netlist
  no longer matched the patched schematic, so every run of s11_6g was refused. Cause: a circuit fault inside
  the core must be in the drawing as well. Fix: the patch also straps C1's top plate to the base band in
  layout/input_stage.py, and the fault is built with `make extracted`; s11_6g then reads -3.65 to -2.98 dB
  over the four corners (`signoff run signoff/jorna.toml --only faults`).
- 2026-12-24 · planted layout fault iref_via_missing, `signoff run signoff/core.toml` · the fault's build
  failed, which signoff counts as no catch: `make layout` also ran `signoff extract`, which refuses a layout
  that does not match its schematic. Cause: drawing and extraction in one make target. Fix: `make layout`
  draws only, `make extracted` extracts and merges; the fault builds with `make layout` and LVS catches it.
- 2026-12-24 · flow bench · `sta::worst_slack_corner` is not in this OpenROAD, whose timer now works by
  scenes. Fix: `sta::worst_slack -corner C -max` and `-min`.
- 2026-12-24 · flow bench · writing the flow's fastroute script again at each run made make redo the flow
  from global routing. Cause: FASTROUTE_TCL is a dependency of that step. Fix: each run starts from the RTL
  in an emptied run folder.
- 2026-12-24 · flow bench · the power ring refused a core of 99.84 by 94.5 um, snapped down from the asked
  100 by 100 um. Fix: the core's corners on the 0.48 um site grid and the 3.78 um row grid.
- 2026-12-24 · flow bench · the antenna count was missing from the router's log when there was no
  violation. Fix: the count from the flow's 5_2_route.json.
- 2026-12-24 · system bench, two-tone rows · every run read the window's tones low: 6 GHz by 0.063 dB and
  2.45 GHz by 0.011 dB at the trim transient's 8 ps steps, so a finer run would move the main row by about
  0.05 dB. Cause: rf.tone_amplitude resampled the window by straight lines between the simulator's points,
  which scales a tone of frequency f by sinc(f h)^2. Fix: the system bench resamples with a cubic spline
  (tone_amplitude(..., cubic=True)); its window then reads G6 12.314 dB at tt, code 13 (system bench, tt,
  extracted core, three clocks a bit). Not fixed with it: the same run at a 4 ps step limit reads 12.208 dB,
  so the 8 ps step itself overstates the 6 GHz tone by about 0.1 dB (CI times, section System bench).
- 2026-12-24 · system bench time (R33), trim transient at tt on the extracted core · a 12 ps step limit in
  place of 8 ps rejected 37,692 of 118,618 time points (5,567 of 93,313 at 8 ps), took 1081 s of CPU
  against 849 s and read the window's G6 0.05 dB higher. Cause: the 6 GHz tone's truncation error holds
  the step near 10 ps. Not used: the bench keeps 8 ps; what shortened it is three clocks a bit, the
  window 30 ns after the switch and KLU (CI times, section System bench).
- 2026-12-24 · the DAC's string written with m = 4 (CI time, R33) · one rppd instance with m = 4 a step in
  place of four parallel units: the kit's r3_cmc divides the resistance by m and its mismatch by sqrt(m), so
  the circuit is the same (the sweep at tt read within 0.001 dB, the system bench at tt gave the same code, 13,
  and the same AC and noise rows), and with 134 string instances in place of 536 a 40 ns piece of the trim
  deck ran in 18.8 s of CPU against 30.0 s (an ideal resistor in place of every rppd of the DAC: 15.7 s). But
  the sweep's operating points, one from scratch at each code, stopped converging: with KLU at tt sample 10,
  then with rshunt = 1e12 at ss_hot nominal and samples 1, 2 and 8 ("singular matrix" at a string node or
  an rppd's internal node, then gmin and source stepping failed); on the default solver at ss_cold sample 4,
  which hung in the transient operating point for 8 minutes, and with singular warnings at ss_hot samples 5
  and 10. rshunt from 1e9 to 1e11, itl1 = 500, gminsteps = 100 and srcsteps = 100 each left runs
  unconverged; `optran 1 1 1 100p 1u 1` (supply ramp) ran at every code but read the gain 11 to 59 dB off
  from code 2 on: a dead operating point, which nothing in the run flagged. An earlier try, one rppd of w =
  12.018 um a step, had stopped at an operating point the same way. Cause: not traced; with fewer string
  instances the homotopy of each from-scratch operating point fails in some draws and corners. Not used:
  the DAC keeps four instances a step, with which every operating point of the sign-off has converged.
- 2026-12-25 · model and model_trim benches, the clean-clone CI run of commit 3b2f329 · with KLU, the
  transistor deck circuit_ac at ss_hot stopped at code 16, and the fit decks of 7 of 48 mismatch samples
  (fit_split at ss_hot samples 3, 5, 6, 10 and 11 and ss_cold sample 8, fit_follower at ss_cold sample 12)
  stopped at an operating point: "singular matrix" at an rppd's internal node of the DAC or at a detector
  device's base, then gmin stepping, source stepping and the transient operating point failed. KLU had
  been compared with the default solver at tt alone. The same decks ran with the default solver (circuit_ac
  at ss_hot codes 15 to 17, fit_split of ss_hot sample 3 and ss_cold sample 8); with KLU, rshunt from 1e9
  to 1e12, gmin = 1e-10 and itl1 = 500 each left fit_split of ss_hot sample 3 unconverged. Cause: every
  operating point of these decks needs gmin stepping (the direct iteration fails at once; ngspice reports a
  NaN in a device's temperature limiter), and KLU's stepping stops at a singular matrix where the default
  solver's goes on. Fix: the model benches run a deck again with the default solver where KLU's operating
  point fails (run(..., klu_fallback=True) in benches/system.py), and keep the KLU run's log beside it;
  both solvers gave the same figures at tt (CI times).
- 2026-12-25 · flow bench, the clean-clone CI run of commit 81d0f98 · the kit's flow stopped at its floorplan
  ("No rule to make target ... 2_1_floorplan.sdc"), so the three flow rows had no value. Cause: `make test` now
  runs two jobs (MAKEFLAGS += -j2 --output-sync=line in the Makefile), and make passes MAKEFLAGS on through the
  environment to the flow's own make, which then ran its steps two at a time. Fix: flow/run.py gives the flow's
  make an environment without MAKEFLAGS, MFLAGS and MAKELEVEL; `signoff sim signoff/jorna.toml flow` with
  MAKEFLAGS="-j2 --output-sync=line" set then read setup slack 30.77 ns, hold slack 0.176 ns, 0 violations.
- 2026-12-25 · Touchstone bench with KLU (CI time, R33), tt, extracted core · the bench's deck with `.options
  klu` added ran in 84 s against 363 s of CPU with the default solver, but its operating point passed through
  "singular matrix" warnings (at the DAC's o5 and the core's x), and its 64 AC runs differed from the default
  solver's by up to 0.68 % in v(out) (code 8, port 1, 0.61 GHz) and up to 0.058 dB in v(rfin) (code 8, port 2,
  0.6 GHz): over the 0.02 dB that a cut must hold (hand run on commit a53c92e's tree, both decks from
  `make touchstone`, the files compared point by point). Cause: not traced; the operating point that KLU's
  stepping reaches is likely not quite the default solver's. Not used: the bench keeps the default solver and
  runs beside the sign-off in `make test`.
- 2026-12-25 · sweep with 10 mismatch samples (tt with the new DAC string; ss_hot and ss_cold with the former
  one, outside CI) · samples gave no value: KLU's operating point failed at some codes (a NaN in a resistor's
  temperature limiter, then a singular matrix at an rppd's internal node of the DAC): tt sample 1 of one run,
  4 of 10 samples at ss_hot and 1 of 10 at ss_cold with the former string. Cause: KLU's operating-point
  search; the default solver converges at every code of the same decks (tt sample 1: 16.501 dB, 0 reversals).
  Fix: benches/sweep.py runs the deck with the model benches' fallback to the default solver.
- 2026-12-26 · stability deck at ss_hot on a scratch copy of the extracted netlist with attempt 1's sizes (section
  Core) · code 31's
  operating point failed under KLU (gmin and source stepping met a singular matrix at the DAC tree's floating
  nodes, and the transient operating point ran away on the bond wires), so the row had no value. The same deck
  without KLU converged at all 32 codes (least mu 1.0144), and the drawn and extracted core of attempt 1 ran with
  KLU at every corner and spread end. Not mended: the landed circuit's stability decks have not met it; the
  sweep bench keeps its fallback from KLU to the default solver, and the stability decks have none.
