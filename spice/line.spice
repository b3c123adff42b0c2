* lanephase delay line
.subckt line refp refn sel selb s1 s2 s3 s4 s1b s2b s3b s4b t1 t2 t3 t4 t1b t2b t3b t4b topen s1n s4bn c0 c1 c2 c3 cb0 cb1 cb2 cb3 fnb0_0 fnb0_1 fnb0_2 fnb0_3 ft0_0 ft0_1 ft0_2 ft0_3 ft0_4 ft0_5 ft0_6 ftb0_0 ftb0_1 ftb0_2 ftb0_3 ftb0_4 ftb0_5 ftb0_6 fnb1_0 fnb1_1 fnb1_2 fnb1_3 ft1_0 ft1_1 ft1_2 ft1_3 ft1_4 ft1_5 ft1_6 ftb1_0 ftb1_1 ftb1_2 ftb1_3 ftb1_4 ftb1_5 ftb1_6 fnb2_0 fnb2_1 fnb2_2 fnb2_3 ft2_0 ft2_1 ft2_2 ft2_3 ft2_4 ft2_5 ft2_6 ftb2_0 ftb2_1 ftb2_2 ftb2_3 ftb2_4 ftb2_5 ftb2_6 fnb3_0 fnb3_1 fnb3_2 fnb3_3 ft3_0 ft3_1 ft3_2 ft3_3 ft3_4 ft3_5 ft3_6 ftb3_0 ftb3_1 ftb3_2 ftb3_3 ftb3_4 ftb3_5 ftb3_6 vdd vss
* injecting stage, polarity swap on the feedback
xstage0 s4b s4 refp refn sel selb s1 s1b c0 c1 c2 c3 cb0 cb1 cb2 cb3 fnb0_0 fnb0_1 fnb0_2 fnb0_3 ft0_0 ft0_1 ft0_2 ft0_3 ft0_4 ft0_5 ft0_6 ftb0_0 ftb0_1 ftb0_2 ftb0_3 ftb0_4 ftb0_5 ftb0_6 vdd vss dstage
* matched dummy muxes, select tied to feedback
xstage1 s1 s1b vss vdd vss vdd s2 s2b c0 c1 c2 c3 cb0 cb1 cb2 cb3 fnb1_0 fnb1_1 fnb1_2 fnb1_3 ft1_0 ft1_1 ft1_2 ft1_3 ft1_4 ft1_5 ft1_6 ftb1_0 ftb1_1 ftb1_2 ftb1_3 ftb1_4 ftb1_5 ftb1_6 vdd vss dstage
xstage2 s2 s2b vss vdd vss vdd s3 s3b c0 c1 c2 c3 cb0 cb1 cb2 cb3 fnb2_0 fnb2_1 fnb2_2 fnb2_3 ft2_0 ft2_1 ft2_2 ft2_3 ft2_4 ft2_5 ft2_6 ftb2_0 ftb2_1 ftb2_2 ftb2_3 ftb2_4 ftb2_5 ftb2_6 vdd vss dstage
xstage3 s3 s3b vss vdd vss vdd s4 s4b c0 c1 c2 c3 cb0 cb1 cb2 cb3 fnb3_0 fnb3_1 fnb3_2 fnb3_3 ft3_0 ft3_1 ft3_2 ft3_3 ft3_4 ft3_5 ft3_6 ftb3_0 ftb3_1 ftb3_2 ftb3_3 ftb3_4 ftb3_5 ftb3_6 vdd vss dstage
* est. wire, stage to stage and tap
xwire_s1 s1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwire_s1b s1b vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwire_s2 s2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwire_s2b s2b vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwire_s3 s3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwire_s3b s3b vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwire_s4 s4 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xwire_s4b s4b vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
* tap buffers, one on every stage output
xtap1 s1 t1 vdd vss tapbuf
xtap2 s2 t2 vdd vss tapbuf
xtap3 s3 t3 vdd vss tapbuf
xtap4 s4 t4 vdd vss tapbuf
xtap1b s1b t1b vdd vss tapbuf
xtap2b s2b t2b vdd vss tapbuf
xtap3b s3b t3b vdd vss tapbuf
xtap4b s4b t4b vdd vss tapbuf
* window taps: on s3b for selgen's window (topen falls one stage before s4b rises), on s1 for
* its close and on s4b for its timeout, a dummy on every other stage output
xwin3b s3b topen vdd vss wintap
xwin1 s1 s1n vdd vss wintap
xwin2 s2 wd2 vdd vss wintap
xwin3 s3 wd3 vdd vss wintap
xwin4 s4 wd4 vdd vss wintap
xwin1b s1b wd1b vdd vss wintap
xwin2b s2b wd2b vdd vss wintap
xwin4b s4b s4bn vdd vss wintap
* tap loads at the top: div8's clock on t1 and the detector's data replica on t4b. Every other
* tap output carries a copy of each, so the eight phases see equal loads; the ring nodes carry
* none of them
xtd1_pd t1 dp1 dy1 vdd vss bbpd_pass
xtd4b_ck t4b vdd vss selgen_tap
xtd2_ck t2 vdd vss selgen_tap
xtd2_pd t2 dp2 dy2 vdd vss bbpd_pass
xtd3_ck t3 vdd vss selgen_tap
xtd3_pd t3 dp3 dy3 vdd vss bbpd_pass
xtd4_ck t4 vdd vss selgen_tap
xtd4_pd t4 dp4 dy4 vdd vss bbpd_pass
xtd1b_ck t1b vdd vss selgen_tap
xtd1b_pd t1b dp1b dy1b vdd vss bbpd_pass
xtd2b_ck t2b vdd vss selgen_tap
xtd2b_pd t2b dp2b dy2b vdd vss bbpd_pass
xtd3b_ck t3b vdd vss selgen_tap
xtd3b_pd t3b dp3b dy3b vdd vss bbpd_pass
.ends line
