# lanephase MDLL for SKY130: datasheet (schematic)

Multiplying delay-locked loop: 80 MHz reference in, eight phases of 640 MHz out, 195.3 ps apart,
for the four lanes of a SerDes receive macro. Supply 1.8 V +-5 %, -40 to 125 C.

Every figure below names its source and the run that made it. "Schematic" means the
hand-written transistor netlists of `spice/` with junction areas and estimated wire loads.
No block is drawn yet, so there are no extracted figures, and the event-driven loop model is
not built yet, so there are no model figures. Corners: tt (tt, 1.80 V, 25 C), ss (ss, 1.71 V,
125 C, res and cap high), ff (ff, 1.89 V, -40 C, low).

## Revision 3: the stage and its loads

Revision 3 moves the keepers' gates onto a keeper driver, takes the detector's and selgen's
input copies off the ring nodes (the detector reads the tap buffer t4b and a tap buffer of its
own on refp; selgen's close and timeout read the window taps on s1 and s4b, which every ring node
carried already as dummies), switches the binary DCVs to the NOR form and resizes the inverters
and the cross pair. The stage has 148 transistors.

Load shares of the fastest band (band 0, F 0) at ss: the stage delay with each kind of load
deleted, against the full ring (schematic; `signoff sim signoff/mdll.toml stage_loads --corner ss`,
the bench of commit a6c9ad9 run on the tree of fed6328 and on the tree of bfc7013). The study
now lives in benches/study.toml; `make stage-loads` on commit 69ee449 gives the same revision-3
column to the hundredth of a picosecond.

| load | revision 2 (fed6328) | revision 3 (bfc7013) |
|---|---|---|
| full ring, stage delay | 191.9 ps | 161.4 ps |
| keepers (revision 3: and their driver) | 34.3 ps, 17.9 % | 17.1 ps, 10.6 % |
| fine bank | 12.5 ps, 6.5 % | 12.7 ps, 7.9 % |
| window taps | 13.1 ps, 6.8 % | 10.1 ps, 6.3 % |
| detector's and selgen's input copies on the ring nodes | 11.3 ps, 5.9 % | none |
| tap buffers with what they drive | 5.0 ps, 2.6 % | 4.0 ps, 2.5 % |
| bare stage (all the above removed) | 116.7 ps | 117.6 ps |

The NOR binary DCV (enable pfet at the supply, L = 0.5 input pfet beside the unit output, enable
active low) steps +4.66 ps a stage for 64 LSB at tt band 0, against +4.62 ps for the NAND form
of revision 2, and +6.62 against +5.83 at ss, +3.30 against +3.67 at ff; it adds 1.5 times the
NAND form's fixed load (ring study on revision 2's stage, every stage's 64-LSB unit switched;
notes/failures.md). In the revision-3 stage it costs the fastest band 2.7 ps a stage at ss
(161.4 against 158.7 ps, ring studies of the line, product netlists).

Stage delay (period over eight) and side skew (s1's high time less half the period) in the free
ring, from the stage deck (`make stage-study`, which runs `signoff sim benches/study.toml stage
--corner C` at tt, ss and ff; commit 69ee449, schematic, revision 3 with NOR DCVs). Every case
runs; none stops.

| band, F | tt | ss | ff |
|---|---|---|---|
| 0, 0 | 121.0 ps, -10.9 | 161.4 ps, -4.8 | 91.5 ps, -5.0 |
| 2, 0 | 129.9, -12.6 | 173.4, -14.2 | 98.4, -4.1 |
| 4, 0 | 140.5, -15.0 | 187.7, -25.7 | 106.8, -4.6 |
| 6, 0 | 153.4, -15.2 | 204.3, -37.9 | 117.0, -1.8 |
| 8, 0 | 170.4, -15.7 | 228.0, -53.3 | 130.2, -0.4 |
| 10, 0 | 190.8, -14.1 | 255.2, -77.6 | 147.3, +8.4 |
| 12, 0 | 218.4, -13.6 | 296.5, -131.2 | 172.6, +18.7 |
| 13, 0 | 234.8, -6.3 | 319.5, -152.3 | 192.9, +37.9 |
| 14, 0 | 260.4, -9.1 | 365.0, -253.0 | 223.6, +59.2 |
| 15, 0 | 288.0, +1.9 | 405.2, -314.1 | 268.5, +115.3 |
| 0, 508 | 128.8, -27.3 | 172.5, -21.5 | 96.9, -18.5 |
| 15, 508 | 317.1, -3.9 | 446.3, -354.7 | 296.2, +119.0 |

At tt the sides stay within -27.3 to +1.9 ps at every band. Near the slow end the n and p
keepers' balance moves with temperature: hot, the falling side runs ahead; cold, behind. The cross pair (3.0/1.5 um) holds the sides; at 1.8/0.9 um the ss ring
at band 15 died with both sides low.

The stage at the crossings of the ranges, bands 0 and 15 at F 0, each started from all nodes at
0 V with the supply ramped in 1 ns and one reference pulse into stage 0 (ring studies of the
line outside CI on the netlists of commit bfc7013; run once and recorded). Every case runs.

| crossing | band 0 | band 15 |
|---|---|---|
| slow and cold: ss devices, -40 C, 1.71 V | 154.3 ps, skew -66.5 ps | 453.1 ps, skew +270.5 ps |
| fast and hot at low supply: ff devices, 125 C, 1.71 V | 118.6 ps, skew +7.3 ps | 330.9 ps, skew -97.8 ps |

## Rows of the specification

From the benches named, on the schematic, in CI's run of commit d995ee2 (`bash .ci/run` on a
clean clone, which runs `make test` and so `signoff run signoff/mdll.toml`, 2026-12-23; SIGNOFF
OPEN).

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

