# CI times

A record of the CI runs and of the hand runs that cut the sign-off's time, not a timed test: nothing in CI gates
on these times. The aims (design review, R46, which took over R20 and R33): the whole of .ci/run on a clean
clone with an empty HOME within 80 minutes pinned to two cores (`taskset -c 0,1 bash .ci/run`; signoff takes
its core count from the process's CPU affinity, so it runs two runs at once, as a 2-core machine would), and
within 30 minutes in the landing's own CI on its eight cores; CI's own limit is 120 minutes a run.

Sections: the supply and ground returns' CI runs; the 2-core sign-off (the DAC's string, model_trim's decks,
the 2-core CI run); the earlier CI runs
on eight cores; where the time goes (profile); each cut and its check against a finer run; the system bench;
the model benches; earlier CI runs.

## The supply and ground returns: commits 1607f78 and 3ee9a22

The returns' change adds the spread bench (16 runs a CI: four package ends at four corners, eight codes each),
a fourth split run in the model bench and a sixth S-parameter port in model_trim's split.

Run on eight cores: `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of commit 1607f78 with ../shared
beside it, on this machine, 2026-12-25 from 14:31 UTC, with other simulations running beside it: exit 0 after
1210 s (20.2 minutes; `ci seconds = 1210`); signoff/core.toml SIGNOFF PASS; signoff/jorna.toml SIGNOFF OPEN,
28 of 30 spec items passed, the two that failed (model_trim_tone, model_detector) on signoff/pending; faults 3 of
3. This is a run on this machine, not the landing's own CI.

Run pinned to two cores: `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a clean clone of commit
3ee9a22 (the model closed on the held tank runs; the circuit as in 1607f78), 2026-12-25 from 15:00 UTC: exit
0 after 2815 s (46.9 minutes; `ci seconds = 2814`), against the 80-minute aim; the spec group 2636 s and the
faults 70 s as signoff prints them; the same verdicts (28 of 30, the same two pending rows; faults 3 of 3);
signoff/core.toml SIGNOFF PASS. The README's and the datasheet's figures and plots are from this run. Its
runs, each run folder's first to last file time (core-minutes) and the CPU where the bench writes it:

| bench | runs | core-minutes | CPU minutes | wall minutes |
|---|---|---|---|---|
| system | 4 | 33.4 | 29.2 | 17.1 |
| model_trim | 48 | 28.9 | 25.2 | 14.5 |
| model | 4 | 10.6 | 10.3 | 7.2 |
| sweep | 14 | 3.1 | 2.9 | 2.0 |
| detector_step | 4 | 3.0 | not written | 1.6 |
| stability | 4 | 2.1 | not written | 1.2 |
| stability_spread | 16 | 2.0 | not written | 2.0 |
| flow | 1 | 1.6 | not written | 1.6 |
| dac_settling | 4 | 1.5 | not written | 0.8 |
| startup | 4 | 1.0 | not written | 0.6 |
| replica | 4 | 0.2 | 0.1 | 0.2 |
| power | 1 | 0.1 | not written | 0.1 |
| logic | 1 | under 0.1 | not written | under 0.1 |
| all | 109 | 87.5 | | |

Against the run of commit 90e4958 (101.2 core-minutes): model_trim 28.9 against 35.9 and the model bench 10.6
against 15.4, fewer of their decks falling back from KLU to the default solver; the spread bench adds 2.0.
Two more runs pinned to two cores on clean clones with an empty HOME, the circuit as in 3ee9a22: commit d47dfa7
(the model's default Le), exit 0 after 50.0 minutes, values.csv the same as that of 3ee9a22; commit 5fa78c3
(docs only after d47dfa7), 2026-12-25 from 17:47 UTC on a machine of eight cores with nothing else running:
exit 0 after 2515 s (41.9 minutes; `ci seconds = 2506`), the spec group 2351 s and the faults 62 s as signoff
prints them, the same verdicts (signoff/core.toml SIGNOFF PASS; jorna 28 of 30, the two pending own rows; faults
3 of 3), the locked rows' figures the same as in the README.
After the review pass (the model fit's package branches shared, comments and wrapping), commit 42a7bf8 the
same way, from 18:49 UTC: exit 0 after 2826 s (47.1 minutes; `ci seconds = 2824`), the spec group 2628 s, the
faults 64 s, the same verdicts and the same values.
The landing's own 8-core CI time is recorded here once `issues` shows it.

## The 2-core sign-off

A review's run of commit 5172459 (`taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME) passed
in 96.4 minutes, 186.5 CPU-minutes: the system bench 34 minutes of wall time for its four corners, model_trim's
48 runs 42 minutes, the other benches 16, the faults 2. Two cuts were made, each shown against the former
bench with the figures compared, and one bench change that costs time only where it is needed.

### The DAC's string: one rppd a step

The string had 536 units of w = 3 um, l = 0.5 um (four in parallel a step, three steps an LSB) and 6 off
pieces; each is the kit's r3_cmc subcircuit with its own internal and thermal nodes, 43 % of the trim
transient's device evaluation (profile below). It is now one rppd of w = 4 um, l = 0.5 um a step (0.75046 to
0.75051 of the w = 3 um unit from -40 to 85 C at res_typ, res_wcs and res_bcs, an op run of single units), 16
from vdd to tap 30 and 29 steps to tap 1, with the former string's one short step (two thirds of an LSB,
between codes 11 and 12) kept as one w = 6 um unit of the same length, and the 6 off pieces: 51 rppd in
circuit/jorna_dac.spice in place of 542. Every unit shares the reference's length, so k tracks. Runs:
`signoff sim signoff/jorna.toml BENCH --corner C` on the extracted core with the schematic DAC, before
(commit 5172459) and after (commit b956c1e, the string alone), on this machine shared with other runs.

| figure (bench) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| k at code 1, before / after (dac_settling) | 6.742 / 6.746 | 6.530 / 6.535 | 6.306 / 6.311 | 7.288 / 7.293 |
| k at code 16 | 4.528 / 4.531 | 4.386 / 4.389 | 4.235 / 4.238 | 4.895 / 4.898 |
| k at code 30 | 2.415 / 2.417 | 2.339 / 2.341 | 2.259 / 2.261 | 2.611 / 2.612 |
| largest change of a tap's drop, codes 0 to 29 | 0.24 mV | 0.19 mV | 0.29 mV | 0.19 mV |
| dac_settle, ns (row, at most 80) | 53.31 / 52.31 | 60.53 / 59.29 | 66.54 / 65.79 | 46.41 / 45.43 |
| balance_range, dB, nominal (sweep) | 16.365 / 16.369 | 14.619 / 14.618 | 14.398 / 14.397 | 17.165 / 17.171 |
| system: trim code, G6 dB, trim_error dB | 13, 12.322, 0.322 / 13, 12.329, 0.329 | 6, 12.942, 0.942 / 6, 12.948, 0.948 | 3, 12.704, 0.704 / 3, 12.708, 0.708 | not run before |
| system: CPU s (trim + tones + AC and noise) | 674.6 / 471.5 (551.2 + 118.2 + 5.2 / 391.5 + 75.9 + 4.1) | 698.5 / 535.3 | 683.5 / 477.5 | |

