* lanephase stage bench: the line in its ring, bands and carries from all nodes at 0 V
.include $ROOT/spice/line.spice

* the supply node is not named vdd: ngspice turned a node named as the header's vdd
* parameter into a separate node on the line's long instance line
vsupply vpwr 0 pwl(0 0 0.5n {vdd})
vground vss 0 0
vlevel level 0 {vdd}

* select held high to 1.5 ns (reference pair 0/1 into stage 0), then on the feedback;
* through kit buffers, 50 ps edges
vselsrc selsrc 0 pwl(0 0 0.5n {vdd} 1.5n {vdd} 1.55n 0)
vrefsrc refsrc 0 0
xselinv selsrc vss vss vpwr vpwr selbsrc sky130_fd_sc_hd__inv_1
xrefinv refsrc vss vss vpwr vpwr refnsrc sky130_fd_sc_hd__inv_1
xbufsel selsrc vss vss vpwr vpwr sel sky130_fd_sc_hd__buf_2
xbufselb selbsrc vss vss vpwr vpwr selb sky130_fd_sc_hd__buf_2
xbufrefp refsrc vss vss vpwr vpwr refp sky130_fd_sc_hd__buf_2
xbufrefn refnsrc vss vss vpwr vpwr refn sky130_fd_sc_hd__buf_2

