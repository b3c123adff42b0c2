# lanephase MDLL for SKY130: datasheet

The lanephase MDLL is a multiplying delay-locked loop for the receive macro of a SerDes link on
SKY130. From an 80 MHz reference it makes eight phases of a 640 MHz clock, 195.3 ps apart,
which the four lanes of the macro share to sample 1.28 Gb/s data at four times oversampling.
The analog core is a ring of four pseudo-differential delay stages closed through a multiplexer
in the first stage. Once every reference cycle a select-pulse generator opens the multiplexer,
the reference edge replaces the ring's own edge, and a bang-bang detector compares the two. A
synthesisable logic block clocked by the divided ring integrates the detector's decisions into
the fine code, calibrates the coarse band, detects lock and watches the reference.

## Ports

| port | direction | meaning |
|---|---|---|
| ref_in | in | 80 MHz reference, CMOS levels |
| rstb | in | asynchronous reset, active low; forces park |
| ph0 to ph7 | out | eight phases 45 degrees apart, each loaded by four lane samplers and 50 fF of wire |
| host_req, host_write, host_addr[2:0], host_wdata[15:0] | in | host port, toggle handshake |
| host_ack, host_rdata[15:0] | out | host port acknowledge and read data |
| preset_coarse[3:0], preset_fine[8:0], kisel[1:0], lock_count[6:0], start_preset | in | straps, held until the host writes the registers |
| locked, lock_lost, ref_lost, calibrated, cal_failed, state_out[3:0] | out | status |
| vpwr, vss | supply | 1.8 V and ground |

Between the analog core (`spice/mdll.spice`) and the logic (`rtl/mdll_logic.sv`):

| signal | direction | meaning |
|---|---|---|
| c0 to c3, cb0 to cb3 | logic to core | coarse band (gated keepers), shared by the four stages |
| fnbS_0 to fnbS_3, ftS_0 to ftS_6, ftbS_0 to ftbS_6 | logic to core | fine code of stage S: four binary NOR-form units (enable active low) and seven tri-state units |
| park, inj | logic to core | park request and injection enable |
| clk_div | core to logic | ring divided by eight, 80 MHz in lock |
| early, injected, late, parked | core to logic | the detector's decision and the select-pulse generator's status |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.8 V +-5 % (1.71 to 1.89 V) |
| temperature | -40 to 125 C |
| reference | 80 MHz |
| output | 640 MHz, eight phases, T/8 = 195.3 ps apart |
| load on each phase | four lane samplers and 50 fF of wire |
| corner tt | tt devices, 1.80 V, 25 C |
| corner ss | ss devices, 1.71 V, 125 C, resistors and capacitors high |
| corner ff | ff devices, 1.89 V, -40 C, resistors and capacitors low |

## Figures against the specification

"Schematic" figures come from the hand-written transistor netlists of `spice/`, with junction
areas and estimated wire loads. Nothing is drawn yet, so no figure is extracted. "Model"
figures come from the event-driven loop model (`model/`, `lpmodel`) around the Verilated logic,
run on block parameters that the model bench measures on the schematic at the same corner.
Random jitter is an estimate from simulated sensitivities, not a noise simulation of the
transistor deck.

The run "CI 8b73357" is `CI=true bash .ci/run` on a clean clone of commit 8b73357 (2026-12-25,
8 cores, nothing else running), which runs `make test` and with it `signoff run
signoff/mdll.toml`. It ended SIGNOFF OPEN after 2866 s of wall time and 234.0 CPU-minutes, and
every miss below is listed in `signoff/pending`. A single bench at one corner is `signoff sim
signoff/mdll.toml BENCH --corner C`. Rows marked "project row" are the project's own, beside
the specification's. Figures of earlier runs (CI 5943fb2 and older) name their run where they
appear below. The design studies below name the commit they ran on; they then lived in
benches/study.toml and now live in studies/study.toml, run by the same make targets.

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

The logic bench has no process corner. It runs once and reads each corner's model parameters,
so its tt, ss and ff columns are those parameters, not three runs. The four ff failures of
logic_bench and the ff relock case that does not relock all need a period inside a gap between
two ff bands (band_overlap). The stretch rows, which gate nothing, are left out.

## Blocks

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

