* Multi-modulus divider, N = 16 + P, with the duty-cycle extension re-timer
.subckt mmd ckv p0 p1 p2 p3 g0 g1 restart fb vdd vss
xrestart restartb restart vdd vss sg13g2_inv_1
xcell1 ckv mo2 p0 restart fo1 fob1 to_rt vdd vss div23_tspc
xcell2 fo1 mo3 p1 restart restartb fo2 fob2 mo2 vdd vss div23
xcell3 fo2 mo4 p2 restart restartb fo3 fob3 mo3 vdd vss div23
xcell4 fo3 vdd p3 restart restartb fo4 fob4 mo4 vdd vss div23_static
xretimer to_rt ckv fo1 fob1 fob2 fo3 fo4 g0 g1 p1 restart fb vdd vss retimer

* estimated wire between the drawn cells and their neighbours
* Each drawn cell is extracted alone, so these nets carry none of the metal that joins the cells.
cw_to_rt to_rt vss 1.0f
cw_fo1 fo1 vss 1.5f
cw_fob1 fob1 vss 0.8f
cw_fb fb vss 2.0f
.ends
