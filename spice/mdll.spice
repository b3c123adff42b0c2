* lanephase MDLL analog core: the level above the leaf cells

.subckt mdll ref_in rstb park inj c0 c1 c2 c3 cb0 cb1 cb2 cb3
+ fnb0_0 fnb0_1 fnb0_2 fnb0_3 ft0_0 ft0_1 ft0_2 ft0_3 ft0_4 ft0_5 ft0_6 ftb0_0 ftb0_1 ftb0_2 ftb0_3 ftb0_4 ftb0_5 ftb0_6
+ fnb1_0 fnb1_1 fnb1_2 fnb1_3 ft1_0 ft1_1 ft1_2 ft1_3 ft1_4 ft1_5 ft1_6 ftb1_0 ftb1_1 ftb1_2 ftb1_3 ftb1_4 ftb1_5 ftb1_6
+ fnb2_0 fnb2_1 fnb2_2 fnb2_3 ft2_0 ft2_1 ft2_2 ft2_3 ft2_4 ft2_5 ft2_6 ftb2_0 ftb2_1 ftb2_2 ftb2_3 ftb2_4 ftb2_5 ftb2_6
+ fnb3_0 fnb3_1 fnb3_2 fnb3_3 ft3_0 ft3_1 ft3_2 ft3_3 ft3_4 ft3_5 ft3_6 ftb3_0 ftb3_1 ftb3_2 ftb3_3 ftb3_4 ftb3_5 ftb3_6
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk_div early injected parked late vpwr vss

* reference path
xrefbuf ref_in ref vpwr vss refbuf
* window from topen (s3b's window tap); close, unpark and the edge latch's clear from s1n (s1's); timeout from s4bn (s4b's)
xselgen ref st7 topen s1n s4bn park inj rstb refp refn sel selb injected parked late pre vpwr vss selgen
* est. wire: selgen sits beside dstage0, ~20 um to its select inputs
xwsel sel vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
xwselb selb vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4

* ring
xline refp refn sel selb s1 s2 s3 s4 s1b s2b s3b s4b t1 t2 t3 t4 t1b t2b t3b t4b topen s1n s4bn c0 c1 c2 c3 cb0 cb1 cb2 cb3
+ fnb0_0 fnb0_1 fnb0_2 fnb0_3 ft0_0 ft0_1 ft0_2 ft0_3 ft0_4 ft0_5 ft0_6 ftb0_0 ftb0_1 ftb0_2 ftb0_3 ftb0_4 ftb0_5 ftb0_6
+ fnb1_0 fnb1_1 fnb1_2 fnb1_3 ft1_0 ft1_1 ft1_2 ft1_3 ft1_4 ft1_5 ft1_6 ftb1_0 ftb1_1 ftb1_2 ftb1_3 ftb1_4 ftb1_5 ftb1_6
+ fnb2_0 fnb2_1 fnb2_2 fnb2_3 ft2_0 ft2_1 ft2_2 ft2_3 ft2_4 ft2_5 ft2_6 ftb2_0 ftb2_1 ftb2_2 ftb2_3 ftb2_4 ftb2_5 ftb2_6
+ fnb3_0 fnb3_1 fnb3_2 fnb3_3 ft3_0 ft3_1 ft3_2 ft3_3 ft3_4 ft3_5 ft3_6 ftb3_0 ftb3_1 ftb3_2 ftb3_3 ftb3_4 ftb3_5 ftb3_6
+ vpwr vss line

* divider and detector

xdiv8 t1 pre st7 clk_div vpwr vss div8
xbbpd refp refn t4b early vpwr vss bbpd

* phase buffers
xph0 t1 ph0 vpwr vss phbuf
xph1 t2 ph1 vpwr vss phbuf
xph2 t3 ph2 vpwr vss phbuf
xph3 t4 ph3 vpwr vss phbuf
xph4 t1b ph4 vpwr vss phbuf
xph5 t2b ph5 vpwr vss phbuf
xph6 t3b ph6 vpwr vss phbuf
xph7 t4b ph7 vpwr vss phbuf

.ends mdll