Every code's k moves by at most 0.005; bias_op's n_ref and string current are the same to their last digit
(1.1665, 1.1371, 1.1450, 1.1966). The settling's gain is about 1 ns: a first cut with whole units only (commit
fb0d763) read 62.3 ns at ss_hot because the row's 1 % is of the smallest code step, which the short step had
set; judged against the former step it read 65.79 ns. The unit's mismatch: 1.02 % a w = 4 um unit and 1.22 %
a w = 3 um unit (150 draws each, res_typ, a hand deck), 0.01 LSB a step at one sigma, so monotonicity is not
at risk; the sweep with 10 mismatch samples at tt reads 16.172 to 16.614 dB and 0 reversals before and after.
The system bench's CPU falls by about 30 % (the machine's load moves it by about 15 % run to run).

### model_trim: fewer operating points a sample

Each code's split now comes from one S-parameter analysis with five ports (rfin, x, tank_p, tank_s, out): one
operating point a code in place of three AC sweeps, each with its own. The tank ports' 1 ohm reference is
cancelled by a -1 ohm current-controlled source in series, so the tank nodes sit at vdd; x and out are
coupled through 1 uF, which the post step removes; the AC deck's currents and voltages are rebuilt from the
port admittances, within 4e-8 of the AC deck's files (ss_hot sample 1, code 8, a hand run; tests/test_split_sp.py
holds the rebuild to nodal analysis of a made-up network). Q1's collector and emitter currents come from the
first point of the follower's transient, which has the split deck's DC circuit, so the split deck runs no
operating point of its own. Code 8, which every search tries after 16 unless G6 at 16 is above the target (in
no sample run), is fitted in the first deck. The comparator's ramp runs over +-3 mV in 1100 ns (the clocks sample
the same 0.25 mV grid as the +-8 mV ramp, which still runs where the short one does not cross). The follower's
two drives are 4 ns long, read from 2 to 4 ns (the model bench keeps 6 ns, read 4 to 6). Whole-IP operating
points a sample (tt sample 1): 46 before, 13 after. What a code costs, measured: a netlist parse 0.55 to 0.8 s,
an operating point 0.5 to 0.95 s, a sweep point 1 to 3 ms: the operating points are the cost.

The check: `signoff sim signoff/jorna.toml model_trim --corner C --samples N -j 1`, a copy of commit 5172459
against one of commit 01e9b7a (the same decks as the merged bench but for error paths), side by side from
09:06 to 09:19 UTC on the shared machine; extracted core, schematic DAC, detector and comparator. Every printed
figure (code, range_err, detector and comparator offsets, G6, trim_error, G6 untrimmed) is identical to its
last digit in all nine samples:

| corner, sample | code | trim_error dB | CPU s before / after | less |
|---|---|---|---|---|
| tt 1 | 11 | 0.438 | 50.6 / 34.5 | 32 % |
| tt 2 | 13 | 0.305 | 50.4 / 29.2 | 42 % |
| tt 3 | 12 | 0.302 | 40.8 / 29.2 | 28 % |
| ss_cold 1 | 5 | 0.696 | 76.7 / 40.4 | 47 % |
| ss_cold 2 | 8 | 0.440 | 86.2 / 37.0 | 57 % |
| ss_hot 1 | 1 | 0.581 | 92.2 / 42.8 | 54 % |
| ss_hot 2 | 5 | 0.263 | 82.8 / 39.0 | 53 % |
| ff_cold 1 | 10 | 0.277 | 70.3 / 38.1 | 46 % |
| ff_cold 2 | 11 | 0.169 | 60.2 / 41.8 | 31 % |

Mean a sample: tt 47.3 to 31.0 s, ss_cold 81.4 to 38.7 s, ss_hot 87.5 to 40.9 s, ff_cold 65.2 to 40.0 s. What is
left is the follower's and the detector's transient time points. The follower's 4 ns window against a longer
run (8 ns drives read 6 to 8 ns): det - rep at every tried code moves by +0.004 to +0.037 mV (about 0.002 dB),
the closest decision (ss_cold sample 1, code 6: -0.104 mV before, -0.080 after, -0.112 with 8 ns) stays on its
side, and every printed figure is the same; the follower's compression at tt sample 1 reads -0.2497 dB (6 ns),
-0.2479 (4 ns) and -0.2484 dB (a 2 ps step).