| block | file | function |
|---|---|---|
| dstage | spice/dstage.spice | delay stage, 148 transistors: multiplexer, two latch-type Schmitt-trigger cells, cross pair, keepers, fine bank |
| line | spice/line.spice | four stages in a ring, with tap buffers, window taps and dummy loads |
| refbuf | spice/refbuf.spice | reference buffer |
| selgen | spice/selgen.spice | select-pulse generator: edge latch, window, timeout, park and unpark |
| bbpd, bbpd_pass | spice/bbpd.spice, spice/bbpd_pass.spice | StrongARM detector on replicas of the multiplexer's two pass paths |
| div8 | spice/div8.spice | divide-by-eight TSPC Johnson counter, preset at park |
| tapbuf, phbuf, wintap, selgen_tap | spice/ | tap buffers, phase buffers, window taps |
| logic | rtl/ | sequencer, fine integrator, lock detector, reference monitor, registers |

### Delay stage and line

Each stage is a pair of latch-type Schmitt-trigger hysteresis delay cells joined by a cross
pair. Each cell has an input inverter, an output inverter and keepers that hold the input
inverter's node, so the input must overpower the keepers that the coarse code enables. The
keepers' gates hang on a keeper driver, two small inverters from the output, so they do not load
the ring node. The p keeper stacks are 1 : 2.83 : 5.65 : 11.3 in width and the n keepers do not
follow them in proportion, so the bands do not step evenly. The fine bank switches four binary
NOR-form units (8, 16, 32 and 64 LSB) and seven 1 LSB tri-state units on each output, and the
logic spreads F over the four stages' codes. The ring is one loop of eight non-inverting cells
carrying a rising and a falling edge that only the cross pairs hold half a loop apart, so the
output inverter is sized for equal rising and falling edges.

The line bench in CI 5943fb2 gives the range and fine-step rows above. At ff the top bands step
12 to 20 % against a fine range of 10 to 11 %, which leaves gaps of 2.1, 5.2 and 7.5 % between
bands 12 to 15 (ring study of commit bfc7013). The binary units outweigh the seven tri-state
units at their carries, which sets the fine_step figures.

Stage delay (the free ring's period over eight) and side skew (s1's high time less half the
period) by band, from the stage deck (`make stage-study`, which runs `signoff sim
benches/study.toml stage --corner C`; commit 69ee449, schematic). That commit predates 6e4c8dc,
which holds an off binary unit's enable node low.

| band, F | tt | ss | ff |
|---|---|---|---|
| 0, 0 | 121.0 ps, -10.9 | 161.4 ps, -4.8 | 91.5 ps, -5.0 |
| 4, 0 | 140.5, -15.0 | 187.7, -25.7 | 106.8, -4.6 |
| 8, 0 | 170.4, -15.7 | 228.0, -53.3 | 130.2, -0.4 |
| 12, 0 | 218.4, -13.6 | 296.5, -131.2 | 172.6, +18.7 |
| 15, 0 | 288.0, +1.9 | 405.2, -314.1 | 268.5, +115.3 |
| 0, 508 | 128.8, -27.3 | 172.5, -21.5 | 96.9, -18.5 |
| 15, 508 | 317.1, -3.9 | 446.3, -354.7 | 296.2, +119.0 |

Near the slow end the balance of the n and p keepers moves with temperature. Hot, the falling
side runs ahead, and cold, it runs behind. The other bands are in the revision history
(notes/revisions.md).

At the crossings of the ranges (bands 0 and 15 at F 0, each started from all nodes at 0 V with
the supply ramped in 1 ns and one reference pulse into stage 0) every case runs. These are ring
studies of the line on the netlists of commit bfc7013, outside CI, run once.

| crossing | band 0 | band 15 |
|---|---|---|
| slow and cold: ss devices, -40 C, 1.71 V | 154.3 ps, skew -66.5 ps | 453.1 ps, skew +270.5 ps |
| fast and hot at low supply: ff devices, 125 C, 1.71 V | 118.6 ps, skew +7.3 ps | 330.9 ps, skew -97.8 ps |

Load shares of the fastest band at ss (band 0, F 0): the stage delay with each kind of load
deleted, against the full ring (schematic; `signoff sim signoff/mdll.toml stage_loads --corner
ss` on the tree of bfc7013, which `make stage-loads` on commit 69ee449 repeats to the hundredth
of a picosecond).

