* First DIV2/3 cell, TSPC flip-flops with the gates folded into their first stage
.subckt div23_tspc clk mi p rst fo fob mo vdd vss
* modulus flip-flop, t = fo and mi
xp11 n11 clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06 $ x1 must rise within the CKV low phase once fol falls, 3.8 GHz at slow needs 3 um
xp12 x1 fol n11 vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06 $ as p11, fol is the cell's own copy of fo
xp13 x1 mi n11 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ mi falls a period ahead, so small to keep x1 light
xn11 x1 fol n12 vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ mi at the bottom keeps the fol edge off the mi net
xn12 n12 mi vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ as n11
xp14 y1 clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 $ recharges y1 within the short CKV low phase at slow
xn13 y1 x1 n13 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 $ 1.5 for two in series
xn14 n13 clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 $ as n13
xp15 tb y1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 $ drives the prescaler and the output inverter
xn15 tb y1 n15 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 $ 2 um for two in series, launches to_rt
xn16 n15 clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 $ as n15
xp16 mo tb vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=8.5e-13 as=8.5e-13 pd=5.68e-06 ps=5.68e-06 $ to_rt into the sampler, the select latches and 1 fF of wire, rises a gate sooner than at 1.5 um
xn17 mo tb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06 $ half the pull-up

* prescaler flip-flop, next fo = not fo and not (p and t)
xp21 pb p vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ static bit, minimum
xn21 pb p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ static bit, minimum
xp22 n22 clk vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 $ toggle loop, sized with the y stage
xp23 x fob n22 vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 $ as p22
xp24 n23 pb n22 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ swallow branch has a full period
xp25 x tb n23 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ as p24
xn22 x fob n24 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 $ toggle loop
xn23 n24 pb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ swallow branch
xn24 n24 tb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ swallow branch
xp26 y clk vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=8.5e-13 as=8.5e-13 pd=5.68e-06 ps=5.68e-06 $ y must be back at vdd before CKV rises, or fob fights p27 and sits at 0.3 V
xn25 y x n25 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=8.5e-13 as=8.5e-13 pd=5.68e-06 ps=5.68e-06 $ evaluates y in the first ps of clk high
xn26 n25 clk vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=8.5e-13 as=8.5e-13 pd=5.68e-06 ps=5.68e-06 $ as n25
xn27 y rst n25 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=8.5e-13 as=8.5e-13 pd=5.68e-06 ps=5.68e-06 $ restart discharges y on every clk high, so fo parks low
xp27 fob y vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06 $ drives the output inverter, the re-timer and x
xn28 fob y n28 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=8.5e-13 as=8.5e-13 pd=5.68e-06 ps=5.68e-06 $ two in series
xn29 n28 clk vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=8.5e-13 as=8.5e-13 pd=5.68e-06 ps=5.68e-06 $ as n28
xp28 fo fob vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06 $ drives the second cell's clock
xn30 fo fob vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 $ fo falling clocks the second cell, 2 um for its 9 um of clock gates
xp29 fol fob vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ local fo for the modulus flip-flop only, so its edge skips the second cell's clock load
xn31 fol fob vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 $ fol falling starts the x1 rise, so wider than the pull-up

.ends
