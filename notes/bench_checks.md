# Bench checks

Checks that let a bench take a coarser setting than the plan's, each with its run and figures.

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
