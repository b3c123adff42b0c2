import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from chain import codes, chain

P = 6.25   # ns between cases
T2 = 0.78125  # ns, half the 640 MHz period
def W(k): return 3.0 + k * P

def src_pwl(edges, start_high=False):
    """edges: list of (t_expr, rising) at the source's mid-crossing, 50 ps ramps."""
    lo, hi = "0", "{vdd}"
    pts = [f"0 {hi if start_high else lo}"]
    for t, rising in edges:
        a, b = (lo, hi) if rising else (hi, lo)
        pts.append(f"{{{t}-25p}} {a} {{{t}+25p}} {b}")
    return pts

def wrap(name, pts):
    out = [f"{name} pwl("]
    for p in pts:
        out.append("+ " + p)
    out.append("+ )")
    return out

bursts = [f"{W(k):.4f}n-dc" for k in range(12)] + [f"{W(8) + P / 2:.4f}n-dc"]
bursts.sort(key=lambda s: float(s.split('n')[0]))
c2b_edges = []
for b in bursts:
    c2b_edges += [(b, True), (b + f"+{T2}n", False)]
c2_edges = [(t, not r) for t, r in c2b_edges]

# reference: (rise, fall) by case; lead = refp before the own edge
def ref_at(k, lead_ps):
    sign = "-" if lead_ps >= 0 else "+"
    return f"{W(k):.4f}n{sign}{abs(lead_ps)}p-lr"
ref_edges = []
for k, lead in [(0, 0), (1, 0), (2, 0), (3, -100), (4, 40), (5, 400)]:
    r = ref_at(k, lead)
    ref_edges += [(r, True), (r + f"+{P / 2}n", False)]
# k = 6: cut to ~50 ps
r = ref_at(6, 0)
ref_edges += [(r, True), (r + "+70p", False)]
# k = 7: inj off, on time
r = ref_at(7, 0)
ref_edges += [(r, True), (r + f"+{P / 2}n", False)]
# k = 8: stopped low, rises mid-gap and stays high through k = 9
ref_edges += [(f"{W(8) + P / 4:.4f}n", True), (f"{W(9) + P / 2:.4f}n", False)]
# k = 10 parked pulse, k = 11 unpark
for k in (10, 11):
    r = ref_at(k, 0)
    ref_edges += [(r, True), (r + f"+{P / 2}n", False)]

st7_edges = []
for k in range(2, 10):
    st7_edges += [(f"{W(k) - 1.2:.4f}n", True), (f"{W(k) + 0.36:.4f}n", False)]
rstb_edges = [("1n", True), (f"{W(11) + 2:.4f}n", False), (f"{W(11) + 3.6:.4f}n", True)]
park_edges = [(f"{W(0) + P / 2:.4f}n", False), (f"{W(8) + P / 2 + 1:.4f}n", True), (f"{W(10) + P / 2:.4f}n", False)]
inj_edges = [(f"{W(1) + P / 2:.4f}n", True), (f"{W(6) + P / 2:.4f}n", False), (f"{W(7) + P / 2:.4f}n", True),
             (f"{W(8) + P / 2:.4f}n", False)]
STOP = W(11) + 4.2

L = []
L += ["* selgen bench: window, edge latch, park, unpark and reset, on a chain of loaded stages",
      f"* One case every {P} ns; the own edge (s4b rising at the mux) of case k at W(k) = 3 ns + k {P} ns.",
      "* Cases: 0 parked pulse (after reset), 1 unpark, 2 on time, 3 late 100 ps, 4 early 40 ps,",
      "* 5 early 400 ps (skipped), 6 cut to 50 ps, 7 inj off, 8 stopped low (timeout; the reference",
      "* then rises mid-gap and stays high), 9 park taken with the reference high, 10 parked pulse,",
      "* 11 unpark, then rstb. The chain only switches around each case (an own edge and, T/2",
      "* later, its complement), so it idles between them; a first short run measures the chain's",
      "* delay (dc) and the edge latch's (lr), and the main run places every edge by them.",
      "",
      "vdd vdd 0 {vdd}",
      "vdds vdds 0 {vdd}",
      ".param dc=450p lr=300p",
      ""]
