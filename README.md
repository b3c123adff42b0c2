# lanephase MDLL

lanephase is transistor-level clocking IP on open PDKs. This repository holds its first
product, a multiplying delay-locked loop (MDLL) for a SKY130 SerDes link macro. From an
80 MHz reference it makes eight phases of a 640 MHz clock, 195.3 ps apart, shared by four
lanes that sample 1.28 Gb/s data at four times oversampling. Supply is 1.8 V +-5 % and the
temperature range is -40 to 125 C. Circuits are hand-written SPICE on the SKY130 kit, the
logic is SystemVerilog, and the measurement code is C++.

```
 REF_IN -> refbuf -ref-> selgen: edge latch -refp/refn-+----------> bbpd clock (replica of the mux's reference pass)
                         window, timeout, park, unpark |     window taps: opened from s3b, closed from s1, timeout from s4b
                             sel/selb -> [mux in dstage0] -> s1 -> s2 -> s3 -> s4 -+
                                              ^  feedback (s4b, s4), crossed       |
                     tap buffers and window taps on s1..s4, s1b..s4b  <------------+
                div8 (TSPC, preset) <- t1        t4b -> bbpd data (replica of the mux's feedback pass)
                   | clk_div                                phase buffers -> PH[7:0]
                   v                                        (4 lane samplers + 50 fF each)
  logic (SystemVerilog) <- early, injected, late, parked
      -> coarse code (shared), fine code per stage, park, injection enable
```

The line is a ring of four pseudo-differential stages, closed through a multiplexer in the
first stage that swaps the polarity, so one trip round the ring is half an output period and
the four taps with their complements give the eight phases. Each stage is a pair of
Schmitt-trigger hysteresis delay cells joined by cross-coupling inverters, following
"An ultra low-power digitally controlled oscillator using novel Schmitt-trigger based
hysteresis delay cells" (Section 3). Each cell is latch-type: an input inverter, an output
inverter, and keepers gated by the coarse code from the output back onto the input inverter's
node, so the input must overpower the keepers enabled. The ring is one loop of eight
non-inverting cells carrying a rising and a falling edge that only the cross-coupling holds
half a loop apart, so the output inverter is sized for equal rising and falling edges. The
keepers' gates hang on a keeper driver, two small inverters from the output, so they do not
load the ring node. Fine steps switch binary NOR-form and tri-state capacitive loads on the
outputs. Once every
reference cycle the select-pulse generator opens the multiplexer so that the reference edge
replaces the ring's own edge, and a bang-bang detector compares the two edges. The logic
integrates the detector's decisions into the fine code.

## Results

Figures are from the schematic (hand-written netlists with junction areas and estimated wire
loads) or from the event-driven loop model run on block parameters that its bench measures on
the schematic; no block is drawn yet, so there are no extracted figures. Each was printed by
CI's run of commit 5943fb2 (`bash .ci/run` on a clean clone, which runs `make test` and so
`signoff run signoff/mdll.toml`, 2026-12-25, SIGNOFF OPEN: every miss is listed in
signoff/pending). The model figures come from the model bench's own parameters of
that run; the logic bench's from the parameters of CI's run of 55afccf in tests/cases/model. Corners: tt 1.80 V 25 C, ss 1.71 V 125 C, ff
1.89 V -40 C. The loop figures come from the loop bench's transistor run (the whole transistor
deck, ten windows at the locked Ki past the lock flag), lock also from its settle run.