Tried and not kept: the follower at an 8 ps step (compression -0.169 against -0.250 dB); the follower 3 ns long,
read 1 to 3 ns (-0.2455 dB, twice the decisions' shift of the 4 ns window); the detector's offset from the
operating point instead of the no-signal transient (-0.927 against -0.888 mV); all 32 codes in one loop of
S-parameter analyses (15.7 s against 11.1 s for the search's codes, tt sample 1); the detector, replica and
comparator in one transient (not built: their cost is time points, which a merged transient runs all the same).

After these checks two changes moved the model benches' figures on purpose: the detector deck holds clk high,
so that no first decision of the comparator kicks det and rep in its reading window (Design failures, section
Model), and the comparator has its idle state (R47). model_trim at tt, samples 1 to 3, after both (commit
6c5e5f9, still with the former string): codes 11, 13 and 12 and trim errors 0.438, 0.305 and 0.302 dB, as before.

### The sweep's fallback from KLU

With the new string, KLU's operating point failed at some codes of one mismatch sample of the sweep at tt (a
singular matrix at an rppd's internal node of the DAC; with the former string it failed in 4 of 10 samples at
ss_hot and 1 of 10 at ss_cold, which CI does not run). The sweep's deck is now run by benches/sweep.py with the
model benches' fallback: where KLU's operating point fails, the same deck runs once more with the default
solver. At tt with 10 samples (`signoff sim signoff/jorna.toml sweep --corner tt --samples 10 -j 6`): sample 4
fell back (62.7 s with KLU, then 53.9 s), the others took 10 to 21 s; every figure as before (16.172 to
16.614 dB, 0 reversals).

### The 2-core CI run: commit 90e4958

Run: `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a clean clone of commit 90e4958 with ../shared
beside it, on this machine, 2026-12-25 from 09:52 UTC. Nothing else ran on cores 0 and 1; on the other six,
two check runs of the model benches (09:53 to 10:01 UTC) and editing. .ci/run exit 0 after 3201 s (53.4
minutes; `ci seconds = 3200` as .ci/run prints it), against 96.4 minutes in the review's run of commit 5172459
and the aim of 80. signoff/core.toml SIGNOFF PASS; signoff/jorna.toml SIGNOFF OPEN: 25 of 28 spec items
passed, and the three that failed (model_agreement, model_trim_tone, model_detector) are on signoff/pending;
the faults group passed 3 of 3. Every row is judged as before, at the same corners and samples.

| part | seconds from the start |
|---|---|
| pip install, the SAR, the model, the drawing, the extraction and the merge | 0 to 88 |
| the Touchstone bench, then pytest (103 passed), beside the sign-off | 92 to about 600 |
| `signoff run signoff/core.toml` | 88 to 118 |
| `signoff run signoff/jorna.toml`, spec group (3006 s as signoff prints it) | 118 to about 3124 |
| the same, faults group (77 s) | about 3124 to 3201 |

The runs of signoff/jorna.toml: core-minutes are each run folder's first to last file time, added up; CPU
minutes are the ngspice CPU that the command benches write into cpu_seconds.txt (the deck benches do not
write it); wall is the bench's first to last file time over all its runs.

| bench | runs | core-minutes | CPU minutes | wall minutes |
|---|---|---|---|---|
| model_trim | 48 | 35.9 | 29.5 | 18.4 |
| system | 4 | 33.4 | 28.9 | 18.5 |
| model | 4 | 15.4 | 14.7 | 7.9 |
| sweep | 14 | 4.7 | 4.5 | 4.3 |
| detector_step | 4 | 3.1 | not written | 1.8 |
| stability | 4 | 2.2 | not written | 1.4 |
| dac_settling | 4 | 1.6 | not written | 1.6 |
| startup | 4 | 1.6 | not written | 1.0 |
| flow | 1 | 1.6 | not written | 1.6 |
| replica | 4 | 0.2 | 0.1 | 0.2 |
| power | 1 | 0.1 | not written | 0.1 |
| logic | 1 | under 0.1 | not written | under 0.1 |
| faults (c1_behind_lb, replica_sink_doubled, sar_keeps_bit_on_low) | 3 | 1.4 | not written | 1.4 |
| all | 96 | 101.2 | 77.8 of the benches that write it | |

With two runs at once the spec group's 99.8 core-minutes fill its 50 minutes on two cores. Against the
review's run: the system bench's four corners 18.5 minutes of wall time (34 before), model_trim's 48 runs 18.4
(42 before; 45 s a run, 35.9 core-minutes, against 65 to 110 s). Two of the cuts' parts: the system bench's
CPU a corner 6.8 to 8.0 minutes (tt 6.8), and model_trim's 37 s of CPU a sample on average.

The run again on a clean clone of commit 5662397 (the model benches' fit shared in one function and a function
that only model_trim had called removed, both checked before against runs of the former code with values.csv
the same; docs), from 10:47 UTC in the same way, with nothing else running: .ci/run exit 0 after 3308 s (55.1
minutes; `ci seconds = 3306`), the same verdicts, and values.csv the same as the run of commit 90e4958, row for
row; spec group 3107 s and faults 81 s as signoff prints them; its runs 104.6 core-minutes (model_trim 37.5,
system 34.9, model 15.4, sweep 4.8), the system bench's four corners 19.0 minutes and model_trim's 48 runs
19.2 minutes of wall time.

The last commit of that step, a3b59b9 (comments only after 5662397), ran the same way once more: .ci/run
exit 0 after 52.2 minutes, the same verdicts and values.csv. The landing's own CI on its eight cores, as
`issues` shows it for that landing: passed in 1090 s (18.2 minutes), against the 30 minutes allowed there.

## The earlier CI runs on eight cores: commits 713ec5e, f219be3 and 75dd87d

Run: `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of commit 713ec5e, with ../shared beside it, on
this machine (8 cores, nothing else running), 2026-12-25 from 01:59 UTC. .ci/run exit 0 after 2014 s (33.6
min; `ci seconds = 2012` as .ci/run prints it). signoff/core.toml SIGNOFF PASS; signoff/jorna.toml SIGNOFF
OPEN: 25 of 28 spec items passed, and the three that failed (model_agreement, model_trim_tone, model_detector)
are on signoff/pending; the faults group passed 3 of 3. Every row's value in values.csv equals the figure noted from the
run of commit 81d0f98 (the figures noted from its values.csv while its folder stood; the folder was not kept).

| part | seconds from the start |
|---|---|
| pip install, the SAR, the model, the drawing, the extraction and the merge | 0 to 101 |
| the Touchstone bench (one ngspice run, default solver), then pytest (100 tests), beside the sign-off | 102 to 549 |
| `signoff run signoff/core.toml` | 102 to 123 |
| `signoff run signoff/jorna.toml`, spec group (1812 s as signoff prints it) | 123 to 1935 |
| the same, faults group (78 s) | 1936 to 2014 |

The spec group's runs, each run folder's first to last file time, in core-minutes, with the CPU time where the
bench writes it (cpu_seconds.txt):

| bench | runs | core-minutes | CPU minutes |
|---|---|---|---|
| model_trim | 48 | 102.4 | 88.5 |
| system | 4 | 64.1 | 60.7 |
| model | 4 | 18.6 | 17.2 |
| sweep | 14 | 7.5 | not written |
| dac_settling | 4 | 6.2 | not written |
| startup | 4 | 5.0 | not written |
| stability | 4 | 4.9 | not written |
| detector_step | 4 | 4.6 | not written |
| flow | 1 | 1.1 | not written |
| replica | 4 | 0.3 | 0.2 |
| power | 1 | 0.2 | not written |
| logic | 1 | under 0.1 | not written |
| all | 93 | 214.8 | 166.6 of the benches that write it |

The system bench a corner: 14.9 min (tt), 17.6 (ss_cold), 15.3 (ss_hot) and 16.2 (ff_cold), against 9 min 39 s
for tt alone on a quiet machine (section System bench). The longest model runs: the model bench at ss_hot 7.2
min, model_trim samples 6, 10 and 11 at ss_hot 5.0 to 5.2 min.

The run again on a clean clone of commit f219be3 (the same benches; the system bench's deck texts written from
one shared piece, byte for byte the same; docs), from 02:40 UTC, nothing else running: .ci/run exit 0 after
1839 s (30.7 min; `ci seconds = 1837`), the same verdicts, and every row of values.csv the same as in the run
of commit 713ec5e, value for value. Its parts: the build to 112 s, the Touchstone bench and pytest 112 to 534 s,
signoff/core.toml 112 to 135 s, the spec group 141 to 1758 s (1623 s as signoff prints it), the faults group
1759 to 1839 s (81 s). Its runs: 193.7 core-minutes in all (model_trim 91.5, system 63.6, model 14.1, sweep
7.7, dac_settling 4.5, stability 4.0, startup 3.6, detector_step 3.3, flow 0.9, power 0.2, replica 0.2; CPU
152.3 min of the benches that write it); the system bench 15.2 (tt), 16.9 (ss_cold), 15.3 (ss_hot) and 16.2
min (ff_cold). Twelve model decks ran again with the default solver after KLU's operating point failed. The
same decks took 10 % fewer core-minutes than in the run before it; why is not traced.

A third run, on a clean clone of commit 75dd87d (comments and docs since f219be3), from 03:25 UTC, nothing else
running: .ci/run exit 0 after 1922 s (32.0 min), the same verdicts and every row of values.csv the same; the
spec group 1748 s and the faults group 68 s as signoff prints them; its spec runs 205.0 core-minutes; the system
bench 14.8 (tt), 16.7 (ss_cold), 14.9 (ss_hot) and 15.8 min (ff_cold).

The aims, plainly: all three are missed, in all three runs. The whole of .ci/run took 33.6, 30.7 and 32.0 min against 30; the sign-off's
runs add up to 214.8, 193.7 and 205.0 core-minutes against 180; the system bench took 14.9 to 17.6 min a corner
against 12. Every row is
still judged. With eight runs at once on the eight cores each run is slower than alone by about half (the
system bench at tt: 14.9 and 15.2 min in these runs, 9 min 39 s alone), so their core-minutes overstate what a
2-core machine would spend, but that was not run: no CI run on 2 cores has been made, and whether one would
stay inside CI's 120 minutes is not shown. The model benches (model_trim and model, 121 and 106 core-minutes) are the
largest share; the package's two extra nodes and the default solver's second decks where KLU's operating point
fails made them longer than in the run of commit 3b2f329 (95 core-minutes, with 7 of its
48 model_trim samples stopped early).

## Where the time goes

Each bench writes the CPU time of its ngspice runs (the command benches into cpu_seconds.txt beside their
decks, the deck benches into their logs through `rusage`), and each run's wall time is in its folder's file
times. Inside a transient of the extracted core, from ngspice's `rusage all` (system bench at tt, the trim
transient, three clocks a bit, KLU; run A of section System bench): device evaluation (matrix load) 632 s of
849 s, factor 105 s, solve 26 s, truncation-error control 30 s. Three quarters of the time is the devices.

