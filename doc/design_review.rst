Design review
=============

The plan of the MDLL was reviewed twice: once before any circuit existed, and again after the
first closed loop, when the stage, the detector's clocking, selgen's timing and the CPU budget
changed. Each fault found was fixed in the plan. The table keeps each case with its severity,
the fix (or the reason for none), the test or run that covers it, and where that test stands.

Severity is *high* where the case stops the loop or misses a row of the specification, and
*medium* where it costs margin or a figure. "Loop run" is the ``loop`` bench of
``signoff/mdll.toml`` (every analog block as transistors, the logic in d_cosim), "line bench"
its ``line`` bench, and the block benches are the decks in ``benches/``. Figures are from
schematics with estimated wire loads; each names the run that printed it.

.. list-table::
   :header-rows: 1
   :widths: 14 7 24 24 31

   * - case
     - severity
     - fix
     - test or run
     - result now
   * - O1 integral update had the wrong sign
     - high
     - early: F += Ki, late: F -= Ki
     - logic unit test ``update_sign``; loop run started off its lock code on both sides;
       line bench: frequency falls with code across every carry
     - ``update_sign`` passes. In CI's run of 57e7e3f the tt loop started at F 107, 6 LSB
       below where it settled (113), and the ff loop at F 174, 12 LSB above where it settled
       (162); both moved the right way
   * - O2 injection enabled at a random divider slot
     - high
     - TRACK only through park and unpark, which presets div8
     - loop run enters TRACK through park and unpark; entries at other slot offsets belong to
       the logic bench around the model
     - the tt loop parks from reset, unparks, and injects from its first window; other slot
       offsets not run (model pending)
   * - O3 dead common-mode state at power-up
     - high
     - reset forces park; the parked line is driven by the reference pair
     - line bench start cases from 0 V; loop run from 0 V with a supply ramp
     - RESULT_O3
   * - O4 single-ended reference into the mux
     - medium
     - selgen's edge latch gives the matched pair refp/refn
     - selgen bench prints the rising and falling pair skew; the loop run prints the pair in lock
     - RESULT_O4
   * - O5 step agreement measured the model's calibration
     - medium
     - the step is F_start - F_lock of the transistor run, repeated from the model's own lock
     - row model_agreement
     - not built: the model is pending
   * - L1 window opened T/4 early
     - high
     - window opens 100 to 150 ps before the own edge
     - row window_open on the selgen bench at every corner; the loop run prints the window in
       lock; the 20 ps reference sweep belongs to the model
     - RESULT_L1
   * - L2 a stopped reference stalled the ring or never parked
     - high
     - self-timed window close; park at a window opening; div8 keeps its state
     - div8 bench stops the clock 1 us high and low; row window_timeout on the selgen bench;
       longer stops belong to the model and the logic bench
     - RESULT_L2
   * - L3 a cut reference pulse passed the window
     - medium
     - the edge latch makes one clean pulse per edge
     - selgen bench case with a 50 ps reference pulse (cut_ok)
     - RESULT_L3
   * - L4 the logic's only clock is the ring
     - high
     - asynchronous reset into park, release synchronised to clk_div; flow timed at 5 ns
     - row logic_reset (Icarus, clk_div held still); flow rows
     - partial: logic_reset is met (no unknown output, park asserted with clk_div still); the
       register block and the flow are not built yet
   * - L5 no way out at the ends of the codes
     - medium
     - calibrated bit, band hop, retry, F clamped
     - logic unit tests ``spread_and_clamp`` and ``preset_clamp``; the rest in the logic bench
     - clamp tests pass; band hop, retry and the calibrated bit not built (logic_sequencer)
   * - B1 fine bank did not fit 150 devices
     - high
     - binary DCVs over seven tri-state units
     - line bench prints the stage's device count and the carry sweep
     - RESULT_B1
   * - B2 limit cycle, bandwidth and lock rule
     - medium
     - one fixed update edge, gear shift, lock from F's window and injection
     - logic unit tests; loop run TIE at the locked Ki; bandwidth belongs to the model
     - partial: the logic unit tests pass and the loop runs use kisel 2 (1/4 LSB); kisel 0 and
       1 are not yet exercised in a loop run, and the bandwidth needs the model
   * - B3 fastest band carries the bank's fixed capacitance
     - high
     - latch-type cell, lvt nfets, leaner bank (revision 2)
     - row range_high on the line bench at every corner
     - RESULT_B3
   * - B4 CI time of the transistor loop
     - medium
     - start 8 LSB from lock, gear shift, 50 steps a cycle while settling
     - CI prints its wall and CPU time and each bench run's time
     - RESULT_B4
   * - B5 phase spacing budgeted at tt and mid code
     - medium
     - phases bench at each corner's 640 MHz code, 16 samples
     - row phase_spacing
     - not built: the phases bench is pending
   * - C1 relock after drift while parked
     - high
     - skipped windows after unpark: ignore the detector, recount coarse and F over about 512
       reference cycles, park and unpark again
     - row relock with supply and temperature drift while parked
     - not built (logic_sequencer, model)
   * - C2 short reference gap
     - high
     - loss of lock with reference edges present keeps the codes, parks, unparks and resumes
       TRACK
     - row relock with gaps of one to six edges
     - not built (logic_sequencer, model)
   * - C3 park in the ring's high half
     - medium
     - park only at a window opening with the edge latch idle
     - selgen bench case with the reference high at park (park_ok); row min_pulse in the model
     - RESULT_C3
   * - C4 window opens only 40 ps early
     - high
     - rows window_open (100 to 150 ps) and window_close
     - selgen bench at every corner; the noisy model fails on any skipped window
     - as L1
   * - C5 band hop in lock
     - medium
     - the new band's F shift trimmed by the detector before the full switch
     - the model's jitter and lock checks with a hop after full drift
     - not built (logic_sequencer, model)
   * - C6 large fine steps at carries
     - medium
     - project row fine_step: every step of the carry sweep at most 1.5 mean steps
     - line bench carry sweep at every corner; under mismatch in the phases bench
     - RESULT_C6
   * - R1 a clamped F after loss of lock loops forever
     - high
     - a clamp in TRACK or LOCKED moves one band toward it with a fresh step, or recounts
     - logic bench and model cases with frozen F near each end and drift while parked
     - not built (logic_sequencer, model)
   * - R2 close and unpark bounds equal the corner spread
     - high
     - close and unpark when the injected edge reaches s2; a gate timeout of 250 to 650 ps
       for a window with no reference edge
     - rows window_close and window_timeout on the selgen bench at every corner
     - RESULT_R2
   * - R3 a one-in-eight band-hop trial multiplies the error by seven
     - high
     - trials of 1, 2, 4 and 8 cycles in eight, F held during trials
     - the model's hop after full temperature drift
     - not built (logic_sequencer, model)
   * - R4 mean e within 10 ps left no room for the plan's offsets
     - medium
     - lock judged on movement and balance; mean e printed as the static offset, its cost in
       det_jitter
     - row lock at every corner, mean e printed
     - RESULT_R4
   * - R5 the CPU budget did not hold
     - medium
     - 180 CPU-minutes, split by bench; lane samplers left out where they can't move a figure
     - CI prints its CPU time and each bench its own
     - as B4
