Design review
=============

The result of every review of Jorna, one table a review: the failing case that the review showed, its
severity, the fix or the reason for none, and the test or run that covers it, or the plain word that it is
still open. The reviews' own texts, with their failing cases in full, are kept beside the requirements
(Jorna design review, one section a review); the longer evidence of the runs named here is in the
reviews' evidence (review.md in this folder), the sign-off's times in CI times, and each design failure met
on the way in Design failures.

Severity: **high**, a row of the specification fails or the part misbehaves in use; **medium**, a margin,
a budget or a figure is wrong while the rows still pass; **low**, a cost, a record or a note.

Runs are named as in the reviews' evidence: **CI** is the whole sign-off of a clean-clone CI run
(`signoff run signoff/jorna.toml`, extracted core, its commit named); **block** is `signoff sim
signoff/jorna.toml BENCH --corner C` outside CI. Unless a row says otherwise, the netlist is
circuit/jorna.spice with the drawn and extracted core and the schematic DAC, detector and comparator.

Review of the plan (R1 to R14)
------------------------------

Three reviewers read the first plan side by side, with hand arithmetic and numpy; nothing was simulated. Each
fix went into the plan before its block was designed. The figures of "shown by" are from the first cut's
runs as the reviews' evidence names them (its first table; CI there is the run of commit f7a9128, before the
package, unless a row names commit 713ec5e).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R1
     - ss_cold: VGS(Mc1) 0.60 V + VBE(Q1) 0.95 V = 1.55 V against 1.08 V + 0.40 V; Q1 in quasi-saturation,
       fT falls (gain_6g, nf_6g, main).
     - high
     - VCE(Q1) >= 0.3 V budgeted from a measured fT knee (the plan's VGS budget of 0.52 V can't be met on this
       kit); cascodes at L = 0.2 um.
     - block op at the four corners: VCE 0.53 V (tt), 0.40 (ss_cold), 0.37 (ss_hot), 0.68 (ff_cold).
   * - R2
     - The split follows VDD - vb2, not VT: an even string from VT up leaves codes 0 to 24 dead and 2 to 3 dB
       steps at the top; alpha drifts with UT and VDD (trim, balance_range).
     - high
     - DAC string hung from VDD and sunk by a PTAT current, tap 31 = VDD, an off tap at least 0.4 V below VDD.
     - block split at code 16 (alpha6 0.244 to 0.254 over the corners); CI dac_settling (off tap 447 to
       672 mV below VDD); CI sweep rows balance_range and balance_monotonic.
   * - R3
     - vb2 bypassed to ground while Mc1's gate is VDD: 10 mV of ripple moves G6 by about 1.3 dB.
     - medium
     - vb2 bypassed to VDD (1.0 pF in jorna_cascode).
     - block split: G6 moves -0.007 to -0.038 dB for a 10 mV supply step at code 16.
   * - R4
     - C1 behind Lb for want of a pad port: S11 about -2.9 dB at 6 GHz (s11_6g).
     - high
     - C1 at rfin in jorna_input, the pad's capacitance counted in it.
     - CI sweep rows s11_2g45 and s11_6g at every corner; the planted fault c1_behind_lb fails s11_6g.
   * - R5
     - Wide cascodes give C_x about 2 pF: -2.3 dB at 6 GHz and NF + 0.6 dB (nf_6g).
     - high
     - C_x counted in the sizing and the NF budget (budget 1.2 pF).
     - block op: C_x 0.35 to 0.52 pF; CI system row nf_6g at every corner.
   * - R6
     - The NF formula subtracted the source noise twice: a true 6.0 dB read 4.4 dB (false pass).
     - high
     - One form, noiseless source, F = 1 + S_in / (4 k 290 K 50 ohm), in jorna/rf.py.
     - tests/test_rf.py (CI pytest): a 6.02 dB pad reads its loss within 0.01 dB at 27, -40 and 85 C.
   * - R7
     - vbd 0.9 V puts det and rep at 0.05 to 0.2 V, where an NMOS-input StrongARM does not evaluate (trim).
     - high
     - PMOS-input StrongARM; vbd = VDD - 0.1 V from the tester.
     - block comparator_offset at the real det and rep levels (0.065 mV at ss_cold, -0.062 mV at ff_cold);
       block detector_step (det 0.22 to 0.47 V).
   * - R8
     - vthr written twice (in vbr and in the decision): a model adding it again trims to 2 vthr, G6 about
       16.8 dB (logic_bench, model_trim).
     - high
     - cmp = (det > rep); vthr lives only in vbr.
     - CI logic (0 failures of 4502 checks); CI model: det - rep against the transistors at the trim tone.
   * - R9
     - The hold capacitor decays at about 20 mV/us: at a 100 ns clock bits are kept wrongly, G6 several dB
       low (trim).
     - high
     - det_rst with each new code, three clocks a bit; the DAC settles in two clocks, the detector in one,
       at 25 MHz.
     - CI of commit 713ec5e: rows dac_settle (46.4 to 66.5 ns) and detector_settle (6.8 to 18.3 ns); the
       system bench's trim at every corner.
   * - R10
     - The model took alpha from DC currents: 1.5 to 2 times off near the trim point, 2 to 3 dB in G6
       (model_agreement).
     - high
     - The split from AC runs of the core with the DAC at every code (a current into x, the tank nodes held).
     - CI model at every corner, row model_agreement: met before the package (0.34 to 0.67 dB); on the
       package 1.037 dB at ff_cold against 1 dB until the model followed the supply's and ground's returns
       and its split runs drove vss too (G3 below); CI of commit 3ee9a22 pinned to two cores: 0.05 to
       0.14 dB at the four corners, met and off signoff/pending.
   * - R11
     - cap_cmim +/-10 % shifts both poles by 5 %: -2 to -3 dB in both bands; the trim pays for 6 GHz with
       2.45 GHz (gain_2g45, main).
     - high
     - G2.45 budgeted at the trimmed code; the slow and fast corners carry the cap and rppd corners.
     - CI system rows main, gain_2g45 and gain_6g at every corner.
   * - R12
     - Power-up resets the code and the field has no tone to trim again; a part beyond the range trims
       silently to 0 or 31.
     - high
     - load/code_in and range_err in rtl/jorna_sar.sv; the reset code a parameter; the datasheet's procedure
       reads and stores the code.
     - block sar_cosim; CI logic (reload, range_err, reset code; the planted fault sar_keeps_bit_on_low fails it).
   * - R13
     - A delta-VBE reference with its bipolar under a diode PMOS stacks 1.2 to 1.35 V at -40 C (startup).
     - high
     - Weak-inversion NMOS pair under a PMOS mirror, no bipolar under a diode; a start-up branch.
     - block bias_op (headroom 169 mV at ss_cold); CI startup row at every corner.
   * - R14
     - The trim budget summed to the limit and left out the Cc divider.
     - medium
     - Cc = 400 fF, 14 to 17 times the follower's input; the budget with signs.
     - block detector_step (divider -0.50 dB at every corner); CI model_trim with 12 samples a corner.