L += codes()
L += ["", "* chain input: stage 2's inputs through strong kit buffers, as stage 1's outputs drive them"]
L += wrap("vc2b c2bsrc 0", src_pwl(c2b_edges))
L += wrap("vc2 c2src 0", src_pwl(c2_edges, start_high=True))
L += ["xbc2b c2bsrc 0 0 vdd vdd c2b sky130_fd_sc_hd__buf_8",
      "xbc2 c2src 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_8", ""]
L += chain()
L += ["", "* reference through a kit buffer"]
L += wrap("vref refsrc 0", src_pwl(ref_edges))
L += ["xbref refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2", "",
      "* div8 state 7 around cases 2 to 9, and the logic's levels, through kit buffers"]
L += wrap("vst7 st7src 0", src_pwl(st7_edges))
L += wrap("vrstb rstbsrc 0", src_pwl(rstb_edges))
L += wrap("vpark parksrc 0", src_pwl(park_edges, start_high=True))
L += wrap("vinj injsrc 0", src_pwl(inj_edges))
L += ["xbst7 st7src 0 0 vdd vdd st7 sky130_fd_sc_hd__buf_2",
      "xbrstb rstbsrc 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2",
      "xbpark parksrc 0 0 vdd vdd park sky130_fd_sc_hd__buf_2",
      "xbinj injsrc 0 0 vdd vdd inj sky130_fd_sc_hd__buf_2", "",
      "xdut ref st7 topen s1 t4b park inj rstb refp refn sel selb injected parked late pre vdds 0 selgen",
      "* the detector on the pair and s4b, as in the top; kit buffers on the logic outputs",
      "xbbpd refp refn s4b early vdd 0 bbpd",
      "xlinj injected 0 0 vdd vdd linj sky130_fd_sc_hd__buf_2",
      "xllate late 0 0 vdd vdd llate sky130_fd_sc_hd__buf_2",
      "xlpark parked 0 0 vdd vdd lpark sky130_fd_sc_hd__buf_2",
      "xlearly early 0 0 vdd vdd learly sky130_fd_sc_hd__buf_2",
      "xlpre pre 0 0 vdd vdd lpre sky130_fd_sc_hd__buf_2",
      "* selgen sits beside dstage0: ~20 um of wire on each select and reference net",
      "xwsel sel 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ est. wire, 4 fF",
      "xwselb selb 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ est. wire, 4 fF",
      "xwrefp refp 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ est. wire, 4 fF",
      "xwrefn refn 0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 $ est. wire, 4 fF",
      "", ".options method=trap", ".option klu"]

def w(k, d=0.0):
    return f"{W(k) + d:.4f}n"

C = [".control", "set num_threads=1"]
C += ["* calibration: cases 0 and 1 (the chain's first burst starts from its operating point,",
      "* so the second one is measured)",
      f"tran 2p {W(1) + 0.5:.4f}n 0 20p",
      "let h = 0.5*v(vdd)[0]",
      "meas tran cref when v(refp)=$&h rise=1 from=1n to=4.5n",
      f"meas tran cown when v(s4b)=$&h rise=1 from={W(1) - 0.5:.4f}n to={W(1) + 0.5:.4f}n",
      f"let lrv = cref - ({W(0):.4f}n - 0 - 300p)",
      f"let dcv = cown - ({W(1):.4f}n - 450p)",
      "set lrs = \"$&lrv\"",
      "set dcs = \"$&dcv\"",
      "destroy all",
      "alterparam lr = $lrs",
      "alterparam dc = $dcs",
      "reset",
      f"tran 2p {STOP:.4f}n 0 20p",
      "let vd = v(vdd)[0]",
      "let h = 0.5*vd",
      "let hi = 0.9*vd",
      "let lo = 0.1*vd",
      "let lrv = $lrs*1e12",
      "let dcv = $dcs*1e12"]
