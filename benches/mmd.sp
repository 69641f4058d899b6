mmd bench: every N of the MASH range and its cross-group steps, at 3.12 GHz and then 3.28 GHz in one run
* Modulus order 25 23 24 27 28 27 24 23 26 25 23 24 27 28 27 24 23 26; P loaded on FB rising k sets FB cycle k+1.
.include $ROOT/spice/mmd.sp
.param t1=320.5p t2=304.9p ts={251*t1}

vdd vdd 0 {vdd}

* CKV, 251 periods at 3.12 GHz and then 3.28 GHz, behind a clock-buffer-sized inverter pair
* CKV edge 24 launches the first FB edge and edge 251 the tenth, so the step falls between the two
* halves of the order and no FB cycle mixes the two periods. The two sources are in series.
vck1 ck0 ck00 pulse(0 {vdd} 0 15p 15p {t1/2-15p} {t1} 251)
vck2 ck00 0 pulse(0 {vdd} {ts} 15p 15p {t2/2-15p} {t2})
xck1 ck1 ck0 vdd 0 sg13g2_inv_2
xck2 ckv ck1 vdd 0 sg13g2_inv_8

* restart, released at 2.1 ns, midway between two CKV edges
vrs rs0 0 pwl(0 0 2.1n 0 2.12n {vdd})
xrs restart rs0 vdd 0 sg13g2_inv_1

