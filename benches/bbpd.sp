* bbpd bench: the detector's zero against the mux's, on a chain of loaded stages
* selgen makes refp and refn from the reference and is held parked, so sel is high and the
* mux passes refp, as in an injection. The own edge is s4b from stage 3, moved by dtps.
* Reference edges at 1.5 ns (own edge 400 ps late: a known decision before the test) and
* 4.0 ns (the test); the first run then unparks at 7.0 ns and passes an own edge through
* the feedback pass at 9.5 ns, for the mux's feedback delay.

vdd vdd 0 {vdd}
vbb vbb 0 {vdd}
.param dc=540p lr=380p dtps=0

* codes through kit inverters as the logic holds them: the first loop's 640 MHz codes,
* tt band 0 F 113 and ff band 8 F 162, and at ss the fastest, band 0 F 0 (this stage
* reaches ~500 MHz there); the corner is read from the supply. The stage delay the chain
* runs at is printed (stage_ps): the figures that follow it are read against it
.param isss = {vdd < 1.75}
.param isff = {vdd > 1.85}
vk_c0 k_c0 0 {vdd*(1-(0*isss+0*isff+0*(1-isss-isff)))}
xk_c0 k_c0 0 0 vdd vdd c0 sky130_fd_sc_hd__inv_1
vk_cb0 k_cb0 0 {vdd*(1-(1*isss+1*isff+1*(1-isss-isff)))}
xk_cb0 k_cb0 0 0 vdd vdd cb0 sky130_fd_sc_hd__inv_1
vk_c1 k_c1 0 {vdd*(1-(0*isss+0*isff+0*(1-isss-isff)))}
xk_c1 k_c1 0 0 vdd vdd c1 sky130_fd_sc_hd__inv_1
vk_cb1 k_cb1 0 {vdd*(1-(1*isss+1*isff+1*(1-isss-isff)))}
xk_cb1 k_cb1 0 0 vdd vdd cb1 sky130_fd_sc_hd__inv_1
vk_c2 k_c2 0 {vdd*(1-(0*isss+0*isff+0*(1-isss-isff)))}
xk_c2 k_c2 0 0 vdd vdd c2 sky130_fd_sc_hd__inv_1
vk_cb2 k_cb2 0 {vdd*(1-(1*isss+1*isff+1*(1-isss-isff)))}
xk_cb2 k_cb2 0 0 vdd vdd cb2 sky130_fd_sc_hd__inv_1
vk_c3 k_c3 0 {vdd*(1-(0*isss+1*isff+0*(1-isss-isff)))}
xk_c3 k_c3 0 0 vdd vdd c3 sky130_fd_sc_hd__inv_1
vk_cb3 k_cb3 0 {vdd*(1-(1*isss+0*isff+1*(1-isss-isff)))}
xk_cb3 k_cb3 0 0 vdd vdd cb3 sky130_fd_sc_hd__inv_1
vk_fn0_0 k_fn0_0 0 {vdd*(1-(0*isss+1*isff+1*(1-isss-isff)))}
xk_fn0_0 k_fn0_0 0 0 vdd vdd fn0_0 sky130_fd_sc_hd__inv_1
vk_fn0_1 k_fn0_1 0 {vdd*(1-(0*isss+0*isff+1*(1-isss-isff)))}
xk_fn0_1 k_fn0_1 0 0 vdd vdd fn0_1 sky130_fd_sc_hd__inv_1
vk_fn0_2 k_fn0_2 0 {vdd*(1-(0*isss+1*isff+0*(1-isss-isff)))}
xk_fn0_2 k_fn0_2 0 0 vdd vdd fn0_2 sky130_fd_sc_hd__inv_1
vk_fn0_3 k_fn0_3 0 {vdd*(1-(0*isss+0*isff+0*(1-isss-isff)))}
xk_fn0_3 k_fn0_3 0 0 vdd vdd fn0_3 sky130_fd_sc_hd__inv_1
vk_ft0_0 k_ft0_0 0 {vdd*(1-(0*isss+0*isff+1*(1-isss-isff)))}
xk_ft0_0 k_ft0_0 0 0 vdd vdd ft0_0 sky130_fd_sc_hd__inv_1
vk_ftb0_0 k_ftb0_0 0 {vdd*(1-(1*isss+1*isff+0*(1-isss-isff)))}
xk_ftb0_0 k_ftb0_0 0 0 vdd vdd ftb0_0 sky130_fd_sc_hd__inv_1
vk_ft0_1 k_ft0_1 0 {vdd*(1-(0*isss+0*isff+1*(1-isss-isff)))}
xk_ft0_1 k_ft0_1 0 0 vdd vdd ft0_1 sky130_fd_sc_hd__inv_1
vk_ftb0_1 k_ftb0_1 0 {vdd*(1-(1*isss+1*isff+0*(1-isss-isff)))}
xk_ftb0_1 k_ftb0_1 0 0 vdd vdd ftb0_1 sky130_fd_sc_hd__inv_1
vk_ft0_2 k_ft0_2 0 {vdd*(1-(0*isss+0*isff+1*(1-isss-isff)))}
xk_ft0_2 k_ft0_2 0 0 vdd vdd ft0_2 sky130_fd_sc_hd__inv_1
vk_ftb0_2 k_ftb0_2 0 {vdd*(1-(1*isss+1*isff+0*(1-isss-isff)))}
xk_ftb0_2 k_ftb0_2 0 0 vdd vdd ftb0_2 sky130_fd_sc_hd__inv_1
vk_ft0_3 k_ft0_3 0 {vdd*(1-(0*isss+0*isff+1*(1-isss-isff)))}
xk_ft0_3 k_ft0_3 0 0 vdd vdd ft0_3 sky130_fd_sc_hd__inv_1
vk_ftb0_3 k_ftb0_3 0 {vdd*(1-(1*isss+1*isff+0*(1-isss-isff)))}
xk_ftb0_3 k_ftb0_3 0 0 vdd vdd ftb0_3 sky130_fd_sc_hd__inv_1
vk_ft0_4 k_ft0_4 0 {vdd*(1-(0*isss+0*isff+0*(1-isss-isff)))}
xk_ft0_4 k_ft0_4 0 0 vdd vdd ft0_4 sky130_fd_sc_hd__inv_1
vk_ftb0_4 k_ftb0_4 0 {vdd*(1-(1*isss+1*isff+1*(1-isss-isff)))}
xk_ftb0_4 k_ftb0_4 0 0 vdd vdd ftb0_4 sky130_fd_sc_hd__inv_1
vk_ft0_5 k_ft0_5 0 {vdd*(1-(0*isss+0*isff+0*(1-isss-isff)))}
xk_ft0_5 k_ft0_5 0 0 vdd vdd ft0_5 sky130_fd_sc_hd__inv_1
vk_ftb0_5 k_ftb0_5 0 {vdd*(1-(1*isss+1*isff+1*(1-isss-isff)))}
xk_ftb0_5 k_ftb0_5 0 0 vdd vdd ftb0_5 sky130_fd_sc_hd__inv_1
vk_ft0_6 k_ft0_6 0 {vdd*(1-(0*isss+0*isff+0*(1-isss-isff)))}
xk_ft0_6 k_ft0_6 0 0 vdd vdd ft0_6 sky130_fd_sc_hd__inv_1
vk_ftb0_6 k_ftb0_6 0 {vdd*(1-(1*isss+1*isff+1*(1-isss-isff)))}
xk_ftb0_6 k_ftb0_6 0 0 vdd vdd ftb0_6 sky130_fd_sc_hd__inv_1
vk_fn1_0 k_fn1_0 0 {vdd*(1-(0*isss+1*isff+1*(1-isss-isff)))}
xk_fn1_0 k_fn1_0 0 0 vdd vdd fn1_0 sky130_fd_sc_hd__inv_1
vk_fn1_1 k_fn1_1 0 {vdd*(1-(0*isss+0*isff+1*(1-isss-isff)))}
xk_fn1_1 k_fn1_1 0 0 vdd vdd fn1_1 sky130_fd_sc_hd__inv_1
vk_fn1_2 k_fn1_2 0 {vdd*(1-(0*isss+1*isff+0*(1-isss-isff)))}
xk_fn1_2 k_fn1_2 0 0 vdd vdd fn1_2 sky130_fd_sc_hd__inv_1
vk_fn1_3 k_fn1_3 0 {vdd*(1-(0*isss+0*isff+0*(1-isss-isff)))}
xk_fn1_3 k_fn1_3 0 0 vdd vdd fn1_3 sky130_fd_sc_hd__inv_1
vk_ft1_0 k_ft1_0 0 {vdd*(1-(0*isss+0*isff+1*(1-isss-isff)))}
xk_ft1_0 k_ft1_0 0 0 vdd vdd ft1_0 sky130_fd_sc_hd__inv_1
vk_ftb1_0 k_ftb1_0 0 {vdd*(1-(1*isss+1*isff+0*(1-isss-isff)))}
xk_ftb1_0 k_ftb1_0 0 0 vdd vdd ftb1_0 sky130_fd_sc_hd__inv_1
vk_ft1_1 k_ft1_1 0 {vdd*(1-(0*isss+0*isff+1*(1-isss-isff)))}
xk_ft1_1 k_ft1_1 0 0 vdd vdd ft1_1 sky130_fd_sc_hd__inv_1
vk_ftb1_1 k_ftb1_1 0 {vdd*(1-(1*isss+1*isff+0*(1-isss-isff)))}
xk_ftb1_1 k_ftb1_1 0 0 vdd vdd ftb1_1 sky130_fd_sc_hd__inv_1
vk_ft1_2 k_ft1_2 0 {vdd*(1-(0*isss+0*isff+1*(1-isss-isff)))}
xk_ft1_2 k_ft1_2 0 0 vdd vdd ft1_2 sky130_fd_sc_hd__inv_1
vk_ftb1_2 k_ftb1_2 0 {vdd*(1-(1*isss+1*isff+0*(1-isss-isff)))}
xk_ftb1_2 k_ftb1_2 0 0 vdd vdd ftb1_2 sky130_fd_sc_hd__inv_1
vk_ft1_3 k_ft1_3 0 {vdd*(1-(0*isss+0*isff+1*(1-isss-isff)))}
xk_ft1_3 k_ft1_3 0 0 vdd vdd ft1_3 sky130_fd_sc_hd__inv_1
vk_ftb1_3 k_ftb1_3 0 {vdd*(1-(1*isss+1*isff+0*(1-isss-isff)))}
xk_ftb1_3 k_ftb1_3 0 0 vdd vdd ftb1_3 sky130_fd_sc_hd__inv_1
vk_ft1_4 k_ft1_4 0 {vdd*(1-(0*isss+0*isff+0*(1-isss-isff)))}
xk_ft1_4 k_ft1_4 0 0 vdd vdd ft1_4 sky130_fd_sc_hd__inv_1
vk_ftb1_4 k_ftb1_4 0 {vdd*(1-(1*isss+1*isff+1*(1-isss-isff)))}
xk_ftb1_4 k_ftb1_4 0 0 vdd vdd ftb1_4 sky130_fd_sc_hd__inv_1
vk_ft1_5 k_ft1_5 0 {vdd*(1-(0*isss+0*isff+0*(1-isss-isff)))}
xk_ft1_5 k_ft1_5 0 0 vdd vdd ft1_5 sky130_fd_sc_hd__inv_1
vk_ftb1_5 k_ftb1_5 0 {vdd*(1-(1*isss+1*isff+1*(1-isss-isff)))}
xk_ftb1_5 k_ftb1_5 0 0 vdd vdd ftb1_5 sky130_fd_sc_hd__inv_1
vk_ft1_6 k_ft1_6 0 {vdd*(1-(0*isss+0*isff+0*(1-isss-isff)))}
xk_ft1_6 k_ft1_6 0 0 vdd vdd ft1_6 sky130_fd_sc_hd__inv_1
vk_ftb1_6 k_ftb1_6 0 {vdd*(1-(1*isss+1*isff+1*(1-isss-isff)))}
xk_ftb1_6 k_ftb1_6 0 0 vdd vdd ftb1_6 sky130_fd_sc_hd__inv_1
vk_fn2_0 k_fn2_0 0 {vdd*(1-(0*isss+1*isff+1*(1-isss-isff)))}
xk_fn2_0 k_fn2_0 0 0 vdd vdd fn2_0 sky130_fd_sc_hd__inv_1
vk_fn2_1 k_fn2_1 0 {vdd*(1-(0*isss+0*isff+1*(1-isss-isff)))}
xk_fn2_1 k_fn2_1 0 0 vdd vdd fn2_1 sky130_fd_sc_hd__inv_1
vk_fn2_2 k_fn2_2 0 {vdd*(1-(0*isss+1*isff+0*(1-isss-isff)))}
xk_fn2_2 k_fn2_2 0 0 vdd vdd fn2_2 sky130_fd_sc_hd__inv_1
vk_fn2_3 k_fn2_3 0 {vdd*(1-(0*isss+0*isff+0*(1-isss-isff)))}
xk_fn2_3 k_fn2_3 0 0 vdd vdd fn2_3 sky130_fd_sc_hd__inv_1
vk_ft2_0 k_ft2_0 0 {vdd*(1-(0*isss+1*isff+1*(1-isss-isff)))}
xk_ft2_0 k_ft2_0 0 0 vdd vdd ft2_0 sky130_fd_sc_hd__inv_1
vk_ftb2_0 k_ftb2_0 0 {vdd*(1-(1*isss+0*isff+0*(1-isss-isff)))}
xk_ftb2_0 k_ftb2_0 0 0 vdd vdd ftb2_0 sky130_fd_sc_hd__inv_1
vk_ft2_1 k_ft2_1 0 {vdd*(1-(0*isss+0*isff+1*(1-isss-isff)))}
xk_ft2_1 k_ft2_1 0 0 vdd vdd ft2_1 sky130_fd_sc_hd__inv_1
vk_ftb2_1 k_ftb2_1 0 {vdd*(1-(1*isss+1*isff+0*(1-isss-isff)))}
xk_ftb2_1 k_ftb2_1 0 0 vdd vdd ftb2_1 sky130_fd_sc_hd__inv_1
vk_ft2_2 k_ft2_2 0 {vdd*(1-(0*isss+0*isff+1*(1-isss-isff)))}
xk_ft2_2 k_ft2_2 0 0 vdd vdd ft2_2 sky130_fd_sc_hd__inv_1
vk_ftb2_2 k_ftb2_2 0 {vdd*(1-(1*isss+1*isff+0*(1-isss-isff)))}
xk_ftb2_2 k_ftb2_2 0 0 vdd vdd ftb2_2 sky130_fd_sc_hd__inv_1
vk_ft2_3 k_ft2_3 0 {vdd*(1-(0*isss+0*isff+1*(1-isss-isff)))}
xk_ft2_3 k_ft2_3 0 0 vdd vdd ft2_3 sky130_fd_sc_hd__inv_1
vk_ftb2_3 k_ftb2_3 0 {vdd*(1-(1*isss+1*isff+0*(1-isss-isff)))}
xk_ftb2_3 k_ftb2_3 0 0 vdd vdd ftb2_3 sky130_fd_sc_hd__inv_1
vk_ft2_4 k_ft2_4 0 {vdd*(1-(0*isss+0*isff+0*(1-isss-isff)))}
xk_ft2_4 k_ft2_4 0 0 vdd vdd ft2_4 sky130_fd_sc_hd__inv_1
vk_ftb2_4 k_ftb2_4 0 {vdd*(1-(1*isss+1*isff+1*(1-isss-isff)))}
xk_ftb2_4 k_ftb2_4 0 0 vdd vdd ftb2_4 sky130_fd_sc_hd__inv_1
vk_ft2_5 k_ft2_5 0 {vdd*(1-(0*isss+0*isff+0*(1-isss-isff)))}
xk_ft2_5 k_ft2_5 0 0 vdd vdd ft2_5 sky130_fd_sc_hd__inv_1
vk_ftb2_5 k_ftb2_5 0 {vdd*(1-(1*isss+1*isff+1*(1-isss-isff)))}
xk_ftb2_5 k_ftb2_5 0 0 vdd vdd ftb2_5 sky130_fd_sc_hd__inv_1
vk_ft2_6 k_ft2_6 0 {vdd*(1-(0*isss+0*isff+0*(1-isss-isff)))}
xk_ft2_6 k_ft2_6 0 0 vdd vdd ft2_6 sky130_fd_sc_hd__inv_1
vk_ftb2_6 k_ftb2_6 0 {vdd*(1-(1*isss+1*isff+1*(1-isss-isff)))}
xk_ftb2_6 k_ftb2_6 0 0 vdd vdd ftb2_6 sky130_fd_sc_hd__inv_1
vk_fn3_0 k_fn3_0 0 {vdd*(1-(0*isss+1*isff+1*(1-isss-isff)))}
xk_fn3_0 k_fn3_0 0 0 vdd vdd fn3_0 sky130_fd_sc_hd__inv_1
vk_fn3_1 k_fn3_1 0 {vdd*(1-(0*isss+0*isff+1*(1-isss-isff)))}
xk_fn3_1 k_fn3_1 0 0 vdd vdd fn3_1 sky130_fd_sc_hd__inv_1
vk_fn3_2 k_fn3_2 0 {vdd*(1-(0*isss+1*isff+0*(1-isss-isff)))}
xk_fn3_2 k_fn3_2 0 0 vdd vdd fn3_2 sky130_fd_sc_hd__inv_1
vk_fn3_3 k_fn3_3 0 {vdd*(1-(0*isss+0*isff+0*(1-isss-isff)))}
xk_fn3_3 k_fn3_3 0 0 vdd vdd fn3_3 sky130_fd_sc_hd__inv_1
vk_ft3_0 k_ft3_0 0 {vdd*(1-(0*isss+1*isff+1*(1-isss-isff)))}
xk_ft3_0 k_ft3_0 0 0 vdd vdd ft3_0 sky130_fd_sc_hd__inv_1
vk_ftb3_0 k_ftb3_0 0 {vdd*(1-(1*isss+0*isff+0*(1-isss-isff)))}
xk_ftb3_0 k_ftb3_0 0 0 vdd vdd ftb3_0 sky130_fd_sc_hd__inv_1
vk_ft3_1 k_ft3_1 0 {vdd*(1-(0*isss+0*isff+1*(1-isss-isff)))}
xk_ft3_1 k_ft3_1 0 0 vdd vdd ft3_1 sky130_fd_sc_hd__inv_1
vk_ftb3_1 k_ftb3_1 0 {vdd*(1-(1*isss+1*isff+0*(1-isss-isff)))}
xk_ftb3_1 k_ftb3_1 0 0 vdd vdd ftb3_1 sky130_fd_sc_hd__inv_1
vk_ft3_2 k_ft3_2 0 {vdd*(1-(0*isss+0*isff+1*(1-isss-isff)))}
xk_ft3_2 k_ft3_2 0 0 vdd vdd ft3_2 sky130_fd_sc_hd__inv_1
vk_ftb3_2 k_ftb3_2 0 {vdd*(1-(1*isss+1*isff+0*(1-isss-isff)))}
xk_ftb3_2 k_ftb3_2 0 0 vdd vdd ftb3_2 sky130_fd_sc_hd__inv_1
vk_ft3_3 k_ft3_3 0 {vdd*(1-(0*isss+0*isff+1*(1-isss-isff)))}
xk_ft3_3 k_ft3_3 0 0 vdd vdd ft3_3 sky130_fd_sc_hd__inv_1
vk_ftb3_3 k_ftb3_3 0 {vdd*(1-(1*isss+1*isff+0*(1-isss-isff)))}
xk_ftb3_3 k_ftb3_3 0 0 vdd vdd ftb3_3 sky130_fd_sc_hd__inv_1
vk_ft3_4 k_ft3_4 0 {vdd*(1-(0*isss+0*isff+1*(1-isss-isff)))}
xk_ft3_4 k_ft3_4 0 0 vdd vdd ft3_4 sky130_fd_sc_hd__inv_1
vk_ftb3_4 k_ftb3_4 0 {vdd*(1-(1*isss+1*isff+0*(1-isss-isff)))}
xk_ftb3_4 k_ftb3_4 0 0 vdd vdd ftb3_4 sky130_fd_sc_hd__inv_1
vk_ft3_5 k_ft3_5 0 {vdd*(1-(0*isss+0*isff+0*(1-isss-isff)))}
xk_ft3_5 k_ft3_5 0 0 vdd vdd ft3_5 sky130_fd_sc_hd__inv_1
vk_ftb3_5 k_ftb3_5 0 {vdd*(1-(1*isss+1*isff+1*(1-isss-isff)))}
xk_ftb3_5 k_ftb3_5 0 0 vdd vdd ftb3_5 sky130_fd_sc_hd__inv_1
vk_ft3_6 k_ft3_6 0 {vdd*(1-(0*isss+0*isff+0*(1-isss-isff)))}
xk_ft3_6 k_ft3_6 0 0 vdd vdd ft3_6 sky130_fd_sc_hd__inv_1
vk_ftb3_6 k_ftb3_6 0 {vdd*(1-(1*isss+1*isff+1*(1-isss-isff)))}
xk_ftb3_6 k_ftb3_6 0 0 vdd vdd ftb3_6 sky130_fd_sc_hd__inv_1

