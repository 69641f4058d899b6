* DIV2/3 cell for stages 2 and 3, TSPC latches and flip-flop
.subckt div23 clk mi p rst rstb fo fob mo vdd vss
* modulus latch, open while clk is low
xp11 n11 clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 $ ends the modulus pulse on clk falling
xp12 x1 mi n11 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06 $ mi is early, so small
xp13 x1 fo n11 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 $ as p11
xn11 x1 fo n12 vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ mi at the bottom keeps the fo edge off the mi net
xn12 n12 mi vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ as n11
xp14 n13 x1 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 $ two in series into the previous cell
xp15 mo clk n13 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 $ as p14
xn13 mo x1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 $ mo falling is the critical edge

* swallow latch, open while clk is high
xp21 x2 p vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ static bit, minimum
xp22 x2 mo vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ a half period of slack
xn21 x2 clk n21 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ clock on top keeps its edge off the mo net
xn22 n21 p n22 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ three in series, half a period of slack
xn23 n22 mo vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ as n22
xp23 sw x2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ one small gate load
xn24 sw x2 n23 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48e-06 ps=1.48e-06 $ as p23
xn25 n23 clk vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48e-06 ps=1.48e-06 $ as p23
xn26 sw rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ holds sw low while the clock is parked low
xp24 swb sw vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ one small gate load
xn27 swb sw vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48e-06 ps=1.48e-06 $ as p24

* prescaler flip-flop, next fo = not fo and not sw
xp31 n31 clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06 $ clock is at most half the DCO rate
xp32 xa fob n31 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06 $ as p31
xp33 xa swb n31 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06 $ as p31
xn31 xa fob n32 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06 $ as p31
xn32 n32 swb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06 $ as p31
xp34 y clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06 $ precharge
xn33 y xa n33 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06 $ two in series
xn34 n33 clk vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06 $ as n33
xp35 fob y vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 $ drives the output inverter and the re-timer
xn35 fob y n35 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06 $ two in series
xn36 n35 clk vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06 $ as n35
xp36 fob rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ holds fob high while the clock is parked low
xp37 fo fob vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 $ drives the next cell's clock
xn37 fo fob vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ half the pull-up

.ends
