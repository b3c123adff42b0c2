* bufs: tap buffer, phase buffer with its lane load, reference buffer
.include $ROOT/benches/parts/wire50f.spice
.include $ROOT/benches/parts/lanesampler.spice

vdd vdd 0 {vdd}
vtap vtap 0 {vdd}
vph vph 0 {vdd}
vsmp vsmp 0 {vdd}
vref vref 0 {vdd}

* line-like tap: 640 MHz, 60 ps edges through a kit buffer
vline a 0 pulse(0 {vdd} 0.2n 60p 60p 721.25p 1562.5p)
xdrv a 0 0 vdd vdd s sky130_fd_sc_hd__buf_2
xtap s t vtap 0 tapbuf
* two more gate loads on the tap buffer (selgen, div8 or bbpd)
xg1 t 0 0 vdd vdd g1 sky130_fd_sc_hd__buf_2
xg2 t 0 0 vdd vdd g2 sky130_fd_sc_hd__buf_2
xph t p vph 0 phbuf
xw p pf 0 wire50f
xs1 pf vsmp 0 lanesampler
xs2 pf vsmp 0 lanesampler
xs3 pf vsmp 0 lanesampler
xs4 pf vsmp 0 lanesampler

* reference: 80 MHz, 150 ps edges, ~50 ohm source
vrsrc rs 0 pulse(0 {vdd} 1n 150p 150p 6.1n 12.5n)
rsrc rs ri sky130_fd_pr__res_generic_l1 w=0.5 l=2
xrb ri r vref 0 refbuf
* selgen's inputs: three gates and est. wire
xr1 r 0 0 vdd vdd r1 sky130_fd_sc_hd__buf_2
xr2 r 0 0 vdd vdd r2 sky130_fd_sc_hd__buf_2
xr3 r 0 0 vdd vdd r3 sky130_fd_sc_hd__buf_2
xcr r 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 $ est. wire, 5 fF

.options method=trap
.control
set num_threads=1
tran 1p 26n 0 2p
let half = 0.5*v(vdd)[0]
let lo = 0.2*v(vdd)[0]
let hi = 0.8*v(vdd)[0]
* 640 MHz path: edges of cycles 5..12, window 8 cycles from 6.45 ns
let t0 = 6.45e-9
let t1 = t0 + 8*1562.5e-12
meas tran tr_tap trig v(s) val=$&half rise=1 td=$&t0 targ v(t) val=$&half rise=1 td=$&t0
meas tran tf_tap trig v(s) val=$&half fall=1 td=$&t0 targ v(t) val=$&half fall=1 td=$&t0
meas tran tr_ph trig v(t) val=$&half rise=1 td=$&t0 targ v(pf) val=$&half rise=1 td=$&t0
meas tran tf_ph trig v(t) val=$&half fall=1 td=$&t0 targ v(pf) val=$&half fall=1 td=$&t0
meas tran tr_edge trig v(pf) val=$&lo rise=1 td=$&t0 targ v(pf) val=$&hi rise=1 td=$&t0
meas tran tf_edge trig v(pf) val=$&hi fall=1 td=$&t0 targ v(pf) val=$&lo fall=1 td=$&t0
meas tran tr_t trig v(t) val=$&lo rise=1 td=$&t0 targ v(t) val=$&hi rise=1 td=$&t0
meas tran tf_t trig v(t) val=$&hi fall=1 td=$&t0 targ v(t) val=$&lo fall=1 td=$&t0
meas tran i_ph avg i(vph) from=$&t0 to=$&t1
meas tran i_tap avg i(vtap) from=$&t0 to=$&t1
meas tran i_smp avg i(vsmp) from=$&t0 to=$&t1
* 80 MHz reference: second cycle, 13.5..26 ns
meas tran tr_ref trig v(ri) val=$&half rise=2 targ v(r) val=$&half rise=2
meas tran tf_ref trig v(ri) val=$&half fall=2 targ v(r) val=$&half fall=2
meas tran tr_r trig v(r) val=$&lo rise=2 targ v(r) val=$&hi rise=2
meas tran i_ref avg i(vref) from=13.5e-9 to=26e-9
let v0 = v(vdd)[0]
let tapbuf_ps = tr_tap*1e12
let tapbuf_fall_ps = tf_tap*1e12
let phbuf_ps = tr_ph*1e12
let phbuf_fall_ps = tf_ph*1e12
let ph_edge_ps = tr_edge*1e12
let ph_fall_edge_ps = tf_edge*1e12
let tap_edge_ps = tr_t*1e12
let tap_fall_edge_ps = tf_t*1e12
let phbuf_mw = -i_ph*v0*1e3
let tapbuf_mw = -i_tap*v0*1e3
let sampler4_mw = -i_smp*v0*1e3
let refbuf_ps = tr_ref*1e12
let refbuf_fall_ps = tf_ref*1e12
let ref_edge_ps = tr_r*1e12
let refbuf_mw = -i_ref*v0*1e3
echo "tapbuf_ps = $&tapbuf_ps"
echo "tapbuf_fall_ps = $&tapbuf_fall_ps"
echo "tap_edge_ps = $&tap_edge_ps"
echo "tap_fall_edge_ps = $&tap_fall_edge_ps"
echo "phbuf_ps = $&phbuf_ps"
echo "phbuf_fall_ps = $&phbuf_fall_ps"
echo "ph_edge_ps = $&ph_edge_ps"
echo "ph_fall_edge_ps = $&ph_fall_edge_ps"
echo "phbuf_mw = $&phbuf_mw"
echo "tapbuf_mw = $&tapbuf_mw"
echo "sampler4_mw = $&sampler4_mw"
echo "refbuf_ps = $&refbuf_ps"
echo "refbuf_fall_ps = $&refbuf_fall_ps"
echo "ref_edge_ps = $&ref_edge_ps"
echo "refbuf_mw = $&refbuf_mw"
* wall time, not CPU: ngspice 45 as built here times its runs by the clock
rusage totalcputime
.endc
.end
