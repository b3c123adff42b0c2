# lanephase MDLL for SKY130: datasheet (revision 2, schematic)

Multiplying delay-locked loop: 80 MHz reference in, eight phases of 640 MHz out, 195.3 ps apart,
for the four lanes of a SerDes receive macro. Supply 1.8 V +-5 %, -40 to 125 C.

Every figure below names its source and the run that made it. "Schematic" means the
hand-written transistor netlists of `spice/` with junction areas and estimated wire loads.
No block is drawn yet, so there are no extracted figures, and the event-driven loop model is
not built yet, so there are no model figures. Corners: tt (tt, 1.80 V, 25 C), ss (ss, 1.71 V,
125 C, res and cap high), ff (ff, 1.89 V, -40 C, low).

## Rows of the specification

From the benches named, on the schematic, in CI's run of commit d52bbd1 (`bash .ci/run` on a
clean clone, which runs `make test` and so `signoff run signoff/mdll.toml`, 2026-12-22).

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| range_low | at most 540 MHz | 372.6 MHz | 302.3 MHz | 437.9 MHz | line |
| range_high | at least 740 MHz | 874.5 MHz | 644.0 MHz, missed | 1163 MHz | line |
| band_overlap | at least 3 % | 0.13 %, missed | -0.20 % (a gap), missed | -0.14 % (a gap), missed | line |
| fine_step (project row) | at most 1.5 mean steps | 2.54, missed | 2.52, missed | 1.37 | line |
| lock_tt | 1 at tt | 0, missed (F came back 4 of its 8 LSB) | | | loop |
| lock | 1 | 0, missed | 0, missed (no balance: F ran from 40 to 111, every decision early) | 0, missed (75 % early decisions) | loop |
| det_jitter | at most 25 ps | 54.2 ps, missed | 239.0 ps, missed | 27.7 ps, missed | loop |
| power | at most 12 mW at tt | 8.23 mW | | | loop |
| window_open (project row) | 100 to 150 ps | 130.4 ps | 105.1 ps | 145.7 ps | selgen |
| window_close (project row) | 250 to 450 ps | 330.0 ps | 405.8 ps | 280.9 ps | selgen |
| window_timeout (project row) | 250 to 650 ps | 470.1 ps | 621.0 ps | 367.0 ps | selgen |
| logic_reset | 0 unknown outputs | 0 | | | logic (Icarus) |
| phase_spacing, rand_jitter, relock, min_pulse, loop_bandwidth, model_agreement, logic_bench, flow rows | | not built yet | | | |

The deterministic jitter of the loop run is a noiseless transient's time-interval error; it is
not random jitter. The loop runs at about 100 time steps an output cycle from unpark to its end
(at least 90, checked), not the 200 the plan asks over the locked window.

## Block figures

From the same CI run unless the line says otherwise.

