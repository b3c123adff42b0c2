# Design review findings and their coverage

The plan of the MDLL was reviewed before any circuit existed, and each fault found was fixed in
the plan. This table names each finding, the test or run that covers it, and where that test
stands now. "Loop run" is the `loop` bench of `signoff/mdll.toml` (every analog block as
transistors, the logic in d_cosim); "line bench" is the `line` bench; the block benches are the
decks in `benches/`. Figures are from schematics with estimated wire loads. A finding whose
test belongs to a part not built yet says which part will cover it.

| finding | fix in the plan | test or run | result now |
|---|---|---|---|
| O1 integral update had the wrong sign | early: F += Ki; late: F -= Ki | logic unit test `update_sign` (both signs); loop run from F 8 LSB above its lock code at tt and 8 below at ff; line bench: frequency falls with code across every carry | logic unit test `update_sign` passes (`make logic-test`); the tt loop run started at F 107 and settled at 113, so its first steps were early decisions raising F, and its ring search gave the code that the run started from; the ff run starts 8 LSB below its search code (it started at F 174 and settled at 162, so its decisions lowered F by 12); the line bench's carry sweep is monotonic within its resolution at tt and ss (worst DNL -0.87 and -0.69 LSB) |
| O2 injection enabled at a random divider slot | TRACK only through park and unpark, which presets div8 | loop run enters TRACK through park and unpark; entries at several slot offsets belong to the logic bench around the model and to the model | the tt loop run parks from reset, unparks at 354 ns, enters TRACK and is flagged LOCKED at 1260 ns with every window injected from its first one after unpark; entries at other slot offsets are not run yet |
| O3 dead common-mode state at power-up | reset forces park; the parked line is driven by the reference pair | line bench start cases (reference-driven start from 0 V with a supply ramp must run; the free start is reported); loop run starts from all nodes at 0 V with a supply ramp | line bench at tt, ss and ff: startup_ok = 1 (the reference-driven start from 0 V runs) and dead_start = 1 (the free start from 0 V stays in the dead state, so the reference-driven start is needed); the loop runs start from 0 V with a supply ramp and run at tt and ff |
| O4 single-ended reference into the mux | selgen's edge latch gives the matched pair refp/refn | selgen bench prints the pair's skew at every corner; the loop run prints it in lock | missed: the pair at the mux differs by 19.1 ps at tt, 11.4 at ss, 17.7 at ff (selgen bench ref_skew_ps, window open), against 2 ps; the loop bench prints the pair in lock, and at tt refn falls 14.5 ps before refp rises and rises 7.2 ps after refp falls (means over the last 20 reference cycles; at ff 13.2 and 5.0 ps). Listed as ref_pair_skew |
| O5 step agreement measured the model's calibration | step is F_start - F_lock of the transistor run, repeated from the model's own lock | row model_agreement, once the model exists | not built: the model is pending |
| L1 window opened T/4 early | window opens 40 to 150 ps before the own edge | selgen bench window figures at every corner; the loop run prints the window in lock; the reference sweep in 20 ps steps belongs to the model | window opening (selgen bench) 65.7 ps before the own edge at tt, 48.6 at ss, 90.8 at ff, against 100 to 150 (row window_open, listed); closing 418.2, 592.9 and 287.4 ps after it, against 250 to 450 (row window_close, missed at ss, listed). The loop bench prints the window in lock: at tt it opens 145.8 ps before the own edge (144.2 to 148.6 ps over the last 20 reference cycles) and closes 371.5 ps after it, and at ff 114.1 ps before and 290.1 ps after (CI's run of commit 57e7e3f) |
| L2 a stopped reference stalled the ring or never parked | self-timed window close; park at matching levels; div8 keeps its state | div8 bench stops the clock for 1 us high and low at tt, ss and ff; selgen bench closes a window with no reference edge; stops at eight phases, 1 us and 1 ms belong to the model and the logic bench | div8 bench at tt: count_ok = 1, stop_ok = 1, fast_ok = 1; selgen bench closes a window with no reference edge 419.2 ps (tt), 593.9 (ss) and 288.2 (ff) after the own edge |
| L3 a cut reference pulse passed the window | edge latch makes one clean T/2 pulse per edge | selgen bench with a 50 ps reference pulse; the 50 to 800 ps sweep through selgen, mux and line is not built yet | missed at every corner (cut_ok = 0): at tt the cut pulse is held 300.5 ps against the bench's 300 ps bound, at ss the 50 ps pulse does not pass at all; listed as selgen_checks |
| L4 the logic's only clock is the ring | asynchronous reset into park, release synchronised to clk_div; flow timed at 5 ns | logic bench (Icarus reset test with clk_div held still): row logic_reset; flow rows at 5 ns belong to the flow script | met: row logic_reset, reset_unknown_outputs = 0 and reset_park = 1 with clk_div held still |
| L5 no way out at the ends of the codes | calibrated bit, band hop, retry, F clamped | logic unit tests `spread_and_clamp` and `preset_clamp` (F clamped at 0 and 508, stage codes at every F); band hop, retry and the calibrated bit belong to the rest of the sequencer | logic unit tests `spread_and_clamp` and `preset_clamp` pass; band hop, retry and the calibrated bit are not built (pending logic_sequencer) |
| B1 fine bank did not fit 150 devices | binary NAND DCVs over seven tri-state units, 144 devices | line bench prints the stage's device count and the worst DNL over the carry sweep | 144 devices a stage (line bench); worst DNL -0.87 LSB at tt, -0.69 at ss; largest fine step 1.06 mean steps at tt, 1.07 at ss and 1.70 at ff (row fine_step, missed at ff, listed) |
| B2 limit cycle, bandwidth and lock rule | one fixed update edge, gear shift, lock from F's window and injection | logic unit tests `lock_after_64`, `lock_restart_on_skip`, `lock_window`, `locked_gain_dither`; loop run TIE at the locked Ki; bandwidth belongs to the model | logic unit tests pass; the tt loop settled with F within 113 to 114 at the locked gain and a TIE of 66.7 ps peak-to-peak (row det_jitter, missed, listed); bandwidth needs the model |
| B3 fastest band with the bank's fixed capacitance | fastest band at most 105 ps a stage, bank counted | stage deck inside the line bench prints the fastest-band stage delay and the bank's fixed part | missed: fastest band 188.5 ps a stage at tt (line bench, 1/(8 f_max)), 190.4 ps in the stage deck with 14.5 ps of it the bank's fixed load, against 105 ps; listed under range_high |
| B4 CI time of the transistor loop | start 8 LSB from lock with gear shift, 50 steps a cycle while settling | CI prints its wall time, its CPU time and each bench run's time; the line and loop benches print run_minutes | in CI's run of commit 57e7e3f the whole run took 2667 s of wall time and 188.7 CPU-minutes, against the 30 minutes CI aims at and the 180 CPU-minutes it may use (line 31.1, 28.9 and 44.3 min at tt, ss and ff; loop 30.0, 0.3 and 36.2 min; selgen 6.1, 5.8 and 5.8 min). The line bench overruns its 10 minutes a corner and the ff loop its 25 minutes |
| B5 phase spacing budgeted at tt and mid code | phases bench at each corner's 640 MHz code, 16 samples | row phase_spacing | not built: the phases bench is pending |

## Cases from a second review of the plan

A second reading of the plan against the specification found the six cases below; none was
simulated when it was found. Each holds for the plan as written. The table says what in the
built design answers it, the run that shows it where one exists, and what it still needs.

| case | what goes wrong in the plan | answer and rule | run and status |
|---|---|---|---|
| C1 relock after drift while parked | a ring that drifted more than about 3 % fast while parked (1.71 V to 1.80 V) leads the reference by more than the window's 250 to 450 ps close after unpark; windows are skipped, the detector's sign alternates past T/2 and reports late past 6.25 ns, and F runs to its end | rule for the sequencer: when windows are skipped after unpark, the detector is ignored; coarse and F are corrected from a frequency count of about 512 reference cycles, then park and unpark again. The relock row runs with full supply and temperature drift while parked | not built: the sequencer's relock path and the model (pending `logic_sequencer`, `mdll:spec:relock`) |
| C2 short reference gap | three missing edges are below the loss detector's four counts; empty windows hold the ring edge back to their close, 750 to 1350 ps in all, so every later window is skipped and lock is lost with no next state | rule for the sequencer: on loss of lock with reference edges present, the codes are kept, the line parks and unparks at once, and TRACK resumes. The relock row adds gaps of one to six edges | not built: as C1 |
| C3 park in the ring's high half | the plan's rule "reference high in the ring's high half" switches the mux on the edge latch's T/2 pulse, not the reference level, and can end an output pulse at 18 to 19 % of the period | the selgen built here has no high-half case: park is taken only at a window opening with the edge latch's output low (its `idle` term), whatever the reference level, so the mux switches between two low inputs | selgen bench, case k = 11 (park taken with the reference high): at tt park_ok = 1, taken 64.6 ps before the own edge (park_take_ps); at ss and ff park_ok = 0 (at ff the park at k = 11 is not taken, so the second unpark never comes): still open, listed as selgen_checks. The model's min_pulse row, with the latch pulse in the model, is not built |
| C4 window opens only 40 ps early | a ring 43 ps slow at the first injection, or 2.7 sigma of lock-time noise and offset, finds the reference already high at the opening; the window is skipped and nothing corrects the phase | project rows window_open (100 to 150 ps before the own edge) and window_close (250 to 450 ps) on the selgen bench at every corner; the noisy model must fail on any skipped window | still open, listed: the window opened 15.1 ps before the own edge at tt and 36 ps after it at ss when its path ran through a tap buffer; a window tap on the raw s3 now opens it 65.7 ps before at tt, 48.6 at ss and 90.8 at ff (selgen bench). Inside 100 to 150 ps at every corner the path must take 64 to 72 ps at tt; it takes 130 |
| C5 band hop in lock | a band step is about 900 ps at the detector, so the compensating F shift must be right within 2.8 %; no calibration measures it and no row holds a hop | rule for the sequencer: the new band's F shift is trimmed by the detector before the full switch; the model's jitter and lock checks include a hop after full drift | not built: band hop and the model (pending `logic_sequencer`, `model`) |
| C6 large fine steps at carries | DNL is bounded only from below; a carry step of 3.4 LSB sets a bang-bang limit cycle of about 16 ps at the detector | project row fine_step: every fine step of the line bench's carry sweep at most 1.5 mean steps at every corner; the same bound under mismatch belongs to the phases bench | fixed in the circuit: a one-stage sweep at tolerance 1e-4 found 6.5 LSB steps from tri-state units that switched too little (see the design failures note); with the nfet input beside the unit's output the largest step is 1.06 mean steps at tt and 1.07 at ss (line bench), but 1.70 at ff, where the carries from stage code 7 to 8 step 0.46 to 0.61 ps against a mean of 0.36 ps: still open at ff, listed; the mismatch part is listed as fine_step_mismatch |