Which devices, from a 40 ns piece of the trim deck at tt (the trim tone and the first clock edge, 8 ps step
limit, KLU; hand runs on this machine, nothing else running):

| deck | time points | Newton iterations | matrix load | analysis |
|---|---|---|---|---|
| the trim deck as it stands (the SAR in d_cosim) | 5,489 (318 rejected) | 16,819 | 28.2 s | 38.4 s |
| the same with the code held by sources, no SAR | 5,021 | 15,291 | 22.3 s | 30.0 s |
| and every rppd of the DAC an ideal resistor (for the profile only) | 5,021 | 15,265 | 12.8 s | 15.7 s |

The DAC's string of 536 rppd units and its 6 off pieces (the kit's r3_cmc, each with its own internal and
thermal nodes) cost 43 % of the device evaluation, more than the whole extracted core; the logic in d_cosim
costs about 14 % more a Newton iteration and the clock's edges add time points. One instance with m = 4 a
step (the same circuit) ran the same piece in 18.8 s, but the sweep's operating points then stopped converging
in some corners and draws (Design failures, section Benches). The string is now one wider unit a step (section
The 2-core sign-off); this profile is of the former string.

Per deck, on a quiet machine (hand runs at tt): the trim transient about 480 s, the two-tone transient
84 s, the AC and noise deck 4.5 s (system); fit_split 7 to 10 s, fit_detector 9 s, fit_follower 19 to 21
s, comparator 6 s, and 6 s for the codes that the search tries, so 55 to 60 s a sample (model_trim, tt samples
1 to 3, `signoff sim signoff/jorna.toml model_trim --corner tt --samples 3 -j 3`); one sweep run (32 codes,
KLU) about 30 s; the model bench, the stability bench, start-up and DAC settling one to three minutes a
corner.

## Cuts, each against a finer run

Each change of step, tolerance, window, clocking or solver was run once against the finer or former setting,
and every figure that the bench prints compared (values.csv and the bench's printed figures):

| bench | change | finer or former run | figures | CPU time |
|---|---|---|---|---|
| dac_settling | transient print step 0.25 ns, from 0.05 ns | the 0.05 ns run, tt | judged settling 53.307 against 53.384 ns; every settling figure within 0.37 ns (a quarter of the print step is the reading's own grain); residual within 0.002 uV | 59 s against 278 s |
| startup | transient print step 10 ns, from 2 ns | the 2 ns run, ss_cold | reference ratio 1.000 both; 90 % times within 0.1 ns | 88 s against 183 s |
| sweep | AC at 141 points (50 MHz) from 281 (25 MHz) | the 25 MHz grid, tt, nominal and 10 mismatch samples | every figure within 0.001 dB; S11's windows and 2.45 and 6 GHz lie on the grid | about 32 s against 150 s a run (with KLU) |
| sweep, stability, power, core gain, model (fit and transistor decks) | KLU in place of the default solver | the default solver, tt | stability 1.0121 and 1.5996 (1 to 20 GHz) both; power 11.133 mW both; model every printed figure identical; model_trim samples 1 to 3 identical (trim_error 0.313, 0.284, 0.224 dB); core gain identical | stability 50 s against 167 s; model 171 s against 276 s |
| system | three clocks a bit, from four | four clocks, tt | the same decisions and code; section System bench | 849 s against 1470 s (trim transient) |
| system | the two tones in their own transient at the trimmed code from its operating point, 2 ps step limit, window 20 to 40 ns; the trim transient stops at 626 ns | 1 ps step; window 40 to 60 ns; section System bench | two-tone rows within 0.012 dB of 1 ps and 0.002 dB of the later window | trim 480.5 s and tones 83.9 s at tt (a bench of 9 min 39 s) against 849 to 995 s for the trim deck with its window |
| model_trim | the SAR's search on the model code by code (7 fitted codes and each tried code), the follower's unread drive dropped | the fit at 32 codes, tt, ss_cold, ff_cold; section Model benches | identical | about 45 % less a sample |
| replica | the row model_replica on its own bench | the model bench, 4 corners | the same figure to the last digit at tt | the planted fault replica_sink_doubled from about 20 to 0.2 core-minutes |

## System bench

The system bench's runs at tt for three clocks a bit (design review R33 and R34).
Every run: `signoff sim signoff/jorna.toml system --corner tt`, one ngspice thread, each in its own folder,
jorna_core from build/extracted/jorna_core.merged.spice (the run's cells.spice; values.csv labels the rows
"schematic" because jorna_dac, jorna_detector and jorna_comparator have no layout), on this machine (8 cores)
while other simulations shared it (load average 3.5 to 4.5). CPU times are ngspice's `rusage all` after the trim
transient; they moved by up to 15 % with the machine's load (the device evaluation time per Newton iteration ran
from 2.2 to 2.7 ms over these runs).

### Runs

Code: the three-clock runs are commit 29b1448 (run F: its tree but for two comment lines of the trim deck; run
A: before the cubic resampling, deck the same; runs L, fine and F12 in clean copies with the one constant named
changed); the four-clock run is commit 8ab2b06 as it stands, with `rusage all` added after its `tran`.

| run | clocks a bit | trim deck | window (ns) | tone resampling | wall time of the bench | trim transient CPU | time points (accepted / rejected) | Newton iterations |
|---|---|---|---|---|---|---|---|---|
| B: four clocks (commit 8ab2b06) | 4 | 910.5 ns, 8 ps, default solver | 890 to 910 | linear | 24 min 47 s | 1470 s | 117,383 / 7,548 | 382,315 |
| A: three clocks, KLU | 3 | 680.5 ns, 8 ps, KLU | 660 to 680 | linear | 14 min 28 s | 849 s | 87,746 / 5,567 | 285,391 |
| F12: 12 ps step limit | 3 | 680.5 ns, 12 ps, KLU | 660 to 680 | cubic | 18 min 18 s | 1081 s | 80,926 / 37,692 | 357,585 |
| L: later, longer window | 3 | 720.5 ns, 8 ps, KLU | 680 to 720 | cubic | 17 min 11 s | 1012 s | 92,884 / 5,790 | 301,443 |
| fine: 4 ps step limit | 3 | 680.5 ns, 4 ps, KLU | 660 to 680 | cubic | 29 min 15 s | 1733 s | 170,397 / 0 | 511,702 |
| F: final | 3 | 680.5 ns, 8 ps, KLU | 660 to 680 | cubic | 16 min 56 s | 995 s | 87,746 / 5,567 | 285,391 |

Where the time goes (run A, 849 s): device evaluation (matrix load) 632 s, factor 105 s, solve 26 s,
truncation-error control 30 s. Run B, default solver: load 1019 s, factor 282 s, solve 75 s. KLU halves the
factor and solve time per iteration (0.74 to 0.37 ms and 0.20 to 0.09 ms); the device evaluations, three
quarters of the run, are untouched. The AC and noise deck stays on the default solver: with `.options klu`
ngspice 45 stops at `.noise` ("Noise simulation is not (yet) supported with 'option KLU'"), checked by hand on
run L's small.sp; its AC results were the same to 3e-7.

The step: the truncation error of the 6 GHz tone holds the step near 10 ps, so the 8 ps limit sets the count
(mean step 7.8 ps, 6 % of the points rejected). A 12 ps limit (F12) rejected a third of its points and took
longer; it also read the window's G6 0.05 dB higher. The save list holds out, the code, done and range_err (read
by the bench) and vb2, det and rep (drawn by the trim plot); cmp is no longer saved. Saving costs little here
either way.