| block | figure | tt | ss | ff | bench |
|---|---|---|---|---|---|
| dstage | transistors | 140 | | | line |
| dstage | fastest / slowest band, stage delay 1/(8 f) | 142.9 / 335.5 ps | 194.1 / 413.5 ps | 107.5 / 285.5 ps | line |
| dstage | fine step t_f per stage LSB | 0.113 ps | 0.140 ps | 0.095 ps | line |
| dstage | worst DNL of the carry sweep | -0.58 LSB | -0.25 LSB | -3.93 LSB | line |
| dstage | one 64-LSB binary unit, NAND form / NOR form of the same devices (added delay, band 0) | +6.0 / -0.3 ps (the NOR form also adds 12.3 ps of fixed load) | | | ring study of the stage's sizing, not a committed bench |
| line | free start from 0 V / reference-driven start | dead / runs | dead / runs | dead / runs | line |
| line | CPU time of the bench | 10.1 min | 10.3 min | 26.6 min | line |
| selgen | opening path from s3b / close path from selgen's s2 | 68.3 / 31.0 ps | 91.5 / 63.6 ps | 45.4 / 21.0 ps | selgen |
| selgen | refp/refn skew at the mux, rising / falling pair | -1.6 / +2.4 ps | -15.6 / +15.2 ps | +7.4 / -3.2 ps | selgen |
| selgen | unpark after the reference edge | 387.2 ps | 510.8 ps | 303.4 ps | selgen |
| selgen | own checks inj_ok / park_ok / cut_ok | 1 / 1 / 1 | 1 / 1 / 0 | 1 / 1 / 1 | selgen |
| bbpd | detector's zero / mux's zero / offset between them | -0.8 / -2.1 / 1.3 ps | | | bbpd, `signoff sim signoff/mdll.toml bbpd --corner tt` on commit 081e882 (same blocks as d52bbd1) |
| loop | 640 MHz code from the ring search / code the loop settled at | band 7, F 214 / F 218 | band 0, F 48 / F 111, still rising at the end of the run | band 11, F 264 / F 267 | loop |
| loop | mean e over the last 20 reference cycles (the detector's zero against the mux's) / largest \|e - mean e\| | 0.18 / 1.20 ps | -217.94 / 29.89 ps | -6.26 / 3.22 ps | loop |
| loop | early decisions over the last 20 reference cycles | 35 % | -217.94 / 29.89 psARLY | 75 % | loop |
| loop | window in lock: opens before / closes after the own edge at the mux | 127.1 / 329.8 ps | -34.1 / 579.6 ps (opens after the own edge) | 145.5 / 282.5 ps | loop |
| loop | reference pair in lock: refn falling less refp rising / refn rising less refp falling | +1.1 / -4.0 ps | +11.8 / -16.0 ps | -6.0 / +3.0 ps | loop |
| loop | phase spacing in lock, mean / single interval, worst against T/8 | 5.1 / 13.7 ps | 26.0 / 251.6 ps | 5.2 / 9.2 ps | loop |
| loop | power in lock | 8.23 mW | 6.78 mW | 10.11 mW | loop |
| loop | CPU time of the bench | 36.0 min | 49.5 min | 39.0 min | loop |

At tt the ring's cycle after each injection runs about 50 ps long and the disturbance dies over
three cycles (1606, 1568 and 1559 ps, then 1555 ps), while the loop holds e at 0.2 ps: the
injected edge reaches ph0 8 ps later than an own edge does (412.6 against 404.3 ps after its
edge at the mux), and the free ring runs 7 ps a cycle fast to make up for the long cycle. That
shape, not the detector, sets the 54 ps TIE (read from the waveform of a tt loop run on commit
90943e4, `signoff sim signoff/mdll.toml loop --corner tt`, the same closed-loop deck, whose lock
figures equal CI's).

CI's run of d52bbd1 took 3107 s of wall time and 10880 s (181.3 CPU-minutes) of CPU time, against
the 180 CPU-minutes CI may use; the ss and ff loop runs (49.5 and 39.0 CPU-minutes) and the ff
line run (26.6) are over their budgets of 25 and 10.

## Plots

- `doc/tuning_tt.png`: the line's tuning curves at tt (line bench, schematic, CI's run of
  d52bbd1).
- `doc/lock_tt.png`: the closed loop from park to lock at tt (loop bench, schematic, CI's run
  of d52bbd1).

## Ports

| port | direction | meaning |
|---|---|---|
| ref_in | in | 80 MHz reference, CMOS levels |
| rstb | in | asynchronous reset, low active; forces park |
| ph0..ph7 | out | eight phases, 45 degrees apart, each loaded by four lane samplers and 50 fF of wire |
| c0..c3, cb0..cb3 | in (from the logic) | coarse band (gated keepers), shared by the four stages |
| fn*_*, ft*_*, ftb*_* | in (from the logic) | fine code of each stage: four binary NAND DCV bits, seven tri-state units |
| park, inj | in (from the logic) | park request, injection enable |
| clk_div | out (to the logic) | divided clock, 80 MHz |
| early, injected, late, parked | out (to the logic) | detector decision and selgen status |
| vpwr, vss | supply | 1.8 V |
