* selgen bench: window, edge latch, park, unpark and reset, on a chain of loaded stages
* One case every 6.25 ns; the own edge (s4b rising at the mux) of case k at W(k) = 3 ns + k 6.25 ns.
* Cases: 0 parked pulse (after reset), 1 unpark, 2 on time, 3 late 100 ps, 4 early 40 ps,
* 5 early 400 ps (skipped), 6 cut to 50 ps, 7 inj off, 8 stopped low (timeout; the reference
* then rises mid-gap and stays high), 9 park taken with the reference high, 10 parked pulse,
* 11 unpark, then rstb. The chain only switches around each case (an own edge and, T/2
* later, its complement), so it idles between them; a first short run measures the chain's
* delay (dc) and the edge latch's (lr), and the main run places every edge by them.

vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
.param dc=450p lr=300p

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

* chain input: stage 2's inputs through strong kit buffers, as stage 1's outputs drive them
vc2b c2bsrc 0 pwl(
+ 0 0
+ {3.0000n-dc-25p} 0 {3.0000n-dc+25p} {vdd}
+ {3.0000n-dc+0.78125n-25p} {vdd} {3.0000n-dc+0.78125n+25p} 0
+ {9.2500n-dc-25p} 0 {9.2500n-dc+25p} {vdd}
+ {9.2500n-dc+0.78125n-25p} {vdd} {9.2500n-dc+0.78125n+25p} 0
+ {15.5000n-dc-25p} 0 {15.5000n-dc+25p} {vdd}
+ {15.5000n-dc+0.78125n-25p} {vdd} {15.5000n-dc+0.78125n+25p} 0
+ {21.7500n-dc-25p} 0 {21.7500n-dc+25p} {vdd}
+ {21.7500n-dc+0.78125n-25p} {vdd} {21.7500n-dc+0.78125n+25p} 0
+ {28.0000n-dc-25p} 0 {28.0000n-dc+25p} {vdd}
+ {28.0000n-dc+0.78125n-25p} {vdd} {28.0000n-dc+0.78125n+25p} 0
+ {34.2500n-dc-25p} 0 {34.2500n-dc+25p} {vdd}
+ {34.2500n-dc+0.78125n-25p} {vdd} {34.2500n-dc+0.78125n+25p} 0
+ {40.5000n-dc-25p} 0 {40.5000n-dc+25p} {vdd}
+ {40.5000n-dc+0.78125n-25p} {vdd} {40.5000n-dc+0.78125n+25p} 0
+ {46.7500n-dc-25p} 0 {46.7500n-dc+25p} {vdd}
+ {46.7500n-dc+0.78125n-25p} {vdd} {46.7500n-dc+0.78125n+25p} 0
+ {53.0000n-dc-25p} 0 {53.0000n-dc+25p} {vdd}
+ {53.0000n-dc+0.78125n-25p} {vdd} {53.0000n-dc+0.78125n+25p} 0
+ {56.1250n-dc-25p} 0 {56.1250n-dc+25p} {vdd}
+ {56.1250n-dc+0.78125n-25p} {vdd} {56.1250n-dc+0.78125n+25p} 0
+ {59.2500n-dc-25p} 0 {59.2500n-dc+25p} {vdd}
+ {59.2500n-dc+0.78125n-25p} {vdd} {59.2500n-dc+0.78125n+25p} 0
+ {65.5000n-dc-25p} 0 {65.5000n-dc+25p} {vdd}
+ {65.5000n-dc+0.78125n-25p} {vdd} {65.5000n-dc+0.78125n+25p} 0
+ {71.7500n-dc-25p} 0 {71.7500n-dc+25p} {vdd}
+ {71.7500n-dc+0.78125n-25p} {vdd} {71.7500n-dc+0.78125n+25p} 0
+ )
vc2 c2src 0 pwl(
+ 0 {vdd}
+ {3.0000n-dc-25p} {vdd} {3.0000n-dc+25p} 0
+ {3.0000n-dc+0.78125n-25p} 0 {3.0000n-dc+0.78125n+25p} {vdd}
+ {9.2500n-dc-25p} {vdd} {9.2500n-dc+25p} 0
+ {9.2500n-dc+0.78125n-25p} 0 {9.2500n-dc+0.78125n+25p} {vdd}
+ {15.5000n-dc-25p} {vdd} {15.5000n-dc+25p} 0
+ {15.5000n-dc+0.78125n-25p} 0 {15.5000n-dc+0.78125n+25p} {vdd}
+ {21.7500n-dc-25p} {vdd} {21.7500n-dc+25p} 0
+ {21.7500n-dc+0.78125n-25p} 0 {21.7500n-dc+0.78125n+25p} {vdd}
+ {28.0000n-dc-25p} {vdd} {28.0000n-dc+25p} 0
+ {28.0000n-dc+0.78125n-25p} 0 {28.0000n-dc+0.78125n+25p} {vdd}
+ {34.2500n-dc-25p} {vdd} {34.2500n-dc+25p} 0
+ {34.2500n-dc+0.78125n-25p} 0 {34.2500n-dc+0.78125n+25p} {vdd}
+ {40.5000n-dc-25p} {vdd} {40.5000n-dc+25p} 0
+ {40.5000n-dc+0.78125n-25p} 0 {40.5000n-dc+0.78125n+25p} {vdd}
+ {46.7500n-dc-25p} {vdd} {46.7500n-dc+25p} 0
+ {46.7500n-dc+0.78125n-25p} 0 {46.7500n-dc+0.78125n+25p} {vdd}
+ {53.0000n-dc-25p} {vdd} {53.0000n-dc+25p} 0
+ {53.0000n-dc+0.78125n-25p} 0 {53.0000n-dc+0.78125n+25p} {vdd}
+ {56.1250n-dc-25p} {vdd} {56.1250n-dc+25p} 0
+ {56.1250n-dc+0.78125n-25p} 0 {56.1250n-dc+0.78125n+25p} {vdd}
+ {59.2500n-dc-25p} {vdd} {59.2500n-dc+25p} 0
+ {59.2500n-dc+0.78125n-25p} 0 {59.2500n-dc+0.78125n+25p} {vdd}
+ {65.5000n-dc-25p} {vdd} {65.5000n-dc+25p} 0
+ {65.5000n-dc+0.78125n-25p} 0 {65.5000n-dc+0.78125n+25p} {vdd}
+ {71.7500n-dc-25p} {vdd} {71.7500n-dc+25p} 0
+ {71.7500n-dc+0.78125n-25p} 0 {71.7500n-dc+0.78125n+25p} {vdd}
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

* reference through a kit buffer
vref refsrc 0 pwl(
+ 0 0
+ {3.0000n-0p-lr-25p} 0 {3.0000n-0p-lr+25p} {vdd}
+ {3.0000n-0p-lr+3.125n-25p} {vdd} {3.0000n-0p-lr+3.125n+25p} 0
+ {9.2500n-0p-lr-25p} 0 {9.2500n-0p-lr+25p} {vdd}
+ {9.2500n-0p-lr+3.125n-25p} {vdd} {9.2500n-0p-lr+3.125n+25p} 0
+ {15.5000n-0p-lr-25p} 0 {15.5000n-0p-lr+25p} {vdd}
+ {15.5000n-0p-lr+3.125n-25p} {vdd} {15.5000n-0p-lr+3.125n+25p} 0
+ {21.7500n+100p-lr-25p} 0 {21.7500n+100p-lr+25p} {vdd}
+ {21.7500n+100p-lr+3.125n-25p} {vdd} {21.7500n+100p-lr+3.125n+25p} 0
+ {28.0000n-40p-lr-25p} 0 {28.0000n-40p-lr+25p} {vdd}
+ {28.0000n-40p-lr+3.125n-25p} {vdd} {28.0000n-40p-lr+3.125n+25p} 0
+ {34.2500n-400p-lr-25p} 0 {34.2500n-400p-lr+25p} {vdd}
+ {34.2500n-400p-lr+3.125n-25p} {vdd} {34.2500n-400p-lr+3.125n+25p} 0
+ {40.5000n-0p-lr-25p} 0 {40.5000n-0p-lr+25p} {vdd}
+ {40.5000n-0p-lr+70p-25p} {vdd} {40.5000n-0p-lr+70p+25p} 0
+ {46.7500n-0p-lr-25p} 0 {46.7500n-0p-lr+25p} {vdd}
+ {46.7500n-0p-lr+3.125n-25p} {vdd} {46.7500n-0p-lr+3.125n+25p} 0
+ {54.5625n-25p} 0 {54.5625n+25p} {vdd}
+ {62.3750n-25p} {vdd} {62.3750n+25p} 0
+ {65.5000n-0p-lr-25p} 0 {65.5000n-0p-lr+25p} {vdd}
+ {65.5000n-0p-lr+3.125n-25p} {vdd} {65.5000n-0p-lr+3.125n+25p} 0
+ {71.7500n-0p-lr-25p} 0 {71.7500n-0p-lr+25p} {vdd}
+ {71.7500n-0p-lr+3.125n-25p} {vdd} {71.7500n-0p-lr+3.125n+25p} 0
+ )
xbref refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2

* div8 state 7 around cases 2 to 9, and the logic's levels, through kit buffers
vst7 st7src 0 pwl(
+ 0 0
+ {14.3000n-25p} 0 {14.3000n+25p} {vdd}
+ {15.8600n-25p} {vdd} {15.8600n+25p} 0
+ {20.5500n-25p} 0 {20.5500n+25p} {vdd}
+ {22.1100n-25p} {vdd} {22.1100n+25p} 0
+ {26.8000n-25p} 0 {26.8000n+25p} {vdd}
+ {28.3600n-25p} {vdd} {28.3600n+25p} 0
+ {33.0500n-25p} 0 {33.0500n+25p} {vdd}
+ {34.6100n-25p} {vdd} {34.6100n+25p} 0
+ {39.3000n-25p} 0 {39.3000n+25p} {vdd}
+ {40.8600n-25p} {vdd} {40.8600n+25p} 0
+ {45.5500n-25p} 0 {45.5500n+25p} {vdd}
+ {47.1100n-25p} {vdd} {47.1100n+25p} 0
+ {51.8000n-25p} 0 {51.8000n+25p} {vdd}
+ {53.3600n-25p} {vdd} {53.3600n+25p} 0
+ {58.0500n-25p} 0 {58.0500n+25p} {vdd}
+ {59.6100n-25p} {vdd} {59.6100n+25p} 0
+ )
vrstb rstbsrc 0 pwl(
+ 0 0
+ {1n-25p} 0 {1n+25p} {vdd}
+ {73.7500n-25p} {vdd} {73.7500n+25p} 0
+ {75.3500n-25p} 0 {75.3500n+25p} {vdd}
+ )
vpark parksrc 0 pwl(
+ 0 {vdd}
+ {6.1250n-25p} {vdd} {6.1250n+25p} 0
+ {57.1250n-25p} 0 {57.1250n+25p} {vdd}
+ {68.6250n-25p} {vdd} {68.6250n+25p} 0
+ )
vinj injsrc 0 pwl(
+ 0 0
+ {12.3750n-25p} 0 {12.3750n+25p} {vdd}
+ {43.6250n-25p} {vdd} {43.6250n+25p} 0
+ {49.8750n-25p} 0 {49.8750n+25p} {vdd}
+ {56.1250n-25p} {vdd} {56.1250n+25p} 0
+ )
xbst7 st7src 0 0 vdd vdd st7 sky130_fd_sc_hd__buf_2
xbrstb rstbsrc 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2
xbpark parksrc 0 0 vdd vdd park sky130_fd_sc_hd__buf_2
xbinj injsrc 0 0 vdd vdd inj sky130_fd_sc_hd__buf_2

xdut ref st7 topen s2 t4b park inj rstb refp refn sel selb injected parked late pre vdds 0 selgen
* the detector on the pair and s4b, as in the top; kit buffers on the logic outputs
xbbpd refp refn s4b early vdd 0 bbpd
xlinj injected 0 0 vdd vdd linj sky130_fd_sc_hd__buf_2
xllate late 0 0 vdd vdd llate sky130_fd_sc_hd__buf_2
xlpark parked 0 0 vdd vdd lpark sky130_fd_sc_hd__buf_2
xlearly early 0 0 vdd vdd learly sky130_fd_sc_hd__buf_2
xlpre pre 0 0 vdd vdd lpre sky130_fd_sc_hd__buf_2
* selgen sits beside dstage0: ~20 um of wire on each select and reference net
xwsel sel 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ est. wire, 4 fF
xwselb selb 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ est. wire, 4 fF
xwrefp refp 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ est. wire, 4 fF
xwrefn refn 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ est. wire, 4 fF

.options method=trap
.option klu

.control
set num_threads=1
* calibration: cases 0 and 1 (the chain's first burst starts from its operating point,
* so the second one is measured)
tran 2p 9.7500n 0 20p
let h = 0.5*v(vdd)[0]
meas tran cref when v(refp)=$&h rise=1 from=1n to=4.5n
meas tran cown when v(s4b)=$&h rise=1 from=8.7500n to=9.7500n
let lrv = cref - (3.0000n - 0 - 300p)
let dcv = cown - (9.2500n - 450p)
set lrs = "$&lrv"
set dcs = "$&dcv"
destroy all
alterparam lr = $lrs
alterparam dc = $dcs
reset
tran 2p 75.9500n 0 20p
let vd = v(vdd)[0]
let h = 0.5*vd
let hi = 0.9*vd
let lo = 0.1*vd
let lrv = $lrs*1e12
let dcv = $dcs*1e12
meas tran own0 when v(s4b)=$&h rise=1 from=2.6000n to=3.4000n
meas tran own1 when v(s4b)=$&h rise=1 from=8.8500n to=9.6500n
meas tran own2 when v(s4b)=$&h rise=1 from=15.1000n to=15.9000n
meas tran own3 when v(s4b)=$&h rise=1 from=21.3500n to=22.1500n
meas tran own4 when v(s4b)=$&h rise=1 from=27.6000n to=28.4000n
meas tran own5 when v(s4b)=$&h rise=1 from=33.8500n to=34.6500n
meas tran own6 when v(s4b)=$&h rise=1 from=40.1000n to=40.9000n
meas tran own7 when v(s4b)=$&h rise=1 from=46.3500n to=47.1500n
meas tran own8 when v(s4b)=$&h rise=1 from=52.6000n to=53.4000n
meas tran own9 when v(s4b)=$&h rise=1 from=58.8500n to=59.6500n
meas tran own10 when v(s4b)=$&h rise=1 from=65.1000n to=65.9000n
meas tran own11 when v(s4b)=$&h rise=1 from=71.3500n to=72.1500n
meas tran open2 when v(sel)=$&h rise=1 from=14.9000n to=15.7000n
meas tran close2 when v(sel)=$&h fall=1 from=15.5000n to=17.0000n
meas tran s3b2 when v(s3b)=$&h rise=1 from=14.9000n to=15.5000n
meas tran s22 when v(s2)=$&h rise=1 from=15.5000n to=17.0000n
meas tran s12 when v(s1)=$&h rise=1 from=15.5000n to=16.5000n
meas tran refp2 when v(refp)=$&h rise=1 from=14.9000n to=16.1000n
meas tran refn2 when v(refn)=$&h fall=1 from=14.9000n to=16.1000n
meas tran refpf2 when v(refp)=$&h fall=1 from=15.8000n to=18.0000n
meas tran refnr2 when v(refn)=$&h rise=1 from=15.8000n to=18.0000n
let lo2 = 0.2*vd
let hi2 = 0.8*vd
meas tran rp20 when v(refp)=$&lo2 rise=1 from=14.9000n to=16.1000n
meas tran rp80 when v(refp)=$&hi2 rise=1 from=14.9000n to=16.1000n
meas tran ow20 when v(s4b)=$&lo2 rise=1 from=15.1000n to=15.9000n
meas tran ow80 when v(s4b)=$&hi2 rise=1 from=15.1000n to=15.9000n
meas tran e2 integ i(vdds) from=14.0000n to=20.0000n
let win_open = (own2 - open2)*1e12
let win_close = (close2 - own2)*1e12
let open_path = (open2 - s3b2)*1e12
let stage = (own2 - s3b2)*1e12
let close_path = (close2 - s22)*1e12
let skew_rise = (refp2 - refn2)*1e12
let skew_fall = (refpf2 - refnr2)*1e12
let refp_edge = (rp80 - rp20)*1e12
let own_edge = (ow80 - ow20)*1e12
let lead2 = (own2 - refp2)*1e12
let window_fj = -e2*vd*1e15
let s1_after_ref = (s12 - refp2)*1e12
meas tran refp3 when v(refp)=$&h rise=1 from=21.1500n to=22.3500n
meas tran s13 when v(s1)=$&h rise=1 from=21.7500n to=22.7500n
let lead3 = (own3 - refp3)*1e12
let s1_after_ref3 = (s13 - refp3)*1e12
meas tran refp4 when v(refp)=$&h rise=1 from=27.4000n to=28.6000n
let lead4 = (own4 - refp4)*1e12
meas tran refp5 when v(refp)=$&h rise=1 from=33.2500n to=34.8500n
let lead5 = (own5 - refp5)*1e12
meas tran open8 when v(sel)=$&h rise=1 from=52.4000n to=53.2000n
meas tran close8 when v(sel)=$&h fall=1 from=53.0000n to=54.5000n
let win_timeout = (close8 - own8)*1e12
meas tran s21 when v(s2)=$&h rise=1 from=9.2500n to=10.7500n
meas tran unp1 when v(sel)=$&h fall=1 from=9.2500n to=10.7500n
let unpark = (unp1 - s21)*1e12
meas tran prer1 when v(pre)=$&h rise=1 from=9.2500n to=11.2500n
meas tran pref1 when v(pre)=$&h fall=1 from=9.2500n to=12.2500n
let pre_width = (pref1 - prer1)*1e12
let unp11 = 0
meas tran unp11 when v(sel)=$&h fall=1 from=71.7500n to=73.2500n
let unpark2_found = unp11 gt 0
let inj_ok = 1
meas tran inj2 min v(injected) from=17.5000n to=18.0000n
meas tran injx2 max v(injected) from=17.5000n to=18.0000n
meas tran late2 min v(late) from=17.5000n to=18.0000n
meas tran latex2 max v(late) from=17.5000n to=18.0000n
meas tran sel2 max v(sel) from=14.9000n to=16.1000n
if (inj2 lt hi) or (latex2 gt lo)
  let inj_ok = 0
end
if sel2 lt hi
  let inj_ok = 0
end
meas tran inj3 min v(injected) from=23.7500n to=24.2500n
meas tran injx3 max v(injected) from=23.7500n to=24.2500n
meas tran late3 min v(late) from=23.7500n to=24.2500n
meas tran latex3 max v(late) from=23.7500n to=24.2500n
meas tran sel3 max v(sel) from=21.1500n to=22.3500n
if (inj3 lt hi) or (latex3 gt lo)
  let inj_ok = 0
end
if sel3 lt hi
  let inj_ok = 0
end
meas tran inj4 min v(injected) from=30.0000n to=30.5000n
meas tran injx4 max v(injected) from=30.0000n to=30.5000n
meas tran late4 min v(late) from=30.0000n to=30.5000n
meas tran latex4 max v(late) from=30.0000n to=30.5000n
meas tran sel4 max v(sel) from=27.4000n to=28.6000n
if (inj4 lt hi) or (latex4 gt lo)
  let inj_ok = 0
end
if sel4 lt hi
  let inj_ok = 0
end
meas tran inj5 min v(injected) from=36.2500n to=36.7500n
meas tran injx5 max v(injected) from=36.2500n to=36.7500n
meas tran late5 min v(late) from=36.2500n to=36.7500n
meas tran latex5 max v(late) from=36.2500n to=36.7500n
meas tran sel5 max v(sel) from=33.6500n to=34.8500n
if (injx5 gt lo) or (late5 lt hi)
  let inj_ok = 0
end
if sel5 gt lo
  let inj_ok = 0
end
meas tran inj6 min v(injected) from=42.5000n to=43.0000n
meas tran injx6 max v(injected) from=42.5000n to=43.0000n
meas tran late6 min v(late) from=42.5000n to=43.0000n
meas tran latex6 max v(late) from=42.5000n to=43.0000n
meas tran sel6 max v(sel) from=39.9000n to=41.1000n
if (inj6 lt hi) or (latex6 gt lo)
  let inj_ok = 0
end
if sel6 lt hi
  let inj_ok = 0
end
meas tran inj7 min v(injected) from=48.7500n to=49.2500n
meas tran injx7 max v(injected) from=48.7500n to=49.2500n
meas tran late7 min v(late) from=48.7500n to=49.2500n
meas tran latex7 max v(late) from=48.7500n to=49.2500n
meas tran sel7 max v(sel) from=46.1500n to=47.3500n
if (injx7 gt lo) or (latex7 gt lo)
  let inj_ok = 0
end
if sel7 gt lo
  let inj_ok = 0
end
meas tran inj8 min v(injected) from=55.0000n to=55.5000n
meas tran injx8 max v(injected) from=55.0000n to=55.5000n
meas tran late8 min v(late) from=55.0000n to=55.5000n
meas tran latex8 max v(late) from=55.0000n to=55.5000n
meas tran sel8 max v(sel) from=52.4000n to=53.6000n
if (inj8 lt hi) or (latex8 gt lo)
  let inj_ok = 0
end
if sel8 lt hi
  let inj_ok = 0
end
meas tran inj9 min v(injected) from=61.2500n to=61.7500n
meas tran injx9 max v(injected) from=61.2500n to=61.7500n
meas tran late9 min v(late) from=61.2500n to=61.7500n
meas tran latex9 max v(late) from=61.2500n to=61.7500n
meas tran sel9 max v(sel) from=58.6500n to=59.8500n
if (injx9 gt lo) or (late9 lt hi)
  let inj_ok = 0
end
if abs(s1_after_ref3 - s1_after_ref) gt 30
  let inj_ok = 0
end
let park_ok = 1
meas tran r0sel min v(sel) from=0.4n to=0.9n
meas tran r0refp max v(refp) from=0.4n to=0.9n
meas tran r0refn min v(refn) from=0.4n to=0.9n
meas tran r0park min v(parked) from=0.4n to=0.9n
meas tran p0sel min v(sel) from=1.2n to=9.2500n
meas tran p0park min v(parked) from=1.2n to=9.2500n
meas tran p0refp max v(refp) from=2.7000n to=3.6000n
meas tran p0refpend max v(refp) from=5.5000n to=8.2500n
meas tran u1park max v(parked) from=11.2500n to=14.0000n
meas tran p9take when v(sel)=$&h rise=1 from=58.6500n to=59.5500n
meas tran p9sel min v(sel) from=59.4500n to=71.7500n
meas tran p9park min v(parked) from=59.8500n to=71.7500n
meas tran p10refp max v(refp) from=65.2000n to=66.1000n
meas tran p10refpend max v(refp) from=68.0000n to=70.7500n
meas tran u11park max v(parked) from=72.9500n to=73.6500n
meas tran r11sel min v(sel) from=74.7500n to=75.2500n
meas tran r11refp max v(refp) from=74.7500n to=75.2500n
meas tran r11refn min v(refn) from=74.7500n to=75.2500n
meas tran r11park min v(parked) from=74.7500n to=75.2500n
let park_take = (own9 - p9take)*1e12
let checks = (r0sel gt hi) + (r0refp lt lo) + (r0refn gt hi) + (r0park gt hi)
let checks = checks + (p0sel gt hi) + (p0park gt hi) + (p0refp gt hi) + (p0refpend lt lo) + (u1park lt lo)
let checks = checks + (p9sel gt hi) + (p9park gt hi) + (park_take gt 0)
let checks = checks + (p10refp gt hi) + (p10refpend lt lo) + unpark2_found + (u11park lt lo)
let checks = checks + (r11sel gt hi) + (r11refp lt lo) + (r11refn gt hi) + (r11park gt hi)
if checks lt 20
  let park_ok = 0
end
let cut_ok = 1
let cutr = 0
let cutf = 0
meas tran cutr when v(refp)=$&h rise=1 from=39.9000n to=41.1000n
meas tran cut90 when v(refp)=$&hi rise=1 from=39.9000n to=41.3000n
meas tran cutf when v(refp)=$&h fall=1 from=40.5000n to=43.0000n
meas tran cutt when v(s2)=$&h rise=1 from=40.5000n to=42.0000n
meas tran cutsel when v(sel)=$&h fall=1 from=40.5000n to=42.0000n
let tin = cut90
let tout = cutt
meas tran cutmin min v(refp) from=$&tin to=$&tout
meas tran cutlate max v(refp) from=43.0000n to=45.7500n
let cut_hold = (cutf - cutt)*1e12
let cut_width = (cutf - cutr)*1e12
let cut_after_close = (cutf - cutsel)*1e12
if (cutr eq 0) or (cutf eq 0) or (cutmin lt hi) or (cutlate gt lo) or (cut_hold lt 0) or (cut_after_close lt 0)
  let cut_ok = 0
end
echo "win_open_ps = $&win_open"
echo "win_close_ps = $&win_close"
echo "win_timeout_ps = $&win_timeout"
echo "skew_rise_ps = $&skew_rise"
echo "skew_fall_ps = $&skew_fall"
echo "inj_ok = $&inj_ok"
echo "park_ok = $&park_ok"
echo "cut_ok = $&cut_ok"
echo "open_path_ps = $&open_path"
echo "stage_ps = $&stage"
echo "close_path_ps = $&close_path"
echo "refp_edge_ps = $&refp_edge"
echo "own_edge_ps = $&own_edge"
echo "unpark_ps = $&unpark"
echo "unpark2_found = $&unpark2_found"
echo "pre_width_ps = $&pre_width"
echo "park_take_ps = $&park_take"
echo "lead_on_time_ps = $&lead2"
echo "lead_late_ps = $&lead3"
echo "lead_early40_ps = $&lead4"
echo "lead_early400_ps = $&lead5"
echo "ref_to_s1_ps = $&s1_after_ref"
echo "ref_to_s1_late_ps = $&s1_after_ref3"
echo "window_energy_fj = $&window_fj"
echo "chain_delay_ps = $&dcv"
echo "latch_delay_ps = $&lrv"
if (cutr ne 0) and (cutf ne 0)
  echo "cut_hold_ps = $&cut_hold"
  echo "cut_width_ps = $&cut_width"
end
.endc
.end