### Figures (values.csv rows)

| row (figure) | B: four clocks | A: three clocks | F12 | L | fine | F: final |
|---|---|---|---|---|---|---|
| trim code | 13 | 13 | 13 | 13 | 13 | 13 |
| main, main_tt (concurrent_gain_db), dB | 12.273 | 12.251 | 12.365 | 12.334 | 12.208 | 12.314 |
| concurrent_2g45_db (printed), dB | 17.115 | 17.111 | 17.150 | 17.128 | 17.075 | 17.122 |
| gain_2g45, dB | 17.135 | 17.135 | 17.135 | 17.135 | 17.135 | 17.135 |
| gain_6g, dB | 12.322 | 12.322 | 12.322 | 12.322 | 12.322 | 12.322 |
| nf_2g45, nf_2g45_stretch, dB | 1.73 | 1.73 | 1.73 | 1.73 | 1.73 | 1.73 |
| nf_6g, dB | 4.118 | 4.118 | 4.118 | 4.118 | 4.118 | 4.118 |
| trim (trim_error_db), dB | 0.322 | 0.322 | 0.322 | 0.322 | 0.322 | 0.322 |
| spread_before_trim (g6_untrimmed_db), dB | 12.015 | 12.015 | 12.015 | 12.015 | 12.015 | 12.015 |

Run F ran the same trim deck as run A (comments apart) and wrote the same trim_out.txt byte for byte; its CPU
time (995 s against 849 s) shows the machine's load. Its rows are the final tt rows: trim code 13, gain_2g45
17.135 dB, gain_6g 12.322 dB, nf_2g45 1.73 dB, nf_6g 4.118 dB, main and main_tt 12.314 dB (concurrent_2g45_db
17.122, concurrent_6g_db 12.314), trim 0.322 dB, spread_before_trim 12.015 dB.

Runs B and A resampled the window linearly, which reads the 6 GHz tone 0.063 dB low and the 2.45 GHz tone 0.011
dB low at 8 ps steps (Design failures, section Benches). Their windows again with the cubic spline that the
bench now uses: A 17.122 / 12.314 dB (2.45 / 6 GHz), B (890 to 910 ns) 17.126 / 12.337 dB.

### Comparisons

Three clocks against four (A and B): the same decisions and the same code, 13. det-rep at each strobe, three
clocks / four clocks: bit 4 (code 16) -7.73 / -7.76 mV, bit 3 (8) 20.87 / 20.87 mV, bit 2 (12) 6.28 / 6.27 mV,
bit 1 (14) -0.91 / -0.91 mV, bit 0 (13) 2.74 / 2.74 mV. The detector has settled 10 ns after det_rst falls
(det-rep at code 14: -0.83 mV at 430 ns, -0.91 mV at 499 ns), so the clock taken out of each bit changed no
decision. The AC and noise rows are those of code 13 in both. The tt code is 13, not 14 as the datasheet
(section Specification) and the bench's REFERENCE_CODE still state: G6 at code 14 is 12.015 dB, 0.015 dB over
the target, and det-rep there is -0.91 mV with four clocks as with three, so both searches drop bit 1. The
timing of the three-clock run: start sampled at the 20 ns edge, the code set at 20.8, 140.8, 260.8, 380.9 and
500.9 ns, done up at 620.7 ns, the code read at 625 ns, the switch at 630 ns.

The window against a later, longer one (R34; A or F against L, cubic): 660 to 680 ns gives 17.122 / 12.314 dB,
680 to 720 ns gives 17.128 / 12.334 dB: 0.006 and 0.019 dB apart, inside 0.02 dB, but only just at 6 GHz.
Windows of 20 ns from run L: G6 12.337 (640 to 660, run A), 12.315 (650 to 670), 12.314 (660 to 680), 12.321
(670 to 690), 12.328 (680 to 700), 12.334 (690 to 710), 12.339 dB (700 to 720). The fast part of the switch's
step is over 20 ns after it; a slow tail remains: vb2 rises 2.4 mV within 20 ns of the switch (0.93124 to
0.93369 V, 20 ns means) and then falls 0.17 mV every 10 ns up to the end of run L, and G6 rises with it by about
0.006 dB every 10 ns. Where it ends was not run.

The step against a finer run (A or F against fine, 4 ps): not within 0.02 dB. The trim finds the same code, 13,
with the same decisions, and the AC and noise rows are those of code 13; but the window reads 17.122 / 12.314 dB
at 8 ps against 17.075 / 12.208 dB at 4 ps, 0.047 and 0.106 dB apart (main row 0.106 dB). The trim tone is read
0.096 dB higher at 8 ps than at 4 ps as well (22.269 against 22.173 dB, 580 to 600 ns), and det-rep at each
strobe is 1.2 to 1.5 mV higher: -7.73 / -9.26, 20.87 / 19.61, 6.28 / 5.12, -0.91 / -2.05 and 2.74 / 1.23 mV (8
ps / 4 ps). Over 12, 8 and 4 ps (mean steps 9.75, 7.79 and 4.00 ps) G6 in the window reads 12.365, 12.314 and
12.208 dB: the error falls about in proportion to the step, so 4 ps is not yet converged either. This is the
step that the bench has used all along, not a change made here; the linear resampling had hidden part of it
(12.251 dB at 8 ps). At tt the smallest margin of a decision is 1.23 mV (bit 0 at 4 ps), so the code holds; a
corner with a margin under about 1.5 mV could trim to another code at 8 ps than at a finer step. Not run: 2 ps,
other corners.

Four clocks to three, the transient from 910.5 to 680.5 ns and KLU: 1470 s to 849 s of trim CPU (995 s in run F,
on a busier machine), and the bench from 24 min 47 s to 14 min 28 s (16 min 56 s) at tt on this machine. The aim
of 12 minutes a corner is not reached.

### Open at commit 4e4c5b0 (taken up below)

- The bench was 14 to 17 minutes a corner at tt on this machine, not 12. Its cost is the number of time points
  (137 a nanosecond at 8 ps) times 9 to 11 ms each, three quarters of it device evaluation; the time was
  the search (15 clocks, 20 to 620 ns) and 60 ns of switch, settling and window.
- The two-tone rows were 0.1 dB (6 GHz) and 0.05 dB (2.45 GHz) from a 4 ps run, and the window sat on the
  slow tail of the switch. The way out, taken in the next subsection: the two tones in their own short
  transient from the test-mode-off operating point at the trimmed code, at a fine step, with the trim
  transient stopped after done.
- The tt code is 13 at this commit with three clocks and with four; the reset code and the bench's reference
  code are 14.

Also run on the three-clock RTL: `signoff sim signoff/jorna.toml logic` (failures 0, unknown outputs 0; with the
planted fault sar_keeps_bit_on_low applied: 938 failures), `make -C rtl synth` (exit 0), `signoff sim
signoff/jorna.toml sar_cosim --corner tt` (codes 13, 0 and 31 with range_err at 0 and 31, reset code 14, reload
21, start to done 620.5 ns, det_rst 40.1 ns high), pytest (65 passed; test_touchstone fails for want of
build/touchstone, as before this change).

