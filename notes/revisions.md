# Revision history: the datasheet's sections on revisions 4 and 3 and its earlier block figures, as they stood

## Revision 4: the model and the loop in two runs

### Model bench

The model bench in CI's run of 5943fb2 (`signoff sim signoff/mdll.toml model --corner C`, make
model-tt at tt, runs the same bench alone). Since CI's run of ad02ff6 the detector's replica
input (bbpd_pass, also on every tap as its copy) copies the stage's input inverter of today, and
with it the curve's points near the 640 MHz code moved by 0.2 to 0.6 ps; loop_bandwidth at tt
moved from 2.51 to 3.82 MHz (below). Every figure is the
model's, on parameters the bench measured on the schematic in its own run folder. Random jitter
is an estimate from simulated sensitivities (the ISF of the stage's output and inner node from
small charge kicks, device noise from .noise at the cycle's bias points, the buffers' and the
detector's noise from their .noise), integrated from 100 kHz to 40 MHz over a noisy run with
the noiseless run's tones removed; it is not a noise simulation of the transistor deck.

| figure | tt | ss | ff |
|---|---|---|---|
| rand_jitter, rms, 100 kHz to 40 MHz (limit 10 ps) | 2.07 ps | 3.16 ps | 1.42 ps |
| of it: ring / reference buffer / phase buffer / detector / dither | 0.75 / 0.83 / 1.87 / 0.71 / 0.73 ps | 0.47 / 0.92 / 3.02 / 0.44 / 0.43 ps | 0.89 / 0.65 / 1.04 / 0.64 / 0.78 ps |
| loop_bandwidth, the integral loop's (limit 4 MHz) | 3.82 MHz | 2.10 MHz | 3.69 MHz |
| the injection's zero-order hold, printed beside it (R12) | 35.4 MHz | 35.4 MHz | 35.4 MHz |
| model's noiseless run: locked / balance F / TIE p-p / injection pull | 1 / 171.3 / 8.9 ps / +6.9 ps | 1 / 314.6 / 24.2 ps / -25.6 ps | 1 / 73.1 / 35.2 ps / +35.4 ps |
| CPU time of the bench (its own count, eight benches side by side) | 36.3 min | 44.4 min | 48.3 min |

The model's parameters as the bench measured them (schematic, same runs):

| parameter | tt | ss | ff |
|---|---|---|---|
| 640 MHz code (ring search) | band 10 | band 4 | band 13 |
| d_inj, injected edge against an own edge at the mux | -4.20 ps | -26.50 ps | +19.11 ps |
| the cycle after an injection, against a free cycle | -6.27 ps | +9.60 ps | -20.27 ps |
| first period after an unpark, excess | +6.99 ps | +83.93 ps | +0.11 ps |
| detector's zero | -4.77 ps | -10.84 ps | +2.10 ps |
| detector's input-referred noise | 0.72 ps | 0.66 ps | 0.74 ps |
| window: opening lead / close / timeout | 121.1 / 306.7 / 424.3 ps | 105.0 / 363.6 / 601.1 ps | 141.1 / 254.6 / 280.9 ps |
| tap buffer / div8 / logic clock / phase buffer delays | 115 / 294 / 562 / 223 ps | 142 / 400 / 646 / 280 ps | 97 / 220 / 517 / 180 ps |
| supply and temperature sensitivity of the period | -1222 ps/V, +0.81 ps/K | -1358 ps/V, +0.77 ps/K | -1188 ps/V, -1.38 ps/K |
| white jitter of a stage traversal | 0.066 ps | 0.051 ps | 0.148 ps |
| flicker of the fractional period, h (S_y = h/f) | 8.6e-11 | 6.6e-11 | 2.9e-11 |
| reference buffer / phase buffer additive jitter | 0.51 / 5.11 ps | 0.94 / 8.25 ps | 0.26 / 2.84 ps |
| ISF runs (output node / inner node) | own copies / spread kicks | own copies / own copies | own copies / spread kicks |

The phase buffer's figure is an upper estimate: its .noise is integrated over 1 kHz to 10 GHz.
In this run the spread kicks (all in one kicked copy, half a period apart) failed the ISF's own
linearity check on the output node at every corner (7.5, 7.3 and 11.0 % at tt, ss and ff,
against 5 %; at tt the output node passed in CI's run of ad02ff6) and on the inner node at ss
(13.1 %), and the bench ran those kicks each in a ring copy of its own (then 0.07, 0.16 and
0.12 % on the output node, 1.27 % on the inner node at ss). At ff the free ring's cycle is unstable
in one direction: the difference a kick makes grows about 7 % a period, so the figure at ff
leaves out that growth between injections (notes/failures.md; signoff/pending, ring_mode_ff).

### The loop in two runs

The loop bench (`signoff sim signoff/mdll.toml loop --corner C`, make loop-tt at tt) measures the
640 MHz code, the fine curve and the open-loop core in its own run (the core's run beside the
logic's delay), then runs two runs side by side: the settle run (behavioural line and div8
fitted in the same run; transistor refbuf, selgen, bbpd and the tap buffers they read; the logic
in d_cosim) from the fast side to lock and 24 cycles beyond, and the transistor run (the whole
transistor deck with every load) from F 8 LSB below the model's balance on the bench's own
measurements, a short park whose first three parked clk_div edges pass on a reference at four
times its rate (the ring stands still; the last parked edge and the unpark come on 80 MHz edges),
the lock count register at 8, and ten windows at the locked Ki past the flag. det_jitter, power,
mean e, d_inj and the injection pull come from the transistor run's flagged windows. Figures
from CI's run of 5943fb2 (schematic; each figure names its run); the development runs of
dd6d33c, the same circuits, printed the same transistor-run figures.

| figure | tt | ss | ff |
|---|---|---|---|
| settle run: locked / F start / balance / e at the first window / mean e | 1 / 155 / 171.2 / -21.0 ps / +4.09 ps | 1 / 299 / 315.3 / -26.4 ps / +12.18 ps | 1 / 57 / 72.0 / -38.3 ps / -8.06 ps |
| transistor run: locked / F start / balance / step / flag at window | 1 / 163 / 175.5 / -12.5 LSB / 19 | 1 / 307 / 324.3 / -17.3 LSB / 24 | 1 / 65 / 72.0 / -7.0 LSB / 14 |
| transistor run: worst phase's TIE, flagged windows (det_jitter) | 17.8 ps (ph7; ph0 to ph6 9.6 to 12.1) | 26.4 ps (ph7; 9.6 to 11.0) | 41.7 ps (ph5; 35.3 to 41.7) |
| transistor run: mean e / d_inj / mean e + d_inj / injection pull | +4.29 / -4.32 / -0.03 / +7.12 ps | +10.56 / -21.19 / -10.63 / -10.06 ps | -2.76 / +18.79 / +16.03 / +43.68 ps |
| transistor run: free period in lock / phase spacing error, mean / single interval | 1563.4 ps / 1.14 / 11.31 ps | 1561.2 ps / 0.99 / 15.12 ps | 1568.0 ps / 3.18 / 21.50 ps |
| transistor run: window opens before / closes after the own edge | 121.0 / 302.5 ps | 104.9 / 352.0 ps | 141.1 / 256.9 ps |
| transistor run: reference pair at the mux, rising / falling | +8.29 / -10.48 ps | +17.54 / -22.33 ps | -0.66 / -3.87 ps |
| power by block: whole / line / phase buffers / selgen / lanes / div8 / bbpd / refbuf | 11.70 / 8.69 / 1.95 / 0.43 / 0.37 / 0.18 / 0.07 / 0.005 mW | 8.83 / 5.84 / 1.93 / 0.40 / 0.40 / 0.17 / 0.07 / 0.005 mW | 15.28 / 12.19 / 1.98 / 0.46 / 0.37 / 0.20 / 0.08 / 0.006 mW |
| model against the transistor run (R11): e at the first window less the locked mean | -13.3 against -14.4 ps | +38.5 against +65.2 ps | -25.8 against -18.3 ps |
| model against the transistor run: windows until e first crosses the mean | 15 against 15 | 21 against 20 | 10 against 10 |
| model_agreement (limit 20 %) | 7.4 % | 41.0 %, missed | 41.5 %, missed |
| model's noiseless run in the bench: balance / TIE / pull | 171.3 / 7.5 ps / +6.4 ps | 314.6 / 23.5 ps / -24.6 ps | 73.6 / 34.8 ps / +37.5 ps |
| CPU time: settle run / whole bench (its own count, eight benches side by side) | 19.9 / 74.7 min | 18.9 / 74.8 min | 27.4 / 85.5 min |

The transistor run takes 37 to 43 CPU-minutes of the bench (about 625, 745 and 530 ns at tt, ss
and ff, of which about 230 parked, at the fixed step of T/90) and runs 41 to 46 minutes beside
the settle run; the bench's own measurements take 18 to 22 CPU-minutes before them, so the bench
runs 62.5, 63.9 and 68.9 minutes at tt, ss and ff in CI (first to last file written). The settle
run balances 4.3 and 9.0 LSB below the transistor run at tt and ss and level with it at ff: the
off tri-state units' floating nodes keep the history of a run's start (notes/failures.md). In
CI's run of ad02ff6, before the detector's replica input changed, the transistor run read TIE
17.6, 25.6 and 40.7 ps and a pull of +7.1, -9.4 and +42.2 ps. In CI's run of 42cae22 the transistor run started 8 LSB below the settle
run's balance after it, from a park of 441.5 ns on the 80 MHz reference (F 162, 306 and 64; TIE
15.4, 26.8 and 42.2 ps; pull +7.3, -9.9 and +45.3 ps; model_agreement 5.9, 37.8 and 51.5 %):
with the same circuits, the start and the park moved e at the first window less the locked mean
by 4.0 ps at tt (-19.1 to -15.1 ps), which the model, whose unpark comes from the core run's park
of a few ns, does not follow.

### The single run from park to lock (make loop-full)

`make loop-full` (benches/study.toml, bench loop_full, outside CI) on commit c4b4177, whose
circuits, logic and loop benches are those of CI's run: the whole transistor deck from park,
16 LSB on the fast side of the ring search's code, lock count 16, to 24 windows past the flag
(schematic). The lock test reads the last 20 whole windows.

| figure | tt | ss | ff |
|---|---|---|---|
| locked (every window injected, 8 output cycles, F back and steady, early 30 to 70 %) | 1 | 1 | 1 |
| F start / balance (mean of the last 20) / travel | 159 / 175.8 / 16 LSB | 313 / 324.1 / 10 LSB | 54 / 73.7 / 19 LSB |
| e at the first window / mean e / largest deviation | -14.3 / +5.18 / 1.26 ps | +86.5 / +10.15 / 2.39 ps | -43.2 / -3.32 / 6.72 ps |
| worst phase's TIE p-p, last 20 windows (ph7; ph0 to ph6) | 14.8 ps (7.5 to 10.3) | 28.1 ps (10.1 to 12.0) | 44.8 ps (39.1 to 44.3) |
| injection pull / d_inj | +7.97 / -4.40 ps | -10.00 / -21.08 ps | +43.42 / +18.94 ps |
| phase spacing error, mean / single interval | 1.23 / 11.54 ps | 0.99 / 15.95 ps | 3.69 / 24.19 ps |
| power: whole / line / phase buffers / selgen / div8 / lanes | 11.68 / 8.67 / 1.95 / 0.43 / 0.18 / 0.37 mW | 8.80 mW | 15.26 mW |
| CPU time of the bench (its own count) | 27.8 min | 25.7 min | 32.2 min |

The deterministic jitter of these runs is a noiseless transient's time-interval error, not
random jitter.

### The injection, cycle by cycle

Read from the transistor run's waveforms of CI's run of ad02ff6 (closedloop.dat of the loop
bench at each corner: rising crossings of VDD/2 on s4b, s1 and the phase buffer outputs after
300 ns, each s4b edge numbered by the cycles since the last one that came with the select
high; schematic). The window cycle is the one whose own edge meets the open window.

| figure | tt | ss | ff |
|---|---|---|---|
| s4b's edge in the window cycle against the free cycles (from ph6) | -9.2 ps | -8.8 ps | -8.4 ps |
| s4b to ph7 in the window cycle against the free cycles | -4.3 ps | -5.2 ps | -1.8 ps |
| ph6 to ph7, window cycle / free cycles | 184.4 / 197.6 ps | 183.6 / 197.4 ps | 186.7 / 197.2 ps |
| s4b to s1, window cycle (the injected edge) / free cycles | 200.4 / 195.8 ps | 214.2 / 195.3 ps | 181.8 / 195.7 ps |
| the ring's side skew, s4b rising less s4 falling (free cycles) | +17.1 ps | +33.7 ps | -38.3 ps |
| the reference pair, refp rising less refn falling (window cycles) | -8.5 ps | -19.9 ps | +0.7 ps |

ph7 is the tap of s4b, and its rising edge is the one that meets the open window, so the
window cycle's early s4b and the faster path from s4b to ph7 show on ph7 alone: both are the
window's load step (stage 0's feedback pass is off while the select is high, so the ring node's
load changes with sel). The
reference path reaches s1 later than an own edge at tt and ss and earlier at ff, by 0.35 to 0.57
of the difference between the reference pair's skew and the ring's own: side b's injected edge
comes late or early against the edge it replaces and drags s1 through stage 0's cross pair.
The causes, the attempts on them and what they leave are in notes/failures.md (stage revision
4) and doc/design_review.rst (R16, R17).

