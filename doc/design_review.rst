Design review
=============

The plan of the MDLL was reviewed before any circuit existed and again at each revision after
the first closed loop, as the stage, the detector's clocking, selgen's timing and the CPU budget
changed. Each fault found was fixed in the plan. The table keeps each case with its severity,
the fix (or the reason for none), the test or run that covers it, and where that test stands.
Cases P1 to P4 were found in the loop runs and ring studies of the second revision, not in a review; R6
to R10 are the third revision's review, R11 to R15 the fourth's, and R16 to R18 were found in the
loop runs and studies of the fourth revision. R19 to R32 come from the Design review of the MDLL plan,
Revision 5. Of those, R26, R27 and R29 to R31 set the direction for the injection and the bands,
which is built once the specification's parts all stand.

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
       (162); both moved the right way. In CI's run of 24217e6 the tt loop started at F 315 and
       settled at 312, and the ff loop started at F 133 and settled at 143
   * - O2 injection enabled at a random divider slot
     - high
     - TRACK only through park and unpark, which presets div8
     - loop run enters TRACK through park and unpark; entries at other slot offsets belong to
       the logic bench around the model
     - the tt loop parks from reset, unparks, and injects from its first window; the logic
       bench's cold starts with the reference at 1/8, 3/8, 5/8 and 7/8 of its period all lock
       at tt, ss and ff and inject from the first window after the unpark (the count's codes
       enter TRACK 24 LSB on the fast side, as the unpark's delay at ss, 84.9 ps, leaves a late
       edge only 20 ps of the 105.0 ps lead) (``bash benches/logic.sh`` and ``lpmodel events`` on the model parameters of CI's run of 55afccf, development runs of 6bff903)
   * - O3 dead common-mode state at power-up
     - high
     - reset forces park; the parked line is driven by the reference pair
     - line bench start cases from 0 V; loop run from 0 V with a supply ramp
     - the line bench starts from 0 V at tt, ss and ff (startup_ok = 1) and the free start stays dead (dead_start = 1), so the reference-driven start is needed; the loop runs start from 0 V with a supply ramp (CI's run of 24217e6). With the first cross pair (1.2/0.6) and the output inverter at p 13 the ring fell to all nodes high at band 15 at ff in a study ring; the cross pair is 2.4/1.2 now (P1)
   * - O4 single-ended reference into the mux
     - medium
     - selgen's edge latch gives the matched pair refp/refn
     - selgen bench prints the rising and falling pair skew; the loop run prints the pair in lock
     - open (ref_pair_skew): -2.22 and 4.46 ps at tt, -16.4 and 16.3 ps at ss, 6.53 and -2.87 ps at ff (selgen bench, rising and falling pair, CI's run of 661e245), against 2 ps; in lock 2.2 and -4.1 ps at tt, 12.0 and -16.2 ps at ss, -6.58 and 2.82 ps at ff (loop bench)
   * - O5 step agreement measured the model's calibration
     - medium
     - the step is F_start - F_lock of the transistor run, repeated from the model's own lock
     - row model_agreement
     - row model_agreement reads 7.4, 41.0 and 41.5 % at tt, ss and ff (CI's run of 5943fb2);
       the comparison moves to the whole step response (R24)
   * - L1 window opened T/4 early
     - high
     - window opens 100 to 150 ps before the own edge
     - row window_open on the selgen bench at every corner; the loop run prints the window in
       lock; the 20 ps reference sweep belongs to the model
     - met at every corner: the window opens 121.6, 106.3 and 141.7 ps before the own edge at tt, ss and ff (selgen bench in the analog core's ring, CI's run of 661e245), and 121.4, 105.6 and 142.6 ps in the loop's lock (loop bench); the chain bench it replaced read 116.4 and 124.1 ps at tt and ff against the loop's 69.8 and 146.9 ps (P2)
   * - L2 a stopped reference stalled the ring or never parked
     - high
     - self-timed window close; park at a window opening; div8 keeps its state
     - div8 bench stops the clock 1 us high and low; row window_timeout on the selgen bench;
       longer stops belong to the model and the logic bench (stops high and low at eight
       phases, a truncated stop, 1 us and 1 ms)
     - the model's stops at eight phases, high and low, truncated and 1 ms park, hold F and
       relock at every corner (events; relock of these cases 0.39 to 1.2 us at tt); 
       met: a window with no reference edge closes 460.8, 620.3 and 353.8 ps after the own edge at tt, ss and ff (selgen bench, CI's run of 661e245); the div8 bench was not rerun for this revision (div8 is unchanged)
   * - L3 a cut reference pulse passed the window
     - medium
     - the edge latch makes one clean pulse per edge
     - selgen bench case with a 50 ps reference pulse (cut_ok)
     - cut250_ok = 1, 1 and 1 at tt, ss and ff for a reference cut to 250 ps at the source; cut_ok = 0, 0 and 1 for a 70 ps cut, which at tt and ss does not get through the kit buffer and the reference buffer, so there is nothing to check (listed as selgen_checks; CI's run of 661e245)
   * - L4 the logic's only clock is the ring
     - high
     - asynchronous reset into park, release synchronised to clk_div; flow timed at 5 ns
     - row logic_reset (Icarus, clk_div held still); flow rows
     - partial: logic_reset is met (no unknown output, park asserted with clk_div still); the
       register block is built (rtl/registers.sv) and the flow is not built yet
   * - L5 no way out at the ends of the codes
     - medium
     - calibrated bit, band hop, retry, F clamped
     - logic unit tests ``spread_and_clamp`` and ``preset_clamp``; the rest in the logic bench
     - clamp tests pass; logic bench cases calibration_fails_retry (a new search 2^16
       clk_div cycles after the flag), calibration_fails_host_rearm, clamp_low, clamp_high and
       band_hop_under_drift pass at tt and ss; at ff the clamps and the hop need a period in a
       gap between bands (listed under logic_bench) (``bash benches/logic.sh`` and ``lpmodel events`` on the model parameters of CI's run of 55afccf, development runs of 6bff903)
   * - B1 fine bank did not fit 150 devices
     - high
     - binary DCVs over seven tri-state units
     - line bench prints the stage's device count and the carry sweep
     - 140 devices a stage; the largest carry step is 2.01, 2.88 and 1.41 mean steps at tt, ss and ff, worst DNL -0.80, -0.17 and -4.06 LSB (line bench, CI's run of 24217e6): row fine_step missed at tt and ss, listed
   * - B2 limit cycle, bandwidth and lock rule
     - medium
     - one fixed update edge, gear shift, lock from F's window and injection
     - logic unit tests; loop run TIE at the locked Ki; bandwidth belongs to the model
     - partial: the logic unit tests pass (locked Ki decodes to 1/16, 1/8, 1/4; 3 and unknown
       to 1/16); the loop runs use kisel 2 (1/4 LSB) and the logic bench's cases kisel 1 (1/8);
       the model's bandwidth row is met (model bench)
   * - B3 fastest band carries the bank's fixed capacitance
     - high
     - latch-type cell, lvt nfets, leaner bank (revision 2)
     - row range_high on the line bench at every corner
     - the fastest band runs 142.9, 194.1 and 107.5 ps a stage at tt, ss and ff (line bench): 874.5 MHz at tt, 644.0 MHz at ss, so range_high misses at ss only, after three recorded attempts (listed)
   * - B4 CI time of the transistor loop
     - medium
     - start 8 LSB from lock, gear shift, 50 steps a cycle while settling
     - CI prints its wall and CPU time and each bench run's time
     - CI's run of 661e245: 2679 s of wall time and 12078 s (201.3 CPU-minutes) of CPU time; loop 34.0, 38.0 and 40.0 CPU-minutes at tt, ss and ff against 25, line 14.0, 13.3 and 35.1 CPU-minutes (10 each budgeted), selgen 5.0, 4.5 and 5.2 min of run time. The loop runs (34.0, 38.0 and 40.0 CPU-minutes at tt, ss and ff by their own count, against 25) and the line runs (14.0, 13.3 and 35.1, against 10) are over their budgets, 21.3 CPU-minutes over in all.
   * - B5 phase spacing budgeted at tt and mid code
     - medium
     - phases bench at each corner's 640 MHz code, 16 samples
     - row phase_spacing
     - not built: the phases bench is pending
   * - C1 relock after drift while parked
     - high
     - skipped windows after unpark: ignore the detector, recount coarse and F over about 512
       reference cycles, park and unpark again
     - row relock with supply and temperature drift while parked; logic bench
       drift_while_parked
     - relock 15.7 and 15.5 us at tt and ss (worst case: supply drift while parked, which
       recounts in the next band), 15.8 us at ff over the cases that relock; at ff -50 mV with
       +20 K needs a period in a band gap and does not relock (listed under relock) (``bash benches/logic.sh`` and ``lpmodel events`` on the model parameters of CI's run of 55afccf, development runs of 6bff903)
   * - C2 short reference gap
     - high
     - loss of lock with reference edges present keeps the codes, parks, unparks and resumes
       TRACK
     - row relock with gaps of one to six edges; logic bench gap_3_edges, gap_4_edges and
       loss_of_lock
     - gaps of one to three edges keep the lock, four to six set ref_lost and relock, four
       one-edge gaps in 16 lose lock with the reference counting, park and relock, at every
       corner (``bash benches/logic.sh`` and ``lpmodel events`` on the model parameters of CI's run of 55afccf, development runs of 6bff903)
   * - C3 park in the ring's high half
     - medium
     - park only at a window opening with the edge latch idle
     - selgen bench case with the reference high at park (park_ok); row min_pulse in the model
     - park_ok = 1, 1 and 1 at tt, ss and ff (selgen bench, CI's run of 661e245); min_pulse in the model is 42.1 and 42.7 % at tt and ss, 38.9 % at ff (a -141 ps reference step taken by the 141.7 ps lead; listed)
   * - C4 window opens only 40 ps early
     - high
     - rows window_open (100 to 150 ps) and window_close
     - selgen bench at every corner; the noisy model fails on any skipped window
     - as L1
   * - C5 band hop in lock
     - medium
     - the new band's F shift trimmed by the detector before the full switch
     - the model's jitter and lock checks with a hop after full drift (logic bench
       band_hop_under_drift)
     - as R3
   * - C6 large fine steps at carries
     - medium
     - project row fine_step: every step of the carry sweep at most 1.5 mean steps
     - line bench carry sweep at every corner; under mismatch in the phases bench
     - as B1
   * - R1 a clamped F after loss of lock loops forever
     - high
     - a clamp in TRACK or LOCKED moves one band toward it with a fresh step, or recounts
     - logic bench and model cases with frozen F near each end and drift while parked
     - clamp_low and clamp_high move a band and relock at tt and ss; at ff no band covers
       the drift (band gaps); listed under logic_bench (``bash benches/logic.sh`` and ``lpmodel events`` on the model parameters of CI's run of 55afccf, development runs of 6bff903)
   * - R2 close and unpark bounds equal the corner spread
     - high
     - close and unpark when the injected edge reaches s2; a gate timeout of 250 to 650 ps
       for a window with no reference edge
     - rows window_close and window_timeout on the selgen bench at every corner
     - met on the selgen bench: the window closes 318.0, 380.6 and 279.6 ps after the own edge and times out at 460.8, 620.3 and 353.8 ps at tt, ss and ff (CI's run of 661e245); in lock it closes 319.2, 368.0 and 279.4 ps after (loop bench). The close's pull-down is armed by armqb now (P3)
   * - R3 a one-in-eight band-hop trial multiplies the error by seven
     - high
     - trials of 1, 2, 4 and 8 cycles in eight, F held during trials
     - the model's hop after full temperature drift
     - at tt and ss the hop to the next band keeps every window injected, the flag up and e
       within 25 ps of its mean (the first shift is the step the calibration counts between the
       found band and its neighbour); at ff bands 13 and 14 leave a gap, the trial skips a
       window and is given up; listed under logic_bench
       (``bash benches/logic.sh`` and ``lpmodel events`` on the model parameters of CI's run of 55afccf, development runs of 6bff903)
   * - R4 mean e within 10 ps left no room for the plan's offsets
     - medium
     - lock judged on movement and balance; mean e printed as the static offset, its cost in
       det_jitter
     - row lock at every corner, mean e printed
     - row lock met at tt, ss and ff: mean e 5.24, 12.5 and 0.35 ps with every \|e - mean e\| within 2.21, 1.65 and 2.34 ps, 50, 60 and 50 % early decisions, F travelled 16, 32 and 19 LSB (CI's run of 661e245)
   * - R5 the CPU budget did not hold
     - medium
     - 180 CPU-minutes, split by bench; lane samplers left out where they can't move a figure
     - CI prints its CPU time and each bench its own
     - as B4
   * - P1 the ring's two sides drifted apart (found in the tt loop run)
     - high
     - output inverter sized for equal rising and falling edges (p 13 against n 4.2 lvt), cross
       pair 2.4/1.2, n keepers of weights 4 and 8 trimmed to 0.85 and 1.6 um
     - study rings of the line at tt, ss and ff (skew between the sides, bands 0, 7, 11 and 15);
       the loop bench's TIE
     - free-ring skew -9 to +39 ps at tt, +12 to -145 ps at ss, -6 to +115 ps at ff from band 0
       to band 15 (118 ps at tt band 7 before); TIE 13.4 ps at tt (54.2 before) and 32.8 ps at
       ff (CI's run of 24217e6)
   * - P2 div8's state 7 armed the window after the window tap's edge (found in the ss loop run)
     - high
     - the window is armed as soon as topen falls (fresh = nand(topen, topend2)) instead of
       three long inverters after it; topen's inverter falls early on the window tap's slow rise
     - row window_arming on the selgen bench, now the analog core's own ring with div8 clocked
       by t1, at every corner; the loop run's window in lock
     - fixed: the select gate is armed 279.4, 146.6 and 324.3 ps before the window tap's
       edge at tt, ss and ff (35.6, 19.0 and 43.7 % of s3b's low time); the ss loop injects every
       window from its first (CI's run of 661e245). Before, armqb fell 61 ps after the tap's
       edge at tt (the window led by 69 ps) and never at ss (ring study of the old selgen)
   * - P3 the close waited for the arm's end (found in a ring study at ss)
     - medium
     - the close's pull-down is armed by armqb, one gate after the reference edge, not by armb
     - row window_close on the selgen bench at every corner
     - fixed: 380.6 ps at ss (458 ps in the ring study before; CI's run of 661e245)
   * - P4 the injected edge outruns an own edge at the mux (found in the ff loop run)
     - medium
     - not fixed: the mux's two pass paths or the detector's zero, with the stage revision
     - row det_jitter; the loop's TIE by phase
     - open: in the cycle of an injection the edge from refp reaches s1 about 28 ps sooner than
       an own edge arriving at the same instant, so the free ring sits 4.5 ps a cycle slow in
       lock at ff and det_jitter reads 34.1 ps there (17.2 and 17.4 ps at tt and ss; CI's run of
       661e245)
   * - R6 the ss budget of the levers did not close
     - high
     - the detector's and selgen's input copies come off the ring nodes whole; the keepers hang on
       a keeper driver; input and output inverters, cross pair and bank sized in one ring study
     - line bench's fastest band at ss; the stage_loads study's load split (benches/study.toml,
       make stage-loads); stage_fast on the drawn stage (not drawn yet)
     - the fastest band runs 161.4 ps a stage at ss, under the 172 ps bound and 1.4 ps over the
       160 aimed (stage_loads at ss, commit bfc7013; 192.0 ps on fed6328). Shares of it: keepers
       and driver 17.1 ps (34.3 before), fine bank 12.7 (12.5), window taps 10.1 (13.1), input
       copies 0 (11.3), tap buffers 4.0 (5.0). The NOR DCVs cost 2.7 ps of it
   * - R7 four additive segments mirror their strength steps
     - high
     - band weights kept binary in strength; the fine range grown toward the top band was tried
       (three attempts in notes/failures.md)
     - line bench's band steps and band_overlap at every corner
     - open: at ff the top steps are 12 to 20 % against a fine range of 10 to 11 %, gaps of 2.1,
       5.2 and 7.5 % between bands 12 to 15 (ring study of bfc7013); band_overlap stays pending
   * - R8 the window's opening path has no room for another gate
     - high
     - the window tap stays one full-size gate on the raw s3b; a fault patch hangs it behind
       s3b's tap buffer and the selgen bench must miss window_open
     - window_open on the selgen bench at every corner; fault window_tap_buffered
     - met: 120.9, 108.3 and 140.0 ps at tt, ss and ff (selgen bench, CI's run of d995ee2); the
       fault is caught
   * - R9 moving the detector's input shifts its zero
     - medium
     - data from the tap buffer t4b, clock from a tap buffer of its own on refp with the same load,
       both rising; selgen's close and timeout from the window taps on s1 and s4b, which every
       ring node carries already
     - bbpd bench's zero at every corner against the loop run's mean e
     - the detector's zero sits 7.6, 13.6 and 4.3 ps from the mux's at tt, ss and ff (bbpd bench,
       bfc7013); mean e in lock 5.5, 10.7 and -3.4 ps (loop runs of 1695af2, `signoff sim signoff/mdll.toml loop --corner C`)
   * - R10 a start on the slow side can fall outside the window
     - high
     - the loop run starts 16 LSB below the search's code at every corner (the fast side)
     - the loop run prints e at the first window, the skip count and the travel
     - e at the first window -34.75, 82.20 and -77.89 ps at tt, ss and ff, 0, 0 and 0 windows
       skipped, F travelled 33, 16 and 44 LSB (CI's run of d995ee2). At ss the first window
       after a park comes late, so its e reads high
   * - R11 the transistor run's step was counted from the behavioural balance
     - high
     - the step is F_start less the transistor run's own mean F over its flagged windows; the model
       takes that measured step from its own lock; a step under 4 LSB or on the slow side fails
       the bench; the fitted curve has every LSB within +-8 of the 640 MHz code
     - loop bench (model_agreement): both balances, the step and both responses at every corner
     - see the datasheet's loop section: the settle run's balance and the transistor run's are
       printed side by side with the step at every corner
   * - R12 a reference-to-output jitter transfer measures the injection, not the integral loop
     - high
     - loop_bandwidth is the -3 dB point of F's correction against tones on the ring's free
       period, at the locked Ki with device noise; the zero-order hold's point is printed beside
       it (zoh_bw_mhz)
     - row loop_bandwidth at every corner; model test of a loop with a known integral bandwidth
       (tests/model, ``make model-test``), which doubles with t_f; fault fine_unit_wide on
       the row's tt copy loop_bandwidth_tt, so the fault runs the model bench at one corner
     - 3.82, 2.10 and 3.69 MHz at tt, ss and ff, the zero-order hold's 35.4 MHz beside it (CI's
       run of 5943fb2; 2.51, 1.95 and 3.56 MHz in CI's run of 42cae22: at tt the figure follows
       the curve's local steps near the balance, notes/failures.md); with fine_unit_wide
       planted the tt bench reads 4.70 MHz (the same CI run's fault phase)
   * - R13 CI's CPU budget did not close
     - high
     - the loop in two runs; the park cut to the sequencer's fewest parked clk_div cycles (reset
       synchroniser, one parked edge that loads the presets, one at which the band registered
       beside F's enables reaches the line, one that unparks), the first three passed on a
       reference at four times its rate while the ring stands parked; the loop bench measures
       only its own runs' parameters; the line's operating points without the failing Newton
       pass; the model fault on the model bench at one corner (loop_bandwidth_tt); a bench's
       independent decks side by side (up to three ngspice runs), the transistor run beside
       the settle run from the model's balance
     - ``.ci/run`` prints wall and CPU time, every bench its own CPU minutes
     - open (ci_cpu): see signoff/pending and notes/failures.md
   * - R14 the pull row contradicted the detector's budget, and the pull read low
     - high
     - one bound, abs(mean e + d_inj) at most 5 ps, and the injection pull from the cycles at
       least two after an injection (lpmeasure pull)
     - the transistor run prints mean e, d_inj and the pull at every corner; project row
       injection_pull
     - open: the pull misses at every corner; its circuit mend belongs to the stage revision
   * - R15 det_jitter was read in TRACK at Ki = 1
     - medium
     - the transistor run's lock count register set to 8, so the flag rises within its first
       windows, then ten windows at the locked Ki; TIE, pull and power over flagged windows only
     - the transistor run prints the flag's window and the Ki of every window it reads
     - det_jitter is read over the ten windows past the flag at Ki = 1/8 at every corner
   * - R16 the window's load step: s4b comes early in every window cycle
     - high
     - open: a complementary dummy pass on s4 and s4b (on while the window is open, into a copy
       of the mux node) would hold their load; it adds an off pass's junctions to a ring node,
       so to keep the stages equal every ring node carries one, about 2 to 2.6 ps a stage at ss
       by the wire study's 0.65 ps per fF on the output (datasheet, the stage's wire at ss)
     - cycle-by-cycle read of the transistor run's waveforms: s4b's edge, its tap path to ph7
       and s1 in the window cycle against the free cycles (notes/failures.md, stage revision 4)
     - open: s4b comes 9.2, 8.8 and 8.4 ps early and ph7's tap path is 4.3, 5.2 and 1.8 ps
       faster in the window cycle at tt, ss and ff (CI's run of ad02ff6); ph7's interval from
       ph6 reads 184.4, 183.6 and 186.7 ps there against about 197 ps; at tt mean e + d_inj is
       +0.1 ps while the pull reads +7.1 ps. With the dummy passes (study branch rev4-muxdum,
       development run at tt only) both steps go, ph7's TIE reads 8.09 ps among 7.66 to 8.96,
       det_jitter 8.96 ps, and the pull -7.42 ps; the selgen bench's typed codes must follow
       the slower ring before it is merged
   * - R17 the injected pair does not cross as the ring's own pair does
     - high
     - open: the ring's side skew (s4b rising against s4 falling) is +17.1, +33.7 and -38.3 ps at
       tt, ss and ff, the reference pair's -8.5, -19.9 and +0.7 ps; an aligned reference pair
       (ref_pair_skew) serves only with an aligned ring, so the ring's side skew and the pair
       are taken up together
     - the reference pair study (``signoff sim benches/study.toml skew --corner C``) and the
       ring's side skew against its cross pair and keepers (stage study)
     - open: the reference path's excess at s1 is 0.35 to 0.57 of the pair mismatch, with its
       sign, at every corner (notes/failures.md); three reference pair attempts leave the
       rising skew at ss 10 to 14 ps from tt and ff
   * - R18 the drawing's room at ss
     - high
     - the wire study puts the planned wiring (6 fF on each output with the abutment, 1.5 fF on
       the mux node, 1 fF on y) in place of the schematic's estimates
     - stage wire study at ss (``make stage-wires``)
     - 164.0 ps a stage at ss against stage_fast's 168.9 with the planned wiring in place of the
       estimates, 170.9 ps on top of them (datasheet, the stage's wire at ss); the extracted
       stage will say which holds
   * - R19 a failed calibration's retry drops a working lock
     - high
     - the periodic retry of a failed calibration runs only while not locked (today it also
       runs in LOCKED and restarts the search every 2^16 clk_div cycles without lock_lost)
     - a logic bench case that locks after a failed calibration and stays locked
     - open until the logic repairs are built; no case yet (calibration_fails_retry and
       calibration_fails_host_rearm never lock, so they cannot show it)
   * - R20 a reference lost during PARK is never flagged
     - high
     - the reference monitor's loss counts in PARK too, sets ref_lost and, before calibration,
       restarts the search
     - a logic bench case stopping the reference in PARK, before and after calibration
     - open until the logic repairs are built; no case yet (every stop case starts from lock)
   * - R21 a loss during the neighbour band's count loses the calibrated codes
     - medium
     - the count's trial codes never replace the frozen codes
     - a logic bench case with the reference lost during the band-step count
     - open until the logic repairs are built; no case yet
   * - R22 a re-arm leaves the recount's divider busy
     - medium
     - a re-arm clears the divider's state
     - a logic bench case with a host re-arm during a recount's division
     - open until the logic repairs are built; no case yet
   * - R23 the band hop's trim reads a stale decision, and the logic misses its clock at ss
     - high
     - the trim uses the decision of the cycle that ran the trial codes; the reference
       monitor's count difference is registered before the search's compare (52 logic levels,
       about 19 ns at the slow corner before sizing, against 5 ns); the flow reads the logic
       with slang
     - the band-hop case in the logic bench; the flow's setup row
     - open until the logic repairs are built. The band-hop case exists today
       (band_hop_under_drift): it passes at tt and ss and fails at ff on a band gap (CI's run of
       5943fb2), with the stale decision still in the logic. The flow is not built
       (flow_setup)
   * - R24 model agreement compared one window, the unpark's
     - high
     - the RMS difference of e over the windows from the step to the first crossing, over the
       RMS of the transistor run's e deviation from its mean in those windows, with the crossing
       window beside it
     - row model_agreement at every corner
     - built: lpmeasure stepagree with its tests. CI's run of 8b73357 reads 13.9, 37.4 and
       19.6 % at tt, ss and ff (RMS difference 2.17, 9.11 and 3.65 ps over 15.60, 24.36 and
       18.69 ps; first crossings equal at 15, 23 and 11 windows), so ss stays open
   * - R25 CI's budget was read on a loaded machine, and would not fit two cores
     - high
     - the lean benches (architecture and budgets, section 6, Lean benches), parallelism from
       nproc, faults on rows that run at tt alone, the transistor run's warm start
     - ``.ci/run``'s printed CPU and wall time on a clean clone with nothing else running
     - partly met: parallelism from nproc, the selgen faults on tt rows and the warm start are
       built. CI's run of 8b73357 on a clean clone took 2866 s and 234.0 CPU-minutes (ci_cpu
       stays open)
   * - R26 the detector's zero sits far from the injection's, and path matching cannot hold it
     - high
     - the pull measured by withheld injections and nulled by a slow trim of the detector's
       replica; the reference pair through a stage copy; a mux whose ring input is a gate
     - rows injection_pull and det_jitter at every corner; the model's noiseless pull
       converging within 2 ps
     - open until the revision of the injection and the bands is built (it follows once the
       specification's parts all stand)
   * - R27 the coarse weights are not what the cell says, and the fine range cannot follow them
     - high
     - weights for equal percent steps, fine units on y, two 32 LSB units for the 64, defined
       levels on off units
     - rows band_overlap and fine_step at every corner; relock and logic_bench at ff
     - open until the revision of the injection and the bands is built
   * - R28 a lock count of 4 rises on the ramp
     - high
     - the transistor run's lock count is 8 (6 or more rules out a 1 LSB ramp)
     - the transistor run prints the flag's window and e's crossing before it
     - built: lock count 8. In CI's run of 8b73357 e first crosses its locked mean at window 15,
       23 and 11 and the flag rises at window 19, 29 and 14 at tt, ss and ff
   * - R29 the transistor run has no source for a calibrated trim
     - high
     - the run measures the pull over its first TRACK windows and writes the trim through the
       host port before any row is read
     - row injection_pull at every corner in the transistor run; the model's noiseless
       convergence
     - open until the revision of the injection and the bands is built
   * - R30 with the pull at zero, an unpark at ss falls outside the window
     - high
     - every unpark from frozen or stored codes starts F 20 LSB on the fast side; withheld
       windows are exempt from the skip rules
     - relock and min_pulse from calibrated codes in the model; the warm start's logic bench
       case
     - open until the revision of the injection and the bands is built
   * - R31 the DJ budget had no term for the injection's own step
     - high
     - the budget splits 25 ps as limit cycle 8, pull 5 (2 once calibrated), the injection's
       step 5, load step 3 and supply 4; a project row holds that step within 5 ps at every
       corner
     - the new project row, from the loop bench's core run
     - open until the revision of the injection and the bands is built
   * - R32 the lean table was about 100 CPU-minutes short
     - high
     - the code by a two-run secant on the unloaded ring, the fine step under mismatch on 4
       samples at tt on the unloaded deck, faults 16, line ff 14, model 15 CPU-minutes: about
       175 with the build, and the sum is the bar
     - ``.ci/run``'s printed CPU time on a clean clone with nothing else running
     - partly met: the phases bench takes 8.9, 6.2 and 7.7 CPU-minutes for 16 samples a corner
       and 4.7 for the fine step at tt, the line's ff 21.2 and the model 16.0 to 20.1 in CI's
       run of 8b73357, 234.0 in all (ci_cpu stays open)