Second review of the plan
-------------------------

The plan was read a second time against the specification, working concrete cases through it. The case
below held for the plan as it stood, and was fixed in the design before its blocks were built.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Shown by
   * - The tester procedure set a least trim clock (20 MHz) but no greatest. Settling was sized in
       clocks (two for the DAC, one for the detector), so a 100 MHz tester leaves 20 ns between the end
       of det_rst and the strobe. A detector that needs 50 ns stays below rep, every bit is cleared, the
       search ends at code 0 and G6 lands near 18 dB instead of 12 dB, while every bench at 20 MHz passes.
     - high
     - The procedure allows 20 to 25 MHz. The DAC and the detector are sized to settle at 25 MHz at every
       corner (80 ns for the DAC, 40 ns for the detector), and every bench with a clock runs at 25 MHz.
     - Rows ``dac_settle`` and ``detector_settle`` of signoff/jorna.toml at every corner; the system
       bench's trim at 25 MHz.

Review of the first cut on transistors (R15 to R26)
---------------------------------------------------

Held on the first landing (schematic, four corners) by reading, a clean-clone CI run, .noise breakdowns and
one-tone transients. "Shown by" names the runs of the reviews' evidence (second and third tables).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R15
     - nf_6g 5.48 dB at tt (limit 5.5) and 6.14 dB at ss_hot; Q1's base resistance about 39 % of the 6 GHz
       output noise at ss_hot.
     - high
     - Four Nx = 10 devices for Q1, L11 1.9 nH, the tank re-centred on the extracted core.
     - CI of commit 713ec5e: nf_6g at most 4.91 dB (ss_hot) on the extracted core at every corner.
       The drawn core's cost to the noise is R30, still open.
   * - R16
     - The follower's sink carried the bias mirror's noise to out: 5 to 6.5 % of the 6 GHz output noise.
     - medium
     - The sink's gate fed through 20 kohm of rppd with 1 pF to vss (8 MHz).
     - block noise (extracted): sink 1.9 % (tt, code 14), 1.3 % (ss_hot, code 6); CI startup row.
   * - R17
     - An ideal 60 fF Cpad inside the drawn block, and the kit's bondpad model is empty: replacing one by the
       other drops the pad from every row (S11 at 6 GHz -20.7 against -16.6 dB on the ideal match).
     - high
     - jorna_pad at rfin and out at the top level, 30.7 fF through 865 ohm beside the kit's bondpad.
     - tests/test_layout.py::test_pad_capacitance_at_rfin (CI pytest): an empty pad fails.
   * - R18
     - trim 1.29 dB at ss_hot before any mismatch (limit 1.5): the detector's law with temperature, the
       compression at -25 dBm, the one-sided search.
     - high
     - The tester's vthr follows the test temperature (-0.107 mV/K); compression left to R22 and R45.
     - system at the four corners (commit 916ac18): trim_error at most 0.70 dB; CI model_trim with 12 samples
       a corner. The systematic part on the package is R45, still open.
   * - R19
     - s11_2g45 -9.15 dB at ff_cold (limit -8), before the pads and the drawn core's capacitance.
     - medium
     - The pads and the drawn core counted; C1 unchanged.
     - CI sweep, extracted: s11_2g45 at most -13.11 dB, s11_6g at most -11.82 dB (commit f7a9128).
   * - R20
     - The system bench took 15 to 18 minutes a corner on one core.
     - low
     - Taken up with R33 and R46: three clocks a bit, KLU, the two tones in their own transient, the DAC's
       string of one unit an LSB step.
     - See R46.
   * - R21
     - The least mu sat at 0.1 GHz and code 31, where both ports reflect fully: it says nothing in band.
     - low
     - The stability bench also prints the least mu from 1 to 20 GHz; the locked row is unchanged.
     - CI stability: least mu from 1 to 20 GHz 1.328 (ff_cold) to 1.755 (ss_cold), commit 713ec5e.
   * - R22
     - P1dB about -20 dBm at ss_hot (6 GHz, code 9); a -35 dBm tone at the other band takes 0.6 dB of G6 at
       the slow corners.
     - medium
     - The follower clips first at 1.08 V (found by the compression bench); not yet given room.
     - Still open.
   * - R23
     - A part trimmed at 27 C is used from -40 to 85 C: about +/-0.4 dB of G6 that no figure showed.
     - medium
     - The datasheet's drift table at the code trimmed at 27 C, reloaded through load/code_in.
     - make drift (tt, extracted): G6 10.91 to 12.26 dB over nine points; stated in the datasheet, not mended.
   * - R24
     - The model was compared in small signal only; model_trim could read 1.5 dB where the transistors
       read 1.69 dB.
     - medium
     - Own rows model_trim_tone (0.1 dB) and model_detector (1 mV) at the trim tone, code 14.
     - CI model at every corner. Both rows unmet, on signoff/pending.
   * - R25
     - Q1's base and emitter wiring had no resistance in any row: 2 ohm unseen cost about 0.2 dB of nf_6g.
     - medium
     - b and e drawn wide and many-via; the resistances computed from the drawing and carried as resistors.
     - tests/test_layout.py (CI pytest): known-answer straps and vias, the resistors equal to the drawing.
   * - R26
     - The trim budget left out the tester (vthr's two forced voltages, the tone's level at the pad).
     - medium
     - vthr as one floating source between vbd and vbr; the tone within 0.2 dB at the pad; the budget
       carries the tester's term.
     - The datasheet's procedure and budget. The budget's detector slope is R29, still open.