* code levels through kit inverters: each source is the inverse of its net, and the
* complement nets come from a second inverter
vc0 cs0 0 0
vc1 cs1 0 0
vc2 cs2 0 0
vc3 cs3 0 0
xci0 cs0 vss vss vpwr vpwr c0 sky130_fd_sc_hd__inv_1
xcbi0 c0 vss vss vpwr vpwr cb0 sky130_fd_sc_hd__inv_1
xci1 cs1 vss vss vpwr vpwr c1 sky130_fd_sc_hd__inv_1
xcbi1 c1 vss vss vpwr vpwr cb1 sky130_fd_sc_hd__inv_1
xci2 cs2 vss vss vpwr vpwr c2 sky130_fd_sc_hd__inv_1
xcbi2 c2 vss vss vpwr vpwr cb2 sky130_fd_sc_hd__inv_1
xci3 cs3 vss vss vpwr vpwr c3 sky130_fd_sc_hd__inv_1
xcbi3 c3 vss vss vpwr vpwr cb3 sky130_fd_sc_hd__inv_1
vfn0_0 fns0_0 0 0
xfni0_0 fns0_0 vss vss vpwr vpwr fnb0_0 sky130_fd_sc_hd__inv_1
vfn0_1 fns0_1 0 0
xfni0_1 fns0_1 vss vss vpwr vpwr fnb0_1 sky130_fd_sc_hd__inv_1
vfn0_2 fns0_2 0 0
xfni0_2 fns0_2 vss vss vpwr vpwr fnb0_2 sky130_fd_sc_hd__inv_1
vfn0_3 fns0_3 0 0
xfni0_3 fns0_3 vss vss vpwr vpwr fnb0_3 sky130_fd_sc_hd__inv_1
vft0_0 fts0_0 0 0
xfti0_0 fts0_0 vss vss vpwr vpwr ft0_0 sky130_fd_sc_hd__inv_1
xftbi0_0 ft0_0 vss vss vpwr vpwr ftb0_0 sky130_fd_sc_hd__inv_1
vft0_1 fts0_1 0 0
xfti0_1 fts0_1 vss vss vpwr vpwr ft0_1 sky130_fd_sc_hd__inv_1
xftbi0_1 ft0_1 vss vss vpwr vpwr ftb0_1 sky130_fd_sc_hd__inv_1
vft0_2 fts0_2 0 0
xfti0_2 fts0_2 vss vss vpwr vpwr ft0_2 sky130_fd_sc_hd__inv_1
xftbi0_2 ft0_2 vss vss vpwr vpwr ftb0_2 sky130_fd_sc_hd__inv_1
vft0_3 fts0_3 0 0
xfti0_3 fts0_3 vss vss vpwr vpwr ft0_3 sky130_fd_sc_hd__inv_1
xftbi0_3 ft0_3 vss vss vpwr vpwr ftb0_3 sky130_fd_sc_hd__inv_1
vft0_4 fts0_4 0 0
xfti0_4 fts0_4 vss vss vpwr vpwr ft0_4 sky130_fd_sc_hd__inv_1
xftbi0_4 ft0_4 vss vss vpwr vpwr ftb0_4 sky130_fd_sc_hd__inv_1
vft0_5 fts0_5 0 0
xfti0_5 fts0_5 vss vss vpwr vpwr ft0_5 sky130_fd_sc_hd__inv_1
xftbi0_5 ft0_5 vss vss vpwr vpwr ftb0_5 sky130_fd_sc_hd__inv_1
vft0_6 fts0_6 0 0
xfti0_6 fts0_6 vss vss vpwr vpwr ft0_6 sky130_fd_sc_hd__inv_1
xftbi0_6 ft0_6 vss vss vpwr vpwr ftb0_6 sky130_fd_sc_hd__inv_1
vfn1_0 fns1_0 0 0
xfni1_0 fns1_0 vss vss vpwr vpwr fnb1_0 sky130_fd_sc_hd__inv_1
vfn1_1 fns1_1 0 0
xfni1_1 fns1_1 vss vss vpwr vpwr fnb1_1 sky130_fd_sc_hd__inv_1
vfn1_2 fns1_2 0 0
xfni1_2 fns1_2 vss vss vpwr vpwr fnb1_2 sky130_fd_sc_hd__inv_1
vfn1_3 fns1_3 0 0
xfni1_3 fns1_3 vss vss vpwr vpwr fnb1_3 sky130_fd_sc_hd__inv_1
vft1_0 fts1_0 0 0
xfti1_0 fts1_0 vss vss vpwr vpwr ft1_0 sky130_fd_sc_hd__inv_1
xftbi1_0 ft1_0 vss vss vpwr vpwr ftb1_0 sky130_fd_sc_hd__inv_1
vft1_1 fts1_1 0 0
xfti1_1 fts1_1 vss vss vpwr vpwr ft1_1 sky130_fd_sc_hd__inv_1
xftbi1_1 ft1_1 vss vss vpwr vpwr ftb1_1 sky130_fd_sc_hd__inv_1
vft1_2 fts1_2 0 0
xfti1_2 fts1_2 vss vss vpwr vpwr ft1_2 sky130_fd_sc_hd__inv_1
xftbi1_2 ft1_2 vss vss vpwr vpwr ftb1_2 sky130_fd_sc_hd__inv_1
vft1_3 fts1_3 0 0
xfti1_3 fts1_3 vss vss vpwr vpwr ft1_3 sky130_fd_sc_hd__inv_1
xftbi1_3 ft1_3 vss vss vpwr vpwr ftb1_3 sky130_fd_sc_hd__inv_1
vft1_4 fts1_4 0 0
xfti1_4 fts1_4 vss vss vpwr vpwr ft1_4 sky130_fd_sc_hd__inv_1
xftbi1_4 ft1_4 vss vss vpwr vpwr ftb1_4 sky130_fd_sc_hd__inv_1
vft1_5 fts1_5 0 0
xfti1_5 fts1_5 vss vss vpwr vpwr ft1_5 sky130_fd_sc_hd__inv_1
xftbi1_5 ft1_5 vss vss vpwr vpwr ftb1_5 sky130_fd_sc_hd__inv_1
vft1_6 fts1_6 0 0
xfti1_6 fts1_6 vss vss vpwr vpwr ft1_6 sky130_fd_sc_hd__inv_1
xftbi1_6 ft1_6 vss vss vpwr vpwr ftb1_6 sky130_fd_sc_hd__inv_1
vfn2_0 fns2_0 0 0
xfni2_0 fns2_0 vss vss vpwr vpwr fnb2_0 sky130_fd_sc_hd__inv_1
vfn2_1 fns2_1 0 0
xfni2_1 fns2_1 vss vss vpwr vpwr fnb2_1 sky130_fd_sc_hd__inv_1
vfn2_2 fns2_2 0 0
xfni2_2 fns2_2 vss vss vpwr vpwr fnb2_2 sky130_fd_sc_hd__inv_1
vfn2_3 fns2_3 0 0
xfni2_3 fns2_3 vss vss vpwr vpwr fnb2_3 sky130_fd_sc_hd__inv_1
vft2_0 fts2_0 0 0
xfti2_0 fts2_0 vss vss vpwr vpwr ft2_0 sky130_fd_sc_hd__inv_1
xftbi2_0 ft2_0 vss vss vpwr vpwr ftb2_0 sky130_fd_sc_hd__inv_1
vft2_1 fts2_1 0 0
xfti2_1 fts2_1 vss vss vpwr vpwr ft2_1 sky130_fd_sc_hd__inv_1
xftbi2_1 ft2_1 vss vss vpwr vpwr ftb2_1 sky130_fd_sc_hd__inv_1
vft2_2 fts2_2 0 0
xfti2_2 fts2_2 vss vss vpwr vpwr ft2_2 sky130_fd_sc_hd__inv_1
xftbi2_2 ft2_2 vss vss vpwr vpwr ftb2_2 sky130_fd_sc_hd__inv_1
vft2_3 fts2_3 0 0
xfti2_3 fts2_3 vss vss vpwr vpwr ft2_3 sky130_fd_sc_hd__inv_1
xftbi2_3 ft2_3 vss vss vpwr vpwr ftb2_3 sky130_fd_sc_hd__inv_1
vft2_4 fts2_4 0 0
xfti2_4 fts2_4 vss vss vpwr vpwr ft2_4 sky130_fd_sc_hd__inv_1
xftbi2_4 ft2_4 vss vss vpwr vpwr ftb2_4 sky130_fd_sc_hd__inv_1
vft2_5 fts2_5 0 0
xfti2_5 fts2_5 vss vss vpwr vpwr ft2_5 sky130_fd_sc_hd__inv_1
xftbi2_5 ft2_5 vss vss vpwr vpwr ftb2_5 sky130_fd_sc_hd__inv_1
vft2_6 fts2_6 0 0
xfti2_6 fts2_6 vss vss vpwr vpwr ft2_6 sky130_fd_sc_hd__inv_1
xftbi2_6 ft2_6 vss vss vpwr vpwr ftb2_6 sky130_fd_sc_hd__inv_1
vfn3_0 fns3_0 0 0
xfni3_0 fns3_0 vss vss vpwr vpwr fnb3_0 sky130_fd_sc_hd__inv_1
vfn3_1 fns3_1 0 0
xfni3_1 fns3_1 vss vss vpwr vpwr fnb3_1 sky130_fd_sc_hd__inv_1
vfn3_2 fns3_2 0 0
xfni3_2 fns3_2 vss vss vpwr vpwr fnb3_2 sky130_fd_sc_hd__inv_1
vfn3_3 fns3_3 0 0
xfni3_3 fns3_3 vss vss vpwr vpwr fnb3_3 sky130_fd_sc_hd__inv_1
vft3_0 fts3_0 0 0
xfti3_0 fts3_0 vss vss vpwr vpwr ft3_0 sky130_fd_sc_hd__inv_1
xftbi3_0 ft3_0 vss vss vpwr vpwr ftb3_0 sky130_fd_sc_hd__inv_1
vft3_1 fts3_1 0 0
xfti3_1 fts3_1 vss vss vpwr vpwr ft3_1 sky130_fd_sc_hd__inv_1
xftbi3_1 ft3_1 vss vss vpwr vpwr ftb3_1 sky130_fd_sc_hd__inv_1
vft3_2 fts3_2 0 0
xfti3_2 fts3_2 vss vss vpwr vpwr ft3_2 sky130_fd_sc_hd__inv_1
xftbi3_2 ft3_2 vss vss vpwr vpwr ftb3_2 sky130_fd_sc_hd__inv_1
vft3_3 fts3_3 0 0
xfti3_3 fts3_3 vss vss vpwr vpwr ft3_3 sky130_fd_sc_hd__inv_1
xftbi3_3 ft3_3 vss vss vpwr vpwr ftb3_3 sky130_fd_sc_hd__inv_1
vft3_4 fts3_4 0 0
xfti3_4 fts3_4 vss vss vpwr vpwr ft3_4 sky130_fd_sc_hd__inv_1
xftbi3_4 ft3_4 vss vss vpwr vpwr ftb3_4 sky130_fd_sc_hd__inv_1
vft3_5 fts3_5 0 0
xfti3_5 fts3_5 vss vss vpwr vpwr ft3_5 sky130_fd_sc_hd__inv_1
xftbi3_5 ft3_5 vss vss vpwr vpwr ftb3_5 sky130_fd_sc_hd__inv_1
vft3_6 fts3_6 0 0
xfti3_6 fts3_6 vss vss vpwr vpwr ft3_6 sky130_fd_sc_hd__inv_1
xftbi3_6 ft3_6 vss vss vpwr vpwr ftb3_6 sky130_fd_sc_hd__inv_1