### The two tones in their own transient

The two-tone rows now come from their own transient: the trimmed code held on the DAC's bits by sources, the
test mode off, both tones from t = 0 starting at the operating point, trap at reltol 1e-3 with KLU as the trim
deck; the trim transient stops at 626 ns, after done (620.7 ns) and the read (625 ns). The switch of test mode
and tones inside the trim deck, and the slow tail of vb2 after it, are gone from the window. Hand runs of the
deck at code 13, tt, on the extracted core (the bench's deck text, benches/system.py; 60.5 ns, or 40.5 ns at 1
ps), G2.45 / G6 of the window in dB, cubic resampling:

| step limit | 10 to 30 ns | 20 to 40 ns | 30 to 50 ns | 40 to 60 ns | time points (60.5 ns) | CPU |
|---|---|---|---|---|---|---|
| 8 ps | 17.169 / 12.413 | 17.168 / 12.414 | 17.167 / 12.414 | 17.166 / 12.414 | 7,570 | 42 s |
| 4 ps | 17.120 / 12.303 | 17.118 / 12.303 | 17.118 / 12.303 | 17.117 / 12.303 | 15,132 | 80 s |
| 2 ps | 17.108 / 12.266 | 17.106 / 12.266 | 17.105 / 12.266 | 17.105 / 12.266 | 30,256 | 153 s |
| 1 ps (40.5 ns) | 17.105 / 12.254 | 17.103 / 12.254 | | | 40,505 | 191 s |

The window from 20 to 40 ns reads within 0.002 dB of the one from 40 to 60 ns at every step: nothing settles
inside it. The step is what moves it: against 1 ps, 8 ps reads G6 0.160 dB high, 4 ps 0.049 and 2 ps 0.012 dB
(G2.45 0.065, 0.015 and 0.003 dB). The bench takes 2 ps and the window 20 to 40 ns: every two-tone figure within
0.012 dB of the 1 ps run. The cause is trap's frequency warping: at a step h, a tone of
frequency f meets the circuit as if it were at tan(pi f h) / (pi h), 45.9 MHz above 6 GHz at 8 ps, 11.4 at 4,
2.8 at 2 and 0.7 MHz at 1 ps. The AC gain of the same run (ac_trim.txt, code 13) at those frequencies lies
0.164, 0.047, 0.012 and 0.003 dB above G6, and 0.060, 0.015, 0.004 and 0.001 dB above G2.45: the errors
measured, to within 0.004 dB. The trim transient keeps its 8 ps limit (mean step 7.8 ps): its tone reads high
by the same law, about 0.16 dB at 6 GHz (0.096 dB more than at 4 ps, in the comparison of runs A and fine
above), which shifts each decision by 1.2 to 1.5 mV of det - rep and so leans the trim towards a lower G6
by up to that much; at tt the smallest margin was 1.23 mV at 4 ps, and the code held. This is still open: a
4 ps trim transient would double its time.

`signoff sim signoff/jorna.toml system --corner tt` with the bench as committed (commit 3b2f329), nothing else
on the machine but one model_trim run of three samples for its first minute: 9 min 39 s; trim transient 480.5 s
of CPU, the two tones 83.9 s, AC and noise 4.5 s. Rows: trim code 13, main and main_tt 12.266 dB
(concurrent_2g45_db 17.106, concurrent_6g_db 12.266), gain_2g45 17.135, gain_6g 12.322, nf_2g45 1.73, nf_6g
4.118, trim 0.322, spread_before_trim 12.015 dB: the AC, noise and trim rows as in run F, the two-tone rows
0.048 dB (6 GHz) and 0.016 dB (2.45 GHz) under run F's window at 8 ps.

## Model benches

What each of the model benches (model, model_trim) and the replica bench runs, where its time goes, and what was
cut. A record of hand runs, not a timed test: nothing gates on these times.

Runs: `signoff sim signoff/jorna.toml BENCH --corner CORNER -j 1 [--samples N]`, extracted core with the
schematic DAC, detector and comparator (as in CI), on this machine (8 cores shared with other simulations, load
3 to 9), 2026-12-24 from 20:55 UTC. "Before" is commit 8ab2b06 with the CPU record below added; "after" is
commit 07756e4 (model_trim, model) with 2ce39af (replica). Times are the ngspice CPU seconds (user + system) of
each deck, which the benches now write into cpu_seconds.txt beside the deck's log. They move with the load of
the machine: fit_split before took 70 to 149 s over three samples of tt, and its cost hardly depends on the
sample. The profile inside the decks is from ngspice's `rusage` on decks of tt sample 1, run again alone by hand.

### model_trim, one mismatch sample

Before: the fit at all 32 codes, then the trim tone on 32 instances of the model and the search read from them.

| deck | what it simulates | CPU s, tt samples 1, 2, 3 | ss_cold samples 1, 2 |
|---|---|---|---|
| fit_split | whole IP, tank nodes held: op at code 14; at each of the 32 codes three AC sweeps of 16 points from 1.74 to 7.07 GHz (a current into x, 1 V on tank_p, 1 V on tank_s), each with its own operating point; AC sweeps from the source EMF at codes 0, 7, 14, 21, 28, 31 | 149.1, 101.0, 70.3 | 252.1, 213.1 |
| fit_detector | detector block: AC at 6 GHz (input capacitance), four 40 ns transients (no signal, 0.10, 0.142, 0.20 V on out) | 13.1, 14.4, 13.8 | 15.9, 21.0 |
| fit_follower | whole IP, tank_p driven: three 6 ns transients (0.05, 0.22, 0.35 V) | 38.1, 52.8, 47.8 | 64.1, 76.7 |
| comparator | detector and comparator: 2700 ns ramp of vbd through vbr at 25 MHz | 8.1, 8.7, 11.0 | 11.8, 10.9 |
| model_trim | the model, 32 instances (one a code), 40 ns under the trim tone | 2.5, 2.2, 3.5 | 3.2, 3.3 |
| model_ac | the model, 32 instances, AC at 2.45, 4.225, 6 GHz | 0.1, 0.0, 0.0 | 0.0 |
| sample | | 211, 179, 146 | 347, 325 |

Inside the decks: fit_split reads its netlists in 0.9 s, solves the op in 0.8 s, then 2.6 s a code (three
sweeps) and 0.9 s an EMF sweep: the 32 codes are 85 % of it. fit_follower solves its op in 1.3 s, then each 6 ns
transient takes 16 s (1508 time points at its 4 ps step limit, 3 Newton iterations a point, 10.6 ms a point).
So a sample was the fit at 32 codes (about half), the follower's transients (about a quarter), and the rest.

After: the SAR's decision at a code is static, so the bench runs the search as the SAR does. The fit takes the
six codes of its input network and code 16 (where every search starts); each further code that the search tries,
and the code it ends on, is fitted alone (fit_split_C: the split deck at that code, its x load less the model's
own Q1 and input network from the shared fit) and the trim tone is run on that code's model alone
(model_trim_C). The follower's clipping fit reads only its smallest and largest drive, so the 0.22 V transient
goes.