# own edges and sel edges per case
for k in range(12):
    C.append(f"meas tran own{k} when v(s4b)=$&h rise=1 from={w(k, -0.4)} to={w(k, 0.4)}")
# on time window (k = 2)
C += [f"meas tran open2 when v(sel)=$&h rise=1 from={w(2, -0.6)} to={w(2, 0.2)}",
      f"meas tran close2 when v(sel)=$&h fall=1 from={w(2)} to={w(2, 1.5)}",
      f"meas tran s3b2 when v(s3b)=$&h rise=1 from={w(2, -0.6)} to={w(2)}",
      f"meas tran s22 when v(xdut.s2)=$&h rise=1 from={w(2)} to={w(2, 1.5)}",
      f"meas tran s12 when v(s1)=$&h rise=1 from={w(2)} to={w(2, 1)}",
      f"meas tran refp2 when v(refp)=$&h rise=1 from={w(2, -0.6)} to={w(2, 0.6)}",
      f"meas tran refn2 when v(refn)=$&h fall=1 from={w(2, -0.6)} to={w(2, 0.6)}",
      f"meas tran refpf2 when v(refp)=$&h fall=1 from={w(2, 0.3)} to={w(2, 2.5)}",
      f"meas tran refnr2 when v(refn)=$&h rise=1 from={w(2, 0.3)} to={w(2, 2.5)}",
      "let lo2 = 0.2*vd",
      "let hi2 = 0.8*vd",
      f"meas tran rp20 when v(refp)=$&lo2 rise=1 from={w(2, -0.6)} to={w(2, 0.6)}",
      f"meas tran rp80 when v(refp)=$&hi2 rise=1 from={w(2, -0.6)} to={w(2, 0.6)}",
      f"meas tran ow20 when v(s4b)=$&lo2 rise=1 from={w(2, -0.4)} to={w(2, 0.4)}",
      f"meas tran ow80 when v(s4b)=$&hi2 rise=1 from={w(2, -0.4)} to={w(2, 0.4)}",
      f"meas tran e2 integ i(vdds) from={w(2, -1.5)} to={w(2, 4.5)}",
      "let win_open = (own2 - open2)*1e12",
      "let win_close = (close2 - own2)*1e12",
      "let open_path = (open2 - s3b2)*1e12",
      "let stage = (own2 - s3b2)*1e12",
      "let close_path = (close2 - s22)*1e12",
      "let skew_rise = (refp2 - refn2)*1e12",
      "let skew_fall = (refpf2 - refnr2)*1e12",
      "let refp_edge = (rp80 - rp20)*1e12",
      "let own_edge = (ow80 - ow20)*1e12",
      "let lead2 = (own2 - refp2)*1e12",
      "let window_fj = -e2*vd*1e15",
      "let s1_after_ref = (s12 - refp2)*1e12"]
# late 100 (k = 3): injected means s1 follows refp
C += [f"meas tran refp3 when v(refp)=$&h rise=1 from={w(3, -0.6)} to={w(3, 0.6)}",
      f"meas tran s13 when v(s1)=$&h rise=1 from={w(3)} to={w(3, 1)}",
      "let lead3 = (own3 - refp3)*1e12",
      "let s1_after_ref3 = (s13 - refp3)*1e12",
      f"meas tran refp4 when v(refp)=$&h rise=1 from={w(4, -0.6)} to={w(4, 0.6)}",
      "let lead4 = (own4 - refp4)*1e12",
      f"meas tran refp5 when v(refp)=$&h rise=1 from={w(5, -1)} to={w(5, 0.6)}",
      "let lead5 = (own5 - refp5)*1e12"]
# timeout (k = 8)
C += [f"meas tran open8 when v(sel)=$&h rise=1 from={w(8, -0.6)} to={w(8, 0.2)}",
      f"meas tran close8 when v(sel)=$&h fall=1 from={w(8)} to={w(8, 1.5)}",
      "let win_timeout = (close8 - own8)*1e12"]