The deterministic jitter of the loop run is a noiseless transient's time-interval error; it is
not random jitter. The loop runs at one step limit of T/90 from its start to its end (90 steps
an output cycle, checked), not the 200 the plan asks over the locked window.

## Block figures

Rows naming d995ee2 are from CI's run of that commit (revision 3). Rows naming nothing are from
CI's run of 661e245, revision 2's stage, and are not measured again on revision 3 yet.

| block | figure | tt | ss | ff | bench |
|---|---|---|---|---|---|
| dstage | transistors (d995ee2) | 148 | | | line |
| dstage | fastest / slowest band, stage delay 1/(8 f) (d995ee2) | 122.0 / 317.4 ps | 162.7 / 446.6 ps | 92.1 / 296.0 ps | line |
| dstage | fine step t_f per stage LSB (d995ee2) | 0.093 ps | 0.129 ps | 0.077 ps | line |
| dstage | worst DNL of the carry sweep (d995ee2) | -2.43 LSB | -0.30 LSB | -8.97 LSB | line |
| dstage | skew between the ring's two sides in the free ring (falling side of s4b less rising side of s4), band 0 / 7 / 11 / 15 at F 214 | -9.0 / -5.1 / +7.0 / +38.9 ps | +12.1 / -19.4 / -56.4 / -145.1 ps | -6.4 / +8.3 / +33.6 / +115.0 ps | study rings of the line (free ring, 2 ps print step, 15.6 ps largest step) on commit ade2240, not a committed bench |
| dstage | one 64-LSB binary unit, NAND form / NOR form of the same devices (added delay, band 0) | +6.0 / -0.3 ps (the NOR form also adds 12.3 ps of fixed load) | | | ring study of the previous sizing, not a committed bench |
| line | CPU time of the bench (its own count, d995ee2, nine benches side by side on eight cores) | 12.2 min | 12.0 min | 30.6 min | line |
| selgen | the ring's eight cycles from an injected edge to the next own edge, less 12.5 ns, at the bench's code (typed into the bench) | +14 ps | +66 ps | -39 ps | development runs of the selgen bench at T/100 with every edge a period after the one before (`signoff sim signoff/mdll.toml selgen --corner C`), not CI; the leads below show what the CI run met |
| selgen | lead met by the on-time / late / early-40 / early-400 cases | 6.64 / -89.7 / 38.6 / 430.5 ps | -1.11 / -111.7 / 11.9 / 405.1 ps | 0.64 / -103.8 / 35.4 / 422.9 ps | selgen |
| selgen | stage 3's delay (s3b to s4b) / opening path from s3b / close path from selgen's s2 | 187.9 / 66.3 / 36.2 ps | 187.5 / 81.2 / 54.6 ps | 187.9 / 46.2 / 25.3 ps | selgen |
| selgen | select gate armed before the window tap's edge | 279.4 ps | 146.6 ps | 324.3 ps | selgen |
| selgen | refp/refn skew at the mux, rising / falling pair (d995ee2) | -8.93 / 10.36 ps | -25.44 / 22.34 ps | 1.08 / 3.57 ps | selgen |
| selgen | unpark after the reference edge reaches selgen's s2 | 391.3 ps | 516.1 ps | 306.6 ps | selgen |
| selgen | own checks cut_ok (70 ps) / cut250_ok (d995ee2) | 0 / 1 | 0 / 1 | 1 / 1 | selgen |
| selgen | run time of the bench (wall, first to last file written, as CI prints it; d995ee2) | 6.1 min | 6.0 min | 5.9 min | selgen |
| bbpd | detector's zero / mux's zero / offset between them | 5.99 / -0.37 / 6.36 ps | 12.31 / 1.83 / 10.49 ps | 5.89 / 0.61 / 5.28 ps | bbpd, `signoff sim signoff/mdll.toml bbpd --corner C`: tt on commit 9ac95ac, ss and ff on b2f36e8 (revision 2); the revision-3 detector on bfc7013 gives offsets of 7.6, 13.6 and 4.3 ps |
| loop | 640 MHz code from the ring search / start / balance (mean F over the last 20 cycles; d995ee2) | band 10, F 158 / 142 / 175.1 | band 4, F 318 / 302 / 318.85 | band 13, F 43 / 27 / 71.75 | loop |
| loop | e at the first window / windows skipped from unpark on (d995ee2) | -34.75 ps / 0 | 82.20 ps / 0 | -77.89 ps / 0 | loop |
| loop | mean e over the last 20 reference cycles / largest \|e - mean e\| (d995ee2) | 5.44 / 1.57 ps | 10.60 / 2.40 ps | -1.98 / 5.02 ps | loop |
| loop | early decisions over the last 20 reference cycles (d995ee2) | 50 % | 45 % | 50 % | loop |
| loop | window in lock: sel rising before the own edge at the mux / closing after it (d995ee2) | 121.1 / 301.9 ps | 104.5 / 351.9 ps | 141.6 / 256.5 ps | loop |
| loop | reference pair in lock, as the bench prints it, rising / falling pair (d995ee2) | 8.23 / -10.60 ps | 17.62 / -22.32 ps | -1.52 / -3.56 ps | loop |
| loop | TIE by phase, ph0 to ph7 | 15.2 / 15.9 / 16.4 / 16.5 / 16.0 / 17.0 / 17.2 / 14.4 ps | 15.2 / 15.6 / 16.0 / 16.3 / 17.4 / 16.9 / 17.4 / 16.6 ps | 28.9 / 28.9 / 32.3 / 32.0 / 34.1 / 33.2 / 31.5 / 28.9 ps | loop |
| loop | phase spacing in lock, mean / single interval, worst against T/8 (d995ee2) | 1.27 / 11.54 ps | 1.10 / 15.74 ps | 3.66 / 25.78 ps | loop |
| loop | power in lock (d995ee2) | 11.69 mW | 8.83 mW | 15.26 mW | loop |
| loop | CPU time of the bench (its own count, ring search included; d995ee2) | 46.5 min | 38.7 min | 59.7 min | loop |