| deck | what it simulates | CPU s, tt samples 1, 2, 3 | ss_cold samples 1, 2 |
|---|---|---|---|
| fit_split | op; 7 codes (0, 7, 14, 16, 21, 28, 31), three sweeps each; the six EMF sweeps | 39.2, 24.6, 19.1 | 61.8, 45.3 |
| fit_detector | as before | 17.6, 17.8, 12.3 | 19.7, 21.0 |
| fit_follower | two 6 ns transients (0.05 and 0.35 V) | 37.8, 29.7, 36.4 | 39.1, 50.9 |
| comparator | as before | 11.5, 9.6, 14.5 | 10.4, 16.4 |
| fit_split_C | one code alone, 3 or 4 runs a sample (all runs) | 19.6, 13.0, 14.8 | 32.6, 42.6 |
| model_trim_C | the model at one code, 40 ns, det and rep saved; 5 runs a sample (all runs) | 0.9, 0.7, 0.8 | 0.6, 0.8 |
| model_ac | the model at the code found and at code 14 | 0.0 | 0.0 |
| sample | | 127, 95, 98 | 164, 177 |

Per sample: tt 146 to 211 s before, 95 to 127 s after (about 40 % less); ss_cold 325 to 347 s before, 164 to
177 s after (about 50 % less); ff_cold (samples 1, 2; not in the tables) 242 and 234 s before, 130 and 117 s
after (about 48 % less). The before and after runs did not share the machine at the same moments; the
structure gives the cut more surely than the times: 32 codes at 2.6 s against 7 plus one a further code at
about 4.3 s (netlists, op and the code), and three 16 s follower transients against two. What is left: the
follower's two transients (about a third), the fit's seven codes and EMF sweeps, the detector's four
transients and the comparator's ramp.

Tried and not kept:
- The follower's transients 4 ns long, read from 2 to 4 ns (10 s a sample less). model_trim's figures were
  identical at tt samples 1 to 3 (idf +0.26 %, det - rep +0.006 to +0.020 mV), but the model bench's
  p1db_6g_dbm moved by 0.03 dB (-18.21 to -18.18) and p1db_2g45_dbm by 0.02 dB: the follower has not settled
  at 2 ns, and both benches fit the one model.
- Stopping the comparator's ramp at its first decision (ngspice `stop when time > 150n when v(cmp) > 0.6`):
  the same offset (0.7159855 mV) in 5376 of 8692 time points, but ngspice prints "Too many iterations without
  convergence" when it interrupts the run, which a bench should not have to ignore.

### Figures: before against after, the same seeds

Every figure that the bench prints (model_trim_code, model_trim_range_err, model_trim_detector_offset_mv,
model_trim_comparator_offset_mv, model_trim_g6_db, trim_error_db, g6_untrimmed_db) is the same to its last
printed digit in every sample run, after each step:

| run | samples | values.csv and printed figures against before |
|---|---|---|
| adaptive search, one instance a code, three follower drives | tt 1 to 3 | identical |
| and the 0.22 V follower drive dropped (commit 07756e4) | tt 1 to 3; ss_cold 1, 2; ff_cold 1, 2 | identical |

tt: codes 13, 14, 13; trim_error_db 0.313, 0.284, 0.224; g6_untrimmed_db 12.009, 12.284, 11.922.
ss_cold: codes 2, 8; trim_error_db 0.503, 0.473; g6_untrimmed_db 10.028, 11.061.
ff_cold: codes 12, 14; trim_error_db 0.388, 0.072; g6_untrimmed_db 11.802, 12.072.

What moves is det - rep of the model under the trim tone at a tried code, which each decision reads:

- The model alone at its code, instead of 32 instances in one transient (the same card, the same 4 ps step
  limit and about the same 10,000 time points): -0.025 to -0.113 mV at tt, +0.002 to -0.009 mV at ss_cold,
  below 0.001 mV at ff_cold (about 0.006 dB of gain at most, at 17.7 mV a dB). Dropping the 0.22 V follower drive moves nothing: the
  clipping fit never read it.
- The closest decisions of these samples: 1.0 mV at tt (sample 1, code 13); 0.16 mV at ff_cold (sample 1,
  code 13); 4 uV at ss_cold (sample 1, code 2:
  +0.004 mV before, +0.006 mV after). A decision that close can go either way under any change of the numerics,
  and then the trim lands one code over.

Open: the model's trim transient is not converged in its step. At tt sample 2, code 14, the model alone gives
det - rep = 2.730 mV at the 4 ps step limit of the bench, 2.336 mV at 2 ps and 2.301 mV at 1 ps: 0.43 mV, or
0.024 dB, more than every change above. The model bench's model_tran (the row model_detector) runs at the same
4 ps limit. Not changed here: it would move the decisions against the record.

### model, one corner

The rows model_agreement (all 32 codes, both bands), model_trim_tone and model_detector (the trim tone at code
14), and the printed P1dB rows need the fit at every code, the transistors' AC at every code and the
transistors' 40 ns transient: only the follower's unread drive could go.

| deck | what it simulates | CPU s before (tt) | after (tt) |
|---|---|---|---|
| fit_split | as model_trim's, all 32 codes | 66.9 | 70.2 |
| fit_detector | as model_trim's | 12.2 | 18.9 |
| fit_follower | three (before) or two (after) 6 ns transients | 49.3 | 37.0 |
| circuit_ac | whole IP at each of 32 codes, AC at 2.45, 4.225 and 6 GHz | 36.7 | 33.7 |
| circuit_tran | whole IP, test mode on, 40 ns under the trim tone, 8 ps step limit | 123.9 | 110.1 |
| model_ac, model_tran | the model at 32 codes (AC) and at code 14 (40 ns) | 0.2 | 0.1 |
| model_p1db_2.45, model_p1db_6 | the model, 36 instances each, 40 ns | 7.7 | 6.0 |
| corner | | 297 | 276 |

Wall time of `signoff sim` 5 min 23 s before, 5 min 5 s after. The transistors' transient (40 %) and the fit
at 32 codes (25 %) are what the rows need. The decks it writes are the same text before and after but for the
follower's dropped drive, and every figure printed at tt is identical to the last digit (values.csv and
command.log).

### The replica bench and the planted fault replica_sink_doubled

The row model_replica (|det - rep| of the detector block with no signal) was judged on the model bench, so
the planted fault reran the whole model bench at four corners: about 5 minutes of CPU a corner. The new replica
bench runs the fit's detector deck with its no-signal run alone (the same deck text and settling window), and
the row now reads replica.model_replica_offset_mv; the model bench still prints the same figure from its fit.

| run | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| replica, model_replica_offset_mv | 0.004 | 0.010 | 0.046 | 0.001 |
| replica with tests/faults/replica_sink_doubled.patch applied to a copy | 18.529 | 14.244 | 22.755 | 14.084 |
| CPU s a corner (fit_detector deck) | 3.4 | 2.9 | 3.9 | 3.3 |

The limit is 5 mV: the patched copy fails the row at every corner and the unpatched passes. At tt the no-signal
level of the replica bench and of the model bench's fit are the same to the last bit (0.004262363 mV).
`signoff sim ... replica` takes 4 to 5 s a corner in all. The fault still patches circuit/jorna_detector.spice.
The model bench's fit and model_trim's fit run the same deck, so the model's detector offset (printed by the
model bench) and model_trim's decisions carry the fault's offset too; the model benches were not run patched.

### The sign-off, estimated from these runs

ss_hot was not run; it is taken here at tt's times.

