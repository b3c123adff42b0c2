* selgen_tap: an inverter's input as div8's clock puts it on t1, for the taps that lack one
.subckt selgen_tap in vdd vss
xdin tin in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ div8's clock inverter
xdip tin in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends selgen_tap
