import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from chain import codes, chain

T2 = 0.78125
W0, W1, W2, W3 = 1.5, 4.0, 7.0, 9.5

def src_pwl(edges, start_high=False):
    lo, hi = "0", "{vdd}"
    pts = [f"0 {hi if start_high else lo}"]
    for t, rising in edges:
        a, b = (lo, hi) if rising else (hi, lo)
        pts.append(f"{{{t}-25p}} {a} {{{t}+25p}} {b}")
    return pts

def wrap(name, pts):
    return [f"{name} pwl("] + ["+ " + p for p in pts] + ["+ )"]

bursts = [f"{W0 + 0.4}n-dc", f"{W1}n-dc+dtps*1p", f"{W3}n-dc"]
c2b = []
for b in bursts:
    c2b += [(b, True), (b + f"+{T2}n", False)]
c2 = [(t, not r) for t, r in c2b]
ref = []
for w in (W0, W1, W2):
    ref += [(f"{w}n-lr", True), (f"{w}n-lr+1.5n", False)]

L = ["* bbpd bench: the detector's zero against the mux's, on a chain of loaded stages",
     "* selgen makes refp and refn from the reference and is held parked, so sel is high and the",
     "* mux passes refp, as in an injection. The own edge is s4b from stage 3, moved by dtps.",
     f"* Reference edges at {W0} ns (own edge 400 ps late: a known decision before the test) and",
     f"* {W1} ns (the test); the first run then unparks at {W2} ns and passes an own edge through",
     f"* the feedback pass at {W3} ns, for the mux's feedback delay.",
     "",
     "vdd vdd 0 {vdd}",
     "vbb vbb 0 {vdd}",
     ".param dc=540p lr=380p dtps=0",
     ""]
L += codes()
L += ["", "* chain input: stage 2's inputs through strong kit buffers"]
L += wrap("vc2b c2bsrc 0", src_pwl(c2b))
L += wrap("vc2 c2src 0", src_pwl(c2, start_high=True))
L += ["xbc2b c2bsrc 0 0 vdd vdd c2b sky130_fd_sc_hd__buf_8",
      "xbc2 c2src 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_8", ""]
L += chain()
L += ["", "* reference and logic levels through kit buffers: reset, then parked until the first run unparks"]
L += wrap("vref refsrc 0", src_pwl(ref))
L += ["vrstb rstbsrc 0 pwl(0 0 0.775n 0 0.825n {vdd})",
      f"vpark parksrc 0 pwl(0 {{vdd}} {W2 - 1:.3f}n {{vdd}} {W2 - 0.95:.3f}n 0)",
      "xbref refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
      "xbrstb rstbsrc 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2",
      "xbpark parksrc 0 0 vdd vdd park sky130_fd_sc_hd__buf_2",
      "xbst7 0 0 0 vdd vdd st7 sky130_fd_sc_hd__buf_2",
      "xbinj 0 0 0 vdd vdd inj sky130_fd_sc_hd__buf_2",
      "xsel ref st7 topen s2 t4b park inj rstb refp refn sel selb injected parked late pre vdd 0 selgen",
      "xlinj injected 0 0 vdd vdd linj sky130_fd_sc_hd__buf_2",
      "xllate late 0 0 vdd vdd llate sky130_fd_sc_hd__buf_2",
      "xlpark parked 0 0 vdd vdd lpark sky130_fd_sc_hd__buf_2",
      "xlpre pre 0 0 vdd vdd lpre sky130_fd_sc_hd__buf_2",
      "xwsel sel 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ est. wire, 4 fF",
      "xwselb selb 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ est. wire, 4 fF",
      "xwrefp refp 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ est. wire, 4 fF",
      "xwrefn refn 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ est. wire, 4 fF",
      "", "* the detector under test on its own supply; early into a kit buffer, as to the logic",
      "xpd refp refn s4b early vbb 0 bbpd",
      "xe early 0 0 vdd vdd earlyb sky130_fd_sc_hd__buf_2",
      "", ".options method=trap", ".option klu"]