* chain input: stage 2's inputs through strong kit buffers
vc2b c2bsrc 0 pwl(
+ 0 0
+ {1.9n-dc-25p} 0 {1.9n-dc+25p} {vdd}
+ {1.9n-dc+0.78125n-25p} {vdd} {1.9n-dc+0.78125n+25p} 0
+ {4.0n-dc+dtps*1p-25p} 0 {4.0n-dc+dtps*1p+25p} {vdd}
+ {4.0n-dc+dtps*1p+0.78125n-25p} {vdd} {4.0n-dc+dtps*1p+0.78125n+25p} 0
+ {9.5n-dc-25p} 0 {9.5n-dc+25p} {vdd}
+ {9.5n-dc+0.78125n-25p} {vdd} {9.5n-dc+0.78125n+25p} 0
+ )
vc2 c2src 0 pwl(
+ 0 {vdd}
+ {1.9n-dc-25p} {vdd} {1.9n-dc+25p} 0
+ {1.9n-dc+0.78125n-25p} 0 {1.9n-dc+0.78125n+25p} {vdd}
+ {4.0n-dc+dtps*1p-25p} {vdd} {4.0n-dc+dtps*1p+25p} 0
+ {4.0n-dc+dtps*1p+0.78125n-25p} 0 {4.0n-dc+dtps*1p+0.78125n+25p} {vdd}
+ {9.5n-dc-25p} {vdd} {9.5n-dc+25p} 0
+ {9.5n-dc+0.78125n-25p} 0 {9.5n-dc+0.78125n+25p} {vdd}
+ )
xbc2b c2bsrc 0 0 vdd vdd c2b sky130_fd_sc_hd__buf_8
xbc2 c2src 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_8

