* Behavioural delay line of the settle run (bench part, not IP)

* Stages pass edges as times, not as voltages: each holds the time of its latest output edge
* crossing VDD/2 (a node in ns) and the level it goes to, and drives its two outputs from them
* as functions of time. A stage takes its input's time plus its delay, so no time step falls in
* a stage's delay. Its output voltages are for the transistor blocks that read the line.
* A held time follows its target only while that edge is in flight (input passed, output to
* come), then holds, so a later change upstream can't move an edge that has passed.
* Hold: the node equals its target, or else its own value less its backward difference, which
* forces that difference to zero: the value of the last accepted time point, exactly.
.model bhold d_dt(gain=1e-12 out_lower_limit=-1e30 out_upper_limit=1e30)
* slope of m, per ns
.model bslope d_dt(gain=1e-9 out_lower_limit=-1e30 out_upper_limit=1e30)

* cubic smoothstep, 0 and 1 exactly outside 0..1
.func cstep(x) {min(max(x,0),1)*min(max(x,0),1)*(3-2*min(max(x,0),1))}
* an edge to level l at age a (ns past its VDD/2 crossing), rising over wr and falling over wf
* (full widths; 20-80 % is 0.4257 of that)
.func bedge(l, a, wr, wf) {l*cstep(a/wr + 0.5) + (1 - l)*(1 - cstep(a/wf + 0.5))}

* one stage of the chain (1..3): non-inverting, delay d (ns, a node). For the first ps the last edge
* (to level 0) is 10 ns past: with uic every node starts at 0, which would put every edge at
* time 0, all four in flight at once, and close the ring with no delay (a singular matrix)
.subckt bstage tin lin tout lout out outb d vdd vss params: wr=0.164 wf=0.2
bk k vss v = (time*1e9 >= v(tin,vss) && time*1e9 < v(tin,vss) + v(d,vss)) ? 1 : 0
bt tout vss v = time < 1e-12 ? -10 : (v(k,vss) > 0.5 ? v(tin,vss) + v(d,vss) : v(tout,vss) - v(dt,vss))
at tout dt bhold
bl lout vss v = time < 1e-12 ? 0 : (v(k,vss) > 0.5 ? v(lin,vss) : v(lout,vss) - v(dlo,vss))
al lout dlo bhold
bo out vss v = v(vdd,vss)*bedge(v(lout,vss), time*1e9 - v(tout,vss), {wr}, {wf})
bob outb vss v = v(vdd,vss)*bedge(1 - v(lout,vss), time*1e9 - v(tout,vss), {wr}, {wf})
.ends bstage

