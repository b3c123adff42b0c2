# lanephase MDLL

lanephase is transistor-level clocking IP on open PDKs. This repository holds its first
product, a multiplying delay-locked loop (MDLL) for a SKY130 SerDes link macro. From an
80 MHz reference it makes eight phases of a 640 MHz clock, 195.3 ps apart, shared by four
lanes that sample 1.28 Gb/s data at four times oversampling. Supply is 1.8 V +-5 % and the
temperature range is -40 to 125 C. Circuits are hand-written SPICE on the SKY130 kit, the
logic is SystemVerilog, and the measurement code is C++.

```
 REF_IN -> refbuf -ref-> selgen: edge latch -refp/refn-+----------> bbpd clock (replica of the mux's reference pass)
                         window, timeout, park, unpark |     window opened from s3b (window tap), closed from s1
                             sel/selb -> [mux in dstage0] -> s1 -> s2 -> s3 -> s4 -+
                                              ^  feedback (s4b, s4), crossed       |
                     tap buffers and window taps on s1..s4, s1b..s4b  <------------+
                div8 (TSPC, preset) <- t1        s4b -> bbpd data (replica of the mux's feedback pass)
                   | clk_div                                phase buffers -> PH[7:0]
                   v                                        (4 lane samplers + 50 fF each)
  logic (SystemVerilog) <- early, injected, late, parked
      -> coarse code (shared), fine code per stage, park, injection enable
```

The line is a ring of four pseudo-differential stages, closed through a multiplexer in the
first stage that swaps the polarity, so one trip round the ring is half an output period and
the four taps with their complements give the eight phases. Each stage is a pair of
Schmitt-trigger hysteresis delay cells joined by weak cross-coupling inverters, following
"An ultra low-power digitally controlled oscillator using novel Schmitt-trigger based
hysteresis delay cells" (Section 3). Each cell is latch-type: an input inverter, an output
inverter, and keepers gated by the coarse code from the output back onto the input inverter's
node, so the input must overpower the keepers enabled. Fine steps switch binary NAND-form and
tri-state capacitive loads on the outputs; a NOR-form load of the same devices measured no
step here (notes/failures.md). Once every
reference cycle the select-pulse generator opens the multiplexer so that the reference edge
replaces the ring's own edge, and a bang-bang detector compares the two edges. The logic
integrates the detector's decisions into the fine code.

## Results

Every figure is from the schematic (hand-written netlists with junction areas and estimated
wire loads); no block is drawn and the loop model is not built, so there are no extracted or
model figures yet. Each was printed by CI's run of commit d52bbd1 (`bash .ci/run` on a clean
clone, which runs `make test` and so `signoff run signoff/mdll.toml`, 2026-12-22). Corners: tt
1.80 V 25 C, ss 1.71 V 125 C, ff 1.89 V -40 C.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| range_low | at most 540 MHz | 372.6 MHz | 302.3 MHz | 437.9 MHz | line |
| range_high | at least 740 MHz | 874.5 MHz | 644.0 MHz, missed | 1163 MHz | line |
| band_overlap | at least 3 % | 0.13 %, missed | -0.20 %, missed | -0.14 %, missed | line |
| fine_step (project row) | at most 1.5 mean steps | 2.54, missed | 2.52, missed | 1.37 | line |
| lock_tt | 1 at tt | 0, missed | | | loop |
| lock | 1 | 0, missed | 0, missed (no balance: F ran from 40 to 111, every decision early) | 0, missed | loop |
| det_jitter | at most 25 ps | 54.2 ps, missed | 239.0 ps, missed | 27.7 ps, missed | loop |
| power | at most 12 mW at tt | 8.23 mW | | | loop |
| window_open (project row) | 100 to 150 ps | 130.4 ps | 105.1 ps | 145.7 ps | selgen |
| window_close (project row) | 250 to 450 ps | 330.0 ps | 405.8 ps | 280.9 ps | selgen |
| window_timeout (project row) | 250 to 650 ps | 470.1 ps | 621.0 ps | 367.0 ps | selgen |
| logic_reset | 0 unknown outputs | 0 | | | logic (Icarus) |
| phase_spacing, rand_jitter, relock, min_pulse, loop_bandwidth, model_agreement, logic_bench, flow rows | | not built yet | | | |

At tt and ff the logic flags lock and the detector holds e within a few picoseconds of its
mean, but the loop bench's lock test still fails: at tt F came back 4 of its 8 LSB (the free
ring search predicts a code 4 LSB off the closed loop's balance), at ff 75 % of the last 20
decisions were early. At ss the loop found no balance within the run: F ran from 40 to 111
with every decision early. CI's run took 3107 s of wall time and 181.3 CPU-minutes. The deterministic jitter of the loop run is a noiseless transient's
time-interval error; it is not random jitter. `signoff/pending` lists every open row with its
reason, and `doc/datasheet.md` gives the block figures, the plots and the runs behind them;
`doc/design_review.rst` keeps the review's cases and what covers them.

## Commands

The closed loop at the typical corner (transistor blocks, logic in d_cosim):

    make loop-tt

The tests, as CI runs them (unit tests of the measurement code and the logic, then the whole
sign-off run):

    make test

The sign-off command `signoff` is a tool this project needs; it must be installed on the
machine. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends
SIGNOFF OPEN has failed only on items listed in `signoff/pending`, which CI prints.

Other tools the project uses: ngspice 45 with XSPICE and d_cosim, Icarus Verilog, g++ and
python3, with the SKY130 kit under `$PDK_ROOT`.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | the blocks, one subcircuit a file; `line.spice` and `mdll.spice` are the levels above them |
| rtl/ | the logic |
| benches/ | benches (ngspice decks and command benches), bench parts, the co-simulation wrapper |
| tools/measure/ | the C++ measurement code (`lpmeasure`) |
| tests/ | tests of the measurement code and their cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet and design-review coverage |
| notes/ | design failures and their fixes |
