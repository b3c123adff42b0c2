* cosim smoke: mdll_logic through d_cosim, outputs through kit buffers
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* clk_div ~80 MHz, real edges, through a kit buffer
vclk clk_src 0 pulse(0 {vdd} 5n 50p 50p 6.2n 12.5n)
xclk clk_src 0 0 vdd vdd clk_div sky130_fd_sc_hd__buf_1
* the reference, 80 MHz, for the logic's reference monitor
vref ref_src 0 pulse(0 {vdd} 1n 50p 50p 6.2n 12.5n)
xref ref_src 0 0 vdd vdd ref_in sky130_fd_sc_hd__buf_1
* reset released at 36 ns; the presets load at 67.5 ns and reach the line at 80 ns, where the
* warm start unparks; parked falls at 98 ns, after the unpark
vrst rst_n 0 pwl(0 0 36n 0 36.05n {vdd})
vpark parked 0 pwl(0 {vdd} 98n {vdd} 98.05n 0)
* early for 1 us (F ramps up), then alternating (F dithers, lock)
vearly early 0 pulse({vdd} 0 998n 50p 50p 12.45n 25n)
vinj injected 0 {vdd}
vlate late 0 0

abridge [clk_div rst_n early injected parked late vdd 0 ref_in] [d_clk d_rst_n d_early d_injected d_parked d_late d_hi d_lo d_ref] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* din: clk rst_n early injected parked late, coarse 5, F 100, kisel 2 (Ki 1/4), lock count 64,
* the reference, start from the presets
acosim [d_clk d_rst_n d_early d_injected d_parked d_late
+ d_hi d_lo d_hi d_lo
+ d_lo d_lo d_hi d_lo d_lo d_hi d_hi d_lo d_lo
+ d_lo d_hi
+ d_lo d_lo d_lo d_lo d_lo d_lo d_hi
+ d_ref d_hi]
+ [d_park d_inj d_c0 d_c1 d_c2 d_c3 d_cb0 d_cb1 d_cb2 d_cb3
+ d_fnb0_0 d_fnb0_1 d_fnb0_2 d_fnb0_3 d_ft0_0 d_ft0_1 d_ft0_2 d_ft0_3 d_ft0_4 d_ft0_5 d_ft0_6
+ d_ftb0_0 d_ftb0_1 d_ftb0_2 d_ftb0_3 d_ftb0_4 d_ftb0_5 d_ftb0_6
+ d_fn1_0 d_fn1_1 d_fn1_2 d_fn1_3 d_ft1_0 d_ft1_1 d_ft1_2 d_ft1_3 d_ft1_4 d_ft1_5 d_ft1_6
+ d_ftb1_0 d_ftb1_1 d_ftb1_2 d_ftb1_3 d_ftb1_4 d_ftb1_5 d_ftb1_6
+ d_fn2_0 d_fn2_1 d_fn2_2 d_fn2_3 d_ft2_0 d_ft2_1 d_ft2_2 d_ft2_3 d_ft2_4 d_ft2_5 d_ft2_6
+ d_ftb2_0 d_ftb2_1 d_ftb2_2 d_ftb2_3 d_ftb2_4 d_ftb2_5 d_ftb2_6
+ d_fn3_0 d_fn3_1 d_fn3_2 d_fn3_3 d_ft3_0 d_ft3_1 d_ft3_2 d_ft3_3 d_ft3_4 d_ft3_5 d_ft3_6
+ d_ftb3_0 d_ftb3_1 d_ftb3_2 d_ftb3_3 d_ftb3_4 d_ftb3_5 d_ftb3_6
+ d_locked] logic
* clock to output 200 ps
.model logic d_cosim simulation="ivlng" delay=200p
+ sim_args=["$ROOT/build/cosim/mdll_logic_cosim.vvp" "+log+mdll_logic.log"]

