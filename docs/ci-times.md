# CI times

A record of the CI runs of this step, not a timed test: nothing in CI gates on these times.

Run: `HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of commit a9696ac, on this machine
(8 cores), 2026-12-24 from 00:00 UTC. Verdict SIGNOFF OPEN (everything that failed is on signoff/pending),
.ci/run exit 0. The run before it, on commit 1817ff8 (2026-12-23, 23:29 UTC), gave the same figures
(startup's bench load changed in between; its row read 1.000 at every corner both times) and took
1222 s. A later run, on commit 166b28c (comments in the DAC netlist and docs only), gave
the same figures again in 1180 s (spec group 1131 s, faults 48 s).

| part | time |
|---|---|
| pip install (the packages were already installed on this machine) and the SAR build | a few seconds |
| pytest, 33 tests | 0.9 s |
| `signoff run signoff/jorna.toml`, spec group (all benches, 4 corners, 10 mismatch samples of sweep) | 1084 s |
| `signoff run`, faults group (c1_behind_lb, sweep alone at 4 corners on a patched copy) | 44 s |
| whole of `make test`, as .ci/run prints it (`ci seconds`) | 1130 s (18.8 min) |

The system bench at each corner, one core each while the other benches shared the rest (from the
times of its files in build/signoff/jorna/spec/system/CORNER):

| corner | trim transient (910 ns), then AC and .noise |
|---|---|
| tt | 14.7 min |
| ss_cold | 17.9 min |
| ss_hot | 15.5 min |
| ff_cold | 17.5 min |

The whole run is inside the plan's 30 minutes on 8 cores. The system bench is not inside its 8 minutes a
corner on one core: it takes 15 to 18 minutes, nearly all of it the trim transient (docs/failures.md,
Benches). Its time limit in signoff/jorna.toml is 50 minutes.
