"""Writes studies/study_skew.sp: the selgen cases deck's netlist (benches/selgen_cases.sp, written by
selgen_bench.py) run only to the end of its on-time case (case 2), with the reference pair's
crossings and 20-80 % times at the mux and the splitter's (spa, spb). A study of the pair's skew,
run by `signoff sim studies/study.toml skew --corner C`; no row reads it.

usage: python3 studies/selgen_skew_study.py benches/selgen_cases.sp studies/study_skew.sp"""
import sys, re
src = open(sys.argv[1]).read()
net = src.split('.control')[0]
ctl = r'''
.control
set num_threads=1
tran 2p 44000p 0 17.3611p
let vd = v(vpwr)[0]
let ering = 12.5n + 14p
if vd lt 1.75
  let ering = 12.5n + 66p
end
if vd gt 1.85
  let ering = 12.5n + -39p
end
let h = 0.5*vd
let lo2 = 0.2*vd
let hi2 = 0.8*vd
let a0 = 28200e-12+1*ering
let a1 = 29200e-12+1*ering
meas tran refp2 when v(xmdll.refp)=$&h rise=1 from=$&a0 to=$&a1
let b0 = refp2 - 500e-12
let b1 = refp2 + 500e-12
let c0 = refp2 + 300e-12
let c1 = refp2 + 2500e-12
meas tran refn2 when v(xmdll.refn)=$&h fall=1 from=$&b0 to=$&b1
meas tran refpf2 when v(xmdll.refp)=$&h fall=1 from=$&c0 to=$&c1
meas tran refnr2 when v(xmdll.refn)=$&h rise=1 from=$&c0 to=$&c1
meas tran spa2 when v(xmdll.xselgen.spa)=$&h fall=1 from=$&b0 to=$&b1
meas tran spb2 when v(xmdll.xselgen.spb)=$&h rise=1 from=$&b0 to=$&b1
meas tran spaf2 when v(xmdll.xselgen.spa)=$&h rise=1 from=$&c0 to=$&c1
meas tran spbf2 when v(xmdll.xselgen.spb)=$&h fall=1 from=$&c0 to=$&c1
meas tran qs2 when v(xmdll.xselgen.qs)=$&h rise=1 from=$&b0 to=$&b1
meas tran rp20 when v(xmdll.refp)=$&lo2 rise=1 from=$&b0 to=$&b1
meas tran rp80 when v(xmdll.refp)=$&hi2 rise=1 from=$&b0 to=$&b1
meas tran rn80 when v(xmdll.refn)=$&hi2 fall=1 from=$&b0 to=$&b1
meas tran rn20 when v(xmdll.refn)=$&lo2 fall=1 from=$&b0 to=$&b1
meas tran rpf80 when v(xmdll.refp)=$&hi2 fall=1 from=$&c0 to=$&c1
meas tran rpf20 when v(xmdll.refp)=$&lo2 fall=1 from=$&c0 to=$&c1
meas tran rnr20 when v(xmdll.refn)=$&lo2 rise=1 from=$&c0 to=$&c1
meas tran rnr80 when v(xmdll.refn)=$&hi2 rise=1 from=$&c0 to=$&c1
let skew_rise = (refp2 - refn2)*1e12
let skew_fall = (refpf2 - refnr2)*1e12
let sp_skew_rise = (spa2 - spb2)*1e12
let sp_skew_fall = (spaf2 - spbf2)*1e12
let qs_to_refp = (refp2 - qs2)*1e12
let refp_rise = (rp80-rp20)*1e12
let refn_fall = (rn20-rn80)*1e12
let refp_fall = (rpf20-rpf80)*1e12
let refn_rise = (rnr80-rnr20)*1e12
echo "skew_rise_ps = $&skew_rise"
echo "skew_fall_ps = $&skew_fall"
echo "sp_skew_rise_ps = $&sp_skew_rise"
echo "sp_skew_fall_ps = $&sp_skew_fall"
echo "qs_to_refp_ps = $&qs_to_refp"
echo "edges refp r $&refp_rise f $&refp_fall refn r $&refn_rise f $&refn_fall"
.endc
.end
'''
head = ('* study deck written by studies/selgen_skew_study.py from benches/selgen_cases.sp: '
        'edit the generator, not this deck\n')
open(sys.argv[2], 'w').write(head + net + ctl)