### The stage's wire at ss

Cost of wire to the fastest band (band 0, F 0) at ss: the stage deck's ring of the line with
kit capacitance (sky130_fd_pr__cap_mim_m3_1 to vss) added on both sides of every stage, one
node kind at a time (schematic; `make stage-wires`, which runs `signoff sim benches/study.toml
stage_wires --corner ss`, on commit b6e1c3e; 6.2 CPU-minutes for ten rings). The bench measures
each capacitor's fF at the corner in a check deck of its own (AC, 1 MHz): at ss the kit
capacitor gives 2.23 fF/um^2 with each edge grown by 0.245 um, so a 1 um square is 3.46 fF and
a 0.5 um square 1.24 fF (2.65 and 0.85 fF at tt). The schematic's wire estimates therefore
carry 6.91 fF on each ring node at ss (3.46 in the stage and 3.46 in the line), 1.24 fF on the
mux node and none on y. Each added capacitor is a square sized to its fF from that fit and
measured again (within 0.1 %).

| node, both sides of every stage | fF added | stage delay | slope |
|---|---|---|---|
| none (full ring) | 0 | 160.58 ps | |
| out, outb (the ring node, with the abutment to the next stage's mux) | 2 / 4 / 6 | 161.88 / 163.21 / 164.50 ps | 0.65 ps/fF |
| ya, yb (inner node) | 1 / 2 | 161.94 / 163.29 ps | 1.35 ps/fF |
| ma, mb (mux node) | 1 / 2 | 162.47 / 164.46 ps | 1.94 ps/fF |

The slope is the least-squares line through the full ring and the node's points; every point
lies on it within 0.04 ps. Per fF, the mux node costs three times the output and y twice; the
2.3 ps per fF of the revision-4 plan study counted the inner nodes' capacitance with the
output's (its 2 fF on the output with 1 fF on y and on the mux node comes to 4.6 ps by these
slopes, as it measured: 166.7 against 162.1 ps).

