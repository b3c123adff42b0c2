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
latch-type Schmitt-trigger hysteresis delay cells joined by cross-coupling inverters, following
"An ultra low-power digitally controlled oscillator using novel Schmitt-trigger based
hysteresis delay cells" (Section 3). Keepers gated by the coarse code set the band, and binary
NOR-form and tri-state loads on the outputs set the fine code. Once every reference cycle the
select-pulse generator opens the multiplexer so that the reference edge replaces the ring's own
edge, and a bang-bang detector compares the two edges. The logic integrates the detector's
decisions into the fine code.

## Results

Figures are from the schematic (hand-written netlists with junction areas and estimated wire
loads) or from the event-driven loop model run on block parameters that its bench measures on
the schematic. Nothing is drawn yet, so no figure is extracted. "CI 8b73357" is `CI=true bash
.ci/run` on a clean clone of commit 8b73357 (2026-12-25, 8 cores, nothing else running), which
ended SIGNOFF OPEN after 2866 s and 234.0 CPU-minutes against CI's 45 minutes and 180
CPU-minutes (ci_cpu in `signoff/pending`). Random jitter is an estimate from simulated
sensitivities. Corners: tt 1.80 V 25 C, ss 1.71 V 125 C, ff 1.89 V -40 C.

| row | limit | tt | ss | ff | bench (source) | run |
|---|---|---|---|---|---|---|
| range_low | at most 540 MHz | 394.3 MHz | 279.6 MHz | 422.4 MHz | line (schematic) | CI 8b73357 |
| range_high | at least 740 MHz | 1028 MHz | 770.6 MHz | 1360 MHz | line (schematic) | CI 8b73357 |
| band_overlap | at least 3 % | -1.16 %, missed | -3.61 %, missed | -7.14 %, missed | line (schematic) | CI 8b73357 |
| fine_step (project row) | at most 1.5 mean steps | 3.47, missed | 5.15, missed | 1.64, missed | line (schematic) | CI 8b73357 |
| phase_spacing | at most 12 ps, each of 16 mismatch samples | 5.91 ps (worst of 16) | 7.20 ps (worst of 16) | 7.54 ps (worst of 16) | phases (schematic, mismatch) | CI 8b73357 |
| fine_step_mismatch (project row) | at most 1.5 mean steps, each of 4 samples at tt | 3.54, missed (1.91 to 3.54) | | | phases_fine (schematic, mismatch) | CI 8b73357 |
| lock_tt | 1 at tt | 1 | | | loop, settle and transistor runs (schematic) | CI 8b73357 |
| lock | 1 | 1 | 1 | 1 | loop, settle and transistor runs (schematic) | CI 8b73357 |
| det_jitter | at most 25 ps | 16.9 ps | 25.8 ps, missed | 42.8 ps, missed | loop, transistor run (schematic) | CI 8b73357 |
| injection_pull (project row) | within +-5 ps | +7.3 ps, missed | -9.4 ps, missed | +45.6 ps, missed | loop, transistor run (schematic) | CI 8b73357 |
| power | at most 12 mW at tt | 11.70 mW | | | loop, transistor run (schematic) | CI 8b73357 |
| total power (goal: power and the routed logic's) | at most 12 mW at tt | not built | | | flow (routed logic) | none |
| rand_jitter | at most 10 ps rms | 2.05 ps | 3.14 ps | 1.38 ps | model (estimate from simulated sensitivities) | CI 8b73357 |
| loop_bandwidth | at most 4 MHz | 3.83 MHz | 1.97 MHz | 3.55 MHz | model | CI 8b73357 |
| loop_bandwidth_tt (project row) | at most 4 MHz at tt | 3.83 MHz | | | model | CI 8b73357 |
| relock | at most 20 us | 15.6 us | 15.6 us | 100 us, missed (one case does not relock) | model (events) | CI 8b73357 |
| min_pulse | at least 40 % | 42.6 % | 42.7 % | 38.9 %, missed | model (events) | CI 8b73357 |
| model_agreement | within 20 % | 13.9 % | 37.4 %, missed | 19.6 % | loop (model against the transistor run, whole step response) | CI 8b73357 |
| window_open, window_open_tt (project rows) | 100 to 150 ps | 120.5 ps | 108.3 ps | 139.9 ps | selgen (schematic) | CI 8b73357 |
| window_close, window_close_tt (project rows) | 250 to 450 ps | 357.0 ps | 413.8 ps | 316.9 ps | selgen (schematic) | CI 8b73357 |
| window_timeout (project row) | 250 to 650 ps | 424.3 ps | 601.3 ps | 283.7 ps | selgen (schematic) | CI 8b73357 |
| window_arming (project row) | at least 10 % | 37.0 % | 24.5 % | 43.1 % | selgen (schematic) | CI 8b73357 |
| cosim_smoke (project row) | 1 | 1 | 1 | 1 | cosim_smoke (logic in d_cosim) | CI 8b73357 |
| logic_reset | 0 unknown outputs | 0 | | | logic (Icarus) | CI 8b73357 |
| logic_bench_tt (project row) | 0 failures at tt's parameters | 0 of 33 | | | logic (around the model) | CI 8b73357, model parameters of CI 55afccf |
| logic_bench | 0 failures | 0 of 33 | 0 of 33 | 4 of 33, missed | logic (around the model at each corner's parameters) | CI 8b73357, model parameters of CI 55afccf |
| flow_setup, flow_hold, flow_violations | slack at least 0, no violations | not built | | | flow (routed logic) | none |

Every miss is listed with its reason in `signoff/pending`. The loop locks at every corner on
transistors. At tt and ss the worst phase is ph7, whose edge in the window cycle carries the
window's load step (stage 0's feedback pass is off while the select is high). At ff every phase
carries the injection's pull. `doc/datasheet.md` gives the ports, the blocks, the runs behind
each figure, the plots and the logic, and `doc/design_review.rst` keeps the review's cases and
what covers them.

## Commands

The closed loop at the typical corner, the project's main job: the loop bench's own block
measurements, then the settle run, then the transistor run warm-started from the settle run's
balance, then the model's step response against the transistor run. It shows each reference cycle's F and lock flag as it runs.

    make loop-tt

The tests, as CI's `.ci/run` calls them (unit tests of the measurement code, the logic and the
model, then the whole sign-off run):

    make test

The sign-off command `signoff` is a tool this project needs, and it must be installed on the
machine. Its last line gives the verdict, and only a run whose last line reads SIGNOFF PASS is
signed off. A run that ends SIGNOFF OPEN has failed only on items listed in `signoff/pending`.

Other tools the project uses: ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Verilator
(the model is built around the Verilated logic), g++ and python3, with the SKY130 kit under
`$PDK_ROOT`. `doc/plots.py` needs matplotlib.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | the blocks, one subcircuit a file; `line.spice` and `mdll.spice` are the levels above them |
| rtl/ | the logic |
| benches/ | benches (ngspice decks and command benches), bench parts, the co-simulation wrapper |
| studies/ | design studies outside CI (stage loads and wires, side skew, the reference pair, the line's loaded ring and starts), run by make targets through `studies/study.toml` |
| tools/measure/ | the C++ measurement code (`lpmeasure`), which the model and the benches share |
| model/ | the event-driven loop model (`lpmodel`) around the Verilated logic |
| tests/ | tests of the measurement code and the model, their cases, and the fault patches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet and design-review coverage |
| notes/ | design failures and their fixes, the checks behind the benches' settings, and the revision history of the figures |
