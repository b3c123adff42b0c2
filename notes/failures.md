# Design failures

Each entry gives what failed, its cause and the fix. Newest blocks last.

## Delay stage

**The first cut's fastest band was 253 to 263 ps a stage at tt (budget 105 ps).** Its binary
NAND DCVs were 2 to 16 um wide at L = 1 um, about 260 fF of fixed load, and 19 um of segment
feedback gates loaded the Schmitt output, which a stack of two devices drives. Longer DCVs and a
larger stack only reached 257 ps. The second cut halves the DCV widths at L = 0.5 um, drives the
segment feedback from the cell output instead of the Schmitt node, and makes the segments long
and narrow: 187 ps at tt in a four-stage ring (670 MHz in the loop bench's ring). The 105 ps
budget is still missed; the remaining remedies (merging the mux into the input stack, dropping
the output inverter) are not tried yet.

**A NOR DCV with the enable on its second input had the wrong polarity.** With fn = 1 the NOR
output is held low and its Miller load disappears (-0.11 fF measured). The binary DCVs use the
NAND form, in which fn = 1 lets the output swing and grounds the channel.

**The first cut's coarse range was a quarter of what the corners need.** Feedback on the stack
midpoints through nfets driven by the Schmitt node only shifts the switching threshold, so the
added delay is bounded by the input edge time: code 15 added 55 ps a stage. Driving full-swing
feedback from the output made the cell a latch and stalled the ring at high codes. The second
cut keeps output-driven feedback but long and narrow, which gives 75 ps over the coarse code at
tt with no stalled code at tt and ss. At ff the ring still stalls at band 15 with fine code 0,
so this is open.

**Fine steps were not monotonic at the binary carries.** With the tri-state DCVs' inputs on
the output side, one unit switched 0.59 ps against 0.28 ps for a binary unit, so each carry
stepped backwards by about 7 LSB. Moving the tri-state input device to the rail side cuts a
unit to about 0.1 ps, so every carry now steps forward (monotonic, DNL > -1 LSB) at the price of
larger positive DNL at the carries.

**That fix went too far: the carries stepped 6.5 LSB forward.** A stage sweep at tt with a
relative tolerance of 1e-4 gave 0.052 ps a tri-state unit against 1.59 ps for the carry from
code 7 to 8, so seven units of a code of eight did almost nothing and the bang-bang loop would
toggle across a step of about 7 LSB. The line bench had not shown it: at 50 steps a period its
periods scattered by 3 to 5 ps from cycle to cycle, more than the steps it was measuring. The
tri-state units now keep the pfet input on the rail side and put the nfet input beside the
unit's output (one minimum nfet's gate charge, 1/8 of the 8 LSB binary unit's channel):
0.268 ps a unit, 0.083 ps at the 7 to 8 carry (DNL -0.66), 0.046 ps at 15 to 16 in band 0,
monotonic. The line bench now runs its carry sweep at 200 steps a period and a relative
tolerance of 1e-4, every case for the same time, and compares the same cycles of each case.
At ff the ring's carries from stage code 7 to 8 still step 1.5 to 1.7 mean steps (0.46 to
0.61 ps against 0.36 ps), although a one-stage sweep at ff showed the units balanced; this is
open.

**The ring died five cycles after unpark in the first closed-loop run.** Each side of a stage is
non-inverting, so a side on its own is a loop of eight non-inverting delays that only carries
the pulse; the cross pair must hold the two sides complementary. At 0.84/0.42 um it could not,
the pulse width drifted by the rise-fall difference every trip, and the ring fell into the
all-low common-mode state within 6 ns (the short ring runs of the bench had ended before
that). The cross pair is now 3/1.5 um, about a third of the output inverter, and the stack and
output nfets are wider for equal rise and fall; the ring then runs 30 ns at every tested code
at tt and ss.

**A segment gate under 0.42 um stopped the netlist** ("could not find a valid modelname").
The kit has no model bin under 0.42 um, so every width is at least 0.42 um and the weak
segments get their weight from length instead.

**The line bench took over an hour a corner.** One ngspice process a case spent about 60 s on
netlist expansion; the bench now runs every case in one process from a `.control` loop. The
deck still holds about 1,300 devices, mostly lane-sampler loads and code drivers, so the lane
sampler is cut to the devices that its clock sees and the code lines are driven by kit
inverters instead of buffers.

## Divider

**A keeper fought the evaluating edge.** An X-node keeper switched by the plain clock, with
L = 1 um, pulled X down to 1.05 V while Y evaluated, so Qb and clk_div moved up to 500 ps after
the edge. The keepers are now switched by a late keeper clock (kc, two gates after the clock,
falling with ckb) and are weaker (L = 0.3 to 0.5 um).

**A delay-line keeper clock was far too late.** A long-L inverter made it about 250 ps late, so
at 1.6 GHz the keepers were still on in the clock's low half, Y precharged only to 0.6 V and
the count failed. kc is now a NOR of ckb and a delayed clock, which turns off before the
precharge starts.

**An unclocked Qb keeper slowed every write.** A weak feedback inverter on Qb fought stage 3 on
every write. It is now clocked by ck/ckb and off while the clock is high.

**The divider bench released the preset on a clock edge.** At 1.6 GHz about 255 ps through the
bench's and2/or2/buf_2 moved a clock edge onto the preset release and shifted the count by one.
The release now falls in the middle of the clock's high half.

**st7 and clk_div come 300 to 530 ps after the clock (aim 150 ps).** About 100 ps each in the
two-stage clock buffer, the flop and the decoding NAND. It still comes well before the window
opens (about 1.2 ns of margin at tt), so it is left; clocking the flops straight from the tap
would save about 100 ps for 35 fF more on t1.

## Select-pulse generator

**The phase splitter was starved.** The edge latch's node drove the splitter and its cross pair
directly, so it was dragged to mid-rail and ref to refp took 408 ps. Two buffer stages now sit
before the splitter (251 ps at tt).

**The status latches stayed open for the whole topen pulse.** A reference edge inside the
~75 ps pulse flipped "late" after the window had opened. The reference level is now frozen at
topen rising, and the window and the status both use the frozen bit.

**Charge sharing glitched sel to 0.27 V in a skipped window.** The three-high stack driving
openb shared charge with its inner nodes. It is now two-high, with the static enable on a wide
device at the bottom and a small pull-up on the inner node.

**Park was taken 170 ps after the own edge.** The park path was four gates long, so the levels
did not match. Park now goes through the window's own fast path.

**A weak pull-up on openb held the window open 150 ps too long.** At 1 um it left openb low for
about 300 ps after opening; it is 3 um now.

**An RC replica delay did not track the corner.** The kit's 2 kOhm/sq poly resistor in ngspice
ignores its temperature coefficient in the voltage-dependent model (+15 % at ss, -15 % at ff),
and raised an operating-point error that voids a run. The replicas are gates only.

**The window opens 15 ps before the own edge at tt (limit 40 to 150 ps) and closes 474 ps after
it (limit 250 to 450 ps).** The tap buffer takes 114 ps at tt and 148 ps at ss with its loads,
against the ~40 ps the plan assumed, so t3b arrives only 80 ps ahead of the own edge and the
two gates that drive the mux select take most of that. The close, counted from town by gates
alone, spreads about 1.9 times from ff to ss, which a 250 to 450 ps window cannot hold. Both
are open: the window should open from an earlier tap with a replica delay, and close on a
replica of the stage rather than of gates.

**refp and refn are 9 ps apart on the falling edge at tt (limit 2 ps).** The rising edge, which
injects, is within about 1 ps. The falling edge drives the line only in park; it is open.

## Buffers, detector and bench loads

**The lane sampler never fired.** Its data bias sat at 0.67 to 0.75 V because the divider's
pfet was too weak, so the StrongARM never evaluated. The divider was resized (pfet 2/0.5, nfet
0.42/8, later 1/1 and 0.42/4 for a shared common mode) to about 0.85 to 0.9 V.

**`>` in an ngspice `.control` block is a redirection.** `let q = qe > hv` wrote a file instead
of comparing, so the detector sweep read garbage. Benches use `gt`, `lt`, `eq` and `ne`.

**The detector's offset was +44.5 ps.** The StrongARM decides about 45 ps after its clock
crosses VDD/2, and the matched clock buffer cancels none of that. A two-inverter data delay
inside bbpd, with the clock path's dummy load as the trim, brings it to -3.8 ps at tt.

**The detector bench skewed its own data pair.** The kit buffer falls about 28 ps later than
it rises, so s4 lagged s4b. The s4 source is advanced by 28 ps and the offset is taken from the
midpoint of the two crossings.

**One detector output stalled at 0.8 V when the data moved during evaluation.** The winning
side lost its path to ground. An always-on nfet between the inner nodes holds it.

**The detector's offset moved 11 ps from tt to ss.** The large precharge devices delayed the
start of evaluation at ss. Smaller precharge devices cut the spread to 8.4 ps (tt -3.8, ss
+4.6, ff -2.5 ps). Removing the inner precharge cut it to 4 ps but added 3 ps of hysteresis.

**The detector had 3.1 ps of hysteresis.** With a NAND SR latch the offset depended on the
previous decision, because the latch loaded the two outputs differently in each state.
Inverters on both outputs and a NOR latch bring it under 0.3 ps.

**Tap and phase path mismatch was 5.8 ps at 3 sigma (budget 2 ps).** The tap buffer's first
nfet was 0.8/0.15 um, where the kit's mismatch is about 2.65 times that of a large device. At
1.4/0.25 um (pfet 3.2/0.2 um) it is 3.3 ps, still a miss; the detector's own offset sigma is
4.3 ps against 2 ps, set by its small data-delay inverters. Both are open.

## Logic and co-simulation

**An 83-bit d_cosim output gave no outputs, silently.** ngspice's Icarus shim (ivlng) keeps each
port in one 32-bit word. The co-simulation top now has three output ports of at most 32 bits,
and the deck still lists the 83 nodes in one bracket.

**Bit order of d_cosim ports.** ivlng maps the first node of a port to its most significant bit,
so with `[20:0]` node 0 would have been din[20]. The wrapper declares ascending ranges, so the
bracket position is the bit index.

**`$fstrobe` with expressions stopped the logic without an error.** Icarus refused it when
ngspice loaded the design, and the run went on with every output at 0. The smoke deck caught
it; the per-cycle log now uses `$fdisplay` 1 ps after the clock edge.

**A `+log=path` plusarg broke the deck.** ngspice read the `=` in `sim_args` as a parameter
expression. The plusarg is now `+log+path`.

**The first reset test showed X.** `rst_n` was held at 0 from time 0, so the asynchronous reset
never saw an edge. This was a testbench fault: the bench now starts `rst_n` at X and drives it
low, as ivlng does.

**`$isunknown` reported X on an 83-bit concatenation whose bits were all known (Icarus 13).**
The reset test uses a reduction-XOR check instead, and a mutated copy of the bench showed that
it still catches an X.

## Loop bring-up

**The behavioural ring died at start-up.** The bench released the mux select 0.5 ns after the
starting reference pulse, before that edge had reached s4, so both feedback inputs were low and
the ring settled in its common-mode state (the dead state of design-review finding O3). The
ring decks now hold the select for 2.5 ns, longer than half a period in the slowest band.

**The loop deck stopped at 0.27 ns with "timestep too small" at a bridge.** The digital inverters
in front of the output bridges had 1 ps delays, whose breakpoints crowded the bridges' 50 ps
edges while the supplies ramped. They now have 10 ps delays.

**The loop at tt never locked: the window opened only 15 ps before the own edge.** The window
was opened from t3b, through a tap buffer (90 to 115 ps) and selgen's two opening gates (65 ps),
which left 15 ps of the stage's 195 ps lead at tt and opened the window 36 ps after the own edge
at ss. A reference edge more than 15 ps ahead of the own edge found the window closed; the mux
then switched to an already-high refp at the window's opening, which resets nothing, so the
phase error carried from cycle to cycle and the integral loop swung F by +-6 LSB and e by
+-90 ps without settling. A window tap (one inverter on the raw s3, with a dummy on every other
stage output) now opens the window 66 ps before the own edge at tt in the selgen bench (49 ps
at ss, 91 ps at ff) and 149 ps before it in the closed loop at tt. A path that stays inside 100
to 150 ps at every corner must take 64 to 72 ps at tt, less than selgen's own opening gates
take now, so row window_open is still open.

