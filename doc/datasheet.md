# lanephase MDLL for SKY130: datasheet (first cut)

Multiplying delay-locked loop: 80 MHz reference in, eight phases of 640 MHz out, 195.3 ps apart,
for the four lanes of a SerDes receive macro. Supply 1.8 V +-5 %, -40 to 125 C.

Every figure below names its source and the run that made it. "Schematic" means the
hand-written transistor netlists of `spice/` with junction areas and estimated wire loads;
no block is drawn yet, so there are no extracted figures, and the event-driven loop model
is not built yet, so there are no model figures. Corners: tt (tt, 1.80 V, 25 C), ss (ss,
1.71 V, 125 C), ff (ff, 1.89 V, -40 C).

## Rows of the specification

From the benches named, on the schematic, in CI's run of commit 57e7e3f (`bash .ci/run` on a clean clone, which runs `make test` and so `signoff run signoff/mdll.toml`, 2026-12-22).

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| range_low | at most 540 MHz | 394.9 MHz | 334.3 MHz | 479.0 MHz | line |
| range_high | at least 740 MHz | 663.1 MHz, missed | 504.2 MHz, missed | 911.2 MHz | line |
| band_overlap | at least 3 % | 4.24 % | 6.16 % | 1.8 %, missed (bands 0 and 1) | line |
| fine_step (project row) | at most 1.5 mean steps | 1.06 | 1.07 | 1.70, missed | line |
| lock_tt | 1 at tt | 1: locked from park, F settled at 113 | | | loop |
| lock | 1 | 1 | 0: no band reaches 640 MHz (501.7 MHz at band 0, F 0) | 0: flagged LOCKED by the logic at F 162, but mean e is -64.7 ps, outside the bench's 30 ps | loop |
| det_jitter | at most 25 ps | 66.7 ps, missed | not run | 83.6 ps, missed | loop |
| power | at most 12 mW at tt | 6.70 mW | | | loop |
| window_open (project row) | 100 to 150 ps | 65.7 ps, missed | 48.6 ps, missed | 90.8 ps, missed | selgen |
| window_close (project row) | 250 to 450 ps | 418.2 ps | 592.9 ps, missed | 287.4 ps | selgen |
| logic_reset | 0 unknown outputs | 0 | | | logic (Icarus) |
| phase_spacing, rand_jitter, relock, min_pulse, loop_bandwidth, model_agreement, logic_bench, flow rows | | not built yet | | | |

## Block figures

The dstage, line, selgen and loop lines below come from the same CI run. CI runs no row of
the div8, bbpd and bufs benches, so their lines were printed by
`signoff sim signoff/mdll.toml BENCH --corner tt` on commit 82402f0, whose block sources are
those of 57e7e3f.

| block | figure | tt | ss | ff | bench |
|---|---|---|---|---|---|
| dstage | transistors | 144 | | | line |
| dstage | fastest-band stage delay, 1/(8 f_max) (budget 105 ps) | 188.5 ps | 247.9 ps | 137.2 ps | line |
| dstage | one stage alone, fastest band / bank's fixed part | 190.4 / 14.5 ps | 253.3 / 19.0 ps | 135.8 / 11.2 ps | stage deck inside line |
| dstage | fine step t_f per stage LSB | 0.247 ps | 0.304 ps | 0.180 ps | line |
| line | speed against tt (f_max ratio) | 1 | 0.760 | 1.374 | line |
| line | free start from 0 V / reference-driven start | dead / runs | dead / runs | dead / runs | line |
| selgen | window opens before / closes after the own edge | 65.7 / 418.2 ps | 48.6 / 592.9 ps | 90.8 / 287.4 ps | selgen |
| selgen | refp/refn skew at the mux, window open | 19.1 ps | 11.4 ps | 17.7 ps | selgen |
| selgen | unpark after the reference edge | 347.6 ps | 469.4 ps | 259.1 ps | selgen |
| selgen | own checks inj_ok / park_ok / cut_ok | 0 / 1 / 0 | 0 / 0 / 0 | 1 / 0 / 0 | selgen |
| selgen | power | 0.206 mW | 0.193 mW | 0.221 mW | selgen |
| div8 | counts, stops, 1.6 GHz | all pass | | | div8 |
| div8 | st7 delay / power | 395.7 ps / 0.181 mW | | | div8 |
| bbpd | offset in its own bench (the loop's zero is set by the data delay) / clock to output / power | -54.7 ps / 320 ps / 0.121 mW | | | bbpd |
| tapbuf | delay rise / fall | 93.3 / 87.2 ps | | | bufs |
| phbuf | delay rise / fall, power with four lane samplers and 50 fF | 115.5 / 137.2 ps, 0.245 mW | | | bufs |
| refbuf | delay rise / fall, power | 68.1 / 78.1 ps, 0.007 mW | | | bufs |
| loop | 640 MHz code from the ring search / locked code | band 0, F 99 / F 113 | no band | band 8, F 182 / F 162 | loop |
| loop | unpark / LOCKED flag | 354 ns / 1260 ns | | 354 ns / 1298 ns | loop |
| loop | run time in CI | 30.0 min | 0.3 min (no band, loop not run) | 36.2 min | loop |
| loop | mean e over the last 20 reference cycles (the detector's zero against the mux's) | -17.3 ps | | -64.7 ps | loop |
| loop | window in lock: opens before / closes after the own edge at the mux | 145.8 / 371.5 ps | | 114.1 / 290.1 ps | loop |
| loop | reference pair in lock: refn falling less refp rising / refn rising less refp falling | -14.5 / +7.2 ps | | -13.2 / +5.0 ps | loop |

The ss and ff columns of div8, bbpd and the buffers are empty because those benches were run at
tt only for this datasheet; their benches take any corner.

## Plots

- `doc/tuning_tt.png`: the line's tuning curves at tt (line bench, schematic).
- `doc/lock_tt.png`: the closed loop from park to lock at tt (loop bench, schematic).

## Ports

| port | direction | meaning |
|---|---|---|
| ref_in | in | 80 MHz reference, CMOS levels |
| rstb | in | asynchronous reset, low active; forces park |
| ph0..ph7 | out | eight phases, 45 degrees apart, each loaded by four lane samplers and 50 fF of wire |
| c0..c3, cb0..cb3 | in (from the logic) | coarse band, shared by the four stages |
| fn*_*, ft*_*, ftb*_* | in (from the logic) | fine code of each stage: four binary NAND DCV bits, seven tri-state units |
| park, inj | in (from the logic) | park request, injection enable |
| clk_div | out (to the logic) | divided clock, 80 MHz |
| early, injected, late, parked | out (to the logic) | detector decision and selgen status |
| vdd, vss | supply | 1.8 V |