* the injecting stage: feedback s4b (stage 3's time t4, its level 1 - l4) or, with sel high,
* the reference refp, through a mux node m in units of the supply. An injected edge takes
* d - dinj. m's crossing te is interpolated between the two time points either side of it (as
* the bench's edge measurements are); a feedback edge takes stage 3's exact time t4 whenever
* sel is low and that edge is m's latest. An edge made by the mux switching takes d.
.subckt bstage0 t4 l4 refp sel tout lout out outb d vdd vss params: dinj=0 wr=0.164 wf=0.2 vnom=1.8
bks ks vss v = cstep((v(sel,vss)/{vnom} - 0.35)/0.3)
* s4b's share from its own shape, so it stays exact while the supply ramps
bm m vss v = v(ks,vss)*v(refp,vss)/max(v(vdd,vss), 0.1) + (1 - v(ks,vss))*bedge(1 - v(l4,vss), time*1e9 - v(t4,vss), {wr}, {wf})
am m slope bslope
blm lm vss v = v(m,vss) >= 0.5 ? 1 : 0
alm lm dlm bhold
bte te vss v = time < 1e-12 ? -10 : (abs(v(dlm,vss)) > 0 && abs(v(slope,vss)) > 1e-6 ? time*1e9 - (v(m,vss) - 0.5)/v(slope,vss) : v(te,vss) - v(dte,vss))
ate te dte bhold
bsrc src vss v = (v(ks,vss) <= 0 && abs(v(te,vss) - v(t4,vss)) < 0.03) ? v(t4,vss) : v(te,vss)
bdl del vss v = v(ks,vss) >= 1 ? v(d,vss) - {dinj} : v(d,vss)
bk k vss v = (time*1e9 >= v(src,vss) && time*1e9 < v(src,vss) + v(del,vss)) ? 1 : 0
bt tout vss v = time < 1e-12 ? -10 : (v(k,vss) > 0.5 ? v(src,vss) + v(del,vss) : v(tout,vss) - v(dt,vss))
at tout dt bhold
bl lout vss v = time < 1e-12 ? 0 : (v(k,vss) > 0.5 ? v(lm,vss) : v(lout,vss) - v(dlo,vss))
al lout dlo bhold
bo out vss v = v(vdd,vss)*bedge(v(lout,vss), time*1e9 - v(tout,vss), {wr}, {wf})
bob outb vss v = v(vdd,vss)*bedge(1 - v(lout,vss), time*1e9 - v(tout,vss), {wr}, {wf})
.ends bstage0

* fine code of one stage from its ports: 8 units a binary DCV (fnb, active low), one a
* tri-state unit (ft); with inv=1 the ports carry the complements (the logic's bridges, before
* the kit inverters that drive dstage's gates)
.subckt bcode fnb0 fnb1 fnb2 fnb3 ft0 ft1 ft2 ft3 ft4 ft5 ft6 c vss params: vnom=1.8 inv=0
* each term a port's level, 1 where the enable is active low or the port inverted (not both)
bc c vss v = 8*(({inv} + (1 - 2*{inv})*(1 - v(fnb0,vss)/{vnom})) + 2*({inv} + (1 - 2*{inv})*(1 - v(fnb1,vss)/{vnom}))
+ + 4*({inv} + (1 - 2*{inv})*(1 - v(fnb2,vss)/{vnom})) + 8*({inv} + (1 - 2*{inv})*(1 - v(fnb3,vss)/{vnom})))
+ + 7
+ - ({inv} + (1 - 2*{inv})*(1 - v(ft0,vss)/{vnom}))
+ - ({inv} + (1 - 2*{inv})*(1 - v(ft1,vss)/{vnom}))
+ - ({inv} + (1 - 2*{inv})*(1 - v(ft2,vss)/{vnom}))
+ - ({inv} + (1 - 2*{inv})*(1 - v(ft3,vss)/{vnom}))
+ - ({inv} + (1 - 2*{inv})*(1 - v(ft4,vss)/{vnom}))
+ - ({inv} + (1 - 2*{inv})*(1 - v(ft5,vss)/{vnom}))
+ - ({inv} + (1 - 2*{inv})*(1 - v(ft6,vss)/{vnom}))
.ends bcode

* the injecting stage's mux as selgen and the reference pair see it: both sides' pass gates
* (dstage's sizes), the mux node's wire, the input inverter and the output inverter's gates
.subckt muxload in inb refp refn sel selb vpwr vss
xma_fn in selb ma vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xma_fp in sel ma vpwr sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xma_rn refp sel ma vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xma_rp refp selb ma vpwr sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xma_ip ya ma vpwr vpwr sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xma_in ya ma vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xma_op oa ya vpwr vpwr sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58
xma_on oa ya vss vss sky130_fd_pr__nfet_01v8_lvt w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18
xcma ma vss sky130_fd_pr__cap_mim_m3_1 w=0.5 l=0.5
xmb_fn inb selb mb vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmb_fp inb sel mb vpwr sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb_rn refn sel mb vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmb_rp refn selb mb vpwr sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb_ip yb mb vpwr vpwr sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmb_in yb mb vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmb_op ob yb vpwr vpwr sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58
xmb_on ob yb vss vss sky130_fd_pr__nfet_01v8_lvt w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18
xcmb mb vss sky130_fd_pr__cap_mim_m3_1 w=0.5 l=0.5
.ends muxload

* The line in the ring order: stage 0 takes (s4b, s4) crossed or (refp, refn); stages 1..3
* chain s1 -> s2 -> s3 -> s4. Each stage's fine code leaves on c0..c3 (LSB) and its delay
* comes back on d0..d3 (ns), looked up by the deck. The coarse ports are read by no one: the
* band is the run's.
.subckt bline refp refn sel selb s1 s2 s3 s4 s1b s2b s3b s4b c0 c1 c2 c3 cb0 cb1 cb2 cb3
+ fnb0_0 fnb0_1 fnb0_2 fnb0_3 ft0_0 ft0_1 ft0_2 ft0_3 ft0_4 ft0_5 ft0_6 ftb0_0 ftb0_1 ftb0_2 ftb0_3 ftb0_4 ftb0_5 ftb0_6
+ fnb1_0 fnb1_1 fnb1_2 fnb1_3 ft1_0 ft1_1 ft1_2 ft1_3 ft1_4 ft1_5 ft1_6 ftb1_0 ftb1_1 ftb1_2 ftb1_3 ftb1_4 ftb1_5 ftb1_6
+ fnb2_0 fnb2_1 fnb2_2 fnb2_3 ft2_0 ft2_1 ft2_2 ft2_3 ft2_4 ft2_5 ft2_6 ftb2_0 ftb2_1 ftb2_2 ftb2_3 ftb2_4 ftb2_5 ftb2_6
+ fnb3_0 fnb3_1 fnb3_2 fnb3_3 ft3_0 ft3_1 ft3_2 ft3_3 ft3_4 ft3_5 ft3_6 ftb3_0 ftb3_1 ftb3_2 ftb3_3 ftb3_4 ftb3_5 ftb3_6
+ code0 code1 code2 code3 d0 d1 d2 d3 vdd vss params: dinj=0 wr=0.164 wf=0.2 vnom=1.8 inv=0
xcode0 fnb0_0 fnb0_1 fnb0_2 fnb0_3 ft0_0 ft0_1 ft0_2 ft0_3 ft0_4 ft0_5 ft0_6 code0 vss bcode vnom={vnom} inv={inv}
xcode1 fnb1_0 fnb1_1 fnb1_2 fnb1_3 ft1_0 ft1_1 ft1_2 ft1_3 ft1_4 ft1_5 ft1_6 code1 vss bcode vnom={vnom} inv={inv}
xcode2 fnb2_0 fnb2_1 fnb2_2 fnb2_3 ft2_0 ft2_1 ft2_2 ft2_3 ft2_4 ft2_5 ft2_6 code2 vss bcode vnom={vnom} inv={inv}
xcode3 fnb3_0 fnb3_1 fnb3_2 fnb3_3 ft3_0 ft3_1 ft3_2 ft3_3 ft3_4 ft3_5 ft3_6 code3 vss bcode vnom={vnom} inv={inv}
xs0 t4 l4 refp sel t1 l1 s1 s1b d0 vdd vss bstage0 dinj={dinj} wr={wr} wf={wf} vnom={vnom}
xs1 t1 l1 t2 l2 s2 s2b d1 vdd vss bstage wr={wr} wf={wf}
xs2 t2 l2 t3 l3 s3 s3b d2 vdd vss bstage wr={wr} wf={wf}
xs3 t3 l3 t4 l4 s4 s4b d3 vdd vss bstage wr={wr} wf={wf}
* the mux's transistors, loading refp, refn, sel and selb as dstage0 does
xmux s4b s4 refp refn sel selb vdd vss muxload
.ends bline
