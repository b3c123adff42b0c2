* selgen_tap: the load selgen puts on s1, for the other stage outputs
.subckt selgen_tap in vdd vss
xdin tin in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ the first inverter of selgen's s1 delay
xdip tin in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends selgen_tap
