mmd bench: every N of the MASH range and its cross-group steps, at 3.12 GHz and then 3.28 GHz in one run
* Modulus order 25 23 24 27 28 27 24 23 26 25 23 24 27 28 27 24 23 26; the word after FB edge k sets FB cycle k+1.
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

* modulus words, each switched 2.25 CKV periods after the edge that launches the FB edge ahead
* of its cycle: FB edges launch on CKV edges 24 49 72 96 123 151 178 202 225 251 276 299 323 350
* 378 405 429 452 478. The cells read the word in the last CKV periods of the cycle before, as
* they read the logic's register. The sources are inverted at the kit inverters.
vp0 p0s 0 pwl(0 0 {51.25*t1} 0 {51.25*t1+30p} {vdd} {74.25*t1} {vdd} {74.25*t1+30p} 0 {98.25*t1} 0 {98.25*t1+30p} {vdd} {125.25*t1} {vdd} {125.25*t1+30p} 0 {153.25*t1} 0 {153.25*t1+30p} {vdd} {180.25*t1} {vdd} {180.25*t1+30p} 0 {204.25*t1} 0 {204.25*t1+30p} {vdd} {227.25*t1} {vdd} {227.25*t1+30p} 0 {ts+27.25*t2} 0 {ts+27.25*t2+30p} {vdd} {ts+50.25*t2} {vdd} {ts+50.25*t2+30p} 0 {ts+74.25*t2} 0 {ts+74.25*t2+30p} {vdd} {ts+101.25*t2} {vdd} {ts+101.25*t2+30p} 0 {ts+129.25*t2} 0 {ts+129.25*t2+30p} {vdd} {ts+156.25*t2} {vdd} {ts+156.25*t2+30p} 0 {ts+180.25*t2} 0 {ts+180.25*t2+30p} {vdd})
vp1 p1s 0 pwl(0 {vdd} {26.25*t1} {vdd} {26.25*t1+30p} 0 {51.25*t1} 0 {51.25*t1+30p} {vdd} {74.25*t1} {vdd} {74.25*t1+30p} 0 {98.25*t1} 0 {98.25*t1+30p} {vdd} {125.25*t1} {vdd} {125.25*t1+30p} 0 {153.25*t1} 0 {153.25*t1+30p} {vdd} {180.25*t1} {vdd} {180.25*t1+30p} 0 {227.25*t1} 0 {227.25*t1+30p} {vdd} {ts+2.25*t2} {vdd} {ts+2.25*t2+30p} 0 {ts+27.25*t2} 0 {ts+27.25*t2+30p} {vdd} {ts+50.25*t2} {vdd} {ts+50.25*t2+30p} 0 {ts+74.25*t2} 0 {ts+74.25*t2+30p} {vdd} {ts+101.25*t2} {vdd} {ts+101.25*t2+30p} 0 {ts+129.25*t2} 0 {ts+129.25*t2+30p} {vdd} {ts+156.25*t2} {vdd} {ts+156.25*t2+30p} 0)
vp2 p2s 0 pwl(0 {vdd} {26.25*t1} {vdd} {26.25*t1+30p} 0 {51.25*t1} 0 {51.25*t1+30p} {vdd} {98.25*t1} {vdd} {98.25*t1+30p} 0 {125.25*t1} 0 {125.25*t1+30p} {vdd} {180.25*t1} {vdd} {180.25*t1+30p} 0 {204.25*t1} 0 {204.25*t1+30p} {vdd} {ts+2.25*t2} {vdd} {ts+2.25*t2+30p} 0 {ts+27.25*t2} 0 {ts+27.25*t2+30p} {vdd} {ts+74.25*t2} {vdd} {ts+74.25*t2+30p} 0 {ts+101.25*t2} 0 {ts+101.25*t2+30p} {vdd} {ts+156.25*t2} {vdd} {ts+156.25*t2+30p} 0 {ts+180.25*t2} 0 {ts+180.25*t2+30p} {vdd})
vp3 p3s 0 pwl(0 0 {26.25*t1} 0 {26.25*t1+30p} {vdd} {51.25*t1} {vdd} {51.25*t1+30p} 0 {180.25*t1} 0 {180.25*t1+30p} {vdd} {204.25*t1} {vdd} {204.25*t1+30p} 0 {ts+2.25*t2} 0 {ts+2.25*t2+30p} {vdd} {ts+27.25*t2} {vdd} {ts+27.25*t2+30p} 0 {ts+156.25*t2} 0 {ts+156.25*t2+30p} {vdd} {ts+180.25*t2} {vdd} {ts+180.25*t2+30p} 0)
vg0 g0s 0 pwl(0 0 {26.25*t1} 0 {26.25*t1+30p} {vdd} {51.25*t1} {vdd} {51.25*t1+30p} 0 {180.25*t1} 0 {180.25*t1+30p} {vdd} {204.25*t1} {vdd} {204.25*t1+30p} 0 {ts+2.25*t2} 0 {ts+2.25*t2+30p} {vdd} {ts+27.25*t2} {vdd} {ts+27.25*t2+30p} 0 {ts+156.25*t2} 0 {ts+156.25*t2+30p} {vdd} {ts+180.25*t2} {vdd} {ts+180.25*t2+30p} 0)
vg1 g1s 0 pwl(0 {vdd} {98.25*t1} {vdd} {98.25*t1+30p} 0 {125.25*t1} 0 {125.25*t1+30p} {vdd} {ts+74.25*t2} {vdd} {ts+74.25*t2+30p} 0 {ts+101.25*t2} 0 {ts+101.25*t2+30p} {vdd})
xd0 p0 p0s vdd 0 sg13g2_inv_1
xd1 p1 p1s vdd 0 sg13g2_inv_1
xd2 p2 p2s vdd 0 sg13g2_inv_1
xd3 p3 p3s vdd 0 sg13g2_inv_1
xd4 g0 g0s vdd 0 sg13g2_inv_1
xd5 g1 g1s vdd 0 sg13g2_inv_1

xdut ckv p0 p1 p2 p3 g0 g1 restart fb vdd 0 mmd

* FB load: BBPD data input and the logic's input bridge, with wire
cfb fb 0 15f

* The pulse edges are breakpoints, which keep the steps short where it matters, so the step
* ceiling can be 50 ps. A sine source of the same edge ran faster but miscounted at slow.
* At ss and -40 C the operating point found no solution without rshunt, since the cells' held
* nodes have almost no leakage there. A 1 Tohm path from every node leaves the edges alone.
.option method=trap klu rshunt=1e12
.control
tran 10p 150.3n 0 50p
wrdata mmd.dat v(ckv) v(fb) v(restart) v(p0) v(p1) v(p2) v(p3) v(xdut.to_rt) v(xdut.fo1) v(xdut.mo2) v(xdut.fo2) v(xdut.mo3) v(xdut.fo3) v(xdut.mo4)
.endc
.end