Review of the drawn core, the model and the logic (R27 to R34)
--------------------------------------------------------------

Held on the landing of the drawn core, the model, the logic's bench and flow, by a clean-clone CI run,
reading, and short runs of the landed netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R27
     - vdd through one 0.5 nH bond wire with nothing on chip: G6 12.59 to 1.06 dB at ss_hot; least mu 0.45 at
       ff_cold; a ground return could not be tested (a port named gnd is ngspice's ground).
     - high
     - 57.5 pF of MIM decoupling in the drawn core; the ground port named vss; every RF bench fed through the
       package (benches/package.spice).
     - CI of commit 713ec5e: every locked row met at the four corners on the package; core.toml SIGNOFF PASS.
       Stability over the package's spread is R44, handled below (CI of commit 3ee9a22).
   * - R28
     - A part trimmed at 27 C on the slow process reads nf_6g 5.54 to 5.71 dB at 85 C (limit 5.5).
     - high
     - Own row nf_6g_in_use; three circuit attempts worsened model_detector by over a tenth.
     - in_use, ss_hot: 5.59 dB, pending.
   * - R29
     - The trim budget converts offsets at 17.7 mV/dB where det - rep moves 12.1 to 14.7 mV/dB: the sum is
       1.41 to 1.51 dB against 1.5.
     - medium
     - Not taken up yet.
     - Still open.
   * - R30
     - Drawing costs nf_6g 1.12 dB at tt and 0.83 dB at ss_hot against the plan's 0.2 and 0.3 dB.
     - medium
     - Not taken up yet.
     - Still open.
   * - R31
     - The model's P1dB is 1 to 3 dB later than the transistors': the stretch rows read met in the model
       while the transistors miss -20 dBm at 2.45 GHz at the slow corners.
     - medium
     - Not taken up yet.
     - Still open.
   * - R32
     - The datasheet named plots that were not committed; the layout picture had overlapping labels.
     - low
     - jorna/plots.py draws every plot the datasheet names from a named run; layout/picture.py with a scale bar.
     - tests/test_plots.py (CI pytest); the committed PNGs in this folder.
   * - R33
     - The sign-off took twice its aim of 30 minutes on 8 cores.
     - low
     - The trim transient profiled and cut, KLU, model_trim one code at a time; taken on by R46.
     - See R46.
   * - R34
     - G6 falls 7.0 dB from code 30 to 31; the two-tone window started while the bias still drifted.
     - low
     - The sweep prints the travel over codes 0 to 30; the two tones in their own transient, window 20 to
       40 ns.
     - CI of commit 713ec5e: travel over codes 0 to 30 7.56 to 9.25 dB; the window against a later one within
       0.002 dB.

Review of the third band's plan (R35 to R43)
--------------------------------------------

Two reviewers read the plan of Jorna-3 with numpy on an ideal tank; nothing was simulated. Jorna-3 is not
designed yet: its budget is to be closed on trial runs of the kit's devices first, so every row is open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R35
     - k12 = k13 = 0.6, k23 = 0: no capacitors put the poles at 2.45, 3.5 and 6 GHz (k13 at most 0.37).
     - high
     - The couplings and winding sense set from the pole equations with margin.
     - Still open.
   * - R36
     - With a buildable k13 the weakest band reaches 5.7 to 8.2 dB at tt against 9 dB.
     - high
     - A budget that closes before design, likely with a second gain stage.
     - Still open.
   * - R37
     - The code3 search runs the wrong way (a higher code raises G3.5): it ends at 31 or 0.
     - high
     - A polarity parameter on jorna_sar and a logic-bench case.
     - Still open.
   * - R38
     - Alternating searches do not converge (the last code3 pass moves G6 by -1.04 of the code2 correction).
     - high
     - Nested or repeated searches, judged at ss_hot and ff_cold.
     - Still open.
   * - R39
     - The variant's transistor trim (60 to 120 clocks) does not fit CI.
     - medium
     - The two-code search on the variant's model in CI; the transistor trim as a recorded make target.
     - Still open.
   * - R40
     - With both coils dotted at the supply the tertiary cancels the primary at 6 GHz (a null in G6).
     - high
     - L33 wound the other way; a test of each band's transimpedance sign.
     - Still open.
   * - R41
     - The second code2 pass is decided where it can't trigger at tt, but G6 moves 0.38 to 1.66 dB at ss_hot.
     - medium
     - Alternate until neither code moves by more than one step, at most three rounds.
     - Still open.
   * - R42
     - The example output stage saturates at ss_cold (VBC 0.43 to 0.61 V at the tone's trough).
     - high
     - The collector fed through a choke; VBC with the trim swing printed at every corner.
     - Still open.
   * - R43
     - The variant's transistor trim is about 44 min in one run, longer than CI allows.
     - medium
     - R39's fix.
     - Still open.

Review of the bond-wired landing (R44 to R48)
---------------------------------------------

One reviewer read the landed netlists and benches and ran its own decks; the package's spread, mu above
20 GHz and CI on two cores were run on copies of the landed project.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R44
     - ff_cold, only the package changed: least mu from 1 to 20 GHz 0.73 and 0.41 with the down-bond at 0.15
       and 0.2 nH; mu -0.11 at 0.563 GHz (decoupling against 1.2 nH of wire, Q about 30); S12 -19.6 dB at
       6.7 GHz (the ground is a reverse path).
     - high
     - Reviewed before design (G1 to G4 below). The output's current loop closes on the die: the mixer's
       input, the next block on the same die, returns to vss, and out has no pad; the tank capacitors return to
       vdd beside the coils' tap; 49.7 pF of the decoupling (the left and right arrays) reach vss through
       rsil resistors, 4 ohm in all (the wires' resonance at a Q of 0.5 to 1.8 over the supply's spread,
       about 30 before, an estimate on a lumped model of the decoupling and the wires alone, not a run); L1
       re-centred from 2.54 to 2.1 nH. The package states its values and spread
       (benches/package.spice); the own row stability_spread judges the spread's four ends at every corner;
       the stability bench prints S12 at its worst point.
     - Commit 6362aa2, drawn core, `signoff sim` of stability and stability_spread at the four corners:
       least mu 0.1 to 20 GHz 1.0103 (ff_cold, 0.1 GHz, code 31, where mu tends to 1/abs(S22)) at the stated
       package and at all 16 spread runs; from 1 to 20 GHz 1.531 (ff_cold) to 1.786 (ss_cold) stated, and
       1.515 at the spread's worst end (ff_cold, ground 0.2 nH, supply 0.5 nH; S12 there -33.5 dB); worst
       S11 into the mixer's input over the spread -12.0 dB at 2.45 GHz (ss_hot, 0.2 / 0.5 nH). Sweep at the
       four corners on the same commit: s11_2g45 -14.0 dB and s11_6g -18.8 dB at worst (ss_hot). The kick
       transient (make package, ff_cold, commit 6362aa2; Review findings, section The package's spread): a
       2 mA step into vdd dips the
       supply by 3.4 to 3.5 mV, which settles within 1 mV 1.8 ns after the step; the output's swing falls
       from 0.73 to 0.06 to 0.006 mV over three windows, input open, shorted or on 50 ohm, codes 0 and 28.
       CI of commit 3ee9a22 pinned to two cores, empty HOME, clean clone: exit 0 after 46.9 min, every locked
       row met at the four corners, stability_spread met at the 16 runs (least 1.0103; 1.515 from 1 GHz).
   * - R45
     - ss_cold, no mismatch: the SAR ends at code 6, trim error 0.94 dB, about 1.7 dB with 3 sigma of the
       offsets; the model's trim ends at code 7 (0.58 dB) and so reads below the transistors.
     - high
     - Not taken up yet.
     - Still open.
   * - R46
     - `taskset -c 0,1 bash .ci/run` on a clean clone of commit 5172459: 96.4 min, 80 % of CI's limit (the
       system bench 34 min, model_trim's 48 runs 42 min).
     - high
     - The DAC's string of one rppd a step (51 instances in place of 542, every unit of the reference's
       length); model_trim's split by one S-parameter analysis a code, its currents from the follower's
       transient, code 8 in the first deck and shorter ramps and drives (46 whole-IP operating points a
       sample down to 13); each shown against the former bench (CI times, section The 2-core sign-off). CI
       measured pinned to two cores as the gate.
     - CI of commit 90e4958 on a clean clone with an empty HOME, `taskset -c 0,1 bash .ci/run`: exit 0 after
       53.4 min (the system bench's four corners 18.5 min of wall time, model_trim's 48 runs 18.4 min), every
       row judged as before; the DAC's rows at every corner (dac_settle 45.4 to 65.8 ns, balance_range and its
       10 mismatch samples, trim codes 13, 6, 3 and 13 as before); the same on commit 5662397 in 55.1 min
       with the same values. The landing's own 8-core time is recorded in CI times once it shows.
   * - R47
     - Test mode off, clk low: the operating point leaves the comparator's NOR latch at q = qb = 0.636 V,
       cmp at mid-rail, about 24 uA above a resolved latch.
     - medium
     - ten into the comparator (reviewed before design: C1 to C4 below): ten low holds the StrongARM in
       reset through NOR2(clk, tenb) and an inverter, and a 1 um PMOS on qb sets the latch at cmp = 0. The
       power row keeps its figure from the power bench's transient, which now starts from a defined state.
     - power bench (extracted core, commit 1a70e08): the supply at the operating point equals the
       transient's average, 11.133 mW at tt and 10.636 mW at ff_cold; the cell before (commit 5172459, same
       deck) read 11.162 and 10.721 mW at the operating point against the same averages (its latch at
       mid-rail, resolved by 199 ns). comparator_offset at tt: offset 0.063 mV; the cell draws 4.8 nA (clk
       low) and 1.7 nA (clk high) after a decision.
   * - R48
     - Above 20 GHz nothing was judged (the follower's negative conductance grows with frequency).
     - low
     - None needed: the review's run of the stability deck from 1 to 100 GHz at ff_cold on the stated package
       gave a least mu of 1.34 at 6.3 GHz (code 0). Not a fault; the bench's range is kept.
     - The review's run (stability deck to 100 GHz, ff_cold, extracted core of commit 5172459); after the
       ground's change, make package at ff_cold on the drawn core of commit 6362aa2 (benches/stability_100g.sp,
       32 codes, 0.1 to 100 GHz): least mu from 1 to 100 GHz 1.523 (code 31, at 100 GHz), 1.0103 at 0.1 GHz.