* the line's stages 2, 3, 0 and 1 in a chain, dstage0 with the real mux; a fifth
* stage loads s2 as stage 2 would in the ring (its outputs, two stages on, carry wire only)
xstage2 c2 c2b 0 vdd 0 vdd s3 s3b c0 c1 c2 c3 cb0 cb1 cb2 cb3 fn2_0 fn2_1 fn2_2 fn2_3 ft2_0 ft2_1 ft2_2 ft2_3 ft2_4 ft2_5 ft2_6 ftb2_0 ftb2_1 ftb2_2 ftb2_3 ftb2_4 ftb2_5 ftb2_6 vdd 0 dstage
xstage3 s3 s3b 0 vdd 0 vdd s4 s4b c0 c1 c2 c3 cb0 cb1 cb2 cb3 fn3_0 fn3_1 fn3_2 fn3_3 ft3_0 ft3_1 ft3_2 ft3_3 ft3_4 ft3_5 ft3_6 ftb3_0 ftb3_1 ftb3_2 ftb3_3 ftb3_4 ftb3_5 ftb3_6 vdd 0 dstage
xstage0 s4b s4 refp refn sel selb s1 s1b c0 c1 c2 c3 cb0 cb1 cb2 cb3 fn0_0 fn0_1 fn0_2 fn0_3 ft0_0 ft0_1 ft0_2 ft0_3 ft0_4 ft0_5 ft0_6 ftb0_0 ftb0_1 ftb0_2 ftb0_3 ftb0_4 ftb0_5 ftb0_6 vdd 0 dstage
xstage1 s1 s1b 0 vdd 0 vdd s2 s2b c0 c1 c2 c3 cb0 cb1 cb2 cb3 fn1_0 fn1_1 fn1_2 fn1_3 ft1_0 ft1_1 ft1_2 ft1_3 ft1_4 ft1_5 ft1_6 ftb1_0 ftb1_1 ftb1_2 ftb1_3 ftb1_4 ftb1_5 ftb1_6 vdd 0 dstage
xstagel s2 s2b 0 vdd 0 vdd s3l s3bl c0 c1 c2 c3 cb0 cb1 cb2 cb3 fn2_0 fn2_1 fn2_2 fn2_3 ft2_0 ft2_1 ft2_2 ft2_3 ft2_4 ft2_5 ft2_6 ftb2_0 ftb2_1 ftb2_2 ftb2_3 ftb2_4 ftb2_5 ftb2_6 vdd 0 dstage
xwire_s3l s3l 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ est. wire
xwire_s3bl s3bl 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ est. wire
* every stage output: wire, tap buffer into its phase buffer (lane loads left out: two
* stages from the ring, they can't move these figures), window tap, and the top's dummies
xwire_s1 s1 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ est. wire, as in the line
xtap_s1 s1 t1 vdd 0 tapbuf
xph_s1 t1 ph_s1 vdd 0 phbuf
xwin_s1 s1 wd_s1 vdd 0 wintap
xdpass_s1 s1 dp_s1 dy_s1 vdd 0 bbpd_pass
xdsel_s1 s1 vdd 0 selgen_tap
xwire_s2 s2 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ est. wire, as in the line
xtap_s2 s2 t2 vdd 0 tapbuf
xph_s2 t2 ph_s2 vdd 0 phbuf
xwin_s2 s2 wd_s2 vdd 0 wintap
xdpass_s2 s2 dp_s2 dy_s2 vdd 0 bbpd_pass
xwire_s3 s3 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ est. wire, as in the line
xtap_s3 s3 t3 vdd 0 tapbuf
xph_s3 t3 ph_s3 vdd 0 phbuf
xwin_s3 s3 wd_s3 vdd 0 wintap
xdpass_s3 s3 dp_s3 dy_s3 vdd 0 bbpd_pass
xdsel_s3 s3 vdd 0 selgen_tap
xwire_s4 s4 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ est. wire, as in the line
xtap_s4 s4 t4 vdd 0 tapbuf
xph_s4 t4 ph_s4 vdd 0 phbuf
xwin_s4 s4 wd_s4 vdd 0 wintap
xdpass_s4 s4 dp_s4 dy_s4 vdd 0 bbpd_pass
xdsel_s4 s4 vdd 0 selgen_tap
xwire_s1b s1b 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ est. wire, as in the line
xtap_s1b s1b t1b vdd 0 tapbuf
xph_s1b t1b ph_s1b vdd 0 phbuf
xwin_s1b s1b wd_s1b vdd 0 wintap
xdpass_s1b s1b dp_s1b dy_s1b vdd 0 bbpd_pass
xdsel_s1b s1b vdd 0 selgen_tap
xwire_s2b s2b 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ est. wire, as in the line
xtap_s2b s2b t2b vdd 0 tapbuf
xph_s2b t2b ph_s2b vdd 0 phbuf
xwin_s2b s2b wd_s2b vdd 0 wintap
xdpass_s2b s2b dp_s2b dy_s2b vdd 0 bbpd_pass
xdsel_s2b s2b vdd 0 selgen_tap
xwire_s3b s3b 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ est. wire, as in the line
xtap_s3b s3b t3b vdd 0 tapbuf
xph_s3b t3b ph_s3b vdd 0 phbuf
xwin_s3b s3b topen vdd 0 wintap
xdpass_s3b s3b dp_s3b dy_s3b vdd 0 bbpd_pass
xdsel_s3b s3b vdd 0 selgen_tap
xwire_s4b s4b 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ est. wire, as in the line
xtap_s4b s4b t4b vdd 0 tapbuf
xph_s4b t4b ph_s4b vdd 0 phbuf
xwin_s4b s4b wd_s4b vdd 0 wintap
xdsel_s4b s4b vdd 0 selgen_tap

* reference and logic levels through kit buffers: reset, then parked until the first run unparks
vref refsrc 0 pwl(
+ 0 0
+ {1.5n-lr-25p} 0 {1.5n-lr+25p} {vdd}
+ {1.5n-lr+1.5n-25p} {vdd} {1.5n-lr+1.5n+25p} 0
+ {4.0n-lr-25p} 0 {4.0n-lr+25p} {vdd}
+ {4.0n-lr+1.5n-25p} {vdd} {4.0n-lr+1.5n+25p} 0
+ {7.0n-lr-25p} 0 {7.0n-lr+25p} {vdd}
+ {7.0n-lr+1.5n-25p} {vdd} {7.0n-lr+1.5n+25p} 0
+ )
vrstb rstbsrc 0 pwl(0 0 0.775n 0 0.825n {vdd})
vpark parksrc 0 pwl(0 {vdd} 6.000n {vdd} 6.050n 0)
xbref refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbrstb rstbsrc 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2
xbpark parksrc 0 0 vdd vdd park sky130_fd_sc_hd__buf_2
xbst7 0 0 0 vdd vdd st7 sky130_fd_sc_hd__buf_2
xbinj 0 0 0 vdd vdd inj sky130_fd_sc_hd__buf_2
xsel ref st7 topen s2 t4b park inj rstb refp refn sel selb injected parked late pre vdd 0 selgen
xlinj injected 0 0 vdd vdd linj sky130_fd_sc_hd__buf_2
xllate late 0 0 vdd vdd llate sky130_fd_sc_hd__buf_2
xlpark parked 0 0 vdd vdd lpark sky130_fd_sc_hd__buf_2
xlpre pre 0 0 vdd vdd lpre sky130_fd_sc_hd__buf_2
xwsel sel 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ est. wire, 4 fF
xwselb selb 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ est. wire, 4 fF
xwrefp refp 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ est. wire, 4 fF
xwrefn refn 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ est. wire, 4 fF

* the detector under test on its own supply; early into a kit buffer, as to the logic
xpd refp refn s4b early vbb 0 bbpd
xe early 0 0 vdd vdd earlyb sky130_fd_sc_hd__buf_2

.options method=trap
.option klu

.control
set num_threads=1
set holdok = 1
* first run: the test edge at dtps = 0, then the mux's two delays
alterparam dtps = 0
reset
tran 2p 10.5n 0 20p
let hv = 0.5*v(vdd)[0]
set hvs = "$&hv"
meas tran tref when v(refp)=$hvs rise=1 from=3.5n to=4.5n
meas tran town when v(s4b)=$hvs rise=1 from=3.2n to=4.8n
meas tran q0 find v(early) at=3.7n
meas tran qe find v(early) at=5.2n
let dl = (town - tref)*1e12
let q = qe gt hv
let qfirst = q0 lt hv
meas tran tma when v(xstage0.ma)=$hvs rise=1 from=3.5n to=4.8n
meas tran tunp when v(sel)=$hvs fall=1 from=7.0n to=8.5n
meas tran tfb when v(s4b)=$hvs rise=1 from=8.7n to=10.3n
meas tran tmf when v(xstage0.ma)=$hvs rise=1 from=8.7n to=10.5n
meas tran ebb integ i(vbb) from=3.5n to=6.0n
let d_ref = (tma - tref)*1e12
let d_fb = (tmf - tfb)*1e12
let mux_zero = d_ref - d_fb
let pbb = -ebb*v(vdd)[0]*80e6*1e3
set muxs = "$&mux_zero"
set drs = "$&d_ref"
set dfs = "$&d_fb"
set pbbs = "$&pbb"
let start = -dl
set starts = "$&start"
if qfirst eq 0
  set holdok = 0
end
echo "sweep dtps 0 delta_ps $&dl early $&q"
destroy all
* sweep around the edge pair's coincidence, then bisect the flip
set flips = 0
set prevq = -1
set prevv = 0
foreach k -60 -40 -20 0 20 40 60
  let vv = $starts + $k
  set vs = "$&vv"
  alterparam dtps = $vs
  reset
  tran 2p 5.5n 0 20p
  let hv = 0.5*v(vdd)[0]
  set hvs = "$&hv"
  meas tran tref when v(refp)=$hvs rise=1 from=3.5n to=4.5n
  meas tran town when v(s4b)=$hvs rise=1 from=3.2n to=4.8n
  meas tran q0 find v(early) at=3.7n
  meas tran qe find v(early) at=5.2n
  let dl = (town - tref)*1e12
  let q = qe gt hv
  let qfirst = q0 lt hv
  set qs = "$&q"
  if qfirst eq 0
    set holdok = 0
  end
  echo "sweep dtps $vs delta_ps $&dl early $qs"
  if $prevq ge 0
    if $qs ne $prevq
      let nf = $flips + 1
      set flips = "$&nf"
      set flo = $prevv
      set fhi = $vs
      set qlo = $prevq
    end
  end
  set prevq = $qs
  set prevv = $vs
  destroy all
end
set lastd = 0
set lastd2 = 0
if $flips eq 1
  set los = $flo
  set his = $fhi
  repeat 7
    let mid = 0.5*($los + $his)
    set mids = "$&mid"
    alterparam dtps = $mids
    reset
    tran 2p 5.5n 0 20p
    let hv = 0.5*v(vdd)[0]
    set hvs = "$&hv"
    meas tran tref when v(refp)=$hvs rise=1 from=3.5n to=4.5n
    meas tran town when v(s4b)=$hvs rise=1 from=3.2n to=4.8n
    meas tran q0 find v(early) at=3.7n
    meas tran qe find v(early) at=5.2n
    let dl = (town - tref)*1e12
    let q = qe gt hv
    let qfirst = q0 lt hv
    set lastd2 = $lastd
    set lastd = "$&dl"
    if q eq $qlo
      set los = $mids
    else
      set his = $mids
    end
    destroy all
  end
  let det_zero = 0.5*($lastd + $lastd2)
  let offs = det_zero - $muxs
  echo "bbpd_zero_ps = $&det_zero"
  echo "mux_zero_ps = $muxs"
  echo "bbpd_offset_ps = $&offs"
else
  echo "error: early flipped $flips times in the sweep"
end
echo "mux_ref_delay_ps = $drs"
echo "mux_fb_delay_ps = $dfs"
echo "bbpd_flips = $flips"
echo "bbpd_hold_ok = $holdok"
echo "bbpd_mw = $pbbs"
.endc
.end
