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

Every figure is from the schematic (hand-written netlists with junction areas and estimated
wire loads); no block is drawn and the loop model is not built, so there are no extracted or
model figures yet. Each was printed by CI's run of commit d995ee2 (`bash .ci/run` on a clean
clone, which runs `make test` and so `signoff run signoff/mdll.toml`, 2026-12-23; it ended
SIGNOFF OPEN). Corners: tt 1.80 V 25 C, ss 1.71 V 125 C, ff 1.89 V -40 C.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| range_low | at most 540 MHz | 393.8 MHz | 279.9 MHz | 422.3 MHz | line |
| range_high | at least 740 MHz | 1025 MHz | 768.2 MHz | 1357 MHz | line |
| band_overlap | at least 3 % | -1.60 %, missed | -3.95 %, missed | -7.52 %, missed | line |
| fine_step (project row) | at most 1.5 mean steps | 3.10, missed | 4.76, missed | 1.72, missed | line |
| lock_tt | 1 at tt | 1 | | | loop |
| lock | 1 | 1 | 1 | 1 | loop |
| det_jitter | at most 25 ps | 15.4 ps | 27.5 ps, missed | 43.9 ps, missed | loop |
| power | at most 12 mW at tt | 11.69 mW | | | loop |
| window_open (project row) | 100 to 150 ps | 120.9 ps | 108.3 ps | 140.0 ps | selgen |
| window_close (project row) | 250 to 450 ps | 338.6 ps | 398.4 ps | 299.9 ps | selgen |
| window_timeout (project row) | 250 to 650 ps | 425.2 ps | 601.1 ps | 283.3 ps | selgen |
| window_arming (project row) | at least 10 % | 37.0 % | 24.6 % | 43.2 % | selgen |
| logic_reset | 0 unknown outputs | 0 | | | logic (Icarus) |
| phase_spacing, rand_jitter, relock, min_pulse, loop_bandwidth, model_agreement, logic_bench, flow rows | | not built yet | | | |

The fastest band runs 122.0, 162.7 and 92.1 ps a stage at tt, ss and ff, the slowest 317.4,
446.6 and 296.0 ps. The loop locks at every corner from a start 16 LSB on the fast side of the
code its own ring search predicts: F travels 33, 16 and 44 LSB at tt, ss and ff, no window is
skipped, and the detector holds e within 1.57, 2.40 and 5.02 ps of its mean (5.44, 10.60 and
-1.98 ps). In lock the window closes 301.9, 351.9 and 256.5 ps after the own edge. The loop
balances 17 and 29 LSB above the free ring's 640 MHz code at tt and ff: the edge injected from
the reference leaves the mux early against the detector's replicas, so the free ring sits slow
in lock and each injection pulls it back, which is most of the time-interval error at ff
(notes/failures.md). The deterministic jitter of the loop run is a noiseless transient's
time-interval error; it is not random jitter. CI's run took 3975 s of wall time and
244.5 CPU-minutes, 64.5 over the 180 CI may use: the loop takes 144.9 of them (46.5, 38.7 and
59.7 at tt, ss and ff), the line 54.8 (signoff/pending, ci_cpu). `signoff/pending` lists every
open row with its reason, and `doc/datasheet.md` gives the block figures, the plots and the
runs behind them; `doc/design_review.rst` keeps the review's cases and what covers them.

## Commands

The closed loop at the typical corner: the bench's own block measurements, the settle run
(behavioural line and divider fitted in the same run, every other block as transistors, the
logic in d_cosim), the transistor run (the whole transistor deck with every load, from F 8 LSB
below the settled balance to ten windows past the lock flag) and the model's step response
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
