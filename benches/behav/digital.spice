* Behavioural div8 of the settle run and the load its transistors put on the line (bench part,
* not IP)

* The Johnson count of spice/div8.spice: q0 <- ~q3, q1 <- q0, q2 <- q1 & (q0 | q2), q3 <- q2;
* clk_div = q3 (states 4 to 7), st7 in state 7 only, from a flop of its own (next state 7 is
* state 6, q3 q2 ~q1) so it leaves the clock edge with clk_div. pre high holds state 0. Delay
* from clk rising through VDD/2 to clk_div or st7 through VDD/2: 1 ps in the bridge, the flop,
* and half the output's 50 ps edge.
.subckt bdiv8 clk pre st7 clk_div vdd vss params: delay=150p
.model b8_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model b8_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)
.model b8_ff d_dff(clk_delay={delay - 26p} set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model b8_inv d_inverter(rise_delay=10p fall_delay=10p)
.model b8_and d_and(rise_delay=10p fall_delay=10p)
.model b8_or d_or(rise_delay=10p fall_delay=10p)
.model b8_zero d_pulldown
aadc [clk pre] [dclk dpre] b8_adc
azero zero b8_zero
anq3 q3 nq3 b8_inv
ad1 [q0 q2] o02 b8_or
ad2 [q1 o02] d2 b8_and
anq1 q1 nq1 b8_inv
ad7 [q3 q2 nq1] d7 b8_and
af0 nq3 dclk zero dpre q0 nq0 b8_ff
af1 q0 dclk zero dpre q1 nq1x b8_ff
af2 d2 dclk zero dpre q2 nq2 b8_ff
af3 q2 dclk zero dpre q3 nq3x b8_ff
af7 d7 dclk zero dpre s7 ns7 b8_ff
adac [s7 q3] [st7 clk_div] b8_dac
.ends bdiv8

* div8's input devices: the clock buffer (two inverters and the clock wire) on clk, and the
* preset gates of the four flops on pre
.subckt div8load clk pre vdd vss
xm1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm2 ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xm4 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xc1 ck vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1.5
xp0 vdd pre vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn0 vss pre vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1 vdd pre vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn1 vss pre vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 vdd pre vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn2 vss pre vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp3 vdd pre vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn3 vss pre vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends div8load
