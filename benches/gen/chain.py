"""Shared text for the selgen and bbpd benches: a chain of loaded stages (generator of benches/selgen.sp and benches/bbpd.sp)."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import codes as codes_map  # noqa: E402

CORNER_CODES = {"tt": (10, 149), "ss": (4, 318), "ff": (13, 43)}

def levels(band, f):
    return codes_map.code_levels(band, f)

def code_ports(i):
    return (" ".join(f"c{b}" for b in range(4)) + " " + " ".join(f"cb{b}" for b in range(4)) + " "
            + " ".join(f"fnb{i}_{k}" for k in range(4)) + " "
            + " ".join(f"ft{i}_{j}" for j in range(7)) + " "
            + " ".join(f"ftb{i}_{j}" for j in range(7)))

def codes(corner_codes=CORNER_CODES):
    """Code ports at one (band, F) a corner, the corner read from the supply."""
    tt, ss, ff = (levels(*corner_codes[c]) for c in ("tt", "ss", "ff"))
    out = ["* codes through kit inverters as the logic holds them: the closed loop's balance at each",
           f"* corner, tt band {corner_codes['tt'][0]} F {corner_codes['tt'][1]}, ss band {corner_codes['ss'][0]} F {corner_codes['ss'][1]}, ff band {corner_codes['ff'][0]} F {corner_codes['ff'][1]}; the corner is read from the supply.",
           "* The stage delay the chain runs at is printed (stage_ps): the figures are read against it",
           ".param isss = {vdd < 1.75}",
           ".param isff = {vdd > 1.85}"]
    for net in tt:
        expr = f"{ss[net]}*isss+{ff[net]}*isff+{tt[net]}*(1-isss-isff)"
        out.append(f"vk_{net} k_{net} 0 {{vdd*(1-({expr}))}}")
        out.append(f"xk_{net} k_{net} 0 0 vdd vdd {net} sky130_fd_sc_hd__inv_1")
    return out


def fixed_codes(band, f):
    """Code ports at one (band, F), whatever the corner."""
    out = [f"* codes through kit inverters as the logic holds them: band {band}, F {f}"]
    for net, level in levels(band, f).items():
        out.append(f"vk_{net} k_{net} 0 {'0' if level else '{vdd}'}")
        out.append(f"xk_{net} k_{net} 0 0 vdd vdd {net} sky130_fd_sc_hd__inv_1")
    return out


def tap(net, wintap_out=None):
    """Loads on one stage output and its tap as the line gives them: wire, tap buffer into its
    phase buffer, window tap, and the line's copies of the top's tap loads."""
    t = "t" + net[1:]
    out = [f"xwire_{net} {net} 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ est. wire, as in the line",
           f"xtap_{net} {net} {t} vdd 0 tapbuf",
           f"xph_{net} {t} ph_{net} vdd 0 phbuf",
           f"xwin_{net} {net} {wintap_out or 'wd_' + net} vdd 0 wintap"]
    if t != "t1":
        out.append(f"xtd_{t}_ck {t} vdd 0 selgen_tap")
    if t != "t4b":
        out.append(f"xtd_{t}_pd {t} dp_{t} dy_{t} vdd 0 bbpd_pass")
    return out


def chain(sel="sel", selb="selb"):
    out = ["* the line's stages 2, 3, 0 and 1 in a chain, dstage0 with the real mux; a fifth",
           "* stage loads s2 as stage 2 would in the ring (its outputs, two stages on, carry wire only)",
           f"xstage2 c2 c2b 0 vdd 0 vdd s3 s3b {code_ports(2)} vdd 0 dstage",
           f"xstage3 s3 s3b 0 vdd 0 vdd s4 s4b {code_ports(3)} vdd 0 dstage",
           f"xstage0 s4b s4 refp refn {sel} {selb} s1 s1b {code_ports(0)} vdd 0 dstage",
           f"xstage1 s1 s1b 0 vdd 0 vdd s2 s2b {code_ports(1)} vdd 0 dstage",
           f"xstagel s2 s2b 0 vdd 0 vdd s3l s3bl {code_ports(2)} vdd 0 dstage",
           "xwire_s3l s3l 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ est. wire",
           "xwire_s3bl s3bl 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ est. wire",
           "* every stage output: wire, tap buffer into its phase buffer (lane loads left out: two",
           "* stages from the ring, they can't move these figures), window tap, and the line's tap-load copies"]
    for net in ("s1", "s2", "s3", "s4", "s1b", "s2b", "s3b", "s4b"):
        out += tap(net, wintap_out={"s3b": "topen", "s1": "s1n", "s4b": "s4bn"}.get(net))
    return out


def src_pwl(edges, start_high=False):
    """edges: list of (t_expr, rising) at the source's mid-crossing, 50 ps ramps."""
    lo, hi = "0", "{vdd}"
    pts = [f"0 {hi if start_high else lo}"]
    for t, rising in edges:
        a, b = (lo, hi) if rising else (hi, lo)
        pts.append(f"{{{t}-25p}} {a} {{{t}+25p}} {b}")
    return pts


def wrap(name, pts):
    return [f"{name} pwl("] + ["+ " + p for p in pts] + ["+ )"]


def chain_input(c2_edges, c2b_edges):
    """Stage 2's inputs through strong kit buffers, as stage 1's outputs drive them."""
    return (["", "* chain input: stage 2's inputs through strong kit buffers, as stage 1's outputs drive them"]
            + wrap("vc2b c2bsrc 0", src_pwl(c2b_edges))
            + wrap("vc2 c2src 0", src_pwl(c2_edges, start_high=True))
            + ["xbc2b c2bsrc 0 0 vdd vdd c2b sky130_fd_sc_hd__buf_8",
               "xbc2 c2src 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_8", ""])