The planned wiring (architecture, section 8, Wiring budget: 6 fF on each output with the
abutment to the next stage's mux counted, 1.5 fF on the mux node, 1 fF on y), in two readings.
This ring reads 160.58 ps where the line bench reads 162.1 to 162.7 ps (architecture, section
8; 162.7 ps in the block figures, d995ee2), so the increment is also carried to the line
bench's slower figure:

| planned wiring | stage delay (ring) | increment | on the line bench's 162.7 ps | against stage_fast, 168.9 ps |
|---|---|---|---|---|
| in place of the schematic's estimates (the extracted stage loses them) | 161.85 ps | +1.27 ps | 164.0 ps | 4.9 ps to spare |
| on top of the estimates | 168.75 ps | +8.17 ps | 170.9 ps | 2.0 ps over |

The slopes predict both increments within 0.02 ps (in place: -0.91 fF on the output, +0.26 fF
on the mux node, +1 fF on y). By the slopes, with 1.5 fF on the mux node and 1 fF on y, the
line bench's figure reaches 168.9 ps at about 13.5 fF of wire on each output (past the
largest point run, 12.9 fF).

### Side skew of the free ring at 640 MHz (study)

S_rise is the time from s4's falling crossing of VDD/2 to s4b's rising one, S_fall from s4's
rising crossing to s4b's falling one, each the mean over eight read cycles after three settling
ones, in the loop benches' free ring (line with tap buffers, window taps and tap-load copies,
phase buffers, the closed loop's step limit of 17.36 ps) at the code the closed loop held at
640 MHz in CI's run of ad02ff6. Schematic; `make side-skew`, which runs `signoff sim
benches/study.toml side_skew --corner C` at tt, ss and ff, on commit 75375f3; 17.7 CPU-minutes
(tt 3.0, ss 4.4, ff 10.4). The variants' stages are written into the run folder; the tree's stage
is the schematic one.

The schematic ring's S_rise is +16.8 ps at tt, +34.0 at ss and -38.3 at ff, against +17.1, +34.0
and -38.3 in the closed loop's cycles away from the injection in the same CI run (its last 30 %;
the injected cycle reads +16.8, +31.2 and -36.8): the free ring gives the loop's S within
0.3 ps. In every case S_fall is -S_rise within 0.2 ps, and s1/s1b read within 1.2 ps of s4/s4b
for the schematic ring at the 640 MHz codes (within 2.1 ps in every case): the offset lies between
the rising and the falling edges, not between the sides (at tt and ss each rising edge comes S
after the falling edge it pairs with; at ff, before it). Per-cycle S settles within the three
settling cycles (second half of the read less its first half: at most 0.15 ps).

| stage | tt, band 10 F 175: period, S_rise / S_fall | ss, band 4 F 325 | ff, band 13 F 72 | ss, band 0 F 0: stage delay | ff, band 15 F 0: stage delay, S_rise |
|---|---|---|---|---|---|
| schematic (cross pair 3.0/1.5 um) | 1563.9 ps, +16.8 / -16.8 ps | 1561.4 ps, +34.0 / -34.0 ps | 1565.3 ps, -38.3 / +38.3 ps | 160.14 ps | 267.5 ps, -113.9 ps |
| cross pair 1.5x (4.5/2.25 um) | 1606.8, +12.7 / -12.7 | 1595.4, +21.3 / -21.4 | 1619.4, -21.5 / +21.5 | 163.77 (+3.63) | 280.6, -64.9 |
| cross pair 2x (6.0/3.0 um) | 1657.4, +10.7 / -10.6 | 1633.6, +15.0 / -15.1 | 1691.1, -13.5 / +13.5 | 167.60 (+7.46) | 299.7, -42.6 |
| n keepers 1.1x (both devices of each stack) | 1619.9, +0.6 / -0.6 | 1573.9, +29.2 / -29.2 | 1816.2, -104.6 / +104.7 | 160.57 (+0.43) | 362.9, -472.2 |

The cross pair shrinks S at every corner, most where it is largest: at 2x the largest |S| at the
640 MHz codes is 15.0 ps (ss) against 38.3 (ff), and the fastest band at ss runs 167.60 ps a
stage, 1.3 ps inside the 168.9 ps the drawn stage may take there; at 1.5x, 21.5 ps and 163.77 ps.
Both slow the ring at the same code (2x: +6.0 % at tt, +4.6 % at ss, +8.0 % at ff), so the loop
would hold other codes, where S differs (at ss it grows with the band: +3.5 ps at band 0, +34.0
at band 4); the table reads every variant at the schematic ring's codes. The 160.14 ps of the schematic
ring's fastest band is read at the closed loop's step; the stage deck, at 50 steps a period,
reads 161.4 ps. A uniform keeper balance moves S by the keepers' strength at the band, not by
temperature: n keepers 1.1x centre tt (+0.6 ps) but move ss, where band 4 has a single n keeper
on, by only 4.8 ps, and at ff, whose bands hold the n keepers near their latch point, they slow
the 640 MHz code by 16 % and band 15 to 362.9 ps a stage with S_rise -472 ps (notes/failures.md,
stage revision 4). The other direction loses range at ff: the stage's sizing comments
record band 15 at 223 ps a stage there for 0.9 of the n widths (286 ps for 1.0 then, 267.5 ps
now), 560 MHz against range_low's 540 MHz.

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
(`make stage-study`, `make stage-loads`, `make stage-wires`) are not run by CI.
notes/failures.md records the attempts and why the loop run stays over (signoff/pending, ci_cpu).


## Logic figures of earlier runs

Logic bench and model events (bash benches/logic.sh and lpmodel events on the model parameters
of CI's run of 55afccf in tests/cases/model, development runs of 6bff903; model
figures): relock 15.7, 15.5 and 15.8 us at tt, ss and ff over the cases that relock (the worst a
supply drift while parked that moves the band), with one ff case that cannot relock (a band
gap); shortest pulse 42.1, 42.7 and 38.9 %; the logic bench's 32 cases pass at tt and ss and
fail 4 at ff, all four needing a period inside a gap between ff bands. A count's codes enter
TRACK 24 LSB on the fast side, since the window takes an early own edge up to its close but a
late one only up to its lead less the unpark's delay (84.9 ps at ss). In CI's run of 42cae22 the model
bench, on its own parameters of that run, reads relock 15.9, 15.5 and 100 us (the ff band gap),
shortest pulse 42.5, 42.7 and 39.2 %, and fails 0, 1 and 4 of the logic bench's cases (at ss
the band hop's first trial window reads e 26.3 ps from its mean against 25); the logic bench
itself fails 0, 0 and 4. The transistor runs never hop bands: the line has no second code set
yet (hop_mux in signoff/pending).
