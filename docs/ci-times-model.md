# CI times of the model benches

What each of the model benches (model, model_trim) and the replica bench runs, where its time goes, and what was
cut. A record of hand runs, not a timed test: nothing gates on these times.

Runs: `signoff sim signoff/jorna.toml BENCH --corner CORNER -j 1 [--samples N]`, extracted core with the
schematic DAC, detector and comparator (as in CI), on this machine (8 cores shared with other simulations, load
3 to 9), 2026-12-24 from 20:55 UTC. "Before" is commit 8ab2b06 with the CPU record below added; "after" is
commit 07756e4 (model_trim, model) with 2ce39af (replica). Times are the ngspice CPU seconds (user + system) of
each deck, which the benches now write into cpu_seconds.txt beside the deck's log. They move with the load of
the machine: fit_split before took 70 to 149 s over three samples of tt, and its cost hardly depends on the
sample. The profile inside the decks is from ngspice's `rusage` on decks of tt sample 1, run again alone by hand.

## model_trim, one mismatch sample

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

## model, one corner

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

## The replica bench and the planted fault replica_sink_doubled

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

## The sign-off, estimated from these runs

ss_hot was not run; it is taken here at tt's times.

| part | before | after |
|---|---|---|
| model_trim, 48 runs (12 a corner; on average tt 179 / 107 s, ss_cold 336 / 170 s, ff_cold 238 / 124 s) | about 185 core-min | about 100 core-min |
| model, 4 corners (tt 297 / 276 s) | about 20 core-min | about 19 core-min |
| replica, 4 corners (3 to 4 s each) | none | 0.2 core-min |
| fault replica_sink_doubled: model (before) or replica (after) at 4 corners | about 20 core-min | 0.2 core-min |

About 105 core-min less in all. Not run: the whole sign-off, model_trim at ss_hot, 12 samples at any corner,
model at the corners other than tt.