**With the window fixed, the tt loop settled 37 ps off the mux's zero.** The logic flagged lock
and F settled, but every own edge came 30 to 42 ps after refp at the mux, and each injection
stepped the phase back by that much (47 ps peak-to-peak TIE). The detector balanced its clock
(refp through a tap-buffer replica) against the own edge through the tap buffer, while the
injected edge reaches dstage0's output through the mux's pass gates about 37 ps later than an
own edge through the feedback input. Two inverters added to the detector's data paths moved its
balance at tt to e = -17 ps, inside the bench's 30 ps, and the tt loop locks. At ff the loop had
balanced at -18 ps before the change and balances at -63 ps after it, so it is flagged locked
by the logic but fails the bench's phase check: a fixed delay cannot hold the detector's zero on
the mux's over the corners. A detector clocked through a replica of the mux's reference path
would track them; it is not built yet.

**The bench stand-ins no longer close the loop with today's blocks.** The loop was first closed
on stand-ins (benches/behav/) and then on transistors, but the swaps were not recorded at the
time, so the chain was run again at tt on commit 82402f0 (`make loop-tt`, then
`make loop-swaps`), each run with the stand-ins named and every other block as transistors:

| run | stand-ins | result |
|---|---|---|
| 0 | every block | not locked: the window opens about 650 ps before the nearest own edge and closes 128 ps before it, and refp rises about 5 ns after the window, so no reference edge is injected; F drifts from 401 to 349 |
| 1 | dstage, selgen, div8, bbpd (buffers swapped in) | bench failed: no window in the last 20 reference cycles; 24 of 96 reference cycles injected, and some hold 48 output cycles |
| 2 | dstage, selgen, bbpd (div8 swapped in) | not locked: injected, with e averaging -95 ps over the last 20 reference cycles and the window still opening about 650 ps early |
| 3 | dstage, selgen (bbpd swapped in) | not locked: e averaging -139 ps over the last 20 reference cycles, and some reference cycles hold 40 to 80 output cycles |
| 4 | dstage (selgen swapped in) | bench failed: the stand-in ring stops 65 ns after unpark (the last s4b edge at 419 ns) |
| 5 | none | locked at tt (the loop bench, `make loop-tt`) |

Cause, as far as these runs show: the stand-ins were written for the first wiring, in which
selgen's window came from t3b through a tap buffer and the detector had no data delay, and
were not updated with the blocks. In run 0 the behavioural selgen opens two windows a
reference cycle, one ring period apart, both about 5 ns before the reference edge;
its div8 preset (500 ps after unpark) is the likely reason, not checked by a run of its own.
Why the stand-in ring stops in run 4 was not traced. Fix: none yet. The stand-ins serve only
bring-up; a stand-in ring fitted to the line bench at each corner is what the specification's
two-run split needs, and they will be refitted then.

## Revision 2: stage, selgen, detector and benches

**The Schmitt stack cost the fast band about 1.4x.** The first cut's stage (a two-high Schmitt
stack with feedback on its midpoints, then an output inverter) gave 188.5 ps a stage in the
fastest band at tt, so no band reached 640 MHz at ss (504 MHz at most). The stage is now a
latch-type Schmitt cell: an input inverter and an output inverter with lvt nfets, and gated
keepers from the output back onto the input inverter's node as the hysteresis segments.

**One side latched in the ring study.** With the n keepers at half the p keepers' width, band 15
and then band 8 stopped at tt: one side's inner node never rose and both outputs sat high. The
nfet is about three times stronger, so the n keeper beat the input pfet first. The n keepers
are now about a quarter of the p width.

**Band 0 died at tt.** With the inverters at 6/3 and 9/4.5 um and a 1/0.5 um cross pair, the
high pulses shrank on every trip until the ring stopped: the lvt nfets made falls faster than
rises and the weak cross pair could not restore the duty cycle. Both inverters now have p/n of
about 2.3 and the cross pair is 1.2/0.6 um. That sizing still let the falling side run 118 ps ahead
(the loop's cycle after an injection, below); the output inverter is now p/n 3.1 and the cross
pair 2.4/1.2 um.

**Long n keepers slowed the fast band.** Keepers at L = 0.6 um put about 15 fF of gate on the
output, and wide keepers put junction on the inner node: the fastest band at tt went from 119
to 139 ps. The n keepers are now narrow at L = 0.15 um, with the c/cb gate device beside the
inner node, so that node sees one junction a segment.

**The keepers cap the slow end at ff.** At ff the keepers latch first (keepers 1.43 times the
first sizing, with a 5/2.5 um input inverter, latched from band 11 at ff while ss still ran at
band 14), and the first sizing that held at ff gave a slowest band of 188.5 ps at ff (663 MHz),
short of 640 MHz. The keepers were scaled by 1.25 (ring study at ff: 1.15 gave 224.8 ps, 1.25
gave 256.0 ps, 1.4 gave 301.6 ps and 1.5 latched in band 15), which reaches 640 MHz at ff but
slows the fast band at ss by about 4 %. The cell gives about 2x of delay from its keepers before
the latch point, against the 2.5x that 540 to 740 MHz needs at every corner.

**A tri-state unit with its nfet input beside the output stepped twice its share.** It gave
0.146 ps against an 8-LSB unit's 0.073 ps a LSB, so the carry from 7 to 8 stepped -0.28 ps. The
pfet input now sits beside the unit's output and the binary units are 0.45 to 3.6 um wide.

**NOR DCVs gave no step.** A NOR DCV of the same devices moved the stage by -0.3 ps for 64 LSB
(its held output keeps the channel formed) and added 12 ps of fixed load, against +6 ps for the
NAND form. The stage keeps the NAND form (ring study at tt, band 0).

**The line's supply floated in every deck.** ngspice 45 reads a node of an instance line with
more than 100 nodes as a parameter when it has a parameter's name, so the header's `.param vdd`
turned the line's `vdd` node into a new, undriven node `{vdd}` once the tap buffers and window
taps moved into the line (103 ports): inner highs sat at 1.33 V and the ring never ran. The top
level and the benches now name the supply net `vpwr` or `supply` on the line's instance.

**The window opening took 101 ps at tt.** Two series pfets into about 50 fF of mux gates took
68 ps. They are now 24 um wide and the window tap is a 10 um low-threshold nfet: 68 ps at tt,
92 ps at ss in the selgen bench.

**A 400 ps early reference still opened the window.** Disarming went through three gates, about
250 ps. The select gate is now armed by nand(arm, refn), so a reference that reached the mux
before the opening keeps the window shut.

**The window closed before the injected edge was through.** With the latch set gated by the
edge latch's output, an on-time reference left no latched window and sel fell 240 ps after the
own edge. The window latch now records that sel itself rose.

**A closed sel was bumped to 0.27 V.** The opening stack's inner node shared charge with sel and
the window tap's pfet coupled into it. The window tap's pfet now sits on the rail side.

**Closing from s2 missed 450 ps at ss.** The close on s2 itself (390 ps after the own edge in
lock) plus a one-gate close path reached 472 ps at ss, and the close device was a 6 um gate on
the tap, copied onto all eight taps, which slowed the ring by 7 to 9 %. Four inverters after s1
made the close 475 ps at ss. The close now takes s1 through two inverters: 330, 406 and 277 ps
after the own edge at tt, ss and ff (selgen bench), with a 0.84/1.68 um inverter on the tap.

**The reference pair's skew grew to 24 and 31 ps.** Sizing selgen's output pair like the new
stage's output inverter (10/4.2 um lvt) undid the trim of its splitter, which had been set for
an 8/5 um pair. The 8/5 pair is back: -1.6 and +2.4 ps at tt, but -15.6 and +15.2 ps at ss.

**The timeout took 1.2 ns.** Six long inverters; now four, two of them at L = 0.2 um.

**The edge latch cleared from t4 held refp for 1.27 ns.** It now clears from selgen's s2 (s1
through two inverters).

**A pfet-pair StrongARM on the replicas never decided.** Both replica nodes rise to VDD and turn
the pair off. The detector compares the slow rising replica nodes with an nfet pair; an nfet
pair on the falling copies had called an own edge 400 ps late "early" through Cgd kickback.

**The loop's ring ran 0.78 % slow at 50 steps a cycle.** At 50 time steps an output cycle the
free ring's period read 12 ps longer than at 200 (band 0, F 99, tt), so when the step fell at
lock the own edge moved about 90 ps at the detector and the loop had to settle again, 28 LSB
away. The loop run now keeps one step, 100 an output cycle, from unpark to its end.

**A ring run's band estimate fell below band 0.** At tt, 640 MHz was faster than band 0 at mid F
and the log-linear estimate went negative. It is clamped to 0..15 and the band's two ends decide.

**The line bench's operating points took most of its time at ff.** Every case's operating point
failed dynamic gmin stepping at ff and fell back to true gmin stepping, 4 to 6 s each, 58 times.
Not fixed yet: the ff line run took 26.6 CPU-minutes in CI's run of d52bbd1 against its 10. One
operating point a deck, with the codes stepped inside one transient, is the next attempt.

