* lanephase stage study: the line in its ring, stage delay and side skew in every band
* The four stages of line.spice run as one ring of eight stage delays, with their tap buffers,
* window taps and tap loads, and phase buffers on the eight taps. Each case starts from all
* nodes at 0 V: the supply ramps in 0.5 ns, select stays high to 1.5 ns with the reference pair
* (0/1) into stage 0, then the ring runs on its feedback. Cases: every band at F 0, then bands
* 0 and 15 at F 508, the fine code's top (stage i at floor((F + i)/4), as benches/codes.py maps
* it). Each case runs at 50 steps a period, guessed from the cases before it (the first from
* the corner), to at least nine rising edges of s1 after the release: two settling cycles,
* then the last six are read.
* stage_ps: period / 8. skew_ps: on s1, the time from a rising to the next falling crossing of
* VDD/2, less half the period, averaged over the same six cycles (positive: s1 high longer).
* A ring that stops (no crossing in the last 3/4 period, fewer than nine rising edges after a
* longer run, or not six rises and six falls in the read cycles) prints stage_ps = 0 and
* skew_ps = 1e6, and counts in stopped_cases.
.include $ROOT/spice/line.spice

* the supply node is not named vdd: ngspice took a node named as the header's vdd parameter
* for that parameter on the line's long instance line
vsupply vpwr 0 pwl(0 0 0.5n {vdd})
vground vss 0 0
vlevel level 0 {vdd}

* kick: select high to 1.5 ns with the reference pair 0/1 into stage 0, then on the feedback;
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

* the line with its tap buffers, window taps and tap loads; phase buffers on the taps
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

* KLU: two thirds of the time of Sparse 1.3, the figures within 0.05 ps (stage) and 0.5 ps (skew)
.option method=trap klu
.control
set num_threads=1
op
let vlev = v(level)
set vlev = "$&vlev"
setplot const
let vh = $vlev
let half = vh/2
define bit(x, k) (floor(x/2^k) - 2*floor(x/2^(k+1)))
* cases: every band at F 0, then bands 0 and 15 at F 508
compose bands values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 0 15
compose codes values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 508 508
let ncase = length(bands)
let period = 0*bands
let high = 0*bands
let ok = 0*bands
let runs = 0
* select falls at 1.5 to 1.55 ns: edges are read from its end on
let trel = 1.55e-9
* the first case's period, before any is known, by the corner read from the supply (band 0 at
* F 0: 1.27 ns at ss, 0.95 at tt, 0.72 at ff); a guess off by over 15 % runs again at the
* period it found
let guess = 0.95e-9
if vh lt 1.75
  let guess = 1.27e-9
end
if vh gt 1.85
  let guess = 0.72e-9
