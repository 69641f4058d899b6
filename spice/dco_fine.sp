* DCO fine bank: NMOS varactor pairs switched between the rails
.subckt dco_fine p n f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 q0 q1 q2 q3 q4 vdd vss

* integral bank, binary bits f0 to f8
* A set bit drives source and drain high, which keeps the channel from forming, so the
* varactor drops to its low capacitance and the frequency rises.
* The drivers grow with the bits from f5 on (buf_2 to buf_16), so that the large source and
* drain nodes settle about as fast as the small ones. With buf_1 on every bit, the 512 LSB units
* took about 2 ns to 90 % of their swing at slow, and a code that fell across a carry (1110 to
* 1010) raised the frequency for that time by the binary bits that rose, a phase kick of about -10 ps.
xb0 c0 f0 vdd vss sg13g2_buf_1
xv0p c0 p c0 vss sg13_lv_nmos w=0.16u l=0.2u ng=1 ad=0.0544p as=0.0544p pd=1u ps=1u  $ 0.16 um width for one LSB (about 60 kHz), 0.2 um length for about 4 % range at 3.2 GHz
xv0n c0 n c0 vss sg13_lv_nmos w=0.16u l=0.2u ng=1 ad=0.0544p as=0.0544p pd=1u ps=1u
xb1 c1 f1 vdd vss sg13g2_buf_1
xv1p c1 p c1 vss sg13_lv_nmos w=0.32u l=0.2u ng=1 ad=0.1088p as=0.1088p pd=1.32u ps=1.32u  $ 2 LSB
xv1n c1 n c1 vss sg13_lv_nmos w=0.32u l=0.2u ng=1 ad=0.1088p as=0.1088p pd=1.32u ps=1.32u
xb2 c2 f2 vdd vss sg13g2_buf_1
xv2p c2 p c2 vss sg13_lv_nmos w=0.64u l=0.2u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u  $ 4 LSB
xv2n c2 n c2 vss sg13_lv_nmos w=0.64u l=0.2u ng=1 ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
xb3 c3 f3 vdd vss sg13g2_buf_1
xv3p c3 p c3 vss sg13_lv_nmos w=1.28u l=0.2u ng=1 ad=0.4352p as=0.4352p pd=3.24u ps=3.24u  $ 8 LSB
xv3n c3 n c3 vss sg13_lv_nmos w=1.28u l=0.2u ng=1 ad=0.4352p as=0.4352p pd=3.24u ps=3.24u
xb4 c4 f4 vdd vss sg13g2_buf_1
xv4p c4 p c4 vss sg13_lv_nmos w=2.56u l=0.2u ng=2 ad=0.384p as=0.8704p pd=3.16u ps=6.48u  $ 16 LSB
xv4n c4 n c4 vss sg13_lv_nmos w=2.56u l=0.2u ng=2 ad=0.384p as=0.8704p pd=3.16u ps=6.48u
xb5 c5 f5 vdd vss sg13g2_buf_2
xv5p c5 p c5 vss sg13_lv_nmos w=5.12u l=0.2u ng=3 ad=1.092p as=1.092p pd=8.107u ps=8.107u  $ 32 LSB
xv5n c5 n c5 vss sg13_lv_nmos w=5.12u l=0.2u ng=3 ad=1.092p as=1.092p pd=8.107u ps=8.107u
xb6 c6 f6 vdd vss sg13g2_buf_4
xv6p c6 p c6 vss sg13_lv_nmos w=10.24u l=0.2u ng=5 ad=1.925p as=1.925p pd=14.17u ps=14.17u  $ 64 LSB
xv6n c6 n c6 vss sg13_lv_nmos w=10.24u l=0.2u ng=5 ad=1.925p as=1.925p pd=14.17u ps=14.17u
xb7 c7 f7 vdd vss sg13g2_buf_8
xv7p c7 p c7 vss sg13_lv_nmos w=20.48u l=0.2u ng=9 ad=3.504p as=3.504p pd=25.84u ps=25.84u  $ 128 LSB
xv7n c7 n c7 vss sg13_lv_nmos w=20.48u l=0.2u ng=9 ad=3.504p as=3.504p pd=25.84u ps=25.84u
xb8 c8 f8 vdd vss sg13g2_buf_16
xv8p c8 p c8 vss sg13_lv_nmos w=40.96u l=0.2u ng=17 ad=6.602p as=6.602p pd=48.85u ps=48.85u  $ 256 LSB
xv8n c8 n c8 vss sg13_lv_nmos w=40.96u l=0.2u ng=17 ad=6.602p as=6.602p pd=48.85u ps=48.85u

