* Re-timer with the group-selected reset
.subckt retimer to_rt ckv out1 out1b out2b out3 out4 g0 g1 p1 restart fb vdd vss
* sampler, a full CKV period after to_rt moves
xp51 n51 ckv vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06 $ 1.5 times the NMOS for two in series
xp52 x5 to_rt n51 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06 $ as p51
xn51 x5 to_rt vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 $ x5 must fall within a CKV period of to_rt rising, 3.8 GHz at slow needs 2 um
xp53 y5 ckv vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ precharge
xn52 y5 x5 n52 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 $ two in series
xn53 n52 ckv vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 $ as n52
xp54 setb y5 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 $ drives the hold latch
xn54 setb y5 n54 vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 $ two in series, opens the path to the output flip-flop
xn55 n54 ckv vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 $ as n54

* hold latch, set by the sampler and cleared by the group reset
xp6aa hold setb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 $ sets fast for the output flip-flop, clears within a short pulse
xp6ab hold holdb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 $ as above
xn6aa hold setb n6a vss sg13_lv_nmos w=3.0u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06 $ the latch must flip on a clear pulse of about 140 ps at slow, which is all the early reset leaves with mismatch
xn6ab n6a holdb vss vss sg13_lv_nmos w=3.0u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06 $ as n6aa
xp6ba holdb hold vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06 $ as above
xp6bb holdb clrb vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06 $ raises holdb within a clear pulse of about 140 ps at slow, as n6aa
xn6ba holdb hold n6b vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06 $ two in series
xn6bb n6b clrb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06 $ as above

* output flip-flop, q7 is low while FB is high
xp71 n71 ckv vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06 $ 1.5 times the NMOS for two in series
xp72 x7 hold n71 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08e-06 ps=3.08e-06 $ as p71
xn71 x7 hold vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 $ ends the path from the sampler
xp73 y7 ckv vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 $ precharge
xn72 y7 x7 n72 vss sg13_lv_nmos w=2.25u l=0.13u ng=1 ad=7.65e-13 as=7.65e-13 pd=5.18e-06 ps=5.18e-06 $ two in series, the FB edge follows
xn73 n72 ckv vss vss sg13_lv_nmos w=2.25u l=0.13u ng=1 ad=7.65e-13 as=7.65e-13 pd=5.18e-06 ps=5.18e-06 $ as n72
xp74 q7 y7 vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06 $ drives the FB gate
xn75 q7 ckv n74 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06 $ CKV on top, so the stack below is already discharged when it rises, three in series
xn74 n74 y7 n75 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06 $ as n75
xn76 n75 hold vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06 $ as n75, opens the pull-down once hold is set
xp76 q7 hold vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 $ keeps FB low after the clear pulse ends, and pulls q7 up while hold falls

* FB gate, pulled low by the clear at once, and by q7 from the next CKV edge
xpf1 nf1 clr vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06 $ two in series into 17 fF of BBPD, logic and wire, FB follows CKV by 150 ps at slow
xpf2 fb q7 nf1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06 $ as pf1
xnf1 fb q7 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 $ FB falling edge is not timed
xnf2 fb clr vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 $ as nf1

* group and p1, taken while to_rt is high and held on the gates
* The latches close a CKV period before FB rises, so the new word that FB loads never races them.
xpg to_rtb to_rt vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ three small gate loads
xng to_rtb to_rt vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ as the pull-up
xnl0 lg0 to_rt g0 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48e-06 ps=1.48e-06 $ one gate load, held for one FB period
xpl0 lg0 to_rtb g0 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48e-06 ps=1.48e-06 $ as the NMOS
xnl1 lg1 to_rt g1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48e-06 ps=1.48e-06 $ one gate load, held for one FB period
xpl1 lg1 to_rtb g1 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48e-06 ps=1.48e-06 $ as the NMOS
xnl2 lp1 to_rt p1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48e-06 ps=1.48e-06 $ one gate load, held for one FB period
xpl2 lp1 to_rtb p1 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48e-06 ps=1.48e-06 $ as the NMOS

* early reset for group 11, and for N 26 and 27 in group 01
xpe1 ne1 lg1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06 $ static select, small
xpe2 earlyb lg0 ne1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06 $ as pe1
xpe3 earlyb lp1 ne1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06 $ as pe1
xne1 earlyb lg1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ static select, minimum
xne2 earlyb lg0 ne2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48e-06 ps=1.48e-06 $ two in series
xne3 ne2 lp1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48e-06 ps=1.48e-06 $ as ne2
xpe early earlyb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ static select, small
xne early earlyb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 $ as the pull-up

* bit2, out2b in the late mode and high in the early one
xps1 bit2 earlyb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06 $ static select, bit2 settles an out1 period ahead of its use
xns2 bit2 earlyb out2b vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06 $ as ps1
xps2 bit2 early out2b vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06 $ as the NMOS

* arm, out3 and bit2 taken on out1 rising, half an out1 period ahead of the clear
* The arm takes 110 on out4..out2 in the late mode, and in the early one any state with out3 high, which
* first comes as 011 an out1 period ahead of 110. out4 in the clear stack keeps the states of the same kind
* earlier in the cycle from firing. If out4 comes too late for the early window, 110 clears FB in the next.
xpa1 xm_b out3 nm1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ two parallel, in series with pm1, and no wider so that the nm1 strap clears the strips
xpa2 xm_b bit2 nm1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ as pa1
xpm1 nm1 out1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ as pa1
xna1 xm_b out3 na1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 $ out3 comes last in the early mode, about half a CKV period before out1 rises at slow and 3.85 GHz, so it sits on top and xm_b falls through this stack alone
xna2 na1 bit2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 $ two in series
xpm3 ym out1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ precharge
xnm2 ym xm_b nm2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06 $ two in series
xnm3 nm2 out1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06 $ as nm2
xpm4 armed_b ym vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06 $ one inverter load
xnm4 armed_b ym nm4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06 $ two in series
xnm5 nm4 out1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06 $ as nm4
xpi armed armed_b vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ drives the clear stack on the drawn armed wire
xni armed armed_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 $ as the pull-up

* clear, out1b rising while armed and out4 is high, or restart
xpd1 nd1 out1b vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ out1b is the first cell's own node, so its load is small
xpd2 nd1 armed vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ as pd1
xpd4 nd1 out4 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ as pd1
xpd3 clrb restart nd1 vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 $ as pd1
xnd1 clrb out1b nd2 vss sg13_lv_nmos w=3.0u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06 $ out1b switches last, so it sits on top, and three in series
xnd2 nd2 armed nd3 vss sg13_lv_nmos w=3.0u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06 $ as nd1
xnd4 nd3 out4 vss vss sg13_lv_nmos w=3.0u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06 $ as nd1, out4 rises about half a CKV period before out1b in the early mode at slow
xnd3 clrb restart vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48e-06 ps=1.48e-06 $ restart is static
xpclr clr clrb vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06 $ drives the FB gate at the end of the drawn clr wire, which crosses the cell
xnclr clr clrb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 $ as the pull-up

.ends