| part | before | after |
|---|---|---|
| model_trim, 48 runs (12 a corner; on average tt 179 / 107 s, ss_cold 336 / 170 s, ff_cold 238 / 124 s) | about 185 core-min | about 100 core-min |
| model, 4 corners (tt 297 / 276 s) | about 20 core-min | about 19 core-min |
| replica, 4 corners (3 to 4 s each) | none | 0.2 core-min |
| fault replica_sink_doubled: model (before) or replica (after) at 4 corners | about 20 core-min | 0.2 core-min |

About 105 core-min less in all. Not run: the whole sign-off, model_trim at ss_hot, 12 samples at any corner,
model at the corners other than tt.

## Earlier CI runs

### Commit 3b2f329: failed

Run: `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of commit 3b2f329, on this machine (8 cores,
nothing else running), 2026-12-24 from 23:27 UTC. .ci/run exit 2 after 1986 s (33.1 min): signoff/core.toml
SIGNOFF PASS; signoff/jorna.toml SIGNOFF FAIL, as the spec group ended in ERROR: with KLU, the model bench's
transistor deck at ss_hot and the fit decks of 7 of 48 model_trim samples stopped at an operating point
(Design failures, section Benches), so model_agreement, model_trim_tone, model_detector and model_trim had
no value there. Run again by hand, the model bench at ss_hot read model_agreement 1.359 dB, over its limit
(Design failures, section Model). Both were mended before the next run.

| part | seconds from the start |
|---|---|
| the SAR, the model, the drawing, the extraction and the merge | 0 to 93 |
| the Touchstone bench (one ngspice run, 64 AC analyses of 951 points, default solver), alone | 94 to 446 (352 s) |
| pytest | 446 to 452 |
| `signoff run signoff/core.toml` | 452 to 476 |
| `signoff run signoff/jorna.toml`, spec group | 476 to 1900 (1424 s) |
| the same, faults group | 1900 to 1986 (86 s) |

Its runs (each run folder's first to last file time; the CPU time where the bench writes it), in core-minutes:
system 59.3 (14.1, 15.8, 14.1 and 15.1 min at tt, ss_cold, ss_hot and ff_cold; CPU 59.0), model_trim 80.8 (48
runs, 7 of them stopped early; CPU 68.2), model 14.1, sweep 7.0, dac_settling 5.5, stability 4.2, detector_step
3.9, startup 3.8, flow 1.1, power 0.2, replica 0.2: 180.2 in all. The system bench at tt took 14.2 min
here against 9 min 39 s alone (section System bench): eight runs at once on the eight cores slow each by
about half. The Touchstone bench, 6 minutes alone before the sign-off, now runs beside it (`make test` runs
two jobs).

### Commit 81d0f98: failed

Run: `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of commit 81d0f98 (the model on the package, the
model benches' fallback to the default solver, `make test` in two jobs), on this machine (8 cores, nothing else
running), 2026-12-25 from 00:58 UTC. .ci/run exit 2 after 1985 s (33.1 min), spec group 1788 s:
signoff/core.toml SIGNOFF PASS; signoff/jorna.toml SIGNOFF FAIL, as the three flow rows had no value (the flow's
own make took up the two jobs of `make test`; Design failures, section Benches). Every other row that failed is
on signoff/pending (model_agreement, model_trim_tone, model_detector). Mended in commit 3bf2d0b.

Its runs, in core-minutes (each run folder's first to last file time): system 68.2 (the longest corner 17.7
min), model_trim 103.7 (48 runs; 11 decks ran again with the default solver after KLU's operating point failed,
ss_hot samples up to about 5 min each), model 15.2, sweep 8.0, dac_settling 5.1, stability 4.2, startup 4.1,
detector_step 3.7, the rest under 2: 212.7 in all (CPU 169.2 where the benches write it). Over the 180 aim: the
model_trim runs grew with the fallback's second decks and with the package's two extra nodes.

### Commit f7a9128 and earlier

Run: `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of commit f7a9128, on this machine (8 cores),
2026-12-24 from 05:37 UTC (one hand-run mismatch sample shared the machine for its first 20 minutes). Verdicts: SIGNOFF PASS for signoff/core.toml, SIGNOFF OPEN for signoff/jorna.toml
(everything that failed is on signoff/pending); .ci/run exit 0. No other run shared the machine.

| part | time |
|---|---|
| pip install (the packages were already installed on this machine), the SAR build, `make extracted` (the core's drawing, Magic's extraction and the finger merge) | under a minute |
| pytest, 42 tests | 0.7 s |
| `signoff run signoff/core.toml` (lock, DRC, LVS, extraction, core_gain at 4 corners, the layout fault) | about 40 s |
| `signoff run signoff/jorna.toml`, spec group (all benches, 4 corners, 10 mismatch samples of sweep, on the extracted core) | 1466 s |
| `signoff run signoff/jorna.toml`, faults group (c1_behind_lb: the patched drawing extracted again, s11_6g at 4 corners) | 66 s |
| whole of `make test`, as .ci/run prints it (`ci seconds`) | 1651 s (27.5 min) |

The system bench at each corner, one core each while the other benches shared the rest (from the times of its
files in build/signoff/jorna/spec/system/CORNER):

| corner | trim transient (910 ns), then AC and .noise |
|---|---|
| tt | 22 min |
| ss_cold | 23 min |
| ss_hot | 22 min |
| ff_cold | 24 min |

The whole run is inside 30 minutes on 8 cores. The system bench is not inside the 10 minutes a corner asked of
it (design review R20, still open: three attempts in Design failures, section Benches); its time limit in
signoff/jorna.toml is 90 minutes.

The run before it, on commit 02449f8, gave the same figures of every row (values.csv compared) in about the
same time (spec group 1447 s, one other simulation sharing the machine), with signoff/core.toml passing, but
its faults check failed: the planted fault c1_behind_lb patched the schematic alone, which no longer matched
the drawn core (Design failures, section Benches). Commit f7a9128 mended it.


A later run, on a clean clone of commit 966bab1 (the compression bench taking the system bench's deck head,
shared layout helpers with the drawing unchanged, docs), from 06:10 UTC with nothing else on the machine, gave
the same figures of every row checked (values.csv) and the same verdicts, .ci/run exit 0, in 1404 s (spec
group 1209 s, faults 77 s; the system bench 18 to 20 minutes a corner). Later commits change comments only.

A run on a clean clone of commit bb3dd50 (the model, model_trim, logic and flow benches first added), from
09:10 UTC: spec group 3095 s, faults group 812 s, .ci/run exit 2. It failed on three model_trim samples whose
operating point did not converge and on the row model_replica's unit, which also voided the planted fault
replica_sink_doubled (Design failures, section Model); both were mended in commit a5cde6d.

A run on a clean clone of commit a5cde6d (the model, model_trim, logic and flow benches and their faults
added), from 10:31 UTC with nothing else on the machine: .ci/run exit 0 in 3154 s (52.6 min), far over the
30 min aim. signoff/core.toml SIGNOFF PASS; signoff/jorna.toml SIGNOFF OPEN, with only the model's two
large-signal own rows (model_trim_tone, model_detector) failing, both on signoff/pending. The 48 model_trim
runs (about 2 min each) and the four system runs (22 min each) take most of it. The commits after it change
docs, and write the model bench's deck text from two shared constants; the decks it writes were checked
byte for byte against those of a5cde6d at tt.