* the line with its tap buffers and window taps; phase buffers as the taps' load
* (their lane samplers and wire, two stages from the ring, are left out)
xline refp refn sel selb s1 s2 s3 s4 s1b s2b s3b s4b t1 t2 t3 t4 t1b t2b t3b t4b topen s1n s4bn c0 c1 c2 c3 cb0 cb1 cb2 cb3 fnb0_0 fnb0_1 fnb0_2 fnb0_3 ft0_0 ft0_1 ft0_2 ft0_3 ft0_4 ft0_5 ft0_6 ftb0_0 ftb0_1 ftb0_2 ftb0_3 ftb0_4 ftb0_5 ftb0_6 fnb1_0 fnb1_1 fnb1_2 fnb1_3 ft1_0 ft1_1 ft1_2 ft1_3 ft1_4 ft1_5 ft1_6 ftb1_0 ftb1_1 ftb1_2 ftb1_3 ftb1_4 ftb1_5 ftb1_6 fnb2_0 fnb2_1 fnb2_2 fnb2_3 ft2_0 ft2_1 ft2_2 ft2_3 ft2_4 ft2_5 ft2_6 ftb2_0 ftb2_1 ftb2_2 ftb2_3 ftb2_4 ftb2_5 ftb2_6 fnb3_0 fnb3_1 fnb3_2 fnb3_3 ft3_0 ft3_1 ft3_2 ft3_3 ft3_4 ft3_5 ft3_6 ftb3_0 ftb3_1 ftb3_2 ftb3_3 ftb3_4 ftb3_5 ftb3_6 vpwr vss line
xph0 t1 ph0 vpwr vss phbuf
xph1 t2 ph1 vpwr vss phbuf
xph2 t3 ph2 vpwr vss phbuf
xph3 t4 ph3 vpwr vss phbuf
xph4 t1b ph4 vpwr vss phbuf
xph5 t2b ph5 vpwr vss phbuf
xph6 t3b ph6 vpwr vss phbuf
xph7 t4b ph7 vpwr vss phbuf