* integral bank, f9 and f10 as three unary units of 512 LSB, each behind two buf_16, so that every node
* from f4 up carries about 3.5 um of varactor width per um of driver output NMOS
xt1 t1d f9 f10 vdd vss sg13g2_or2_1
xt1b t1 t1d vdd vss sg13g2_buf_16
xt1c t1 t1d vdd vss sg13g2_buf_16
xt2 t2 f10 vdd vss sg13g2_buf_16
xt2c t2 f10 vdd vss sg13g2_buf_16
xt3 t3d f9 f10 vdd vss sg13g2_and2_1
xt3b t3 t3d vdd vss sg13g2_buf_16
xt3c t3 t3d vdd vss sg13g2_buf_16
xu1p t1 p t1 vss sg13_lv_nmos w=81.92u l=0.2u ng=33 ad=12.76p as=12.76p pd=94.82u ps=94.82u  $ 512 LSB each, 512 times the LSB width
xu1n t1 n t1 vss sg13_lv_nmos w=81.92u l=0.2u ng=33 ad=12.76p as=12.76p pd=94.82u ps=94.82u
xu2p t2 p t2 vss sg13_lv_nmos w=81.92u l=0.2u ng=33 ad=12.76p as=12.76p pd=94.82u ps=94.82u
xu2n t2 n t2 vss sg13_lv_nmos w=81.92u l=0.2u ng=33 ad=12.76p as=12.76p pd=94.82u ps=94.82u
xu3p t3 p t3 vss sg13_lv_nmos w=81.92u l=0.2u ng=33 ad=12.76p as=12.76p pd=94.82u ps=94.82u
xu3n t3 n t3 vss sg13_lv_nmos w=81.92u l=0.2u ng=33 ad=12.76p as=12.76p pd=94.82u ps=94.82u

* proportional bank, binary weights 1 to 16 units
* Each bit moves a wide pair one way and a minimum pair the other, so only the width
* difference counts. A unit is 0.025 um of width, about 12 kHz, far below a minimum device.
xqi0 qb0 q0 vdd vss sg13g2_inv_1
xqo0 qc0 qb0 vdd vss sg13g2_inv_1
xq0ap qc0 p qc0 vss sg13_lv_nmos w=0.175u l=0.2u ng=1 ad=0.0595p as=0.0595p pd=1.03u ps=1.03u  $ 1 unit over the minimum pair
xq0an qc0 n qc0 vss sg13_lv_nmos w=0.175u l=0.2u ng=1 ad=0.0595p as=0.0595p pd=1.03u ps=1.03u
xq0bp qb0 p qb0 vss sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum, switched the other way
xq0bn qb0 n qb0 vss sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xqi1 qb1 q1 vdd vss sg13g2_inv_1
xqo1 qc1 qb1 vdd vss sg13g2_inv_1
xq1ap qc1 p qc1 vss sg13_lv_nmos w=0.2u l=0.2u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u  $ 2 units over the minimum pair
xq1an qc1 n qc1 vss sg13_lv_nmos w=0.2u l=0.2u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
xq1bp qb1 p qb1 vss sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xq1bn qb1 n qb1 vss sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xqi2 qb2 q2 vdd vss sg13g2_inv_1
xqo2 qc2 qb2 vdd vss sg13g2_inv_1
xq2ap qc2 p qc2 vss sg13_lv_nmos w=0.25u l=0.2u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u  $ 4 units over the minimum pair
xq2an qc2 n qc2 vss sg13_lv_nmos w=0.25u l=0.2u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
xq2bp qb2 p qb2 vss sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xq2bn qb2 n qb2 vss sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xqi3 qb3 q3 vdd vss sg13g2_inv_1
xqo3 qc3 qb3 vdd vss sg13g2_inv_1
xq3ap qc3 p qc3 vss sg13_lv_nmos w=0.35u l=0.2u ng=1 ad=0.119p as=0.119p pd=1.38u ps=1.38u  $ 8 units over the minimum pair
xq3an qc3 n qc3 vss sg13_lv_nmos w=0.35u l=0.2u ng=1 ad=0.119p as=0.119p pd=1.38u ps=1.38u
xq3bp qb3 p qb3 vss sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xq3bn qb3 n qb3 vss sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xqi4 qb4 q4 vdd vss sg13g2_inv_1
xqo4 qc4 qb4 vdd vss sg13g2_inv_1
xq4ap qc4 p qc4 vss sg13_lv_nmos w=0.55u l=0.2u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u  $ 16 units over the minimum pair
xq4an qc4 n qc4 vss sg13_lv_nmos w=0.55u l=0.2u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xq4bp qb4 p qb4 vss sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xq4bn qb4 n qb4 vss sg13_lv_nmos w=0.15u l=0.2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* estimated wire loads
cwp p vss 10f
cwn n vss 10f
.ends dco_fine
