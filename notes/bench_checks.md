# Bench checks

Checks that let a bench take a coarser setting than the plan's, each with its run and figures.

## Line bench: the carry sweep's time step

What the line bench's lean settings give up, from the line checks study (studies/line_study.py,
`signoff sim studies/study.toml line_checks --corner C`, or `make line-checks` for all three),
schematic, one run a corner. Each run first runs the bench's own band cases (two cycles, each
case's operating point by gmin stepping), then on the same cases at the same steps and run
length: each case from its own operating point and from one ring state (Newton from nodesets,
a start the bench does not take), both to three cycles; and the carry sweep at 200 and at 100
steps a period from the bench's band ends, the same deck but for its step limit. CPU is each
ngspice process's own user + system time, on this machine shared with five other benches'
runs (load average 3 to 6 on 8 cores).

Runs: tt on commit 7f002fc (it also ran 50 steps a period; its band cases then started from
the ring state with uic, attempt 7 in notes/failures.md, and its carry sweep, each case from its
own operating point as now, took its periods and lags from them); ff on commit 8459767 (its
band cases by Newton from the ring state, attempt 8); ss on commit 420fce6 (the bench as it
stands). The carry decks are the bench's at every commit.

### The step (fine_step_max_lsb, the largest fine step of the sweep in mean steps)

| corner | 200 steps | 100 steps | 50 steps | CPU 200 / 100 / 50 (CPU-minutes) |
|---|---|---|---|---|
| tt | 3.450 | 3.762 (+0.31) | 3.862 (+0.41) | 3.68 / 3.91 / 4.78 |
| ss | 5.145 | 5.318 (+0.17) | not run | 3.74 / 3.59 |
| ff | 1.639 | 1.638 (-0.001) | not run | 9.03 / 9.25 |

dnl_min_lsb at 200 / 100 (/ 50): tt -2.533 / -2.617 / -2.783, ss -0.409 / -0.651, ff -8.918 /
-8.461; t_f_ps moved by at most 0.4 %. At tt and ss 100 steps moves fine_step by 0.31 and 0.17
LSB, so the sweep keeps 200 steps a period at every corner. No coarser step saves much CPU: at
reltol 1e-4 the truncation error sets the step, and a longer step limit adds rejected steps
(3.91 and 4.78 CPU-minutes against 3.68 at tt; 3.59 against 3.74 at ss, 9.25 against 9.03 at
ff).

The figure itself moves by about 0.1 LSB with the steps' placement alone: each carry case's
step limit is its predicted period over 200, and the prediction comes from the band ends. At
tt, with the same carry deck: 3.589 in the bench before (band ends on three cycles, run of
1e02c7a's bench on a5dba8f), 3.450 in the check above, 3.468 in the bench now (two cycles, run
on a2d2b12).

### Two cycles a band case

Periods of the same operating-point runs read on their first two cycles against every whole
cycle of three (same cases, same steps):

| corner | f_min_mhz 3 / 2 cycles | f_max_mhz 3 / 2 | overlap_min_pct 3 / 2 |
|---|---|---|---|
| tt | 393.88 / 394.25 (+0.09 %) | 1028.2 / 1028.5 (+0.03 %) | -1.241 / -1.156 (+0.085 points) |
| ss | 279.80 / 280.00 (+0.07 %) | 773.81 / 773.92 (+0.01 %) | -3.576 / -3.620 (-0.044 points) |
| ff | 422.25 / 422.12 (-0.03 %) | 1370 / 1370 (0) | -7.165 / -7.127 (+0.039 points) |

The bench's own figures, before (three cycles, run on a5dba8f) and after (two cycles; tt run
on a2d2b12, ss and ff on 8a6d950, the same bench), `signoff sim signoff/mdll.toml line --corner C`:

| corner | f_min_mhz | f_max_mhz | overlap_min_pct | fine_step_max_lsb | CPU-minutes |
|---|---|---|---|---|---|
| tt before | 393.9 | 1028 | -1.241 | 3.589 | 6.92 (tuning 2.60 with the start cases, carries 3.73, loaded 0.59) |
| tt after | 394.3 (+0.10 %) | 1028 (0) | -1.156 (+0.085 points) | 3.468 | 4.74 (tuning 1.82, carries 2.91) |
| ss after | 279.6 | 770.6 | -3.606 | 5.145 | 5.06 (tuning 1.56, its rerun of a short case 0.09, carries 3.42) |
| ff after | 422.4 | 1360 | -7.141 | 1.636 | 15.61 (tuning 7.86, carries 7.75) |

No run before the change at ss and ff here; CI's clean-clone run of 1e02c7a on an idle 8-core
machine spent 41 CPU-minutes on the bench over the three corners (the carry sweep 19, the ff
band ends 13.3). The bench's ss and ff figures against the same decks' three-cycle figures are
in the table above; f_max_mhz reads 0.4 to 0.6 % below the check's fixed-step op3 at ss and ff
because the bench's first case (band 0, F 0) runs from an eight-stage guess of 1.6 ns, about 23
steps a period at ff, as it did before.

