div8 bench: count from preset, clock stops high and low, 1.6 GHz, power

* 640 MHz run: stops of 1 us, clk high in state 3, low in 5, high in 7; a mid-count preset
* released with clk low. Samples just before each rising edge and just after each falling edge.
.param per=1.5625n tclk=1n
.param tpf1=4.525n tpr2=3075.5375n tpf2=3080.225n
.param th1=46.6125n th1e=1046.6125n tl=1050.5375n tle=2050.5375n th2=2052.8625n th2e=3052.8625n

vdd vdd 0 {vdd}
vdiv vdiv 0 {vdd}

* clock: 50 ps edges, gated by kit cells for the stops (and2 holds it low, or2 holds it high),
* then a kit buffer as the tap buffer
vclk src 0 pulse(0 {vdd} {tclk} 50p 50p {per/2-50p} {per})
vlow enl 0 pwl(0 {vdd} {tl} {vdd} {tl+50p} 0 {tle} 0 {tle+50p} {vdd})
vhigh enh 0 pwl(0 0 {th1} 0 {th1+50p} {vdd} {th1e} {vdd} {th1e+50p} 0 {th2} 0 {th2+50p} {vdd} {th2e} {vdd} {th2e+50p} 0)
xgl src enl 0 0 vdd vdd gl sky130_fd_sc_hd__and2_1
xgh gl enh 0 0 vdd vdd gh sky130_fd_sc_hd__or2_1
xtap gh 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xct clk 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.5         $ est. wire to the phase buffer + its input, ~10 fF

* preset through a kit buffer
vpre pres 0 pwl(0 {vdd} {tpf1} {vdd} {tpf1+50p} 0 {tpr2} 0 {tpr2+50p} {vdd} {tpf2} {vdd} {tpf2+50p} 0)
xpre pres 0 0 vdd vdd pre sky130_fd_sc_hd__buf_1

xdiv clk pre st7 clk_div vdiv 0 div8

* loads: a kit gate input and ~10 fF wire each
xl1 st7 0 0 vdd vdd l1 sky130_fd_sc_hd__buf_1
xl2 clk_div 0 0 vdd vdd l2 sky130_fd_sc_hd__buf_1
xw1 st7 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.5          $ est. wire
xw2 clk_div 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2.5      $ est. wire

.control
set num_threads=1

* --- run 1, 640 MHz ---
tran 5p 3108n 0 40p
let half = 0.5*v(vdd)[0]
let per = 1.5625e-9
let errors_count = 0
let errors_stop = 0
let errors_preset = 0
let samples = 0
let tstop_run = 3108e-9

* segment A: from the first preset release to the mid-count preset
let tseg = 4.525e-9
let tend = 3075.5375e-9
let k = 1
let tprev = tseg
let tk = 0
while tk lt tend
  meas tran tk when v(clk)=$&half rise=$&k td=$&tseg
  * state k-1 holds from tprev to tk: sample mid-way through clk high after tprev (skip at
  * k = 1, where tprev is the release) and just before tk
  let s = (k - 1) % 8
  let st7_want = (s eq 7)
  let div_want = (s gt 3)
  let bad = 0
  if tk lt tend
    let ta = tk - 0.05*per
    meas tran va find v(st7) at=$&ta
    meas tran vb find v(clk_div) at=$&ta
    let bad = ((va gt half) ne st7_want) + ((vb gt half) ne div_want)
  end
  if k gt 1
    let tm = tprev + 0.55*per
    meas tran vc find v(st7) at=$&tm
    meas tran vd find v(clk_div) at=$&tm
    let bad = bad + ((vc gt half) ne st7_want) + ((vd gt half) ne div_want)
  end
  let samples = samples + 1
  if tk - tprev gt 10*per
    let errors_stop = errors_stop + bad
  else
    if tprev gt 46e-9
      let errors_stop = errors_stop + bad
    else
      let errors_count = errors_count + bad
    end
  end
  if k eq 5
    meas tran t7d when v(clk_div)=$&half rise=1 td=$&tprev
    let clkdiv_delay_ps = (t7d - tprev)*1e12
  end
  if k eq 8
    meas tran t7s when v(st7)=$&half rise=1 td=$&tprev
    let st7_delay_ps = (t7s - tprev)*1e12
  end
  if k eq 9
    let tpw0 = tprev
  end
  if k eq 17
    let tpw1 = tprev
  end
  let tprev = tk
  let k = k + 1