.option method=trap
.control
set num_threads=1
op
let level = v(level)
set level = "$&level"
setplot const
let vh = $level
let half = vh/2
set half = "$&half"
define bit(x, k) (floor(x/2^k) - 2*floor(x/2^(k+1)))
define stagecode(f, i) floor((f + i)/4)
* cases: band and F (stage i gets floor((F + i)/4)); ends of bands 0, 7, 8, 15, then band 7
* with every stage at code c - 1 and at c for the four binary carries c
compose bands values 0 0 7 7 8 8 15 15 7 7 7 7 7 7 7 7
compose codes values 0 508 0 508 0 508 0 508 28 32 60 64 124 128 252 256
let period = unitvec(length(codes))
let power = unitvec(length(codes))
let n = 0
while n < length(codes)
  setplot const
  let band = bands[n]
  let f = codes[n]
  let level = vh*(1 - bit(band, 0))
  alter vc0 dc = $&level
  let level = vh*(1 - bit(band, 1))
  alter vc1 dc = $&level
  let level = vh*(1 - bit(band, 2))
  alter vc2 dc = $&level
  let level = vh*(1 - bit(band, 3))
  alter vc3 dc = $&level
  let code = stagecode(f, 0)
  let level = vh*bit(code, 3)
  alter vfn0_0 dc = $&level
  let level = vh*bit(code, 4)
  alter vfn0_1 dc = $&level
  let level = vh*bit(code, 5)
  alter vfn0_2 dc = $&level
  let level = vh*bit(code, 6)
  alter vfn0_3 dc = $&level
  let level = vh*((code - 8*floor(code/8)) le 0)
  alter vft0_0 dc = $&level
  let level = vh*((code - 8*floor(code/8)) le 1)
  alter vft0_1 dc = $&level
  let level = vh*((code - 8*floor(code/8)) le 2)
  alter vft0_2 dc = $&level
  let level = vh*((code - 8*floor(code/8)) le 3)
  alter vft0_3 dc = $&level
  let level = vh*((code - 8*floor(code/8)) le 4)
  alter vft0_4 dc = $&level
  let level = vh*((code - 8*floor(code/8)) le 5)
  alter vft0_5 dc = $&level
  let level = vh*((code - 8*floor(code/8)) le 6)
  alter vft0_6 dc = $&level
  let code = stagecode(f, 1)
  let level = vh*bit(code, 3)
  alter vfn1_0 dc = $&level
  let level = vh*bit(code, 4)
  alter vfn1_1 dc = $&level
  let level = vh*bit(code, 5)
  alter vfn1_2 dc = $&level
  let level = vh*bit(code, 6)
  alter vfn1_3 dc = $&level
  let level = vh*((code - 8*floor(code/8)) le 0)
  alter vft1_0 dc = $&level
  let level = vh*((code - 8*floor(code/8)) le 1)
  alter vft1_1 dc = $&level
  let level = vh*((code - 8*floor(code/8)) le 2)
  alter vft1_2 dc = $&level
  let level = vh*((code - 8*floor(code/8)) le 3)
  alter vft1_3 dc = $&level
  let level = vh*((code - 8*floor(code/8)) le 4)
  alter vft1_4 dc = $&level
  let level = vh*((code - 8*floor(code/8)) le 5)
  alter vft1_5 dc = $&level
  let level = vh*((code - 8*floor(code/8)) le 6)
  alter vft1_6 dc = $&level
  let code = stagecode(f, 2)
  let level = vh*bit(code, 3)
  alter vfn2_0 dc = $&level
  let level = vh*bit(code, 4)
  alter vfn2_1 dc = $&level
  let level = vh*bit(code, 5)
  alter vfn2_2 dc = $&level
  let level = vh*bit(code, 6)
  alter vfn2_3 dc = $&level
  let level = vh*((code - 8*floor(code/8)) le 0)
  alter vft2_0 dc = $&level
  let level = vh*((code - 8*floor(code/8)) le 1)
  alter vft2_1 dc = $&level
  let level = vh*((code - 8*floor(code/8)) le 2)
  alter vft2_2 dc = $&level
  let level = vh*((code - 8*floor(code/8)) le 3)
  alter vft2_3 dc = $&level
  let level = vh*((code - 8*floor(code/8)) le 4)
  alter vft2_4 dc = $&level
  let level = vh*((code - 8*floor(code/8)) le 5)
  alter vft2_5 dc = $&level
  let level = vh*((code - 8*floor(code/8)) le 6)
  alter vft2_6 dc = $&level
  let code = stagecode(f, 3)
  let level = vh*bit(code, 3)
  alter vfn3_0 dc = $&level
  let level = vh*bit(code, 4)
  alter vfn3_1 dc = $&level
  let level = vh*bit(code, 5)
  alter vfn3_2 dc = $&level
  let level = vh*bit(code, 6)
  alter vfn3_3 dc = $&level
  let level = vh*((code - 8*floor(code/8)) le 0)
  alter vft3_0 dc = $&level
  let level = vh*((code - 8*floor(code/8)) le 1)
  alter vft3_1 dc = $&level
  let level = vh*((code - 8*floor(code/8)) le 2)
  alter vft3_2 dc = $&level
  let level = vh*((code - 8*floor(code/8)) le 3)
  alter vft3_3 dc = $&level
  let level = vh*((code - 8*floor(code/8)) le 4)
  alter vft3_4 dc = $&level
  let level = vh*((code - 8*floor(code/8)) le 5)
  alter vft3_5 dc = $&level
  let level = vh*((code - 8*floor(code/8)) le 6)
  alter vft3_6 dc = $&level
  * start, then rises 4 to 8 of s1: the run's length follows the band (9 periods at 1.3 ns
  * times 1.075 a band, the ss estimate)
  let tstop = 2.5e-9 + 9*1.3e-9*1.075^band
  tran 5p $&tstop 0 15p uic
  meas tran ta when v(s1)=$half rise=4
  meas tran tb when v(s1)=$half rise=8
  let const.period[n] = (tb - ta)/4
  meas tran iavg avg i(vsupply) from=$&ta to=$&tb
  let const.power[n] = -iavg*vh
  destroy
  setplot const
  let n = n + 1
