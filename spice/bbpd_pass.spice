* bbpd_pass: one pass of the mux into a copy of the stage input, at half size
* the same RC, so the same delay and slope response, for half the load on the tap
.subckt bbpd_pass in out y vdd vss
xpn in vdd out vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08  $ pass, on: the mux's 2.5 um lvt nfet
xpp in vss out vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ pass, on: the mux's 3 um pfet
xon vss vss out vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08  $ the other pass, off
xop vdd vdd out vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xl1 y out vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08  $ the stage's input inverter (7.5 um p)
xl2 y out vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78  $ and its 3.2 um lvt n
.ends bbpd_pass
