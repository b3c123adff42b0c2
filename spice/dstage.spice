* lanephase delay stage: latch-type Schmitt-trigger hysteresis delay cells, cross pair, fine bank
* 148 transistors
* A keeper holds y against the input inverter, so the keepers enabled move the switching point
* and set the band. The signal path is two plain inverters with lvt nfets; a series stack cost
* the fastest band about 1.4x. The keepers' gates hang on a keeper driver (two small inverters
* from the output), not on the output itself: their 17 um of gate and their junctions cost the
* fastest band 34 ps a stage at ss when they loaded the ring node.
* The p keeper stacks are 1 : 2.83 : 5.65 : 11.3 in width, not binary, so the bands step
* unevenly. The n stacks do not follow them: k1 to k3 are about a fifth of their p in W/L, k0's
* keeper nfet is long (L 0.8, about a seventh), and k2 and k3's keeper nfets are trimmed below
* their gate nfets for the side skew at band 15.
* Binary DCVs are NOR gates whose enable pfet sits at the supply and whose long input pfet
* sits beside the unit output; a unit turned off has its enable node held low by the enable
* nfet, so the input pfet's channel stays off. Floating there, the node crept down for hundreds
* of ns after every start and the ring's period with it (2.6 ps at tt, band 10). With the input
* nfet beside the output instead, the held output kept the nfet's channel formed and 64 LSB
* moved the stage -0.3 ps. The NAND form steps as far for two thirds of the fixed load.
* The ring is one loop of eight non-inverting stages carrying a rising and a falling edge, held
* half a loop apart only by the cross pairs. The n keepers set the falling edge and the p
* keepers the rising one, and their balance moves with temperature: near the slow end the
* falling side runs ahead when hot and behind when cold (free-ring skew at band 15 with this
* sizing: +120 ps at ff, 0 at tt, -313 at ss; study rings of the line at F 0).
.subckt dstage in inb refp refn sel selb out outb c0 c1 c2 c3 cb0 cb1 cb2 cb3 fnb0 fnb1 fnb2 fnb3 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ftb0 ftb1 ftb2 ftb3 ftb4 ftb5 ftb6 vdd vss
* side a: mux
xma_tg_in_n in selb ma vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ feedback pass; lvt n
xma_tg_in_p in sel ma vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xma_tg_ref_n refp sel ma vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ reference pass
xma_tg_ref_p refp selb ma vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* side a: input and output inverters
xma_inp ya ma vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ input inverter
xma_inn ya ma vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ lvt n; p/n 2.3, equal edges; 7.5 um: the wider input inverter runs the fastest band 3 ps faster at ss
xma_outp out ya vdd vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58 $ output inverter: p/n 3.1 matches rising and falling edges; 16.5 um drives the next stage's mux and taps, 5 ps faster at ss than 13 um
xma_outn out ya vss vss sky130_fd_pr__nfet_01v8_lvt w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18 $ lvt n
* side a: keeper driver, a minimum gate on the ring node
xma_d1p kxa out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xma_d1n kxa out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_d2p kda kxa vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 20 fF of keeper gates; its lag sets how soon a new state is held
xma_d2n kda kxa vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* side a: hysteresis segments, gated keepers from the driver onto y. Widths 1.18 (p) and 1.06 (n)
* times the revision-2 keepers: the driver's delay weakens their hold, and at ff band 15 the n
* keepers are near the latch point (0.9 of these n widths gave 223 ps a stage, 1.0 gave 286)
xma_k0_p kpa0 kda vdd vdd sky130_fd_pr__pfet_01v8 w=0.7644 l=0.15 ad=0.2217 as=0.2217 pd=2.109 ps=2.109 $ keeper k0, width 1
xma_k0_pg ya cb0 kpa0 vdd sky130_fd_pr__pfet_01v8 w=0.7644 l=0.15 ad=0.2217 as=0.2217 pd=2.109 ps=2.109 $ cb gate beside y: one junction on y
xma_k0_n kna0 kda vss vss sky130_fd_pr__nfet_01v8 w=0.5586 l=0.8 ad=0.162 as=0.162 pd=1.697 ps=1.697 $ long: a seventh of the p in W/L
xma_k0_ng ya c0 kna0 vss sky130_fd_pr__nfet_01v8 w=0.5586 l=0.15 ad=0.162 as=0.162 pd=1.697 ps=1.697 $ c gate beside y
xma_k1_p kpa1 kda vdd vdd sky130_fd_pr__pfet_01v8 w=2.1603 l=0.15 ad=0.6265 as=0.6265 pd=4.901 ps=4.901 $ k1, width 2.83
xma_k1_pg ya cb1 kpa1 vdd sky130_fd_pr__pfet_01v8 w=2.1603 l=0.15 ad=0.6265 as=0.6265 pd=4.901 ps=4.901
xma_k1_n kna1 kda vss vss sky130_fd_pr__nfet_01v8 w=0.5586 l=0.19 ad=0.162 as=0.162 pd=1.697 ps=1.697
xma_k1_ng ya c1 kna1 vss sky130_fd_pr__nfet_01v8 w=0.5586 l=0.15 ad=0.162 as=0.162 pd=1.697 ps=1.697
xma_k2_p kpa2 kda vdd vdd sky130_fd_pr__pfet_01v8 w=4.3218 l=0.15 ad=1.253 as=1.253 pd=9.224 ps=9.224 $ k2, width 5.65
xma_k2_pg ya cb2 kpa2 vdd sky130_fd_pr__pfet_01v8 w=4.3218 l=0.15 ad=1.253 as=1.253 pd=9.224 ps=9.224
xma_k2_n kna2 kda vss vss sky130_fd_pr__nfet_01v8 w=0.9044 l=0.15 ad=0.2623 as=0.2623 pd=2.389 ps=2.389 $ k2 and k3 keeper nfets 0.93 and 0.87 of their gate nfets: in revision 2 this took band 15's skew +69 -> +39 ps at tt, +146 -> +115 at ff, -124 -> -145 at ss
xma_k2_ng ya c2 kna2 vss sky130_fd_pr__nfet_01v8 w=0.9704 l=0.15 ad=0.2814 as=0.2814 pd=2.521 ps=2.521
xma_k3_p kpa3 kda vdd vdd sky130_fd_pr__pfet_01v8 w=8.6436 l=0.15 ad=2.507 as=2.507 pd=17.87 ps=17.87 $ k3, width 11.3
xma_k3_pg ya cb3 kpa3 vdd sky130_fd_pr__pfet_01v8 w=8.6436 l=0.15 ad=2.507 as=2.507 pd=17.87 ps=17.87
xma_k3_n kna3 kda vss vss sky130_fd_pr__nfet_01v8 w=1.7024 l=0.15 ad=0.4937 as=0.4937 pd=3.985 ps=3.985
xma_k3_ng ya c3 kna3 vss sky130_fd_pr__nfet_01v8 w=1.9546 l=0.15 ad=0.5668 as=0.5668 pd=4.489 ps=4.489
* side a: binary DCVs, the NOR form (active-low enables fnb)
xma_dn0_pe pna0 fnb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.69 l=0.15 ad=0.2001 as=0.2001 pd=1.96 ps=1.96 $ enable pfet at the supply
xma_dn0_pi da0 out pna0 vdd sky130_fd_pr__pfet_01v8 w=0.69 l=0.5 ad=0.2001 as=0.2001 pd=1.96 ps=1.96 $ input pfet beside the unit output, L=0.5, the switching device; 0.69 um, not an eighth of 6.72: the unit's fixed nfets add their own share
xma_dn0_ni da0 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fixed load only
xma_dn0_ne pna0 fnb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the enable node low when off: the input pfet's channel stays off instead of floating
xma_dn1_pe pna1 fnb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xma_dn1_pi da1 out pna1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 16 LSB
xma_dn1_ni da1 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dn1_ne pna1 fnb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dn2_pe pna2 fnb2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xma_dn2_pi da2 out pna2 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 32 LSB
xma_dn2_ni da2 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dn2_ne pna2 fnb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dn3_pe pna3 fnb3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
xma_dn3_pi da3 out pna3 vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.5 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ 64 LSB
xma_dn3_ni da3 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_dn3_ne pna3 fnb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
xmb_tg_in_p inb sel mb vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb_tg_ref_n refn sel mb vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmb_tg_ref_p refn selb mb vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* side b: input and output inverters
xmb_inp yb mb vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmb_inn yb mb vss vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmb_outp outb yb vdd vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 ad=4.785 as=4.785 pd=33.58 ps=33.58
xmb_outn outb yb vss vss sky130_fd_pr__nfet_01v8_lvt w=5.3 l=0.15 ad=1.537 as=1.537 pd=11.18 ps=11.18
* side b: keeper driver
xmb_d1p kxb outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb_d1n kxb outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_d2p kdb kxb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb_d2n kdb kxb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* side b: hysteresis segments, gated keepers from the driver onto y
xmb_k0_p kpb0 kdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.7644 l=0.15 ad=0.2217 as=0.2217 pd=2.109 ps=2.109
xmb_k0_pg yb cb0 kpb0 vdd sky130_fd_pr__pfet_01v8 w=0.7644 l=0.15 ad=0.2217 as=0.2217 pd=2.109 ps=2.109
xmb_k0_n knb0 kdb vss vss sky130_fd_pr__nfet_01v8 w=0.5586 l=0.8 ad=0.162 as=0.162 pd=1.697 ps=1.697
xmb_k0_ng yb c0 knb0 vss sky130_fd_pr__nfet_01v8 w=0.5586 l=0.15 ad=0.162 as=0.162 pd=1.697 ps=1.697
xmb_k1_p kpb1 kdb vdd vdd sky130_fd_pr__pfet_01v8 w=2.1603 l=0.15 ad=0.6265 as=0.6265 pd=4.901 ps=4.901
xmb_k1_pg yb cb1 kpb1 vdd sky130_fd_pr__pfet_01v8 w=2.1603 l=0.15 ad=0.6265 as=0.6265 pd=4.901 ps=4.901
xmb_k1_n knb1 kdb vss vss sky130_fd_pr__nfet_01v8 w=0.5586 l=0.19 ad=0.162 as=0.162 pd=1.697 ps=1.697
xmb_k1_ng yb c1 knb1 vss sky130_fd_pr__nfet_01v8 w=0.5586 l=0.15 ad=0.162 as=0.162 pd=1.697 ps=1.697
xmb_k2_p kpb2 kdb vdd vdd sky130_fd_pr__pfet_01v8 w=4.3218 l=0.15 ad=1.253 as=1.253 pd=9.224 ps=9.224
xmb_k2_pg yb cb2 kpb2 vdd sky130_fd_pr__pfet_01v8 w=4.3218 l=0.15 ad=1.253 as=1.253 pd=9.224 ps=9.224
xmb_k2_n knb2 kdb vss vss sky130_fd_pr__nfet_01v8 w=0.9044 l=0.15 ad=0.2623 as=0.2623 pd=2.389 ps=2.389
xmb_k2_ng yb c2 knb2 vss sky130_fd_pr__nfet_01v8 w=0.9704 l=0.15 ad=0.2814 as=0.2814 pd=2.521 ps=2.521
xmb_k3_p kpb3 kdb vdd vdd sky130_fd_pr__pfet_01v8 w=8.6436 l=0.15 ad=2.507 as=2.507 pd=17.87 ps=17.87
xmb_k3_pg yb cb3 kpb3 vdd sky130_fd_pr__pfet_01v8 w=8.6436 l=0.15 ad=2.507 as=2.507 pd=17.87 ps=17.87
xmb_k3_n knb3 kdb vss vss sky130_fd_pr__nfet_01v8 w=1.7024 l=0.15 ad=0.4937 as=0.4937 pd=3.985 ps=3.985
xmb_k3_ng yb c3 knb3 vss sky130_fd_pr__nfet_01v8 w=1.9546 l=0.15 ad=0.5668 as=0.5668 pd=4.489 ps=4.489
* side b: binary DCVs
xmb_dn0_pe pnb0 fnb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.69 l=0.15 ad=0.2001 as=0.2001 pd=1.96 ps=1.96
xmb_dn0_pi db0 outb pnb0 vdd sky130_fd_pr__pfet_01v8 w=0.69 l=0.5 ad=0.2001 as=0.2001 pd=1.96 ps=1.96
xmb_dn0_ni db0 outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dn0_ne pnb0 fnb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dn1_pe pnb1 fnb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmb_dn1_pi db1 outb pnb1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmb_dn1_ni db1 outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dn1_ne pnb1 fnb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dn2_pe pnb2 fnb2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xmb_dn2_pi db2 outb pnb2 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xmb_dn2_ni db2 outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dn2_ne pnb2 fnb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dn3_pe pnb3 fnb3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
xmb_dn3_pi db3 outb pnb3 vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.5 ad=1.949 as=1.949 pd=14.02 ps=14.02
xmb_dn3_ni db3 outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb_dn3_ne pnb3 fnb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
* cross pair: holds the sides complementary. At 1.2/0.6 the rails ran 120 ps apart and band 15
* fell to all nodes high at ff; at 1.8/0.9 band 15 at ss fell to all nodes low with the keeper
* driver. 3.0/1.5 costs 1.5 ps at ss band 0 and cuts the band-15 skew by a third
xxa_p outb out vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xxa_n outb out vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xxb_p out outb vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xxb_n out outb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends dstage
