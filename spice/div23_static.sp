* Last DIV2/3 cell, static transmission-gate latches
.subckt div23_static clk mi p rst rstb fo fob mo vdd vss
* local clock inverter
xpc clkb clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06 $ clock is at most an eighth of the DCO rate
xnc clkb clk vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48e-06 ps=1.48e-06 $ as the pull-up

* modulus latch, open while clk is low
xp1a d1 mi vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ minimum for a slow cell
xp1b d1 fo vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ as above
xn1a d1 mi n1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ two in series
xn1b n1 fo vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ as above
xnt1 s1 clkb d1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ minimum for a slow cell
xpt1 s1 clk d1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ as the NMOS
xp1o mo s1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06 $ drives the previous cell's latch
xn1o mo s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ as the pull-up
xpf1a tf1 mo vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ weak keeper, any write wins
xpf1b s1 clkb tf1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ as above
xnf1b s1 clk uf1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ as above
xnf1a uf1 mo vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ as above

* swallow latch, open while clk is high, holds swb
xp2a d2 p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ minimum for a slow cell
xp2b d2 mo vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ as above
xn2a d2 p n2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ two in series
xn2b n2 mo vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ as above
xnt2 swb clk d2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ minimum for a slow cell
xpt2 swb clkb d2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ as the NMOS
xp2o sw swb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ keeper load only
xn2o sw swb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ as the pull-up
xpf2a tf2 sw vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ weak keeper, any write wins
xpf2b swb clk tf2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ as above
xnf2b swb clkb uf2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ as above
xnf2a uf2 sw vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ as above
xp2r swb rstb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06 $ overrides the keeper during restart

* prescaler master, open while clk is low, holds not a
xp3a d3 fob vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ minimum for a slow cell
xp3b d3 swb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ as above
xn3a d3 fob n3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ two in series
xn3b n3 swb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ as above
xnt3 s3 clkb d3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ minimum for a slow cell
xpt3 s3 clk d3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ as the NMOS
xp3o a s3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ one transmission gate load
xn3o a s3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ as the pull-up
xpf3a tf3 a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ weak keeper, any write wins
xpf3b s3 clkb tf3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ as above
xnf3b s3 clk uf3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ as above
xnf3a uf3 a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ as above

* prescaler slave, open while clk is high, holds fo
xnt4 s4 clk a vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ minimum for a slow cell
xpt4 s4 clkb a vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ as the NMOS
xp4o fob s4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06 $ drives the modulus NAND and the output inverter
xn4o fob s4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ as the pull-up
xpf4a tf4 fob vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ weak keeper, any write wins
xpf4b s4 clk tf4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ as above
xnf4b s4 clkb uf4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ as above
xnf4a uf4 fob vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ as above
xn4r s4 rst vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06 $ overrides the keeper during restart
xpo fo fob vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06 $ drives the re-timer decode and the modulus latch
xno fo fob vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ as the pull-up

.ends