**Range, overlap and fine step: three attempts.** The specification's 540 to 740 MHz at every
corner needs the stage to span about 2.5x at ff, from the fastest band at ss (at most 169 ps)
to the slowest at ff (at least 231 ps). Attempt 1, the first cut (Schmitt stack): 504 MHz at ss,
no band at 640 MHz there. Attempt 2, the latch-type cell with the first keeper sizing, in a ring
study without the top's tap loads: 743 MHz at ss, but 663 MHz at the slowest band at ff, short of
640 MHz. Attempt 3, keepers scaled by 1.25 and every tap carrying the detector's and selgen's
input copies (line bench, schematic): 302 to 644 MHz at ss, 373 to 875 MHz at tt; 640 MHz is
reached at every corner, but range_high misses at ss, and the fine range (about 7.5 % of the
stage) no longer covers the band steps (up to 9 % near the keepers' latch point), so bands
gap or barely overlap (-0.2 % at ss, 0.13 % at tt); the largest carry step is 2.5 mean steps,
the binary units outweighing the tri-state units. A study of binary units at L = 1 um (ring at
tt and ss) widened the fine range 1.77 times but slowed the fastest band at ss by 2.3 %, which
would take 640 MHz out of reach at ss. The cell's keeper range (about 2x before the latch point)
is short of the 2.5x the limits need; a band load switched by a coarse bit, or lighter tap
loads, are the next steps.

**The loop's cycle after an injection runs 50 ps long.** In the tt loop run the detector holds e
at 0.2 ps, but the injected edge reaches ph0 8 ps later than an own edge and the ring's period
after each injection reads 1606, 1568 and 1559 ps before it settles at 1555 ps, so the free ring
runs 7 ps a cycle fast and the phases carry 54 ps of TIE. Cause: the ring is one loop of eight
non-inverting stages carrying a rising and a falling edge, held half a loop apart only by the
cross pairs, and the stage's falling edge was faster (output inverter p/n 10/4.2 with an lvt
nfet). In the free ring the falling side ran 118 ps ahead of the rising side (study ring of the
line, band 7, F 214, tt; 141 ps at band 0, 126 ps at ss band 0) and ph0's duty cycle was 42 %;
each injection lines the two sides up again (refp and refn within 1.2 ps), and the skew grew
back over three cycles (ph0's high time 761, 705, 693, 689 ps after an injection). Two sizings
that moved one side alone collapsed the ring to all nodes high (output p 14 at band 0, and band
15 at ff with p 13 and the 1.2/0.6 cross pair). Fix: output p 13 (p/n 3.1), cross pair 2.4/1.2,
n keepers of weights 4 and 8 at 0.85 and 1.6 um; free-ring skew -9 to +39 ps at tt, +12 to -145
at ss, -6 to +115 at ff from band 0 to band 15 (bands 0, 7, 11 and 15 at F 214 run at every
corner in the study rings); band 0 at tt runs 847 MHz against 854 before.

**At ss the loop found no balance.** Started at F 40 from the search's F 48 (band 0), the ss loop
decided early every cycle and walked F to 111 by the end of its 1.3 us run, with mean e -218 ps
and the window opening 34 ps after the own edge. With the matched-edge stage (loop bench,
`signoff sim signoff/mdll.toml loop --corner ss` on 8357271) the search's code is F 200 and the
loop, started at F 192, swings F between 177 and 216 while e runs from +143 to -249 and back to
+322 ps: e changes like an accumulated phase, its rate zero near F 196 to 200, the search's
code, so the reference is not replacing the ring's edge. sel stays below 0.1 V through most
windows (never above 0.08 V from 380 to 450 ns) while the injected status stays high. Cause, from a
probe run of the same deck to 460 ns with selgen's internal nodes saved: div8's state 7 rises
632 ps before the reference edge and selgen's enable 471 ps before it, but topen (the window
tap's edge) has already risen 552 ps before it, so arm = enable & topendb waits for the end of
that topen pulse and rises 177 ps after the reference edge; armqb never falls and sel never
opens. In the selgen bench state 7 is a timed source placed ahead of the window, so the race
between div8 and the window tap is not exercised there. Not fixed yet: enable must be settled
before the topen pulse that opens the window at every corner (state 7 taken half a cycle
earlier, or enable sampled on the edge before), and the selgen bench must clock state 7 from a
real div8 on the chain.

**The loop bench found no logic in a folder with capitals.** ngspice lowercases the model line,
so d_cosim looked for the logic's image under a lowercased path, ran the deck with no logic and
left no logic log (the bench failed on that). The image is now copied into the run folder and
named without a path.

**The line bench's ff run took 33 CPU-minutes.** At ff (-40 C) a band case's transient takes
about 12 Newton iterations a time point against 5 at tt, with a quarter of its points rejected
(one case: 58 s at ff, 12.6 s at tt); the operating points' gmin stepping is a smaller share.
Gear integration cut one case to 37 s but changes the integration the figures rest on; not
taken. Not fixed.

**The tt loop came back 3 of its 8 LSB.** With the search's rings at the loop's step, the search
picked F 307 (639.80 MHz; 640.24 MHz at F 304) and the tt loop, started at 315, balanced at 312
with mean e +5.25 ps (CI's run of 24217e6). About 2 LSB of that is the detector's zero (the bbpd
bench reads a 6.4 ps offset at tt); the rest is a closed-loop ring about 11 ps per eight cycles
faster than the free ring at the same code. Not fixed yet: the search must run with injection
(the closed-loop deck at fixed codes, e aimed at the detector's measured zero) for its code to
be the loop's balance.

**The ss loop's windows never opened: the arm waited for topen's long high phase.** Found in a
ring study of the analog core at ss (band 0, F 200, injection on): the window tap's output wtap
falls fast on s3b's rise (a 10 um lvt nfet) but rises slowly on s3b's fall (a 1.5 um pfet into
selgen's 24 um opening pfet), 268 ps at ss, so selgen's topen stays high for about 1100 of the
1563 ps cycle. arm = enable & topendb could only rise three long inverters (405 ps at ss) after
topen fell, which came 28 ps before the next s3b rise; the arm then came after the window tap's
edge and no window opened. Fix: arm = enable & fresh, fresh = nand(topen, topend2), which rises
one gate after topen falls and falls two gates into the next high phase; topen's inverter got a
wider nfet, so it falls early on wtap's slow rise. The select gate is now armed 146 ps before
the window tap's edge at ss, 279 ps at tt and 325 ps at ff (selgen bench, row window_arming).

**The loop's window lead was not the selgen bench's.** The old selgen in the same ring study
(tt band 7 F 307, ff band 12 F 141): at tt armqb fell 61 ps after wtap, so the window opened on
the arm and led the own edge by 69 ps, as the tt loop's 69.8 ps; at ff armqb fell 61 ps before
wtap, so the tap opened it, 147 ps ahead, as the loop's 146.9. The chain bench missed both: its
chain idled between cases, so topen's high phase of the cycle before never delayed the arm, and
at ff its chain ran 171.2 ps a stage at the search's code against 195.3 ps in lock, which took
22 ps off the lead (124.1 ps). Fix: the selgen bench now runs the analog core's own ring (the
top's blocks, div8 clocked by t1, the detector) at each corner's balance code and at the loop
run's step, so state 7 is div8's own and every load is the loop's.

**The close waited for the arm's end at ss.** In the ring the injected edge reached selgen's s2
341 ps after refp at ss, but the pull-down's second device was gated by armb, which rose only
at 396 ps (the arm ends two long inverters into topen's high phase), so sel fell 458 ps after
the own edge (450 is the bound). The pull-down's arming device is now gated by armqb, which
rises one gate after the reference edge: 392 ps at ss in the selgen bench. With that gate at
8 um the timeout reached 645 ps at ss; one of its two long inverters is now at L = 0.15 um and
the timeout's pull-down 4 um wide: 620 ps. A wider close device (10 um) and s2 driver, tried
with it, gained 4 ps and let a parked reference pulse pull sel to 87 % of the supply at tt
(park_ok 0), so they were taken back.

**The chain bench's leads did not hold in the ring.** With every reference edge a period after
the one before, the on-time case met leads of +14, +66 and -39 ps at tt, ss and ff at the
loop's balance codes, although the loop balanced at +5.0, +12.2 and -0.3 ps of mean e there
(loop runs of the revision with the new arming, `signoff sim signoff/mdll.toml loop`). The
bench's ring, with static codes and no logic, runs those offsets per eight cycles; their
source was not found. The bench places its edges by them (typed in by corner) and prints the
lead each case met.

**The first window after a park comes about 100 ps late at ss.** After unpark at ss the ring's
first own edge came 134 to 178 ps after the on-time reference edge (10 to 20 ps at tt and ff),
and the ring settles after the first injection. The ss loop started 16 LSB fast still injected
its first window (e = +123 ps, inside the 106 ps lead plus the injected edge's hold). Not fixed:
a relock after a long park at ss must be checked in the model.

**The cut case has nothing to test at ss.** The 70 ps reference pulse of the selgen bench's cut
case never gets through the kit buffer that drives ref_in at ss (ref_in peaks at 0.18 V), so
there is no edge to check and cut_ok is 0 there; the window times out instead.

**The ff loop's TIE is the injection's pull, not noise.** In a development ff loop run (band 12,
F 144, mean e -0.25 ps, `signoff sim signoff/mdll.toml loop --corner ff`) ph0 runs 1567 ps for six cycles, then 1545 and 1554 ps. At the mux the ring's
two sides show the cause: in the cycle of an injection s4b is high 794 ps against 822 ps, and
s4 rises 758 ps after s4b against 783 ps, so the edge injected from refp reaches s1 about 28 ps
sooner than an own edge arriving at the mux at the same instant would have, and the falling
side's edge injected from refn 25 ps sooner. The detector balances the edges at the mux inputs,
so in lock the free ring sits 4.5 ps a cycle slow and each injection pulls the phase back about
35 ps over two cycles: the eight phases carry that sawtooth, 33.3 ps peak to peak. The mend is
in the mux's two pass paths (their drive and sel's overshoot above the supply while the window
is open) or in moving the detector's zero past the mux; both belong to the stage revision.

**The loop run cost 56 to 59 CPU-minutes a corner.** Started 16 LSB fast, F travels 19 to 24
LSB at 1 LSB a cycle before the 16-cycle lock count and the 22 locked cycles, and unpark comes
at 354 ns (two clk_div edges for the reset synchroniser and two in PARK, 10 MHz while parked).
Runs of the tt deck to 450 and 550 ns, read by ngspice's rusage: the sine that held the step
from unpark on cut the step to about T/160 and had a third of the time points rejected, so the
100 ns of tracking took 62000 Newton iterations against 32500 with a plain tmax of T/90; the
lane samplers took about a quarter of the time (the first 450 ns without them: 308 against
415 s). Fix: one tmax of T/90 for the whole run (the
parked part then costs about 13000 iterations more); the search's rings and the selgen bench
run at the same step.

**The ss loop flagged lock 1.5 LSB short of its balance.** In CI's run of d632919 the ss loop
(band 0, F 162 to 195) raised the lock flag at F 194 with its balance between 195 and 196; at
the locked gain of 1/8 LSB it needed about twelve cycles of early decisions to get there, and
the lock test's 20 cycles, from two cycles after the flag, read 75 % early (30 to 70 % is the
bound), so locked was 0 although every cycle injected and |e - mean e| stayed within 1.9 ps.
Fix: the transistor run takes the locked gain of 1/4 LSB (kisel 2, one of the register's
three values) and runs 24 cycles after the flag, so the window starts once the last LSB is
taken.

## Stage revision 3

**The keepers' gates cost the fastest band at ss more than the keepers are worth there.** Ring
studies of the line at ss, band 0, F 0 (a kick through the reference pair, then free; stage delay
is the period over eight): revision 2 ran 192.0 ps a stage with the detector's and selgen's input
copies on every ring node, 180.9 without them, and 165.6 with the keepers' gates moved onto a
keeper driver (two small inverters from the output). Fix: the driver, the copies off the ring
nodes (the detector and the timeout now read tap buffers and window taps), then the input and
output inverters at 7.5/3.2 and 16.5/5.3 um and a cross pair of 3.0/1.5 um, 158.7 ps a stage.

**The n keepers put ff's slowest band on a cliff.** With the driver, the keepers' delay keeps
the new state from being held for a gate or two, so the slow end needs wider keepers, and at ff
the falling edge's n keepers set it: at 1.1 times the revision-2 widths, band 15 ran 223 ps a
stage with the n keepers at 0.9 of that and 286 ps at 1.0 (skew +454 ps between the sides).
The shipped widths are 1.18 (p) and 1.06 (n) times revision 2: 266 ps at ff band 15 with NAND
DCVs, 273 with NOR, every band running at tt, ss, ff and both crossings.

**A weaker cross pair lets ss's slow band die.** At 1.8/0.9 um (1.7 ps faster at ss band 0) the
ring at ss band 15 fell to both sides low after three cycles: near the slow end the n and p
keepers' balance moves with temperature, and hot the falling side runs ahead until the high
pulse vanishes. The pair stays at 3.0/1.5 um; band 15's skew is then +120 ps at ff, 0 at tt and
-312 ps at ss, and +251 ps slow and cold (ss devices, -40 C, 1.71 V).

**Wider inverters buy speed only with wider keepers.** Input 8.5/3.6 and output 18.5/5.9 um ran
156.6 ps a stage at ss band 0 but band 15 at ff fell to 192 ps (250 needed); with the keepers
1.15 times wider band 15 came back to 279 ps, band 0 at ss went back to 158.7 ps (the keepers'
junctions on y) and band 15 at ss ran with -616 ps of skew. Kept: 7.5/3.2 and 16.5/5.3 um.

**The NOR binary DCV steps when its input pfet sits beside the unit output.** The NOR tried
before had its input nfet beside the held output, whose channel stays formed whatever the
enable (-0.3 ps for 64 LSB). With the enable pfet at the supply and an L = 0.5 input pfet beside
the output (enable active low, so the logic drives fnb), a 6.72 um unit steps +4.66 ps a stage
at tt band 0 against +4.62 for the NAND form, +6.62 against +5.83 at ss and +3.30 against +3.67
at ff (ring study on revision 2's stage, 64-LSB unit of every stage switched), for 1.5 times
the NAND form's fixed load (4.48 against 2.99 ps a stage at tt). The 8-LSB unit at 0.84 um, an
eighth of 6.72, stepped 17 to 20 % too far (its two minimum nfets add their own share); at
0.69 um it is within 2 % at every corner. The stage keeps the NOR form the specification names;
it costs the fastest band 2.7 ps a stage at ss (161.4 against 158.7).

**Selgen's close read from s1's tap buffer came late.** With s1 taken from t1 and selgen's own
two inverters kept, the close came 481 ps after the own edge at tt (selgen bench, 450 allowed):
t1, loaded by its phase buffer, div8 and the tap copies, took most of the 213 ps from s1 to s2.
Fix: the close reads s1n, the window tap that every ring node already carries as a dummy, through
one inverter (303 ps at tt), and the timeout reads s4b's window tap the same way (626 to 601 ps at
ss); the tap outputs then carry only div8's clock and the detector's replica, and their copies.

**The ff loop flagged lock 13 cycles before the run's end.** On the revision-3 stage the ff
ring search put 640 MHz at band 13, F 43, but the closed loop balanced at F 72 (development run
of 1695af2, `signoff sim signoff/mdll.toml loop --corner ff`): started at F 27, F travelled
44 LSB, the lock flag rose at cycle 88 and the 1.3 us run ended at cycle 101, so the 24 cycles
after the flag never came and locked read 0 although every window injected. Fix: the run goes
to 1.6 us; it still ends 24 cycles after the flag at the corners that lock sooner. The 29 LSB
between the free ring's code and the loop's balance is the injection's pull (P4): in lock the
ring runs slow by about 1 % and each injection pulls the phase back, so ff's TIE reads 42.7 ps.

**Only ph7 carries most of the TIE at tt and ss.** In the same runs ph0 to ph6 read 9.4 to
12.2 ps of TIE and ph7 17.0 ps at tt and 25.4 ps at ss. t4b, ph7's tap, now carries the
detector's data replica, whose StrongARM input kicks back once a reference cycle; revision 2
had the replica on the ring node s4b. Not mended yet (det_jitter stays pending).

**The fine range cannot cover the top band steps (band_overlap, three attempts on revision
3).** Ring studies at ff, stage delay at F 0 and F 508 (commit bfc7013): as built, bands 12 to
15 run 173.6-191.2, 195.2-216.1, 227.4-252.6 and 273.0-301.3 ps, gaps of 2.1, 5.2 and 7.5 %;
with the keepers 0.96 times as wide, bands 13 to 15 run 181.7-200.9, 205.1-227.9 and
240.3-266.4 ps, gaps of 2.1 and 5.4 %; with the binary units 1.4 times as wide, 200.4-228.6,
233.7-267.1 and 280.0-317.6 ps, gaps of 2.2 and 4.6 %, and band 0 at ss 3.0 ps slower (164.4 ps).
The top steps are 12 to 20 % because the delay curve steepens toward the latch point and four
additive segments give mirrored strength steps; a fine range of 10 to 14 % leaves gaps. Units
whose range grows with the band (on the keeper node y) are the remaining lever.

**The window closed 242 ps after the own edge in lock at ff, under its 250 ps bound.** The
selgen bench, at the search's code (band 13, F 43) and revision 2's ring offset, read 273 ps at
ff, but the loop in lock (F 72) read 284, 331 and 242 ps at tt, ss and ff (loop runs of e1dd116,
`signoff sim signoff/mdll.toml loop --corner C`): the bench did not sit at the loop's operating
point (bench_chain_loads). Fix: the close inverter's pfet from 2 to 1.4 um (s2 rising closes the
window), which adds 26.5 ps at ff and 16.5 ps at ss on the selgen bench (299.9 and 398.4 ps;
1.0 um gave 309.9 and 422.4 ps, too near ss's 450). In lock the close now comes 301.9, 351.9
and 256.5 ps after the own edge at tt, ss and ff (loop runs of b7b81e5), all three locked; ff's
close keeps 6.5 ps inside its bound. At ss the balance moved from F 320 to 318.9, where F
dithers across 318 to 320 and the worst TIE reads 27.5 ps instead of 25.2 (ph0 to ph6 11.2 to
12.3 ps instead of 8.8 to 10.1): the loop's TIE at ss follows where the balance falls on the
fine code's uneven steps (fine_step 4.76 at ss).

## CI's CPU time

**CI ran 232.8 CPU-minutes, 52.8 over the 180 it may use** (CI's run of a6c9ad9): the loop
128.6 (44.7, 32.0 and 51.9 at tt, ss and ff), the line 60.9 (11.9, 11.2, 37.8), selgen 14.1,
the faults 5.4, the other benches 23.8. Three attempts on this revision, development runs of
e1dd116 and its changes (`signoff sim signoff/mdll.toml BENCH --corner C`, eight runs side by
side):

1. *Line bench on KLU, and guesses nearer the band.* The line's decks ran on Sparse 1.3; KLU
   took 0.58 of the analysis time with the same iterations and the same period to the last
   digit (ff, band 1, F 0, at 50 and 200 steps a period). The first band case was guessed at
   eight of tt's slowest stage (2.72 ns), so ff's band 0 ran 16 cycles for 100 CPU-seconds;
   it is now guessed at 1.6 ns. A band's F 0 is guessed with the step between the two bands
   before it (from the last slow end alone ff's band 15 at F 0, past a 7.5 % gap, ran short
   and ran again), and band cases read three cycles instead of four. Kept: the line takes
   8.7, 8.3 and 23.3 CPU-minutes at tt, ss and ff (40.2 in all, from 60.9); the figures move by at most 0.11 % of
   overlap (tt -1.50 to -1.60 %, the three cycles include more of the start's settling).
   In CI's run of d995ee2, nine benches side by side on eight cores, the same bench took 12.2,
   12.0 and 30.6 CPU-minutes (54.8): CPU time grows with the machine's load.
   ff stays over its 10: every case's operating point fails Newton and dynamic gmin stepping
   and takes true gmin stepping (2.5 to 4 s), and the ring takes 10 Newton iterations a time
   point (same at 50 and 200 steps a period, with trtol 1 or itl4 30, with rshunt 1 GOhm or
   looser vntol: the edges set the iterations, not the step).
2. *Device bypass in the loop's decks* (`.option bypass=1`: a device whose terminals moved
   less than the Newton tolerance keeps its currents). The closed loop at ss took 1429 instead
   of 1883 CPU-seconds, but the tt search ring at band 10 F 158 ran 0.26 ps a period longer,
   the tt search moved its code by 10 LSB (F 148 for 158), and at ss every phase's TIE rose by
   about 2.2 ps (ph0 8.8 to 11.0 ps, worst 25.2 to 27.4 ps) and e's largest deviation from its
   mean from 0.93 to 2.31 ps: numerical noise in a noiseless run's jitter. Not kept.
3. *The line's codes stepped inside one transient* (one operating point a deck, the codes
   altered at a stop and the run resumed). ngspice takes the change, but the ring remembers:
   ff band 1 ran 762.2 ps at F 0, 808.1 ps at F 508, and back at F 0 764.7 ps, settling to
   762.2 only over about 15 ns (20 cycles), with wander of 0.3 ps; a case read after one or
   two cycles would carry the history of the case before it. Not kept.

What is left is the loop run's length. At ss it is 1086 ns: 354 ns parked (reset synchroniser
and two PARK cycles of clk_div, which runs at 10 MHz while the line is parked), 19 cycles of
travel, 13 of lock detection and the 24 of the locked window; at tt and ff the travel is 33
and 44 LSB because the balance sits 17 and 29 LSB above the free ring's 640 MHz code (the
injection's pull, P4). A parked ns costs about 1.15 CPU-seconds (the fixed step of T/90 over
the whole deck), a tracking ns about 2.1. Even with no travel beyond the 16 LSB start offset
the tt and ff runs would take about 34 CPU-minutes, over the 30 a corner past which the
specification has the loop shown by two runs (a settling run on behavioural oscillator and
dividers fitted to their benches at the corner, and ten reference cycles on transistors started
in lock). That needs the fitted behavioural parts of the loop model; until then CI's CPU stays
over its budget and the overrun is listed in signoff/pending (ci_cpu).

## Revision 4: the loop in two runs and the model

**The co-simulation smoke deck failed unnoticed.** Its lock checks were written for a count of
64, while the wrapper built the logic with 16, so smoke_ok read 0 (lock at 1168 ns, the deck
wanted 1500 to 1990 ns) and no row read it. The lock count is now an input of the logic (the
register value), the smoke deck gives it 64, and row cosim_smoke holds smoke_ok at 1.

**The first window after an unpark reads late.** In a transistor run at tt from F 167 (band 10),
with the presets loaded at the parked edge just before the unpark, the first window read
e = +16.9 ps where the loop's later windows put F 167 near -3 ps, so the logic's first decision
moved F away from its balance. Two causes showed in the waveforms. The band had just changed
(the reset's mid band to band 10) 12 ns before the unpark, and the ring remembers a code change
for about 15 ns; with one parked clk_div cycle between the preset load and the unpark (the
sequencer now waits one, which costs 100 ns of parked run) the first window read +9.4 ps. What
is left is the ring's start from the parked state: ph0's first period after the unpark ran
1572.3 ps against 1563.0 to 1563.3 ps for the next six (tt, band 10, F 167). At ss it is far
larger: from F 311 (band 4, balance 319.5) the first window read +101.7 ps and the second
+15.7 ps, where the run's later windows put F 311 near -8 ps, and the second window's decision
still moved F the wrong way. The logic now integrates from the third window after an unpark
(two windows, 25 ns, of a relock), the model takes the first period's excess as a measured block
parameter, unpark_ps, from the analog core's own open-loop run, and the transistor run's sign
check and the model's crossing count from the third window. The parked pulse's shape, which
the ring relaxes from, is the circuit's to mend.

**The Verilated logic's reset synchroniser never reset what it drives.** Verilated flops start at
0 and act only on edges, so an asynchronous reset held low from time 0 was never seen. The model
gives the logic one clk_div pulse with rst_n low at power-up, as the Icarus reset test drives a
real 1 to 0 reset edge.

**The ring's period crept for hundreds of ns after every start.** A binary DCV turned off floated
its enable node (between the enable pfet at the supply and the input pfet): it came up near
1.4 V and crept down toward the input pfet's threshold, and with it the unit's load, so the
free ring at tt, band 10, F 163 ran 1562.6 ps at 5 to 15 ns and 1560.0 ps at 300 to 400 ns. The
fitted settle run then balanced 20 LSB from the transistor run (F 152 against 175.6 at tt), whose
windows come 400 ns after its start. The enable nfet now holds that node low instead of the unit
output: the same ring runs 1559.0 ps from 5 ns to 400 ns. The line bench's rows moved little
(ss: f_max 768.2 to 770.9 MHz, overlap -3.95 to -3.60 %, fine_step 4.76 to 5.18; ff: overlap
-7.52 to -7.17 %, fine_step 1.72 to 1.64). The tri-state units still float their output and inner
nodes when off, as a tri-state inverter must; a free ring does not drift from them, but a case's
start (operating point or supply ramp) sets their charge for at least 30 cycles, which moves the
line bench's carry figures (below).

**CI failed on the model fault, which could catch nothing.** The fault fine_unit_wide is caught
by loop_bandwidth, and the model bench stopped at ff on its own ISF linearity check (9.8 %
against 5 %), so the row failed without the fault too and signoff failed the faults check (CI's
run of 3f53186, exit 2). The cause is below; with the model bench measuring at ff the row passes
without the fault.

**At ff the free ring's cycle is unstable in one direction.** A single 0.5 fC kick on the
middle stage's output (ff, band 13, F 70) moved the later edges 0.156 ps, and the difference
then grew about 7 % a period: 0.51 ps 16 periods on, 23 ps after 90; a kick 80 ns after the
start grew at the same rate, so it is the cycle's, not the start's (development runs of the
model bench's ISF deck with one kick). The two copies' periods stay equal (1564.1 ps) while the
difference grows. With all kicks in one copy, every kick carried the growth of those before it:
two single kicks at the same phase two periods apart read h = 0.319 and 0.379 ps/fC, and the
twins 8.2 % off twice the shift with the kicks half a period apart, 9.8 % with them a period and
a quarter apart, 13.7 % at half the charge. Two fits were tried on these runs and not kept: a
ramp beside each kick's shift (the ramp within the settled edges between kicks cannot be told
from the next kick's shift, and at two periods apart the rising and falling waves' own
difference, 0.05 ps rms, swamps it), and the whole schedule again at twice the charge (ratios
0.73 to 1.09 kick by kick, the growth again). The bench now runs a kind that fails the check
again with each kick in a copy of its own, read over one period after its settle time. In the
loop an injection sets the ring's edge every eight periods, over which the mode grows about 1.7
times; that growth is not in the model's noise, whose ff figures are estimates from the ISF's
first period after each kick. With each kick in a copy of its own the twins read 0.11 % off
twice the shift at ff and 0.13 % at ss on the output node, where the spread kicks had read 8.2
and 6.1 % (model bench, development runs). All twenty copies in one deck took 14 GB, and the
same deck at ss was killed for memory; four kicked copies a deck beside a free one take about
3.3 GB. The stage revision takes up the mode. The
first of these runs were made without the run folder's ngspice start file (compatibility mode
hsa), and the same deck then ran 1583.7 ps a period against 1564.1: a deck run by hand must
start from that file.

**The ISF's phases were read modulo a period that held the ring's start.** lpmeasure isf took
the phase reference's mean period over all its edges, the start's short first period too (1153
against 1564 ps at ff), so over a 15-period run the period read about 27 ps short and a kick in
the last 27 ps before the reference's rising edge was placed just after it; in a short deck of
kicked copies the error would have been about 100 ps. The reference's edges are now taken in the
window (--from, --to), as the free edges are, with a test of a ring started early.

**The single run's lock test read the window the run's end cuts.** make loop-full's lock test
took the last 20 windows, and the last had no whole count of output cycles (-1), so every
corner read locked = 0 although the flag rose at window 32 at tt and F held within a LSB for 24
windows (development runs of 3f53186). The table now ends at the last whole window, as the
transistor run's count already did; the same tables read locked = 1 at tt, ss and ff.

## CI's CPU time, revision 4

Three more attempts on the line bench (development runs beside the unchanged bench under the same
load, `signoff sim signoff/mdll.toml line --corner C`):

4. *Operating points without the failing Newton pass* (`.option noopiter`, straight to gmin
   stepping; Newton from the last case's end failed in nearly every case), and t1 saved alone.
   Kept: 7.55 to 7.01, 6.33 to 5.40 and 19.29 to 18.04 CPU-minutes at tt, ss and ff, figures
   equal to the last digit at tt and ff; at ss bands 11 to 15 moved by at most 0.13 % (overlap
   -3.952 to -3.935 %).
5. *Every case from a supply ramp with uic* (the plan's lever), select held to 1.5 ns. Not kept:
   ff took 10.1 CPU-minutes (7.9 at 100 steps a period in the band cases), but the carry figures
   moved by several LSB (tt: dnl_min -2.43 to -7.64, fine_step 3.10 to 1.62; ss: fine_step 4.76 to
   1.45): the off tri-state units' floating nodes keep their starting charge.
6. *Any other start of ff's operating points.* Not kept: each case's figure depends on how its
   operating point ended (true gmin, source stepping or the transient operating point; band 15
   F 0 read 2144.8 ps in the bench and 2185.5 ps alone).

At 50 steps a period the ring reads about 0.8 % long against 200 (tt band 7 F 0: 1285.9 against
1275.3 ps); the band cases are read at 50 and the carry sweep at 200.

Three attempts on the loop's own share (development runs, `signoff sim signoff/mdll.toml loop
--corner C`, each printing its CPU time):

1. *The loop in two runs.* The single run from park to lock took 39 to 60 CPU-minutes a corner
   (CI's run of d995ee2); the settle run (behavioural line and div8 fitted in the bench's own run)
   takes 5.3 to 8.8 and the transistor run from F 8 LSB below the settled balance 13 to 16, with
   the bench's own measurements (640 MHz code, curve, the core's open-loop run, the logic's
   delay) about 6. Kept.
2. *The settle run from the model's balance.* Started 16 LSB below the ring's 640 MHz code, the
   tt settle run balanced at F 152, 5 LSB above its start (a carry near the code steps back), and
   failed its travel test; started 16 LSB below the balance the model finds on the measured
   curve it travels 15 LSB. Kept.
3. *The held DCV enable node* (above). Before it, the tt transistor run started 31.6 LSB below
   its own balance and ran 50 windows (34.6 CPU-minutes for the bench); after it, 13.4 LSB and
   30 windows (27.4). Kept. The settle run still balances 5.6, 10.5 and -1.3 LSB from the
   transistor run at tt, ss and ff: the off tri-state units' floating nodes keep the history of a
   run's start, and the transistor run's windows come after 350 ns of park.

**CI did not finish in its 120 minutes (CI's run of 6bff903).** The fault fine_unit_wide,
caught by loop_bandwidth, ran the model bench again at every corner; with the model bench's new
event and logic cases and a machine about 1.8 times slower, the fault passed signoff's 60
minutes and the whole run took 8953 s. Fix: the project row loop_bandwidth_tt (the same bound at
tt alone), on which the fault is caught, so the fault runs the model bench once (4.44 MHz with
the slip against 2.51 clean, development run of 598eb85). CI's run of 42cae22 then took 6354 s,
the faults 24.7 minutes of it, SIGNOFF OPEN; its longest chain is still the loop bench at ff
(79.6 minutes), and the run stays over the 45 minutes and 180 CPU-minutes it may use (ci_cpu).

**CI ran out of time again (CI's run of 9989531).** On CI's own machine the loop bench took
87.3 to 89.3 minutes a corner against 72.9 to 79.6 on this one, and at ff it passed the 90
minutes its [[bench]] entry gives it: det_jitter had no figure at ff, the spec group failed and
the whole run took 7194 s (SIGNOFF FAIL). Cause: each bench ran its decks one after another,
so the loop bench's chain was the sum of its own measurements, the settle run and the
transistor run (at ff 14, 19 and 44 minutes), and the model bench's the sum of a dozen decks
(at ff the ISF's ten copy decks alone took 26 minutes), which the faults run again at tt.
Attempt 4 on the loop's own share: a bench's independent decks run side by side, up to three
ngspice runs at once (benches/spicerun.py, side_by_side): the core's run beside the logic's
delay and, on the model bench, the band ends, the sensitivities and the noise decks (the ISF's
kinds and copy decks beside each other); and the transistor run starts 8 LSB below the model's
balance on the measured parameters, beside the settle run instead of after it (the settle run's
balance had fallen within 1.5 LSB of the model's at every corner, the transistor run's 0.2 to
10.2 LSB from both). The decks are the same, so every figure but the transistor run's start
stays as it was; the CPU time does not change. And the transistor run's reference runs at four
times its rate for its first 24 edges while the line is parked, so the sequencer's first three
parked clk_div edges pass in 75 ns instead of about 300 (the ring stands still, and the last
parked edge and the unpark still come on 80 MHz edges): the run's park fell from 441.5 to
about 230 ns, at about 3 CPU-seconds a simulated ns. In development runs of this change
(`signoff sim signoff/mdll.toml loop --corner C`) the first window's e moved: at tt e at the
first window less the locked mean read -15.1 ps against -19.1 before, so model_agreement read
27.2 % at tt against 5.9 (its cause is not measured; the off fine units' floating nodes, which
keep a run's history, are the likely one).
CI's run of ad02ff6 then took 5414 s (SIGNOFF OPEN, 605.3 CPU-minutes): the loop bench 63 to
69 minutes, the model bench at ff 43.3, the faults 18.4. A first CI run of 68882d4, with the
model bench's decks at nice 5, was stopped at 63 minutes: beside the loop benches those decks
took two to three times their CPU time in wall time, and the model bench at ff, which signoff
starts ninth, was about to pass its 60 minutes; the model bench runs at normal priority since.

## The whole logic: sequencer, reference monitor, registers, band hop

Found by the logic bench and the model's event cases (`lpmodel logic-bench` and `lpmodel events`
on tests/cases/model/ci_{tt,ss,ff}.params, the model parameters of CI's run of 55afccf;
development runs before cda076d).

- *The lock count survived a park.* The lock detector held its count while TRACK was left, so
  after a stopped reference returned the flag rose 54 ns after the unpark (relock read 0.38 us).
  Cause: the detector only stopped counting when not enabled. Fix: a disabled detector drops its
  count, so every entry to TRACK counts afresh.
- *A failed calibration never retried.* The retry timer counted only in TRACK, while a part
  whose band can't reach the reference spends most cycles clamping and recounting. Fix: the
  timer counts in every state but the search, and its expiry raises the same request a host
  rearm does.
- *A band came to the line one edge before its F.* The coarse code left the sequencer's flop
  directly, while F's enables pass one more flop; a band switch at the end of a hop ran one
  cycle on the new band with the old F (e read 842 ps). Fix: the band, its complement, the hop
  mask and the hop band are registered beside the enables, and PARK waits two parked edges so
  the preset band reaches the line before the unpark (cosim_smoke's parked edge moved to match).
- *The hop's first trial was 89 LSB off.* A fixed first F shift of 256 LSB against the 345 the tt
  bands need put 26 ps into every trial window. First fix: the search's last two coarse trials
  are always neighbouring bands at F_MID, so their counts over the fine search's slope give a
  band step in LSB (the first try divided only while the fine search still ran, and never did
  at tt, where the search ends at the slope's trial). That step is the wrong pair's at ss (334
  LSB between bands 5 and 6 where the hop from 4 to 5 needs 241), and the first trial window
  read 37.6 ps. Second fix: after the search the found band's neighbour (up with F in the upper
  half) is counted at F 256 against the found band's own count there, one more count of 2048
  cycles. The trim's step starts at 32 LSB and halves at each sign change; a trial that skips a
  window, or finds no sign change in eight first-level windows, is given up and not tried again
  until the band changes or F comes back to its middle half (at ff, where bands 13 and 14 leave
  a gap, each retry cost a loss of lock).
- *A relock at ss recounted without end.* At ss the unpark's first period is 84.9 ps long
  against a lead of 105.0 ps, so after a recount (13 LSB a count) the first window often read
  late; every window then skipped, a recount found the same codes, and the case never relocked.
  Fixes: a count's codes enter TRACK 24 LSB on the fast side (the window takes an early own edge
  up to its close, about 300 ps, and a late one only up to its lead), as the loop runs already
  start on the fast side; a recount that reads within one count of its target leaves the next
  unpark's skips to TRACK and the loss-of-lock rule. A recount whose F leaves the band moves by
  the calibrated band step (two bands if one is not enough) instead of a whole band's range,
  and a second move goes into TRACK without a third count: supply drift at ss moved two bands
  in three recounts (21.1 us), now in two (15.5 us).
- *A limit cycle touching the clamp never recovered.* At ff after drift the balance sat at F 1
  of band 13; F touched 0 every few windows, which reset both the lock count and the clamp
  count, so TRACK ran on with neither lock nor recovery. Fix: the clamp count runs until F moves
  clear of its end (8 LSB), so a cycle that keeps touching the clamp moves a band. The case still
  fails at ff, where bands 12 and 13 leave a gap (band_overlap).
- *A window can open before the stage that times it.* At ff the band search runs bands whose
  stage (135 ps) is shorter than the window's lead (141.7 ps), and the model refused the run.
  Fix in the model: with injection off the window opens with the edge before the own edge
  (nothing integrates its decision); with injection on the run still fails.
- *Open: the ff bands' gaps.* At ff bands 12, 13 and 14 leave gaps, so a drift that needs a
  period inside one (clamp cases, -50 mV with +20 K while parked, the hop from band 13) has no
  band; the logic moves bands and recounts, and the cases stay listed misses of logic_bench and
  relock until the stage revision closes the gaps (band_overlap).

## Stage revision 4 (in progress)

**ph7 carried the detector's kickback.** The StrongARM's input pair sat on the replica pass
nodes themselves, so each evaluation kicked back through the replica's always-on pass onto t4b.
Measured on the bbpd bench's own tt deck (its chain of loaded stages, one transient each, the
own edge moved so that e at the mux is about 0; development runs of 42cae22, branch rev4):
against t4b with the taps' dummy pass in place of the detector, ph7's phase buffer output came
2.4 ps later on its rising edge and 4.8 ps later on its falling edge (184.2 against 181.8 ps,
213.5 against 208.7 ps after s4b). Attempt 1 (det_jitter): the input pair on a second inverter
past each replica's input inverter (data, clock, and refn's replica alike), the clock three
inverters past refn's tap instead of one. Same deck: 182.8 and 210.1 ps, within 1 ps of the
detector-free tap; the bbpd bench's zero unchanged at tt and ss, 0.3 ps at ff. In the loop
(development runs of the loop bench on branch rev4, against CI's run of 42cae22): at tt the
transistor run balanced at F 176.4 (175.5), mean e +6.71 ps (+4.91), pull +9.8 ps (+7.3), and
ph7's TIE read 17.3 ps against ph0 to ph6's 10.7 to 13.2 ps (before 15.4 against 8.3 to 10.6);
at ff nothing moved (TIE 42.3 ps, ph7 36.1, pull +45.2 ps); at ss the transistor run stopped at
553 ns on ngspice's "timestep too small" at selgen's node injdb (a static NAND3: inj, low,
idle). Not kept: the kickback is not the whole of ph7's excess (below).

**First cut of the injection zero: selgen's output pair replaced by a copy of the stage.**
Attempt 2 (injection_pull): the output pair (8/5 um) and its cross pair gave way to one dstage
instance (feedback pass on, the band's keepers from the coarse code, the fine bank at its middle
code, the 64 LSB unit on), driven by the splitter (spb into side a for refp, spa into side b).
Study runs of the analog core's open-loop run alone at the codes of CI's run of 42cae22
(`signoff sim benches/study.toml core_only --corner C` on branch rev4-selgen): refp rose in 75 /
77 / 74 ps and fell in 90 / 84 / 93 ps at tt / ss / ff (s4b 70 / 71 / 85 and 84 / 86 / 74 ps;
before, refp 83 / 104 / 64 and 34 / 44 / 29 ps), so the edges followed the ring at tt and ss but
not at ff, where band 13's output rises slower than it falls and the copy's did the reverse;
refn fell in 118 / 91 / 129 ps (the splitter's inverter and pass gate drive the copy's two sides
unequally). d_inj read +8.2 / -36.2 / +13.6 ps (before -4.2 / -27.1 / +19.1). The copy added
about 190 ps to the reference's way to the mux (d_ref 187.7 ps at tt), so the core deck's
schedule put the first on-time windows late at ss (three windows skipped), and selgen's refdl
and its idle sample, timed against the old path, would need the same delay. Not kept as is: the
copy's inputs need a matched pair (not the splitter), its fine bank the loop's balance code, and
selgen's timing the longer path.

**What an injection does to the ring, cycle by cycle.** Read from the transistor run's
waveforms of CI's run of ad02ff6 (closedloop.dat of the loop bench at each corner: rising
crossings of s4b, s1 and the phase buffer outputs after 300 ns, each s4b edge numbered k by the
cycles since the last one that came with the select high). Means over the run's windows, tt /
ss / ff:

| | tt | ss | ff |
|---|---|---|---|
| s4b's edge in the window cycle (k = 0) against ph6's, less the free cycles' | -9.2 ps | -8.8 ps | -8.4 ps |
| s4b's period ending at k = 0, less the free period | -9.6 ps | -9.3 ps | -10.3 ps |
| s4b to ph7 (tap buffer and phase buffer), k = 0 less free | -4.3 ps | -5.2 ps | -1.8 ps |
| s4b to s1, k = 0 (the injected edge) less free (195.8 / 195.3 / 195.7 ps) | +4.6 ps | +18.9 ps | -13.9 ps |
| s4b's period ending at k = 1, less free | +7.1 ps | +28.7 ps | -32.1 ps |

Three separate causes show. (1) s4b comes about 9 ps early in every window cycle at every
corner. The likely cause, not yet separated by a run from the select edge's coupling through
the pass: while the select is high, stage 0's feedback pass is off, so s4b drives the pass's
junctions alone and not the mux node behind it (the input inverter's 10.7 um of gate and the
other passes' junctions, roughly a fifth of the ring node's load). ph7 is the tap of s4b and
its rising edge is the one that meets the window, so ph7 alone carries this step: ph6 to ph7
reads 184.4 / 183.6 / 186.7 ps in the window cycle against 197.6 / 197.4 / 197.2 ps in the others
(ph2 to ph3, whose rising edge comes half a period later, 195.2 / 194.9 / 195.2 ps). (2) The tap
path from s4b to ph7 is 2 to 5 ps faster in the window cycle: the detector's evaluation, once a
reference cycle, kicks t4b through the data replica (attempt 1 moved this part). Attempt 2
below corrects this reading: with the window's load step held by a dummy pass the tap path's
step went too (s4b to ph7 224.77 against 224.75 ps at tt), so both parts are the load step. (3) The
injected edge reaches s1 later than an own edge at tt and ss and earlier at ff, and with e =
t_own - t_ref at the mux (mean e +4.3 / +11.7 / -4.4 ps in those windows) the reference path to
s1 reads 8.9 / 30.6 ps slower and 18.3 ps faster than the own path: refp's edges (rising 83 / 104
/ 64 ps) against s4b's (71 / 71 / 86 ps) and refn's lag behind refp (ref_pair_skew). s1 then
leaves the injection -9.6 - e - d_inj from where a free cycle would have put it (-5.0 / +9.6 /
-24.2 ps), and the cycle after adds an after-effect of its own (the ring's other edge, half a
period away, is not re-timed). The pull follows the sum: +7.1 / -9.4 / +42.2 ps. So the
architecture's bound on |mean e + d_inj| alone does not hold the pull: at tt mean e + d_inj (on
the model bench's core run) is +0.1 ps and the pull +7.1 ps, the window's load step making up
most of it.

Consequences for the revision. The load step is a circuit matter of the mux: a complementary
dummy pass on s4 and s4b (on while the window is open, into a copy of the mux node) would hold
their load, but it adds an off pass's junctions (about 3 to 4 fF) to those two nodes for good,
about 7 to 9 ps on stage 3 at ss against the phase spacing's systematic budget of 2 ps, or, to
keep the stages equal, on every ring node, which the fastest band at ss (162.1 ps against
stage_fast's 168.9) does not have room for. The step therefore waits for a faster stage (room
for the drawing) or a lighter mux. The edge mismatch is selgen's output stage (attempt 2 above).
Not changed in the circuits in this note: the figures are read from CI's waveforms.

**The injected pair against the ring's own pair.** The ring's two sides do not cross together:
in the same waveforms s4b rises 17.1 / 33.7 ps after s4 falls at tt / ss and 38.3 ps before it
at ff (free cycles; the rising and falling edges' keepers balance differently with temperature,
as dstage's header records), while refp rises 8.5 / 19.9 ps before refn falls at tt / ss and
0.7 ps after it at ff. So with refp on time against s4b, refn reaches side b 25.6 / 53.6 ps
later than s4 would at tt / ss and 39.0 ps earlier at ff, and side b's late or early edge drags
s1 through stage 0's cross pair: the reference path's excess at s1 (+8.9 / +30.6 / -18.3 ps,
above) is 0.35 to 0.57 of that mismatch, with its sign at every corner. The plan's bound on the
pair (ref_pair_skew, 2 ps) therefore serves the injection zero only with a ring whose own pair
is aligned too; with refp and refn aligned and the ring as it is, the mismatch would still be
-17 / -34 / +38 ps. Both are now studied: the ring's side skew against its cross pair and
keepers (stage study), and the reference pair on the selgen bench's netlist cut after its
on-time case (`signoff sim benches/study.toml skew --corner C`, which reads the bench's skew within
0.35 ps of CI's selgen bench: -9.35 / -25.47 / +0.11 ps rising, +10.44 / +22.33 / +3.78 ps falling).

Reference pair attempts on that study (refp less refn at VDD/2, rising / falling, tt, ss, ff;
the study of commit 4f760fa with each change below in selgen.spice; not kept):

| selgen change | tt | ss | ff |
|---|---|---|---|
| as built | -9.4 / +10.4 | -25.5 / +22.3 | +0.1 / +3.8 |
| splitter cross pair 3/3 um (from 0.42 um at L 0.3) | +0.6 / +3.5 | -11.1 / +11.1 | +5.9 / -0.8 |
| and the output cross pair doubled (3/6 um) | +12.3 / -10.2 | +3.9 / -4.2 | +13.9 / -11.2 |
| splitter cross pair 3/3 um, spb an inverter on qn (1.5/3 um) in place of the pass gate | +0.5 / -9.0 | -10.0 / -8.3 | +3.7 / -10.7 |

The last keeps the falling skew within 2.4 ps across the corners (an offset the sizing can
take), but every version leaves the rising skew at ss 10 to 14 ps below tt and ff: the pass
gate or the single inverter against the inverter pair does not track the hot, low-supply
corner. Given the ring's own pair above, no version is taken into the loop.

A third way was considered and not built: stage 0's side b keeps its feedback pass on, so only
side a is injected and the ring's own pair sets side b. The pair skews then no longer meet, but
the injection re-times the ring only in part (the cross pair holds s1 back by s1b's own edge),
which the loop model's full re-timing and the plan's d_inj do not describe.

**The ring's side skew against its cross pair and keepers** (free ring of the line at each
corner's 640 MHz code, `make side-skew`, commit 75375f3; it reads the loop's S within 0.3 ps).
S_rise (s4b's rising crossing less s4's falling one) is +16.8 / +34.0 / -38.3 ps at tt / ss / ff
and S_fall its negative: the offset is between the rising and the falling edges, not between
the sides. The cross pair 1.5 times (4.5/2.25 um) reads +12.7 / +21.3 / -21.5 ps for 3.6 ps a
stage more at ss band 0 (163.8 against 160.1 ps on this ring), twice (6.0/3.0 um) +10.7 / +15.0
/ -13.5 ps for 7.5 ps more (167.6 ps), leaving no room for the planned wiring. The n keepers
1.1 times brought tt to +0.6 ps but ss only to +29.2, and at ff the ring ran 16 % slower at its
code with S_rise -104.6 ps, band 15 at 362.9 ps a stage (267.5 as drawn) with S_rise -472 ps:
the keepers shift S by their strength at the band in use, not with temperature (ss's band 4
has one n keeper on, while ff's bands hold the n keepers near their latch point). Neither is
taken: the cross pair halves the largest skew at most within the room there is, and the
keepers cannot follow temperature.

**The window's load step held by a mirrored pass** (attempt 2 on det_jitter, study branch
rev4-muxdum, commit 750c0bd there; development run `signoff sim signoff/mdll.toml loop --corner
tt`). A leaf muxdum on s4 and s4b (a pass as stage 0's feedback pass but on while the select is
high, into a copy of the mux node: a second pass's junctions, the stage's input inverter
7.5/3.2 um, the mux node's wire; the copy held at vss on s4b and vdd on s4 while the select is
low, the levels those nodes have when a window opens) and a leaf passdum (an off pass's
junctions) on the other six ring nodes, so the eight stages stay equal. At tt the transistor run
locked from F 69 at F 81.0 (the added junctions slow the ring: the 640 MHz code moved from
F 174 to F 96 in band 10), mean e +2.43 ps, and the worst phase's TIE fell from 17.80 to 8.96 ps,
ph7 reading 8.09 ps among ph0 to ph6's 7.66 to 8.96; power 11.676 mW (11.701 without). Read
cycle by cycle as above: s4b in the window cycle now comes 1.7 ps late against ph6 (9.2 ps
early before), and s4b to ph7 is 224.77 against 224.75 ps, so the tap path's step went with the
load step: both parts of ph7's excess were the load step. The pull turned from +7.12 to -7.42
ps: with s4b on time, the injected edge's own excess (s4b to s1 in the window cycle 203.2
against 195.4 ps, mean e +2.4 ps) is left, which is the pair mismatch (R17). model_agreement
read 793 % there: the transistor run's first window came within 1.5 ps of its locked mean, so
the relative figure divides by almost nothing (the model read -13.1 ps). Not merged yet: the
selgen bench runs the ring at codes and ring periods typed for the present ring (ff band 13,
F 43), and with the slower ring its on-time case came 142 ps early at ff (window_close read
129 ps); its codes must first come from the bench's own run (bench_chain_loads), and the loop
at ss and ff, the line's range at ss and the detector bench's chain want the same loads.
The same loop at ss and ff on the study branch, started at nice 19 beside CI's run of 5943fb2,
came to the bench's 90 minutes before its transistor runs ended; what it printed first: at ff
the 640 MHz code fell to band 13 F 3 (F 70 without the dummy passes), the model's balance to
about F 5 and the transistor run's start to F -3, below the band, and the settle run sat at F 3
to 6 against band 13's fast end; at ss the code moved to band 4 F 238, the core run read d_inj
-52.1 ps (-26.5 without) and the detector's zero -4.4 ps, and the settle run drifted from F 172
to F 142 by 861 ns without the lock flag. So the held load costs the ff band plan its margin
(band_overlap), and at ss, with s4b no longer early, the pair mismatch (R17) is left alone and
larger: the dummy passes come with the pair's mend, not before it. A second run at ss alone
(`signoff sim signoff/mdll.toml loop --corner ss` on the study branch, after CI; cut off at
612 ns of its transistor run, before the run's own stop at 1.2 us): its own measurements read as above
(code band 4 F 238, d_inj -52.1 ps); the settle run, whose fitted line took d_inj -97.5 ps, did
not lock (F from 172 to 120.5, mean e +51.0 ps); the transistor run, from F 180, read early in
every window and had moved F to 207 by 612 ns without the flag.

**The selgen bench's operating point at ff.** At ff the bench reaches its operating point only
by ngspice's transient start (Newton, both gmin steppings and source stepping fail), and the
sign-off notes it. No node of selgen floats: with the bench's reset inputs every gate output
has a channel to a rail (only 19 nodes inside series stacks sit between off devices), and
100 MOhm to 100 TOhm from every node to ground leaves selgen alone, and the line alone, failing
as before. The cause is the kit's nfet at the cold corner: one nfet_01v8 (l 0.15 um, w 0.84 to
8 um) on against a 100 kOhm resistor fails direct Newton at ff from -20 C down and converges at
0 C (widths 0.42 and 0.6 um and l 0.5 um converge; the lvt nfet fails from 0.6 um; no pfet
fails), and no iteration limit, gmin, tolerance, solver or compatibility setting moves it; so
every block (selgen, a stage, the line, div8, the detector) fails Newton alone at ff -40 C, and
selgen alone converges at ff 27 C. Diagnosis decks of the bench's ff deck (development runs of
0c4ae88; about 110 CPU-minutes). What the start does move is the line's off tri-state units,
which float their output and inner nodes by design: from the DC point (source stepping with the
core's nets set to their reset levels) the leads read 9 to 16 ps higher, the window's close
9.5 ps shorter and the edge latch 3.8 ps slower than from the transient start, all of it from
106 line nodes (set to their DC values, they alone turn one result into the other within
0.2 ps), and the detector's NOR latch starts at its balance (0.89 V), which no real start gives.
Nodesets of every node (809) or of the 368 low ones let Newton converge directly; of the 26
core nets at reset levels, source stepping; but the last lands on that DC point. Not changed:
the transient start is kept and the bench's deck says why; an off tri-state unit's floating
nodes are the stage revision's (fine_step). The loop bench's core run at ff reaches its
operating point by source stepping, so its start differs from the selgen bench's, which by the
figures above could move selgen's ff times by up to 16 ps between the two (not run).

**loop_bandwidth at tt moved by half with parameters that moved by a few tenths of a ps.** In
CI's run of 5943fb2 the model bench read 3.82 MHz at tt against 2.51 in CI's run of ad02ff6
(ss 1.95 to 2.10, ff 3.56 to 3.69), while the bench's parameters moved little: the curve's
points near the 640 MHz code by 0.2 to 0.6 ps, the detector's zero by 0.36 ps and its noise by
3 % (the detector's replica input, on every tap as its copy, now copies the stage's input
inverter of today). The same lpmodel on the two parameter files with noise seeds 2 to 5 reads
2.35 to 2.51 MHz against 3.67 to 3.82 MHz, so it is not the seed; with only the curve taken from
the later file the figure reads 3.21 MHz, with everything but the curve 2.51: the bang-bang
loop's gain follows the local steps of the curve around the balance, which the binary units'
carries make uneven (fine_step). Not changed: the row is met at every corner, but at tt it
now sits 4.4 % inside its 4 MHz, and a change that moves the carries near the balance can move
it past; the fine steps (R7) are the cause to mend.

## Phases bench

**The phase intervals paired a phase's last edge with the lap before.** The first spacing run at
tt failed its own cross-check: lpmeasure spacing read 4.72 ps while the eight intervals from
lpmeasure pairs gave 317 ps. pairs takes the nearest edge of the next phase, and at the window's
end the last edge of ph k had no ph k+1 edge after it, so the nearest was the one 7/8 of a
period earlier. Fix: both read a window that ends a quarter period before the run, and the bench
fails when the two disagree by more than 0.05 ps.

**Mismatch draws follow instance order.** In a two-deck check with the kit's models, one more
nfet ahead of three others gave each of them the draw of the one before (ngspice takes every
AGAUSS from one stream seeded by `.option seed`, in instance order), so two decks of a sample
are one die only where they share their first instances. The loaded deck had its phase buffers,
lanes, div8 and detector ahead of the code inverters (behind the line, so only those inverters
drew apart). Fix: every deck puts the kick buffers, the
line and the code inverters first, and the loaded deck's own instances last.

**The secant's code is up to 20 ps off 640 MHz at ff.** At ff sample 1 the secant through F 24
and F 120 (band 13) gave F 35, where the loaded ring ran 1549.5 ps against 1558.9 ps for the
unloaded line at F 24: the span holds three binary carries, and at ff a carry steps back
(fine_step), so the line through the two points is not the curve. Over 16 samples the loaded
period reads 1555.8 to 1573.1 ps at tt, 1558.0 to 1571.3 at ss and 1542.1 to 1577.7 at ff
(the secant's error and the loads together). Not changed: a third run would cost a sixth
more, and a period 1.3 % off moves an eighth of it by 0.25 ps and the intervals' deviations by
far less; the bench prints the loaded period beside the spacing.

**The band step pointed the wrong way.** Where the secant's F passes F 508 the bench must try the
next slower band (band + 1, higher bands run slower), but it took band - 1; the test of its
arithmetic had the same sign. No sample at tt, ss or ff needed another band, so no figure
moved. Fix: the sign, and a test that says which way is slower.

**The carry's own range gave no mean step.** The first fine-step read took the mean step from
the ends of F 4c - 4 to 4c; all four steps there are the stages' carries, and at ff their mean
was -1.60 and -1.10 ps (samples 1 and 2). Fix: the mean step is the secant's slope over its 96
LSB (three binary carries, as a band has one in 32).

**The fine step at the default tolerance moved by a mean step.** At reltol 1e-3 the four carry
steps of tt sample 2 read -0.608, -0.487, -0.192 and -0.426 ps against -0.459, -0.526, -0.497
and -0.434 ps at 1e-4 (90 steps a cycle both). Fix: the fine deck runs at reltol 1e-4, 54 to 60
CPU-seconds a sample against 33 at 1e-3.

**fine_step_mismatch is missed at tt.** The largest step into the binary carry nearest each
sample's code is 1.91, 1.93, 3.54 and 3.49 mean steps at tt samples 1 to 4 (seeds 1 to 4,
development run of 6955bed, `signoff sim signoff/mdll.toml phases_fine --corner tt --samples
4`), against 1.5. Every carry read steps back: stage code 48 at -1.6 to -1.9 mean steps in each
of the four stages (samples 1 and 2), 40 at -3.3 to -3.5 (sample 3), 32 at -2.8 to -3.5
(sample 4). The four stages agree within 0.7 mean steps, so the units' matching is not what
sets it: the binary units weigh less than the seven tri-state units they replace, as in the
nominal sweep (fine_step). These runs read 1 to 3 ns after a start from all nodes at 0 V, where the
off tri-state units' floating nodes still sit near where the start left them; read 12 laps
later instead, from 20.5 ns (samples 1 and 2, 242 and 266 CPU-seconds), the same steps are -1.4
to -2.1 mean steps and the figure 2.12 and 1.86, so the step back is not the start's. The line
bench's sweep starts from a DC point, and the two were not run on one die. No binary carry lies within
8 LSB of tt's codes (F 138 to 184 over 16 samples; carries at F 157 to 160 and 189 to 192), so
the bench reads the nearest one, 5 to 13 LSB away. Left to the stage revision with fine_step.
## Lean selgen bench

**A timeout read one window after an injection moved the row by 0.58 ps.** The selgen bench was
cut to the cases its rows read (the start to the on-time case 2 unchanged, then one window with
no reference edge), so it ran 55 ns in place of 171 ns; the on-time figures read as before to
the printed digit (window_open 120.48 ps, window_close 357.03 ps, window_arming 36.9754 % at
tt), but window_timeout read 424.98 ps at tt against 424.40 ps from the whole deck's case 8
(selgen bench of a5dba8f), past the 0.5 ps the change may move a row. Cause: successive
timeouts in one run scatter by up to 0.65 ps with where the time step falls on their edges, not
with the circuit: three windows with no reference edge in a row after case 2 read 424.98,
424.33 and 424.79 ps at tt, 601.41 and 601.30 ps at ss, 283.48, 283.68 and 283.06 ps at ff,
and the whole deck's cases 7 and 8 (both without a reference edge at the mux at tt and ss) read
424.8 and 424.4 ps at tt, 602.1 and 601.3 ps at ss. Fix: the bench runs two windows with no
reference edge and its row reads the second, which, like case 8, follows a window closed by its
own timeout: 424.33, 601.30 and 283.68 ps at tt, ss and ff (development runs of 3c08947,
`signoff sim signoff/mdll.toml selgen --corner C`) against case 8's 424.40, 601.30 and 283.60 ps
(the selgen bench of a5dba8f at tt, the cases deck of 3c08947, the same deck, at ss and ff); the first
is printed beside it (win_timeout_first_ps, no row reads it). The second window costs about
12.5 ns of the run.

**A deck bench can't print its own CPU time with this ngspice.** `rusage totalcputime` and
`rusage time` in ngspice 45 as built here print wall-clock time ("Total elapsed time
(seconds)", "Total analysis time (seconds)"): two copies of one deck pinned to one core each
read 22.7 s, twice the CPU each got. The decks (selgen, its cases, div8, bufs, bbpd,
cosim_smoke) print the elapsed line at their end, marked in the deck as wall time; on a machine
with a core for each run it sits within a second of the process's CPU time (279.5 s against
279.2 s user for the cases deck at ff here), and above it on a loaded one. ngspice leaves the
figure in no vector, so it is not printed as a figure under a name.
## Revision 5: the line bench's lean shape

Two more attempts on the line bench's operating points at ff (attempts 5 and 6 above, and
design review R32, were the first two), each compared with each case's own gmin stepping on the
same cases at the same steps (line checks study, `make line-checks`; figures in
notes/bench_checks.md):

7. *Every band case from one ring state with uic.* The line at rest with select high (band 0,
   F 0) from one operating point, all 551 of its node voltages as .ic, and every case's
   transient from it with uic. Not kept: ngspice sets only the circuit's own nodes; the
   devices' internal body nodes (2652 at tt: body, dbody and sbody) take no .ic and start at
   0 V, and the first step pulled every node toward mid-supply (t1 from 0 to 1.03 V,
   s1 to 0.91 V, an off tri-state unit's floating output from 1.73 to 0.70 V, settling at
   1.05 V). Every F 0 case, whose units all float, then read 0.25 to 0.47 % short at tt (band 12
   F 0 the most; commit 7f002fc, tt). ngspice also still runs its operating point before a uic
   transient; only its result is dropped.
8. *Newton from one ring state.* The same state as .nodeset instead, Newton allowed (no
   noopiter): each case's operating point converges from it in a few iterations, with no gmin
   stepping at any corner. At tt every case read within 0.088 % of its own gmin stepping
   (development run on the code of 8459767), but at ff within 0.26 % only (band 15 F 0; band 4
   F 0 +0.13 % on every cycle, the floating nodes' levels from band 0's point and not its own;
   band 13 F 508, where nothing floats, +0.24 %), so the overlap moved from -7.17 to -7.34 %.
   It saved 4.5 of the ff band cases' 11.9 CPU-minutes (three cycles, commit 8459767). Not
   kept: the bench keeps each case's gmin stepping. The start it keeps is no steadier: the
   same ff cases at the same steps, run in a deck of eight (bands 4, 7, 13 and 15) instead of
   after the cases before them in the bench's order, read 0.34 to 2.05 % long (band 15 F 0
   2136.2 against 2179.9 ps; development run of the bench's band deck, code of 8459767): the cases run before
   each are the only difference, and gmin stepping starts from the last case's end. A bound
   of 0.1 % against today's start is finer than today's start repeats at ff.

**Fewer steps a period made the carry sweep dearer.** At 100 and 50 steps a period instead of
200 the carry deck took 3.91 and 4.78 CPU-minutes against 3.68 at tt (9.25 against 9.03 at
ff): at reltol 1e-4 the truncation error, not the step limit, sets the step, and a longer limit
only adds rejected steps. fine_step also moved by +0.31 and +0.41 LSB at tt. The sweep stays at
200 (notes/bench_checks.md).

**The line bench at ff stays over its CPU target.** With two cycles a band case and the loaded
ring and start cases moved to the line study, the bench takes 4.74, 5.06 and 15.61 CPU-minutes
at tt, ss and ff (development runs of a2d2b12 and 8a6d950, shared machine) against 5, 5 and 14:
at ff each case's gmin stepping (about 4.5 CPU-minutes) and the carry sweep at 200 steps (7.8)
remain, and neither a coarser step nor a ring-state start (attempts 7 and 8) kept the figures.
Not fixed.
## Revision 5: the lean loop bench

**The transistor run's fixed step of T/90 does not read the TIE and pull of 200 steps.** The
check on the same deck at tt (warm start at band 10, F 163; notes/bench_checks.md) read every
phase's TIE 0.6 to 2.5 ps lower at T/200 and the pull 0.77 ps lower, against 0.5, and the ring
locked 8 LSB higher (F 175.49 against 183.51): the ring's period depends on the step, so the
step is part of what the loop locks. Cause: trap at 90 steps an output cycle still shortens the
simulated ring's cycle against 200; ngspice 45 can't change tmax on a resume, so a run can't
take 200 only over its flagged windows. Not changed yet: 200 steps from the start cost 29.2
CPU-minutes at tt against 16.1, and the settle run and the ring runs it is fitted to must take
the same step, or the warm start's 8 LSB grows to 16 (the item loop_tie_steps stays open).

**The warm-started transistor run still takes 16.1 and 16.4 CPU-minutes at tt and ss against
its target of 11; the settle run 5.6 and 5.3 against 4.** Loop bench runs of 8a837dd (tt) and
8c22982 (ss), load average 5 to 6 on 8 cores. The warm start's park now ends at 143 ns (four
parked clk_div edges on the fast parked reference, against 229 to 242 ns with five), but the
park was less of the run than the 230 ns read: the real step is 12.5 and 17.3 LSB (the settle
run's balance sits 4.3 and 9.0 LSB below the transistor run's own, as R28 found), F climbs 1 LSB
a window, it overshoots by 2 LSB and the count of 8 starts after the turn, so the flag rises at
window 19 and 24 and the run ends at window 29 and 34 (520 and 580 ns at T/90). The rest is the
fit's error and the count; a start nearer the transistor run's own balance (the settle run's
fit error taken out) is what would cut it. The settle run parks the same four edges (unpark at
131 and 143 ns, against about 460 ns); its 57 windows are its 16 LSB start, its lock count of
16 and the 24 cycles after the flag.

At ff the same bench (run of 8c22982) read transistor 14.9 and settle 7.9 CPU-minutes (targets
11 and 4): the real step was 8.4 LSB (the settle run's balance sat 0.4 LSB below the transistor
run's), the flag rose at window 14 and the run ended at window 24; the settle run's 57 windows
cost more per ns there (its cause not read). The measurements took 8.5, 6.2
and 7.6 CPU-minutes at tt, ss and ff with today's measure().
## Lean model bench (revision 5)

The model bench took 72 CPU-minutes over three corners in a clean-clone CI of 1e02c7a (the ISF
30, its copy decks 5.4 / 10.4 / 5.8 at tt / ss / ff), against 15 a corner. Development runs of
commits 324cf14 and before, `signoff sim signoff/mdll.toml model --corner C`, on a machine shared with
other benches (load 4 to 7 on 8 cores): before the changes the bench read 16.95 CPU-minutes at
tt (commit a5dba8f, load about 5), the core's run 261.8 CPU-seconds, the ISF's five copy decks
289.5, the two spread decks 126.4.

1. *Lanes on ph0 alone in the core's run.* The ring sees each phase buffer's input, so a lane
   load past the buffer should not move it; checked on one ring deck (tt, band 10, F 174,
   16 cycles from 6.55 ns): 1563.742 ps with every lane, 1563.600 ps with ph0's alone, 0.14 ps
   apart, over the 0.1 ps allowed: the buffer's Miller part follows its output edge, which the
   wire's near 25 fF sets. With the 50 fF wire on every phase and the samplers on ph0 alone it
   read 1563.742 ps (a kit capacitor for the samplers beside it changed nothing). Kept: wires
   on every phase, samplers on ph0; the core's run took 195.4 CPU-seconds against 261.8.
2. *One on-time window* in the core's run instead of two (the unpark's window and the six
   search windows stay). At tt the figures moved by at most 0.19 ps (after_injection -6.27 to
   -6.16, unpark +6.99 to +6.81, z_det -4.77 to -4.87 ps); part of it is the lanes' 0.14 ps a
   period above, which the curve (read with ph0's lanes alone) does not carry either.
3. *The ISF's copy decks restarted from the free ring's state.* This ngspice has no savesnap.
   A state deck runs the free ring to 0.7 of a period before its second reference edge with
   everything saved over its last three steps (ASCII raw, about 3300 vectors), and every copy
   of every copy deck starts from those voltages by .ic lines. Faults on the way:
   - the restart's select source restarted from its start level (high for 0.6 ns), and the
     restarted ring ran 414 ps late in its first cycle: a restart's kick and select sources now
     sit at their levels after the start;
   - .ic can't name the devices' internal body nodes (2700 a copy, "IC on non-existent node");
     without uic the operating point held by the .ic lines sets them, but it took about 20
     CPU-seconds a deck of six copies (8 iterations), and the first deck 122.7 CPU-seconds
     against 55 before. With uic they start at 0 V and settle at once: the restarted free
     copy's reference edge met the uninterrupted free ring's within 0.33 ps (0.25 and 0.31 ps
     on a two-copy test deck, -0.326 ps in the bench at tt), the two time grids' difference;
   - restarted 0.25 of a period before the edge, the read window held one falling edge of s3
     for a kick near the edge, and lpmeasure isf stopped ("too few edges"): the fit wants two
     edges each way of every output, so the restart comes 0.7 of a period before it.
   The first copy deck holds a copy kicked with 0 C beside its free copy: it read 0.00000 ps off
   the free copy at tt (the fit's tolerance is 0.2 ps), and each deck's free copy must meet the
   free ring's edge within 1 ps or the bench fails. At tt the copy decks took 215.3
   CPU-seconds with the state deck (5.4) against 289.5; each deck still parses six ring copies
   (about 15 CPU-seconds of its 38 to 48) and reads about 2.1 periods. rand_jitter 2.0707 to
   2.0728 ps, the out kind's linearity 0.07 % as before.

The bench read 14.54 CPU-minutes at tt after them (commit 324cf14, load 2 to 6), every model row
figure within its run-to-run spread of before (loop_bw 3.823 to 3.822 MHz, relock 15.569 us,
min_pulse 42.54 %). At ss it read 15.98 and at ff 16.19 CPU-minutes (same commit, load 3 to 4):
over the 15 by about one minute each. Where it goes at ss (CPU-seconds): the ISF 496 (both kinds
fail the spread deck's linearity check, 7.3 and 13.1 %, so their two spread decks, 105, feed no
figure; the ten restarted copy decks 387 against about 620 in CI's run of 1e02c7a), the core's
run 140, band ends 101, the curve 93, finding the code 73, supply and temperature 35. At ff: the
ISF 400 (spread decks 149, the out kind at 11.0 % and inner at 4.5 %; five copy decks 247), the
core's run 191, the curve 113, band ends 112, finding the code 67, supply and temperature 53.
What is left: the spread deck of a kind whose twins fail is spent for nothing; at every corner
the out kind failed it (7.5, 7.3 and 11.0 %), so that kind could go straight to its copies
(about 50 to 75 CPU-seconds a corner), but the choice would then rest on these runs, not on a
check made in the run; and each copy deck parses six ring copies for about 15 CPU-seconds.
The model fault (tests/faults/fine_unit_wide.patch on a copy of 324cf14) is still caught: the
model bench at tt read loop_bw 4.66 MHz against 4 (10.6 CPU-minutes; its out kind passed the
spread deck's check there, 2.38 %, so no copy deck ran). The loop bench's own measurements
(measure without the model bench's rest) took 343 CPU-seconds at tt in a run of 324cf14 stopped
after them (finding the code 66, the curve 97, the core's run 173, the logic's delay 7).

## CI's CPU time, revision 5

The lean benches together missed CI's budget in their first clean-clone run. CI's run of
8b73357 (`CI=true bash .ci/run`, 8 cores, nothing else running) ended SIGNOFF OPEN after
2866 s and 234.0 CPU-minutes, against 45 minutes and 180; a clean clone of 1e02c7a took
2493 s and 274 without the phases bench. Each bench's own count, tt / ss / ff: loop 28.1 /
31.0 / 31.8 (target 21), model 16.0 / 19.3 / 20.1 (15), line 6.0 / 6.2 / 21.2 (5 / 5 / 14),
phases 8.9 / 6.2 / 7.7 and phases_fine 4.7 (5 and about 3), selgen about 2 a corner. The same
benches counted 20 to 35 % less on a machine shared by fewer runs, so the counts of a full
machine are the bar.

Causes. The transistor run climbs from a settle balance that sits 4 to 11 LSB below its own,
so the plan's 8 LSB step becomes 12.5, 19.5 and 8.4 LSB, and it runs 15 to 19 CPU-minutes a
corner against 11. The settle run reads 57 windows from its 16 LSB start. The line's ff band
ends still need gmin stepping, since neither ring-state start held the periods within 0.1 %.
The model bench's spread decks of a kind that fails its linearity check feed no figure. The
wall time grew because a bench now takes a quarter of nproc for its decks (two on eight cores,
against three before) and the loop bench runs its settle and transistor runs in turn, 30 to
34 minutes a corner.

Fix, not yet made: start the transistor run 8 LSB below the model's balance on the loop bench's
own curve corrected by the settle run's last offset, or shorten the settle run's tail; send a
kind whose twins failed at its corner straight to its copies only when a check in the run says
so. ci_cpu stays in signoff/pending with these figures.
