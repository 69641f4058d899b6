mmd bench: every N of the MASH range and its cross-group steps at 3.12 and 3.28 GHz
* Modulus order 25 23 24 27 28 27 24 23 26; P loaded on FB rising k sets FB cycle k+1.
.include $ROOT/spice/mmd.sp
.param tck=320.5p

vdd vdd 0 {vdd}

* CKV from a pulse source behind a clock-buffer-sized inverter pair
vck ck0 0 pulse(0 {vdd} 0 15p 15p {tck/2-15p} {tck})
xck1 ck1 ck0 vdd 0 sg13g2_inv_2
xck2 ckv ck1 vdd 0 sg13g2_inv_8

* restart, released at 2.0 ns
vrs rs0 0 pwl(0 0 2.0n 0 2.02n {vdd})
xrs restart rs0 vdd 0 sg13g2_inv_1

* modulus words, loaded by kit latches that open on FB rising
* The sources switch three quarters into an FB cycle, while FB is low, so a first edge one
* cycle early or late still loads cleanly. Latches stand in for flip-flops because they run faster.
vp0 p0s 0 pwl(0 0 {2.0n+(18+18.75)*tck} 0 {2.0n+(18+18.75)*tck+30p} {vdd} {2.0n+(18+42.25)*tck} {vdd} {2.0n+(18+42.25)*tck+30p} 0 {2.0n+(18+66)*tck} 0 {2.0n+(18+66)*tck+30p} {vdd} {2.0n+(18+92.25)*tck} {vdd} {2.0n+(18+92.25)*tck+30p} 0 {2.0n+(18+120)*tck} 0 {2.0n+(18+120)*tck+30p} {vdd} {2.0n+(18+147.25)*tck} {vdd} {2.0n+(18+147.25)*tck+30p} 0 {2.0n+(18+172)*tck} 0 {2.0n+(18+172)*tck+30p} {vdd})
vp1 p1s 0 pwl(0 {vdd} {2.0n+13*tck} {vdd} {2.0n+13*tck+30p} 0 {2.0n+(18+18.75)*tck} 0 {2.0n+(18+18.75)*tck+30p} {vdd} {2.0n+(18+42.25)*tck} {vdd} {2.0n+(18+42.25)*tck+30p} 0 {2.0n+(18+66)*tck} 0 {2.0n+(18+66)*tck+30p} {vdd} {2.0n+(18+92.25)*tck} {vdd} {2.0n+(18+92.25)*tck+30p} 0 {2.0n+(18+120)*tck} 0 {2.0n+(18+120)*tck+30p} {vdd} {2.0n+(18+147.25)*tck} {vdd} {2.0n+(18+147.25)*tck+30p} 0)
vp2 p2s 0 pwl(0 {vdd} {2.0n+13*tck} {vdd} {2.0n+13*tck+30p} 0 {2.0n+(18+18.75)*tck} 0 {2.0n+(18+18.75)*tck+30p} {vdd} {2.0n+(18+66)*tck} {vdd} {2.0n+(18+66)*tck+30p} 0 {2.0n+(18+92.25)*tck} 0 {2.0n+(18+92.25)*tck+30p} {vdd} {2.0n+(18+147.25)*tck} {vdd} {2.0n+(18+147.25)*tck+30p} 0 {2.0n+(18+172)*tck} 0 {2.0n+(18+172)*tck+30p} {vdd})
vp3 p3s 0 pwl(0 0 {2.0n+13*tck} 0 {2.0n+13*tck+30p} {vdd} {2.0n+(18+18.75)*tck} {vdd} {2.0n+(18+18.75)*tck+30p} 0 {2.0n+(18+147.25)*tck} 0 {2.0n+(18+147.25)*tck+30p} {vdd} {2.0n+(18+172)*tck} {vdd} {2.0n+(18+172)*tck+30p} 0)
vg0 g0s 0 pwl(0 0 {2.0n+13*tck} 0 {2.0n+13*tck+30p} {vdd} {2.0n+(18+18.75)*tck} {vdd} {2.0n+(18+18.75)*tck+30p} 0 {2.0n+(18+147.25)*tck} 0 {2.0n+(18+147.25)*tck+30p} {vdd} {2.0n+(18+172)*tck} {vdd} {2.0n+(18+172)*tck+30p} 0)
vg1 g1s 0 pwl(0 {vdd} {2.0n+(18+66)*tck} {vdd} {2.0n+(18+66)*tck+30p} 0 {2.0n+(18+92.25)*tck} 0 {2.0n+(18+92.25)*tck+30p} {vdd})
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

.option method=trap
.control
tran 2p 81.5n 0 6p
wrdata mmd_3p12.dat v(ckv) v(fb) v(restart) v(p0) v(p1) v(p2) v(p3) v(xdut.to_rt) v(xdut.fo1) v(xdut.mo2) v(xdut.fo2) v(xdut.mo3) v(xdut.fo3) v(xdut.mo4)
alterparam tck=304.9p
reset
tran 2p 77.6n 0 6p
wrdata mmd_3p28.dat v(ckv) v(fb) v(restart) v(p0) v(p1) v(p2) v(p3) v(xdut.to_rt) v(xdut.fo1) v(xdut.mo2) v(xdut.fo2) v(xdut.mo3) v(xdut.fo3) v(xdut.mo4)
.endc
.end