end

* mid-count preset: state 0 before the next clk edge, held while clk runs
meas tran tpp when v(pre)=$&half rise=1 td=3075e-9
meas tran tpn when v(clk)=$&half rise=1 td=$&tpp
let tm = tpn - 0.05*per
meas tran va find v(clk_div) at=$&tm
let errors_preset = errors_preset + (va gt half)
meas tran tpc when v(clk_div)=$&half fall=1 td=3075e-9
let preset_delay_ps = (tpc - tpp)*1e12
let tm = 3080.225e-9 - 0.2e-9
meas tran va find v(clk_div) at=$&tm
meas tran vb find v(st7) at=$&tm
let errors_preset = errors_preset + (va gt half) + (vb gt half)

* segment B: released with clk low, 17 cycles
let tseg = 3080.225e-9
let tend = tstop_run - per
let k = 1
let tprev = tseg
let tk = 0
while tk lt tend
  meas tran tk when v(clk)=$&half rise=$&k td=$&tseg
  let s = (k - 1) % 8
  let st7_want = (s eq 7)
  let div_want = (s gt 3)
  let ta = tk - 0.05*per
  meas tran va find v(st7) at=$&ta
  meas tran vb find v(clk_div) at=$&ta
  let errors_count = errors_count + ((va gt half) ne st7_want) + ((vb gt half) ne div_want)
  let samples = samples + 1
  let tprev = tk
  let k = k + 1
end

* power over eight counted cycles at 640 MHz, div8 supply only
meas tran idiv avg i(vdiv) from=$&tpw0 to=$&tpw1
let div8_mw = -idiv*v(vdd)[0]*1e3

let count_ok = (errors_count eq 0) and (errors_preset eq 0)
let stop_ok = (errors_stop eq 0)
echo "count_ok = $&count_ok"
echo "stop_ok = $&stop_ok"
echo "div8_mw = $&div8_mw"
echo "st7_delay_ps = $&st7_delay_ps"
echo "clkdiv_delay_ps = $&clkdiv_delay_ps"
echo "preset_delay_ps = $&preset_delay_ps"
echo "samples_640 = $&samples"
echo "errors_count = $&errors_count"
echo "errors_preset = $&errors_preset"
echo "errors_stop = $&errors_stop"

* --- run 2, 1.6 GHz ---
alterparam per=0.625n
alterparam tpf1=2.55n
alterparam tpr2=1
alterparam tpf2=2
alterparam th1=1
alterparam th1e=2
alterparam tl=3
alterparam tle=4
alterparam th2=5
alterparam th2e=6
reset
tran 2p 19n 0 10p
let half = 0.5*v(vdd)[0]
let per = 0.625e-9
let errors_fast = 0
let tseg = 2.55e-9
let k = 1
let tprev = tseg
let tk = 0
let edges_fast = 0
while k lt 26
  let tk = -1
  meas tran tk when v(clk)=$&half rise=$&k td=$&tseg
  if tk lt 0
    let errors_fast = errors_fast + 1
    break
  end
  let edges_fast = edges_fast + 1
  let s = (k - 1) % 8
  let st7_want = (s eq 7)
  let div_want = (s gt 3)
  let ta = tk - 0.05*per
  meas tran va find v(st7) at=$&ta
  meas tran vb find v(clk_div) at=$&ta
  let bad = ((va gt half) ne st7_want) + ((vb gt half) ne div_want)
  let errors_fast = errors_fast + bad
  let tprev = tk
  let k = k + 1
end
let fast_ok = (errors_fast eq 0) and (edges_fast eq 25)
echo "errors_fast = $&errors_fast"
echo "edges_fast = $&edges_fast"

echo "fast_ok = $&fast_ok"
* wall time, not CPU: ngspice 45 as built here times its runs by the clock
rusage totalcputime
.endc
.end