abridge_out [d_park d_inj d_fnb0_0 d_fnb0_1 d_fnb0_2 d_fnb0_3 d_ft0_0 d_locked]
+ [a_park a_inj a_fnb0_0 a_fnb0_1 a_fnb0_2 a_fnb0_3 a_ft0_0 a_locked] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

xpark a_park 0 0 vdl vdl park sky130_fd_sc_hd__buf_1
xinj a_inj 0 0 vdl vdl inj sky130_fd_sc_hd__buf_1
xfnb0 a_fnb0_0 0 0 vdl vdl fnb0_0 sky130_fd_sc_hd__buf_1
xfnb1 a_fnb0_1 0 0 vdl vdl fnb0_1 sky130_fd_sc_hd__buf_1
xfnb2 a_fnb0_2 0 0 vdl vdl fnb0_2 sky130_fd_sc_hd__buf_1
xfnb3 a_fnb0_3 0 0 vdl vdl fnb0_3 sky130_fd_sc_hd__buf_1
xft0 a_ft0_0 0 0 vdl vdl ft0_0 sky130_fd_sc_hd__buf_1
xlock a_locked 0 0 vdl vdl locked sky130_fd_sc_hd__buf_1
* est. wire
xcpark park 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcinj inj 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfnb0 fnb0_0 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfnb1 fnb0_1 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfnb2 fnb0_2 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcfnb3 fnb0_3 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcft0 ft0_0 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xclock locked 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
set num_threads=1
tran 20p 2u
let half = 0.5*v(vdd)[0]
let ok = 1
meas tran park_60ns_v find v(park) at=60n
meas tran park_100ns_v find v(park) at=100n
meas tran inj_60ns_v find v(inj) at=60n
meas tran inj_100ns_v find v(inj) at=100n
meas tran fnb0_0_100ns_v find v(fnb0_0) at=100n
meas tran fnb0_1_100ns_v find v(fnb0_1) at=100n
meas tran fnb0_2_100ns_v find v(fnb0_2) at=100n
meas tran fnb0_3_100ns_v find v(fnb0_3) at=100n
meas tran fnb0_0_995ns_v find v(fnb0_0) at=995n
meas tran fnb0_1_995ns_v find v(fnb0_1) at=995n
meas tran fnb0_2_995ns_v find v(fnb0_2) at=995n
meas tran fnb0_3_995ns_v find v(fnb0_3) at=995n
meas tran locked_1500ns_v find v(locked) at=1.5u
meas tran locked_1990ns_v find v(locked) at=1.99u
let locked_rise_s = 0
meas tran locked_rise_s when v(locked)=$&half rise=1
let fnb0_start = (fnb0_0_100ns_v lt half) + 2*(fnb0_1_100ns_v lt half) + 4*(fnb0_2_100ns_v lt half) + 8*(fnb0_3_100ns_v lt half)
let fnb0_end = (fnb0_0_995ns_v lt half) + 2*(fnb0_1_995ns_v lt half) + 4*(fnb0_2_995ns_v lt half) + 8*(fnb0_3_995ns_v lt half)
if park_60ns_v lt half
  let ok = 0
end
if park_100ns_v gt half
  let ok = 0
end
if inj_60ns_v gt half
  let ok = 0
end
if inj_100ns_v lt half
  let ok = 0
end
* F 100 -> stage 0 code 25 (binary bits 3, driven active low); F 172 at 1 us -> code 43 (binary 5)
if fnb0_start ne 3
  let ok = 0
end
if fnb0_end ne 5
  let ok = 0
end
if locked_1500ns_v gt half
  let ok = 0
end
if locked_1990ns_v lt half
  let ok = 0
end
let lock_ns = locked_rise_s*1e9
if lock_ns lt 1500
  let ok = 0
end
echo "fnb0_start_code = $&fnb0_start"
echo "fnb0_end_code = $&fnb0_end"
echo "lock_time_ns = $&lock_ns"
echo "smoke_ok = $&ok"
* wall time, not CPU: ngspice 45 as built here times its runs by the clock
rusage totalcputime
.endc
.end