# unpark at k = 1 and k = 11
C += [f"meas tran s21 when v(xdut.s2)=$&h rise=1 from={w(1)} to={w(1, 1.5)}",
      f"meas tran unp1 when v(sel)=$&h fall=1 from={w(1)} to={w(1, 1.5)}",
      "let unpark = (unp1 - s21)*1e12",
      f"meas tran prer1 when v(pre)=$&h rise=1 from={w(1)} to={w(1, 2)}",
      f"meas tran pref1 when v(pre)=$&h fall=1 from={w(1)} to={w(1, 3)}",
      "let pre_width = (pref1 - prer1)*1e12",
      "let unp11 = 0",
      f"meas tran unp11 when v(sel)=$&h fall=1 from={w(11)} to={w(11, 1.5)}",
      "let unpark2_found = unp11 gt 0"]
# status after each case
C += ["let inj_ok = 1"]
expect = {2: ("inj", True), 3: ("inj", True), 4: ("inj", True), 5: ("late", False), 6: ("inj", True),
          7: ("none", False), 8: ("inj", True), 9: ("late", None)}
for k, (what, selrose) in expect.items():
    a, b = w(k, 2.0), w(k, 2.5)
    C += [f"meas tran inj{k} min v(injected) from={a} to={b}",
          f"meas tran injx{k} max v(injected) from={a} to={b}",
          f"meas tran late{k} min v(late) from={a} to={b}",
          f"meas tran latex{k} max v(late) from={a} to={b}",
          f"meas tran sel{k} max v(sel) from={w(k, -0.6)} to={w(k, 0.6)}"]
    if what == "inj":
        C += [f"if (inj{k} lt hi) or (latex{k} gt lo)", "  let inj_ok = 0", "end"]
    elif what == "late":
        C += [f"if (injx{k} gt lo) or (late{k} lt hi)", "  let inj_ok = 0", "end"]
    else:
        C += [f"if (injx{k} gt lo) or (latex{k} gt lo)", "  let inj_ok = 0", "end"]
    if selrose is True:
        C += [f"if sel{k} lt hi", "  let inj_ok = 0", "end"]
    elif selrose is False:
        C += [f"if sel{k} gt lo", "  let inj_ok = 0", "end"]
# the late reference was injected: s1 follows it by a stage, not the own edge
C += ["if abs(s1_after_ref3 - s1_after_ref) gt 30", "  let inj_ok = 0", "end"]

# park
C += ["let park_ok = 1",
      "meas tran r0sel min v(sel) from=0.4n to=0.9n",
      "meas tran r0refp max v(refp) from=0.4n to=0.9n",
      "meas tran r0refn min v(refn) from=0.4n to=0.9n",
      "meas tran r0park min v(parked) from=0.4n to=0.9n",
      f"meas tran p0sel min v(sel) from=1.2n to={w(1)}",
      f"meas tran p0park min v(parked) from=1.2n to={w(1)}",
      f"meas tran p0refp max v(refp) from={w(0, -0.3)} to={w(0, 0.6)}",
      f"meas tran p0refpend max v(refp) from={w(0, 2.5)} to={w(1, -1)}",
      f"meas tran u1park max v(parked) from={w(1, 2)} to={w(2, -1.5)}",
      f"meas tran p9take when v(sel)=$&h rise=1 from={w(9, -0.6)} to={w(9, 0.3)}",
      f"meas tran p9sel min v(sel) from={w(9, 0.2)} to={w(11)}",
      f"meas tran p9park min v(parked) from={w(9, 0.6)} to={w(11)}",
      f"meas tran p10refp max v(refp) from={w(10, -0.3)} to={w(10, 0.6)}",
      f"meas tran p10refpend max v(refp) from={w(10, 2.5)} to={w(11, -1)}",
      f"meas tran u11park max v(parked) from={w(11, 1.2)} to={w(11, 1.9)}",
      f"meas tran r11sel min v(sel) from={w(11, 3.0)} to={w(11, 3.5)}",
      f"meas tran r11refp max v(refp) from={w(11, 3.0)} to={w(11, 3.5)}",
      f"meas tran r11refn min v(refn) from={w(11, 3.0)} to={w(11, 3.5)}",
      f"meas tran r11park min v(parked) from={w(11, 3.0)} to={w(11, 3.5)}",
      "let park_take = (own9 - p9take)*1e12",
      "let checks = (r0sel gt hi) + (r0refp lt lo) + (r0refn gt hi) + (r0park gt hi)",
      "let checks = checks + (p0sel gt hi) + (p0park gt hi) + (p0refp gt hi) + (p0refpend lt lo) + (u1park lt lo)",
      "let checks = checks + (p9sel gt hi) + (p9park gt hi) + (park_take gt 0)",
      "let checks = checks + (p10refp gt hi) + (p10refpend lt lo) + unpark2_found + (u11park lt lo)",
      "let checks = checks + (r11sel gt hi) + (r11refp lt lo) + (r11refn gt hi) + (r11park gt hi)",
      "if checks lt 20", "  let park_ok = 0", "end"]