| load | share of the stage delay |
|---|---|
| full ring, stage delay | 161.4 ps |
| keepers and their driver | 17.1 ps, 10.6 % |
| fine bank | 12.7 ps, 7.9 % |
| window taps | 10.1 ps, 6.3 % |
| tap buffers with what they drive | 4.0 ps, 2.5 % |
| bare stage (all the above removed) | 117.6 ps |

### The stage's room for wiring at ss

The stage deck's ring of the line at ss, band 0, F 0, with kit capacitance
(sky130_fd_pr__cap_mim_m3_1 to vss) added on both sides of every stage, one node kind at a time
(schematic; `make stage-wires`, which runs `signoff sim benches/study.toml stage_wires --corner
ss`, on commit b6e1c3e). Each capacitor is measured at the corner in a check deck of its own.
The schematic's estimates carry 6.91 fF on each ring node at ss, 1.24 fF on the multiplexer
node and none on y.

| node, both sides of every stage | fF added | stage delay | slope |
|---|---|---|---|
| none (full ring) | 0 | 160.58 ps | |
| out, outb (the ring node) | 2 / 4 / 6 | 161.88 / 163.21 / 164.50 ps | 0.65 ps/fF |
| ya, yb (inner node) | 1 / 2 | 161.94 / 163.29 ps | 1.35 ps/fF |
| ma, mb (multiplexer node) | 1 / 2 | 162.47 / 164.46 ps | 1.94 ps/fF |

The planned wiring (6 fF on each output with the abutment to the next stage's multiplexer, 1.5 fF
on the multiplexer node, 1 fF on y) in place of the schematic's estimates gives 161.85 ps a stage,
164.0 ps on the line bench's figure of 162.7 ps, and so 4.9 ps to spare against stage_fast's
168.9 ps. On top of the estimates it gives 168.75 ps, 170.9 ps on the line bench's figure, 2.0 ps
over. The extracted stage will say which holds.

### Side skew of the free ring at 640 MHz

