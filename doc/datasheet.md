# lanephase MDLL for SKY130: datasheet (revision 2, schematic)

Multiplying delay-locked loop: 80 MHz reference in, eight phases of 640 MHz out, 195.3 ps apart,
for the four lanes of a SerDes receive macro. Supply 1.8 V +-5 %, -40 to 125 C.

Every figure below names its source and the run that made it. "Schematic" means the
hand-written transistor netlists of `spice/` with junction areas and estimated wire loads.
No block is drawn yet, so there are no extracted figures, and the event-driven loop model is
not built yet, so there are no model figures. Corners: tt (tt, 1.80 V, 25 C), ss (ss, 1.71 V,
125 C, res and cap high), ff (ff, 1.89 V, -40 C, low).

## Rows of the specification

From the benches named, on the schematic, in CI's run of commit 24217e6 (`bash .ci/run` on a
clean clone, which runs `make test` and so `signoff run signoff/mdll.toml`, 2026-12-22).

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| range_low | at most 540 MHz | 394.9 MHz | 305.3 MHz | 474.3 MHz | line |
| range_high | at least 740 MHz | 865 MHz | 648.8 MHz, missed | 1146 MHz | line |
| band_overlap | at least 3 % | -0.34 % (a gap), missed | -0.32 % (a gap), missed | -0.68 % (a gap), missed | line |
| fine_step (project row) | at most 1.5 mean steps | 2.01, missed | 2.88, missed | 1.41 | line |
| lock_tt | 1 at tt | 0, missed (F came back 3 of its 8 LSB) | | | loop |
| lock | 1 | 0, missed | not measured: no window opens in the last 20 reference cycles (F swings from 177 to 216), listed | 1 | loop |
| det_jitter | at most 25 ps | 13.4 ps | not measured (no window opens), listed | 32.8 ps, missed | loop |
| power | at most 12 mW at tt | 8.44 mW | | | loop |
| window_open (project row) | 100 to 150 ps | 116.4 ps | 96.5 ps, missed | 124.1 ps | selgen |
| window_close (project row) | 250 to 450 ps | 318.1 ps | 407.8 ps | 265.9 ps | selgen |
| window_timeout (project row) | 250 to 650 ps | 463.8 ps | 615.4 ps | 357.2 ps | selgen |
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
| dstage | fastest / slowest band, stage delay 1/(8 f) | 144.5 / 316.5 ps | 192.7 / 409.5 ps | 109.1 / 263.6 ps | line |
| dstage | fine step t_f per stage LSB | 0.101 ps | 0.122 ps | 0.087 ps | line |
| dstage | worst DNL of the carry sweep | -0.80 LSB | -0.17 LSB | -4.06 LSB | line |
| dstage | skew between the ring's two sides in the free ring (falling side of s4b less rising side of s4), band 0 / 7 / 11 / 15 at F 214 | -9.0 / -5.1 / +7.0 / +38.9 ps | +12.1 / -19.4 / -56.4 / -145.1 ps | -6.4 / +8.3 / +33.6 / +115.0 ps | study rings of the line (free ring, 2 ps print step, 15.6 ps largest step), not a committed bench; with the previous output inverter and cross pair -141.1 / -122.9 / . / +23.6 ps at tt |
| dstage | one 64-LSB binary unit, NAND form / NOR form of the same devices (added delay, band 0) | +6.0 / -0.3 ps (the NOR form also adds 12.3 ps of fixed load) | | | ring study of the previous sizing, not a committed bench |
| line | free start from 0 V / reference-driven start | dead / runs | dead / runs | dead / runs | line |
| line | CPU time of the bench | 10.7 min | 11.0 min | 27.6 min | line |
| selgen | stage delay of the chain at each corner's 640 MHz code | 184.4 ps | 186.7 ps | 171.2 ps | selgen |
| selgen | opening path from s3b / close path from selgen's s2 | 67.9 / 31.8 ps | 90.2 / 80.6 ps | 47.1 / 21.0 ps | selgen |
| selgen | refp/refn skew at the mux, rising / falling pair | -0.8 / +3.5 ps | -14.6 / +14.8 ps | +7.9 / -3.7 ps | selgen |
| selgen | unpark after the reference edge | 387.6 ps | 510.4 ps | 302.6 ps | selgen |
| selgen | own checks inj_ok / park_ok / cut_ok | 1 / 1 / 1 | 1 / 1 / 0 | 1 / 1 / 1 | selgen |
| bbpd | detector's zero / mux's zero / offset between them | 5.99 / -0.37 / 6.36 ps | 12.31 / 1.83 / 10.49 ps | 5.89 / 0.61 / 5.28 ps | bbpd, `signoff sim signoff/mdll.toml bbpd --corner C`: tt on commit 9ac95ac, ss and ff on b2f36e8 (same blocks as 24217e6) |
| loop | 640 MHz code from the ring search / code the loop settled at | band 7, F 307 / F 312 | band 0, F 200 / no balance: F swings from 177 to 216 | band 12, F 141 / F 143 | loop |
| loop | mean e over the last 20 reference cycles / largest \|e - mean e\| | +5.25 / 1.38 ps | no balance: e runs from +143 to -249 and +322 ps | -1.06 / 1.59 ps | loop |
| loop | early decisions over the last 20 reference cycles | 60 % | not measured | 55 % | loop |
| loop | window in lock: sel rising before the own edge at the mux / closing after it | 69.8 / 318.7 ps | the window does not open (sel below 0.1 V) | 146.9 / 276.3 ps | loop |
| loop | reference pair in lock: refn falling less refp rising / refn rising less refp falling | +1.1 / -4.0 ps | not measured | -6.1 / +3.1 ps | loop |
| loop | phase spacing in lock, mean / single interval, worst against T/8 | 6.2 / 7.9 ps | not measured | 5.3 / 11.2 ps | loop |
| loop | power in lock | 8.44 mW | not measured | 10.69 mW | loop |
| loop | CPU time of the bench | 34.3 min | 53.3 min | 38.1 min | loop |

Both benches read the window as sel crossing VDD/2 against s4b's own edge; the selgen bench's
chain runs 184.4, 186.7 and 171.2 ps a stage at the corners' codes against the locked ring's
195.3 ps, with state 7 from a timed source, while the loop's div8 runs from the ring. The loop's
figures differ from the bench's by -46.6 ps at tt and +22.8 ps at ff; the difference is not
yet split (the arming race found at ss, in notes/failures.md, is one candidate).

At tt the ring's free cycles read 1563.7 to 1564.1 ps and the cycle that ends at an injection
1553.4 to 1554.6 ps, and ph0 is high 808.4 to 809.8 ps of each cycle (read from the waveform of
CI's tt loop run of 24217e6, ph0 at VDD/2 from 840 to 910 ns); with the previous stage the cycle
after an injection ran 1606 ps and the disturbance lasted three cycles.

CI's run of 24217e6 took 3336 s of wall time and 11113 s (185.2 CPU-minutes) of CPU time,
against the 180 CPU-minutes CI may use: the loop runs (34.3, 53.3 and 38.1 CPU-minutes at tt, ss
and ff, against 25) and the ff line run (27.6, against 10) are over their budgets.

## Plots

- `doc/tuning_tt.png`: the line's tuning curves at tt (line bench, schematic, CI's run of
  24217e6).
- `doc/lock_tt.png`: the closed loop from park to its balance at tt (loop bench, schematic,
  CI's run of 24217e6).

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