# cut
C += ["let cut_ok = 1", "let cutr = 0", "let cutf = 0",
      f"meas tran cutr when v(refp)=$&h rise=1 from={w(6, -0.6)} to={w(6, 0.6)}",
      f"meas tran cut90 when v(refp)=$&hi rise=1 from={w(6, -0.6)} to={w(6, 0.8)}",
      f"meas tran cutf when v(refp)=$&h fall=1 from={w(6)} to={w(6, 2.5)}",
      f"meas tran cutt when v(xdut.s2)=$&h rise=1 from={w(6)} to={w(6, 1.5)}",
      f"meas tran cutsel when v(sel)=$&h fall=1 from={w(6)} to={w(6, 1.5)}",
      "let tin = cut90",
      "let tout = cutt",
      "meas tran cutmin min v(refp) from=$&tin to=$&tout",
      f"meas tran cutlate max v(refp) from={w(6, 2.5)} to={w(7, -1)}",
      "let cut_hold = (cutf - cutt)*1e12",
      "let cut_width = (cutf - cutr)*1e12",
      "let cut_after_close = (cutf - cutsel)*1e12",
      "if (cutr eq 0) or (cutf eq 0) or (cutmin lt hi) or (cutlate gt lo) or (cut_hold lt 0) or (cut_after_close lt 0)",
      "  let cut_ok = 0", "end"]
C += ['echo "win_open_ps = $&win_open"',
      'echo "win_close_ps = $&win_close"',
      'echo "win_timeout_ps = $&win_timeout"',
      'echo "skew_rise_ps = $&skew_rise"',
      'echo "skew_fall_ps = $&skew_fall"',
      'echo "inj_ok = $&inj_ok"',
      'echo "park_ok = $&park_ok"',
      'echo "cut_ok = $&cut_ok"',
      'echo "open_path_ps = $&open_path"',
      'echo "stage_ps = $&stage"',
      'echo "close_path_ps = $&close_path"',
      'echo "refp_edge_ps = $&refp_edge"',
      'echo "own_edge_ps = $&own_edge"',
      'echo "unpark_ps = $&unpark"',
      'echo "unpark2_found = $&unpark2_found"',
      'echo "pre_width_ps = $&pre_width"',
      'echo "park_take_ps = $&park_take"',
      'echo "lead_on_time_ps = $&lead2"',
      'echo "lead_late_ps = $&lead3"',
      'echo "lead_early40_ps = $&lead4"',
      'echo "lead_early400_ps = $&lead5"',
      'echo "ref_to_s1_ps = $&s1_after_ref"',
      'echo "ref_to_s1_late_ps = $&s1_after_ref3"',
      'echo "window_energy_fj = $&window_fj"',
      'echo "chain_delay_ps = $&dcv"',
      'echo "latch_delay_ps = $&lrv"',
      "if (cutr ne 0) and (cutf ne 0)", '  echo "cut_hold_ps = $&cut_hold"', '  echo "cut_width_ps = $&cut_width"', "end",
      ".endc", ".end"]
open(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'selgen.sp'), 'w').write("\n".join(L + [""] + C) + "\n")