S_rise is the time from s4's falling crossing of VDD/2 to s4b's rising one, in the loop benches'
free ring at the code the closed loop held at 640 MHz in CI's run of ad02ff6 (schematic; `make
side-skew`, which runs `signoff sim benches/study.toml side_skew --corner C`, on commit 75375f3).
The variants' stages are written into the run folder. In every case S_fall is -S_rise within
0.2 ps, and the free ring gives the closed loop's S within 0.3 ps.

| stage | tt, band 10 F 175: period, S_rise | ss, band 4 F 325 | ff, band 13 F 72 | ss, band 0 F 0: stage delay | ff, band 15 F 0: stage delay, S_rise |
|---|---|---|---|---|---|
| schematic stage (cross pair 3.0/1.5 um) | 1563.9 ps, +16.8 ps | 1561.4 ps, +34.0 ps | 1565.3 ps, -38.3 ps | 160.14 ps | 267.5 ps, -113.9 ps |
| cross pair 1.5x (4.5/2.25 um) | 1606.8, +12.7 | 1595.4, +21.3 | 1619.4, -21.5 | 163.77 | 280.6, -64.9 |
| cross pair 2x (6.0/3.0 um) | 1657.4, +10.7 | 1633.6, +15.0 | 1691.1, -13.5 | 167.60 | 299.7, -42.6 |
| n keepers 1.1x | 1619.9, +0.6 | 1573.9, +29.2 | 1816.2, -104.6 | 160.57 | 362.9, -472.2 |

A wider cross pair shrinks S at every corner but slows the ring, and a uniform keeper balance
moves S by the keepers' strength at the band rather than by temperature (notes/failures.md).

### Phase spacing under mismatch

The phases bench (`signoff sim signoff/mdll.toml phases --corner C --samples 16`) runs once a
mismatch sample. signoff's header switches the kit's mismatch on (MC_MM_SWITCH) with the
sample's seed, and every transistor and MIM capacitor instance draws its own deviation in
instance order, so every deck of a sample lists the line's instances first. Each sample finds
its own 640 MHz code by a secant through two runs of the unloaded line, then runs the ring at
that code with its tap buffers, phase buffers, lane loads, div8 and the detector, and reads the
eight intervals between the phase-buffer outputs ph0 to ph7 against an eighth of the period.
The phases_fine bench reads, on 4 samples at tt, the four stages' steps into the binary carry
nearest the sample's code. Schematic with mismatch, CI 8b73357.

| figure | tt | ss | ff |
|---|---|---|---|
| spacing_err_ps over 16 samples | 2.83 to 5.91 ps | 2.69 to 7.20 ps | 2.78 to 7.54 ps |
| worst sample (seed) and its short interval | 16, ph7 to ph0 | 16, ph7 to ph0 | 16, ph7 to ph0 |
| CPU for 16 samples (its own count) | 8.9 min | 6.2 min | 7.7 min |
| fine_step_mismatch, 4 samples | 1.91, 1.93, 3.54, 3.49 mean steps | | |

Every carry read steps back and the four stages agree within 0.7 mean steps, so the fine step
under mismatch is the binary units' weight (the cause of fine_step), not the units' matching.

### Reference path and select-pulse generator

The reference buffer drives selgen's edge latch, which makes the matched pair refp and refn for
the multiplexer. The window opens from the window tap on s3b, closes when the injected edge
reaches s1 and times out from s4b if no reference edge comes. The window rows above are the
selgen bench's in CI 5943fb2. In the same run's on-time case refp and refn at the multiplexer
differ by -9.35 ps rising and +10.44 ps falling at tt, -25.47 and +22.33 ps at ss, and +0.11
and +3.78 ps at ff (ref_pair_skew in signoff/pending).

### Detector, divider and buffers

The detector is a StrongARM latch clocked from a tap buffer of its own on refp, with its data
from the ring's tap buffer t4b, each through a replica of one of the multiplexer's two pass
paths. The divider is a TSPC Johnson counter clocked by t1 and preset at park. The figures below
are the model bench's, measured on the schematic in CI 5943fb2.

| parameter | tt | ss | ff |
|---|---|---|---|
| detector's zero | -4.77 ps | -10.84 ps | +2.10 ps |
| detector's input-referred noise | 0.72 ps | 0.66 ps | 0.74 ps |
| tap buffer / div8 / logic clock / phase buffer delays | 115 / 294 / 562 / 223 ps | 142 / 400 / 646 / 280 ps | 97 / 220 / 517 / 180 ps |
| reference buffer / phase buffer additive jitter | 0.51 / 5.11 ps | 0.94 / 8.25 ps | 0.26 / 2.84 ps |

The phase buffer's jitter is an upper estimate, since its .noise is integrated over 1 kHz to
10 GHz.

### The loop model's parameters

The model bench (`signoff sim signoff/mdll.toml model --corner C`, or `make model-tt` at tt)
measures the blocks on the schematic in its own run folder and runs the model on them. Figures
from CI 5943fb2.

| parameter | tt | ss | ff |
|---|---|---|---|
| 640 MHz code (ring search) | band 10 | band 4 | band 13 |
| d_inj, injected edge against an own edge at the multiplexer | -4.20 ps | -26.50 ps | +19.11 ps |
| the cycle after an injection, against a free cycle | -6.27 ps | +9.60 ps | -20.27 ps |
| first period after an unpark, excess | +6.99 ps | +83.93 ps | +0.11 ps |
| window: opening lead / close / timeout | 121.1 / 306.7 / 424.3 ps | 105.0 / 363.6 / 601.1 ps | 141.1 / 254.6 / 280.9 ps |
| supply and temperature sensitivity of the period | -1222 ps/V, +0.81 ps/K | -1358 ps/V, +0.77 ps/K | -1188 ps/V, -1.38 ps/K |
| white jitter of a stage traversal | 0.066 ps | 0.051 ps | 0.148 ps |
| flicker of the fractional period, h (S_y = h/f) | 8.6e-11 | 6.6e-11 | 2.9e-11 |

### Noise and loop bandwidth (model)

Random jitter is an estimate from simulated sensitivities. The model bench reads the ISF of the
stage's output and inner node from small charge kicks, device noise from .noise at the cycle's
bias points, and the buffers' and detector's noise from their .noise, and integrates the jitter
from 100 kHz to 40 MHz over a noisy model run with the noiseless run's tones removed. Figures
from CI 5943fb2.

| figure | tt | ss | ff |
|---|---|---|---|
| rand_jitter, rms, 100 kHz to 40 MHz | 2.07 ps | 3.16 ps | 1.42 ps |
| of it: ring / reference buffer / phase buffer / detector / dither | 0.75 / 0.83 / 1.87 / 0.71 / 0.73 ps | 0.47 / 0.92 / 3.02 / 0.44 / 0.43 ps | 0.89 / 0.65 / 1.04 / 0.64 / 0.78 ps |
| loop_bandwidth, the integral loop's | 3.82 MHz | 2.10 MHz | 3.69 MHz |
| the injection's zero-order hold, printed beside it | 35.4 MHz | 35.4 MHz | 35.4 MHz |
| noiseless run: locked / balance F / TIE p-p / injection pull | 1 / 171.3 / 8.9 ps / +6.9 ps | 1 / 314.6 / 24.2 ps / -25.6 ps | 1 / 73.1 / 35.2 ps / +35.4 ps |

In this run the kicks spread over one ring copy failed the ISF's own linearity check on the
output node at every corner and on the inner node at ss, so the bench ran each of those kicks in
a ring copy of its own. At ff the free ring's cycle is unstable in one direction: the difference
a kick makes grows about 7 % a period, and the ff figure leaves that growth between injections
out (ring_mode_ff in signoff/pending).

### The closed loop

The loop bench (`signoff sim signoff/mdll.toml loop --corner C`, or `make loop-tt` at tt)
measures the 640 MHz code, the fine curve and the open-loop core in its own run, then runs two
ngspice runs one after the other. The settle run has a behavioural line and divider fitted in
the same run, the transistor refbuf, selgen, detector and the tap buffers they read, and the
logic in d_cosim. It starts parked 16 LSB on the fast side of the model's balance and runs to
lock and 24 cycles beyond. The transistor run is the whole transistor deck with every load. It
warm-starts (the host's start-from-presets bit, four parked clk_div edges) at the settle run's
band, 8 LSB below the settle run's balance, with the lock count register at 8, and is read over
ten windows at the locked Ki past the flag. det_jitter, power, mean e, d_inj and the injection
pull come from the transistor run's flagged windows, at a fixed step of T/90 (loop_tie_steps in
signoff/pending, with its check in notes/bench_checks.md). model_agreement is the RMS
difference of e between the model and the transistor run over the windows from the step to
the transistor run's first crossing of its locked mean, each less its own mean, over the
transistor run's own RMS deviation there. Window 0 carries the unpark's excess and is left out.
Schematic, CI 8b73357.

| figure | tt | ss | ff |
|---|---|---|---|
| settle run: locked / F start / balance | 1 / 155 / 171.2 | 1 / 297 / 313.4 | 1 / 57 / 72.2 |
| transistor run: locked / F start / balance / step | 1 / 163 / 175.5 / -12.5 LSB | 1 / 305 / 324.5 / -19.5 LSB | 1 / 64 / 72.4 / -8.4 LSB |
| transistor run: e first crosses its mean / flag rises (window) | 15 / 19 | 23 / 29 | 11 / 14 |
| TIE by phase ph0 to ph7, flagged windows | 11.64 10.74 10.20 10.05 9.85 9.73 9.83 16.94 ps | 9.10 9.17 9.60 9.46 9.96 9.95 10.31 25.76 ps | 36.59 36.72 40.93 41.43 42.80 42.77 41.91 36.95 ps |
| mean e / d_inj / injection pull | +4.57 / -4.33 / +7.30 ps | +11.64 / -21.48 / -9.44 ps | -1.39 / +18.75 / +45.57 ps |
| power: whole / line / phase buffers / selgen / lanes / bbpd / refbuf | 11.70 / 8.69 / 1.95 / 0.43 / 0.37 / 0.07 / 0.005 mW | 8.83 / 5.85 / 1.93 / 0.40 / 0.40 / 0.07 / 0.005 mW | 15.28 / 12.20 / 1.98 / 0.46 / 0.37 / 0.08 / 0.006 mW |
| model against the transistor run: RMS difference / transistor run's own RMS | 2.17 / 15.60 ps | 9.11 / 24.36 ps | 3.65 / 18.69 ps |
| first crossing, model / transistor (window) | 15 / 15 | 23 / 23 | 11 / 11 |
| model_agreement | 13.9 % | 37.4 %, missed | 19.6 % |
| CPU: measurements / settle run / transistor run / whole bench (its own count) | 6.6 / 6.1 / 15.3 / 28.1 min | 6.3 / 6.0 / 18.7 / 31.0 min | 8.4 / 8.8 / 14.7 / 31.8 min |

The deterministic jitter is a noiseless transient's time-interval error, not random jitter. The
settle run balances 4.3 and 11.1 LSB below the transistor run at tt and ss and level with it at
ff, because the off tri-state units' floating nodes keep the history of a run's start
(notes/failures.md), so the transistor run's real step is 12.5 and 19.5 LSB there. The plot
doc/lock_tt.png shows both runs at tt with the model's step response.

### The single run from park to lock

`make loop-full` (studies/study.toml, bench loop_full, outside CI; the file was benches/study.toml
at the commit named below) runs the whole transistor deck
from park, 16 LSB on the fast side of the ring search's code, with lock count 16, to 24 windows
past the flag. Schematic, commit c4b4177, whose circuits precede the detector replica's resizing
in dd6d33c. The lock test reads the last 20 whole windows.

| figure | tt | ss | ff |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| F start / balance (mean of the last 20) / travel | 159 / 175.8 / 16 LSB | 313 / 324.1 / 10 LSB | 54 / 73.7 / 19 LSB |
| e at the first window / mean e / largest deviation | -14.3 / +5.18 / 1.26 ps | +86.5 / +10.15 / 2.39 ps | -43.2 / -3.32 / 6.72 ps |
| worst phase's TIE p-p, last 20 windows (ph7; ph0 to ph6) | 14.8 ps (7.5 to 10.3) | 28.1 ps (10.1 to 12.0) | 44.8 ps (39.1 to 44.3) |
| injection pull / d_inj | +7.97 / -4.40 ps | -10.00 / -21.08 ps | +43.42 / +18.94 ps |
| phase spacing error, mean / single interval | 1.23 / 11.54 ps | 0.99 / 15.95 ps | 3.69 / 24.19 ps |
| power, whole | 11.68 mW | 8.80 mW | 15.26 mW |
| CPU time of the bench (its own count) | 27.8 min | 25.7 min | 32.2 min |

### The injection, cycle by cycle

Read from the transistor run's waveforms of CI's run of ad02ff6, before the detector replica's
resizing (closedloop.dat of the loop bench at each corner, rising crossings of VDD/2 after 300 ns;
schematic). The window cycle is the one whose own edge meets the open window.

| figure | tt | ss | ff |
|---|---|---|---|
| s4b's edge in the window cycle against the free cycles (from ph6) | -9.2 ps | -8.8 ps | -8.4 ps |
| s4b to ph7 in the window cycle against the free cycles | -4.3 ps | -5.2 ps | -1.8 ps |
| ph6 to ph7, window cycle / free cycles | 184.4 / 197.6 ps | 183.6 / 197.4 ps | 186.7 / 197.2 ps |
| s4b to s1, window cycle (the injected edge) / free cycles | 200.4 / 195.8 ps | 214.2 / 195.3 ps | 181.8 / 195.7 ps |
| the ring's side skew, s4b rising less s4 falling (free cycles) | +17.1 ps | +33.7 ps | -38.3 ps |
| the reference pair, refp rising less refn falling (window cycles) | -8.5 ps | -19.9 ps | +0.7 ps |

ph7 is the tap of s4b, and its rising edge is the one that meets the open window. While the
select is high, stage 0's feedback pass is off, so the load on the ring node changes with sel.
That load step shows on ph7 alone, both in s4b's early edge and in the faster path from s4b to
ph7. A mirrored feedback pass that held the load took both parts away at tt (development run
on a study branch, notes/failures.md), while taking the detector's kickback off t4b did not.
The reference path reaches s1 later than an own edge at tt and ss and earlier at ff, by 0.35 to
0.57 of the difference between the reference pair's skew and the ring's own. The causes and
what is planned for them are in notes/failures.md and doc/design_review.rst (R16, R17, R26).

## Plots

Each plot is written by `doc/plots.py` from the run folders of CI 8b73357
(build/signoff/mdll/spec/BENCH/CORNER in that clone).

- `doc/tuning.png`: every band's tuning curve at tt, ss and ff (line bench, schematic;
  `python3 doc/plots.py tuning tt TT/tuning.csv ss SS/tuning.csv ff FF/tuning.csv doc/tuning.png`).
- `doc/lock_tt.png`: the loop bench's settle run and warm-started transistor run at tt, F and e
  at each window, with the model's step response from its own lock beside the transistor run
  (schematic and model; `python3 doc/plots.py lock LOOP_TT doc/lock_tt.png`).
- `doc/phase_noise_tt.png`: phase noise of ph0 by source at tt (model, an estimate from
  simulated sensitivities; `python3 doc/plots.py noise MODEL_TT/model_psd.csv
  doc/phase_noise_tt.png`).

## Logic

The logic (rtl/, synthesisable SystemVerilog, clocked by clk_div) holds the sequencer, the
fine integrator, the lock detector, the reference monitor and the register block.

| state (state_out) | what it does |
|---|---|
| PARK (0) | line parked; codes loaded at the first parked edge reach the line at the second; unpark at the third |
| ACQ_COARSE (1) | ring free (no injection); binary search on the band, counting reference edges over 2048 clk_div cycles at F 254 |
| ACQ_FINE (2) | the same count on F, to within 6 counts (0.3 %); the first two trials give the count's slope; then the found band's neighbour, counted at F 256, gives a band's step in F (the band hop's first shift and a recount's band move); one retry in the next band at either end; no band within 0.3 %: cal_failed, the best band held, a new search 2^16 cycles later or on a rearm |
| TRACK (3) | injection on, F integrates at 1 LSB a window after two settling windows; a skipped window in the first eight after an unpark starts a recount; lock after lock_count injected windows with F inside +-4 LSB and off its clamps |
| LOCKED (4) | F at the locked Ki (1/16, 1/8, 1/4); four skipped windows in 16 with the reference counting: lose lock, park and unpark at once from the frozen codes; F at its clamp for 16 windows: a band toward it and a recount; F in its outer eighth: band hop (trials on 1, 2 and 4 output cycles of eight, F shift trimmed by the detector, then the switch) |
| RECOUNT (5) | ring free for 512 clk_div cycles at the frozen codes; F moved by the counted error over the slope; past an end, one band over (two if one band's step is not enough) and a count there, past an end again one more band; then park and unpark into TRACK, 24 LSB on the fast side of the count's F |
| HOLD (6) | the reference monitor saw four clk_div cycles without a reference edge: codes frozen, parked, ref_lost set; eight returning edges unpark into TRACK from the frozen codes (or restart the search if not calibrated) |

The reference monitor is an 8-bit Gray counter on the reference, read through two flops in the
clk_div domain. Host registers are reached by a toggle handshake (host_req toggled, host_ack
follows after two-flop synchronisation). The straps hold until a register is written.

| address | register | bits |
|---|---|---|
| 0 | CONTROL (write) | [0] start from the presets, [1] rearm the search, [2] clear lock_lost and ref_lost |
| 1 | PRESET | [3:0] band, [12:4] F |
| 2 | LOOP | [1:0] locked Ki (1: 1/8, 2: 1/4, others 1/16), [8:2] lock count (2 to 64; others 64) |
| 3 | STATUS (read) | [3:0] state, [4] locked, [5] lock lost, [6] reference lost, [7] calibrated, [8] calibration failed, [12:9] band |
| 4 | FINE (read) | F with four fraction bits |

A count's codes enter TRACK 24 LSB on the fast side, because the window takes an early own edge
up to its close but a late one only up to its lead less the unpark's delay (84.9 ps at ss). The
model bench of CI 5943fb2 runs the logic bench's cases on its own parameters as well and fails
the same four at ff and none at tt and ss. The transistor runs never hop bands, because the line
has no second code set yet (hop_mux in signoff/pending).

Known faults of the logic, found in the Design review of the MDLL plan (Revision 5) and not
repaired yet:

| case | fault |
|---|---|
| R19 | a failed calibration's periodic retry also runs in LOCKED and drops a working lock without lock_lost |
| R20 | a reference lost during PARK is never flagged |
| R21 | a loss during the neighbour band's count replaces the calibrated codes with the count's trial codes |
| R22 | a host re-arm during a recount's division leaves the divider busy, so the next recount ends at once with the old quotient |
| R23 | the band hop's trim reads the decision of a cycle that ran without the trial codes, and the reference monitor's compare path is estimated at about 19 ns at the slow corner before sizing, against the 5 ns clock |