At ff the bench stays 1.6 CPU-minutes over its 14: each of the 32 band cases still takes its
operating point by gmin stepping (30 of them fail dynamic gmin stepping, 20 true gmin stepping
and 10 source stepping as well, by the deck's log), about 4.5 of the band deck's 7.9
CPU-minutes (the check's two starts at ff differ by 4.5), and the carry sweep at 200 steps takes 7.8 with its own 24
operating points. The start that would save them moved periods by over 0.1 % (below).

### The start of the band cases

Each case from its own operating point (gmin stepping, the bench's start) against Newton from
one ring state (band 0, F 0 at rest), same cases, same steps, first two cycles: tt within
0.088 % (band 12 F 0; development run on the code of 8459767, the cases' own periods as
guesses), ss within 0.176 % (band 15 F 508; overlap -3.620 against -3.522 %), ff within
0.256 % (band 15 F 0; 0.279 % on three cycles, band 13 F 0), the overlap -7.127 against
-7.341 %. Over 0.1 % at ff, so the bench keeps its start (notes/failures.md, attempts 7 and 8). The ring-state start cost 7.43 CPU-minutes at ff against 11.89 for the same
cases from their own operating points.

### The line study (studies/line_study.py, `make line-study`)

The loaded deck and the two starts, as the bench ran them before, at tt on commit 8a6d950 (1.00
CPU-minutes): band 7 F 0 1270.593 ps with the phase buffers, wire and lane samplers against
1270.555 ps without (+29.6 ppm), F 508 1370.830 against 1370.785 ps (+32.7 ppm);
lanes_period_ppm 32.7, lanes_t_f_pct 0.00731, startup_ok 1, dead_start 1 (in the bench before,
run on a5dba8f: 26.8 ppm, -0.0041 %, 1, 1).

## Loop bench: the transistor run's time step

The question: does the transistor run's fixed step of T/90 (17.36 ps, 90 steps an output
cycle, from the start to the end) give each phase's TIE and the injection pull within 0.5 ps of
200 steps an output cycle on the same deck at tt? ngspice 45 can't change tmax on a resume, so
the 200-step run also takes 200 from its start.

Runs (schematic, transistors, tt, 1.8 V, 25 C; the same warm start for both: band 10, F 163,
lock count 8, ten windows at the locked Ki after the flag):
- T/90: the loop bench's own transistor run, `signoff sim signoff/mdll.toml loop --corner tt`
  at commit 8a837dd.
- T/200: `python3 benches/loop.py steps --band 10 --f-start 163 --steps 200` at commit 8c22982
  (the same deck; the step limit its only change), with SIGNOFF_DIR a folder of its own and
  SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER=tt, SIGNOFF_VDD=1.8 and SIGNOFF_TEMP=25 taken
  from the loop bench's tt run folder (its header.spice and cells.spice copied there).

| figure over the flagged windows | T/90 | T/200 | difference |
|---|---|---|---|
| TIE ph0 (ps p-p) | 11.64 | 9.54 | -2.10 |
| TIE ph1 | 10.74 | 8.36 | -2.38 |
| TIE ph2 | 10.20 | 7.81 | -2.39 |
| TIE ph3 | 10.05 | 7.51 | -2.54 |
| TIE ph4 | 9.85 | 7.64 | -2.22 |
| TIE ph5 | 9.73 | 7.53 | -2.20 |
| TIE ph6 | 9.83 | 9.23 | -0.60 |
| TIE ph7 (the worst, det_jitter) | 16.94 | 15.23 | -1.71 |
| injection pull (ps) | +7.30 | +6.53 | -0.77 |
| power (mW) | 11.70 | 11.74 | +0.04 |
| balance F (mean over the flagged windows) | 175.49 | 183.51 | +8.02 |
| flag's window / e's first crossing | 19 / 15 | 29 / 23 | |
| closedloop CPU-minutes | 16.1 | 29.2 | |

The check fails: every phase's TIE moves by 0.6 to 2.5 ps and the pull by 0.77 ps, against
0.5. The ring itself runs faster at the finer step (its balance sits 8 LSB higher), so the
step is part of the circuit the loop locks, not only of the reading. The CPU time was read with
other benches on the machine (load average 5 to 6 of 8 cores): the T/90 run beside the bench's
own measurements, the T/200 run beside the loop bench at ss. The transistor run keeps T/90 for now, and the
loop_tie_steps item stays open with these figures: taking the plan's 200 steps costs about 1.8
times the run's CPU, and the settle run and the ring runs it is fitted to would move to the same
step so that the warm start's 8 LSB stays 8.