On revision 2 the selgen bench ran the analog core's own ring (the top's blocks, div8 clocked by
t1, the detector) at each corner's balance code and at the loop run's step, so its window figures
were the loop's: the window opens 121.6, 106.3 and 141.7 ps before the own edge in the bench and 121.4,
105.6 and 142.6 ps in the loop's lock at tt, ss and ff. The chain bench it replaced read 116.4 and 124.1 ps
at tt and ff against the loop's 69.8 and 146.9 ps: at tt the old arm came 61 ps after the
window tap's edge in the running ring, and at ff the chain ran 171.2 ps a stage at its code
(notes/failures.md).

On revision 3 the bench runs at the search's codes, not the balance, and its close reads 37,
47 and 43 ps later than the loop's in lock (d995ee2; signoff/pending, bench_chain_loads).

On revision 2, at ff the free ring ran about 1567 ps a cycle in lock, and the two cycles from an injection
1545 and 1554 ps: the edge injected from refp reaches s1 about 28 ps sooner than an own edge
arriving at the mux at the same instant, so the phases carry a sawtooth of the injection's pull
(read from the waveform of a development loop run at ff, `signoff sim signoff/mdll.toml loop
--corner ff`, with the stage, mux and detector of CI's run; notes/failures.md).

CI's run of d995ee2 took 3975 s of wall time and 14667 s (244.5 CPU-minutes) of CPU time,
against the 180 CPU-minutes CI may use: the loop 144.9 (46.5, 38.7 and 59.7 at tt, ss and ff by
its own count, against 25), the line 54.8 (12.2, 12.0 and 30.6, against 10), the faults 5.3. The
same line bench took 8.7, 8.3 and 23.3 CPU-minutes in development runs with fewer runs side by
side; CI's nine benches share eight cores, and CPU time grows with the load. The stage studies
(`make stage-study`, `make stage-loads`) are not run by CI. notes/failures.md records the
attempts and why the loop run stays over (signoff/pending, ci_cpu).

## Plots

- `doc/tuning_tt.png`: the line's tuning curves at tt (line bench, schematic, CI's run of
  24217e6; revision 2's stage, not drawn again for revision 3 yet).
- `doc/lock_tt.png`: the closed loop from park to its balance at tt (loop bench, schematic,
  CI's run of 661e245; revision 2's stage, not drawn again for revision 3 yet).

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