* modulus words, loaded by kit latches that open on FB rising
* Each source switches three quarters into the FB cycle two ahead of the one it sets, while FB is
* low, so a first edge one cycle early or late still loads cleanly. The sources are inverted at the
* kit inverters. Latches stand in for flip-flops because they run faster.
vp0 p0s 0 pwl(0 0 {42.75*t1} 0 {42.75*t1+30p} {vdd} {66.25*t1} {vdd} {66.25*t1+30p} 0 {90*t1} 0 {90*t1+30p} {vdd} {116.25*t1} {vdd} {116.25*t1+30p} 0 {144*t1} 0 {144*t1+30p} {vdd} {171.25*t1} {vdd} {171.25*t1+30p} 0 {196*t1} 0 {196*t1+30p} {vdd} {219.25*t1} {vdd} {219.25*t1+30p} 0 {ts+18.75*t2} 0 {ts+18.75*t2+30p} {vdd} {ts+42.25*t2} {vdd} {ts+42.25*t2+30p} 0 {ts+66*t2} 0 {ts+66*t2+30p} {vdd} {ts+92.25*t2} {vdd} {ts+92.25*t2+30p} 0 {ts+120*t2} 0 {ts+120*t2+30p} {vdd} {ts+147.25*t2} {vdd} {ts+147.25*t2+30p} 0 {ts+172*t2} 0 {ts+172*t2+30p} {vdd})
vp1 p1s 0 pwl(0 {vdd} {19*t1} {vdd} {19*t1+30p} 0 {42.75*t1} 0 {42.75*t1+30p} {vdd} {66.25*t1} {vdd} {66.25*t1+30p} 0 {90*t1} 0 {90*t1+30p} {vdd} {116.25*t1} {vdd} {116.25*t1+30p} 0 {144*t1} 0 {144*t1+30p} {vdd} {171.25*t1} {vdd} {171.25*t1+30p} 0 {219.25*t1} 0 {219.25*t1+30p} {vdd} {244.5*t1} {vdd} {244.5*t1+30p} 0 {ts+18.75*t2} 0 {ts+18.75*t2+30p} {vdd} {ts+42.25*t2} {vdd} {ts+42.25*t2+30p} 0 {ts+66*t2} 0 {ts+66*t2+30p} {vdd} {ts+92.25*t2} {vdd} {ts+92.25*t2+30p} 0 {ts+120*t2} 0 {ts+120*t2+30p} {vdd} {ts+147.25*t2} {vdd} {ts+147.25*t2+30p} 0)
vp2 p2s 0 pwl(0 {vdd} {19*t1} {vdd} {19*t1+30p} 0 {42.75*t1} 0 {42.75*t1+30p} {vdd} {90*t1} {vdd} {90*t1+30p} 0 {116.25*t1} 0 {116.25*t1+30p} {vdd} {171.25*t1} {vdd} {171.25*t1+30p} 0 {196*t1} 0 {196*t1+30p} {vdd} {244.5*t1} {vdd} {244.5*t1+30p} 0 {ts+18.75*t2} 0 {ts+18.75*t2+30p} {vdd} {ts+66*t2} {vdd} {ts+66*t2+30p} 0 {ts+92.25*t2} 0 {ts+92.25*t2+30p} {vdd} {ts+147.25*t2} {vdd} {ts+147.25*t2+30p} 0 {ts+172*t2} 0 {ts+172*t2+30p} {vdd})
vp3 p3s 0 pwl(0 0 {19*t1} 0 {19*t1+30p} {vdd} {42.75*t1} {vdd} {42.75*t1+30p} 0 {171.25*t1} 0 {171.25*t1+30p} {vdd} {196*t1} {vdd} {196*t1+30p} 0 {244.5*t1} 0 {244.5*t1+30p} {vdd} {ts+18.75*t2} {vdd} {ts+18.75*t2+30p} 0 {ts+147.25*t2} 0 {ts+147.25*t2+30p} {vdd} {ts+172*t2} {vdd} {ts+172*t2+30p} 0)
vg0 g0s 0 pwl(0 0 {19*t1} 0 {19*t1+30p} {vdd} {42.75*t1} {vdd} {42.75*t1+30p} 0 {171.25*t1} 0 {171.25*t1+30p} {vdd} {196*t1} {vdd} {196*t1+30p} 0 {244.5*t1} 0 {244.5*t1+30p} {vdd} {ts+18.75*t2} {vdd} {ts+18.75*t2+30p} 0 {ts+147.25*t2} 0 {ts+147.25*t2+30p} {vdd} {ts+172*t2} {vdd} {ts+172*t2+30p} 0)
vg1 g1s 0 pwl(0 {vdd} {90*t1} {vdd} {90*t1+30p} 0 {116.25*t1} 0 {116.25*t1+30p} {vdd} {ts+66*t2} {vdd} {ts+66*t2+30p} 0 {ts+92.25*t2} 0 {ts+92.25*t2+30p} {vdd})
vinit init0 0 pwl(0 {vdd} 1n {vdd} 1.02n 0 1.3n 0 1.32n {vdd})
xinit init init0 vdd 0 sg13g2_inv_1
xclk load fb init vdd 0 sg13g2_or2_1
xd0 p0d p0s vdd 0 sg13g2_inv_1
xd1 p1d p1s vdd 0 sg13g2_inv_1
xd2 p2d p2s vdd 0 sg13g2_inv_1
xd3 p3d p3s vdd 0 sg13g2_inv_1
xd4 g0d g0s vdd 0 sg13g2_inv_1
xd5 g1d g1s vdd 0 sg13g2_inv_1
xl0 p0 p0d load vdd 0 sg13g2_dlhq_1
xl1 p1 p1d load vdd 0 sg13g2_dlhq_1
xl2 p2 p2d load vdd 0 sg13g2_dlhq_1
xl3 p3 p3d load vdd 0 sg13g2_dlhq_1
xl4 g0 g0d load vdd 0 sg13g2_dlhq_1
xl5 g1 g1d load vdd 0 sg13g2_dlhq_1

xdut ckv p0 p1 p2 p3 g0 g1 restart fb vdd 0 mmd

* FB load: BBPD data input and the logic's input bridge, with wire
cfb fb 0 15f

* The pulse edges are breakpoints, which keep the steps short where it matters, so the step
* ceiling can be 50 ps. A sine source of the same edge ran faster but miscounted at slow.
.option method=trap klu
.control
tran 10p 150.3n 0 50p
wrdata mmd.dat v(ckv) v(fb) v(restart) v(p0) v(p1) v(p2) v(p3) v(xdut.to_rt) v(xdut.fo1) v(xdut.mo2) v(xdut.fo2) v(xdut.mo3) v(xdut.fo3) v(xdut.mo4)
.endc
.end