Review of the comparator's idle state (C1 to C4)
------------------------------------------------

R47's fix adds a port (ten on jorna_comparator), so its plan was reviewed before design by one reviewer who
read the requirements and the plan and ran a prototype of the changed cell (op and transient runs at the
four corners, mismatch samples of the kit's MOS mismatch sections, seeds 2 to 13; the power and system
benches at tt on a clone with the plan applied). The plan: the StrongARM's clock becomes clk or not ten
(an inverter on clk and a NAND of clkb and ten), so that ten low holds it in reset; a PMOS with its gate on
ten pulls qb to vdd, so that the NOR latch sits at cmp = 0; with ten high the cell is as before.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - C1
     - The plan gave the qb pull-up no size and claimed no contention. ten falling on a held cmp = 1 (the
       tester's last step, for about half of the parts) fights XL8: at 0.3 um the latch stays at cmp = vdd,
       drawing 34 to 109 uA over the corners; at 0.5 um ss_cold sticks (54 uA) and 2 of 4 mismatch samples
       there; at 0.15 um the operating point is not unique.
     - medium
     - The pull-up 1 um / 0.13 um (0.7 um is the edge at ss_cold).
     - The reviewer's ten-fall transients at the four corners and 12 mismatch samples at ss_cold with 1 um:
       all end at cmp = 0 with leakage only; from a q = 1 start the operating point returns to q = 0 in 12 of
       12 samples at ff_cold and at ss_cold.
   * - C2
     - The NAND gate draws from vdd whenever clk runs with ten low (clk runs at power-up for load/code_in):
       0.14 uA (tt), 0.17 uA (ff_cold), against leakage in today's cell.
     - low
     - clk_int as NOR2(clk, tenb) and an inverter: with ten low tenb holds the NOR's output.
     - The reviewer's idle runs with clk running: 1.8 nA (tt), 4.0 nA (ff_cold).
   * - C3
     - The plan's "tens of ps" of clock delay is ten times too short: 0.15 to 0.29 ns, and cmp_delay_ns of the
       comparator_offset bench rises by 0.13 to 0.3 ns.
     - low
     - None needed: cmp changes 5 to 30 ns after a falling edge, far inside a clock of the SAR's three a
       bit; the delay is stated in the cell's comments.
     - The reviewer's edge runs at the four corners; the comparator_offset bench before and after.
   * - C4
     - The plan defines the latch only while ten is low: a bench that starts with ten high still starts
       with q = qb at mid-rail (24.5 uA at tt with clk high; with clk low the StrongARM sits balanced,
       75 to 159 uA).
     - low
     - None in the cell: the first evaluation with det and rep apart sets the latch, and every test-mode
       bench reads cmp only after an evaluation (the comparator_offset bench after one decision, model_trim's
       ramp after 150 ns, the system bench at the SAR's strobes). In use the tester raises ten from the idle
       state, which is now defined.
     - The reviewer's op runs with ten high; the benches' reading windows as written.

Review of the supply and ground plan (G1 to G4)
-----------------------------------------------

R44's fix changes the return paths (the mixer's load and the stability bench's port 2 on vss, part of the
decoupling through a resistor), so its plan was reviewed before design by one reviewer who read the
requirements and the plan and ran its own decks: copies of the stability deck on the extracted core of
commit e0f2916 with the package's values, port 2's return and the decoupling's connection edited, and the same
deck with the mixer's load in place of port 2; all 32 codes, 1 MHz to 100 GHz, the four corners, the stated
package, the spread's four ends and eight points between; .noise at the slow and fast corners; the start-up
bench at ss_cold. The plan it read damped 43.4 pF through 5 ohm with C11 and C22 still on vss; G4 was found by
the plan's own sweep runs while the review ran, and the review's load deck showed it too.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - G1
     - The damping spoils the 2.45 GHz match at the spread's end of a long ground and a short supply wire:
       load deck at ss_hot, ground 0.2 nH, supply 0.5 nH, load on vss: worst S11 from 2.35 to 2.55 GHz
       -5.12 dB (code 31), -6.52 dB at the trimmed code; -5.10 (ss_cold), -5.55 (tt), -6.61 dB (ff_cold).
     - high
     - The tanks on vdd (G4) and the arrays' damping in place of the plan's; L1 re-centred from 2.54 to
       2.1 nH; the spread bench prints S11's windows into the mixer's input at the four ends.
     - stability_spread at the four corners, commit 6362aa2, drawn core: worst S11 at 2.45 GHz -12.0 dB
       (ss_hot, 0.2 / 0.5 nH), at 6 GHz -18.4 dB (ss_hot, 0.05 / 0.5 nH).
   * - G2
     - Returning the load to vss fixed the bench, not the circuit: the top level still put a pad on out,
       and with port 2 from out to the board's ground the least mu was 0.385 at 6.70 GHz (ff_cold, ground
       0.2 nH, code 0, S12 -19.5 dB).
     - high
     - out is an on-die net into the mixer with no pad (circuit/jorna.spice); the datasheet's pin table says
       so; the Touchstone bench's port 2 returns to vss like the stability bench's.
     - The netlists as committed (6362aa2); stability and stability_spread as in R44.
   * - G3
     - The model had no vss terminal and its example loaded it to the board; the mixer's load on vss moves G6
       by 0.64 dB at code 0 (ff_cold), most of model_agreement's limit.
     - low
     - The model gains a vss port; the model benches' transistor decks and the model put the load on it and
       read v(out) - v(vss).
     - CI of commit 3ee9a22 pinned to two cores (the model closed on the held tank runs, its input fit inside
       its ranges, own row model_fit_bounds 0): model_agreement 0.05 (tt), 0.06 (ss_cold), 0.09 (ss_hot) and
       0.14 dB (ff_cold); model_trim_tone and model_detector still missed (on signoff/pending).
   * - G4
     - The damped decoupling cost 3.1 to 3.4 dB of G2.45 at the code nearest G6 = 12 dB (the review's load
       deck, all four corners; 16.44 to 13.29 dB at ss_hot), and 3.5 dB at code 0 in the plan's sweep runs
       (tt, 16.77 to 13.34 dB): C11 and C22 on vss put the damping resistor inside each tank's loop.
     - high
     - C11 and C22 return to vdd, beside the coils' tap, so the tanks close without the decoupling; only the
       left and right arrays are damped.
     - stability at the four corners, commit 6362aa2: G2.45 at code 14 into the mixer's input 15.38 (ss_hot)
       to 17.10 dB (tt); before the change the sweep bench on commit e0f2916's drawn core read G2.45 at
       code 14 17.13 dB at tt and 16.35 dB at ss_hot.

Runs of the review that showed no fault: stability over the spread and eight points between (least mu from
1 GHz up at least 1.515); the locked rows at the stated package with the load deck (S11, balance range and
reversals); noise at the slow and fast corners (nf_6g 5.14 dB at ss_hot against 5.10 dB before); start-up at
ss_cold at the stated package and at the spread's ends. A series resistor in the supply wire in place of the
damping failed (mu -0.99 at 0.89 GHz, ss_hot, 0.2 / 0.5 nH). Not run by the review: the power and system
benches, mismatch samples and the kick transient.
