* wintap: window tap, one inverter on a raw stage output (no tap buffer in the path)
* The window must open 100 to 150 ps before the own edge at the mux, from the stage one ahead
* (195 ps in lock), so the opening path may take 45 to 95 ps: this inverter on s3b and selgen's
* select gate. Every other stage output carries one as a dummy, so the eight taps see equal loads.
.subckt wintap in out vdd vss
* falling output is the timed edge, into selgen's select gate (~25 fF with the wire): wide
* low-threshold nfet, which starts early on the stage's slow edge
xmn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* est. wire: about 20 um of met1 from the stage output to selgen
xcw out vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends wintap
