* Behavioural delay stage for loop bring-up (bench part, not IP)
* Delay = tau0 + band*dband + fine*tf, from an RC whose resistance follows the code.
.subckt dstage in inb refp refn sel selb out outb c0 c1 c2 c3 cb0 cb1 cb2 cb3
+ fnb0 fnb1 fnb2 fnb3 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ftb0 ftb1 ftb2 ftb3 ftb4 ftb5 ftb6 vdd vss
+ params: tau0=105p dband=13p tf=0.25p
bband band vss v = (v(c0)+2*v(c1)+4*v(c2)+8*v(c3))/v(vdd,vss)
bfine fine vss v = (8*(15*v(vdd,vss)-v(fnb0)-2*v(fnb1)-4*v(fnb2)-8*v(fnb3))+v(ft0)+v(ft1)+v(ft2)+v(ft3)+v(ft4)+v(ft5)+v(ft6))/v(vdd,vss)
bdelay delay vss v = 1e12*(tau0 + dband*v(band) + tf*v(fine))
bm m vss v = v(sel,vss) > 0.5*v(vdd,vss) ? v(refp,vss) : v(in,vss)
bmb mb vss v = v(sel,vss) > 0.5*v(vdd,vss) ? v(refn,vss) : v(inb,vss)
* integrators, 10 fF: R = delay/(C ln2)
bi n vss i = -((v(m,vss) > 0.5*v(vdd,vss) ? v(vdd,vss) : 0) - v(n,vss)) / (1e-12*v(delay)/(10f*0.6931))
bib nb vss i = -((v(mb,vss) > 0.5*v(vdd,vss) ? v(vdd,vss) : 0) - v(nb,vss)) / (1e-12*v(delay)/(10f*0.6931))
cn n vss 10f
cnb nb vss 10f
bo out vss v = 0.5*v(vdd,vss)*(1 + tanh(40*(v(n,vss) - 0.5*v(vdd,vss))))
bob outb vss v = 0.5*v(vdd,vss)*(1 + tanh(40*(v(nb,vss) - 0.5*v(vdd,vss))))
.ends dstage
