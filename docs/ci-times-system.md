# CI times: system bench

A record of the system bench's runs at tt for three clocks a bit (design review R33 and R34), not a timed test.
Every run: `signoff sim signoff/jorna.toml system --corner tt`, one ngspice thread, each in its own folder,
jorna_core from build/extracted/jorna_core.merged.spice (the run's cells.spice; values.csv labels the rows
"schematic" because jorna_dac, jorna_detector and jorna_comparator have no layout), on this machine (8 cores)
while other simulations shared it (load average 3.5 to 4.5). CPU times are ngspice's `rusage all` after the trim
transient; they moved by up to 15 % with the machine's load (the device evaluation time per Newton iteration ran
from 2.2 to 2.7 ms over these runs).

## Runs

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

## Figures (values.csv rows)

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

## Comparisons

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

## Open

- The bench is 14 to 17 minutes a corner at tt on this machine, not 12. Its cost is the number of time points
  (137 a nanosecond at 8 ps) times 9 to 11 ms each, three quarters of it device evaluation; the time is now
  the search (15 clocks, 20 to 620 ns) and 60 ns of switch, settling and window.
- The two-tone rows are 0.1 dB (6 GHz) and 0.05 dB (2.45 GHz) from a 4 ps run, and the window sits on the
  slow tail of the switch. One way out of both, not tried: the two-tone window as its own short transient from
  the test-mode-off operating point at the trimmed code (as the AC and noise deck starts), at a fine step,
  with the trim transient stopped at done; 30 ns at 2 to 4 ps is 8,000 to 15,000 points against the 2,600 of
  today's window and the 3,850 of the 30 ns from the switch to it, which it replaces.
- The tt code is 13 at this commit with three clocks and with four; the reset code and the bench's reference
  code are 14.

Also run on the three-clock RTL: `signoff sim signoff/jorna.toml logic` (failures 0, unknown outputs 0; with the
planted fault sar_keeps_bit_on_low applied: 938 failures), `make -C rtl synth` (exit 0), `signoff sim
signoff/jorna.toml sar_cosim --corner tt` (codes 13, 0 and 31 with range_err at 0 and 31, reset code 14, reload
21, start to done 620.5 ns, det_rst 40.1 ns high), pytest (65 passed; test_touchstone fails for want of
build/touchstone, as before this change).