| row | limit | tt | ss | ff | bench (source) |
|---|---|---|---|---|---|
| range_low | at most 540 MHz | 393.9 MHz | 279.7 MHz | 422.5 MHz | line (schematic) |
| range_high | at least 740 MHz | 1028 MHz | 770.7 MHz | 1360 MHz | line (schematic) |
| band_overlap | at least 3 % | -1.24 %, missed | -3.52 %, missed | -7.29 %, missed | line (schematic) |
| fine_step (project row) | at most 1.5 mean steps | 3.59, missed | 5.13, missed | 1.64, missed | line (schematic) |
| lock_tt | 1 at tt | 1 | | | loop, settle and transistor runs (schematic) |
| lock | 1 | 1 | 1 | 1 | loop, settle and transistor runs (schematic) |
| det_jitter | at most 25 ps | 17.8 ps | 26.4 ps, missed | 41.7 ps, missed | loop, transistor run (schematic) |
| injection_pull (project row) | within +-5 ps | +7.1 ps, missed | -10.1 ps, missed | +43.7 ps, missed | loop, transistor run (schematic) |
| power | at most 12 mW at tt | 11.70 mW | | | loop, transistor run (schematic) |
| rand_jitter | at most 10 ps | 2.07 ps | 3.16 ps | 1.42 ps | model (estimate from simulated sensitivities) |
| loop_bandwidth | at most 4 MHz | 3.82 MHz | 2.10 MHz | 3.69 MHz | model |
| loop_bandwidth_tt (project row) | at most 4 MHz at tt | 3.82 MHz | | | model (the model fault's row) |
| model_agreement | within 20 % | 7.4 % | 41.0 %, missed | 41.5 %, missed | loop (model against the transistor run) |
| window_open (project row) | 100 to 150 ps | 120.5 ps | 108.3 ps | 139.9 ps | selgen (schematic) |
| window_close (project row) | 250 to 450 ps | 357.0 ps | 413.8 ps | 316.9 ps | selgen (schematic) |
| window_timeout (project row) | 250 to 650 ps | 424.4 ps | 601.3 ps | 283.6 ps | selgen (schematic) |
| window_arming (project row) | at least 10 % | 37.0 % | 24.5 % | 43.1 % | selgen (schematic) |
| cosim_smoke (project row) | 1 | 1 | 1 | 1 | cosim_smoke (logic in d_cosim) |
| logic_reset | 0 unknown outputs | 0 | | | logic (Icarus) |
| relock | at most 20 us | 15.6 us | 15.9 us | 100 (one case does not relock: band gap), missed | model (events) |
| min_pulse | at least 40 % | 42.5 % | 42.7 % | 39.0 %, missed | model (events) |
| logic_bench_tt (project row) | 0 failures at tt's parameters | 0 of 32 | | | logic (the logic fault's row) |
| logic_bench | 0 failures | 0 of 32 | 0 of 32 | 4 of 32 (band gaps), missed | logic (the logic's cases around the model at each corner's parameters of CI's run of 55afccf) |
| phase_spacing, flow rows | | not built yet | | | |

The loop locks at every corner in both runs. The settle run balances at F 171.2, 315.3 and
72.0 and the transistor run at 175.5, 324.3 and 72.0 at tt, ss and ff; the transistor run starts
8 LSB below the model's balance on the bench's own measurements (F 163, 307 and 65), 12.5, 17.3
and 7.0 LSB below its own balance, and its flag rises at window 19, 24 and 14. The injection
pulls the free ring back every reference cycle (+7.1, -10.1 and +43.7 ps), which sets most of
the deterministic jitter; the deterministic jitter is a noiseless transient's time-interval
error, not random jitter. The model's noiseless run reads a TIE of 7.5, 23.5 and 34.8 ps and a
pull of +6.4, -24.6 and +37.5 ps beside the transistor run's 17.8, 26.4 and 41.7 ps and +7.1,
-10.1 and +43.7 ps. Read cycle by cycle, ph7's excess at tt and ss is the window cycle's: s4b
drives less load while stage 0's feedback pass is off and comes about 9 ps early, and the pull
follows the injected reference pair's skew against the ring's own side skew (doc/datasheet.md,
the injection cycle by cycle). CI's run took 5404 s of wall time and 585.2 CPU-minutes, against 45 minutes and
180 CPU-minutes (signoff/pending, ci_cpu): the loop bench 62.5, 63.9 and 68.9 minutes at tt, ss
and ff, the model bench 29.4, 37.6 and 33.0, the line 22.2, 21.2 and 69.5, selgen 11.0, 11.3 and
12.1, the logic bench 1.4 and the faults 18.2 (each bench's wall time, first to last file
written, eight benches side by side on eight cores, each bench with up to three ngspice runs of
its own). `signoff/pending` lists every open row
with its reason, and `doc/datasheet.md` gives the model's parameters, the two runs, the single
run from park to lock (`make loop-full`), the block figures, the plots and the runs behind them;
`doc/design_review.rst` keeps the review's cases and what covers them.

## Commands

The closed loop at the typical corner: the bench's own block measurements, the settle run
(behavioural line and divider fitted in the same run, every other block as transistors, the
logic in d_cosim) and, beside it, the transistor run (the whole transistor deck with every load,
from F 8 LSB below the model's balance on the bench's own measurements to ten windows past the
lock flag), then the model's step response
against it. It shows which run it is in and, in the two loop runs, each reference cycle's F and
lock flag as the logic takes them; e of every window is shown when each run ends.

    make loop-tt

The tests, as CI runs them (unit tests of the measurement code, the logic and the model, then
the whole sign-off run):

    make test

`make model-tt` runs the model's bench at tt (its block parameters and the random-jitter and
bandwidth estimates), and `make loop-full` the single run from park to lock on transistors
alone at each corner, outside CI (its figures are in the datasheet).

The sign-off command `signoff` is a tool this project needs; it must be installed on the
machine. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends
SIGNOFF OPEN has failed only on items listed in `signoff/pending`, which CI prints.

Other tools the project uses: ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Verilator
(the model is built around the Verilated logic), g++ and python3, with the SKY130 kit under
`$PDK_ROOT`; `doc/plots.py` needs matplotlib.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | the blocks, one subcircuit a file; `line.spice` and `mdll.spice` are the levels above them |
| rtl/ | the logic |
| benches/ | benches (ngspice decks and command benches), bench parts, the co-simulation wrapper |
| tools/measure/ | the C++ measurement code (`lpmeasure`), which the model and the benches share |
| model/ | the event-driven loop model (`lpmodel`) around the Verilated logic |
| tests/ | tests of the measurement code and the model, their cases, and the fault patches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet and design-review coverage |
| notes/ | design failures and their fixes |
