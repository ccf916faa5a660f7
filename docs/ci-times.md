# CI times

A record of the CI runs of this step, not a timed test: nothing in CI gates on these times.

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