end
let n = 0
while n < ncase
  setplot const
  let band = bands[n]
  let f = codes[n]
  * band: each source is the inverse of its net
  let level = vh*(1 - bit(band, 0))
  alter vc0 dc = $&level
  let level = vh*(1 - bit(band, 1))
  alter vc1 dc = $&level
  let level = vh*(1 - bit(band, 2))
  alter vc2 dc = $&level
  let level = vh*(1 - bit(band, 3))
  alter vc3 dc = $&level
  * fine: stage i at floor((F + i)/4), at most 127; its bits 3..6 on the binary DCVs (fnb, active
  * low), its low three bits the count of tri-state units on
  let si = 0
  while si < 4
    let code = floor((f + si)/4)
    if code gt 127
      let code = 127
    end
    let sk = 0
    while sk < 4
      let level = vh*bit(code, sk + 3)
      set src = vfn{$&si}_{$&sk}
      alter $src dc = $&level
      let sk = sk + 1
    end
    let sk = 0
    while sk < 7
      let level = vh*((code - 8*floor(code/8)) le sk)
      set src = vft{$&si}_{$&sk}
      alter $src dc = $&level
      let sk = sk + 1
    end
    let si = si + 1
  end
  * this case's period: a band at F 0 from the two bands before it (their ratio again), band 0
  * at F 508 from its F 0 (a fine range of 7 %), band 15 at F 508 from band 0's fine range
  if n gt 0
    if n lt 16
      if ok[n-1] gt 0
        let guess = 1.08*period[n-1]
        if n gt 1
          if ok[n-2] gt 0
            let guess = period[n-1]*period[n-1]/period[n-2]
          end
        end
      end
    end
  end
  if n eq 16
    if ok[0] gt 0
      let guess = 1.07*period[0]
    end
  end
  if n eq 17
    if ok[0]*ok[15]*ok[16] gt 0
      let guess = period[15]*period[16]/period[0]
    end
  end
  let attempt = 0
  let done = 0
  while done eq 0
    * nine periods after the release: the first edge of s1 comes a stage after it, then two
    * settling cycles and six read ones
    let tstop = trel + 9*guess
    let tmax = guess/50
    tran $&tmax $&tstop 0 $&tmax uic
    * crossings of VDD/2 on s1 after the release, interpolated between time points
    let wv = v(s1)
    let wt = time
    let wn = length(wv)
    let wsa = wv[1,wn-1]
    let wsb = wv[0,wn-2]
    let wta = wt[1,wn-1]
    let wtb = wt[0,wn-2]
    let wlate = wta gt trel
    let wr = (wsa gt half)*(wsb le half)*wlate
    let wf = (wsa le half)*(wsb gt half)*wlate
    let wd = wsa - wsb
    let wd = wd + (wd eq 0)
    let wc = wtb + (half - wsb)*(wta - wtb)/wd
    let nr = mean(wr)*length(wr)
    let tl = vecmax((wr + wf)*wc)
    let pe = guess
    let tlast = 0
    if nr gt 1.5
      let tlast = vecmax(wr*wc)
      let tfirst = vecmin(wr*wc + (1 - wr))
      let pe = (tlast - tfirst)/(nr - 1)
    end
    let span = guess
    if pe gt guess
      let span = pe
    end
    * a running ring has a crossing in the last half period; one in the last 3/4 is taken
    let running = (tstop - tl) lt 0.75*span
    if running
      if nr gt 8.5
        * the last six cycles: from the rise six before the last one to the last
        let tw = vecmax(wr*wc*(wc lt (tlast - 5.5*pe)))
        let per = (tlast - tw)/6
        let inr = wr*(wc gt (tw - per/4))*(wc lt (tlast - per/4))
        let inf = wf*(wc gt tw)*(wc lt tlast)
        let cr = mean(inr)*length(inr)
        let cf = mean(inf)*length(inf)
        let hi = (mean(inf*wc) - mean(inr*wc))*length(wc)/6
        let redo = (abs(per/guess - 1) gt 0.15)*(attempt lt 2)
        if redo
          let const.guess = per
        else
          let const.done = 1
          * six rises and six falls alternating, or the case fails
          if (abs(cr - 6) lt 0.5)*(abs(cf - 6) lt 0.5)
            let const.period[n] = per
            let const.high[n] = hi
            let const.ok[n] = 1
          end
        end
      else
        * running, too short a run: again at the period seen
        if attempt lt 3
          let const.guess = 1.05*pe
          if nr lt 1.5
            let const.guess = 3*guess
          end
        else
          let const.done = 1
        end
      end
    else
      * stopped
      let const.done = 1
    end
    let const.attempt = attempt + 1
    let const.runs = runs + 1
    destroy all
    setplot const
  end
  let n = n + 1
end
* figures: a stopped ring prints stage 0 and skew 1e6
setplot const
let worst = 0
let stopped = 0
let n = 0
while n < ncase
  let band = bands[n]
  let f = codes[n]
  if band lt 10
    set bn = "0$&band"
  else
    set bn = "$&band"
  end
  if f lt 10
    set fn = "00$&f"
  else
    set fn = "$&f"
  end
  if ok[n] gt 0
    let stage = period[n]/8*1e12
    let skew = (high[n] - period[n]/2)*1e12
    if abs(skew) gt worst
      let worst = abs(skew)
    end
  else
    let stage = 0
    let skew = 1e6
    let worst = 1e6
    let stopped = stopped + 1
  end
  echo "stage_ps_b{$bn}_f{$fn} = $&stage"
  echo "skew_ps_b{$bn}_f{$fn} = $&skew"
  let n = n + 1
end
echo "skew_abs_max_ps = $&worst"
echo "stopped_cases = $&stopped"
echo "tran_runs = $&runs"
.endc
.end