def one_run(stop, extra=()):
    return [f"tran 2p {stop}n 0 20p",
            "let hv = 0.5*v(vdd)[0]",
            "set hvs = \"$&hv\"",
            f"meas tran tref when v(refp)=$hvs rise=1 from={W1 - 0.5}n to={W1 + 0.5}n",
            f"meas tran town when v(s4b)=$hvs rise=1 from={W1 - 0.8}n to={W1 + 0.8}n",
            f"meas tran q0 find v(early) at={W1 - 0.3}n",
            f"meas tran qe find v(early) at={W1 + 1.2}n",
            "let dl = (town - tref)*1e12",
            "let q = qe gt hv",
            "let qfirst = q0 lt hv",
            *extra]

C = [".control", "set num_threads=1", "set holdok = 1",
     "* first run: the test edge at dtps = 0, then the mux's two delays",
     "alterparam dtps = 0", "reset"]
C += one_run(W3 + 1.0, [
    f"meas tran tma when v(xstage0.ma)=$hvs rise=1 from={W1 - 0.5}n to={W1 + 0.8}n",
    f"meas tran tunp when v(sel)=$hvs fall=1 from={W2}n to={W2 + 1.5}n",
    f"meas tran tfb when v(s4b)=$hvs rise=1 from={W3 - 0.8}n to={W3 + 0.8}n",
    f"meas tran tmf when v(xstage0.ma)=$hvs rise=1 from={W3 - 0.8}n to={W3 + 1}n",
    f"meas tran ebb integ i(vbb) from={W1 - 0.5}n to={W1 + 2.0}n",
    "let d_ref = (tma - tref)*1e12",
    "let d_fb = (tmf - tfb)*1e12",
    "let mux_zero = d_ref - d_fb",
    "let pbb = -ebb*v(vdd)[0]*80e6*1e3",
    "set muxs = \"$&mux_zero\"",
    "set drs = \"$&d_ref\"",
    "set dfs = \"$&d_fb\"",
    "set pbbs = \"$&pbb\"",
    "let start = -dl",
    "set starts = \"$&start\"",
    "if qfirst eq 0", "  set holdok = 0", "end",
    'echo "sweep dtps 0 delta_ps $&dl early $&q"'])
C += ["destroy all",
      "* sweep around the edge pair's coincidence, then bisect the flip",
      "set flips = 0", "set prevq = -1", "set prevv = 0",
      "foreach k -60 -40 -20 0 20 40 60",
      "  let vv = $starts + $k",
      "  set vs = \"$&vv\"",
      "  alterparam dtps = $vs", "  reset"]
C += ["  " + l for l in one_run(W1 + 1.5)]
C += ["  set qs = \"$&q\"",
      "  if qfirst eq 0", "    set holdok = 0", "  end",
      '  echo "sweep dtps $vs delta_ps $&dl early $qs"',
      "  if $prevq ge 0", "    if $qs ne $prevq",
      "      let nf = $flips + 1", "      set flips = \"$&nf\"",
      "      set flo = $prevv", "      set fhi = $vs", "      set qlo = $prevq",
      "    end", "  end",
      "  set prevq = $qs", "  set prevv = $vs", "  destroy all", "end",
      "set lastd = 0", "set lastd2 = 0",
      "if $flips eq 1",
      "  set los = $flo", "  set his = $fhi",
      "  repeat 7",
      "    let mid = 0.5*($los + $his)", "    set mids = \"$&mid\"",
      "    alterparam dtps = $mids", "    reset"]
C += ["    " + l for l in one_run(W1 + 1.5)]
C += ["    set lastd2 = $lastd",
      "    set lastd = \"$&dl\"",
      "    if q eq $qlo", "      set los = $mids", "    else", "      set his = $mids", "    end",
      "    destroy all", "  end",
      "  let det_zero = 0.5*($lastd + $lastd2)",
      "  let offs = det_zero - $muxs",
      '  echo "bbpd_zero_ps = $&det_zero"',
      '  echo "mux_zero_ps = $muxs"',
      '  echo "bbpd_offset_ps = $&offs"',
      "else",
      '  echo "error: early flipped $flips times in the sweep"',
      "end",
      'echo "mux_ref_delay_ps = $drs"',
      'echo "mux_fb_delay_ps = $dfs"',
      'echo "bbpd_flips = $flips"',
      'echo "bbpd_hold_ok = $holdok"',
      'echo "bbpd_mw = $pbbs"',
      ".endc", ".end"]
open(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'bbpd.sp'), 'w').write("\n".join(L + [""] + C) + "\n")
