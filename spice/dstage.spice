* lanephase delay stage: latch-type Schmitt-trigger hysteresis delay cells, cross pair, fine bank
* 140 transistors
* A keeper from the output holds y, so the input inverter must overpower it: the keepers
* enabled move the switching point and set the band. The signal path is two plain inverters
* with lvt nfets; a series stack cost the fastest band about 1.4x.
* Keeper weights are binary in strength. The n keepers are about a quarter of the p width (the
* nfet is about three times stronger), so both edges slow alike and neither side latches first.
* Binary DCVs are the NAND form: a NOR DCV of the same devices moved the stage -0.3 ps for
* 64 LSB (its held output keeps the channel) against +6 ps for the NAND form, and added 12 ps.
* The ring is one loop of eight non-inverting stages carrying a rising and a falling edge, held
* half a loop apart only by the cross pairs; a stage whose falling edge is faster lets the two
* sides drift apart (118 ps in the free ring at tt band 7 with the first output inverter), and each
* injection, which lines the sides up again, then leaves a long cycle behind it. Free-ring
* skew between the sides, this sizing: -9..+39 ps at tt, +12..-145 at ss, -6..+115 at ff from
* band 0 to band 15 (study rings of the line at F 214).
.subckt dstage in inb refp refn sel selb out outb c0 c1 c2 c3 cb0 cb1 cb2 cb3 fn0 fn1 fn2 fn3 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ftb0 ftb1 ftb2 ftb3 ftb4 ftb5 ftb6 vdd vss
* side a: mux
xma_tg_in_n in selb ma vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ feedback pass; lvt n
xma_tg_in_p in sel ma vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xma_tg_ref_n refp sel ma vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ reference pass
xma_tg_ref_p refp selb ma vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* side a: input and output inverters
xma_inp ya ma vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ input inverter
xma_inn ya ma vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ lvt n; p/n 2.3, equal edges
xma_outp out ya vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ output inverter: p/n 3.1 matches rising and falling edges (at p 10 the falling side ran 118 ps ahead in the free ring, tt band 7)
xma_outn out ya vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ lvt n
* side a: hysteresis segments, gated keepers from out onto y; widths 1.25 times the first
* sizing, so the slowest band reaches 640 MHz at ff (the first sizing stopped at 663 MHz)
xma_k0_p kpa0 out vdd vdd sky130_fd_pr__pfet_01v8 w=0.650 l=0.15 ad=0.1885 as=0.1885 pd=1.880 ps=1.880 $ keeper, weight 1
xma_k0_pg ya cb0 kpa0 vdd sky130_fd_pr__pfet_01v8 w=0.650 l=0.15 ad=0.1885 as=0.1885 pd=1.880 ps=1.880 $ cb gate beside y: one junction on y
xma_k0_n kna0 out vss vss sky130_fd_pr__nfet_01v8 w=0.525 l=0.8 ad=0.1522 as=0.1522 pd=1.630 ps=1.630 $ long: a quarter of the p
xma_k0_ng ya c0 kna0 vss sky130_fd_pr__nfet_01v8 w=0.525 l=0.15 ad=0.1522 as=0.1522 pd=1.630 ps=1.630 $ c gate beside y
xma_k1_p kpa1 out vdd vdd sky130_fd_pr__pfet_01v8 w=1.837 l=0.15 ad=0.5327 as=0.5327 pd=4.254 ps=4.254 $ weight 2
xma_k1_pg ya cb1 kpa1 vdd sky130_fd_pr__pfet_01v8 w=1.837 l=0.15 ad=0.5327 as=0.5327 pd=4.254 ps=4.254
xma_k1_n kna1 out vss vss sky130_fd_pr__nfet_01v8 w=0.525 l=0.19 ad=0.1522 as=0.1522 pd=1.630 ps=1.630
xma_k1_ng ya c1 kna1 vss sky130_fd_pr__nfet_01v8 w=0.525 l=0.15 ad=0.1522 as=0.1522 pd=1.630 ps=1.630
xma_k2_p kpa2 out vdd vdd sky130_fd_pr__pfet_01v8 w=3.675 l=0.15 ad=1.0657 as=1.0657 pd=7.930 ps=7.930 $ weight 4
xma_k2_pg ya cb2 kpa2 vdd sky130_fd_pr__pfet_01v8 w=3.675 l=0.15 ad=1.0657 as=1.0657 pd=7.930 ps=7.930
xma_k2_n kna2 out vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28 $ n keepers of weights 4 and 8 trimmed from 0.912 and 1.837: band 15's skew +69 -> +39 ps at tt, +146 -> +115 at ff, -124 -> -145 at ss
xma_k2_ng ya c2 kna2 vss sky130_fd_pr__nfet_01v8 w=0.912 l=0.15 ad=0.2645 as=0.2645 pd=2.404 ps=2.404
xma_k3_p kpa3 out vdd vdd sky130_fd_pr__pfet_01v8 w=7.350 l=0.15 ad=2.1315 as=2.1315 pd=15.280 ps=15.280 $ weight 8
xma_k3_pg ya cb3 kpa3 vdd sky130_fd_pr__pfet_01v8 w=7.350 l=0.15 ad=2.1315 as=2.1315 pd=15.280 ps=15.280
xma_k3_n kna3 out vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xma_k3_ng ya c3 kna3 vss sky130_fd_pr__nfet_01v8 w=1.837 l=0.15 ad=0.5327 as=0.5327 pd=4.254 ps=4.254
* side a: binary DCVs
xma_dn0_pi da0 out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 LSB: fixed load only
xma_dn0_pe da0 fn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the unit high when off
xma_dn0_ni da0 out dxa0 vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.5 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ L=0.5: channel floats when off
xma_dn0_ne dxa0 fn0 vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ grounds the channel when on
xma_dn1_pi da1 out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dn1_pe da1 fn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dn1_ni da1 out dxa1 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 16 LSB
xma_dn1_ne dxa1 fn1 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xma_dn2_pi da2 out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dn2_pe da2 fn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dn2_ni da2 out dxa2 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 32 LSB
xma_dn2_ne dxa2 fn2 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xma_dn3_pi da3 out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dn3_pe da3 fn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dn3_ni da3 out dxa3 vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ 64 LSB
xma_dn3_ne dxa3 fn3 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
* side a: tri-state DCVs
xma_dt0_pe tpa0 ftb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 LSB units, 0.07 ps each at tt
xma_dt0_pi ta0 out tpa0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pfet input beside the unit output: with the nfet there the unit was 0.15 ps, twice an 8 LSB unit's share
xma_dt0_ni tna0 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dt0_ne ta0 ft0 tna0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dt1_pe tpa1 ftb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dt1_pi ta1 out tpa1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dt1_ni tna1 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dt1_ne ta1 ft1 tna1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dt2_pe tpa2 ftb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dt2_pi ta2 out tpa2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dt2_ni tna2 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dt2_ne ta2 ft2 tna2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dt3_pe tpa3 ftb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dt3_pi ta3 out tpa3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dt3_ni tna3 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dt3_ne ta3 ft3 tna3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dt4_pe tpa4 ftb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dt4_pi ta4 out tpa4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dt4_ni tna4 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dt4_ne ta4 ft4 tna4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dt5_pe tpa5 ftb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dt5_pi ta5 out tpa5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dt5_ni tna5 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dt5_ne ta5 ft5 tna5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dt6_pe tpa6 ftb6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dt6_pi ta6 out tpa6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dt6_ni tna6 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dt6_ne ta6 ft6 tna6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcma ma vss sky130_fd_pr__cap_mim_m3_1 w=0.5 l=0.5 $ est. wire
xcoa out vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ est. wire
* side b: mux
xmb_tg_in_n inb selb mb vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ side b as side a
xmb_tg_in_p inb sel mb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb_tg_ref_n refn sel mb vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmb_tg_ref_p refn selb mb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* side b: input and output inverters
xmb_inp yb mb vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmb_inn yb mb vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmb_outp outb yb vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xmb_outn outb yb vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
* side b: hysteresis segments, gated keepers from out onto y
xmb_k0_p kpb0 outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.650 l=0.15 ad=0.1885 as=0.1885 pd=1.880 ps=1.880
xmb_k0_pg yb cb0 kpb0 vdd sky130_fd_pr__pfet_01v8 w=0.650 l=0.15 ad=0.1885 as=0.1885 pd=1.880 ps=1.880
xmb_k0_n knb0 outb vss vss sky130_fd_pr__nfet_01v8 w=0.525 l=0.8 ad=0.1522 as=0.1522 pd=1.630 ps=1.630
xmb_k0_ng yb c0 knb0 vss sky130_fd_pr__nfet_01v8 w=0.525 l=0.15 ad=0.1522 as=0.1522 pd=1.630 ps=1.630
xmb_k1_p kpb1 outb vdd vdd sky130_fd_pr__pfet_01v8 w=1.837 l=0.15 ad=0.5327 as=0.5327 pd=4.254 ps=4.254
xmb_k1_pg yb cb1 kpb1 vdd sky130_fd_pr__pfet_01v8 w=1.837 l=0.15 ad=0.5327 as=0.5327 pd=4.254 ps=4.254
xmb_k1_n knb1 outb vss vss sky130_fd_pr__nfet_01v8 w=0.525 l=0.19 ad=0.1522 as=0.1522 pd=1.630 ps=1.630
xmb_k1_ng yb c1 knb1 vss sky130_fd_pr__nfet_01v8 w=0.525 l=0.15 ad=0.1522 as=0.1522 pd=1.630 ps=1.630
xmb_k2_p kpb2 outb vdd vdd sky130_fd_pr__pfet_01v8 w=3.675 l=0.15 ad=1.0657 as=1.0657 pd=7.930 ps=7.930
xmb_k2_pg yb cb2 kpb2 vdd sky130_fd_pr__pfet_01v8 w=3.675 l=0.15 ad=1.0657 as=1.0657 pd=7.930 ps=7.930
xmb_k2_n knb2 outb vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
xmb_k2_ng yb c2 knb2 vss sky130_fd_pr__nfet_01v8 w=0.912 l=0.15 ad=0.2645 as=0.2645 pd=2.404 ps=2.404
xmb_k3_p kpb3 outb vdd vdd sky130_fd_pr__pfet_01v8 w=7.350 l=0.15 ad=2.1315 as=2.1315 pd=15.280 ps=15.280
xmb_k3_pg yb cb3 kpb3 vdd sky130_fd_pr__pfet_01v8 w=7.350 l=0.15 ad=2.1315 as=2.1315 pd=15.280 ps=15.280
xmb_k3_n knb3 outb vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmb_k3_ng yb c3 knb3 vss sky130_fd_pr__nfet_01v8 w=1.837 l=0.15 ad=0.5327 as=0.5327 pd=4.254 ps=4.254
* side b: binary DCVs
xmb_dn0_pi db0 outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dn0_pe db0 fn0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dn0_ni db0 outb dxb0 vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.5 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xmb_dn0_ne dxb0 fn0 vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xmb_dn1_pi db1 outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dn1_pe db1 fn1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dn1_ni db1 outb dxb1 vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmb_dn1_ne dxb1 fn1 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmb_dn2_pi db2 outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dn2_pe db2 fn2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dn2_ni db2 outb dxb2 vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmb_dn2_ne dxb2 fn2 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmb_dn3_pi db3 outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dn3_pe db3 fn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dn3_ni db3 outb dxb3 vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmb_dn3_ne dxb3 fn3 vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
* side b: tri-state DCVs
xmb_dt0_pe tpb0 ftb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dt0_pi tb0 outb tpb0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dt0_ni tnb0 outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dt0_ne tb0 ft0 tnb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dt1_pe tpb1 ftb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dt1_pi tb1 outb tpb1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dt1_ni tnb1 outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dt1_ne tb1 ft1 tnb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dt2_pe tpb2 ftb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dt2_pi tb2 outb tpb2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dt2_ni tnb2 outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dt2_ne tb2 ft2 tnb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dt3_pe tpb3 ftb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dt3_pi tb3 outb tpb3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dt3_ni tnb3 outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dt3_ne tb3 ft3 tnb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dt4_pe tpb4 ftb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dt4_pi tb4 outb tpb4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dt4_ni tnb4 outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dt4_ne tb4 ft4 tnb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dt5_pe tpb5 ftb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dt5_pi tb5 outb tpb5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dt5_ni tnb5 outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dt5_ne tb5 ft5 tnb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dt6_pe tpb6 ftb6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dt6_pi tb6 outb tpb6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dt6_ni tnb6 outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dt6_ne tb6 ft6 tnb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmb mb vss sky130_fd_pr__cap_mim_m3_1 w=0.5 l=0.5
xcob outb vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xxa_p outb out vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ cross pair: holds the sides complementary; at 1.2/0.6 the rails
* ran 120 ps apart and band 15 fell to all nodes high at ff; 2.4/1.2 costs about 2 % of speed
xxa_n outb out vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xxb_p out outb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xxb_n out outb vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends dstage
