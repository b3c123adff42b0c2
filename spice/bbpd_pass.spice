* bbpd_pass: one pass of the mux into a copy of the stage input, at half size
* the same RC, so the same delay and slope response, for half the load on the tap
.subckt bbpd_pass in out y vdd vss
xpn in vdd out vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08  $ pass, on: the mux's 2.5 um lvt nfet
xpp in vss out vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ pass, on: the mux's 3 um pfet
xon vss vss out vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08  $ the other pass, off
xop vdd vdd out vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xl1 y out vdd vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 ad=0.9425 as=0.9425 pd=7.08 ps=7.08  $ the stage's input inverter (6.5 um p)
xl2 y out vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ and its 2.8 um lvt n
.ends bbpd_pass