end
* stage delay T/8; f = 1/(8 t)
setplot const
let stage = period/8*1e12
let value = stage[0]
echo "fast_ps = $&value"
let value = stage[1]
echo "fast_fmax_ps = $&value"
let value = stage[2]
echo "band7_ps = $&value"
let value = stage[3]
echo "band7_fmax_ps = $&value"
let value = stage[4]
echo "band8_ps = $&value"
let value = stage[5]
echo "band8_fmax_ps = $&value"
let value = stage[6]
echo "slow_f0_ps = $&value"
let value = stage[7]
echo "slow_ps = $&value"
let fmax_mhz = 1e6/(8*stage[0])
let fmin_mhz = 1e6/(8*stage[7])
echo "f_max_mhz = $&fmax_mhz"
echo "f_min_mhz = $&fmin_mhz"
let range_pct = 100*(stage[1] - stage[0])/stage[0]
let range_slow_pct = 100*(stage[7] - stage[6])/stage[6]
let overlap78_pct = 100*(stage[3] - stage[4])/stage[4]
echo "fine_range_fast_pct = $&range_pct"
echo "fine_range_slow_pct = $&range_slow_pct"
echo "overlap_band7_8_pct = $&overlap78_pct"
* carries: a stage's step from code c - 1 to c (every stage moved, so the period moves by
* eight of them), in mean steps of one code over band 7's fine range
let mean = (period[3] - period[2])/127
let tf = mean/8*1e12
echo "t_f_band7_ps = $&tf"
let worst = 0
let k = 8
while k < 16
  let step = (period[k+1] - period[k])/mean
  let c = codes[k+1]/4
  echo "carry_step_$&c = $&step"
  if step gt worst
    let worst = step
  end
  let k = k + 2
end
echo "carry_step_max = $&worst"
* line power, tap buffers and window taps included, four stages
let pmw = power[0]*1e3
let pmw_slow = power[7]*1e3
echo "line_power_fast_mw = $&pmw"
echo "line_power_slow_mw = $&pmw_slow"
.endc
.end
